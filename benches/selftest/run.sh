#!/usr/bin/env bash
# selftest: the self-test reading known duties at one corner. hesper_rcavg, hesper_ladder and hesper_stcmp in
# transistors, around the self-test controller (rtl/hesper_selftest.sv, in d_cosim through
# benches/selftest/hesper_selftest_cosim.sv) on a 100 MHz clk_reg.
#   The controller sweeps as on the chip: a step request, the wait, two binary searches. A selector stand-in of
#   flops answers each step request (busy for 8 clk_reg cycles, the phase moving 6 cycles after the request) and
#   phase k presents its own duty on clk_smp: 1: 46%, 2: 48%, 3: 50%, 4: 53%, 5: 54%, 6: 45%, 7: 55% (0, the
#   start, and 8: 50%). When the phase reaches 8 (a fourth flop) the stand-in lowers run, which ends the sweep
#   after seven readings.
#   clk_smp (3.2 GHz) comes from an inverter pair of hesper_obuf's last-stage size into 15 fF, driven by a source
#   whose width at mid-swing is the duty times the period, 15 ps edges. Its duty changes at the first period
#   after each phase change. One source serves every phase (one set of breakpoints a period), so it is written
#   from the phase changes of a first, digital-only run of the same controller and stand-in (the controller's
#   timing does not depend on the comparator); the measure checks that the full run changed phase at the same
#   times.
#   rcavg starts at 50% of vdd (.ic, the start phase's duty); every later phase settles through the controller's
#   own wait (32 clk_reg cycles), and the measure prints rcavg's output before the first and after the last
#   compare of each phase.
# Prints duty_read_error_pct (worst |reading - duty measured at the rcavg input| over the phases of 46 to 54%)
# and band_ok (1 when the pass bit is 1 at 48, 50 and 53% and 0 at 45 and 55%; 46 and 54% are the band's ends,
# read for the reading error only); each reading on stderr (meas/selftest.cpp).
source benches/lib.sh
hesper_init
D=$SIGNOFF_DIR
cd "$ROOT"
make -s build/meas/selftest >&2 || die "cannot build meas/selftest"
TOOL=$(hesper_tool selftest)

# The controller for d_cosim, built by `make` before signoff runs; it must be newer than its sources.
COSIM="$ROOT/build/cosim/hesper_selftest_cosim.so"
[ -f "$COSIM" ] || die "no $COSIM: run make"
for f in rtl/hesper_selftest.sv benches/selftest/hesper_selftest_cosim.sv; do
    [ "$COSIM" -nt "$f" ] || die "$COSIM is older than $f: run make"
done
# The three blocks must be transistors: refuse a cell netlist with a behavioural element in it.
if grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "$SIGNOFF_NETLIST"; then
    die "a cell of the self-test bench has a behavioural element (A/B/E/F/G/H card)"
fi
for c in hesper_rcavg hesper_ladder hesper_stcmp; do
    grep -qiE "^\.subckt $c " "$SIGNOFF_NETLIST" || die "$c is not in the cell netlist"
done

VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
PHASES="1:46,2:48,3:50,4:53,5:54,6:45,7:55"
DUTY_OF_PHASE="0:50,1:46,2:48,3:50,4:53,5:54,6:45,7:55"

# clk_reg and the static inputs: a d_source vector file. Columns: clk_reg rst_n go ready stph_we. Rising edges at
# 5 + 10k ns; the others change at 10k ns (clock low). Reset is released at 10 ns, go is high for the edge at 35 ns.
awk 'BEGIN {
    for (k = 0; k < 600; k++) {
        rst = (k >= 1); go = (k == 3)
        printf "%.3fns 0s %ds %ds 1s 1s\n", 10 * k, rst, go
        printf "%.3fns 1s %ds %ds 1s 1s\n", 10 * k + 5, rst, go
    }
}' > "$D/clkreg.txt"

