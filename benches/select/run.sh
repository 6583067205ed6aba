#!/bin/bash
# select bench: hesper_psel + hesper_tflop + hesper_ring on eight phases T/8 apart, each from a 20 ps pulse
# through two inverters sized as a delay cell and loaded as its tap in hesper_top, at 3.2 GHz and 3.6 GHz. The
# ring's reset is released while the phases run; then req toggles eight times, one step every three periods,
# taking the ring through states 0..7 and the 7->0 wrap. meas/select.cpp measures, in every state, pb - pa
# against T/8, the delay from pb's fall to pa's 2:1 switching, the ring's settling and the make-before-break of
# the selects, the spread of pa's delay over the eight states, the shortest pa pulse and period, that each step
# added exactly T/8 to one period, and the blocks' supply power at 3.2 GHz (the phase inputs' gate charge comes
# from the drivers' own supply and is not in it). It exits non-zero when a run failed or an event is missing.
source benches/lib.sh
hesper_init
make -s build/meas/select >&2 || die "cannot build meas/select"
MEAS_SELECT=$(hesper_tool select)
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"

args=()
for f in 3.2 3.6; do
    tag=f${f/./}
    body=$SIGNOFF_DIR/select_$tag.body
    # T in ps, rounded to 0.001 ps; the same value goes to the measurement
    T=$(awk -v f="$f" 'BEGIN { printf "%.3f", 1000 / f }')
    tend=$(awk -v t="$T" 'BEGIN { printf "%.1f", (5.37 + 8 * 3 + 3.5) * t }')
    cat > "$body" <<DECK
