#!/usr/bin/env bash
# ogate bench: hesper_ogate on a 3.2 GHz clock with realistic edges (an ideal 20 ps clock through an inverter
# pair), out loaded by hesper_dskew's input. en rises and falls 8 times each, at phases that move by 0.29 T and
# 0.41 T from event to event (arbitrary against the clock). Then, enabled, the clock stops high; clr rises
# while it is stopped (the watchdog's case) and must force out low; clr falls, the clock returns with a falling
# edge and runs on, and out must come back with whole pulses. Prints min_pulse_ps (shortest high pulse of out
# over the run), gate_errors (input periods where out pulsed, or not, against en as sampled two falls earlier),
# in_high_ps (shortest high phase of the gate's input), out_pulses, clr_ok, clr_delay_ps, delay_ps,
# duty_err_pct and power_uw (enabled, running).
source benches/lib.sh
hesper_init
make -s build/meas/ogate >&2
TOOL=$(hesper_tool ogate)
VDD=${SIGNOFF_VDD:?}
T=312.5e-12
# timeline (s): clock from 0.1 ns; 8 enable events from 1 ns, every 2.5 ns; en held high from 21.2 ns; the
# clock stops high after its rise at TS; clr at TS+0.6 ns to TS+2 ns; the clock falls at TS+3 ns and runs 8 T.
read -r TS TC1 TC2 TR TEND <<< "$(awk -v T=$T 'BEGIN{n=int((22.5e-9-0.1e-9)/T); ts=0.1e-9+n*T;
    printf "%.5e %.5e %.5e %.5e %.5e", ts, ts+0.6e-9, ts+2e-9, ts+3e-9, ts+3e-9+8*T}')"
CK=$(awk -v T=$T -v v=$VDD -v ts=$TS -v tr=$TR -v te=$TEND 'BEGIN{e=20e-12; s="0 0"; t=0.1e-9;
    while (t <= ts + 1e-15) { s=s sprintf(" %.5e 0 %.5e %g %.5e %g %.5e 0", t, t+e, v, t+T/2, v, t+T/2+e); t+=T }
    # the last rise before the stop (its fall is suppressed: the clock stays high)
    sub(/ [^ ]+ [^ ]+ [^ ]+ [^ ]+$/, "", s);
    t=tr; while (t <= te) { s=s sprintf(" %.5e %g %.5e 0 %.5e 0 %.5e %g", t, v, t+e, t+T/2, t+T/2+e, v); t+=T }
    print s}')
EN=$(awk -v T=$T -v v=$VDD 'BEGIN{e=10e-12; s="0 0";
    for (k=0; k<8; k++) { a=0.29*k+0.05; a-=int(a); b=0.41*k+0.2; b-=int(b);
        r=1e-9+k*2.5e-9+a*T; f=r+1.2e-9+b*T;
        s=s sprintf(" %.5e 0 %.5e %g %.5e %g %.5e 0", r, r+e, v, f, v, f+e) }
    s=s sprintf(" %.5e 0 %.5e %g", 21.2e-9, 21.2e-9+e, v); print s}')
CLR=$(awk -v v=$VDD -v a=$TC1 -v b=$TC2 'BEGIN{e=10e-12;
    printf "0 %g 0.5e-9 %g %.5e 0 %.5e 0 %.5e %g %.5e %g %.5e 0", v, v, 0.5e-9+e, a, a+e, v, b, v, b+e}')
BODY=$SIGNOFF_DIR/ogate_body.sp
cat > "$BODY" <<DECK
* drivers and loads of the bench (not part of the block)
Vdd vdd 0 {vdd}
Vgt vgt 0 {vdd}
Vss vss 0 0
Vck ck 0 pwl($CK)
Xi1 ck ckb vdd vss bench_inv n=2 p=3
Xi2 ckb in vdd vss bench_inv n=2 p=3
Ven en 0 pwl($EN)
Vclr clr 0 pwl($CLR)
Xdut in en clr out vgt vss hesper_ogate
* hesper_dskew's input
Xl out ol vdd vss bench_inv n=3 p=4
Col ol vss 2f
Cwi in vss {wire*cscale}
Cwo out vss {wire*cscale}
.option klu
* a start point for the operating point: clock low, clr high, both flops cleared (the latches are bistable)
.nodeset v(ckb)={vdd} v(in)=0 v(xdut.ckb)={vdd} v(xdut.ck)=0 v(xdut.m1)=0 v(xdut.mb1)={vdd} v(xdut.mf1)=0
+ v(xdut.s1)={vdd} v(xdut.e1)=0 v(xdut.sf1)={vdd} v(xdut.m2)=0 v(xdut.mb2)={vdd} v(xdut.mf2)=0
+ v(xdut.s2)={vdd} v(xdut.e2)=0 v(xdut.sf2)={vdd} v(xdut.gb)={vdd} v(out)=0 v(ol)={vdd}
.tran 1p $TEND
.control
run
set wr_singlescale
set wr_vecnames
wrdata ogate.dat v(in) v(out) v(en) v(clr) i(vgt)
echo hesper_done
.endc
.end
DECK
hesper_deck "$SIGNOFF_DIR/ogate.sp" "$BODY" benches/bench_inv.inc
hesper_run "$SIGNOFF_DIR/ogate.sp"
"$TOOL" "$SIGNOFF_DIR/ogate.dat" "$VDD" "$T" "$TC1" "$TC2" "$TR" "$TEND"