# The digital part of both decks: the controller, its inputs, and the selector stand-in. Every delay is set
# (10 ps for the flops and gates, 1 ps in the controller). stph follows the phase (stph_we = 1), so stread shows
# the reading of the phase being read; pass_bits keep every phase's result.
cat > "$D/digital.inc" <<DIG
Asrc [dclk drst_n dgo dready dwe] clkreg
.model clkreg d_source(input_file="$D/clkreg.txt")
Ast [dclk drst_n dgo drun dready dbusy_in dph2 dph1 dph0 dcmp dwe dph2 dph1 dph0]
+ [dstep dst_en dst_swap dst_clk dl4 dl3 dl2 dl1 dl0 dbusy ddone dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dstph2 dstph1 dstph0 dr5 dr4 dr3 dr2 dr1 dr0] selftest
.model selftest d_cosim(simulation="$COSIM" delay=1p)
* selector stand-in: the step request shifts through eight flops; busy while any holds it; the phase counts up
* (toggle flops) when the request reaches the fifth
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)
.model nand d_nand(rise_delay=10p fall_delay=10p)
$(for i in 1 2 3 4 5 6 7 8; do echo "As$i $([ $i = 1 ] && echo dstep || echo ds$((i - 1))) dclk null null ds$i ds${i}b dff"; done)
Abusy [ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8] dbusy_in or
Ab0 ds5 dclk null null dph0 dph0b tff
At1 [ds5 dph0] dt1 and
Ab1 dt1 dclk null null dph1 dph1b tff
At2 [ds5 dph0 dph1] dt2 and
Ab2 dt2 dclk null null dph2 dph2b tff
At3 [ds5 dph0 dph1 dph2] dt3 and
Ab3 dt3 dclk null null dph3 dph3b tff
* run falls at phase 8 (dph3); the transient stops two clk_reg cycles later
Arun dph3 drun inv
.model inv d_inverter(rise_delay=10p fall_delay=10p)
Ae1 dph3 dclk null null de1 de1b dff
Ae2 de1 dclk null null dend dendb dff
Aend [dend] [endv] dacp
.model dacp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Rend endv 0 1meg
DIG

# ---- 1. The digital run: the same controller and stand-in, the comparator input held at 0 (timing only).
cat > "$D/sched_body.sp" <<DECK
.include $D/digital.inc
Vz z 0 0
Acmp [z] [dcmp] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.control
stop when v(endv) > 0.3
tran 1n 8u 0 1n
eprvcd dph2 dph1 dph0 drun dstep > $D/sched.vcd
echo hesper_done
.endc
.end
DECK
hesper_deck "$D/sched.sp" "$D/sched_body.sp"
hesper_run "$D/sched.sp" stop-ok
"$TOOL" schedule "$D/sched.vcd" > "$D/sched.txt" || die "no schedule from the digital run"

# ---- 2. clk_smp's source from the schedule: a PWL, four points a period (rise from t0 + nT, 15 ps; fall from
# t0 + nT + D*T, 15 ps), the duty of the phase that holds at the period's start; to the stop plus 40 ns. clk_reg's
# period is 32 of clk_smp's, so the two clocks keep one phase: t0 = 80 ps keeps clk_smp's edges clear of the
# controller's output edges (1-40 ps after a clk_reg edge).
T=312.5e-12
TEND=$(awk '$1 == "end" { printf "%.12e", $2 + 40e-9 }' "$D/sched.txt")
[ -n "$TEND" ] || die "the schedule has no end"
awk -v T=$T -v t0=80e-12 -v tend="$TEND" -v vdd="$VDD" -v map="$DUTY_OF_PHASE" '
    BEGIN { n = split(map, m, ","); for (i = 1; i <= n; i++) { split(m[i], kv, ":"); duty[kv[1]] = kv[2] / 100 } }
    $1 == "phase" { nc++; tc[nc] = $2; pc[nc] = $3 }
    END {
        ph = 0; j = 1; line = ""; cnt = 0
        printf "vsmp s 0 pwl(\n+ 0 0\n"
        for (p = 0; t0 + p * T < tend; p++) {
            t = t0 + p * T
            while (j <= nc && tc[j] <= t) { ph = pc[j]; j++ }
            if (!(ph in duty)) { print "no duty for phase " ph > "/dev/stderr"; exit 1 }
            d = duty[ph]
            printf "+ %.12e 0 %.12e %s %.12e %s %.12e 0\n", t, t + 15e-12, vdd, t + d * T, vdd, t + d * T + 15e-12
        }
        printf "+ )\n"
    }' "$D/sched.txt" > "$D/clksmp.inc" || die "cannot write clk_smp's source"

