#!/usr/bin/env bash
# ogate bench: hesper_ogate on a 3.2 GHz clock with realistic edges (an ideal 20 ps clock through an inverter
# pair), en and clr from inverter pairs, out loaded by hesper_dskew (code 15) and the first stage of hesper_obuf.
# en rises and falls 8 times each, at phases that move by 0.29 T and 0.41 T from event to event (arbitrary
# against the clock). Then, enabled: clr rises 90 ps into a high phase of
# the running clock (the pulse in flight must stay whole, and out stay low while clr is high) and falls 6.3 T
# later; later the clock stops low, clr rises while it is stopped (the watchdog's case: the flops must clear at
# once), the clock returns under clr (no pulse may pass), clr falls and out must come back with whole pulses.
# Prints min_pulse_ps (shortest high pulse of out over the run), gate_errors (input periods where out pulsed, or
# not, against en as sampled two falls earlier), in_high_ps, out_pulses, clr_in_high_ok, clr_ok, clr_delay_ps
# (clr rise to en2 fall, input stopped), delay_ps, duty_err_pct and power_uw (enabled, running).
source benches/lib.sh
hesper_init
make -s build/meas/ogate >&2
TOOL=$(hesper_tool ogate)
VDD=${SIGNOFF_VDD:?}
T=312.5e-12
# timeline (s): clock from 0.1 ns; 8 enable events from 1 ns, every 2.5 ns; en held high from 21.2 ns.
# TA/TB: clr in a high phase (rise 90 ps after a clock rise near 23 ns, fall 6.3 T later). TS: the clock stops
# low after a fall near TB + 8 T; clr rises at TC1 = TS + 0.6 ns; the clock returns with a rise at TR = TS + 1.5
# ns and runs; clr falls at TC2 = TR + 3.3 T; the run ends 10 T later.
read -r TA TB TS TC1 TR TC2 TEND <<< "$(awk -v T=$T 'BEGIN{k=int((23e-9-0.1e-9)/T)+1; ta=0.1e-9+k*T+90e-12;
    tb=ta+6.3*T; n=int((tb+8*T-0.1e-9)/T); ts=0.1e-9+n*T+T/2; tr=ts+1.5e-9; tc2=tr+3.3*T;
    printf "%.5e %.5e %.5e %.5e %.5e %.5e %.5e", ta, tb, ts, ts+0.6e-9, tr, tc2, tc2+10*T}')"
CK=$(awk -v T=$T -v v=$VDD -v ts=$TS -v tr=$TR -v te=$TEND 'BEGIN{e=20e-12; s="0 0"; t=0.1e-9;
    while (t + T/2 <= ts + 1e-15) { s=s sprintf(" %.5e 0 %.5e %g %.5e %g %.5e 0", t, t+e, v, t+T/2, v, t+T/2+e); t+=T }
    t=tr; while (t <= te) { s=s sprintf(" %.5e 0 %.5e %g %.5e %g %.5e 0", t, t+e, v, t+T/2, v, t+T/2+e); t+=T }
    print s}')
EN=$(awk -v T=$T -v v=$VDD 'BEGIN{e=10e-12; s="0 0";
    for (k=0; k<8; k++) { a=0.29*k+0.05; a-=int(a); b=0.41*k+0.2; b-=int(b);
        r=1e-9+k*2.5e-9+a*T; f=r+1.2e-9+b*T;
        s=s sprintf(" %.5e 0 %.5e %g %.5e %g %.5e 0", r, r+e, v, f, v, f+e) }
    s=s sprintf(" %.5e 0 %.5e %g", 21.2e-9, 21.2e-9+e, v); print s}')
CLR=$(awk -v v=$VDD -v a=$TA -v b=$TB -v c=$TC1 -v d=$TC2 'BEGIN{e=10e-12;
    printf "0 %g 0.5e-9 %g %.5e 0", v, v, 0.5e-9+e;
    printf " %.5e 0 %.5e %g %.5e %g %.5e 0", a, a+e, v, b, v, b+e;
    printf " %.5e 0 %.5e %g %.5e %g %.5e 0", c, c+e, v, d, v, d+e}')
BODY=$SIGNOFF_DIR/ogate_body.sp
cat > "$BODY" <<DECK
* drivers and loads of the bench (not part of the block)
Vdd vdd 0 {vdd}
Vgt vgt 0 {vdd}
Vss vss 0 0
Vck ck 0 pwl($CK)
Xi1 ck ckb vdd vss bench_inv n=2 p=3
Xi2 ckb in vdd vss bench_inv n=2 p=3
* en and clr from logic cells (an inverter pair each)
Ven ens 0 pwl($EN)
Xe1 ens ensb vdd vss bench_inv n=1 p=2
Xe2 ensb en vdd vss bench_inv n=1 p=2
Vclr clrs 0 pwl($CLR)
Xc1 clrs clrsb vdd vss bench_inv n=1 p=2
Xc2 clrsb clr vdd vss bench_inv n=1 p=2
Cwen en vss {wire*cscale}
Cwclr clr vss {wire*cscale}
Xdut in en clr out vgt vss hesper_ogate
* the next stage: hesper_dskew at code 15, then hesper_obuf's first stage (3:2) and the rest of its gate load
Xl out ol vdd vdd vdd vdd vss vss vss vss vss vdd vdd vss hesper_dskew
Xl2 ol ol2 vdd vss bench_inv n=2 p=3
Col2 ol2 vss 1f
Cwol ol vss {wire*cscale}
Cwi in vss {wire*cscale}
Cwo out vss {wire*cscale}
* rshunt: 1 Tohm from every node to ground (0.7 pA at most, far under the devices' own leakage): a DC path for the
* nodes that no device holds (between two off devices, inside the deskew line's load banks)
.option klu rshunt=1e12
* the start, with no operating point (uic): clock low, clr high, both flops cleared (the latches are bistable). From
* an operating point, with these values as nodesets, the start failed at one corner or another with each variant of
* the gate's long-high detector (design notes)
.ic v(ckb)={vdd} v(in)=0 v(xdut.ckb)={vdd} v(xdut.ck)=0 v(xdut.m1)=0 v(xdut.mb1)={vdd} v(xdut.mf1)=0
+ v(xdut.s1)={vdd} v(xdut.e1)=0 v(xdut.sf1)={vdd} v(xdut.m2)=0 v(xdut.mb2)={vdd} v(xdut.mf2)=0
+ v(xdut.s2)={vdd} v(xdut.e2)=0 v(xdut.sf2)={vdd} v(xdut.gb)={vdd} v(out)=0 v(ol)=0 v(ol2)={vdd} v(en)=0 v(clr)={vdd}
+ v(xl.a)={vdd}
.tran 1p $TEND uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ogate.dat v(in) v(out) v(en) v(clr) v(xdut.e2) i(vgt)
echo hesper_done
.endc
.end
DECK
hesper_deck "$SIGNOFF_DIR/ogate.sp" "$BODY" benches/bench_inv.inc
hesper_run "$SIGNOFF_DIR/ogate.sp"
"$TOOL" "$SIGNOFF_DIR/ogate.dat" "$VDD" "$T" "$TA" "$TB" "$TS" "$TC1" "$TR" "$TC2" "$TEND"
