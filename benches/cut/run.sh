#!/usr/bin/env bash
# cut bench: the output path with the reference cut off inside its high phase. The receiver from the reference's
# legs (50 Ohm and the pin's 2 fF a leg), its minimum high phase released by the line's ph2 as in hesper_top, the
# divider on ck, the input buffer, the line (hesper_dline) at this run's lock code, its taps loaded as in
# hesper_top (the selector's inputs, the sampler's clk on ph0 and d on ph8), the selector, the output gate held
# open, the deskew line and the output buffer into the converter's 15 fF. out_en and gate_clr come from the
# logic's flops through the port buffers that drive the DLL (benches/dll_deck.sh), held as the logic holds them for
# the first 40 ns of a stop (out_en high, gate_clr low): a cut is over long before the watchdog could flag it.
# The reference (3.2 GHz, 20 ps edges, common mode vdd/2, 0.5 V p-p a leg) runs NRUN periods; then each case takes
# one rise of refp and, W ps after its crossing, moves both legs to the common mode in 20 ps (the source switched
# off: the receiver reads equal legs as low), holds them there GAP, and resumes with whole periods (a fall to the
# low level first), NRES of them before the next case's rise. The cases are W = 20, 40, 78 (a quarter period), 100
# and 120 ps, in two decks run side by side: set 1 with the selector in state 7 (pa = ph7) and the deskew line at
# code 31, set 2 in state 0 (pa = ph0) at code 0.
# Prints min_high_ps, min_low_ps and min_period_ps (clk_smp's shortest high phase, low phase and rise-to-rise
# period from 4 periods before each deck's first cut to its end, the least over both decks), cases_ok (1 when
# clk_smp fell quiet after every cut and gave whole pulses again once the reference resumed) and each case's
# shortest high phase (meas/cut).
# The supply ramps up in 200 ps and the run starts from zero state (uic), as the stophigh deck does. One transient
# at 2 ps a step throughout: the gaps are short, and neither a larger step there (a step bound on a window node, as
# the stophigh deck has) nor the stophigh deck's node shunt saves time; with the shunt, set 2 took five times the
# iterations after its first resume (design notes).
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"
make -s build/meas/cut >&2 || die "cannot build meas/cut"
TOOL=$(hesper_tool cut)
VDD=${SIGNOFF_VDD:?}
D=$SIGNOFF_DIR

T=312.5e-12
NRUN=12                      # running periods before the first case: the supply, the receiver and the line settle
                             # and the gate opens within 2 ns
NRES=2                       # whole periods after a resume before the next case's rise
GAP=1.2e-9                   # legs at the common mode: clk_smp is low again within 0.7 ns of the cut at ss
CUTS="20 40 78 100 120"      # W, ps after the rising crossing

# 1. This run's lock code (line_lock_code, benches/lib.sh): the line delay (ph0 to ph8, rising) nearest T.
line_lock_code 312.5 cut_lock
echo "cut: lock code coarse $LC fine $LF, line delay $LD ps" >&2

