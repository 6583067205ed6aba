#!/usr/bin/env bash
# events bench: deck B, the whole transistor DLL with the logic in d_cosim, through a two-step shift, the
# reference's loss and return, relock and re-enable. Prints min_pulse_ps, min_period_ps, shift_ok, lock_ok,
# phase_ok and out_en_ok only if every event happened; otherwise it exits non-zero with the reason.
#
# Deck B runs as two decks, one after the other, split at the return:
#   B1  codes preset at this run's code nearest T, lock, a two-step shift (SHIFT = 2, written with the start; a
#       shift written while unlocked waits for lock), the reference stops after a falling crossing, the watchdog
#       flags the loss, lock and out_en fall and gate_clr clears the output. The deck ends 2 ns after gate_clr.
#   B2  the held state, then the return: the reference at an arbitrary phase with a whole high phase, relock from
#       the held codes, re-enable, 20 to 30 ns more.
# How B2 starts in the state B1 ends in. B2 comes out of reset with the watchdog in "lost" (its reset state, as
# after a loss), the reference running from 30 ns: the register bus loads a preset (PRELOAD, CTRL = RX_EN | LOAD |
# RUN), and once the code is in, the bench's master makes the selector's two steps by toggling step_req twice (the
# logic's pacer steps only when locked), then stops the reference after a falling crossing, before the heartbeat's
# third change could end "lost". B2's preset must be the code that B1 holds through its stop, which is the loop's:
# the loop dithers between two codes about its threshold, and which two, in which band's fine codes where the bands
# overlap, depends on the path of the slew from B1's preset (the slew overshoots the threshold by the loop delay,
# two codes; one that runs below a band's fine 0 borrows into the band below and dithers there, one above fine 15
# carries into the band above). So the stop code is predicted: benches/events/settle.py runs the logic's filter on
# this run's line fit from B1's preset (a code reads early where its delay is under T) and gives the code nearest T
# among those the loop holds 12-40 clk_dll cycles after lock. B1's bench master stops the reference at the first
# clk_dll cycle after lock (armed 30-40 ns after it) whose code is the stop code, or, if none comes within 12
# clk_dll cycles (two dither periods), at the next cycle whatever its code. B2 runs after B1, preset to the code
# B1 held through its stop (the prediction only chooses B1's stop: the sampler's offset or the fit's error can put
# a code on the other side of the threshold, so a B2 started from the prediction could not be kept). So in both
# decks the stopped DLL holds the same code at the line's loads, the selector in state 2 (q = 0, step_req =
# 0), the ring released (a loss never resets it), lock and out_en low, gate_clr high and the divider stopped
# mid-count. The measure checks this: the codes at the loads, the selector's state and q at B1's end equal B2's
# before its return, and B1's held code is B2's preset. What differs is inside the logic: B2's filter resumes
# through a slew from X = the code (B1's from its held X with fraction, in fine mode), so B2's relock time is the
# longer one. B2 holds its own stop for about 111 ns before the
# return, a whole outage of the held DLL; the measure refuses one under 100 ns.
#
# Where the time goes: every device at every Newton iteration of every time point (BSIM-CMG), and the devices give
# ngspice's truncation control nothing, so the step is what the step bound (benches/events/stepbound.va, an OSDI
# instance on a window node) allows: 2.5 ps while the reference runs, 3 ns past the stop, 2 ns after any logic
# output that reaches the circuit changes, and from 2 ns before B2's return; elsewhere (the stop) the step grows to
# 20 ps, and a 1 Tohm shunt on every node keeps the held nodes from leaving Newton near-singular there. A larger
# step where the watchdog holds the loop ran at tt and ss but not at ff, and 3 ps moved a phase figure by 0.5 ps:
# the trials and each run's figures are in the design notes (the events deck).
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"

