#!/usr/bin/env bash
# codestep bench: code changes through the code drivers while the clock runs. hesper_dline with its taps loaded by
# hesper_psel (state 7: pa = ph7), then hesper_ogate (enabled), hesper_dskew and hesper_obuf into 15 fF; the
# line's codes and the deskew code come through hesper_cdrv from the logic's output cells (an inverter a bit,
# sized with the bit's input). The line's clock is an ideal 20 ps edge through an inverter pair (the receiver's
# output stage drives ph0 in the product).
# From all codes 0, a first event sets band 3 fine 15 and deskew 15 (it moves the bits that the events below
# leave alone, for their edges). Then 32 events, one a clk_dll cycle, in turn: line band 3 fine 15 -> band 4 fine 3
# (the carry: three coarse and two fine bits), deskew 15 -> 16 (five bits), back to band 3 fine 15, back to 15. The
# logic's bits move 150 ps after clk_dll rises with a skew of SKEW = 40 ps across the word, the most significant
# (heaviest) bits first for four events, then last for four; the drivers release them at clk_dll's fall, HI = 2 T
# after the rise. clk_dll's period is P = 4.2825 T, so the release moves by 0.13 T against the line's clock from one
# event of a kind to the next (4 P is 17.13 T: 8 instants over the period, edges in flight in the line and in the
# deskew line among them). A release disturbs clk_smp for under 3 periods (its periods from the third on lie
# within 0.1 ps of T), so each event's disturbance ends before the next release; the code is checked 3 T after
# its release, before the next one.
# Prints min_period_ps and max_period_ps (clk_smp, rise to rise and fall to fall), min_pulse_ps (high or low),
# bit_skew_ps (largest spread of the driven bits' mid-swing crossings in one event), edge_<bit>_ps (20-80%,
# slowest transition of each driven bit) and events (code changes checked). Exits non-zero when a code did
# not reach the loads, moved before its release, or a measure found nothing.
# Where the time goes: one transient of 1.5 ns + 33 clk_dll cycles + 0.5 ns (46.2 ns), every clk_smp period of it
# read, at a 1.5 ps step (the devices give the truncation control nothing, so the step stays at it; 1 ps moved the
# figures by at most 0.12 ps for 40% more iterations). The clk_dll cycle is as short as the release's disturbance
# and the code check allow; a cycle twice as long (clk_dll high 4 T) gave the same figures within 0.07 ps at twice
# the cost. Runs and counts: design notes, "The short benches' cost".
source benches/lib.sh
hesper_init
make -s build/meas/codestep >&2
TOOL=$(hesper_tool codestep)
VDD=${SIGNOFF_VDD:?}
T=312.5e-12; P=$(awk -v T=$T 'BEGIN{printf "%.6e", 4.2825*T}'); NEV=32; SKEW=40e-12
HI=$(awk -v T=$T 'BEGIN{printf "%.6e", 2*T}')   # clk_dll's high time: the release comes HI after the rise
TK0=$(awk -v p=$P 'BEGIN{printf "%.6e", 1.5e-9+p}')
TSTOP=$(awk -v t=$TK0 -v p=$P -v n=$NEV 'BEGIN{printf "%.5e", t+n*p+0.5e-9}')
# The sources' corners are printed to 1 fs (%.12e): with six digits the clock's falls past 10 ns lay up to 0.05 ps
# off, which moved min_pulse_ps by 0.1 ps with the events' place in the run.
# pwl_in BIT: the logic's output for one bit, as the complement (the logic's output cell, an inverter, follows).
# Codes: line word c2 c1 c0 f3 f2 f1 f0, A = band 3 fine 15 (0111111), B = band 4 fine 3 (1000011); deskew word
# d4..d0, A = 15 (01111), B = 16 (10000).
pwl_in() {
    awk -v bit=$1 -v v=$VDD -v t0=$TK0 -v p=$P -v n=$NEV -v sk=$SKEW 'BEGIN{
        if (bit ~ /^d/) { word = "d4 d3 d2 d1 d0"; a = "01111"; b = "10000"; lw = 0 }
        else { word = "c2 c1 c0 f3 f2 f1 f0"; a = "0111111"; b = "1000011"; lw = 1 }
        nb = split(word, w, " "); for (i = 1; i <= nb; i++) if (w[i] == bit) r = i
        va = substr(a, r, 1); vb = substr(b, r, 1); cur = 0; s = sprintf("0 %g", (1 - cur) * v)
        for (j = -1; j < n; j++) {
            kind = (j + 4) % 4; msbfirst = (int((j + 4) / 4) % 2 == 1)
            if (j >= 0 && (kind == 0 || kind == 2) != lw) continue
            nv = (j < 0) ? va : (kind < 2) ? vb : va
            if (nv == cur) continue
            rank = msbfirst ? r - 1 : nb - r
            tc = t0 + j * p + 150e-12 + sk * rank / (nb - 1)
            s = s sprintf(" %.12e %g %.12e %g", tc, (1 - cur) * v, tc + 20e-12, (1 - nv) * v); cur = nv }
        print s }'
}
CK=$(awk -v T=$T -v v=$VDD -v te=$TSTOP 'BEGIN{e=20e-12; s="0 0"; for (t=0.1e-9; t<te; t+=T)
    s=s sprintf(" %.12e 0 %.12e %g %.12e %g %.12e 0", t, t+e, v, t+T/2, v, t+T/2+e); print s}')
