#!/usr/bin/env bash
# HESPER line bench at the lock band: the eight-cell line deck of line.sh (the same source, loads and code steps)
# on the coarse band that holds one period T = 312.5 ps, all 16 fine codes, for a short run with either wire set
# (the bench line_doubled runs it with `doubled`). Each code is held the whole periods its falling edge needs to
# land at ph8 (line_schedule). Three transients:
#   0. the two end codes (line_span), for the band ends' holds;
#   1. the ends of every band, (c, 0) and (c, 15) for c = 0..7: the band holding T is the one with
#      d(c, 0) <= T <= d(c, 15); where two bands hold it, the one whose middle is nearer T. None: an error.
#   2. that band's 16 codes and one coarse step: (B+1, 0), or (6, 0) and (6, 15) when B = 7, their holds from the
#      band ends' landings.
# Where the time goes: the three transients at 1.25 ps, in periods of T: 2 x LINE_HOLD (4 with doubled wires),
# then 2 to 4 a code (band ends), 2 or 3 a code (the band).
# Prints (meas/line.cpp, --band) band, band_low_ps, band_high_ps, lsb_max_ps, lsb_mean_ps, coarse_ratio,
# monotonic, lock_fine, lock_delay_ps, spacing_max_err_ps (at the band's code nearest T), duty_shift_max_pct
# (over the band's codes), and cell_devices.
source benches/lib.sh
source benches/line/line.sh
ndev=$(line_start)

line_span band_span
all_ends="$SIGNOFF_DIR/band_ends_all_codes.txt" ends="$SIGNOFF_DIR/band_ends_codes.txt"
for c in 0 1 2 3 4 5 6 7; do echo "$c 0"; echo "$c 15"; done > "$all_ends"
line_schedule "$SIGNOFF_DIR/band_span_landing.txt" "$all_ends" > "$ends"
line_deck band_ends "$ends" 1.25p
line_measure band_ends "$ends" "$SIGNOFF_DIR/band_ends.txt" --landing > "$SIGNOFF_DIR/band_ends_landing.txt"

B=$(awk -v T="$LINE_T_PS" '!/^#/ && NF >= 3 {
        if ($2 == 0) lo[$1] = $3; else if ($2 == 15) hi[$1] = $3; n++ }
    END {
        if (n != 16) exit 1
        for (c = 0; c < 8; c++)
            if ((c in lo) && (c in hi) && lo[c] <= T && T <= hi[c]) {
                m = (lo[c] + hi[c]) / 2 - T; if (m < 0) m = -m
                if (b == "" || m < best) { b = c; best = m }
            }
        if (b == "") exit 1
        print b
    }' "$SIGNOFF_DIR/band_ends.txt") || die "no band holds T = $LINE_T_PS ps (see band_ends.txt)"
echo "band ends (coarse fine rise fall ...):" >&2
grep -v '^#' "$SIGNOFF_DIR/band_ends.txt" | cut -d' ' -f1-4 >&2

band="$SIGNOFF_DIR/lockband_band_codes.txt" codes="$SIGNOFF_DIR/lockband_codes.txt"
{
    for f in $(seq 0 15); do echo "$B $f"; done
    if [ "$B" -lt 7 ]; then echo "$((B + 1)) 0"; else echo "6 0"; echo "6 15"; fi
} > "$band"
line_schedule "$SIGNOFF_DIR/band_ends_landing.txt" "$band" > "$codes"
line_deck lockband "$codes" 1.25p
line_measure lockband "$codes" "$SIGNOFF_DIR/lockband_table.txt" --band "$B"
echo "band_span: $(hesper_counts "$SIGNOFF_DIR/band_span.log"); band_ends: $(hesper_counts "$SIGNOFF_DIR/band_ends.log")," \
    "$(awk '{ p += $3 } END { print p }' "$ends") periods; lockband: $(hesper_counts "$SIGNOFF_DIR/lockband.log")," \
    "$(awk '{ p += $3 } END { print p }' "$codes") periods for $(grep -c . "$codes") codes" >&2
echo "cell_devices = $ndev"
