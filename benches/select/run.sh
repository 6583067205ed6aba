#!/bin/bash
# select bench: hesper_psel + hesper_tflop + hesper_ring on eight phases T/8 apart, each from a 20 ps pulse
# through two inverters sized as a delay cell and loaded as its tap in hesper_top, at 3.2 GHz and 3.6 GHz. The
# ring's reset is released while the phases run; then req toggles eight times, one step every three periods,
# taking the ring through states 0..7 and the 7->0 wrap. meas/select.cpp measures, in every state, pb - pa
# against T/8, the delay from pb's fall to pa's 2:1 switching, the ring's settling and the make-before-break of
# the selects, the spread of pa's delay over the eight states, the shortest pa pulse and period, that each step
# added exactly T/8 to one period, and the blocks' supply power at 3.2 GHz (the phase inputs' gate charge comes
# from the drivers' own supply and is not in it). Three more runs at 3.6 GHz start from a lost ring state with the
# reset never asserted: the latches that hold (and the toggle flop, with q equal to req) start from a pattern, no
# one (q = 0), four ones (q = 1) and two neighbouring ones (L7 and L1, q = 0); the output gate would open at 2T,
# and req changes once after it. meas/select.cpp checks that each is one-hot by the end of its one step, steps
# to the next state and then runs as that state, and measures the shortest pa pulse after the opening. It exits
# non-zero when a run failed, an event is missing or a start was not restored.
source benches/lib.sh
hesper_init
make -s build/meas/select >&2 || die "cannot build meas/select"
MEAS_SELECT=$(hesper_tool select)
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"

# ph1..ph7: the same driver and tap loads each (a delay cell's output stage, a next-cell input, hesper_dline's
# 12-fin n MOS capacitor standing for the sampler input) and their wires
inner_phases() {
    local j
    for j in 1 2 3 4 5 6 7; do
        cat <<PH
Vph$j ph${j}i 0 PULSE(0 {vdd} {$j*tsp} 20p 20p {T/2-20p} {T})
NA${j}n ph${j}m ph${j}i 0 0 nmos_slvt nfin=4 l=21n
NA${j}p ph${j}m ph${j}i vdr vdr pmos_slvt nfin=4 l=21n
NB${j}n ph$j ph${j}m 0 0 nmos_slvt nfin=4 l=21n
NB${j}p ph$j ph${j}m vdr vdr pmos_slvt nfin=4 l=21n
NT${j}n xt$j ph$j 0 0 nmos_slvt nfin=4 l=21n
NT${j}p xt$j ph$j vdr vdr pmos_slvt nfin=4 l=21n
NS$j 0 ph$j 0 0 nmos_lvt nfin=12 l=21n
Cwm$j ph${j}m 0 {wline*cscale}
Cwp$j ph$j 0 {wline*cscale}
Cwt$j xt$j 0 {wline*cscale}
PH
    done
}

