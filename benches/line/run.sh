#!/usr/bin/env bash
# HESPER line bench: delay ph0 rise -> ph8 rise of the eight-cell line at all 128 codes (one stepped transient),
# the band overlap, fine LSB, coarse/fine ratio, monotonicity, and the spacings at the code nearest one period.
# Writes the code -> delay table as line_fit.txt in $SIGNOFF_DIR (for the model's fit).
source benches/lib.sh
source benches/line/line.sh
ndev=$(line_start)

codes="$SIGNOFF_DIR/line_codes.txt"
for c in 0 1 2 3 4 5 6 7; do for f in $(seq 0 15); do echo "$c $f"; done; done > "$codes"
line_deck line_all "$codes" 1.25p
line_measure line_all "$codes" "$SIGNOFF_DIR/line_fit.txt" --figures
echo "cell_devices = $ndev"
