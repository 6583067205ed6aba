#!/usr/bin/env bash
# deskew bench: hesper_dskew at all 32 codes in one transient. A 3.2 GHz clock with realistic edges (an ideal
# 20 ps pulse through an inverter pair) drives the block; its output drives hesper_obuf into the 15 fF sampling
# load. Each code bit and its complement come from inverters sized as hesper_cdrv's output inverters. Each code is
# held for 3 periods: the code changes inside the first period, at a phase
# that moves by 0.37 T from code to code (so changes land at arbitrary moments, also during edges), and the
# third period is measured. Prints span_ps (delay at 31 minus at 0), lsb_max_ps, monotonic, duty_err_pct (worst
# over codes) and, beside them, the shortest output pulse over the whole run (code changes included), the delay
# at codes 0 and 31 and the block's power at code 31. duty_err_pct is taken after two load stages (o2, where
# the next gates switch: hesper_obuf's x2); duty_err_out_pct at the block's own output node, at vdd/2.
source benches/lib.sh
hesper_init
make -s build/meas/deskew >&2
TOOL=$(hesper_tool deskew)
VDD=${SIGNOFF_VDD:?}
T=312.5e-12; T0=1e-9; HOLD=3; N=32; TR=10e-12
# PWL of each code bit's complement (an inverter follows; POL = 1 gives the bit itself, for the complement's
# inverter): code k applies from T0 + (k*HOLD + frac(0.37 k)) T, with TR edges.
pwl() {
    local bit=$1 pol=${2:-0} k v tc s prev=${2:-0}
    s="0 $(awk -v q=$pol -v d=$VDD 'BEGIN{print (1-q)*d}')"
    for ((k = 0; k < N; k++)); do
        v=$(( ((k >> bit) & 1) ^ pol ))
        tc=$(awk -v k=$k -v h=$HOLD -v T=$T -v t0=$T0 'BEGIN{f=0.37*k; f-=int(f); printf "%.4e", t0+(k*h+f)*T}')
        if [ "$v" != "$prev" ]; then
            s="$s $tc $(awk -v p=$prev -v d=$VDD 'BEGIN{print (1-p)*d}') $(awk -v a=$tc -v r=$TR 'BEGIN{printf "%.4e", a+r}') $(awk -v p=$v -v d=$VDD 'BEGIN{print (1-p)*d}')"
            prev=$v
        fi
    done
    echo "$s"
}
TSTOP=$(awk -v t0=$T0 -v n=$N -v h=$HOLD -v T=$T 'BEGIN{printf "%.4e", t0+n*h*T+50e-12}')
BODY=$SIGNOFF_DIR/deskew_body.sp
cat > "$BODY" <<DECK
* drivers and loads of the bench (not part of the block)
Vdd vdd 0 {vdd}
Vdsk vdsk 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} 100p 20p 20p 136.25p 312.5p)
Xi1 ck ckb vdd vss bench_inv n=2 p=3
Xi2 ckb in vdd vss bench_inv n=2 p=3
* the code bits and their complements, each from an inverter of hesper_cdrv's output size
Vd0 d0n 0 pwl($(pwl 0))
Vd1 d1n 0 pwl($(pwl 1))
Vd2 d2n 0 pwl($(pwl 2))
Vd3 d3n 0 pwl($(pwl 3))
Vd4 d4n 0 pwl($(pwl 4))
Xd0 d0n d0 vdd vss bench_inv n=1 p=1
Xd1 d1n d1 vdd vss bench_inv n=1 p=2
Xd2 d2n d2 vdd vss bench_inv n=2 p=3
Xd3 d3n d3 vdd vss bench_inv n=3 p=6
Xd4 d4n d4 vdd vss bench_inv n=6 p=12
Vb0 d0p 0 pwl($(pwl 0 1))
Vb1 d1p 0 pwl($(pwl 1 1))
Vb2 d2p 0 pwl($(pwl 2 1))
Vb3 d3p 0 pwl($(pwl 3 1))
Vb4 d4p 0 pwl($(pwl 4 1))
Xb0 d0p d0b vdd vss bench_inv n=1 p=1
Xb1 d1p d1b vdd vss bench_inv n=1 p=1
Xb2 d2p d2b vdd vss bench_inv n=2 p=1
Xb3 d3p d3b vdd vss bench_inv n=4 p=2
Xb4 d4p d4b vdd vss bench_inv n=8 p=4
Xdut in out d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdsk vss hesper_dskew
* the next stage: hesper_obuf into the converter's 15 fF
Xobuf out clk_smp vdd vss hesper_obuf
Cload clk_smp vss 15f
* wire loads of the interface nets, as the parent would put them
Cwi in vss {wire*cscale}
Cwo out vss {wire*cscale}
Cwd0 d0 vss {wire*cscale}
Cwd1 d1 vss {wire*cscale}
Cwd2 d2 vss {wire*cscale}
Cwd3 d3 vss {wire*cscale}
Cwd4 d4 vss {wire*cscale}
Cwb0 d0b vss {wire*cscale}
Cwb1 d1b vss {wire*cscale}
Cwb2 d2b vss {wire*cscale}
Cwb3 d3b vss {wire*cscale}
Cwb4 d4b vss {wire*cscale}
.option klu
* a start point for the operating point (the loads have no DC path of their own)
.nodeset v(ckb)={vdd} v(xdut.a)={vdd} v(xobuf.x1)={vdd} v(xobuf.x3)={vdd}
.tran 1p $TSTOP
.control
run
set wr_singlescale
set wr_vecnames
wrdata deskew.dat v(in) v(out) v(xobuf.x2) i(vdsk)
echo hesper_done
.endc
.end
DECK
hesper_deck "$SIGNOFF_DIR/deskew.sp" "$BODY" benches/bench_inv.inc
hesper_run "$SIGNOFF_DIR/deskew.sp"
"$TOOL" "$SIGNOFF_DIR/deskew.dat" "$VDD" "$T" "$T0" "$HOLD" "$N"