T=312.5e-12                      # reference period (3.2 GHz)
STEP=2.5p                        # the step wherever edges can run (3 ps moved a phase figure: design notes)
HMAX=20p                         # the largest step, taken only where nothing switches (the reference stopped)
TAIL=3n                          # edges in flight after the stop: the line, the divider, the output path
ANSWER=2n                        # the circuit's answer to a logic output's change (bridge ramp, then the gates)
T_RET=169.5625e-9                # B2's return: 542.6 reference periods, an arbitrary phase against the preamble,
                                 # some 111 ns after B2's own stop (>= 100 ns: a whole outage)

dll_transistors_only events

# 1. This run's own line fit: the code nearest T and the line end's fine LSB.
dll_line_fit 312.5 events
echo "events: preset code coarse $PRE_C fine $PRE_F, line delay $PRE_D ps, fine LSB $LSB ps" >&2
# The code B1's loop is predicted to hold at its stop (B1's master waits for it, B2 starts from it).
read -r STOP_C STOP_F < <(python3 "$ROOT/benches/events/settle.py" 312.5 "$PRE_C" "$PRE_F" \
    "$SIGNOFF_DIR/events_line_coarse.txt" "$SIGNOFF_DIR/events_line_fit.txt" 2> "$SIGNOFF_DIR/settle.log") \
    || die "no stop code from benches/events/settle.py (see settle.log)"
echo "events: stop code predicted ($STOP_C, $STOP_F): $(cut -c1-160 "$SIGNOFF_DIR/settle.log")" >&2

# 2. The logic for d_cosim, built by `make` before signoff runs.
dll_cosim

# The step bound (benches/events/stepbound.va), compiled into this run's folder.
command -v openvaf > /dev/null || die "no openvaf to compile the step bound"
openvaf "$ROOT/benches/events/stepbound.va" -o "$SIGNOFF_DIR/stepbound.osdi" > "$SIGNOFF_DIR/stepbound.log" 2>&1 \
    || die "openvaf failed on benches/events/stepbound.va (see stepbound.log)"

# 3. Register writes on clk_reg: one vector file a deck, the preset and the start at the first edges the register
#    block accepts; B1 also writes SHIFT = 2 at edge 4 (the three cross together and the shift waits for lock).
dll_regs "$SIGNOFF_DIR/regs_b1.txt" "$PRE_C" "$PRE_F" 4:0x4:2

# code_match C F: the code (C, F) as a 7-input AND of the logic's code outputs (an inverter on each 0 bit), for the
# masters: the cards that drive the digital node match.
code_match() {
    local ins="" i=0 bit node val
    for bit in "dc2 $(( $1 >> 2 & 1 ))" "dc1 $(( $1 >> 1 & 1 ))" "dc0 $(( $1 & 1 ))" \
               "df3 $(( $2 >> 3 & 1 ))" "df2 $(( $2 >> 2 & 1 ))" "df1 $(( $2 >> 1 & 1 ))" "df0 $(( $2 & 1 ))"; do
        read -r node val <<< "$bit"
        if [ "$val" = 1 ]; then ins="$ins $node"
        else echo "Amn$i $node mn$i inv"; ins="$ins mn$i"; fi
        i=$((i + 1))
    done
    echo "Amatch [$ins] match and2"
}

