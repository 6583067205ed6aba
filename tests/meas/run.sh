#!/usr/bin/env bash
# Tests of the measurement programs (meas/) on synthetic inputs with known answers; one line a case, then a count.
# usage: tests/meas/run.sh [NAME_PATTERN]   (a bash glob on case names; default every case)
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
BIN=$ROOT/build/meas
WT=$ROOT/build/tests/meas/wave_test
HAND=$ROOT/tests/cases
OUT=$ROOT/build/tests/meas
C=$OUT/cases
PATTERN=${1:-*}
export TMPDIR=/tmp LC_ALL=C

make -s -C "$ROOT" meas "build/tests/meas/wave_test" >&2 || { echo "cannot build the measurement programs"; exit 1; }
rm -rf "$C" && mkdir -p "$C" "$OUT/log"
python3 "$HAND/gen.py" "$C" || { echo "the case generator failed"; exit 1; }

passed=0
failed=0
pass() { passed=$((passed + 1)); printf 'PASS %s\n' "$1"; }
fail() { failed=$((failed + 1)); printf 'FAIL %s: %s\n' "$1" "$2"; }

# t NAME EXPECT CMD...
# EXPECT is "fail" (the command must exit non-zero), "fail:TEXT" (and say TEXT on stderr), "ok" (exit 0), or a
# list of figure checks "name=value~tol" (exit 0 and each figure "name = x" printed with |x - value| <= tol).
t() {
    local name=$1 expect=$2
    shift 2
    [[ $name == $PATTERN ]] || return 0
    local log=$OUT/log/$name rc
    "$@" >"$log.out" 2>"$log.err"
    rc=$?
    case $expect in
    fail | fail:*)
        if ((rc == 0)); then
            fail "$name" "exit 0; a non-zero exit was due"
        elif ((rc > 128)); then
            fail "$name" "killed by signal $((rc - 128))"
        elif [[ $expect == fail:* ]] && ! grep -qF -- "${expect#fail:}" "$log.err"; then
            fail "$name" "exit $rc, but not for '${expect#fail:}': $(tail -n 1 "$log.err")"
        else
            pass "$name"
        fi
        return 0
        ;;
    esac
    if ((rc != 0)); then
        fail "$name" "exit $rc: $(tail -n 1 "$log.err")"
        return 0
    fi
    [[ $expect == ok ]] && { pass "$name"; return 0; }
    local item fig want tol got why=""
    for item in $expect; do
        fig=${item%%=*}
        want=${item#*=}
        tol=${want#*~}
        want=${want%~*}
        got=$(awk -v n="$fig" '$1 == n && $2 == "=" { print $3 }' "$log.out")
        if [[ -z $got ]]; then
            why+="no figure $fig; "
        elif [[ $(wc -w <<<"$got") != 1 ]]; then
            why+="$fig printed more than once; "
        elif ! awk -v g="$got" -v w="$want" -v d="$tol" 'BEGIN { exit !(g - w <= d && w - g <= d) }'; then
            why+="$fig = $got, not $want +- $tol; "
        fi
    done
    if [[ -z $why ]]; then pass "$name"; else fail "$name" "${why%; }"; fi
}

# ---- meas/wave.hpp ----
for c in read_ok read_unknown_name read_nofile read_empty read_header_only read_one_name read_one_point \
    read_nonnumeric read_missing_column read_trailing_letters read_extra_field crossings_rise_fall \
    crossings_on_sample crossings_window next_crossing mean mean_outside figure_not_finite; do
    t "wave_$c" ok "$WT" "$c" "$C"
done
t wave_figure_print "probe_ps=1.25~0 probe_neg=-3.5e-07~0" "$WT" figure_print "$C"

# ---- meas/loop.cpp: loop WAVES VDD T_REF ----
# Lock at 3.05 ns; window from 8 clk_dll cycles (20 ns) after it, 24 cycles long; ivdd = -current drawn.
L=$BIN/loop
LT=3.05   # ns
t loop_pos "lock_error_ps=1.5~0.001 lock_error_signed_ps=1.5~0.001 analog_power_uw=210~0.01 lock_time_ns=$LT~1e-4 shift_periods=2~0" \
    "$L" "$C/loop_pos.txt" 0.7 312.5e-12
t loop_neg "lock_error_ps=2.5~0.001 lock_error_signed_ps=-2.5~0.001 analog_power_uw=315~0.01 shift_periods=2~0" \
    "$L" "$C/loop_neg.txt" 0.7 312.5e-12
# other errors, currents and steps before the window and after its 24 cycles (the run goes on to 50)
t loop_window "lock_error_ps=1~0.001 lock_error_signed_ps=1~0.001 analog_power_uw=210~0.01 shift_periods=2~0" \
    "$L" "$C/loop_window.txt" 0.7 312.5e-12
t loop_vdd_scales_power "analog_power_uw=225~0.01" "$L" "$C/loop_pos.txt" 0.75 312.5e-12
t loop_lock_falls_after_window "lock_error_ps=1.5~0.001" "$L" "$C/loop_late_fall.txt" 0.7 312.5e-12
t loop_never_locks fail:locked "$L" "$C/loop_nolock.txt" 0.7 312.5e-12
t loop_lock_falls_in_window fail:fell "$L" "$C/loop_lock_drop.txt" 0.7 312.5e-12
t loop_no_out_en fail:out_en "$L" "$C/loop_no_out_en.txt" 0.7 312.5e-12
t loop_run_ends_in_window fail:window "$L" "$C/loop_short_run.txt" 0.7 312.5e-12
t loop_one_step fail:"not 2" "$L" "$C/loop_one_step.txt" 0.7 312.5e-12
t loop_three_steps fail:"not 2" "$L" "$C/loop_three_steps.txt" 0.7 312.5e-12
t loop_shortened_period fail:"neither T" "$L" "$C/loop_short_period.txt" 0.7 312.5e-12
t loop_ph0_stops fail "$L" "$C/loop_ph0_gap.txt" 0.7 312.5e-12
t loop_ph8_stops fail:"ph8 edges" "$L" "$C/loop_ph8_gap.txt" 0.7 312.5e-12
t loop_clk_smp_stops fail "$L" "$C/loop_smp_gap.txt" 0.7 312.5e-12
t loop_current_sourced fail:power "$L" "$C/loop_ivdd_sign.txt" 0.7 312.5e-12
t loop_no_file fail "$L" "$C/no_such_file.txt" 0.7 312.5e-12
t loop_empty fail "$L" "$C/loop_empty.txt" 0.7 312.5e-12
t loop_header_only fail "$L" "$C/loop_header.txt" 0.7 312.5e-12
t loop_nonnumeric fail "$L" "$C/loop_nonnum.txt" 0.7 312.5e-12
t loop_missing_column fail "$L" "$C/loop_nocol.txt" 0.7 312.5e-12
t loop_bad_vdd fail "$L" "$C/loop_pos.txt" abc 312.5e-12
t loop_usage fail "$L" "$C/loop_pos.txt" 0.7

echo "$passed passed, $failed failed"
((failed == 0))
