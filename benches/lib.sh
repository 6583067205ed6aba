# Shared by the HESPER benches (sourced, not run). A bench starts in the project's root, with signoff's
# SIGNOFF_* variables set; it writes only inside $SIGNOFF_DIR and reads no other run's results.
set -euo pipefail
ROOT=$(pwd)
export ROOT
: "${SIGNOFF_DIR:?a bench runs under signoff, which sets SIGNOFF_DIR}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
MEAS="$ROOT/build/meas"

die() { echo "bench error: $*" >&2; exit 1; }

# The wire set, `base` (spice/hesper_wires.inc) or `doubled` (spice/hesper_wires_doubled.inc: the line's and the
# selector's wire loads at twice their value). A bench's top-level script gets it as its first argument; sourced
# there without arguments, this file reads it from the script's positional parameters, removes it from them
# (`shift`, so the script's own arguments follow as $1 ..) and exports it as HESPER_WIRES. A script that a bench
# runs (line/sweep.sh, model/fit.sh, a sub-bench's run.sh) has its own arguments: it finds HESPER_WIRES set and
# uses it. A first argument `base` or `doubled` that contradicts an inherited HESPER_WIRES is an error, and so
# is a script that gets neither.
case "${1:-}" in
    base|doubled)
        [ -z "${HESPER_WIRES:-}" ] || [ "$HESPER_WIRES" = "$1" ] \
            || die "wire set '$1' given, but the calling bench runs with '$HESPER_WIRES'"
        HESPER_WIRES=$1; shift ;;
    *)
        case "${HESPER_WIRES:-}" in
            base|doubled) ;;
            "") die "the first argument must be the wire set, base or doubled (got '${1:-}')" ;;
            *) die "HESPER_WIRES is '$HESPER_WIRES': it must be base or doubled" ;;
        esac ;;
esac
export HESPER_WIRES
if [ "$HESPER_WIRES" = base ]; then HESPER_WIRES_INC=$ROOT/spice/hesper_wires.inc
else HESPER_WIRES_INC=$ROOT/spice/hesper_wires_doubled.inc; fi
[ -f "$HESPER_WIRES_INC" ] || die "no wire file $HESPER_WIRES_INC"

# One run folder a worker: ngspice reads .spiceinit from the folder it runs in.
hesper_init() {
    mkdir -p "$SIGNOFF_DIR"
    cat > "$SIGNOFF_DIR/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
    [ -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ] || die "no BSIM-CMG OSDI model under \$PDK_ROOT"
}

# hesper_deck OUT BODY [EXTRA_INCLUDES...]: a deck = title, this corner's header (models, .temp, vdd, rscale,
# cscale), the wire-load parameters of the wire set, the leaf cells as signoff netlists them, any parent blocks,
# then BODY.
hesper_deck() {
    local out=$1 body=$2; shift 2
    {
        echo "* HESPER bench deck $(basename "$out") at corner ${SIGNOFF_CORNER:-?}, wires $HESPER_WIRES"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $HESPER_WIRES_INC"
        echo ".include $SIGNOFF_NETLIST"
        for inc in "$@"; do echo ".include $ROOT/$inc"; done
        cat "$body"
    } > "$out"
}

# hesper_run DECK [stop-ok]: one ngspice, one thread, in the run folder. An ASAP7 run can abort and still exit 0,
# so the log is read for errors (a "Warning: singular matrix" that gmin stepping recovers from is not one), and a
# deck must print the marker 'hesper_done' from its control block at the end. With stop-ok, a transient that
# ends at the deck's own `stop when` breakpoint is not an error: exactly one "condition met" line must precede the
# one "tran simulation interrupted" line.
hesper_run() {
    local deck=$1 log=${1%.sp}.log stop_ok=${2:-}
    local errs="^error|error:|fatal|aborted|timestep too small|no such vector|simulation interrupted|could not find|unknown subckt|unable to find"
    (cd "$SIGNOFF_DIR" && ngspice -b "$deck" > "$log" 2>&1) || die "ngspice exited non-zero on $deck (see $log)"
    local found; found=$(grep -iE "$errs" "$log" || true)
    if [ "$stop_ok" = stop-ok ] && [ "$(grep -c 'condition met: stop' "$log")" = 1 ] \
        && [ "$(grep -ic 'tran simulation interrupted' "$log")" = 1 ]; then
        found=$(printf '%s\n' "$found" | grep -iv '^tran simulation interrupted$' || true)
    fi
    if [ -n "$found" ]; then
        printf '%s\n' "$found" | head -5 >&2
        die "ngspice reported an error in $deck (see $log)"
    fi
    grep -q "hesper_done" "$log" || die "$deck did not reach its end (no hesper_done in $log)"
}

