#!/usr/bin/env bash
# rx bench: hesper_rx on the 3.2 GHz reference (20 ps edges, common mode vdd/2, 0.5 V p-p a leg, 50 ohm and 2 fF
# a leg), loaded as ck is in hesper_top (the input buffer cell and the divider). Prints duty_err_pct, delay_ps
# (reference crossing to out), idle_out_v (out with the reference lost, both legs at vdd/2), power_uw, the edges,
# en-off figures and the built-in offset from a DC sweep. The built-in offset turns input slew into duty error, so
# the same receiver and loads also run on a sine of the same amplitude (3.2 GHz, common mode vdd/2, 0.5 V p-p a leg)
# and on trapezoids with 40, 60 and 80 ps edges: duty_NAME_pct, duty_err_NAME_pct and slope_NAME_vps (the input's
# differential slope at its crossings) for NAME = e20 (the main run), sine, e40, e60, e80.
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

# The slew runs: ten cycles of the same unit wave from 0.1 ns (a sine, or trapezoids with edge e), running on to
# 3.4 ns; the duty is read over cycles 2..8 as in the main run.
SLEW="sine e40 e60 e80"
# the sine rests at its trough until T/4 before 0.1 ns, so its rising crossings fall at 0.1 ns + n T, as the
# trapezoids'; a start with the wave already moving stopped the first time point at the crossing xs_cold
echo "Vwav wav 0 SIN(0 1 3.2G 21.875p 0 -90)" > "$D/rx_wave_sine.inc"
for e in 40 60 80; do
    awk -v e="${e}e-12" 'BEGIN {
        T = 312.5e-12; t0 = 0.1e-9;
        printf "Vwav wav 0 PWL(0 -1";
        for (n = 0; n < 11; n++) {
            r = t0 + n*T; f = r + T/2;
            printf " %.5e -1 %.5e 1 %.5e 1 %.5e -1", r, r+e, f, f+e;
        }
        printf ")\n";
    }' > "$D/rx_wave_e$e.inc"
done

# ck's load as drawn in hesper_top: the input buffer (a delay cell at the code nearest a period at tt, (3,9); its
# output ph0 with a next-cell input, a selector input and the sampler's clk, 10 n + 6 p fins, as dummies) and the
# divider's clock, all on their own supply vdl so that power_uw stays the receiver's; code bits through 1 kohm
LOAD='Vc0 c0s 0 {vdd}
Vc1 c1s 0 {vdd}
Vc2 c2s 0 0
Vf0 f0s 0 {vdd}
Vf1 f1s 0 0
Vf2 f2s 0 0
Vf3 f3s 0 {vdd}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rf0 f0s f0 1k
Rf1 f1s f1 1k
Rf2 f2s f2 1k
Rf3 f3s f3 1k
XIB out ph0 c0 c1 c2 f0 f1 f2 f3 vdl 0 hesper_dcell
Cwck out 0 {wline*cscale}
Cwp0 ph0 0 {wline*cscale}
NLcn l1 ph0 0 0 nmos_slvt nfin=15 l=21n
NLcp l1 ph0 vdl vdl pmos_slvt nfin=10 l=21n
NLsn l1 ph0 0 0 nmos_lvt nfin=10 l=21n
NLsp l1 ph0 vdl vdl pmos_lvt nfin=6 l=21n
Cwl1 l1 0 {wline*cscale}
XPL ph0 vdl 0 hesper_pleg'
DIV='XDIV out vdl dll vdl 0 hesper_div8
Cwdl dll 0 {wire*cscale}'
# the DC sweep's load: the input buffer's first inverter alone (a load draws no current at DC; the buffer's MOS
# capacitors stopped the sweep with "timestep too small" where out crosses)
DCLOAD='NLin l0 out 0 0 nmos_slvt nfin=15 l=21n
NLip l0 out vdd vdd pmos_slvt nfin=10 l=21n
Cwl0 l0 0 {wline*cscale}
Cwck out 0 {wline*cscale}'
# each reference leg reaches its pin through 50 ohm (a terminated line) and 2 fF of pin and wire
SRC='Rsp sp refp {50*rscale}
Rsn sn refn {50*rscale}
Cpp refp 0 {2f*cscale}
Cpn refn 0 {2f*cscale}'

# The receiver on its supplies, its input wave (an include that defines wav) through the legs, and its loads;
# en's source as given. Its release input rel on vdd: the receiver alone, its minimum-high hold released, as it is
# at every running fall of the reference in hesper_top (the line's ph2, rel there, rises earlier); the cut bench
# takes the hold with the line.
rx_circuit() {
    cat <<CKT
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en 0 $1
.include $2
Vcm cm 0 {vdd/2}
Ep sp cm wav 0 0.25
En sn cm wav 0 -0.25
$SRC
XRX refp refn en vdd out vdd 0 hesper_rx
$LOAD
$DIV
CKT
}

cat > "$D/rx_tran.body" <<BODY
* rx transient: running, lost (legs at vdd/2), back, then en low
$(rx_circuit "PWL(0 {vdd} 5.6n {vdd} 5.62n 0)" "$D/rx_wave.inc")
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

for n in $SLEW; do
    cat > "$D/rx_$n.body" <<BODY
* rx on another input wave: $n (ten cycles from 0.1 ns)
$(rx_circuit "{vdd}" "$D/rx_wave_$n.inc")
.control
tran 1p 3.4n 0 1p
set wr_singlescale
set wr_vecnames
wrdata rx_$n.txt v(refp) v(refn) v(out)
echo hesper_done
.endc
.end
BODY
done

cat > "$D/rx_dc.body" <<BODY
* rx DC: differential input swept about the common mode vdd/2; out crosses vdd/2 at the built-in offset (rel on
* vdd: the hold released, so out follows the input both ways)
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en 0 {vdd}
Vd dd 0 0
Vcm cm 0 {vdd/2}
Ep sp cm dd 0 0.5
En sn cm dd 0 -0.5
$SRC
XRX refp refn en vdd out vdd 0 hesper_rx
$DCLOAD
* a start point near the op and a 1 Tohm shunt on every node (0.7 pA at most): without them, gmin stepping
* passes through a singular matrix (o1 floats at first) and the run's log reports it; 2000 Newton iterations a DC
* point, as the mismatch bench's receiver deck needs them (ngspice's default is 50)
.nodeset v(xrx.o1)=0 v(xrx.nb)=0.55 v(xrx.sn)=0.05 v(xrx.sp)=0.6
.option rshunt=1e12 itl2=2000
.control
dc Vd -0.1 0.1 0.0002
set wr_singlescale
set wr_vecnames
wrdata rx_dc.txt v(out)
echo hesper_done
.endc
.end
BODY

hesper_deck "$D/rx_tran.sp" "$D/rx_tran.body" benches/line/taps.inc
hesper_deck "$D/rx_dc.sp" "$D/rx_dc.body" benches/line/taps.inc
hesper_run "$D/rx_tran.sp"
hesper_run "$D/rx_dc.sp"
RUNS=("e20=$D/rx_tran.txt")
for n in $SLEW; do
    hesper_deck "$D/rx_$n.sp" "$D/rx_$n.body" benches/line/taps.inc
    hesper_run "$D/rx_$n.sp"
    RUNS+=("$n=$D/rx_$n.txt")
done
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
"$(hesper_tool rx)" "$D/rx_tran.txt" "$D/rx_dc.txt" "$VDD" "${RUNS[@]}"
