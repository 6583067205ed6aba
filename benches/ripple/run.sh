#!/usr/bin/env bash
# ripple bench: the clock path of hesper_top in transistors, codes held at this run's own lock code, deskew at 31,
# on a supply with 10 mV peak-to-peak of 100 MHz sine ripple (every block of hesper_top on it). Three decks, in two
# ngspice side by side (lane 1: deck A, then the chatter deck; lane 2: deck B):
#  A, B (jitter): selections 0-2 (A) and 3-7 (B; the ring steps there from 0), each for one ripple period (10 ns,
#     32 reference periods: the ripple's and the divider's phases both repeat after it, so a second period only
#     repeats the first). Every clk_smp edge against the ideal period grid, less the window's mean error for the
#     same slot of the divider cycle (its ripple-free error: the window holds each slot four times, at ripple
#     phases a quarter period apart, where the ripple sums to zero), gives the time interval error; its peak to
#     peak, the worst of the eight selections, is jitter_pp_ps.
#  A, then (DC sensitivity): the ring steps on to 7, the ripple stops (a second sine of opposite sign from a whole
#     ripple period on), and three DC supply plateaus follow, vdd, vdd - 5 mV, vdd + 5 mV, each held until the path
#     has settled: every block's delay on each plateau (stderr table) and the greatest |change| of the whole path's
#     delay per mV (dc_sens_ps_per_mv).
#  chatter: the receiver and the input buffer with their real loads (benches/lib.sh, as the mismatch bench has
#     them), the reference runs, stops after a falling crossing (both legs settle to the common mode vdd/2), the
#     ripple stays on: edges at ck (the receiver's output) and ph0 (the input buffer's) over 100 ns after the last
#     falling crossing, beyond the one falling edge each that the last reference cycle owes (rx_chatter_edges).
# Where the time goes: decks A and B, hesper_top at a pinned 2.5 ps with every node switching (about 3.8 Newton
# iterations a point), nearly all of it in the jitter windows; each deck ends once its last window or plateau has
# reached clk_smp. Before the lanes start, the lock code's line sweeps (14 codes where the first guess holds). The
# chatter deck's stop runs at up to 20 ps, as nothing switches there unless the receiver chatters. Each deck prints
# its iterations and time points; the runs and their counts are in the design notes ("Supply ripple and DC supply
# sensitivity").
# The logic is not in the decks: its outputs are ideal sources on the logic's own supply (no ripple on it), the
# codes held (through hesper_cdrv, on the rippled supply as in the chip), step_req toggled to step the selector.
# Argument: the wire set, base or doubled, which benches/lib.sh takes (and passes on to the line sweep).
source benches/lib.sh
source benches/dll_deck.sh
hesper_init
cd "$ROOT"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
make -s build/meas/ripple >&2 || die "cannot build meas/ripple"
RIPPLE=$(hesper_tool ripple)
D=$SIGNOFF_DIR

T_PS=312.5                # reference period (3.2 GHz)
# Largest transient step of decks A and B, as in the whole-DLL decks: against 1 ps it moved the jitter by 0.016 ps
# and the DC sensitivity by 0.005 ps/mV (design notes). RIPPLE_STEP gives another while designing; signoff runs the
# default.
# The decks hold no XSPICE (A) device, so ngspice keeps its default trtol of 7 ("Reducing trtol to 1 for xspice
# 'A' devices" is not in their logs) and `set xtrtol` would change nothing: it is not set.
STEP=${RIPPLE_STEP:-2.5p}
RIP_PP=0.010             # supply ripple, V peak to peak, at 100 MHz
# Selections of the jitter decks in the order visited (the ring only steps forward, from 0 out of reset); the
# two decks take about as long, A carrying the DC plateaus at ph7 after its windows.
SELS_A="0 1 2"
SELS_B="3 4 5 6 7"
NRIP=32                   # reference periods in one ripple period (100 MHz against 3.2 GHz)
W_RIP=$NRIP               # reference periods measured a selection: one ripple period
SETTLE=3                  # periods from a selection's last step to its window (the step lengthens one period
                          # within two; the path from the reference to clk_smp is under two periods long)