# 2. The schedule of deck SET (s): one line a case in cut_SET_cases.txt: the rise of refp that the case cuts, the
#    cut (start of the legs' move to the common mode), the resume (refp's fall from the common mode to low), SET and
#    W (ps); TEND the deck's end.
cut_schedule() {
    awk -v T=$T -v n=$NRUN -v m=$NRES -v g=$GAP -v cuts="$CUTS" -v set="$1" 'BEGIN {
        k = split(cuts, w, " "); t = 0.1e-9 + n * T
        for (i = 1; i <= k; i++) {
            c = t + 10e-12 + w[i] * 1e-12
            printf "%.6e %.6e %.6e %d %s\n", t, c, c + g, set, w[i]
            t = c + g + T / 2 + m * T
        } }' > "$D/cut_$1_cases.txt"
}
# 3. Deck SET: cut_SET.sp, writing cut_SET.txt.
cut_deck() {
local set=$1 cases="$D/cut_$1_cases.txt" TEND REFS ON1 ON2
TEND=$(awk -v T=$T -v m=$NRES 'END { printf "%.6e", $3 + T / 2 + m * T + 1.2e-9 }' "$cases")
# the legs: lo/hi levels, refp's whole periods (rises at 0.1 ns + k T), each case's cut rise, its move to the
# common mode, its resume (a fall to lo) and the whole periods after it
REFS=$(awk -v T=$T -v n=$NRUN -v m=$NRES -v v="$VDD" -v te=$TEND '
    function pt(t, a) { p = p sprintf(" %.6e %.6g", t, a); q = q sprintf(" %.6e %.6g", t, lo + hi - a) }
    function edge(t, a, b) { pt(t, a); pt(t + e, b) }
    { r[NR] = $1; c[NR] = $2; s[NR] = $3 }
    END {
        lo = v/2 - 0.25; hi = v/2 + 0.25; cm = v/2; e = 20e-12
        p = sprintf("0 %.6g", lo); q = sprintf("0 %.6g", hi)
        for (k = 0; k < n; k++) { t = 0.1e-9 + k * T; edge(t, lo, hi); edge(t + T/2, hi, lo) }
        for (i = 1; i <= NR; i++) {
            edge(r[i], lo, hi); edge(c[i], hi, cm); edge(s[i], cm, lo)
            for (k = 0; k < m; k++) { t = s[i] + T/2 + k * T; edge(t, lo, hi); edge(t + T/2, hi, lo) }
        }
        printf "Vrp refp_s 0 pwl(%s)\nVrn refn_s 0 pwl(%s)\n", p, q }' "$cases")
# a select or code line of set 1 (ON1) or of set 2 (ON2): vdd once the supply is up in its own set, else 0
if [ "$set" = 1 ]; then ON1='pwl(0 0 200p {vdd})'; ON2=0; else ON1=0; ON2='pwl(0 0 200p {vdd})'; fi
{
cat <<DECK
* the output path with the reference cut off in its high phase, set $set (benches/cut/run.sh)
.option klu
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
$REFS
$(held_line_path "$LC" "$LF")
* the selector: set 1 in state 7 (s7 and q high: pa = ph7, pb = ph0), set 2 in state 0 (s0 and qb high: pa = ph0,
* pb = ph1); pb loaded by the toggle flop's input
Vs7 s7 0 $ON1
Vs0 s0 0 $ON2
Vq q 0 $ON1
Vqb qb 0 $ON2
Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 vss vss vss vss vss vss s7 q qb pa pb vdd vss hesper_psel
Cpb pb vss 0.3f
Cwpa pa vss {wsel*cscale}
Cwpb pb vss {wsel*cscale}
* the logic's out_en (high once the supply is up) and gate_clr (low): flop outputs into the port buffers, on the
* logic's supply
Vdlog dvdd 0 pwl(0 0 200p {vdd})
Voen out_en_q 0 pwl(0 0 200p {vdd})
Vclr gate_clr_q 0 0
$(dll_port_buf out_en)
$(dll_port_buf gate_clr)
Xgate pa out_en gate_clr pg vdd vss hesper_ogate
* the deskew code: 31 in set 1 (every d high, every complement low), 0 in set 2
Vdh dh 0 $ON1
Vdl dl 0 $ON2
Xdsk pg pd dh dh dh dh dh dl dl dl dl dl vdd vss hesper_dskew
Xobuf pd clk_smp vdd vss hesper_obuf
Cwpg pg vss {wire*cscale}
Cwpd pd vss {wire*cscale}
Cload clk_smp vss 15f
.include $D/stdcells.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk_smp) v(refp) v(refn)
tran 2p $TEND 0 2p uic
wrdata $D/cut_$set.txt v(clk_smp) v(refp) v(refn)
rusage totiter traniter tranpoints accept rejected trantime
echo hesper_done
.endc
.end
DECK
} > "$D/cut_$set.body"
hesper_deck "$D/cut_$set.sp" "$D/cut_$set.body" spice/hesper_dline.sp
echo "$TEND" > "$D/cut_${set}_tend.txt"
}
dll_stdcells
for set in 1 2; do cut_schedule $set; cut_deck $set; done
# 4. Both decks side by side, one ngspice each; each must end whole
START=$(date +%s)
pids=()
for set in 1 2; do (hesper_run "$D/cut_$set.sp") & pids+=($!); done
fail=0
for p in "${pids[@]}"; do wait "$p" || fail=1; done
[ "$fail" = 0 ] || die "a cut deck failed"
for set in 1 2; do
    echo "cut: deck $set ran in $(( $(date +%s) - START )) s or less, $(hesper_counts "$D/cut_$set.log")" >&2
    [ -s "$D/cut_$set.txt" ] || die "no waveforms from cut deck $set"
done
# 5. Each deck's figures, then the least of each over both
for set in 1 2; do
    "$TOOL" "$D/cut_$set.txt" "$VDD" "$T" "$D/cut_${set}_cases.txt" "$(cat "$D/cut_${set}_tend.txt")" > "$D/cut_$set.fig" \
        || die "the cut measurement failed on deck $set"
done
awk '$2 == "=" { if (!($1 in v) || $3 + 0 < v[$1]) v[$1] = $3 + 0; if (!n[$1]++) o[k++] = $1 }
     END { if (k != 4) exit 1
           for (i = 0; i < k; i++) { if (n[o[i]] != 2) exit 1; printf "%s = %.6g\n", o[i], v[o[i]] } }' \
    "$D/cut_1.fig" "$D/cut_2.fig" || die "the cut decks' figures are incomplete"