* driven phases at $f GHz, the three blocks with the parent's wire load on every interface net
.param T=${T}p
.param tsp={T/8}
.param trel={3.3*T}
.param tq0={5.37*T}
.param tstp={3*T}
.options klu
* the run starts from all nodes at 0 (uic) with the supply ramped in 50 ps and the reset held: the latches'
* operating point is bistable, and KLU's gmin stepping reports a singular matrix on the devices' internal nodes
Vdd vdd 0 PWL(0 0 50p {vdd})
Vss vss 0 0
Vdl vdl 0 PWL(0 0 50p {vdd})
* each phase from a pulse through two inverters sized as a delay cell (slvt 4 + 4 fins, 30 nm), on their own
* supply vdr; each phase carries the other loads of its tap in hesper_top (a next-cell input, and a sampler input:
* the clk pin, 10 n + 6 p fins, on ph0, hesper_dline's 12-fin n MOS capacitor on ph1..ph7) and its wire
Vdr vdr 0 PWL(0 0 50p {vdd})
Vph0 ph0i 0 PULSE(0 {vdd} {0*tsp} 20p 20p {T/2-20p} {T})
NA0n ph0m ph0i 0 0 nmos_slvt nfin=4 l=30n
NA0p ph0m ph0i vdr vdr pmos_slvt nfin=4 l=30n
NB0n ph0 ph0m 0 0 nmos_slvt nfin=4 l=30n
NB0p ph0 ph0m vdr vdr pmos_slvt nfin=4 l=30n
NT0n xt0 ph0 0 0 nmos_slvt nfin=4 l=30n
NT0p xt0 ph0 vdr vdr pmos_slvt nfin=4 l=30n
NS0n xs0 ph0 0 0 nmos_lvt nfin=10 l=21n
NS0p xs0 ph0 vdr vdr pmos_lvt nfin=6 l=21n
Cwm0 ph0m 0 {wline*cscale}
Cwp0 ph0 0 {wline*cscale}
Cwt0 xt0 0 {wline*cscale}
Cwx0 xs0 0 {wline*cscale}
Vph1 ph1i 0 PULSE(0 {vdd} {1*tsp} 20p 20p {T/2-20p} {T})
NA1n ph1m ph1i 0 0 nmos_slvt nfin=4 l=30n
NA1p ph1m ph1i vdr vdr pmos_slvt nfin=4 l=30n
NB1n ph1 ph1m 0 0 nmos_slvt nfin=4 l=30n
NB1p ph1 ph1m vdr vdr pmos_slvt nfin=4 l=30n
NT1n xt1 ph1 0 0 nmos_slvt nfin=4 l=30n
NT1p xt1 ph1 vdr vdr pmos_slvt nfin=4 l=30n
NS1 0 ph1 0 0 nmos_lvt nfin=12 l=21n
Cwm1 ph1m 0 {wline*cscale}
Cwp1 ph1 0 {wline*cscale}
Cwt1 xt1 0 {wline*cscale}
Vph2 ph2i 0 PULSE(0 {vdd} {2*tsp} 20p 20p {T/2-20p} {T})
NA2n ph2m ph2i 0 0 nmos_slvt nfin=4 l=30n
NA2p ph2m ph2i vdr vdr pmos_slvt nfin=4 l=30n
NB2n ph2 ph2m 0 0 nmos_slvt nfin=4 l=30n
NB2p ph2 ph2m vdr vdr pmos_slvt nfin=4 l=30n
NT2n xt2 ph2 0 0 nmos_slvt nfin=4 l=30n
NT2p xt2 ph2 vdr vdr pmos_slvt nfin=4 l=30n
NS2 0 ph2 0 0 nmos_lvt nfin=12 l=21n
Cwm2 ph2m 0 {wline*cscale}
Cwp2 ph2 0 {wline*cscale}
Cwt2 xt2 0 {wline*cscale}
Vph3 ph3i 0 PULSE(0 {vdd} {3*tsp} 20p 20p {T/2-20p} {T})
NA3n ph3m ph3i 0 0 nmos_slvt nfin=4 l=30n
NA3p ph3m ph3i vdr vdr pmos_slvt nfin=4 l=30n
NB3n ph3 ph3m 0 0 nmos_slvt nfin=4 l=30n
NB3p ph3 ph3m vdr vdr pmos_slvt nfin=4 l=30n
NT3n xt3 ph3 0 0 nmos_slvt nfin=4 l=30n
NT3p xt3 ph3 vdr vdr pmos_slvt nfin=4 l=30n
NS3 0 ph3 0 0 nmos_lvt nfin=12 l=21n
Cwm3 ph3m 0 {wline*cscale}
Cwp3 ph3 0 {wline*cscale}
Cwt3 xt3 0 {wline*cscale}
Vph4 ph4i 0 PULSE(0 {vdd} {4*tsp} 20p 20p {T/2-20p} {T})
NA4n ph4m ph4i 0 0 nmos_slvt nfin=4 l=30n
NA4p ph4m ph4i vdr vdr pmos_slvt nfin=4 l=30n
NB4n ph4 ph4m 0 0 nmos_slvt nfin=4 l=30n
NB4p ph4 ph4m vdr vdr pmos_slvt nfin=4 l=30n
NT4n xt4 ph4 0 0 nmos_slvt nfin=4 l=30n
NT4p xt4 ph4 vdr vdr pmos_slvt nfin=4 l=30n
NS4 0 ph4 0 0 nmos_lvt nfin=12 l=21n
Cwm4 ph4m 0 {wline*cscale}
Cwp4 ph4 0 {wline*cscale}
Cwt4 xt4 0 {wline*cscale}
Vph5 ph5i 0 PULSE(0 {vdd} {5*tsp} 20p 20p {T/2-20p} {T})
NA5n ph5m ph5i 0 0 nmos_slvt nfin=4 l=30n
NA5p ph5m ph5i vdr vdr pmos_slvt nfin=4 l=30n
NB5n ph5 ph5m 0 0 nmos_slvt nfin=4 l=30n
NB5p ph5 ph5m vdr vdr pmos_slvt nfin=4 l=30n
NT5n xt5 ph5 0 0 nmos_slvt nfin=4 l=30n
NT5p xt5 ph5 vdr vdr pmos_slvt nfin=4 l=30n
NS5 0 ph5 0 0 nmos_lvt nfin=12 l=21n
Cwm5 ph5m 0 {wline*cscale}
Cwp5 ph5 0 {wline*cscale}
Cwt5 xt5 0 {wline*cscale}
Vph6 ph6i 0 PULSE(0 {vdd} {6*tsp} 20p 20p {T/2-20p} {T})
NA6n ph6m ph6i 0 0 nmos_slvt nfin=4 l=30n
NA6p ph6m ph6i vdr vdr pmos_slvt nfin=4 l=30n
NB6n ph6 ph6m 0 0 nmos_slvt nfin=4 l=30n
NB6p ph6 ph6m vdr vdr pmos_slvt nfin=4 l=30n
NT6n xt6 ph6 0 0 nmos_slvt nfin=4 l=30n
NT6p xt6 ph6 vdr vdr pmos_slvt nfin=4 l=30n
NS6 0 ph6 0 0 nmos_lvt nfin=12 l=21n
Cwm6 ph6m 0 {wline*cscale}
Cwp6 ph6 0 {wline*cscale}
Cwt6 xt6 0 {wline*cscale}
Vph7 ph7i 0 PULSE(0 {vdd} {7*tsp} 20p 20p {T/2-20p} {T})
NA7n ph7m ph7i 0 0 nmos_slvt nfin=4 l=30n
NA7p ph7m ph7i vdr vdr pmos_slvt nfin=4 l=30n
NB7n ph7 ph7m 0 0 nmos_slvt nfin=4 l=30n
NB7p ph7 ph7m vdr vdr pmos_slvt nfin=4 l=30n
NT7n xt7 ph7 0 0 nmos_slvt nfin=4 l=30n
NT7p xt7 ph7 vdr vdr pmos_slvt nfin=4 l=30n
NS7 0 ph7 0 0 nmos_lvt nfin=12 l=21n
Cwm7 ph7m 0 {wline*cscale}
Cwp7 ph7 0 {wline*cscale}
Cwt7 xt7 0 {wline*cscale}
* reset released while running; req toggles once every three periods (eight steps), 20 ps edges
Vrst rstb 0 PWL(0 0 {trel} 0 {trel+20p} {vdd})
Vreq req 0 PWL(0 0
+ {tq0+0*tstp} 0 {tq0+0*tstp+20p} {vdd}  {tq0+1*tstp} {vdd} {tq0+1*tstp+20p} 0
+ {tq0+2*tstp} 0 {tq0+2*tstp+20p} {vdd}  {tq0+3*tstp} {vdd} {tq0+3*tstp+20p} 0
+ {tq0+4*tstp} 0 {tq0+4*tstp+20p} {vdd}  {tq0+5*tstp} {vdd} {tq0+5*tstp+20p} 0
+ {tq0+6*tstp} 0 {tq0+6*tstp+20p} {vdd}  {tq0+7*tstp} {vdd} {tq0+7*tstp+20p} 0)
Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 s4 s5 s6 s7 q qb pa pb vdd vss hesper_psel
Xtfl pa pb req rstb q qb vdd vss hesper_tflop
Xring q rstb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss hesper_ring
* the output gate's input on pa (one nfin=2 pair, own supply so that it stays out of the blocks' power)
Nlon lo pa vss vss nmos_lvt nfin=2
Nlop lo pa vdl vdl pmos_lvt nfin=2
* the parent's wire load on every interface net
Cwq q vss {wsel*cscale}
Cwqb qb vss {wsel*cscale}
Cwpa pa vss {wsel*cscale}
Cwpb pb vss {wsel*cscale}
Cwlo lo vss {wsel*cscale}
Cws0 s0 vss {wsel*cscale}
Cws1 s1 vss {wsel*cscale}
Cws2 s2 vss {wsel*cscale}
Cws3 s3 vss {wsel*cscale}
Cws4 s4 vss {wsel*cscale}
Cws5 s5 vss {wsel*cscale}
Cws6 s6 vss {wsel*cscale}
Cws7 s7 vss {wsel*cscale}
.control
set wr_singlescale
set wr_vecnames
tran 1p ${tend}p uic
let pdd = -vdd#branch * v(vdd)
wrdata select_$tag.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(pa) v(pb) v(q) v(qb) v(req) v(rstb) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(xsel.he) v(xsel.ho) pdd
echo hesper_done
.endc
.end
DECK
    hesper_deck "$SIGNOFF_DIR/select_$tag.sp" "$body"
    hesper_run "$SIGNOFF_DIR/select_$tag.sp"
    [ -s "$SIGNOFF_DIR/select_$tag.txt" ] || die "no waveforms from select_$tag"
    args+=("$SIGNOFF_DIR/select_$tag.txt" "$T")
done
"$MEAS_SELECT" "$SIGNOFF_VDD" "${args[@]}"