FIRST=12                  # no window starts before this period (the divider leaves reset at 0.5 ns, the code
                          # drivers first release at clk_dll's fall, the ring leaves reset at 3.3 T)

# The decks must hold transistors only.
dll_transistors_only ripple
# The chatter deck's step bound (benches/events/stepbound.va), compiled into this run's folder.
command -v openvaf > /dev/null || die "no openvaf to compile the step bound"
openvaf "$ROOT/benches/events/stepbound.va" -o "$D/stepbound.osdi" > "$D/stepbound.log" 2>&1 \
    || die "openvaf failed on benches/events/stepbound.va (see stepbound.log)"

# 1. This run's own lock code (line_lock_code, benches/lib.sh): the line delay (ph0 to ph8, rising) nearest T.
line_lock_code "$T_PS" ripple_lock
echo "ripple: lock code coarse $LC fine $LF, line delay $LD ps (T = $T_PS ps)" >&2

# Code inputs of hesper_cdrv: each bit tied to the logic's supply or to vss.
bit() { if (( ($1 >> $2) & 1 )); then echo vlog; else echo vss; fi; }
CODES="$(bit $LC 0) $(bit $LC 1) $(bit $LC 2) $(bit $LF 0) $(bit $LF 1) $(bit $LF 2) $(bit $LF 3)"
DSK="vlog vlog vlog vlog vlog"            # deskew 31

# The parts of every deck. The reference at the pins as the other benches give it (benches/bench_ref.inc):
# differential, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges, from 50 ohm into the pin wire, refp's rising
# crossings at n T + 10 ps; the chatter deck drives its pins from sources that stop.
common_top() {
    cat <<EOF
.option klu
.param T=${T_PS}p
Vss vss 0 0
* the logic's outputs on its own supply, ramped with the chip's
Vlog vlog 0 pwl(0 0 200p {vdd})
Cw_rq req vss {wire*cscale}
Xdll refp refn vlog clk_smp early clk_dll rstb_div $CODES req rstb_ring vlog vss $DSK vdd vss hesper_top
* the divider leaves reset at 0.5 ns, the ring at 3.3 T (the phases already run), as in the select bench
Vrdiv rstb_div 0 pwl(0 0 500p 0 520p {vdd})
Vrring rstb_ring 0 pwl(0 0 {3.3*T} 0 {3.3*T+20p} {vdd})
EOF
}
running_reference() { echo "Xref refp refn vss bench_ref tref={T}"; }
# step_req: a toggle a step, 3 periods apart, at 0.37 T into a period (as the select bench). schedule WFILE
# ENTRIES: each entry SEL:W[:FLOOR], in order: the steps from the previous selection (from 0 for the first), SETTLE
# periods, then a window of W periods, none before period FIRST nor before FLOOR. Writes the PWL to stdout and the
# windows (first and last reference period index, selection) to WFILE. A window's edges are those that reach clk_smp
# within its periods, so a deck that ends with a window ends at the start of the period after it.
schedule() {
    local wfile=$1 entries=$2
    awk -v S="$SETTLE" -v F="$FIRST" -v ents="$entries" -v T="$T_PS" -v wfile="$wfile" 'BEGIN {
        n = split(ents, e, " "); cur = 0; p = 6; lvl = 0; pwl = "0 0"
        for (i = 1; i <= n; i++) {
            m = split(e[i], f, ":"); sel = f[1]; W = f[2]; fl = (m > 2) ? f[3] : 0
            k = (sel - cur + 8) % 8
            for (j = 0; j < k; j++) {
                t = (p + 0.37) * T
                pwl = pwl sprintf(" %gp %s %gp %s", t, lvl ? "{vdd}" : "0", t + 20, lvl ? "0" : "{vdd}")
                lvl = !lvl; p += 3
            }
            cur = sel; p += S
            if (p < F) p = F
            if (p < fl) p = fl
            printf "%d %d %d\n", p, p + W - 1, cur > wfile
            p += W
        }
        printf "Vreq req 0 pwl(%s)\n", pwl
        printf "* the run ends at period %d\n", p
    }'
}

