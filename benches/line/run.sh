#!/usr/bin/env bash
# HESPER line bench: delay ph0 rise -> ph8 rise of the eight-cell line at all 128 codes (one stepped transient),
# the band overlap, fine LSB, coarse/fine ratio, monotonicity, and the spacings at the code nearest one period.
# Writes the code -> delay table as line_fit.txt in $SIGNOFF_DIR (for the model's fit).
#
# Where the time goes: the 128-code transient, at its 1.25 ps step (line.sh); its cost is its length. Each code is
# held the whole periods its falling edge needs to land at ph8 (2 for the short codes, 3 for the long ones, 4 for
# the longest with doubled wires), from the landings of a short first transient of the two end codes, interpolated
# in between (line_span, line_schedule).
source benches/lib.sh
source benches/line/line.sh
ndev=$(line_start)

line_span line_span

all="$SIGNOFF_DIR/line_all_codes.txt" codes="$SIGNOFF_DIR/line_codes.txt"
for c in 0 1 2 3 4 5 6 7; do for f in $(seq 0 15); do echo "$c $f"; done; done > "$all"
line_schedule "$SIGNOFF_DIR/line_span_landing.txt" "$all" > "$codes"
line_deck line_all "$codes" 1.25p
line_measure line_all "$codes" "$SIGNOFF_DIR/line_fit.txt" --figures
echo "line_span: $(hesper_counts "$SIGNOFF_DIR/line_span.log"); line_all: $(hesper_counts "$SIGNOFF_DIR/line_all.log")," \
    "$(awk '{ p += $3 } END { print p }' "$codes") periods for 128 codes" >&2
echo "cell_devices = $ndev"
