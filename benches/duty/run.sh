#!/usr/bin/env bash
# duty bench: the output path in transistors with its codes held. hesper_top as the product has it (receiver, input
# buffer, line at this run's lock code, sampler, divider, code drivers, selector, toggle flop, ring, output gate,
# deskew line, output buffer into the converter's 15 fF), the logic's outputs as fixed sources into the port buffers
# that drive the DLL, clk_dll and early into the logic's flops (benches/dll_deck.sh). The reference is
# differential 3.2 GHz, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges, from a 50 Ohm source into the pins' wire.
# Sixteen cases in one transient: the eight phase selections at deskew code 0, then deskew 31 at selection 7 and
# the selections 0..6 (the ring stepped by step_req, as the logic steps it). Prints duty_min_pct and duty_max_pct
# (clk_smp's duty, least and greatest over the cases), min_pulse_ps (the shortest high or low pulse at every block
# boundary over the run, the steps and the deskew change included) and each block's share of the duty error (the
# largest change of duty across it; the deskew line's also at hesper_obuf's second stage, where its own bench takes
# it); the duty at every boundary per case goes to duty_table.txt and stderr.
# Where the time goes: the lock code from two line decks at 1 ps (14 codes held 3 periods each, about 42000 Newton
# iterations at tt), then the deck, 38.75 ns of hesper_top at 2.5 ps (about 17000 time points, 3.6 to 4.4
# iterations a point), about 85% of the bench's CPU. Every case's periods are read (a 6-period case leaves ck's
# three measured periods past the case's end), and a node shunt buys nothing where every node switches. Runs and
# counts: design notes, "The short benches' cost" and "Output path".
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"
make -s build/meas/duty >&2 || die "cannot build meas/duty"
TOOL=$(hesper_tool duty)
VDD=${SIGNOFF_VDD:?}

T=312.5                          # reference period, ps
STEP=2.5p                        # transient step: every duty of the table within 0.03% of a 1 ps run's (tt)
TS=8                             # periods before the first case: supply, resets, divider, codes released (1.6 ns
                                 # at tt), line settled
C=7                              # periods a case
C8=11                            # the case that changes the deskew code: the code drivers release it at clk_dll's
                                 # next fall, up to 4 periods later
SETTLE=2.75                      # periods from a case's start to its first measured rise (a step lands within 2.2)
M=3                              # periods measured a case, ending before the case's end (a deskew code passes the
                                 # drivers at once while clk_dll is low)

# The divider is part of hesper_top (its clock input loads the receiver's output, its clk_dll clocks the code
# drivers); the bench takes it from the cells when they list it, else from the project's own cell file.
DIV=()
grep -qi '^\.subckt hesper_div8 ' "$SIGNOFF_NETLIST" || {
    DIV=(spice/hesper_div8.sp)
    echo "duty: hesper_div8 is not among the bench's cells; the deck includes spice/hesper_div8.sp" >&2
}
# The deck must hold transistors only.
for f in "$SIGNOFF_NETLIST" "${DIV[@]}" spice/hesper_dline.sp spice/hesper_top.sp; do
    grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "$f" && die "$f has a behavioural element"
done

# 1. This run's lock code (line_lock_code, benches/lib.sh): the line delay (ph0 to ph8, rising) nearest T.
line_lock_code "$T" duty_lock
echo "duty: lock code coarse $LC fine $LF, line delay $LD ps" >&2

# 2. The schedule: case k from start to end (ns), its ring state and deskew code. Case 8 changes the deskew code at
#    its start; every other case after 0 toggles step_req at its start.
awk -v T=$T -v ts=$TS -v c=$C -v c8=$C8 'BEGIN {
    t = ts * T
    for (k = 0; k < 16; k++) {
        n = (k == 8) ? c8 : c
        printf "%.4e %.4e %d %d\n", t * 1e-12, (t + n * T) * 1e-12, (k < 8) ? k : (k + 7) % 8, (k < 8) ? 0 : 31
        t += n * T
    } }' > "$SIGNOFF_DIR/duty_cases.txt"