# 4. The decks. Common part: supply, reference, the DLL, the logic, the bridges, the code match.
#    deck_common REF_T0 REGFILE MATCH_C MATCH_F
deck_common() {
    cat <<DECK
.option klu
* A 1 Tohm shunt from every node to ground (at most 0.7 pA, against the nA that an off device leaks): the nodes
* that nothing drives while the reference is stopped (the divider's and the flops' held nodes, the stacks between
* two off devices) otherwise leave Newton near-singular, 12.7 iterations a point against 4 while it runs.
.option rshunt=1e12
.param T=$T
* The supply ramps up in 200 ps and the run starts from zero state (uic), the resets held from t = 0, as deck A.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
* Reference: differential 3.2 GHz, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges, from a 50 Ohm source into the
* pins' wire. m1 is the running reference (+-1), first rising edge at $1; gs (0 -> 1 in 20 ps, from the master's
* stop flop, clocked in m1's low phase) takes both legs to the common mode after a falling crossing; m2 and gr are
* the returning reference (B2).
Vm1 m1 0 pulse(-1 1 $1 20p 20p {T/2-20p} {T})
Brp refp_s 0 V = {vdd/2} + 0.25*(v(m1)*(1-v(gs)) + v(m2)*v(gr))
Brn refn_s 0 V = {vdd/2} - 0.25*(v(m1)*(1-v(gs)) + v(m2)*v(gr))
Rsp refp_s refp 50
Rsn refn_s refn 50
Cwp refp vss {wire*cscale}
Cwn refn vss {wire*cscale}
$(dll_inputs "$2")
Am1 [m1] [dm1] adcm
.model adcm adc_bridge(in_low=-0.1 in_high=0.1 rise_delay=10p fall_delay=10p)
$(dll_logic)
* step_req = the logic's request XOR the bench's own (bstep: 0 in B1; B2's two steps of the held state)
Astx [dstep bstep] dstep2 xor2
$(dll_outputs dstep2)
Agsb [stp] [gs] dacg
.model dacg dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Rgs gs 0 1meg

* ---- The bench's master: XSPICE flops and gates, 10 ps each.
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p)
.model or2 d_or(rise_delay=10p fall_delay=10p)
.model xor2 d_xor(rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
* match: the logic's code is ($3, $4)
$(code_match "$3" "$4")
Aclkn dclk_dll dclk_dlln inv
Am1n dm1 dm1n inv

* ---- The step: $STEP wherever edges can run, up to $HMAX elsewhere. The window (fine) is high while the reference
* runs and $TAIL past the master's stop (stp), and for $ANSWER after any change of a logic output that reaches the
* circuit (x xor x delayed), so lock, out_en and gate_clr falling or rising in the stop and their bridges' ramps
* are taken at $STEP. An unknown level counts as running (out_undef = 1). B2 adds its return window.
* The window's own gates and bridge take 1 ps each, so it is up about 2.5 ps after a logic output changes, while
* that output's bridge (15 ps ramp) has barely left its rail; with 10 ps gates it came 25 ps late, and the step,
* doubling from the change's breakpoint, had reached 4 ps within the ramp (at ff a step above 2.5 ps through an
* edge leaves Newton without a solution).
Atail stp stpt tail
.model tail d_buffer(rise_delay=$TAIL fall_delay=$TAIL)
Arun stpt runs inv
$(for n in dc2 dc1 dc0 df3 df2 df1 df0 dstep2 dout_en dgate_clr drst_ring dd4 dd3 dd2 dd1 dd0 drx_en drst_n dlock; do
    printf 'Aw_%s %s w_%s answer\nAx_%s [%s w_%s] x_%s xorw\n' $n $n $n $n $n $n $n
done)
.model answer d_buffer(rise_delay=$ANSWER fall_delay=$ANSWER)
.model xorw d_xor(rise_delay=1p fall_delay=1p)
.model orw d_or(rise_delay=1p fall_delay=1p)
Afine [runs$(for n in dc2 dc1 dc0 df3 df2 df1 df0 dstep2 dout_en dgate_clr drst_ring dd4 dd3 dd2 dd1 dd0 drx_en \
    drst_n dlock; do printf ' x_%s' $n; done)] dfine orw
Afinea [dfine] [fine] dacw
.model dacw dac_bridge(out_low=0 out_high=1 out_undef=1 t_rise=1p t_fall=1p)
Rfine fine 0 1meg
Nfine fine stepbound_m
.model stepbound_m stepbound hmax=$STEP
DECK
}

