#!/usr/bin/env bash
# Seeded mismatch check of hesper_rx (not a signoff bench; run it with signoff's variables set, as the rx bench
# is run). Every device instance of the receiver gets a DELVTRAND drawn from N(0, 15 mV), seeds 1..N (default 20,
# fixed); the rx bench runs once a seed. Prints each seed's built-in offset (mV), then their mean, sigma and
# mean - 3 sigma (which must stay above zero with a noise margin: equal inputs then still read low).
source benches/lib.sh
N=${1:-20}
BASE=$SIGNOFF_DIR
NET=$SIGNOFF_NETLIST
vals=()
failed=0
for seed in $(seq 1 "$N"); do
    dir="$BASE/seed$seed"; mkdir -p "$dir"
    awk -v seed="$seed" 'BEGIN { srand(seed); pi = 3.141592653589793 }
        /^\.subckt[ \t]+hesper_rx/ { in_s = 1 }
        in_s && /^[Nn]/ { u1 = rand(); u2 = rand(); if (u1 < 1e-12) u1 = 1e-12;
                          g = sqrt(-2 * log(u1)) * cos(2 * pi * u2);
                          $0 = $0 sprintf(" delvtrand=%.6f", 0.015 * g) }
        /^\.ends/ { in_s = 0 }
        { print }' "$NET" > "$dir/netlist_mm.sp"
    grep -q "delvtrand" "$dir/netlist_mm.sp" || die "no hesper_rx instance found in $NET"
    # A seed whose run fails (for instance out not low with the reference lost) has no figure: it is counted, and
    # the script exits non-zero after the statistics of the others.
    if ! out=$(SIGNOFF_DIR="$dir" SIGNOFF_NETLIST="$dir/netlist_mm.sp" bash benches/rx/run.sh 2>&1); then
        echo "seed $seed: no figure ($(echo "$out" | tail -1))"; failed=$((failed + 1)); continue
    fi
    v=$(echo "$out" | awk '$1 == "offset_mv" { print $3 }')
    [ -n "$v" ] || { echo "seed $seed: no offset figure"; failed=$((failed + 1)); continue; }
    echo "seed $seed offset_mv = $v"
    vals+=("$v")
done
printf '%s\n' "${vals[@]}" | awk '{ s += $1; q += $1 * $1; n++ }
    END { m = s / n; sd = sqrt((q - n * m * m) / (n - 1));
          printf "mismatch_mean_mv = %.3f\nmismatch_sigma_mv = %.3f\nmismatch_mean_minus_3sigma_mv = %.3f\n", m, sd, m - 3 * sd }'
echo "mismatch_failed_seeds = $failed"
[ "$failed" -eq 0 ] || exit 1
