#!/usr/bin/env bash
# mismatch bench: seeds 1..30, each device instance of every deck with its own DELVTRAND from N(0, 15 mV)
# (benches/mismatch/delvt.py: Python's Mersenne Twister seeded with "SEED:PATH", written into a per-instance copy
# of the cells in the seed's folder). Every deck of a seed is simulated with that seed's draws; one ngspice at a
# time. Prints:
#   spacing_error_ps      the line at this run's lock code (the code nearest T from a nominal sweep, as the loop
#                         bench finds its preset) with its code drivers (hesper_cdrv) and the taps' loads of
#                         hesper_top: worst |ph(k+1) - ph(k) - T/8| over the eight spacings and the seeds
#                         (beside it spacing_spread_ps: the same against each seed's own mean spacing, what is left
#                         once the loop moves the code to make the seed's line one period long)
#   aperture_3sigma_ps    the sampler's flip (skew ph8 - ph0 at its pins where the decision changes) between its
#                         real drivers: |mean| + 3 sigma over the seeds
#   rx_offset_margin_mv   the receiver's built-in offset (DC sweep), mean - 3 sigma over the seeds
#   rx_idle_fails         seeds whose receiver output, both legs at the common mode, is not a steady low (above
#                         0.05 V or crossing vdd/2, the rx bench's rows)
#   rx_chatter_edges      ph0 edges in 100 ns, the seed of least offset, reference lost (both legs at the common
#                         mode) and 10 mV p-p of 100 MHz on vdd
# and beside them the seed of each extreme, means and sigmas; one line a seed on stderr and in seeds.txt.
# Where the time goes: the aperture transients (a calibration and one or more sweeps a seed, 16 to 20 cycles of the
# sampler between its drivers at 2 ps), then the spacing decks (the whole line clocked through the receiver), then
# the receivers' DC sweeps; every deck ends once its last cycle is read, and a sweep spans what its flip needs. Each
# deck prints its iterations and time points; the runs and their counts are in the design notes ("The short
# benches' cost").
source benches/lib.sh          # takes the wire set, base or doubled, from the first argument
hesper_init
cd "$ROOT"
make -s build/meas/mismatch || die "cannot build meas/mismatch"
MM=$(hesper_tool mismatch)
D=$SIGNOFF_DIR
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
SEEDS=30                 # seeds 1..SEEDS, fixed
SIGMA=0.015              # V, threshold sigma of one device instance
T_PS=312.5
PY=${PYTHON_EXE:-python3}

# mm_deck NAME TEMPLATE SEED [INCLUDES...]: the deck NAME.sp in the seed's folder (@DIR@ and @NAME@ in the
# template name that folder and NAME), with that seed's draws (seed 0: nominal, no draw). ngspice runs in the
# bench's folder, so every file a deck reads or writes is named with its path.
mm_deck() {
    local name=$1 tpl=$2 seed=$3; shift 3
    local dir="$D/seed$seed" body="$D/seed$seed/$name.body"
    sed "s|@DIR@|$dir|g; s|@NAME@|$name|g" "$tpl" > "$body"
    if [ "$seed" = 0 ]; then
        hesper_deck "$dir/$name.sp" "$body" "$@"
    else
        hesper_deck "$dir/$name.nom.sp" "$body" "$@"
        "$PY" benches/mismatch/delvt.py "$seed" "$SIGMA" "$dir/$name.nom.sp" "$dir/$name.sp" \
            "$dir/$name.cells.sp" "$dir/$name.delvt" || die "could not draw seed $seed for $name"
    fi
    hesper_run "$dir/$name.sp"
}

# deck_end TRAN WRDATA: a deck's transient (KLU), its waveforms and the end marker
deck_end() {
    printf '.option klu\n.control\n%s\nrusage totiter traniter tranpoints accept rejected trantime\nset wr_singlescale\nset wr_vecnames\nwrdata %s\necho hesper_done\n.endc\n.end\n' "$1" "$2"
}

for s in $(seq 0 "$SEEDS"); do mkdir -p "$D/seed$s"; done

# ---- 1. The lock code: the code whose nominal line delay lies nearest T (line_lock_code, benches/lib.sh).
line_lock_code "$T_PS" lock
echo "mismatch: lock code ($LC,$LF), nominal line delay $LD ps" >&2

