#!/usr/bin/env bash
# stophigh bench: the output path with the reference stopped high. The receiver from the reference's legs (50 Ohm
# and the pin's 2 fF a leg), the input buffer, the line (hesper_dline, its taps loaded as in hesper_top: the
# selector's inputs, the sampler's clk on ph0 and d on ph8, the divider on ck), the selector held in state 7
# (pa = ph7), the output gate, the deskew line at code 15 and the output buffer into the converter's 15 fF; the
# line's code held at this run's lock code (line_lock_code, benches/lib.sh: the receiver's minimum high phase is
# released by the line's ph2, so the running pulses before the stop and after the return are the product's only
# at the lock code), code bits through 1 kOhm on the code lines' wires. out_en and gate_clr come from the logic's
# flops through the port buffers that drive the DLL (benches/dll_deck.sh), as the logic's watchdog moves them at
# lost: out_en falls at once (asynchronous clear), gate_clr rises 2 clk_reg cycles (20 ns) later.
# The reference runs NRUN periods (3.2 GHz, 20 ps edges, common mode vdd/2, 0.5 V p-p a leg), then stops after a
# rise with refp held above refn: every phase, and so the gate's input, stays high and clk_smp is high. Lost is
# flagged WAIT after the stop: 40 ns, the earliest the watchdog can flag it (the heartbeat toggles every 8 clk_dll
# cycles, 20 ns at 3.2 GHz, and lost takes 4 quiet clk_reg cycles with the last toggle up to 20 ns before the stop;
# it can come up to 70 ns after it). gate_clr rises 20 ns after lost. At lost + 30 ns the reference returns (a fall,
# then running) under gate_clr; gate_clr falls 2 ns later and out_en rises 1 ns after that (on the chip these wait
# for 3 heartbeat changes and for relock; the gate holds no state that the wait would change), and the run goes on
# 3 ns.
# Prints high_at_lost, low_ns (lost to clk_smp's fall, 1000 when it was still high at the return), min_pulse_ps
# (shortest high or low phase of clk_smp from 4 periods before the stop to the end), resumed and ok (meas/stophigh).
# The supply ramps up in 200 ps and the run starts from zero state (uic), as the duty and loop decks do: from an
# operating point, gmin and source stepping failed at tt (singular nodes inside the line's and the deskew line's
# load banks) and the transient operating point had not ended after 580 CPU-seconds (design notes). The gate,
# enabled from the start, opens at its input's second fall.
# Where the time goes: one transient, at most 2 ps a step wherever an edge can run (the running reference, out_en's
# fall, gate_clr's rise and the gate's clear, the return) and up to 20 ps where nothing switches (the stop, the
# wait for gate_clr): a step bound (benches/events/stepbound.va) on a window node. The node shunt cut the
# iterations by a quarter at the same figures (design notes). The deck prints its iterations and time points.
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"
make -s build/meas/stophigh >&2 || die "cannot build meas/stophigh"
TOOL=$(hesper_tool stophigh)
VDD=${SIGNOFF_VDD:?}
D=$SIGNOFF_DIR

T=312.5e-12
NRUN=12                      # running periods before the stop: the supply, the receiver and the line settle and
                             # the gate opens within 2 ns
WAIT=40e-9                   # stop to lost
command -v openvaf > /dev/null || die "no openvaf to compile the step bound"
openvaf "$ROOT/benches/events/stepbound.va" -o "$D/stepbound.osdi" > "$D/stepbound.log" 2>&1 \
    || die "openvaf failed on benches/events/stepbound.va (see stepbound.log)"
# the line's code, held: the code whose nominal line delay (ph0 to ph8, rising) lies nearest T
line_lock_code 312.5 stophigh_lock
echo "stophigh: lock code coarse $LC fine $LF, line delay $LD ps" >&2

# the timeline (s): TSTOP the last rise of refp (it stays high), TLOST, TCLR, TRET (refp falls: the return),
# TCOFF (gate_clr falls), TEN (out_en rises), TEND
read -r TSTOP TLOST TCLR TRET TCOFF TEN TEND <<< "$(awk -v T=$T -v n=$NRUN -v w=$WAIT 'BEGIN {
    ts = 0.1e-9 + n * T; tl = ts + w; tc = tl + 20e-9; tr = tl + 30e-9
    printf "%.6e %.6e %.6e %.6e %.6e %.6e %.6e", ts, tl, tc, tr, tr + 2e-9, tr + 3e-9, tr + 6e-9 }')"