# supply AMP [STEPS [STOP]]: the supply of every block in hesper_top: the ramp, then DC plateaus (PWL "time value"
# pairs after the ramp), plus the ripple in series, from t = 0 at phase 0; from STOP (a whole number of ripple
# periods) a second sine of the opposite sign cancels it.
supply() {
    local amp=$1 steps=${2:-} stop=${3:-}
    echo "Vsup vdd0 0 pwl(0 0 200p {vdd}$steps)"
    if [ -n "$stop" ]; then
        echo "Vrip vdd1 vdd0 sin(0 {$amp/2} 100meg)"
        echo "Vrst vdd vdd1 sin(0 {-$amp/2} 100meg $stop)"
    else
        echo "Vrip vdd vdd0 sin(0 {$amp/2} 100meg)"
    fi
}
# run_tail NAME TEND STEP[:HMAX] START VECTORS... (START: uic, from zero state, or op). The largest step is STEP, or
# HMAX for a deck that holds a step bound (benches/events/stepbound.va, compiled into the run folder), which keeps
# STEP where it is high.
run_tail() {
    local name=$1 tend=$2 step=${3%%:*} hmax=${3##*:} start=$4 osdi=""; shift 4
    [ "$start" = uic ] || start=""
    [ "$hmax" = "$step" ] || osdi="pre_osdi $D/stepbound.osdi"
    cat <<EOF
.control
$osdi
set wr_singlescale
set wr_vecnames
save $*
tran $step $tend 0 $hmax $start
wrdata $D/$name.txt $*
rusage totiter traniter tranpoints accept rejected trantime
echo hesper_done
.endc
.end
EOF
}
SVEC="v(xdll.s0) v(xdll.s1) v(xdll.s2) v(xdll.s3) v(xdll.s4) v(xdll.s5) v(xdll.s6) v(xdll.s7)"
end_period() { awk '/the run ends at period/ { print $NF }' "$1"; }
at_period() { awk -v p="$1" -v T=$T_PS 'BEGIN { printf "%gp", p * T }'; }

# 2. Deck B: selections SELS_B, one ripple period each.
ENT_B=$(for k in $SELS_B; do printf '%s:%s ' "$k" "$W_RIP"; done)
schedule "$D/ripple_B.windows" "$ENT_B" > "$D/ripple_B.req"
{
    echo "* clock path at code ($LC,$LF), deskew 31, selections $SELS_B, $RIP_PP V p-p of 100 MHz ripple on vdd"
    common_top; running_reference; supply "$RIP_PP"; cat "$D/ripple_B.req"
    run_tail ripple_B "$(at_period "$(end_period "$D/ripple_B.req")")" "$STEP" uic "v(clk_smp) $SVEC"
} > "$D/ripple_B.body"

# 3. Deck A: selections SELS_A, one ripple period each; then the ring steps to 7, the ripple stops at the first
#    whole ripple period after the last window (R_STOP, in reference periods), and the DC plateaus follow: the
#    nominal window of PL_MEAS periods, no earlier than PL_SETTLE periods after the ripple stops; the supply then
#    moves to vdd - 5 mV and to vdd + 5 mV, each move in 2 periods and PL_GAP periods after the last measured
#    reference edge (the path is about 1.5 to 2 periods long, so that edge reaches clk_smp before the supply
#    moves), held PL_SETTLE periods before PL_MEAS are measured. The run ends 2.5 periods after the last measured
#    reference edge (the high plateau's last fall), which by then has passed clk_smp.
PL_GAP=3
PL_SETTLE=4
PL_MEAS=8
ENT_A=$(for k in $SELS_A; do printf '%s:%s ' "$k" "$W_RIP"; done)
schedule "$D/ripple_A.jwin" "$ENT_A" > /dev/null
read -r _ LAST_B _ < <(tail -1 "$D/ripple_A.jwin")
R_STOP=$(( (LAST_B + 1 + NRIP - 1) / NRIP * NRIP ))
schedule "$D/ripple_A.allwin" "$ENT_A 7:$PL_MEAS:$((R_STOP + PL_SETTLE))" > "$D/ripple_A.req"
head -n -1 "$D/ripple_A.allwin" > "$D/ripple_A.windows"
cmp -s "$D/ripple_A.windows" "$D/ripple_A.jwin" || die "deck A's jitter windows moved with the DC plateaus"
read -r NOM_A NOM_B _ < <(tail -1 "$D/ripple_A.allwin")
LO_A=$((NOM_B + 1 + PL_GAP + 2 + PL_SETTLE))
LO_B=$((LO_A + PL_MEAS - 1))
HI_A=$((LO_B + 1 + PL_GAP + 2 + PL_SETTLE))
HI_B=$((HI_A + PL_MEAS - 1))
P_DC=$((HI_B + 3))
printf 'nom %d %d 0\nlo %d %d -5\nhi %d %d 5\n' "$NOM_A" "$NOM_B" "$LO_A" "$LO_B" "$HI_A" "$HI_B" \
    > "$D/ripple_dc.plateaus"
STEPS=" $(at_period $((NOM_B + 1 + PL_GAP))) {vdd} $(at_period $((NOM_B + 3 + PL_GAP))) {vdd-5m}"
STEPS+=" $(at_period $((LO_B + 1 + PL_GAP))) {vdd-5m} $(at_period $((LO_B + 3 + PL_GAP))) {vdd+5m}"
DCVEC="v(xdll.ck) v(xdll.ph0) v(xdll.ph7) v(xdll.ph8) v(xdll.pa) v(xdll.pg) v(xdll.pd)"
{
    echo "* clock path at code ($LC,$LF), deskew 31, selections $SELS_A with $RIP_PP V p-p of 100 MHz ripple on"
    echo "* vdd; then, without ripple, DC plateaus at ph7"
    common_top; running_reference; supply "$RIP_PP" "$STEPS" "$(at_period "$R_STOP")"; cat "$D/ripple_A.req"
    run_tail ripple_A "$(at_period "$P_DC")" "$STEP" uic "v(clk_smp) $SVEC $DCVEC"
} > "$D/ripple_A.body"
for h in A B; do
    hesper_deck "$D/ripple_$h.sp" "$D/ripple_$h.body" benches/bench_ref.inc spice/hesper_dline.sp spice/hesper_top.sp
done
# the two decks measure every selection once
cat "$D/ripple_A.windows" "$D/ripple_B.windows" | awk '{ n[$3]++ } END { for (k = 0; k < 8; k++)
    if (n[k] != 1) exit 1 }' || die "the jitter decks do not visit each of the eight selections once"