# the three blocks, the phase drivers on the supply vdr (the caller's, as are vdd, vdl, rstb and req) and every load
circuit() {
    cat <<'CIRC'
* each phase from a pulse through two inverters sized as a delay cell (slvt 4 + 4 fins, 21 nm), on their own
* supply vdr; each phase carries the other loads of its tap in hesper_top (a next-cell input, and a sampler input:
* the clk pin, 10 n + 6 p fins, on ph0, hesper_dline's 12-fin n MOS capacitor on ph1..ph7) and its wire
Vph0 ph0i 0 PULSE(0 {vdd} {0*tsp} 20p 20p {T/2-20p} {T})
NA0n ph0m ph0i 0 0 nmos_slvt nfin=4 l=21n
NA0p ph0m ph0i vdr vdr pmos_slvt nfin=4 l=21n
NB0n ph0 ph0m 0 0 nmos_slvt nfin=4 l=21n
NB0p ph0 ph0m vdr vdr pmos_slvt nfin=4 l=21n
NT0n xt0 ph0 0 0 nmos_slvt nfin=4 l=21n
NT0p xt0 ph0 vdr vdr pmos_slvt nfin=4 l=21n
NS0n xs0 ph0 0 0 nmos_lvt nfin=10 l=21n
NS0p xs0 ph0 vdr vdr pmos_lvt nfin=6 l=21n
Cwm0 ph0m 0 {wline*cscale}
Cwp0 ph0 0 {wline*cscale}
Cwt0 xt0 0 {wline*cscale}
Cwx0 xs0 0 {wline*cscale}
CIRC
    inner_phases
    cat <<'CIRC'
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
CIRC
}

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
Vdr vdr 0 PWL(0 0 50p {vdd})
$(circuit)
* reset released while running; req toggles once every three periods (eight steps), 20 ps edges
Vrst rstb 0 PWL(0 0 {trel} 0 {trel+20p} {vdd})
Vreq req 0 PWL(0 0
+ {tq0+0*tstp} 0 {tq0+0*tstp+20p} {vdd}  {tq0+1*tstp} {vdd} {tq0+1*tstp+20p} 0
+ {tq0+2*tstp} 0 {tq0+2*tstp+20p} {vdd}  {tq0+3*tstp} {vdd} {tq0+3*tstp+20p} 0
+ {tq0+4*tstp} 0 {tq0+4*tstp+20p} {vdd}  {tq0+5*tstp} {vdd} {tq0+5*tstp+20p} 0
+ {tq0+6*tstp} 0 {tq0+6*tstp+20p} {vdd}  {tq0+7*tstp} {vdd} {tq0+7*tstp+20p} 0)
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

# lost_ic Q BITS: .ic for the ring's latches and the toggle flop in a lost state. BITS (four characters) are the
# latches that hold: L1 L3 L5 L7 when Q = 0, L0 L2 L4 L6 when Q = 1; each open latch copies its neighbour below.
# Latch i: x = NOT L for even i, x = L for odd i, y = NOT x. The toggle flop holds q = req = Q (M1 open on req,
# M2 and S2 agreeing with it), with pa and pb low; the ring's internal reset nets as the reset port leaves them.
lost_ic() {
    local q=$1 bits=$2 i L x line
    line=".ic v(xring.qn)={$((1 - q))*vdd} v(xring.qr)={$q*vdd} v(xring.rst)=0 v(xring.rsti)={vdd}"
    line+=" v(q)={$q*vdd} v(qb)={$((1 - q))*vdd}"
    line+=" v(xtfl.x1)={$q*vdd} v(xtfl.y1)={$((1 - q))*vdd} v(xtfl.xm)={$((1 - q))*vdd}"
    line+=" v(xtfl.x3)={$((1 - q))*vdd} v(xtfl.y3)={$q*vdd} v(xtfl.pan)={vdd} v(xtfl.pbn)={vdd}"
    echo "$line"
    for i in 0 1 2 3 4 5 6 7; do
        # the holding latch this one equals: itself, or its neighbour below when open
        if (( (i + q) % 2 == 1 )); then L=${bits:$(( i / 2 )):1}; else L=${bits:$(( ((i + 7) % 8) / 2 )):1}; fi
        if (( i % 2 == 0 )); then x=$(( 1 - L )); else x=$L; fi
        echo "+ v(xring.x$i)={$x*vdd} v(xring.y$i)={$(( 1 - x ))*vdd}"
    done
}

# Three starts from a lost state at 3.6 GHz (T as above): the supplies on from the start, the reset never
# asserted, the gate's opening at 2T, req changing at 2.37T (the phase of the steps above) and 4.5 periods after.
topen=$(awk -v t="$T" 'BEGIN { printf "%.1f", 2 * t }')
tend=$(awk -v t="$T" 'BEGIN { printf "%.1f", (2.37 + 4.5) * t }')
lost=()
for start in zero:0:0000 full:1:1111 pair:0:1001; do
    IFS=: read -r name q bits <<< "$start"
    body=$SIGNOFF_DIR/select_lost_$name.body
    cat > "$body" <<DECK
* driven phases at 3.6 GHz, the three blocks with their loads, started from a lost ring state ($name: q = $q, holding latches $bits)
.param T=${T}p
.param tsp={T/8}
.param tq0={2.37*T}
.options klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdl vdl 0 {vdd}
Vdr vdr 0 {vdd}
$(circuit)
* the reset never asserted; req starts at q and changes once
Vrst rstb 0 {vdd}
Vreq req 0 PWL(0 {$q*vdd} {tq0} {$q*vdd} {tq0+20p} {$((1 - q))*vdd})
$(lost_ic "$q" "$bits")
.control
set wr_singlescale
set wr_vecnames
tran 1p ${tend}p uic
wrdata select_lost_$name.txt v(ph0) v(pa) v(pb) v(q) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
echo hesper_done
.endc
.end
DECK
    hesper_deck "$SIGNOFF_DIR/select_lost_$name.sp" "$body"
    hesper_run "$SIGNOFF_DIR/select_lost_$name.sp"
    [ -s "$SIGNOFF_DIR/select_lost_$name.txt" ] || die "no waveforms from select_lost_$name"
    lost+=("$name" "$SIGNOFF_DIR/select_lost_$name.txt" "$T" "$topen")
done
"$MEAS_SELECT" "$SIGNOFF_VDD" "${args[@]}" --lost "${lost[@]}"
