#!/usr/bin/env bash
# HESPER line delay at a few codes, for a bench that needs this run's own line fit (the loop bench presets its
# codes 15 ps long from it). Run from the project root under signoff (SIGNOFF_* set):
#     bash benches/line/sweep.sh 3:7 3:8 4:0 ... > table
# prints one row a code: coarse fine delay_rise_ps delay_fall_ps, then the tap rise times ph1..ph8 (ps after ph0).
source benches/lib.sh
source benches/line/line.sh
[ $# -gt 0 ] || die "usage: sweep.sh COARSE:FINE ..."
line_start > /dev/null
codes="$SIGNOFF_DIR/line_sweep_codes.txt"
for cf in "$@"; do
    [[ $cf =~ ^[0-7]:([0-9]|1[0-5])$ ]] || die "bad code $cf (COARSE:FINE, 0-7:0-15)"
    echo "${cf%%:*} ${cf##*:}"
done > "$codes"
line_deck line_sweep "$codes"
line_measure line_sweep "$codes" "$SIGNOFF_DIR/line_sweep.txt" >&2
grep -v '^#' "$SIGNOFF_DIR/line_sweep.txt"