# 4. Receiver chatter: the receiver and the input buffer alone (rx_chatter_circuit, benches/lib.sh), at the lock
#    code. The reference runs CH_RUN periods; after its last falling crossing both legs settle to the common mode
#    with the same 20 ps slope; the ripple stays on. Starts from the operating point (the legs' first levels, the
#    supply at vdd), steps up to 2 ps as the running reference needs (the whole-DLL chatter deck stopped on
#    "timestep too small" at refp with 5 or 10 ps), and up to 20 ps from CH_TAIL after the loss (a step bound on a
#    window node, benches/events/stepbound.va): nothing switches there unless the receiver chatters, and a chatter
#    edge is a crossing the measure counts at any step (run RPC-tt: the same waveforms at ck and ph0 to 1 nV
#    through the stop, 7651 time points against 51382).
CH_RUN=8
CH_WIN=100e-9
CH_TAIL=3e-9                # the last cycle's edges in flight after the loss: the receiver, the input buffer
REFS=$(awk -v T=$T_PS -v n=$CH_RUN -v v="$SIGNOFF_VDD" 'BEGIN {
    lo = v/2 - 0.25; hi = v/2 + 0.25; cm = v/2; T *= 1e-12; e = 20e-12
    p = sprintf("0 %.6g", lo); q = sprintf("0 %.6g", hi)
    for (k = 0; k < n; k++) {
        r = k * T; f = r + T/2
        if (k) { p = p sprintf(" %.6e %.6g", r, lo); q = q sprintf(" %.6e %.6g", r, hi) }
        p = p sprintf(" %.6e %.6g %.6e %.6g %.6e %.6g", r + e, hi, f, hi, f + e, lo)
        q = q sprintf(" %.6e %.6g %.6e %.6g %.6e %.6g", r + e, lo, f, lo, f + e, hi)
    }
    ts = (n - 1) * T + T/2 + e + 50e-12
    printf "Vrp refp_s 0 pwl(%s %.6e %.6g %.6e %.6g)\n", p, ts, lo, ts + e/2, cm
    printf "Vrn refn_s 0 pwl(%s %.6e %.6g %.6e %.6g)\n", q, ts, hi, ts + e/2, cm
}')
T_LOSS=$(awk -v T=$T_PS -v n=$CH_RUN 'BEGIN { printf "%.6e", ((n - 1) * T + T/2 + 10) * 1e-12 }')
CH_END=$(awk -v t="$T_LOSS" -v w=$CH_WIN 'BEGIN { printf "%.6e", t + w + 0.2e-9 }')
{
    echo "* receiver and input buffer at code ($LC,$LF), the reference for $CH_RUN periods then lost, $RIP_PP V p-p"
    echo "* ripple on vdd"
    echo ".option klu"
    printf '%s\n' "$REFS"
    rx_chatter_circuit "$LC" "$LF"
    awk -v t="$T_LOSS" -v w="$CH_TAIL" 'BEGIN { printf "Vfine fine 0 pwl(0 1 %.6e 1 %.6e 0)\n", t + w, t + w + 10e-12 }'
    echo "Rfine fine 0 1meg"
    echo "Nfine fine stepbound_m"
    echo ".model stepbound_m stepbound hmax=2p"
    run_tail ripple_chatter "$CH_END" 2p:20p op "v(ck) v(ph0)"
} > "$D/ripple_chatter.body"
hesper_deck "$D/ripple_chatter.sp" "$D/ripple_chatter.body" benches/line/taps.inc

