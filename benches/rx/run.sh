#!/usr/bin/env bash
# rx bench: hesper_rx on the 3.2 GHz reference (20 ps edges, common mode vdd/2, 0.5 V p-p a leg), loaded as ph0
# is loaded in the DLL. Prints duty_err_pct, delay_ps (reference crossing to out), idle_out_v (out with the
# reference lost, both legs at vdd/2), power_uw, the edges, en-off figures and the built-in offset from a DC sweep.
source benches/lib.sh
hesper_init
cd "$ROOT"
make -s build/meas/rx || die "cannot build meas/rx"
D=$SIGNOFF_DIR

# The reference as a +-1 unit wave w (each leg = vdd/2 +- 0.25 V * w), written as a PWL with 20 ps edges:
# ten cycles from 0.1 ns; after the tenth falling edge it settles to 0 (legs at common mode) with the same slope;
# at 4.5 ns it returns with a whole high phase and runs on while en falls at 5.6 ns, to 6.5 ns.
awk 'BEGIN {
    T = 312.5e-12; e = 20e-12; t0 = 0.1e-9;
    printf "Vwav wav 0 PWL(0 -1";
    for (n = 0; n < 10; n++) {
        r = t0 + n*T; f = r + T/2;
        printf " %.5e -1 %.5e 1 %.5e 1 %.5e -1", r, r+e, f, f+e;
    }
    ts = t0 + 9*T + T/2 + e + 50e-12;
    printf " %.5e -1 %.5e 0", ts, ts + e/2;
    tb = 4.5e-9;
    printf " %.5e 0 %.5e 1", tb, tb + e/2;
    f = tb + e/4 + T/2 - e/2;
    printf " %.5e 1 %.5e -1", f, f+e;
    for (n = 1; n < 7; n++) {
        r = tb + e/4 - e/2 + n*T; f = r + T/2;
        printf " %.5e -1 %.5e 1 %.5e 1 %.5e -1", r, r+e, f, f+e;
    }
    printf ")\n";
}' > "$D/rx_wave.inc"

LOAD='* ph0 load as drawn: first delay cell input (nfin 4+4); sampler clk (tail 2 + six input fins N, four precharge
* fins P), div8 clk (4 N, 3 P), a psel input (2+2): together nfin 14 N + 9 P; and wire
NLn1 l1 out 0 0 nmos_lvt nfin=4
NLp1 l1 out vdd vdd pmos_lvt nfin=4
NLn2 l2 out 0 0 nmos_lvt nfin=14
NLp2 l2 out vdd vdd pmos_lvt nfin=9
Cl1 l1 0 {1f*cscale}
Cl2 l2 0 {1f*cscale}
Cwo out 0 {0.6f*cscale}'

cat > "$D/rx_tran.body" <<BODY
* rx transient: running, lost (legs at vdd/2), back, then en low
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 {vdd} 5.6n {vdd} 5.62n 0)
.include $D/rx_wave.inc
Vcm cm 0 {vdd/2}
Ep refp cm wav 0 0.25
En refn cm wav 0 -0.25
XRX refp refn en out vdd 0 hesper_rx
$LOAD
* (no KLU: with KLU, and with KLU and rshunt, this small deck met "timestep too small" at some sizes)
.control
tran 1p 6.5n
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata rx_tran.txt v(refp) v(refn) v(out) v(en) idd
echo hesper_done
.endc
.end
BODY

cat > "$D/rx_dc.body" <<BODY
* rx DC: differential input swept about the common mode vdd/2; out crosses vdd/2 at the built-in offset
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd dd 0 0
Vcm cm 0 {vdd/2}
Ep refp cm dd 0 0.5
En refn cm dd 0 -0.5
XRX refp refn en out vdd 0 hesper_rx
$LOAD
* a start point near the op and a 1 Tohm shunt on every node (0.7 pA at most): without them, gmin stepping
* passes through a singular matrix (o1 floats at first) and the run's log reports it
.nodeset v(xrx.o1)=0 v(xrx.nb)=0.55 v(xrx.sn)=0.05 v(xrx.sp)=0.6
.option rshunt=1e12
.control
dc Vd -0.1 0.1 0.0002
set wr_singlescale
set wr_vecnames
wrdata rx_dc.txt v(out)
echo hesper_done
.endc
.end
BODY

hesper_deck "$D/rx_tran.sp" "$D/rx_tran.body"
hesper_deck "$D/rx_dc.sp" "$D/rx_dc.body"
hesper_run "$D/rx_tran.sp"
hesper_run "$D/rx_dc.sp"
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
"$(hesper_tool rx)" "$D/rx_tran.txt" "$D/rx_dc.txt" "$VDD"