# the legs: lo/hi levels, rises at 0.1 ns + k T (k < NRUN), falls T/2 later, the stop's rise at TSTOP, the return's
# fall at TRET, then rises at TRET + T/2 + k T
REFS=$(awk -v T=$T -v n=$NRUN -v v="$VDD" -v ts=$TSTOP -v tr=$TRET -v te=$TEND '
    # edge(t, a, b): both legs move in 20 ps from refp = a (refn = the other level) to refp = b
    function edge(t, a, b) { p = p sprintf(" %.6e %.6g %.6e %.6g", t, a, t + e, b)
                             q = q sprintf(" %.6e %.6g %.6e %.6g", t, lo + hi - a, t + e, lo + hi - b) }
    BEGIN {
        lo = v/2 - 0.25; hi = v/2 + 0.25; e = 20e-12
        p = sprintf("0 %.6g", lo); q = sprintf("0 %.6g", hi)
        for (k = 0; k < n; k++) { r = 0.1e-9 + k * T; edge(r, lo, hi); edge(r + T/2, hi, lo) }
        edge(ts, lo, hi)
        for (f = tr; f < te; f += T) { edge(f, hi, lo); edge(f + T/2, lo, hi) }
        printf "Vrp refp_s 0 pwl(%s)\nVrn refn_s 0 pwl(%s)\n", p, q }')
# out_en and gate_clr as the logic's flops give them (15 ps edges): out_en high once the supply is up, low from
# TLOST to TEN; gate_clr high from TCLR to TCOFF
OEN=$(awk -v a=$TLOST -v b=$TEN 'BEGIN { e = 15e-12
    printf "0 0 200p {vdd} %.6e {vdd} %.6e 0 %.6e 0 %.6e {vdd}", a, a + e, b, b + e }')
CLR=$(awk -v a=$TCLR -v b=$TCOFF 'BEGIN { e = 15e-12
    printf "0 0 %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", a, a + e, b, b + e }')
# the step window: high (2 ps steps) where edges can run
FINE=$(awk -v ts=$TSTOP -v tl=$TLOST -v tc=$TCLR -v tr=$TRET 'BEGIN { e = 10e-12
    printf "0 1 %.6e 1 %.6e 0", ts + 2e-9, ts + 2e-9 + e
    printf " %.6e 0 %.6e 1 %.6e 1 %.6e 0", tl - 0.1e-9, tl - 0.1e-9 + e, tl + 1e-9, tl + 1e-9 + e
    printf " %.6e 0 %.6e 1 %.6e 1 %.6e 0", tc - 0.1e-9, tc - 0.1e-9 + e, tc + 3e-9, tc + 3e-9 + e
    printf " %.6e 0 %.6e 1", tr - 0.1e-9, tr - 0.1e-9 + e }')
VEC="v(clk_smp) v(pa) v(pg) v(out_en) v(gate_clr) v(xgate.hl) v(xgate.x) v(xgate.e2)"
{
cat <<DECK
* the output path with the reference stopped high (benches/stophigh/run.sh)
.option klu
* A 1 Tohm shunt from every node to ground (at most 0.7 pA, against the nA that an off device leaks), as the events
* decks: it keeps Newton off the near-singular matrix of the nodes that nothing drives while the reference is stopped
.option rshunt=1e12
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
$REFS
$(held_line_path "$LC" "$LF")
* the selector held in state 7 (pa = ph7, pb = ph0; q = 1), pb loaded by the toggle flop's input
Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss vss vss vss vss vss vdd vdd vss pa pb vdd vss hesper_psel
Cpb pb vss 0.3f
Cwpa pa vss {wsel*cscale}
Cwpb pb vss {wsel*cscale}
* the logic's out_en and gate_clr: flop outputs (15 ps edges) into the port buffers, on the logic's supply
Vdlog dvdd 0 pwl(0 0 200p {vdd})
Voen out_en_q 0 pwl($OEN)
Vclr gate_clr_q 0 pwl($CLR)
$(dll_port_buf out_en)
$(dll_port_buf gate_clr)
Xgate pa out_en gate_clr pg vdd vss hesper_ogate
Xdsk pg pd vdd vdd vdd vdd vss vss vss vss vss vdd vdd vss hesper_dskew
Xobuf pd clk_smp vdd vss hesper_obuf
Cwpg pg vss {wire*cscale}
Cwpd pd vss {wire*cscale}
Cload clk_smp vss 15f
* the step window (benches/events/stepbound.va)
Vfine fine 0 pwl($FINE)
Rfine fine 0 1meg
Nfine fine stepbound_m
.model stepbound_m stepbound hmax=2p
.include $D/stdcells.sp
.control
pre_osdi $D/stepbound.osdi
set wr_singlescale
set wr_vecnames
save $VEC
tran 2p $TEND 0 20p uic
wrdata $D/stophigh.txt $VEC
rusage totiter traniter tranpoints accept rejected trantime
echo hesper_done
.endc
.end
DECK
} > "$D/stophigh.body"
dll_stdcells
hesper_deck "$D/stophigh.sp" "$D/stophigh.body" spice/hesper_dline.sp
START=$(date +%s)
hesper_run "$D/stophigh.sp"
echo "stophigh: deck ran in $(( $(date +%s) - START )) s, $(hesper_counts "$D/stophigh.log")" >&2
[ -s "$D/stophigh.txt" ] || die "no waveforms from the stophigh deck"
"$TOOL" "$D/stophigh.txt" "$VDD" "$T" "$TSTOP" "$TLOST" "$TCLR" "$TRET" "$TEN" "$TEND" \
    || die "the stophigh measurement failed"