# Save list and the waveform file (the measure reads the columns by these names).
SAVES="v(refp) v(clk_smp) v(lock) v(out_en) v(gate_clr) v(gs) v(gr) v(clk_dll) v(xdll.pa) v(xdll.q) v(step_req)
+ v(xdll.s0) v(xdll.s1) v(xdll.s2) v(xdll.s3) v(xdll.s4) v(xdll.s5) v(xdll.s6) v(xdll.s7) v(xdll.lc0) v(xdll.lc1)
+ v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(xdll.xgate.e2)"
HEADER="time refp clk_smp lock out_en gate_clr gs gr clk_dll pa q step_req s0 s1 s2 s3 s4 s5 s6 s7"
HEADER="$HEADER lc0 lc1 lc2 lf0 lf1 lf2 lf3 e2"
deck_control() {   # deck_control NAME TMAX
    cat <<DECK
.control
pre_osdi $SIGNOFF_DIR/stepbound.osdi
set wr_singlescale
set wr_vecnames
save $(echo "$SAVES" | tr -d '+\n') v(done)
stop when v(done) > 0.3
$(dll_tran $STEP $2 $HMAX)
wrdata $SIGNOFF_DIR/$1.txt $(echo "$SAVES" | tr -d '+\n')
$(dll_end)
DECK
}
TMAX1=${HESPER_EVENTS_TSTOP:-420n}   # the decks stop themselves; HESPER_EVENTS_TSTOP only times a slice
TMAX2=${HESPER_EVENTS_TSTOP:-430n}

{
    deck_common 0 "$SIGNOFF_DIR/regs_b1.txt" "$STOP_C" "$STOP_F"
    cat <<DECK
* B1's master. Lock retimed by clk_reg flops; from the 4th (30-40 ns after lock; the pacer makes the second step 8
* clk_dll cycles, 20 ns, after lock) the stop is armed; it is requested at the first fall of clk_dll whose code is
* the stop code ($STOP_C, $STOP_F), or at the 13th fall after the arming whatever the code (twelve falls, two dither
* periods of 6 cycles, have not shown it), and made at the next falling crossing of the reference; the code seen at
* that fall holds until the next rise, 4 periods on.
Al1 dlock dclk_reg null null l1 l1b ff
Al2 l1 dclk_reg null null l2 l2b ff
Al3 l2 dclk_reg null null l3 l3b ff
Al4 l3 dclk_reg null null l4 l4b ff
Aarm [l4 match] am and2
$(prev=l4; for k in $(seq 1 12); do echo "Ato$k $prev dclk_dlln null null to$k to${k}b ff"; prev=to$k; done)
Areqo [am to12 req] reqd or2
Areq reqd dclk_dlln null null req reqb ff
Astp req dm1n null null stp stpb ff
Abst dzero bstep dzcopy
.model dzcopy d_buffer(rise_delay=1p fall_delay=1p)
Vm2 m2 0 0
Vgr gr 0 0
* The end: 2 ns after gate_clr rises behind the stop (the loss detected and the output cleared).
Aendc [stp dgate_clr] endc and2
Aendd endc endd dly
.model dly d_buffer(rise_delay=2n fall_delay=2n)
Aend [endd] [done] dac
Rdone done 0 1meg
DECK
    deck_control deckB1 "$TMAX1"
} > "$SIGNOFF_DIR/deckB1.body"

