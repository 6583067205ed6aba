# Deck A's body (the cards after the header and netlists), shared by the loop bench (benches/loop/run.sh) and
# the start check (benches/loop/start.sh). Sourced from the project's root after benches/lib.sh and
# benches/dll_deck.sh; loopA_body writes it to stdout from the caller's T (reference period, s), STEP, TMAX and
# the register file $SIGNOFF_DIR/regs.txt.
loopA_body() {
    cat <<DECK
.option klu
* A 1 Tohm shunt from every node to ground (at most 0.7 pA, against the nA that an off device leaks), as the events
* decks, where it keeps Newton off the near-singular matrix of the nodes that nothing drives while the reference is
* stopped; here the reference never stops, and it changes neither a figure nor the cost (design notes).
.option rshunt=1e12
.param T=$T
* The supply ramps up in 200 ps and the run starts from zero state (uic): the operating point of the whole DLL
* does not converge at ff (latches, MOS-capacitor loads), and the resets, held from t = 0, set every state.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
* The reference at the pins (benches/bench_ref.inc): differential 3.2 GHz, 20 ps edges, refp rising at t = 0.
Xref refp refn vss bench_ref tref={T}
$(dll_inputs "$SIGNOFF_DIR/regs.txt")
$(dll_logic)
$(dll_outputs dstep)

* ---- The bench's end: lock retimed by 56 clk_dll flops (lock leaves the logic just after a clk_dll rise, so the
* first flop takes it at the next rise); the 56th rises 140 ns after that rise, about 20 ps before the locked
* window's end (8 + 48 clk_dll cycles after lock's own crossing, meas/loop.cpp), and the transient stops one
* reference period later: the window's last ph8 rise has its ph0 rise a few ps away, and the record then covers
* the whole window for the power's mean.
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
$(prev=dlock; for i in $(seq 1 56); do echo "Al$i $prev dclk_dll null null l$i l${i}b ff"; prev=l$i; done)
Aendd l56 endd onet
.model onet d_buffer(rise_delay=$T fall_delay=$T)
Aend [endd] [done] dac
Rdone done 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd) v(xdll.ph7) v(xdll.lc0) v(xdll.lc1) v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(done)
stop when v(done) > 0.3
$(dll_tran $STEP $TMAX)
wrdata $SIGNOFF_DIR/loopA.txt v(xdll.ph0) v(xdll.ph8) v(clk_smp) v(lock) v(out_en) i(vdd) v(xdll.ph7)
* the codes at the line's loads, after the code drivers
wrdata $SIGNOFF_DIR/loopA_codes.txt v(xdll.lc0) v(xdll.lc1) v(xdll.lc2) v(xdll.lf0) v(xdll.lf1) v(xdll.lf2) v(xdll.lf3) v(lock)
$(dll_end)
DECK
}
