#!/usr/bin/env bash
# selftest: the self-test reading known duties at one corner. hesper_rcavg, hesper_ladder and hesper_stcmp in
# transistors, around the self-test controller (rtl/hesper_selftest.sv, in d_cosim through
# benches/selftest/hesper_selftest_cosim.sv) on a 100 MHz clk_reg.
#   The controller sweeps as on the chip: a step request, the wait, two binary searches. A selector stand-in of
#   flops answers each step request (busy for 8 clk_reg cycles, the phase moving 6 cycles after the request) and
#   phase k presents its own duty on clk_smp: 1: 46%, 2: 48%, 3: 50%, 4: 53%, 5: 54%, 6: 45%, 7: 55% (0 and 8:
#   50%). When the phase reaches the deck's end phase the stand-in lowers run, which ends the sweep.
#   Four decks run side by side, one ngspice each, each reading one or two phases so that the bench's wall time
#   is one short deck's: deck a starts at phase 0 and reads phases 1 and 2 (its end phase is 3); decks b, c and d
#   have the stand-in's phase preset to 2, 4 and 6 while reset is held (the flops' set inputs) and read phases 3
#   and 4, 5 and 6, and 7 (end phases 5, 7 and 8). Each deck's controller starts from reset and a go, as on the
#   chip; pass_bits and stread are indexed by the stand-in's phase.
#   clk_smp (3.2 GHz) comes from hesper_obuf into the converter's 15 fF, as on the chip: the buffer's input from an
#   inverter pair (the second about the size of the deskew line's output stage, as the output buffer's bench has
#   it), driven by a source whose width at mid-swing is the duty times the period, 15 ps edges. The buffer moves
#   the duty by its own error (a few tenths of a %), so every duty used in a figure is the one measured at clk_smp,
#   after hesper_obuf (the rcavg input). The source's duty changes at the first period after each phase change.
#   One source serves every phase (one set of breakpoints a period), so it is written from the phase changes of a
#   first, digital-only run of the same controller and stand-in (the controller's timing does not depend on the
#   comparator); the measure checks that the full run changed phase at the same times.
#   rcavg starts at 50% of vdd (.ic); every phase read settles through the controller's own wait (32 clk_reg
#   cycles), and the measure prints rcavg's output before the first and after the last compare of each phase.
#   The transient (largest step 10 ps, second-order Gear, from an operating point, xtrtol = 7): the control lines
#   come from plain dac_bridges (0 to vdd, 15 ps edges) behind XSPICE inverters, into bench inverters (a dac_bridge
#   ramps only from out_low up to out_high). A step-control source (vstep, on a resistor of its own) has a corner
#   every 5 ps over the 150 ps after each clk_reg rising edge at which a controller output that reaches the blocks
#   changes (the settling wait and the step request change none): the output changes, its bridge ramps and the
#   comparator decides in that window, and the breakpoints keep the step there at 5 ps or less; without them the
#   step that lands on a bridge ramp's end does not converge. Gear, not trap: trap stops at ff (-40 C) in the
#   ladder's enable, whose footer and header drains are stiff nodes of a fraction of a fF. 10 ps, not 20: a larger
#   largest step moves rcavg's average against the same duty (design notes, self-test).
#   After the stop, the full decks' logs say "Too many iterations without convergence" where the digital-only
#   decks say "pause requested"; the run has reached its stop (the measure checks the schedule to its end).
#   Where the time goes: clk_smp's 3.2 GHz, about 55 time points a period at 2.8-3.3 Newton iterations a point:
#   some 20 at the 10 ps largest step between edges and the rest at the edges, where the source's corners restart
#   the step near 1 ps and the truncation control holds it small through the buffer's transition. A deck costs
#   its simulated time (105 ns from reset to the first step, 730 ns a phase); the four decks together simulate
#   about 5% more than two (each deck's own start), and the bench takes as long as its longest deck.
# Prints duty_read_error_pct (worst |reading - duty measured at clk_smp| over the phases of 46 to 54%; clk_smp is
# hesper_obuf's output and the rcavg input)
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
# hesper_obuf drives clk_smp: from the cells when they list it, else from the project's own cell file.
OBUF=()
grep -qi '^\.subckt hesper_obuf ' "$SIGNOFF_NETLIST" || {
    OBUF=(spice/hesper_obuf.sp)
    grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "${OBUF[0]}" && die "${OBUF[0]} has a behavioural element"
    echo "selftest: hesper_obuf is not among the bench's cells; the decks include ${OBUF[0]}" >&2
}

VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
STEP=10p                         # largest transient step (the step check is in the header)
# The decks: name, start phase, end phase, the phases read with their duties (%).
DECKS="a:0:3:1:46,2:48 b:2:5:3:50,4:53 c:4:7:5:54,6:45 d:6:8:7:55"
DUTY_OF_PHASE="0:50,1:46,2:48,3:50,4:53,5:54,6:45,7:55"

# clk_reg and the static inputs: a d_source vector file. Columns: clk_reg rst_n go ready stph_we preset. Rising
# edges at 5 + 10k ns; the others change at 10k ns (clock low). Reset is released at 10 ns, go is high for the edge
# at 35 ns; preset (the stand-in's start phase) is high while reset is held.
awk 'BEGIN {
    for (k = 0; k < 600; k++) {
        rst = (k >= 1); go = (k == 3); pre = (k == 0)
        printf "%.3fns 0s %ds %ds 1s 1s %ds\n", 10 * k, rst, go, pre
        printf "%.3fns 1s %ds %ds 1s 1s %ds\n", 10 * k + 5, rst, go, pre
    }
}' > "$D/clkreg.txt"

# digital_inc NAME START END: the digital part of deck NAME: the controller, its inputs, and the selector stand-in
# starting at phase START and lowering run at phase END. Every delay is set (10 ps for the flops and gates, 1 ps
# in the controller). stph follows the phase (stph_we = 1), so stread shows the reading of the phase being read;
# pass_bits keep every phase's result.
digital_inc() {
    local name=$1 start=$2 end=$3 b
    [ "$start" -ge 0 ] && [ "$start" -lt 8 ] && [ "$end" -gt "$start" ] && [ "$end" -le 8 ] \
        || die "deck $name: bad start or end phase"
    # the flops preset to the start phase; the end phase as a 4-input AND of the phase bits or their complements
    local set=() endin=""
    for b in 0 1 2; do if (( (start >> b) & 1 )); then set[$b]=dpre; else set[$b]=null; fi; done
    for b in 3 2 1 0; do if (( (end >> b) & 1 )); then endin+=" dph$b"; else endin+=" dph${b}b"; fi; done
    cat <<DIG
Asrc [dclk drst_n dgo dready dwe dpre] clkreg
.model clkreg d_source(input_file="$D/clkreg.txt")
Ast [dclk drst_n dgo drun dready dbusy_in dph2 dph1 dph0 dcmp dwe dph2 dph1 dph0]
+ [dstep dst_en dst_swap dst_clk dl4 dl3 dl2 dl1 dl0 dbusy ddone dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dstph2 dstph1 dstph0 dr5 dr4 dr3 dr2 dr1 dr0] selftest
.model selftest d_cosim(simulation="$COSIM" delay=1p)
* selector stand-in: the step request shifts through eight flops; busy while any holds it; the phase counts up
* (toggle flops) when the request reaches the fifth; preset to phase $start while reset is held
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)
$(for i in 1 2 3 4 5 6 7 8; do echo "As$i $([ $i = 1 ] && echo dstep || echo ds$((i - 1))) dclk null null ds$i ds${i}b dff"; done)
Abusy [ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8] dbusy_in or
Ab0 ds5 dclk ${set[0]} null dph0 dph0b tff
At1 [ds5 dph0] dt1 and
Ab1 dt1 dclk ${set[1]} null dph1 dph1b tff
At2 [ds5 dph0 dph1] dt2 and
Ab2 dt2 dclk ${set[2]} null dph2 dph2b tff
At3 [ds5 dph0 dph1 dph2] dt3 and
Ab3 dt3 dclk null null dph3 dph3b tff
* run falls at phase $end; the transient stops two clk_reg cycles later
Aendp [$endin ] dendp and
Arun dendp drun inv
.model inv d_inverter(rise_delay=10p fall_delay=10p)
Ae1 dendp dclk null null de1 de1b dff
Ae2 de1 dclk null null dend dendb dff
Aend [dend] [endv] dacp
.model dacp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Rend endv 0 1meg
DIG
}

# ---- 1. The digital runs: the same controller and stand-in, the comparator input held at 0 (timing only); the
# schedule of each deck's phase changes.
for deck in $DECKS; do
    IFS=: read -r name start end _ <<< "$deck"
    digital_inc "$name" "$start" "$end" > "$D/digital_$name.inc"
    cat > "$D/sched_${name}_body.sp" <<DECK