# make_b2 C F: deck B2 with the preset (C, F) (its register file and deck).
make_b2() {
    dll_regs "$SIGNOFF_DIR/regs_b2.txt" "$1" "$2"
    {
    deck_common 30e-9 "$SIGNOFF_DIR/regs_b2.txt" "$1" "$2"
    cat <<DECK
* B2's master. Once the code is the preset (LOAD done), at clk_dll falls: mA, then two step_req toggles (at mA
* and mC, two clk_dll cycles apart), then at mE the stop, at the next falling crossing of the reference.
Amao [match ma] mad or2
Ama mad dclk_dlln null null ma mab ff
Amb ma dclk_dlln null null mb mbb ff
Amc mb dclk_dlln null null mc mcb ff
Amd mc dclk_dlln null null md mdb ff
Ame md dclk_dlln null null me meb ff
Abst [ma mc] bstep xor2
Astp me dm1n null null stp stpb ff
* The return at $T_RET: the legs leave the common mode for the low level 100 ps before, then m2's first rising
* edge and a whole high phase.
Vm2 m2 0 pulse(-1 1 $T_RET 20p 20p {T/2-20p} {T})
Vgr gr 0 pwl(0 0 {$T_RET-120e-12} 0 {$T_RET-100e-12} 1)
* The step is $STEP again from 2 ns before the return (the window of the common part is low through the stop).
Vret ret 0 pwl(0 0 {$T_RET-2e-9} 0 {$T_RET-1.99e-9} 1)
Nret ret stepbound_m
* The end: out_en retimed by three clk_reg flops, 20-30 ns after the re-enable.
Ao1 dout_en dclk_reg null null o1 o1b ff
Ao2 o1 dclk_reg null null o2 o2b ff
Ao3 o2 dclk_reg null null o3 o3b ff
Aend [o3] [done] dac
Rdone done 0 1meg
DECK
    deck_control deckB2 "$TMAX2"
    } > "$SIGNOFF_DIR/deckB2.body"
    hesper_deck "$SIGNOFF_DIR/deckB2.sp" "$SIGNOFF_DIR/deckB2.body" spice/hesper_dline.sp spice/hesper_top.sp
}
hesper_deck "$SIGNOFF_DIR/deckB1.sp" "$SIGNOFF_DIR/deckB1.body" spice/hesper_dline.sp spice/hesper_top.sp

# 5. B1, then B2 from B1's held code, one ngspice each; both logs are checked and both must end at their own stop.
run_deck() {   # run_deck NAME: prints the seconds it took
    local start; start=$(date +%s)
    hesper_run "$SIGNOFF_DIR/$1.sp" stop-ok
    echo $(( $(date +%s) - start )) > "$SIGNOFF_DIR/$1.seconds"
}
waves() {   # waves NAME: the deck's waveform file, its header renamed for the measure
    [ -s "$SIGNOFF_DIR/$1.txt" ] || die "$1 wrote no waveforms"
    sed -i "1s/.*/$HEADER/" "$SIGNOFF_DIR/$1.txt"
}
run_deck deckB1 || die "deck B1 failed (see deckB1.log)"
waves deckB1
read -r HELD_C HELD_F < <("$(hesper_tool events)" --held "$SIGNOFF_DIR/deckB1.txt" "$SIGNOFF_VDD") \
    || die "deck B1 held no code through its stop"
echo "events: deck B1 held ($HELD_C, $HELD_F) through its stop (predicted ($STOP_C, $STOP_F))" >&2
PREDICTED=0
[ "$HELD_C $HELD_F" = "$STOP_C $STOP_F" ] && PREDICTED=1
make_b2 "$HELD_C" "$HELD_F"
run_deck deckB2 || die "deck B2 failed (see deckB2.log)"
S1=$(cat "$SIGNOFF_DIR/deckB1.seconds"); S2=$(cat "$SIGNOFF_DIR/deckB2.seconds")
echo "events: deck B1 ran to its stop in $S1 s, deck B2 in $S2 s" >&2

# 6. Figures.
waves deckB2
"$(hesper_tool events)" "$SIGNOFF_DIR/deckB1.txt" "$SIGNOFF_DIR/deckB2.txt" "$SIGNOFF_VDD" "$T" "$LSB" \
    "$HELD_C" "$HELD_F" || die "the events measure failed"
echo "events.deck_b1_s = $S1"
echo "events.deck_b2_s = $S2"
echo "events.b1_held_predicted = $PREDICTED"