# hesper_counts LOG: a deck's Newton iterations and accepted time points from its log (the deck prints them with
# `rusage totiter traniter tranpoints ...`), as "N iterations, M time points".
hesper_counts() {
    awk '/^Total iterations/ { i = $NF } /^Transient timepoints/ { p = $NF }
         END { print i " iterations, " p " time points" }' "$1"
}

# hesper_tool NAME: a measurement program built by make from meas/NAME.cpp.
hesper_tool() {
    [ -x "$MEAS/$1" ] || die "measurement $1 is not built: run make"
    echo "$MEAS/$1"
}

# code_src C F: the line's code bits c0 c1 c2 f0 f1 f2 f3 as DC sources on nets c0i .. f3i (ideal, on the logic's
# quiet supply).
code_src() {
    local c=$1 f=$2 b
    for b in 0 1 2; do echo "Vc$b c${b}i 0 {$(( (c >> b) & 1 ))*vdd}"; done
    for b in 0 1 2 3; do echo "Vf$b f${b}i 0 {$(( (f >> b) & 1 ))*vdd}"; done
}

# idle_inv NAME IN OUT NFIN_N NFIN_P FLAVOUR L: an idle inverter as a gate load (drawn with its own output, so that
# its gate sees the Miller charge of a real one)
idle_inv() {
    echo "N${1}n $3 $2 0 0 nmos_$6 nfin=$4 l=$7"
    echo "N${1}p $3 $2 vdd vdd pmos_$6 nfin=$5 l=$7"
}

# rx_chatter_circuit C F: the receiver and the input buffer with their real loads, every block on vdd with 10 mV
# p-p of 100 MHz: the reference legs enter at refp_s and refn_s (the caller's sources) through 50 ohm and the pin's
# 2 fF; the receiver drives ck (its wire, the input buffer, the divider's clock); the input buffer, at code (C,F)
# from ideal bits through 1 kohm, drives ph0 with its wire and ph0's loads in hesper_top: a selector input
# (hesper_pleg), cell 1's input and the sampler's clk (idle inverters of their input devices). Needs
# benches/line/taps.inc (hesper_pleg). Nets: ck, ph0.
rx_chatter_circuit() {
    echo "Vdd vdd 0 sin({vdd} 5m 100meg)"
    code_src "$1" "$2"
    local n
    for n in c0 c1 c2 f0 f1 f2 f3; do echo "R$n ${n}i $n 1k"; done
    cat <<'DECK'
Rsp refp_s refp {50*rscale}
Rsn refn_s refn {50*rscale}
Cpp refp 0 {2f*cscale}
Cpn refn 0 {2f*cscale}
* the receiver's hold released (rel on vdd): no line here to release it
XRX refp refn vdd vdd ck vdd 0 hesper_rx
Cwck ck 0 {wline*cscale}
XIB ck ph0 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
Cwp0 ph0 0 {wline*cscale}
Cwl1 l1 0 {wline*cscale}
XPL ph0 vdd 0 hesper_pleg
XDIV ck vdd dll vdd 0 hesper_div8
Cwdl dll 0 {wire*cscale}
DECK
    # cell 1's first inverter (hesper_dcell's input devices) and the sampler's clk input
    idle_inv Lc ph0 l1 15 10 slvt 21n
    idle_inv Ls ph0 l1 10 6 lvt 21n
}