# 5. The runs: two ngspice side by side, lane 1 deck A then the chatter deck, lane 2 deck B (about as long);
#    each run checked by hesper_run, both lanes waited on; then the measures. Where the time goes: in the header.
run_deck() {
    local start; start=$(date +%s)
    hesper_run "$D/$1.sp"
    echo "ripple: $1 ran in $(( $(date +%s) - start )) s, $(awk '/^Transient analysis time/ { a = $NF }
        END { print a }' "$D/$1.log") s of analysis, $(hesper_counts "$D/$1.log")" >&2
    [ -s "$D/$1.txt" ] || die "no waveforms from $1"
}
( run_deck ripple_A; run_deck ripple_chatter ) &
LANE_1=$!
run_deck ripple_B &
LANE_2=$!
FAIL=0
wait "$LANE_1" || FAIL=1
wait "$LANE_2" || FAIL=1
[ "$FAIL" = 0 ] || die "a ripple deck failed (see the messages above)"
"$RIPPLE" chatter "$D/ripple_chatter.txt" "$T_LOSS" "$CH_WIN" "$SIGNOFF_VDD" || die "the chatter measurement failed"
"$RIPPLE" dc "$D/ripple_A.txt" "$D/ripple_dc.plateaus" "$SIGNOFF_VDD" "$T_PS" || die "the DC measurement failed"
"$RIPPLE" jitter "$SIGNOFF_VDD" "$T_PS" "$NRIP" "$D/ripple_A.txt" "$D/ripple_A.windows" \
    "$D/ripple_B.txt" "$D/ripple_B.windows" || die "the jitter measurement failed"