# clk_dll as the divider's output stage drives it: high HI from each rise
CKD=$(awk -v h=$HI -v v=$VDD -v t0=$TK0 -v p=$P -v n=$NEV 'BEGIN{e=20e-12; s="0 0"; for (j=-1; j<n; j++) {
    t=t0+j*p; s=s sprintf(" %.12e 0 %.12e %g %.12e %g %.12e 0", t, t+e, v, t+h, v, t+h+e) } print s}')
BODY=$SIGNOFF_DIR/codestep_body.sp
{
cat <<DECK
* drivers and loads of the bench (not part of the blocks)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 pwl($CK)
Xi1 ck ckb vdd vss bench_inv n=2 p=3
Xi2 ckb ph0 vdd vss bench_inv n=3 p=4
Vckd ckd 0 pwl($CKD)
Xk1 ckd ckdb vdd vss bench_inv n=2 p=3
Xk2 ckdb clkdll vdd vss bench_inv n=2 p=3
DECK
# the logic's output cell of each bit, sized as the bit's latch input gate (3 to 8 fins)
for spec in c0:3 c1:5 c2:8 f0:3 f1:3 f2:3 f3:3 d0:3 d1:3 d2:3 d3:3 d4:3; do
    b=${spec%%:*}; n=${spec##*:}
    echo "V${b} ${b}s 0 pwl($(pwl_in $b))"
    echo "X${b}l ${b}s ${b}i vdd vss bench_inv n=$n p=$(( (3 * n + 1) / 2 ))"
    echo "Cw${b}i ${b}i vss {wire*cscale}"
done
cat <<DECK
Xdrv clkdll c0i c1i c2i f0i f1i f2i f3i d0i d1i d2i d3i d4i c0 c1 c2 f0 f1 f2 f3 d0 d1 d2 d3 d4
+ d0n d1n d2n d3n d4n vdd vss hesper_cdrv
* code wires: the line's bits run along eight cells (one wline a cell), the deskew bits are local
Cwc0 c0 vss {8*wline*cscale}
Cwc1 c1 vss {8*wline*cscale}
Cwc2 c2 vss {8*wline*cscale}
Cwf0 f0 vss {8*wline*cscale}
Cwf1 f1 vss {8*wline*cscale}
Cwf2 f2 vss {8*wline*cscale}
Cwf3 f3 vss {8*wline*cscale}
Cwd0 d0 vss {wire*cscale}
Cwd1 d1 vss {wire*cscale}
Cwd2 d2 vss {wire*cscale}
Cwd3 d3 vss {wire*cscale}
Cwd4 d4 vss {wire*cscale}
Cwd0n d0n vss {wire*cscale}
Cwd1n d1n vss {wire*cscale}
Cwd2n d2n vss {wire*cscale}
Cwd3n d3n vss {wire*cscale}
Cwd4n d4n vss {wire*cscale}
Xline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dline
* ph8's load: the sampler's input gate pair
Ns8n vss ph8 vss vss nmos_lvt nfin=2 l=21n
Ns8p vdd ph8 vdd vdd pmos_lvt nfin=2 l=21n
Cwph0 ph0 vss {wline*cscale}
* the selector in state 7 (pa = ph7, pb = ph0; q = 1), pb loaded by the toggle flop's input
Xsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss vss vss vss vss vss vdd vdd vss pa pb vdd vss hesper_psel
Cpb pb vss 0.3f
Cwpa pa vss {wsel*cscale}
Cwpb pb vss {wsel*cscale}
Xgate pa vdd vss pg vdd vss hesper_ogate
Xdsk pg pd d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n vdd vss hesper_dskew
Xobuf pd clk_smp vdd vss hesper_obuf
Cwpg pg vss {wire*cscale}
Cwpd pd vss {wire*cscale}
Cload clk_smp vss 15f
.option klu
* start point: the gate enabled (its latches are bistable), its long-high detector reset, the deskew's node a
.nodeset v(xgate.m1)={vdd} v(xgate.mb1)=0 v(xgate.s1)=0 v(xgate.e1)={vdd} v(xgate.m2)={vdd} v(xgate.mb2)=0
+ v(xgate.s2)=0 v(xgate.e2)={vdd} v(xgate.hl)=0 v(xgate.x)={vdd} v(xgate.clrb)={vdd} v(xdsk.a)={vdd}
.tran 1.5p $TSTOP
.control
run
rusage totiter traniter tranpoints accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata codestep.dat v(clk_smp) v(clkdll) v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdrv.ckn) v(d0n) v(d1n) v(d2n) v(d3n) v(d4n)
echo hesper_done
.endc
.end
DECK
} > "$BODY"
hesper_deck "$SIGNOFF_DIR/codestep.sp" "$BODY" benches/bench_inv.inc spice/hesper_dline.sp
hesper_run "$SIGNOFF_DIR/codestep.sp"
"$TOOL" "$SIGNOFF_DIR/codestep.dat" "$VDD" "$T" "$TK0" "$P" "$NEV" "$HI"
