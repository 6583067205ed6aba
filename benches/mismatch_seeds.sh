#!/usr/bin/env bash
# Seeded mismatch check of one block (not a signoff bench; run it with signoff's variables set, as the block's
# own bench is run):
#     bash benches/mismatch_seeds.sh CELL BENCH FIGURE [N]
# Every device instance of CELL gets a DELVTRAND drawn from N(0, 15 mV), seeds 1..N (default 20, fixed), and
# benches/BENCH/run.sh runs once a seed. Prints each seed's FIGURE, then their mean and sigma, mean - 3 sigma and
# |mean| + 3 sigma. Used with: hesper_rx rx offset_mv (the built-in offset must stay above zero with a noise
# margin, so equal inputs still read low); hesper_sampler sampler aperture_signed_ps (|mean| + 3 sigma within the
# aperture budget).
source benches/lib.sh
[ $# -ge 3 ] || die "usage: mismatch_seeds.sh CELL BENCH FIGURE [N]"
CELL=$1 BENCH=$2 FIG=$3 N=${4:-20}
[ -f "benches/$BENCH/run.sh" ] || die "no bench $BENCH"
BASE=$SIGNOFF_DIR
NET=$SIGNOFF_NETLIST
vals=()
failed=0
for seed in $(seq 1 "$N"); do
    dir="$BASE/seed$seed"; mkdir -p "$dir"
    awk -v seed="$seed" -v cell="$CELL" 'BEGIN { srand(seed); pi = 3.141592653589793 }
        $1 == ".subckt" && $2 == cell { in_s = 1 }
        in_s && /^[Nn]/ { u1 = rand(); u2 = rand(); if (u1 < 1e-12) u1 = 1e-12;
                          g = sqrt(-2 * log(u1)) * cos(2 * pi * u2);
                          $0 = $0 sprintf(" delvtrand=%.6f", 0.015 * g) }
        /^\.ends/ { in_s = 0 }
        { print }' "$NET" > "$dir/netlist_mm.sp"
    grep -q "delvtrand" "$dir/netlist_mm.sp" || die "no $CELL instance found in $NET"
    # A seed whose run fails has no figure: it is counted, and the script exits non-zero after the statistics
    # of the others.
    if ! out=$(SIGNOFF_DIR="$dir" SIGNOFF_NETLIST="$dir/netlist_mm.sp" bash "benches/$BENCH/run.sh" 2>&1); then
        echo "seed $seed: no figure ($(echo "$out" | tail -1))"; failed=$((failed + 1)); continue
    fi
    v=$(echo "$out" | awk -v f="$FIG" '$1 == f { print $3 }')
    [ -n "$v" ] || { echo "seed $seed: no $FIG figure"; failed=$((failed + 1)); continue; }
    echo "seed $seed $FIG = $v"
    vals+=("$v")
done
[ ${#vals[@]} -ge 2 ] || die "fewer than two seeds gave a figure"
printf '%s\n' "${vals[@]}" | awk '{ s += $1; q += $1 * $1; n++ }
    END { m = s / n; sd = sqrt((q - n * m * m) / (n - 1)); am = m < 0 ? -m : m;
          printf "mismatch_mean = %.4f\nmismatch_sigma = %.4f\nmismatch_mean_minus_3sigma = %.4f\n", m, sd, m - 3 * sd;
          printf "mismatch_abs_mean_plus_3sigma = %.4f\n", am + 3 * sd }'
echo "mismatch_failed_seeds = $failed"
[ "$failed" -eq 0 ] || exit 1