TEND=$(awk 'END { printf "%.4e", $2 }' "$SIGNOFF_DIR/duty_cases.txt")
# step_req toggles (15 ps edges, as the bridges give them) at the start of cases 1..7 and 9..15
REQ=$(awk 'BEGIN { v = 0; s = "0 0" }
    NR > 1 && NR != 9 { t = $1; s = s sprintf(" %.4e %s %.4e %s", t, v ? "{vdd}" : "0", t + 15e-12, v ? "0" : "{vdd}"); v = !v }
    END { print s }' "$SIGNOFF_DIR/duty_cases.txt")
TD=$(awk 'NR == 9 { printf "%.4e", $1 }' "$SIGNOFF_DIR/duty_cases.txt")
TD2=$(awk 'NR == 9 { printf "%.4e", $1 + 15e-12 }' "$SIGNOFF_DIR/duty_cases.txt")
# a fixed source of the logic: 0, or vdd once the supply is up
bit() { if [ "$1" = 1 ]; then echo "pwl(0 0 200p {vdd})"; else echo "0"; fi; }

cat > "$SIGNOFF_DIR/duty.body" <<DECK
.option klu
.param T=${T}p
* The supply ramps up in 200 ps and the run starts from zero state (uic), as the loop deck does; the resets are
* held for the first 0.5 ns.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
* the reference at the pins (benches/bench_ref.inc)
Xref refp refn vss bench_ref tref={T}
Xdll refp refn rx_en clk_smp early clk_dll rstb_div c0 c1 c2 f0 f1 f2 f3 step_req rstb_ring out_en gate_clr
+ d0 d1 d2 d3 d4 vdd vss hesper_top
* The logic's outputs, held: receiver and gate enabled, no clear, the line at its lock code ($LC, $LF), step_req
* toggled once a case, the deskew code 0 and then 31; each source is a flop's output in the logic, into the port
* buffer that drives the DLL (benches/dll_deck.sh, dll_port_buf), the chip's reset rstb_div through one too.
Vrxen rx_en_q 0 $(bit 1)
Voen out_en_q 0 $(bit 1)
Vclr gate_clr_q 0 0
Vrstd rstb_div_q 0 pwl(0 0 500p 0 515p {vdd})
Vrstr rstb_ring_q 0 pwl(0 0 500p 0 515p {vdd})
Vc0 c0_q 0 $(bit $(( LC & 1 )))
Vc1 c1_q 0 $(bit $(( (LC >> 1) & 1 )))
Vc2 c2_q 0 $(bit $(( (LC >> 2) & 1 )))
Vf0 f0_q 0 $(bit $(( LF & 1 )))
Vf1 f1_q 0 $(bit $(( (LF >> 1) & 1 )))
Vf2 f2_q 0 $(bit $(( (LF >> 2) & 1 )))
Vf3 f3_q 0 $(bit $(( (LF >> 3) & 1 )))
Vreq step_req_q 0 pwl($REQ)
Vd0 d0_q 0 pwl(0 0 $TD 0 $TD2 {vdd})
Vd1 d1_q 0 pwl(0 0 $TD 0 $TD2 {vdd})
Vd2 d2_q 0 pwl(0 0 $TD 0 $TD2 {vdd})
Vd3 d3_q 0 pwl(0 0 $TD 0 $TD2 {vdd})
Vd4 d4_q 0 pwl(0 0 $TD 0 $TD2 {vdd})
$(for n in rx_en out_en gate_clr rstb_div rstb_ring c0 c1 c2 f0 f1 f2 f3 step_req d0 d1 d2 d3 d4; do dll_port_buf $n; done)
* the logic's inputs: the sampler's decision and clk_dll, into the logic's flops (benches/dll_deck.sh)
$(dll_logic_loads)
.control
set wr_singlescale
set wr_vecnames
save v(xdll.ck) v(xdll.ph0) v(xdll.ph1) v(xdll.ph2) v(xdll.ph3) v(xdll.ph4) v(xdll.ph5) v(xdll.ph6) v(xdll.ph7) v(xdll.pa) v(xdll.pg) v(xdll.pd) v(xdll.xobuf.x2) v(clk_smp)
tran $STEP $TEND 0 $STEP uic
wrdata $SIGNOFF_DIR/duty.txt v(xdll.ck) v(xdll.ph0) v(xdll.ph1) v(xdll.ph2) v(xdll.ph3) v(xdll.ph4) v(xdll.ph5) v(xdll.ph6) v(xdll.ph7) v(xdll.pa) v(xdll.pg) v(xdll.pd) v(xdll.xobuf.x2) v(clk_smp)
rusage totiter traniter tranpoints accept rejected trantime
echo hesper_done
.endc
.end
DECK
hesper_deck "$SIGNOFF_DIR/duty.sp" "$SIGNOFF_DIR/duty.body" benches/bench_ref.inc "${DIV[@]}" spice/hesper_dline.sp \
    spice/hesper_top.sp
START=$(date +%s)
hesper_run "$SIGNOFF_DIR/duty.sp"
echo "duty: deck of $TEND s at step $STEP ran in $(( $(date +%s) - START )) s, $(hesper_counts \
    "$SIGNOFF_DIR/duty.log")" >&2
[ -s "$SIGNOFF_DIR/duty.txt" ] || die "no waveforms from the duty deck"

# 3. Figures. The wrdata header names the columns; the measure reads them by these names.
sed -i '1s/.*/time ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pa pg pd o2 clk_smp/' "$SIGNOFF_DIR/duty.txt"
"$TOOL" "$SIGNOFF_DIR/duty.txt" "$SIGNOFF_DIR/duty_cases.txt" "$VDD" "${T}e-12" "$SETTLE" "$M" \
    "$SIGNOFF_DIR/duty_table.txt" || die "the duty measurement failed"
cat "$SIGNOFF_DIR/duty_table.txt" >&2
