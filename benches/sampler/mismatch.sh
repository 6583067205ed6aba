#!/usr/bin/env bash
# Seeded mismatch check of hesper_sampler (not a signoff bench; run it with signoff's variables set, as the
# sampler bench is run). Every device instance of the sampler gets a DELVTRAND drawn from N(0, 15 mV), seeds
# 1..N (default 20, fixed); the sampler bench runs once a seed. Prints each seed's signed aperture offset, then
# their mean, sigma and |mean| + 3 sigma.
source benches/lib.sh
N=${1:-20}
BASE=$SIGNOFF_DIR
NET=$SIGNOFF_NETLIST
vals=()
failed=0
for seed in $(seq 1 "$N"); do
    dir="$BASE/seed$seed"; mkdir -p "$dir"
    awk -v seed="$seed" 'BEGIN { srand(seed); pi = 3.141592653589793 }
        /^\.subckt[ \t]+hesper_sampler/ { in_s = 1 }
        in_s && /^[Nn]/ { u1 = rand(); u2 = rand(); if (u1 < 1e-12) u1 = 1e-12;
                          g = sqrt(-2 * log(u1)) * cos(2 * pi * u2);
                          $0 = $0 sprintf(" delvtrand=%.6f", 0.015 * g) }
        /^\.ends/ { in_s = 0 }
        { print }' "$NET" > "$dir/netlist_mm.sp"
    grep -q "delvtrand" "$dir/netlist_mm.sp" || die "no hesper_sampler instance found in $NET"
    # A seed whose flip lies beyond the bench's +-1 ps resolve cycles (or whose run fails) has no figure: it is
    # counted, and the script exits non-zero after the statistics of the others.
    if ! out=$(SIGNOFF_DIR="$dir" SIGNOFF_NETLIST="$dir/netlist_mm.sp" bash benches/sampler/run.sh 2>&1); then
        echo "seed $seed: no figure ($(echo "$out" | tail -1))"; failed=$((failed + 1)); continue
    fi
    v=$(echo "$out" | awk '$1 == "aperture_signed_ps" { print $3 }')
    [ -n "$v" ] || { echo "seed $seed: no aperture figure"; failed=$((failed + 1)); continue; }
    echo "seed $seed aperture_signed_ps = $v"
    vals+=("$v")
done
printf '%s\n' "${vals[@]}" | awk '{ s += $1; q += $1 * $1; n++ }
    END { m = s / n; sd = sqrt((q - n * m * m) / (n - 1));
          printf "mismatch_mean_ps = %.4f\nmismatch_sigma_ps = %.4f\nmismatch_offset_3sigma_ps = %.4f\n", m, sd, (m < 0 ? -m : m) + 3 * sd }'
echo "mismatch_failed_seeds = $failed"
[ "$failed" -eq 0 ] || exit 1