# ---- 2. Receiver decks (per seed): DC sweeps of the differential input from the common mode (the offset) and a
#         transient with both legs at the common mode (idle), with the loads of the rx bench's DC deck.
cat > "$D/rx.body" <<BODY
* receiver: DC sweep of the differential input, then both legs at the common mode for 2 ns
Vdd vdd 0 {vdd}
* the differential input dd = Vd - Vdm: Vd sweeps it up from 0, Vdm down from 0
Vd dd mid 0
Vdm 0 mid 0
Vcm cm 0 {vdd/2}
Ep sp cm dd 0 0.5
En sn cm dd 0 -0.5
Rsp sp refp {50*rscale}
Rsn sn refn {50*rscale}
Cpp refp 0 {2f*cscale}
Cpn refn 0 {2f*cscale}
* rel on vdd: the receiver's hold released, so its DC transfer has no hysteresis
XRX refp refn vdd vdd out vdd 0 hesper_rx
* the input buffer's first inverter and ck's wire
NLin l0 out 0 0 nmos_slvt nfin=15 l=21n
NLip l0 out vdd vdd pmos_slvt nfin=10 l=21n
Cwl0 l0 0 {wline*cscale}
Cwck out 0 {wline*cscale}
* (the rx bench's DC deck: a start point near the op and a 1 Tohm shunt on every node, for gmin stepping). Two
* sweeps from 0, where the operating point is found: one from -0.15 V went to a solution of -3.6e14 V at ss (seed 6).
* 2000 Newton iterations a DC point (ngspice's default is 50): where out crosses, the hold's NOR (its P stack node
* floats while rel is high and out low) stopped the sweep at ff with 50 or 400 (design notes)
.nodeset v(xrx.o1)=0 v(xrx.nb)=0.55 v(xrx.sn)=0.05 v(xrx.sp)=0.6
.option rshunt=1e12 itl2=2000
.control
dc Vd 0 0.2 0.00025
set wr_singlescale
set wr_vecnames
wrdata @DIR@/rx_dc_up.txt v(out)
dc Vdm 0 0.2 0.00025
wrdata @DIR@/rx_dc_down.txt v(out)
tran 2p 2n
rusage totiter traniter tranpoints accept rejected trantime
wrdata @DIR@/rx_idle.txt v(out)
echo hesper_done
.endc
.end
BODY

# ---- 3. Spacing deck: the reference (20 ps edges, 50 ohm and 2 fF a leg, as the aperture deck below) into
#         hesper_rx, ck with its wire and hesper_div8's clock, the input buffer (a hesper_dcell), hesper_dline,
#         the selector input on ph0..ph7 and the sampler on ph0/ph8 (benches/line/taps.inc), the code bits from
#         hesper_cdrv (clock low: its latches transparent) onto code lines with hesper_top's wires. Every device of
#         the receiver and the divider gets its draw too.
#         Step 2 ps: against 1 ps the worst spacing error moved 0.02 ps (tt, nominal, before the receiver was
#         drawn). ph0's second rise is measured, followed to ph8, and the run ends then: the first is not settled
#         (up to 0.2 ps off), and the third and fifth repeat the second to 0.002 ps (design notes).
{
    echo "* line at the lock code ($LC,$LF) with its code drivers and tap loads, clocked through the receiver"
    echo "Vdd vdd 0 {vdd}"
    hp=$(awk -v T="$T_PS" 'BEGIN { print T / 2 - 20 }')
    echo "Vrp refp_s 0 pulse({vdd/2-0.25} {vdd/2+0.25} 150p 20p 20p ${hp}p ${T_PS}p)"
    echo "Vrn refn_s 0 pulse({vdd/2+0.25} {vdd/2-0.25} 150p 20p 20p ${hp}p ${T_PS}p)"
    echo "Rsp refp_s refp 50"
    echo "Rsn refn_s refn 50"
    echo "Cpp refp 0 2f"
    echo "Cpn refn 0 2f"
    echo "XRX refp refn vdd ph2 ck vdd 0 hesper_rx"
    echo "Cwck ck 0 {wline*cscale}"
    echo "XDIV ck vdd dll vdd 0 hesper_div8"
    echo "Cwdl dll 0 {wire*cscale}"
    echo "Vclk clk 0 0"
    code_src "$LC" "$LF"
    echo "Xcdrv clk c0i c1i c2i f0i f1i f2i f3i 0 0 0 0 0 lc0 lc1 lc2 lf0 lf1 lf2 lf3 ld0 ld1 ld2 ld3 ld4 ld0n ld1n ld2n ld3n ld4n vdd 0 hesper_cdrv"
    for n in lc0 lc1 lc2 lf0 lf1 lf2 lf3; do echo "Cw_$n $n 0 {9*wline*cscale}"; done
    for n in ld0 ld1 ld2 ld3 ld4 ld0n ld1n ld2n ld3n ld4n; do echo "Cw_$n $n 0 {wire*cscale}"; done
    echo "Xibuf ck ph0 lc0 lc1 lc2 lf0 lf1 lf2 lf3 vdd 0 hesper_dcell"
    echo "Cw_ph0 ph0 0 {wline*cscale}"
    echo "Xline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 lc0 lc1 lc2 lf0 lf1 lf2 lf3 vdd 0 hesper_dline"
    for j in 0 1 2 3 4 5 6 7; do echo "Xpl$j ph$j vdd 0 hesper_pleg"; done
    echo "XS ph0 ph8 early vdd 0 hesper_sampler"
    echo "Cwe early 0 {0.5f*cscale}"
    deck_end "tran 2p 0.95n uic" "@DIR@/spacing.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)"
} > "$D/spacing.body"

# ---- 4. Aperture deck: hesper_sampler between the real drivers of its pins, at the lock code, as the sampler
#         bench has them. clk side: the reference (20 ps edges, 50 ohm and 2 fF a leg) -> hesper_rx -> ck (with
#         hesper_div8's clock) -> the input buffer (hesper_dcell) -> ph0, which carries cell 1, a selector input
#         and the sampler's clk. d side: a 20 ps ramp through 100 ohm -> a driver cell -> cells 7 and 8 of the line
#         with their taps' loads (hesper_dline's dummies, a selector input) -> ph8 into the sampler's d. Cells 1 to
#         6 of the sampler bench's d-side line are left out: the cells ahead of cell 7 move ph8's time, which the
#         skew, measured at the pins, absorbs, not its edge. The d ramp is moved against the reference cycle by
#         cycle (ap_src); code bits through their code drivers' output resistance, as the sampler bench has them.
#         Step 2 ps: against 1 ps, the skews at the pins moved 0.06 ps (tt, nominal).
{
    echo "* sampler between its real drivers, code ($LC,$LF)"
    echo "Vdd vdd 0 {vdd}"
    code_src "$LC" "$LF"
    for nr in c0:96 c1:48 c2:24 f0:1k f1:727 f2:320 f3:157; do echo "R${nr%%:*} ${nr%%:*}i ${nr%%:*} ${nr#*:}"; done
    cat <<'DECK'
.include @DIR@/@NAME@.src
Vcm cm 0 {vdd/2}
Ep sp cm wav 0 0.25
En sn cm wav 0 -0.25
Rsp sp refp 50
Rsn sn refn 50
Cpp refp 0 2f
Cpn refn 0 2f
* rel on vdd: the receiver's hold released (no ph2 here; it only lengthens a high phase cut short)
XRX refp refn vdd vdd ck vdd 0 hesper_rx
XDIV ck vdd dll vdd 0 hesper_div8
Cwdl dll 0 {wire*cscale}
Cwck ck 0 {wline*cscale}
XIB ck ph0 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
Cwp0 ph0 0 {wline*cscale}
XL1 ph0 q1 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
XP0 ph0 vdd 0 hesper_pleg
XPq1 q1 vdd 0 hesper_pleg
Cwq1 q1 0 {wline*cscale}
Cwxq1 xq1 0 {wline*cscale}
Rdi di dir 100
Cdi dir 0 {wline*cscale}
XDRV dir p6 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
X7 p6 p7 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
X8 p7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
XS ph0 ph8 early vdd 0 hesper_sampler
Cwe early 0 {0.5f*cscale}
Cw8 ph8 0 {wline*cscale}
Cwc8 xc8 0 {wline*cscale}
Cwp8 xp8 0 {wline*cscale}
DECK
    # cell 1's output q1: a next cell's input and the sampler-input dummy as idle inverters
    idle_inv q1c q1 xq1 15 10 slvt 21n
    idle_inv q1s q1 xq1 6 2 lvt 21n
    # p6, p7: a selector input, hesper_dline's sampler-input dummy and the wire; ph8: hesper_dline's dummies of a
    # next cell (a whole cell on the codes) and a selector's input
    for j in 6 7; do
        echo "XP$j p$j vdd 0 hesper_pleg"
        echo "Nsd$j 0 p$j 0 0 nmos_lvt nfin=12 l=21n"
        echo "Cw$j p$j 0 {wline*cscale}"
    done
    echo "X9 ph8 xc8 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell"
    idle_inv d8s ph8 xp8 2 2 lvt 21n
    deck_end "tran 2p @TSTOP@ uic" "@DIR@/@NAME@.txt v(ph0) v(ph8) v(early)"
} > "$D/aperture.body"

AP_T0=0.15e-9            # first reference rise; the d ramp starts up to 0.06 ns earlier
AP_SET=2                 # settling cycles ahead of a sweep (the first edges after the start with uic)
# aperture SEED NAME DSH SKEWS READ: one transient, one cycle a line of SKEWS (ps, d late positive), the d ramp
# moved DSH ps earlier than the reference throughout. The run ends READ periods after the last cycle's clock, which
# lags its reference rise by under half a period (the receiver and the input buffer: 58 to 83 ps over the seeds
# at ff to ss): no later cycle is read.
aperture() {
    local seed=$1 name=$2 dsh=$3 skews=$4 read=$5 dir="$D/seed$1"
    local n; n=$(grep -c . "$skews")
    awk -v t0="$AP_T0" -v dsh="$dsh" -v n="$n" 'BEGIN { T = 312.5e-12; e = 20e-12 }
    { s[NR-1] = $1 * 1e-12 }
    END {
        printf "Vwav wav 0 PWL(0 -1";
        for (k = 0; k < n + 1; k++) { r = t0 + k*T; printf " %.12e -1 %.12e 1 %.12e 1 %.12e -1", r, r+e, r+T/2, r+T/2+e; }
        printf ")\nVdi di 0 PWL(0 0";
        for (k = 0; k < n; k++) { r = t0 + k*T + s[k] - dsh*1e-12; printf " %.12e 0 %.12e {vdd} %.12e {vdd} %.12e 0", r, r+e, r+T/2, r+T/2+e; }
        printf ")\n";
    }' "$skews" > "$dir/$name.src"
    sed "s|@TSTOP@|$(awk -v t0="$AP_T0" -v n="$n" -v r="$read" 'BEGIN { printf "%.4fn", (t0 + (n - 0.5 + r) * 312.5e-12) * 1e9 }')|" \
        "$D/aperture.body" > "$dir/$name.tpl"
    mm_deck "$name" "$dir/$name.tpl" "$seed" benches/line/taps.inc
    [ -s "$dir/$name.txt" ] || die "no waveforms from seed $seed's $name"
}

# ap_cal SEED: d launched with the reference (d late by the chains' offset): the mean skew of two settled cycles,
# ph8's rise within T/4 of the clock.
ap_cal() {
    local dir="$D/seed$1"
    printf '0\n0\n0\n0\n' > "$dir/ap_cal.skw"
    aperture "$1" ap_cal 0 "$dir/ap_cal.skw" 0.25
    "$MM" skew "$dir/ap_cal.txt" "$T_PS" "$VDD" "$AP_T0" "$AP_SET" 4 || die "seed $1: no chain offset"
}

# ap_sweep SEED NAME DSH HI LO STEP: settling cycles at HI + 0.4, then HI down to LO, early read 0.8 T after each
# clock; prints the measure's line ("flip_ps flip_sched_ps", or "none EARLY" when the decision never changed).
ap_sweep() {
    local dir="$D/seed$1"
    awk -v hi="$4" -v lo="$5" -v st="$6" -v ns="$AP_SET" 'BEGIN {
        for (i = 0; i < ns; i++) printf "%.3f\n", hi + 0.4
        for (x = hi; x >= lo - st / 2; x -= st) printf "%.3f\n", x }' > "$dir/$2.skw"
    aperture "$1" "$2" "$3" "$dir/$2.skw" 0.8
    "$MM" sweep "$dir/$2.txt" "$dir/$2.skw" "$T_PS" "$VDD" "$AP_T0" "$AP_SET" || die "seed $1: sweep $2 failed"
}

# ---- 5. Chatter deck: the receiver and the input buffer with their real loads (benches/lib.sh), both legs at the
#         common mode, 10 mV p-p of 100 MHz on vdd.
{
    echo "* receiver, reference lost, 10 mV p-p 100 MHz on vdd"
    echo "Vsp refp_s 0 {vdd/2}"
    echo "Vsn refn_s 0 {vdd/2}"
    rx_chatter_circuit "$LC" "$LF"
    deck_end "tran 10p 102n" "@DIR@/chatter.txt v(ph0) v(ck)"
} > "$D/chatter.body"

# ---- The runs: the nominal aperture first (seed 0), for the sweeps' centre.
D0=$(ap_cal 0) || exit 1
out=$(ap_sweep 0 ap_coarse "$D0" 3 -3 0.5) || exit 1
read -r f0 K <<< "$out"
[ "$f0" != none ] || die "nominal coarse sweep: no flip within +-3 ps"
out=$(ap_sweep 0 ap_fine "$D0" "$(awk -v k="$K" 'BEGIN { print k + 0.6 }')" "$(awk -v k="$K" 'BEGIN { print k - 0.6 }')" 0.1) \
    || exit 1
read -r NOM_FLIP K <<< "$out"
[ "$NOM_FLIP" != none ] || die "nominal fine sweep: no flip"
echo "mismatch: nominal sampler: chain offset $D0 ps, flip $NOM_FLIP ps (schedule $K ps)" >&2

printf '# seed rx_offset_mv rx_idle_max_v rx_idle_crossings spacing_err_ps spacing_k line_delay_ps spacing_spread_ps aperture_flip_ps\n' \
    > "$D/seeds.txt"
ksum=0
for s in $(seq 1 "$SEEDS"); do
    dir="$D/seed$s"
    mm_deck rx "$D/rx.body" "$s"
    off=$("$MM" offset "$dir/rx_dc_up.txt" "$dir/rx_dc_down.txt" "$VDD" out) || die "seed $s: no receiver offset"
    out=$("$MM" idle "$dir/rx_idle.txt" "$VDD" 0.2e-9 out) || die "seed $s: no idle figures"
    read -r imax icross <<< "$out"
    mm_deck spacing "$D/spacing.body" "$s" benches/line/taps.inc spice/hesper_dline.sp
    out=$("$MM" spacing "$dir/spacing.txt" "$T_PS" "$VDD" 0.4e-9 1) || die "seed $s: no spacing"
    read -r sperr spk sdel sspread <<< "$out"
    dcal=$(ap_cal "$s") || exit 1
    # the fine sweep, 0.1 ps steps, +-0.6 ps about the centre: the nominal flip for seed 1, then the mean flip of
    # the seeds before (in the schedule's terms, from each seed's own chain offset); when the flip lies outside
    # it, the next 0.8 ps on that side (most flips outside it lie within 0.8 ps of it), up to 5.4 ps from the centre
    hi=$(awk -v k="$K" 'BEGIN { print k + 0.6 }'); lo=$(awk -v k="$K" 'BEGIN { print k - 0.6 }')
    flip=none
    for try in 1 2 3 4 5 6 7; do
        out=$(ap_sweep "$s" "ap_sweep$try" "$dcal" "$hi" "$lo" 0.1) || exit 1
        read -r flip fsched <<< "$out"
        [ "$flip" = none ] || { ksum=$(awk -v a="$ksum" -v b="$fsched" 'BEGIN { print a + b }'); break; }
        # the next sweep starts where this one ended on that side, so the flip cannot fall between the two
        [ "$try" = 1 ] || [ "$fsched" = "$last" ] || die "seed $s: the sweeps disagree on the side of the flip"
        last=$fsched
        if [ "$fsched" = 1 ]; then lo=$hi; hi=$(awk -v h="$hi" 'BEGIN { print h + 0.8 }')
        else hi=$lo; lo=$(awk -v l="$lo" 'BEGIN { print l - 0.8 }'); fi
    done
    [ "$flip" != none ] || die "seed $s: no sampler flip within 5.4 ps of the centre"
    K=$(awk -v a="$ksum" -v n="$s" 'BEGIN { print a / n }')
    echo "$s $off $imax $icross $sperr $spk $sdel $sspread $flip" >> "$D/seeds.txt"
    echo "mismatch: seed $s: rx offset $off mV, idle max $imax V ($icross crossings), spacing error $sperr ps" \
         "(ph$spk -> ph$((spk + 1)), line $sdel ps, $sspread ps from its own mean), sampler flip $flip ps (chain $dcal ps)" >&2
done

# ---- Statistics over the seeds (meas/mismatch.cpp, mode stats: worsts and their seeds, means, sigmas).
"$MM" stats "$D/seeds.txt" "$SEEDS" > "$D/figures.txt" || die "the statistics failed"
cat "$D/figures.txt"

# ---- Chatter at the seed of least offset.
ws=$(awk '$1 == "rx_offset_min_seed" && $2 == "=" { print $3 }' "$D/figures.txt")
[ -n "$ws" ] || die "no seed of least offset among the statistics"
mm_deck chatter "$D/chatter.body" "$ws" benches/line/taps.inc
edges=$("$MM" edges "$D/seed$ws/chatter.txt" "$VDD" ph0 2e-9) || die "no ph0 edges count"
ck_edges=$("$MM" edges "$D/seed$ws/chatter.txt" "$VDD" ck 2e-9) || die "no ck edges count"
echo "rx_chatter_edges = $edges"
echo "rx_chatter_ck_edges = $ck_edges"
echo "rx_chatter_seed = $ws"
echo "lock_coarse = $LC"
echo "lock_fine = $LF"
echo "aperture_nominal_ps = $NOM_FLIP"