# ---- 3. The full run.
cat > "$D/main_body.sp" <<DECK
.include $D/digital.inc
* Largest step 5 ps, trap, from an operating point with avg held at its .ic (no uic: started from all nodes at 0
* V the clk_smp inverters stopped with "timestep too small" at 17 ps at a 20 ps step), trtol back at 7 (XSPICE
* lowers it to 1) and each bridge output into 2 kOhm and 0.5 fF (a 1 ps pole): with the bridges driving the
* inverters straight, 20 ps runs stopped in the first dac_bridge ramp where st_en rises (35 ns). With all three,
* 20 ps runs still stop at 475 ns (also with 60 ps bridge edges) and 10 ps runs at 505 ns.
vdd vdd 0 {vdd}
vdg vdg 0 {vdd}
vdb vdb 0 {vdd}
* clk_smp: the source, then an inverter pair of hesper_obuf's last-stage size (32 p and 22 n fins) into 15 fF
.include $D/clksmp.inc
xda s m vdb 0 bench_inv n=8 p=12
xdb m smp vdb 0 bench_inv n=22 p=32
csmp smp 0 15f
* the blocks as the chip connects them: clk_smp's average on the comparator's inp, the ladder's tap on its inn
xavg smp avg vdd 0 hesper_rcavg
xlad en t0 t1 t2 t3 t4 tap vdd 0 hesper_ladder
xcmp avg tap swap clk cmp vdd 0 hesper_stcmp
cwavg avg 0 {wire*cscale}
cwtap tap 0 {wire*cscale}
ccmp cmp 0 {1f*cscale}                 $ a logic input and its wire
.ic v(avg)={0.5*vdd} v(xavg.mid)={0.5*vdd}
* the controller's outputs drive the blocks through inverters on the logic's supply (each bridge gives the
* complement)
Actl [dst_en dl0 dl1 dl2 dl3 dl4 dst_swap dst_clk] [ennb t0nb t1nb t2nb t3nb t4nb swapnb clknb] dacn
.model dacn dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=15p t_fall=15p)
.subckt bridge_rc a y
R1 a y 2k
C1 y 0 0.5f
.ends bridge_rc
$(for s in en:en t0:t0 t1:t1 t2:t2 t3:t3 t4:t4 sw:swap ck:clk; do
    echo "xr${s%%:*} ${s#*:}nb ${s#*:}n bridge_rc"
    echo "xi${s%%:*} ${s#*:}n ${s#*:} vdg 0 bench_inv n=1 p=2"; done)
Acmp [cmp] [dcmp] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(smp) v(avg) v(endv)
stop when v(endv) > 0.3
tran 2p $TEND 0 5p
wrdata $D/main.dat v(smp) v(avg)
eprvcd dstep dst_clk dst_swap dst_en dl4 dl3 dl2 dl1 dl0 dcmp dph2 dph1 dph0 dstph2 dstph1 dstph0 dr5 dr4 dr3 dr2 dr1 dr0 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 drun dbusy ddone > $D/main.vcd
rusage totiter
echo hesper_done
.endc
.end
DECK
hesper_deck "$D/main.sp" "$D/main_body.sp" benches/bench_inv.inc
START=$(date +%s)
hesper_run "$D/main.sp" stop-ok
echo "selftest: the full run took $(( $(date +%s) - START )) s" >&2

"$TOOL" measure "$D/main.vcd" "$D/sched.vcd" "$D/main.dat" "$VDD" "$PHASES"