.include $D/digital_$name.inc
Vz z 0 0
Acmp [z] [dcmp] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.control
stop when v(endv) > 0.3
tran 1n 8u 0 1n
eprvcd dph2 dph1 dph0 drun dstep dst_en dst_swap dst_clk dl4 dl3 dl2 dl1 dl0 > $D/sched_$name.vcd
echo hesper_done
.endc
.end
DECK
    hesper_deck "$D/sched_$name.sp" "$D/sched_${name}_body.sp"
    hesper_run "$D/sched_$name.sp" stop-ok
    "$TOOL" schedule "$D/sched_$name.vcd" > "$D/sched_$name.txt" || die "no schedule from the digital run of deck $name"
done

# main_body NAME: the full run of deck NAME, to its schedule's end plus 40 ns.
main_body() {
    local name=$1 tend
    tend=$(awk '$1 == "end" { printf "%.12e", $2 + 40e-9 }' "$D/sched_$name.txt")
    [ -n "$tend" ] || die "the schedule of deck $name has no end"
    # clk_smp's source from the schedule: a PWL, four points a period (rise from t0 + nT, 15 ps; fall from
    # t0 + nT + D*T, 15 ps), the duty of the phase that holds at the period's start. clk_reg's period is 32 of
    # clk_smp's, so the two clocks keep one phase: t0 = 80 ps keeps clk_smp's edges clear of the controller's output
    # edges (1-40 ps after a clk_reg edge).
    awk -v T=312.5e-12 -v t0=80e-12 -v tend="$tend" -v vdd="$VDD" -v map="$DUTY_OF_PHASE" '
        BEGIN { n = split(map, m, ","); for (i = 1; i <= n; i++) { split(m[i], kv, ":"); duty[kv[1]] = kv[2] / 100 } }
        $1 == "phase" { nc++; tc[nc] = $2; pc[nc] = $3 }
        END {
            j = 1
            printf "vsmp s 0 pwl(\n+ 0 0\n"
            for (p = 0; t0 + p * T < tend; p++) {
                t = t0 + p * T
                while (j <= nc && tc[j] <= t) { ph = pc[j]; j++ }
                if (!(ph in duty)) { print "no duty for phase " ph > "/dev/stderr"; exit 1 }
                d = duty[ph]
                printf "+ %.12e 0 %.12e %s %.12e %s %.12e 0\n", t, t + 15e-12, vdd, t + d * T, vdd, t + d * T + 15e-12
            }
            printf "+ )\n"
        }' "$D/sched_$name.txt" > "$D/clksmp_$name.inc" || die "cannot write clk_smp's source for deck $name"
    # the step-control source: a corner every 5 ps over the 150 ps after each clk_reg rising edge (5 + 10k ns) at
    # which a controller output that reaches the blocks changes, from the digital run: st_en, st_swap, st_clk and
    # the ladder bits. The ladder's later bits follow the comparator, so each st_clk rise also marks the edge
    # before it and the edge two after it (the ladder moves only there); every edge from run's fall on is marked
    # (st_en falls, the end's bridge ramps). No other edge changes anything analog (the settling wait, the step).
    awk -v tend="$tend" '
        $1 == "$timescale" && !($2 == "1" && $3 == "ps") { print "timescale is not 1 ps" > "/dev/stderr"; bad = 1 }
        $1 == "$var" { name[$4] = $5; next }
        /^#[0-9]/ { t = substr($1, 2) + 0; next }
        /^[01xz]/ && t > 0 {
            n = name[substr($1, 2)]; v = substr($1, 1, 1); k = int((t - 5000) / 10000)
            if (n == "drun" && v == "0") for (j = 0; j <= 4; j++) mark[k + j] = 1
            else if (n ~ /^d(st_en|st_swap|st_clk|l[0-4])$/) {
                mark[k] = 1
                if (n == "dst_clk" && v == "1") mark[k - 1] = mark[k + 2] = 1
            }
        }
        END {
            for (k in mark) any = 1
            if (bad || !any) exit 1
            printf "vstep stepctl 0 pwl(\n+ 0 0\n"
            for (k = 0; 5e-9 + k * 10e-9 < tend; k++) if (k in mark)
                for (j = 0; j <= 30; j++) printf "+ %.6e %s\n", 5e-9 + k * 10e-9 + j * 5e-12, (j % 2 ? "1m" : "0")
            printf "+ )\n"
        }' "$D/sched_$name.vcd" > "$D/stepctl_$name.inc" || die "cannot write the step control of deck $name"
    cat <<DECK
.include $D/digital_$name.inc
vdd vdd 0 {vdd}
vdg vdg 0 {vdd}
vdb vdb 0 {vdd}
* clk_smp: the source, an inverter pair as the deskew line's output stage (the output buffer's bench's), then
* hesper_obuf into the converter's 15 fF, as hesper_top has it
.include $D/clksmp_$name.inc
xda s sb vdb 0 bench_inv n=2 p=3
xdb sb pd vdb 0 bench_inv n=3 p=4
cwpd pd 0 {wire*cscale}
xobuf pd smp vdd 0 hesper_obuf
csmp smp 0 15f                         $ the converter's sampling switch
* the blocks as the chip connects them: clk_smp's average on the comparator's inp, the ladder's tap on its inn
xavg smp avg vdd 0 hesper_rcavg
xlad en t0 t1 t2 t3 t4 tap vdd 0 hesper_ladder
xcmp avg tap swap clk cmp vdd 0 hesper_stcmp
cwavg avg 0 {wire*cscale}
cwtap tap 0 {wire*cscale}
ccmp cmp 0 {1f*cscale}                 $ a logic input and its wire
.ic v(avg)={0.5*vdd} v(xavg.mid)={0.5*vdd}
* the controller's outputs drive the blocks through bench inverters on the logic's supply, each from a dac_bridge
* (0 to vdd) behind an XSPICE inverter
.model dinv d_inverter(rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
$(for s in st_en:en l0:t0 l1:t1 l2:t2 l3:t3 l4:t4 st_swap:swap st_clk:clk; do
    echo "Ai${s#*:} d${s%%:*} d${s#*:}b dinv"
    echo "Ab${s#*:} [d${s#*:}b] [${s#*:}n] dac"
    echo "xi${s#*:} ${s#*:}n ${s#*:} vdg 0 bench_inv n=1 p=2"; done)
Acmp [cmp] [dcmp] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
* step control (no other connection)
.include $D/stepctl_$name.inc
rstep stepctl 0 1k
* second-order Gear, not trap (the step checks and the ff stop in the header)
.options method=gear
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(smp) v(avg) v(endv)
stop when v(endv) > 0.3
tran 2p $tend 0 $STEP
wrdata $D/main_$name.dat v(smp) v(avg)
eprvcd dstep dst_clk dst_swap dst_en dl4 dl3 dl2 dl1 dl0 dcmp dph2 dph1 dph0 dstph2 dstph1 dstph0 dr5 dr4 dr3 dr2 dr1 dr0 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 drun dbusy ddone > $D/main_$name.vcd
rusage totiter traniter tranpoints accept rejected trantime
echo hesper_done
.endc
.end
DECK
}

# ---- 2. The full runs, side by side (one ngspice each, all four at once; SELFTEST_DECKS_AT_ONCE, when set, caps
# how many run at once, for a run beside other work on a shared machine); every log is checked and every deck must
# end at its stop.
run_deck() {   # run_deck NAME: writes the seconds it took
    local start; start=$(date +%s)
    hesper_run "$D/main_$1.sp" stop-ok
    echo $(( $(date +%s) - start )) > "$D/main_$1.seconds"
}
AT_ONCE=${SELFTEST_DECKS_AT_ONCE:-0}
[[ "$AT_ONCE" =~ ^[0-9]+$ ]] || die "SELFTEST_DECKS_AT_ONCE must be a count"
PIDS=() ARGS=() NAMES=()
for deck in $DECKS; do
    IFS=: read -r name start end phases <<< "$deck"
    main_body "$name" > "$D/main_${name}_body.sp"
    hesper_deck "$D/main_$name.sp" "$D/main_${name}_body.sp" benches/bench_inv.inc "${OBUF[@]}"
    rm -f "$D/main_$name.seconds"
    if [ "$AT_ONCE" -gt 0 ] && [ "${#PIDS[@]}" -ge "$AT_ONCE" ]; then wait -n || true; fi
    run_deck "$name" & PIDS+=($!)
    NAMES+=("$name")
    ARGS+=("$phases" "$D/main_$name.vcd" "$D/sched_$name.vcd" "$D/main_$name.dat")
done
ok=1
for p in "${PIDS[@]}"; do wait "$p" || ok=0; done
for name in "${NAMES[@]}"; do [ -s "$D/main_$name.seconds" ] || ok=0; done
[ $ok = 1 ] || die "a deck of the self-test bench failed (see $(printf 'main_%s.log ' "${NAMES[@]}"))"
for name in "${NAMES[@]}"; do
    echo "selftest: deck $name ran to its stop in $(cat "$D/main_$name.seconds") s, $(hesper_counts \
        "$D/main_$name.log")" >&2
done

"$TOOL" measure "$VDD" "${ARGS[@]}"