# line_lock_code TARGET_PS PREFIX: the code whose nominal line delay (benches/line/sweep.sh: ph0 to ph8, rising,
# ideal code sources) lies nearest TARGET_PS; sets LC, LF and LD (its delay, ps). A grid of fine 0 in every band and
# (7,15); the delay taken as linear in n = 12 c + f within the span that holds the target for a first guess; then
# the five codes about it, until the code nearest the target has a measured code on either side: 14 codes where the
# first guess holds. Tables in PREFIX_grid.txt and PREFIX_tryK.txt. The index takes fine codes 0 to 11 of bands 0
# to 6 (all 16 of band 7): a coarse unit is 12.7 to 13 fine LSBs (line bench), so (c+1, 0) lies about 1.8 LSBs
# above (c, 11), and the code found lies within about 0.9 LSB of the target where (c, 12) would be within 0.5.
line_lock_code() {
    local target=$1 out="$SIGNOFF_DIR/$2" n try lo hi k
    code_of() { awk -v n="$1" 'BEGIN { c = int(n / 12); if (c > 7) c = 7; printf "%d:%d\n", c, n - 12 * c }'; }
    bash benches/line/sweep.sh 0:0 1:0 2:0 3:0 4:0 5:0 6:0 7:0 7:15 > "${out}_grid.txt" || die "the nominal line sweep failed"
    n=$(awk -v t="$target" '/^[0-9]/ { k++; x[k] = 12 * $1 + $2; y[k] = $3 }
        END { if (k != 9) exit 1; n = (t < y[1]) ? 0 : 99
              for (i = 1; i < k; i++) if (y[i] <= t && t < y[i + 1]) n = int(x[i] + (x[i + 1] - x[i]) * (t - y[i]) / (y[i + 1] - y[i]) + 0.5)
              print n }' "${out}_grid.txt") || die "no line delays on the code grid"
    LD=""
    for try in 1 2 3; do
        lo=$(( n > 2 ? n - 2 : 0 )); hi=$(( n < 97 ? n + 2 : 99 ))
        bash benches/line/sweep.sh $(for k in $(seq "$lo" "$hi"); do code_of "$k"; done) > "${out}_try$try.txt" \
            || die "the nominal line sweep failed"
        read -r n LC LF LD < <(awk -v t="$target" -v lo="$lo" '/^[0-9]/ { e = $3 - t; e = e < 0 ? -e : e
            if (k == 0 || e < b) { b = e; r = (lo + k) " " $1 " " $2 " " $3 }; k++ } END { if (k) print r }' "${out}_try$try.txt")
        [ -n "${LD:-}" ] || die "no lock code from the nominal sweep"
        { [ "$n" -gt "$lo" ] || [ "$n" = 0 ]; } && { [ "$n" -lt "$hi" ] || [ "$n" = 99 ]; } && return 0
        LD=""
    done
    die "the code nearest $target ps stays at the end of the swept codes"
}

# held_line_path C F: the clock path's front with the line's code held, for decks that stop or cut the reference
# (the stophigh and cut benches): the reference's legs (the caller's sources on refp_s and refn_s) through 50 Ohm
# and the pin's 2 fF, the receiver (its minimum high phase released by ph2, as in hesper_top) driving ck with its
# wire and the divider's clock, the code bits of (C,F) held (0, or vdd once the supply is up) through 1 kOhm on the
# code lines' wires, the input buffer and hesper_dline, ph0 with its wire and the sampler's clk (its input devices
# as an idle inverter), ph8 with the sampler's d (an n MOS capacitor of its 12 fins, as hesper_dline's dummy of it
# on the other taps). Nodes on vss; nets ck, dll, ph0 .. ph8. Needs spice/hesper_dline.sp.
held_line_path() {
    local c=$1 f=$2 b n
    cat <<'DECK'
Rsp refp_s refp {50*rscale}
Rsn refn_s refn {50*rscale}
Cpp refp vss {2f*cscale}
Cpn refn vss {2f*cscale}
XRX refp refn vdd ph2 ck vdd vss hesper_rx
Cwck ck vss {wline*cscale}
XDIV ck vdd dll vdd vss hesper_div8
Cwdl dll vss {wire*cscale}
DECK
    for b in 0 1 2; do echo "Vc$b c${b}i 0 $( (( (c >> b) & 1 )) && echo 'pwl(0 0 200p {vdd})' || echo 0)"; done
    for b in 0 1 2 3; do echo "Vf$b f${b}i 0 $( (( (f >> b) & 1 )) && echo 'pwl(0 0 200p {vdd})' || echo 0)"; done
    for n in c0 c1 c2 f0 f1 f2 f3; do echo "R$n ${n}i $n 1k"; echo "Cw$n $n vss {9*wline*cscale}"; done
    cat <<'DECK'
XIB ck ph0 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
Xline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dline
Cwph0 ph0 vss {wline*cscale}
* the sampler's clk on ph0 (its input devices, drawn as an inverter with its own output, as benches/lib.sh has it)
* and its d on ph8 (an n MOS capacitor of its 12 fins, as hesper_dline's dummy of it on the other taps)
DECK
    idle_inv Ls ph0 l1 10 6 lvt 21n
    cat <<'DECK'
Cwl1 l1 vss {wline*cscale}
Nsd8 vss ph8 vss vss nmos_lvt nfin=12 l=21n
DECK
}
