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

# A program that does not build fails its own cases (below); the others still run.
make -s -k -C "$ROOT" meas "build/tests/meas/wave_test" >&2 || echo "make meas failed: the cases of what did not build fail" >&2
rm -rf "$C" && mkdir -p "$C" "$OUT/log"
python3 "$HAND/gen.py" "$C" || { echo "the case generator failed"; exit 1; }

# Known faults of the programs (tests/meas/listed_misses.txt): a listed case that fails is a MISS, counted apart.
declare -A LISTED=()
while read -r k why; do
    [[ -z $k || $k == \#* ]] || LISTED[$k]=$why
done < "$ROOT/tests/meas/listed_misses.txt"

passed=0
failed=0
missed=0
pass() {
    passed=$((passed + 1))
    if [[ -n ${LISTED[$1]:-} ]]; then printf 'LISTED-PASS %s (remove it from the listed misses)\n' "$1"
    else printf 'PASS %s\n' "$1"; fi
}
fail() {
    if [[ -n ${LISTED[$1]:-} ]]; then
        missed=$((missed + 1))
        printf 'MISS %s: %s (listed: %s)\n' "$1" "$2" "${LISTED[$1]}"
    else
        failed=$((failed + 1))
        printf 'FAIL %s: %s\n' "$1" "$2"
    fi
}

# t NAME EXPECT CMD...
# EXPECT is "fail" (the command must exit non-zero), "fail:TEXT" (and say TEXT on stderr), "ok" (exit 0), a
# list of figure checks "name=value~tol" (exit 0 and each figure "name = x" printed with |x - value| <= tol), or
# "cols:value~tol ..." (exit 0 and the first output line holds exactly these numbers, in order).
t() {
    local name=$1 expect=$2
    shift 2
    [[ $name == $PATTERN ]] || return 0
    local log=$OUT/log/$name rc
    if [[ $1 == */* && ! -x $1 ]]; then
        fail "$name" "no program $1"
        return 0
    fi
    ("$@" >"$log.out" 2>"$log.err"; exit $?) 2>>"$log.err"   # a crash's notice goes to the case's log too
    rc=$?
    case $expect in
    fail | fail:*)
        if ((rc == 0)); then
            fail "$name" "exit 0; a non-zero exit was due"
        elif ((rc > 125)); then
            fail "$name" "exit $rc (not run, or killed by a signal)"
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
    if [[ $expect == cols:* ]]; then
        local why
        why=$(awk -v want="${expect#cols:}" 'NR == 1 {
                n = split(want, w, " ")
                if (NF != n) { printf "%d numbers, not %d: %s", NF, n, $0; exit }
                for (i = 1; i <= n; i++) {
                    split(w[i], p, "~")
                    if (!($i ~ /^[-+0-9.eE]+$/) || $i - p[1] > p[2] || p[1] - $i > p[2]) {
                        printf "number %d is %s, not %s +- %s", i, $i, p[1], p[2]; exit
                    }
                }
                ok = 1
            }
            END { if (!ok && NR == 0) printf "no output" }' "$log.out")
        if [[ -z $why ]]; then pass "$name"; else fail "$name" "$why"; fi
        return 0
    fi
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
    read_nonnumeric read_missing_column read_trailing_letters read_extra_field read_time_backwards crossings_rise_fall \
    crossings_on_sample crossings_window next_crossing mean mean_outside figure_not_finite; do
    t "wave_$c" ok "$WT" "$c" "$C"
done
t wave_figure_print "probe_ps=1.25~0 probe_neg=-3.5e-07~0" "$WT" figure_print "$C"

# ---- meas/loop.cpp: loop WAVES VDD T_REF ----
# Lock at 3.05 ns; window from 8 clk_dll cycles (20 ns) after it, 48 cycles long; ivdd = -current drawn.
L=$BIN/loop
LT=3.05   # ns
t loop_pos "lock_error_ps=1.5~0.001 lock_error_signed_ps=1.5~0.001 analog_power_uw=210~0.01 lock_time_ns=$LT~1e-4" \
    "$L" "$C/loop_pos.txt" 0.7 312.5e-12
t loop_neg "lock_error_ps=2.5~0.001 lock_error_signed_ps=-2.5~0.001 analog_power_uw=315~0.01" \
    "$L" "$C/loop_neg.txt" 0.7 312.5e-12
# other errors, currents and steps before the window and after its 24 cycles (the run goes on to 50)
t loop_window "lock_error_ps=1~0.001 lock_error_signed_ps=1~0.001 analog_power_uw=210~0.01" \
    "$L" "$C/loop_window.txt" 0.7 312.5e-12
t loop_vdd_scales_power "analog_power_uw=225~0.01" "$L" "$C/loop_pos.txt" 0.75 312.5e-12
t loop_window_halves "lock_error_ps=2~0.001 lock_error_signed_ps=2~0.001" "$L" "$C/loop_window_halves.txt" 0.7 312.5e-12
t loop_lock_falls_after_window "lock_error_ps=1.5~0.001" "$L" "$C/loop_late_fall.txt" 0.7 312.5e-12
t loop_never_locks fail:locked "$L" "$C/loop_nolock.txt" 0.7 312.5e-12
t loop_lock_falls_in_window fail:fell "$L" "$C/loop_lock_drop.txt" 0.7 312.5e-12
t loop_no_out_en fail:out_en "$L" "$C/loop_no_out_en.txt" 0.7 312.5e-12
t loop_run_ends_in_window fail:window "$L" "$C/loop_short_run.txt" 0.7 312.5e-12
t loop_one_step fail:"1 clk_smp periods in the window are not T" "$L" "$C/loop_one_step.txt" 0.7 312.5e-12
t loop_three_steps fail:"3 clk_smp periods in the window are not T" "$L" "$C/loop_three_steps.txt" 0.7 312.5e-12
t loop_shortened_period fail:"1 clk_smp periods in the window are not T" "$L" "$C/loop_short_period.txt" 0.7 312.5e-12
t loop_ph0_stops fail "$L" "$C/loop_ph0_gap.txt" 0.7 312.5e-12
t loop_ph8_stops fail:"ph8 edges" "$L" "$C/loop_ph8_gap.txt" 0.7 312.5e-12
t loop_ph7_stops fail:"ph7 edges" "$L" "$C/loop_ph7_gap.txt" 0.7 312.5e-12
t loop_dither_sine "dither_tie_pp_ps=3~0.01 dither_tone_mhz=150~0.5 dither_tone_ps=1.5~0.02 dither_spur_dbc=-42.45~0.1" \
    "$L" "$C/loop_dither_sine.txt" 0.7 312.5e-12
t loop_dither_square "dither_tie_pp_ps=2~0.001 dither_tone_mhz=166.7~0.5 dither_tone_ps=1.273~0.03" \
    "$L" "$C/loop_dither_square.txt" 0.7 312.5e-12
t loop_clk_smp_stops fail "$L" "$C/loop_smp_gap.txt" 0.7 312.5e-12
t loop_current_sourced fail:power "$L" "$C/loop_ivdd_sign.txt" 0.7 312.5e-12
t loop_no_file fail "$L" "$C/no_such_file.txt" 0.7 312.5e-12
t loop_empty fail "$L" "$C/loop_empty.txt" 0.7 312.5e-12
t loop_header_only fail "$L" "$C/loop_header.txt" 0.7 312.5e-12
t loop_nonnumeric fail "$L" "$C/loop_nonnum.txt" 0.7 312.5e-12
t loop_missing_column fail "$L" "$C/loop_nocol.txt" 0.7 312.5e-12
t loop_bad_vdd fail "$L" "$C/loop_pos.txt" abc 312.5e-12
t loop_usage fail "$L" "$C/loop_pos.txt" 0.7

# ---- meas/sampler.cpp: sampler cal TRAN T0 VDD | sampler sweep TRAN SKEWS T0 VDD NRES ----
# cal: ph0 30 ps after T0 + k T, ph0d 5 ps after it, ph8 300..303 ps after ph0d in cycles 4..7 (320 elsewhere):
# "D L" = 306.5 301.5. sweep: ph8 0.7 ps later at the pins than the schedule says; early = (pin skew < 0.3 ps)
# (-0.6 ps for _neg), 20 ps after the clock, the resolve cycles 25/38/30/27 ps (38 first in _worst_first); idd
# 20 uA over the sweep (30 in _worst_first), 40 outside: "flip flip_sched resolve power".
S=$BIN/sampler
t sampler_cal "cols:306.5~1e-3 301.5~1e-3" "$S" cal "$C/smp_cal.txt" 1e-9 0.7
t sampler_coarse "cols:0.45~1e-3 -0.25~1e-3 0~1e-3 14~1e-3" "$S" sweep "$C/smp_coarse.txt" "$C/smp_coarse.skw" 1e-9 0.7 0
t sampler_fine "cols:0.3~1e-3 -0.4~1e-3 38~1e-3 14~1e-3" "$S" sweep "$C/smp_fine.txt" "$C/smp_fine.skw" 1e-9 0.7 4
t sampler_fine_worst_first "cols:0.3~1e-3 -0.4~1e-3 38~1e-3 21~1e-3" "$S" sweep "$C/smp_fine_worst_first.txt" "$C/smp_fine_worst_first.skw" 1e-9 0.7 4
t sampler_negative_flip "cols:-0.55~1e-3 -1.25~1e-3 0~1e-3 14~1e-3" "$S" sweep "$C/smp_coarse_neg.txt" "$C/smp_coarse_neg.skw" 1e-9 0.7 0
t sampler_reversed_decision fail:"early side" "$S" sweep "$C/smp_reversed.txt" "$C/smp_reversed.skw" 1e-9 0.7 0
t sampler_two_flips fail "$S" sweep "$C/smp_two_flips.txt" "$C/smp_two_flips.skw" 1e-9 0.7 0
t sampler_unresolved fail:"not resolved" "$S" sweep "$C/smp_unresolved.txt" "$C/smp_unresolved.skw" 1e-9 0.7 0
t sampler_no_ph8_edge fail:"ph8 edge" "$S" sweep "$C/smp_lost_ph8.txt" "$C/smp_lost_ph8.skw" 1e-9 0.7 0
t sampler_resolve_stuck fail:"did not change" "$S" sweep "$C/smp_stuck.txt" "$C/smp_stuck.skw" 1e-9 0.7 4
t sampler_short_schedule fail:"too short" "$S" sweep "$C/smp_short_sched.txt" "$C/smp_short_sched.skw" 1e-9 0.7 0
t sampler_too_many_resolve fail:"too short" "$S" sweep "$C/smp_coarse.txt" "$C/smp_coarse.skw" 1e-9 0.7 20
t sampler_schedule_nonnumeric fail "$S" sweep "$C/smp_coarse.txt" "$C/smp_coarse_garbled.skw" 1e-9 0.7 0
t sampler_no_schedule fail "$S" sweep "$C/smp_coarse.txt" "$C/no_such_file.txt" 1e-9 0.7 0
t sampler_no_file fail "$S" sweep "$C/no_such_file.txt" "$C/smp_coarse.skw" 1e-9 0.7 0
t sampler_cal_no_file fail "$S" cal "$C/no_such_file.txt" 1e-9 0.7
t sampler_empty fail "$S" sweep "$C/smp_empty.txt" "$C/smp_coarse.skw" 1e-9 0.7 0
t sampler_header_only fail "$S" sweep "$C/smp_header.txt" "$C/smp_coarse.skw" 1e-9 0.7 0
t sampler_cal_header_only fail "$S" cal "$C/smp_header.txt" 1e-9 0.7
t sampler_nonnumeric fail "$S" sweep "$C/smp_nonnum.txt" "$C/smp_coarse.skw" 1e-9 0.7 0
t sampler_missing_column fail "$S" sweep "$C/smp_nocol.txt" "$C/smp_coarse.skw" 1e-9 0.7 0
t sampler_bad_vdd fail "$S" sweep "$C/smp_coarse.txt" "$C/smp_coarse.skw" 1e-9 abc 0
t sampler_bad_mode fail "$S" scan "$C/smp_coarse.txt" 1e-9 0.7
t sampler_usage fail "$S" sweep "$C/smp_coarse.txt" "$C/smp_coarse.skw" 1e-9 0.7

# ---- meas/rx.cpp: rx TRAN DC VDD ----
# rx_a: out rises 20 ps and falls 25 ps after the reference (20-80% in 12 and 18 ps), idd 40 uA on, 1 uA off,
# DC crossing at +45 mV; rx_b: 30/22 ps, 21/9 ps, 60/2 uA, -30 mV, 20 mV idle bump, 10 mV with en low.
R=$BIN/rx
t rx_a "duty_err_pct=1.6~1e-4 duty_pct=51.6~1e-4 delay_ps=20~1e-3 delay_fall_ps=25~1e-3 rise_ps=12~1e-3 fall_ps=18~1e-3 power_uw=28~1e-3 idle_out_v=0~1e-9 idle_edges=0~0 resume_ok=1~0 off_out_v=0~1e-9 off_power_uw=0.7~1e-4 offset_mv=45~1e-3" \
    "$R" "$C/rx_a.txt" "$C/rx_a_dc.txt" 0.7
t rx_b "duty_err_pct=2.56~1e-4 duty_pct=47.44~1e-4 delay_ps=30~1e-3 delay_fall_ps=22~1e-3 rise_ps=21~1e-3 fall_ps=9~1e-3 power_uw=42~1e-3 idle_out_v=0.02~1e-9 idle_edges=0~0 resume_ok=1~0 off_out_v=0.01~1e-9 off_power_uw=1.4~1e-4 offset_mv=-30~1e-3" \
    "$R" "$C/rx_b.txt" "$C/rx_b_dc.txt" 0.7
# another input wave read as a slew run (rx_a again, by name): its duty as the main run reads it
t rx_slew_run "duty_a2_pct=51.6~1e-4 duty_err_a2_pct=1.6~1e-4" "$R" "$C/rx_a.txt" "$C/rx_a_dc.txt" 0.7 "a2=$C/rx_a.txt"
t rx_slew_run_unnamed fail:"NAME=RUN" "$R" "$C/rx_a.txt" "$C/rx_a_dc.txt" 0.7 "$C/rx_a.txt"
t rx_slew_run_short fail:"reference edges" "$R" "$C/rx_a.txt" "$C/rx_a_dc.txt" 0.7 "s=$C/rx_short_ref.txt"
t rx_pulse_while_lost "idle_out_v=0.7~1e-9 idle_edges=2~0 resume_ok=1~0" "$R" "$C/rx_lost_edge.txt" "$C/rx_lost_edge_dc.txt" 0.7
t rx_late_resume "resume_ok=0~0" "$R" "$C/rx_late_resume.txt" "$C/rx_late_resume_dc.txt" 0.7
t rx_inverted_output fail "$R" "$C/rx_inverted.txt" "$C/rx_inverted_dc.txt" 0.7
t rx_dc_two_crossings fail:"exactly once" "$R" "$C/rx_dc_twice.txt" "$C/rx_dc_twice_dc.txt" 0.7
t rx_nine_reference_cycles fail:"reference edges" "$R" "$C/rx_short_ref.txt" "$C/rx_short_ref_dc.txt" 0.7
t rx_no_dc fail "$R" "$C/rx_a.txt" "$C/no_such_file.txt" 0.7
t rx_no_file fail "$R" "$C/no_such_file.txt" "$C/rx_a_dc.txt" 0.7
t rx_empty fail "$R" "$C/rx_empty.txt" "$C/rx_a_dc.txt" 0.7
t rx_header_only fail "$R" "$C/rx_header.txt" "$C/rx_a_dc.txt" 0.7
t rx_nonnumeric fail "$R" "$C/rx_nonnum.txt" "$C/rx_a_dc.txt" 0.7
t rx_missing_column fail "$R" "$C/rx_nocol.txt" "$C/rx_a_dc.txt" 0.7
t rx_dc_header_only fail "$R" "$C/rx_a.txt" "$C/rx_header.txt" 0.7
t rx_usage fail "$R" "$C/rx_a.txt" "$C/rx_a_dc.txt"

# ---- meas/div8.cpp: div8 TRAN SCHED VDD ----
# out toggles 30 ps after every 4th ph0 rise; four 2 ns stops (low, high, low, high); idd 20 uA.
D8=$BIN/div8
t div8_ok "ratio_ok=1~0 out_period_ps=2500~1e-3 stop_glitches=0~0 stop_droop_v=0~1e-9 resume_ok=1~0 edges_counted=36~0 reset_ok=1~0 power_uw=14~1e-3" \
    "$D8" "$C/div8_ok.txt" "$C/div8_ok_sched.txt" 0.7
t div8_divides_by_6 "ratio_ok=0~0 out_period_ps=1875~1e-3 resume_ok=0~0" "$D8" "$C/div8_ratio6.txt" "$C/div8_ratio6_sched.txt" 0.7
t div8_glitch_in_stop "stop_glitches=2~0 stop_droop_v=0.7~1e-9" "$D8" "$C/div8_glitch.txt" "$C/div8_glitch_sched.txt" 0.7
t div8_droop_worst_last "stop_droop_v=0.12~1e-9 stop_glitches=0~0 ratio_ok=1~0" "$D8" "$C/div8_droop_a.txt" "$C/div8_droop_a_sched.txt" 0.7
t div8_droop_worst_first "stop_droop_v=0.12~1e-9 stop_glitches=0~0" "$D8" "$C/div8_droop_b.txt" "$C/div8_droop_b_sched.txt" 0.7
t div8_reset_low "reset_ok=0~0" "$D8" "$C/div8_reset_low.txt" "$C/div8_reset_low_sched.txt" 0.7
t div8_three_stops fail:"schedule" "$D8" "$C/div8_ok.txt" "$HAND/div8_three_stops.txt" 0.7
t div8_no_schedule fail "$D8" "$C/div8_ok.txt" "$C/no_such_file.txt" 0.7
t div8_no_file fail "$D8" "$C/no_such_file.txt" "$C/div8_ok_sched.txt" 0.7
t div8_empty fail "$D8" "$C/div8_empty.txt" "$C/div8_ok_sched.txt" 0.7
t div8_header_only fail "$D8" "$C/div8_header.txt" "$C/div8_ok_sched.txt" 0.7
t div8_nonnumeric fail "$D8" "$C/div8_nonnum.txt" "$C/div8_ok_sched.txt" 0.7
t div8_missing_column fail "$D8" "$C/div8_nocol.txt" "$C/div8_ok_sched.txt" 0.7
t div8_usage fail "$D8" "$C/div8_ok.txt" "$C/div8_ok_sched.txt"

# ---- meas/line.cpp: line WAVES CODES T_PS HOLD TD_PS VDD TABLE [--figures] ----
# delay(c, f) = 200 + 25 c + 2 f ps, taps evenly spaced; code k held from 4 k T, measured edge 0.1 ns after.
LN=$BIN/line
# line_row TABLE C F RISE FALL TAP3: the table's row for code (C, F) holds these (ps, to 1e-3)
line_row() {
    awk -v c="$2" -v f="$3" -v r="$4" -v fl="$5" -v t3="$6" '
        function off(a, b) { return a - b > 1e-3 || b - a > 1e-3 }
        $1 == c && $2 == f { n++; if (off($3, r) || off($4, fl) || off($7, t3)) bad = 1 }
        END { exit !(n == 1 && !bad) }' "$1" || { echo "table row ($2, $3) is not $4 $5 ... $6" >&2; return 1; }
}
line_table() {
    "$LN" "$C/line_uneven.txt" "$C/line_uneven_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_uneven.table" &&
        line_row "$OUT/log/line_uneven.table" 0 0 200 200 75 &&
        line_row "$OUT/log/line_uneven.table" 2 3 256 257 96 &&
        line_row "$OUT/log/line_uneven.table" 4 6 312 312 118 &&
        line_row "$OUT/log/line_uneven.table" 7 15 405 405 151.875 &&
        [[ $(grep -vc '^#' "$OUT/log/line_uneven.table") == 128 ]]
}
t line_table ok line_table
t line_ok "delay_min_ps=200~1e-3 delay_max_ps=405~1e-3 overlap_min_pct=16.6667~1e-3 lsb_max_ps=2~1e-3 lsb_mean_ps=2~1e-3 coarse_ratio_min=12.5~1e-3 coarse_ratio_max=12.5~1e-3 monotonic=1~0 lock_coarse=4~0 lock_fine=6~0 lock_delay_ps=312~1e-3 spacing_max_err_ps=0.0625~1e-3 duty_shift_max_pct=0~1e-6" \
    "$LN" "$C/line_ok.txt" "$C/line_ok_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_ok.table" --figures
# fall delay +1 ps at (2, 3) and -2 ps at (6, 9); ph3 1 ps late at the lock code
t line_uneven "duty_shift_max_pct=0.64~1e-4 spacing_max_err_ps=1.0625~1e-3 monotonic=1~0 lock_coarse=4~0 lock_fine=6~0" \
    "$LN" "$C/line_uneven.txt" "$C/line_uneven_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_uneven2.table" --figures
# band 3 has a zero fine step (f 7 -> 8) and 2 ps less at its top; band 5 a 5 ps step (f 10 -> 11)
t line_bumpy "monotonic=0~0 lsb_max_ps=5~1e-3 overlap_min_pct=10.7143~1e-3 coarse_ratio_min=11.3636~1e-3 coarse_ratio_max=13.3929~1e-3 lsb_mean_ps=2~1e-3" \
    "$LN" "$C/line_bumpy.txt" "$C/line_bumpy_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_bumpy.table" --figures
t line_bumpy_reversed "monotonic=0~0 lsb_max_ps=5~1e-3 overlap_min_pct=10.7143~1e-3 coarse_ratio_min=11.3636~1e-3 coarse_ratio_max=13.3929~1e-3 duty_shift_max_pct=0.64~1e-4" \
    "$LN" "$C/line_bumpy_rev.txt" "$C/line_bumpy_rev_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_bumpy_rev.table" --figures
t line_three_codes ok "$LN" "$C/line_short.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_short.table"
# holds of 2, 2, 3 and 4 periods in the code list (HOLD 3 is not used): the delays and each code's landing, its
# change (S_k T + 50 ps - T/4) to its fall at ph8
line_holds() {
    "$LN" "$C/line_holds.txt" "$C/line_holds_codes.txt" 312.5 3 50 0.7 "$OUT/log/line_holds.table" --landing \
        > "$OUT/log/line_holds.landing" &&
        line_row "$OUT/log/line_holds.table" 3 5 285 285 106.875 &&
        line_row "$OUT/log/line_holds.table" 7 15 405 405 151.875 &&
        line_row "$OUT/log/line_holds.table" 1 2 229 229 85.875 &&
        awk 'BEGIN { split("484.375 513.375 569.375 689.375", w, " ") }
             { n++; if (NF != 3 || $3 - w[n] > 1e-3 || w[n] - $3 > 1e-3) bad = 1 }
             END { exit !(n == 4 && !bad) }' "$OUT/log/line_holds.landing"
}
t line_holds ok line_holds
t line_code_hold_one fail:"under 2" "$LN" "$C/line_short.txt" "$HAND/line_codes_hold1.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_ph0_glitch fail:"glitch" "$LN" "$C/line_glitch.txt" "$C/line_glitch_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_gl.table"
t line_hold_too_short fail:"in flight" "$LN" "$C/line_holds_short.txt" "$C/line_holds_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_hs.table"
t line_figures_need_every_code fail:"not measured" "$LN" "$C/line_missing_code.txt" "$C/line_missing_code_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_mc.table" --figures
t line_edge_in_flight fail:"in flight" "$LN" "$C/line_in_flight.txt" "$C/line_in_flight_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_if.table"
t line_no_ph8_edge fail:"ph8 rise" "$LN" "$C/line_no_edge.txt" "$C/line_no_edge_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_ne.table"
t line_no_codes fail "$LN" "$C/line_short.txt" "$C/no_such_file.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_codes_nonnumeric fail "$LN" "$C/line_short.txt" "$HAND/line_codes_garbled.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_empty_codes fail "$LN" "$C/line_short.txt" "$C/line_empty.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_no_file fail "$LN" "$C/no_such_file.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_empty fail "$LN" "$C/line_empty.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_header_only fail "$LN" "$C/line_header.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_nonnumeric fail "$LN" "$C/line_nonnum.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_missing_column fail "$LN" "$C/line_nocol.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$OUT/log/line_x.table"
t line_bad_period fail "$LN" "$C/line_short.txt" "$C/line_short_codes.txt" abc 4 50 0.7 "$OUT/log/line_x.table"
t line_bad_hold fail "$LN" "$C/line_short.txt" "$C/line_short_codes.txt" 312.5 1 50 0.7 "$OUT/log/line_x.table"
t line_unwritable_table fail "$LN" "$C/line_short.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7 "$C/no_such_dir/x.table"
t line_usage fail "$LN" "$C/line_short.txt" "$C/line_short_codes.txt" 312.5 4 50 0.7

# ---- meas/select.cpp: select VDD WAVES_1 T_1_PS [WAVES_2 T_2_PS ...] ----
# sel_a (3.2 GHz): pa 15 ps after ph k (16.2 ps in state 3), high 48% of T, pb 16 ps after ph k+1, halves 5 ps
# before pa; at each step q 20 ps and qb 22 ps after pb's fall, s[k+1] up at 45 ps, s[k] down at 55 ps; 20 uW.
# sel_b (3.33 GHz): pb 17 ps, qb 26 ps, selects 44 / 50 ps, pa high T/2, 30 uW. Worst of both, in either order.
SE=$BIN/select
SEL_AB="spacing_err_ps=2~1e-3 switch_delay_ps=31~1e-3 phase_spread_ps=1.2~1e-3 ring_settle_ps=55~1e-3 mbb_overlap_ps=6~1e-3 min_pulse_ps=150~1e-3 min_period_ps=300~1e-3 period_short_ps=0~1e-3 step_err_ps=1.2~1e-3 steps_ok=1~0"
t select_a "spacing_err_ps=1~1e-3 switch_delay_ps=27~1e-3 phase_spread_ps=1.2~1e-3 ring_settle_ps=55~1e-3 mbb_overlap_ps=10~1e-3 min_pulse_ps=150~1e-3 min_period_ps=312.5~1e-3 period_short_ps=0~1e-3 step_err_ps=1.2~1e-3 steps_ok=1~0 power_uw=20~1e-3" \
    "$SE" 0.7 "$C/sel_a.txt" 312.5
t select_a_then_b "$SEL_AB power_uw=20~1e-3" "$SE" 0.7 "$C/sel_a.txt" 312.5 "$C/sel_b.txt" 300
t select_b_then_a "$SEL_AB power_uw=30~1e-3" "$SE" 0.7 "$C/sel_b.txt" 300 "$C/sel_a.txt" 312.5
t select_pb_two_ahead "spacing_err_ps=40.0625~1e-3 steps_ok=0~0" "$SE" 0.7 "$C/sel_two_ahead.txt" 312.5
t select_run_ends_in_pa_high "spacing_err_ps=1~1e-3 min_pulse_ps=150~1e-3 steps_ok=1~0" "$SE" 0.7 "$C/sel_ends_high.txt" 312.5
t select_missed_step fail:"7 edges" "$SE" 0.7 "$C/sel_missed_step.txt" 312.5
t select_not_state0 fail:"state 0" "$SE" 0.7 "$C/sel_not_state0.txt" 312.5
# --lost NAME WAVES T T_OPEN: every select high until 0.3 ns (the last such sample 0 to 5 ps before), pa high T/2
t select_lost "steps_ok=1~0 lost_onehot_ps=297.5~2.5 lost_min_pulse_ps=156.25~1e-3 lost_restored=1~0" \
    "$SE" 0.7 "$C/sel_a.txt" 312.5 --lost a "$C/sel_lost.txt" 312.5 500
t select_lost_stuck "lost_restored=0~0" "$SE" 0.7 "$C/sel_a.txt" 312.5 --lost a "$C/sel_lost_stuck.txt" 312.5 500
t select_lost_two_states "lost_restored=0~0" "$SE" 0.7 "$C/sel_a.txt" 312.5 --lost a "$C/sel_lost_two.txt" 312.5 500
t select_lost_no_reset_run fail:"no reset run" "$SE" 0.7 "$C/sel_a.txt" 312.5 --lost a "$C/sel_lost.txt" 300 500
t select_no_file fail "$SE" 0.7 "$C/no_such_file.txt" 312.5
t select_empty fail "$SE" 0.7 "$C/sel_empty.txt" 312.5
t select_header_only fail "$SE" 0.7 "$C/sel_header.txt" 312.5
t select_nonnumeric fail "$SE" 0.7 "$C/sel_nonnum.txt" 312.5
t select_missing_column fail "$SE" 0.7 "$C/sel_nocol.txt" 300
t select_bad_period fail "$SE" 0.7 "$C/sel_a.txt" abc
t select_usage fail "$SE" 0.7 "$C/sel_a.txt" 312.5 "$C/sel_b.txt"

# ---- meas/ogate.cpp: ogate WAVES VDD T TA TB TS TCLR_ON TRESTART TCLR_OFF TEND ----
# The ogate bench's timeline (gen.py writes its times); og_ok: out rises 20 ps after in and falls 18 ps after it,
# e2 falls 30 ps after a clr with the input stopped, i(vgt) = -30 uA; og_b: 15 / 24 ps, 12 ps, -50 uA.
OG=$BIN/ogate
read -r OTA OTB OTS OTC1 OTR OTC2 OTEND < "$C/ogate_args.txt"
og() { local n=$1 e=$2 f=$3; t "$n" "$e" "$OG" "$f" 0.7 312.5e-12 "$OTA" "$OTB" "$OTS" "$OTC1" "$OTR" "$OTC2" "$OTEND"; }
og ogate_ok "min_pulse_ps=154.25~1e-3 in_high_ps=156.25~1e-3 gate_errors=0~0 clr_in_high_ok=1~0 clr_in_high_fall_ps=18~1e-3 clr_ok=1~0 clr_delay_ps=30~1e-3 delay_ps=19~1e-3 duty_err_pct=0.64~1e-4 power_uw=21~1e-3" "$C/og_ok.txt"
og ogate_b "min_pulse_ps=165.25~1e-3 clr_in_high_fall_ps=24~1e-3 clr_delay_ps=12~1e-3 delay_ps=19.5~1e-3 duty_err_pct=2.88~1e-4 power_uw=35~1e-3 clr_ok=1~0 clr_in_high_ok=1~0" "$C/og_b.txt"
og ogate_runt "min_pulse_ps=40~1e-3 gate_errors=0~0" "$C/og_runt.txt"
og ogate_gate_errors "gate_errors=2~0 min_pulse_ps=154.25~1e-3" "$C/og_wrong.txt"
og ogate_clr_cuts_pulse_in_flight "clr_in_high_ok=0~0 min_pulse_ps=80~1e-3 clr_ok=1~0" "$C/og_cut.txt"
og ogate_pulses_under_clr "clr_ok=0~0 clr_in_high_ok=1~0" "$C/og_leak.txt"
og ogate_slow_clear "clr_ok=0~0 clr_delay_ps=80~1e-3" "$C/og_slow_clr.txt"
og ogate_no_return fail "$C/og_no_return.txt"
og ogate_clr_misplaced fail:"where the bench" "$C/og_clr_late.txt"
og ogate_no_file fail "$C/no_such_file.txt"
og ogate_empty fail "$C/og_empty.txt"
og ogate_header_only fail "$C/og_header.txt"
og ogate_nonnumeric fail "$C/og_nonnum.txt"
og ogate_missing_column fail "$C/og_nocol.txt"
t ogate_bad_period fail "$OG" "$C/og_ok.txt" 0.7 abc "$OTA" "$OTB" "$OTS" "$OTC1" "$OTR" "$OTC2" "$OTEND"
t ogate_usage fail "$OG" "$C/og_ok.txt" 0.7 312.5e-12 "$OTA" "$OTB" "$OTS" "$OTC1" "$OTR" "$OTC2"

# ---- meas/cut.cpp: cut WAVES VDD T CASES TEND ----
# A shortened schedule (gen.py writes its cases and TEND): 6 running periods, then three cuts 20, 78 and 120 ps after
# a rising crossing, each 1.2 ns at the common mode, 2 whole periods after each resume. clk_smp follows the
# reference 60 ps later with T/2 pulses; each cut's pulse is 140, 140, 145 ps (cut_ok); cut_short: the second 60 ps;
# cut_swallowed: the first none; cut_slow_path: the path 700 ps; cut_spur: a 160 ps pulse 1.05 ns after the second
# cut; cut_stuck: the first cut's pulse high to the resume; cut_no_resume: no pulse after the last resume.
CU=$BIN/cut
read -r CUTEND < "$C/cut_tend.txt"
cu() { local n=$1 e=$2 f=$3; t "$n" "$e" "$CU" "$f" 0.7 312.5e-12 "$C/cut_cases.txt" "$CUTEND"; }
cu cut_ok "min_high_ps=140~1e-3 min_low_ps=156.25~1e-3 min_period_ps=312.5~1e-3 cases_ok=1~0" "$C/cut_ok.txt"
cu cut_short "min_high_ps=60~1e-3 cases_ok=1~0" "$C/cut_short.txt"
cu cut_swallowed "min_high_ps=140~1e-3 min_low_ps=156.25~1e-3 cases_ok=1~0" "$C/cut_swallowed.txt"
cu cut_slow_path "min_high_ps=140~1e-3 min_period_ps=312.5~1e-3 cases_ok=1~0" "$C/cut_slow_path.txt"
cu cut_spur "min_high_ps=140~1e-3 cases_ok=0~0" "$C/cut_spur.txt"
cu cut_stuck "min_low_ps=40~1e-3 cases_ok=0~0" "$C/cut_stuck.txt"
cu cut_no_resume "min_high_ps=140~1e-3 cases_ok=0~0" "$C/cut_no_resume.txt"
cu cut_no_file fail "$C/no_such_file.txt"
cu cut_empty fail "$C/cut_empty.txt"
cu cut_header_only fail "$C/cut_header.txt"
cu cut_nonnumeric fail "$C/cut_nonnum.txt"
cu cut_missing_column fail:"no waveform" "$C/cut_nocol.txt"
t cut_cases_out_of_order fail:"out of order" "$CU" "$C/cut_ok.txt" 0.7 312.5e-12 "$C/cut_cases_order.txt" "$CUTEND"
t cut_cases_garbled fail:"unparsed case line" "$CU" "$C/cut_ok.txt" 0.7 312.5e-12 "$C/cut_cases_garbled.txt" "$CUTEND"
t cut_no_cases_file fail "$CU" "$C/cut_ok.txt" 0.7 312.5e-12 "$C/no_such_cases.txt" "$CUTEND"
t cut_end_too_early fail:"TEND" "$CU" "$C/cut_ok.txt" 0.7 312.5e-12 "$C/cut_cases.txt" 5e-9
t cut_bad_vdd fail "$CU" "$C/cut_ok.txt" abc 312.5e-12 "$C/cut_cases.txt" "$CUTEND"
t cut_usage fail "$CU" "$C/cut_ok.txt" 0.7 312.5e-12 "$C/cut_cases.txt"

# ---- meas/stophigh.cpp: stophigh WAVES VDD T TSTOP TLOST TCLR TRET TEN TEND ----
# A shortened timeline (gen.py writes its times): lost 10 ns after the stop, gate_clr 5 ns after lost, the return
# 8 ns after it, out_en 2 ns later. sh_ok: clk_smp falls 0.2 ns after gate_clr (5.2 ns after lost), every pulse
# T/2, back 2 T after out_en, 60 ps after the reference; sh_slow_path: 700 ps after it; sh_late: the fall 2.5 ns
# after gate_clr; sh_never_low: high to the end;
# sh_low_before_lost: low 3 ns after the stop; sh_leak: a 60 ps pulse under the clear after the return;
# sh_no_resume: no pulse after out_en.
SH=$BIN/stophigh
read -r STS STL STC STR STE STEND < "$C/stophigh_args.txt"
sh() { local n=$1 e=$2 f=$3; t "$n" "$e" "$SH" "$f" 0.7 312.5e-12 "$STS" "$STL" "$STC" "$STR" "$STE" "$STEND"; }
sh stophigh_ok "high_at_lost=1~0 low_ns=5.2~1e-6 min_pulse_ps=156.25~1e-3 resumed=1~0 ok=1~0" "$C/sh_ok.txt"
sh stophigh_late "low_ns=7.5~1e-6 ok=1~0" "$C/sh_late.txt"
sh stophigh_slow_path "high_at_lost=1~0 low_ns=5.2~1e-6 min_pulse_ps=156.25~1e-3 ok=1~0" "$C/sh_slow_path.txt"
sh stophigh_never_low "high_at_lost=1~0 low_ns=1000~0 resumed=0~0 ok=0~0" "$C/sh_never_low.txt"
sh stophigh_low_before_lost "high_at_lost=0~0 low_ns=1000~0 ok=0~0" "$C/sh_low_before_lost.txt"
sh stophigh_leak_under_clr "low_ns=5.2~1e-6 min_pulse_ps=60~1e-3 ok=0~0" "$C/sh_leak.txt"
sh stophigh_no_resume "low_ns=5.2~1e-6 resumed=0~0 ok=0~0" "$C/sh_no_resume.txt"
sh stophigh_no_file fail "$C/no_such_file.txt"
sh stophigh_empty fail "$C/sh_empty.txt"
sh stophigh_header_only fail "$C/sh_header.txt"
sh stophigh_nonnumeric fail "$C/sh_nonnum.txt"
sh stophigh_missing_column fail:"no waveform" "$C/sh_nocol.txt"
t stophigh_times_out_of_order fail:"order" "$SH" "$C/sh_ok.txt" 0.7 312.5e-12 "$STS" "$STC" "$STL" "$STR" "$STE" "$STEND"
t stophigh_bad_vdd fail "$SH" "$C/sh_ok.txt" abc 312.5e-12 "$STS" "$STL" "$STC" "$STR" "$STE" "$STEND"
t stophigh_usage fail "$SH" "$C/sh_ok.txt" 0.7 312.5e-12 "$STS" "$STL" "$STC" "$STR" "$STE"

# ---- meas/obuf.cpp: obuf WAVES VDD T T0 N ----
# 10 periods from the first input rise after 1 ns: out 15 ps after the rise, 17 ps after the fall, 12 ps 20-80%
# edges; one rise of 15 ps and one fall of 18 ps (20-80%), one fall 20 ps late; -40 uA in the window, -80 outside.
OB=$BIN/obuf
t obuf_a "edge_ps=18~1e-3 duty_err_pct=1.6~1e-4 delay_ps=16.15~1e-3 power_uw=28~1e-3" "$OB" "$C/ob_a.txt" 0.7 312.5e-12 1e-9 10
t obuf_b_other_order "edge_ps=18~1e-3 duty_err_pct=1.6~1e-4 delay_ps=16.15~1e-3 power_uw=42~1e-3" "$OB" "$C/ob_b.txt" 0.7 312.5e-12 1e-9 10
t obuf_past_the_run fail "$OB" "$C/ob_a.txt" 0.7 312.5e-12 1e-9 40
t obuf_no_file fail "$OB" "$C/no_such_file.txt" 0.7 312.5e-12 1e-9 10
t obuf_empty fail "$OB" "$C/ob_empty.txt" 0.7 312.5e-12 1e-9 10
t obuf_header_only fail "$OB" "$C/ob_header.txt" 0.7 312.5e-12 1e-9 10
t obuf_nonnumeric fail "$OB" "$C/ob_nonnum.txt" 0.7 312.5e-12 1e-9 10
t obuf_missing_column fail "$OB" "$C/ob_nocol.txt" 0.7 312.5e-12 1e-9 10
t obuf_bad_count fail "$OB" "$C/ob_a.txt" 0.7 312.5e-12 1e-9 abc
t obuf_bad_vdd fail "$OB" "$C/ob_a.txt" abc 312.5e-12 1e-9 10
t obuf_usage fail "$OB" "$C/ob_a.txt" 0.7 312.5e-12 1e-9

# ---- meas/stblocks.cpp: stblocks LADDER SLOT RCAVG STCMP STCMP_PLAN TC THIGH ----
# ladder: 2 ns slots, tap off by +1 mV at code 5 and -2 mV at code 20 (b: the other way), 10 / 0.05 uA (b: 20 /
# 0.2); rcavg: output off by 1 / 0.5 mV with 1 / 2 mV of ripple at 46 / 54% (b: 0.5 / 1 mV, 2 / 1 mV);
# stcmp: thresholds +0.35 / -0.15 mV with swap 0 / 1 (b: +0.15 / -0.45), 1 ns compares, clk high 0.4 ns.
SB=$BIN/stblocks
sb() { local n=$1 e=$2 l=$3 r=$4 c=$5 p=$6; t "$n" "$e" "$SB" "$C/$l.txt" 2e-9 "$C/$r.txt" "$C/$c.txt" "$p" 1e-9 0.4e-9; }
sb stblocks_a "ladder_err_pct=0.285714~1e-5 ladder_on_ua=10~1e-4 ladder_off_ua=0.05~1e-5 rcavg_err_pct=0.142857~1e-5 ripple_pct=0.285714~1e-5 stcmp_ok=1~0 stcmp_offset_mv=0.35~1e-5 stcmp_offset_swapped_mv=0.1~1e-5" \
    st_ladder_a st_rcavg_a st_cmp_a "$C/st_cmp_a_plan.txt"
sb stblocks_b_other_order "ladder_err_pct=0.285714~1e-5 ladder_on_ua=20~1e-4 ladder_off_ua=0.2~1e-5 rcavg_err_pct=0.142857~1e-5 ripple_pct=0.285714~1e-5 stcmp_ok=1~0 stcmp_offset_mv=0.45~1e-5 stcmp_offset_swapped_mv=0.15~1e-5" \
    st_ladder_b st_rcavg_b st_cmp_b "$C/st_cmp_b_plan.txt"
sb stblocks_wrong_decision "stcmp_ok=0~0 stcmp_offset_mv=0.35~1e-5" st_ladder_a st_rcavg_a st_cmp_wrong "$C/st_cmp_wrong_plan.txt"
sb stblocks_sweep_not_monotonic "stcmp_ok=0~0" st_ladder_a st_rcavg_a st_cmp_bump "$C/st_cmp_bump_plan.txt"
sb stblocks_decision_not_held "stcmp_ok=0~0 stcmp_offset_mv=0.35~1e-5" st_ladder_a st_rcavg_a st_cmp_drop "$C/st_cmp_drop_plan.txt"
sb stblocks_sweep_never_switches fail:"never switched" st_ladder_a st_rcavg_a st_cmp_never "$C/st_cmp_never_plan.txt"
sb stblocks_unknown_kind fail:"unknown kind" st_ladder_a st_rcavg_a st_cmp_kind "$C/st_cmp_kind_plan.txt"
sb stblocks_plan_nonnumeric fail:"unparsed" st_ladder_a st_rcavg_a st_cmp_a "$C/st_cmp_garbled_plan.txt"
sb stblocks_no_plan fail st_ladder_a st_rcavg_a st_cmp_a "$C/no_such_file.txt"
sb stblocks_plan_empty fail st_ladder_a st_rcavg_a st_cmp_a "$C/st_cmp_a_empty.txt"
for part in ladder rcavg cmp; do
    for g in empty header nonnum nocol; do
        case $part in
        ladder) sb "stblocks_ladder_$g" fail "st_ladder_a_$g" st_rcavg_a st_cmp_a "$C/st_cmp_a_plan.txt" ;;
        rcavg) sb "stblocks_rcavg_$g" fail st_ladder_a "st_rcavg_a_$g" st_cmp_a "$C/st_cmp_a_plan.txt" ;;
        cmp) sb "stblocks_stcmp_$g" fail st_ladder_a st_rcavg_a "st_cmp_a_$g" "$C/st_cmp_a_plan.txt" ;;
        esac
    done
done
sb stblocks_no_file fail no_such_file st_rcavg_a st_cmp_a "$C/st_cmp_a_plan.txt"
t stblocks_bad_slot fail "$SB" "$C/st_ladder_a.txt" abc "$C/st_rcavg_a.txt" "$C/st_cmp_a.txt" "$C/st_cmp_a_plan.txt" 1e-9 0.4e-9
t stblocks_usage fail "$SB" "$C/st_ladder_a.txt" 2e-9 "$C/st_rcavg_a.txt" "$C/st_cmp_a.txt" "$C/st_cmp_a_plan.txt" 1e-9

# ---- meas/selftest.cpp: selftest schedule SCHED.vcd | selftest measure VDD PHASES MAIN.vcd SCHED.vcd DAT ... ----
# Deck a (start phase 0, ends at 3): phase 1 at 46.25% read 19 (46.129%, 0.121 below), phase 2 at 48.00% read 25
# (48.065%, 0.065 above), both pass; deck b (start 4, ends at 7): phase 5 at 55.2% and phase 6 at 45.1% read 10
# (43.226%, outside 46-54%, so not in the error), both fail. Each phase: 10 compares 25 ns apart from 110 ns after
# its change, swap 1 from the sixth, the reading and the pass bit 8 ns after the last, the step 20 ns after it.
ST=$BIN/selftest
SA="1:46,2:48 $C/self_a_main.vcd $C/self_a_sched.vcd $C/self_a.txt"
SB="5:55,6:45 $C/self_b_main.vcd $C/self_b_sched.vcd $C/self_b.txt"
st() {   # st NAME EXPECT DECK_A_MAIN.vcd [DECK_A_DAT] [DECK_B_MAIN.vcd]: the two decks with one file replaced
    local name=$1 expect=$2 va=$3 da=${4:-$C/self_a.txt} vb=${5:-$C/self_b_main.vcd}
    # shellcheck disable=SC2086
    t "$name" "$expect" "$ST" measure 0.7 1:46,2:48 "$va" "$C/self_a_sched.vcd" "$da" \
        5:55,6:45 "$vb" "$C/self_b_sched.vcd" "$C/self_b.txt"
}
st selftest_ok "duty_read_error_pct=0.120968~1e-5 band_ok=1~0" "$C/self_a_main.vcd"
# shellcheck disable=SC2086
t selftest_decks_in_either_order "duty_read_error_pct=0.120968~1e-5 band_ok=1~0" "$ST" measure 0.7 $SB $SA
t selftest_schedule ok bash -c '"$1" schedule "$2" | cmp - "$3"' _ "$ST" "$C/self_a_sched.vcd" "$C/self_a_sched.txt"
t selftest_schedule_b ok bash -c '"$1" schedule "$2" | cmp - "$3"' _ "$ST" "$C/self_b_sched.vcd" "$C/self_b_sched.txt"
t selftest_schedule_run_never_falls fail:"run never fell" "$ST" schedule "$C/self_a_sched_norun.vcd"
t selftest_schedule_no_file fail "$ST" schedule "$C/no_such_file.vcd"
st selftest_worst_above "duty_read_error_pct=0.387097~1e-5 band_ok=1~0" "$C/self_a_high.vcd"
st selftest_end_phase_fails "duty_read_error_pct=0.120968~1e-5 band_ok=1~0" "$C/self_a_p1_fail.vcd"
st selftest_inside_fails "duty_read_error_pct=0.120968~1e-5 band_ok=0~0" "$C/self_a_p2_fail.vcd"
st selftest_above_passes "band_ok=0~0" "$C/self_a_main.vcd" "$C/self_a.txt" "$C/self_b_p5_pass.vcd"
st selftest_below_passes "band_ok=0~0" "$C/self_a_main.vcd" "$C/self_a.txt" "$C/self_b_p6_pass.vcd"
# shellcheck disable=SC2086
t selftest_one_deck_no_band_sides fail:"do not cover" "$ST" measure 0.7 $SA
t selftest_phase_not_presented fail:"not presented" "$ST" measure 0.7 1:46,3:50 "$C/self_a_main.vcd" \
    "$C/self_a_sched.vcd" "$C/self_a.txt" 5:55,6:45 "$C/self_b_main.vcd" "$C/self_b_sched.vcd" "$C/self_b.txt"
t selftest_deck_against_other_schedule fail:"schedule" "$ST" measure 0.7 1:46,2:48 "$C/self_a_main.vcd" \
    "$C/self_b_sched.vcd" "$C/self_a.txt" 5:55,6:45 "$C/self_b_main.vcd" "$C/self_b_sched.vcd" "$C/self_b.txt"
st selftest_phase_change_late fail:"differs from the schedule" "$C/self_a_late.vcd"
st selftest_run_falls_late fail:"run fell" "$C/self_a_run_late.vcd"
st selftest_nine_compares fail:"had 9 compares" "$C/self_a_nine.vcd"
st selftest_swap_early fail:"not 5 compares a swap" "$C/self_a_swap.vcd"
st selftest_stph_stuck fail:"stph shows" "$C/self_a_stph.vcd"
st selftest_reading_undecided fail:"not 0 or 1" "$C/self_a_xread.vcd"
st selftest_no_step_request fail:"no step request" "$C/self_a_no_step.vcd"
st selftest_clk_smp_stops fail:"too few clk_smp edges" "$C/self_a_main.vcd" "$C/self_a_gap.txt"
for g in unparsed:"unparsed line" no_timescale:"no timescale" wide_var:"unread \$var" unknown_id:"unknown id" \
    backwards:"time runs backwards" no_enddefs:"no \$enddefinitions" empty:"no \$enddefinitions"; do
    st "selftest_vcd_${g%%:*}" fail:"${g#*:}" "$C/self_a_vcd_${g%%:*}.vcd"
done
st selftest_vcd_no_file fail:"cannot open" "$C/no_such_file.vcd"
for g in empty:"is empty" header:"fewer than two time points" nonnum:"unparsed field" nocol:"no waveform named v(smp)"; do
    st "selftest_dat_${g%%:*}" fail:"${g#*:}" "$C/self_a_main.vcd" "$C/self_a_${g%%:*}.txt"
done
st selftest_dat_no_file fail:"cannot open" "$C/self_a_main.vcd" "$C/no_such_file.txt"
t selftest_bad_phase_item fail:"bad phase list item" "$ST" measure 0.7 1:46,2 "$C/self_a_main.vcd" "$C/self_a_sched.vcd" "$C/self_a.txt"
t selftest_bad_phase_number fail:"bad item 9:48" "$ST" measure 0.7 1:46,9:48 "$C/self_a_main.vcd" "$C/self_a_sched.vcd" "$C/self_a.txt"
# shellcheck disable=SC2086
t selftest_bad_vdd fail:"bad number" "$ST" measure abc $SA $SB
# shellcheck disable=SC2086
t selftest_usage_short_group fail:usage "$ST" measure 0.7 $SA 5:55,6:45 "$C/self_b_main.vcd"
t selftest_usage fail:usage "$ST" check "$C/self_a_sched.vcd"

# ---- meas/deskew.cpp: deskew WAVES VDD T T0 HOLD N ----
# The bench's schedule (T0 = 1 ns, HOLD = 3, N = 32); delay 30 + 1.5 k ps, the fall 0.5 ps later (1.5 ps at code
# 10), the load 10 / 11 ps after out (2 ps more at code 25); b: the two extras at the other codes; -25 uA at code 31.
DS=$BIN/deskew
DSK_A="span_ps=46.5~1e-3 lsb_max_ps=2~1e-3 monotonic=1~0 duty_err_pct=1.12~1e-4 duty_err_out_pct=0.48~1e-4 delay_min_ps=30.25~1e-3 delay_max_ps=76.75~1e-3 min_pulse_ps=154.75~1e-3 output_edges_missing=0~0"
t deskew_a "$DSK_A power_uw=17.5~1e-3" "$DS" "$C/dsk_a.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_b_other_order "$DSK_A power_uw=28~1e-3" "$DS" "$C/dsk_b.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_step_back "monotonic=0~0 lsb_max_ps=3.5~1e-3 span_ps=46.5~1e-3" "$DS" "$C/dsk_dip.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_lost_pulse "output_edges_missing=1~0 lsb_max_ps=2~1e-3" "$DS" "$C/dsk_lost_pulse.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_past_the_run fail "$DS" "$C/dsk_a.txt" 0.7 312.5e-12 1e-9 3 40
t deskew_no_file fail "$DS" "$C/no_such_file.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_empty fail "$DS" "$C/dsk_empty.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_header_only fail "$DS" "$C/dsk_header.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_nonnumeric fail "$DS" "$C/dsk_nonnum.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_missing_column fail "$DS" "$C/dsk_nocol.txt" 0.7 312.5e-12 1e-9 3 32
t deskew_bad_hold fail "$DS" "$C/dsk_a.txt" 0.7 312.5e-12 1e-9 abc 32
t deskew_bad_count fail "$DS" "$C/dsk_a.txt" 0.7 312.5e-12 1e-9 3 abc
t deskew_bad_vdd fail "$DS" "$C/dsk_a.txt" abc 312.5e-12 1e-9 3 32
t deskew_usage fail "$DS" "$C/dsk_a.txt" 0.7 312.5e-12 1e-9 3

# ---- meas/codestep.cpp: codestep WAVES VDD T TK0 P NEV HI ----
# Events as the bench places them (TK0 = 1.5 ns + P, 8 events; P = 8.2825 T with the release 4 T after clk_dll's
# rise, and cs_short*: P = 4.2825 T, the release 2 T after the rise); each changing bit crosses mid-swing 20-35 ps
# after the release (skew 15 ps in the deskew word, 10 in the line word; b: 20 in the line word), 12 ps 20-80%
# edges (f1 18, d3 15); clk_smp: one period 6 ps short, one 4 ps long, one high phase 3 ps short.
CS=$BIN/codestep
CS_P=$(awk 'BEGIN { printf "%.9e", 8.2825 * 312.5e-12 }')
CS_TK0=$(awk 'BEGIN { printf "%.9e", 1.5e-9 + 8.2825 * 312.5e-12 }')
CS_HI=1.25e-9
CS_P2=$(awk 'BEGIN { printf "%.9e", 4.2825 * 312.5e-12 }')
CS_TK02=$(awk 'BEGIN { printf "%.9e", 1.5e-9 + 4.2825 * 312.5e-12 }')
CS_HI2=6.25e-10
CS_EDGES="edge_c2_ps=12~1e-3 edge_c1_ps=12~1e-3 edge_c0_ps=12~1e-3 edge_f3_ps=12~1e-3 edge_f2_ps=12~1e-3 edge_f1_ps=18~1e-3 edge_f0_ps=12~1e-3 edge_d4_ps=12~1e-3 edge_d3_ps=15~1e-3 edge_d2_ps=12~1e-3 edge_d1_ps=12~1e-3 edge_d0_ps=12~1e-3"
t codestep_ok "min_period_ps=306.5~1e-3 max_period_ps=316.5~1e-3 min_pulse_ps=150.25~1e-3 bit_skew_ps=15~1e-3 $CS_EDGES events=8~0" \
    "$CS" "$C/cs_ok.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_line_skew "bit_skew_ps=20~1e-3 min_period_ps=306.5~1e-3" "$CS" "$C/cs_b.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_bit_before_release fail:"before the release" "$CS" "$C/cs_early.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_bit_stuck fail:"did not change" "$CS" "$C/cs_stuck.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_past_the_run fail "$CS" "$C/cs_ok.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 9 "$CS_HI"
t codestep_no_file fail "$CS" "$C/no_such_file.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_empty fail "$CS" "$C/cs_empty.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_header_only fail "$CS" "$C/cs_header.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_nonnumeric fail "$CS" "$C/cs_nonnum.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_missing_column fail "$CS" "$C/cs_nocol.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8 "$CS_HI"
t codestep_bad_count fail "$CS" "$C/cs_ok.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" abc "$CS_HI"
t codestep_usage fail "$CS" "$C/cs_ok.txt" 0.7 312.5e-12 "$CS_TK0" "$CS_P" 8
t codestep_short_cycle "min_period_ps=306.5~1e-3 max_period_ps=316.5~1e-3 min_pulse_ps=150.25~1e-3 bit_skew_ps=15~1e-3 $CS_EDGES events=8~0" \
    "$CS" "$C/cs_short.txt" 0.7 312.5e-12 "$CS_TK02" "$CS_P2" 8 "$CS_HI2"
t codestep_short_bit_stuck fail:"did not change" "$CS" "$C/cs_short_stuck.txt" 0.7 312.5e-12 "$CS_TK02" "$CS_P2" 8 "$CS_HI2"
t codestep_short_read_as_long fail "$CS" "$C/cs_short.txt" 0.7 312.5e-12 "$CS_TK02" "$CS_P2" 8 "$CS_HI"
t codestep_bad_high fail:"bad VDD" "$CS" "$C/cs_short.txt" 0.7 312.5e-12 "$CS_TK02" "$CS_P2" 8 2e-9

# ---- meas/ripple.cpp: ripple jitter VDD T_PS NRIP (RIPPLED WINDOWS)... | ripple dc WAVES PLATEAUS VDD T_PS |
# ripple chatter WAVES T_LOSS WINDOW VDD ----
# jitter: every run carries a divider-cycle pattern of clk_smp's errors (0.9 / 0.7 ps p-p, rising / falling) and,
# in each window, sines over the ripple period: g1 ph2 2.0 / 3.0 ps p-p (rising / falling), ph5 4.0 / 1.0; g2 ph1
# 0.5 / 6.0, ph6 1.5 / 0.75; g3 ph0 4.5 / 0, ph7 0 / 2.0.
RP=$BIN/ripple
rj() { local g; for g in "$@"; do printf '%s ' "$C/rj_$g.txt" "$C/rj_$g.windows"; done; }
RJ_G1="jitter_pp_ph2_ps=3~1e-3 jitter_pp_ph5_ps=4~1e-3"
RJ_G2="jitter_pp_ph1_ps=6~1e-3 jitter_pp_ph6_ps=1.5~1e-3"
t ripple_jitter_g1 "$RJ_G1 jitter_pp_ps=4~1e-3 jitter_worst_sel=5~0 jitter_pp_rise_ps=4~1e-3 jitter_pp_fall_ps=3~1e-3" \
    "$RP" jitter 0.7 312.5 32 $(rj g1)
t ripple_jitter_g3_worst_first "jitter_pp_ph0_ps=4.5~1e-3 jitter_pp_ph7_ps=2~1e-3 jitter_pp_ps=4.5~1e-3 jitter_worst_sel=0~0 jitter_pp_fall_ps=2~1e-3" \
    "$RP" jitter 0.7 312.5 32 $(rj g3)
RJ_12="$RJ_G1 $RJ_G2 jitter_pp_ps=6~1e-3 jitter_worst_sel=1~0 jitter_pp_rise_ps=4~1e-3 jitter_pp_fall_ps=6~1e-3"
t ripple_jitter_g1_g2 "$RJ_12" "$RP" jitter 0.7 312.5 32 $(rj g1 g2)
t ripple_jitter_g2_g1 "$RJ_12" "$RP" jitter 0.7 312.5 32 $(rj g2 g1)
t ripple_jitter_three_runs "jitter_pp_ph0_ps=4.5~1e-3 jitter_pp_ps=6~1e-3 jitter_worst_sel=1~0 jitter_pp_rise_ps=4.5~1e-3" \
    "$RP" jitter 0.7 312.5 32 $(rj g3 g1 g2)
t ripple_jitter_one_late_edge "jitter_pp_ph4_ps=2~1e-3 jitter_pp_rise_ps=2~1e-3 jitter_pp_fall_ps=0~1e-3" "$RP" jitter 0.7 312.5 32 $(rj one)
t ripple_jitter_two_ripple_periods "jitter_pp_ph4_ps=2~1e-3 jitter_pp_rise_ps=2~1e-3" "$RP" jitter 0.7 312.5 32 $(rj one64)
t ripple_jitter_sel_twice fail:"measured twice" "$RP" jitter 0.7 312.5 32 $(rj g1 g1)
t ripple_jitter_select_glitch fail:"not held" "$RP" jitter 0.7 312.5 32 $(rj glitch)
t ripple_jitter_missing_edge fail:"one a period" "$RP" jitter 0.7 312.5 32 $(rj drop)
t ripple_jitter_part_ripple_period fail:"whole ripple periods" "$RP" jitter 0.7 312.5 32 $(rj w40)
t ripple_jitter_nrip_not_8s fail:"multiple of 8" "$RP" jitter 0.7 312.5 20 $(rj g1)
t ripple_jitter_nrip_garbled fail:"multiple of 8" "$RP" jitter 0.7 312.5 3x2 $(rj g1)
for g in garbled extra backwards sel8 empty; do
    t "ripple_jitter_windows_$g" fail "$RP" jitter 0.7 312.5 32 "$C/rj_g1.txt" "$C/rj_win_$g.windows"
done
t ripple_jitter_no_windows fail "$RP" jitter 0.7 312.5 32 "$C/rj_g1.txt" "$C/no_such_file.txt"
for g in empty header nonnum nocol; do
    t "ripple_jitter_$g" fail "$RP" jitter 0.7 312.5 32 "$C/rj_$g.txt" "$C/rj_g1.windows"
done
t ripple_jitter_no_file fail "$RP" jitter 0.7 312.5 32 "$C/no_such_file.txt" "$C/rj_g1.windows"
t ripple_jitter_bad_vdd fail "$RP" jitter abc 312.5 32 $(rj g1)
t ripple_jitter_incomplete_pair fail "$RP" jitter 0.7 312.5 32 $(rj g1) "$C/rj_g2.txt"
# dc: the path (ck .. clk_smp) 423 ps rising, 0.46 ps/mV; falling 0.52 ps/mV below vdd, 0.66 above
RDC="dc_sens_ps_per_mv=0.66~1e-4 dc_path_delay_ps=423~1e-3"
t ripple_dc "$RDC" "$RP" dc "$C/rdc_ok.txt" "$C/rdc.plateaus" 0.7 312.5
t ripple_dc_reordered "$RDC" "$RP" dc "$C/rdc_ok.txt" "$C/rdc_reordered.plateaus" 0.7 312.5
t ripple_dc_not_ph7 fail:"not held" "$RP" dc "$C/rdc_sel6.txt" "$C/rdc.plateaus" 0.7 312.5
t ripple_dc_no_ph8 fail "$RP" dc "$C/rdc_no_ph8.txt" "$C/rdc.plateaus" 0.7 312.5
t ripple_dc_no_hi fail:"no plateau hi" "$RP" dc "$C/rdc_ok.txt" "$C/rdc_no_hi.plateaus" 0.7 312.5
t ripple_dc_offsets_swapped fail:"bad plateau offsets" "$RP" dc "$C/rdc_ok.txt" "$C/rdc_sign.plateaus" 0.7 312.5
t ripple_dc_plateaus_garbled fail:"unparsed" "$RP" dc "$C/rdc_ok.txt" "$C/rdc_garbled.plateaus" 0.7 312.5
t ripple_dc_no_plateaus fail "$RP" dc "$C/rdc_ok.txt" "$C/no_such_file.txt" 0.7 312.5
for g in empty header nonnum nocol; do
    t "ripple_dc_$g" fail "$RP" dc "$C/rdc_$g.txt" "$C/rdc.plateaus" 0.7 312.5
done
t ripple_dc_bad_period fail "$RP" dc "$C/rdc_ok.txt" "$C/rdc.plateaus" 0.7 abc
# chatter: the loss at 7.5 T + 10 ps; 20 ns windows
RCL=$(awk 'BEGIN { printf "%.12e", 7.5 * 312.5e-12 + 10e-12 }')
t ripple_chatter_quiet "rx_chatter_edges=0~0" "$RP" chatter "$C/rch_quiet.txt" "$RCL" 20e-9 0.7
t ripple_chatter_ph0 "rx_chatter_edges=6~0" "$RP" chatter "$C/rch_ph0.txt" "$RCL" 20e-9 0.7
t ripple_chatter_ck "rx_chatter_edges=6~0" "$RP" chatter "$C/rch_ck.txt" "$RCL" 20e-9 0.7
t ripple_chatter_outside_window "rx_chatter_edges=2~0" "$RP" chatter "$C/rch_ph0.txt" "$RCL" 7e-9 0.7
t ripple_chatter_bump_under_half "rx_chatter_edges=0~0" "$RP" chatter "$C/rch_bump_low.txt" "$RCL" 20e-9 0.7
t ripple_chatter_bump_over_half "rx_chatter_edges=2~0" "$RP" chatter "$C/rch_bump_high.txt" "$RCL" 20e-9 0.7
t ripple_chatter_late_fall "rx_chatter_edges=1~0" "$RP" chatter "$C/rch_late_fall.txt" "$RCL" 20e-9 0.7
t ripple_chatter_ends_high fail:"not low" "$RP" chatter "$C/rch_ends_high.txt" "$RCL" 20e-9 0.7
t ripple_chatter_ends_mid fail:"not low" "$RP" chatter "$C/rch_ends_mid.txt" "$RCL" 20e-9 0.7
t ripple_chatter_never_ran fail:"did not run" "$RP" chatter "$C/rch_never_ran.txt" "$RCL" 20e-9 0.7
t ripple_chatter_run_too_short fail:"ends before" "$RP" chatter "$C/rch_quiet.txt" "$RCL" 30e-9 0.7
for g in empty header nonnum nocol; do
    t "ripple_chatter_$g" fail "$RP" chatter "$C/rch_$g.txt" "$RCL" 20e-9 0.7
done
t ripple_chatter_no_file fail "$RP" chatter "$C/no_such_file.txt" "$RCL" 20e-9 0.7
t ripple_chatter_bad_vdd fail "$RP" chatter "$C/rch_quiet.txt" "$RCL" 20e-9 abc
t ripple_usage fail "$RP" chatter "$C/rch_quiet.txt" "$RCL" 20e-9

# ---- meas/duty.cpp: duty WAVES SCHEDULE VDD T SETTLE PERIODS TABLE ----
# Four cases of 7 periods (states 3, 0, 7, 5), 3 periods measured from 2.75 into each; duties (%) case by case:
# ck 50.4 / 49.0 / 50.8 / 49.9, ph0 49.6 and tap j 49.6 - 0.2 j throughout, pg 50.5 / 48.8 / 49.0 / 50.0, pd 51.0 /
# 48.0 / 49.5 / 50.7, o2 50.0 / 49.3 / 50.9 / 50.0, clk_smp 49.5 / 49.8 / 51.2 / 48.7; the worst rx, ibuf, line,
# deskew and obuf changes are falls of duty, the selector's and o2's rises. duty_a: a 60 ps high pulse at pa in case
# 1 and 20 ps ones outside the cases; duty_b: the cases in the other order, every duty d as 100 - d (each change
# of duty turns its sign: the shares stay, clk_smp's duties run 48.8 .. 51.3), a 45 ps low pulse at pg.
DU=$BIN/duty
DUTY_FIGS="rx_err_pct=1~1e-6 ibuf_share_pct=1.2~1e-6 line_share_pct=1.4~1e-6 psel_gate_share_pct=1.5~1e-6 deskew_share_pct=0.8~1e-6 deskew_share_o2_pct=1.9~1e-6 obuf_share_pct=2~1e-6"
du() { local n=$1 e=$2 w=$3 s=$4; shift 4; t "$n" "$e" "$DU" "$C/$w.txt" "$s" "${@:-0.7}" 312.5e-12 2.75 3 "$OUT/log/$n.table"; }
du duty_a "$DUTY_FIGS duty_min_pct=48.7~1e-6 duty_max_pct=51.2~1e-6 min_pulse_ps=60~1e-3" duty_a "$C/duty_a_cases.txt"
du duty_b_other_order "$DUTY_FIGS duty_min_pct=48.8~1e-6 duty_max_pct=51.3~1e-6 min_pulse_ps=45~1e-3" duty_b "$C/duty_b_cases.txt"
# duty_table: duty_a's table, case 2 (state 7, deskew 31): the duty at each boundary, tap = ph7
duty_table() {
    "$DU" "$C/duty_a.txt" "$C/duty_a_cases.txt" 0.7 312.5e-12 2.75 3 "$OUT/log/duty_table.table" >/dev/null &&
        awk 'BEGIN { split("2 7 31 50.8 49.6 48.2 50 49 49.5 50.9 51.2 0", w, " ") }
            !/^#/ { n++ } !/^#/ && $1 == 2 { for (i = 1; i <= 12; i++) if ($i - w[i] > 1e-3 || w[i] - $i > 1e-3) bad = 1; seen = 1 }
            END { exit !(n == 4 && seen && !bad) }' "$OUT/log/duty_table.table" ||
        { echo "duty_a's table has not 4 cases with case 2 as 2 7 31 50.8 49.6 48.2 50 49 49.5 50.9 51.2 0" >&2; return 1; }
}
t duty_table ok duty_table
du duty_clk_smp_stops fail:"clk_smp" duty_stopped "$C/duty_a_cases.txt"
du duty_pd_stuck fail:"fewer than three edges" duty_stuck "$C/duty_a_cases.txt"
du duty_period_unsettled fail:"not settled" duty_unsettled "$C/duty_a_cases.txt"
t duty_periods_past_case_end fail:"past the case's end" "$DU" "$C/duty_a.txt" "$C/duty_a_cases.txt" 0.7 312.5e-12 2.75 6 "$OUT/log/duty_x.table"
for g in empty header nonnum nocol; do
    du "duty_$g" fail "duty_$g" "$C/duty_a_cases.txt"
done
du duty_missing_tap_column fail:"ph5" duty_tap_nocol "$C/duty_a_cases.txt"
du duty_no_file fail no_such_file "$C/duty_a_cases.txt"
du duty_no_schedule fail duty_a "$C/no_such_file.txt"
du duty_schedule_nonnumeric fail:"unparsed" duty_a "$C/duty_cases_garbled.txt"
du duty_schedule_state8 fail:"unparsed" duty_a "$C/duty_cases_state8.txt"
du duty_schedule_short_line fail:"unparsed" duty_a "$C/duty_cases_short_line.txt"
du duty_schedule_empty fail:"no cases" duty_a "$C/duty_cases_empty.txt"
du duty_bad_vdd fail duty_a "$C/duty_a_cases.txt" abc
t duty_bad_periods fail "$DU" "$C/duty_a.txt" "$C/duty_a_cases.txt" 0.7 312.5e-12 2.75 0 "$OUT/log/duty_x.table"
t duty_unwritable_table fail "$DU" "$C/duty_a.txt" "$C/duty_a_cases.txt" 0.7 312.5e-12 2.75 3 "$C/no_such_dir/x.table"
t duty_usage fail "$DU" "$C/duty_a.txt" "$C/duty_a_cases.txt" 0.7 312.5e-12 2.75 3

# ---- meas/mismatch.cpp, mode stats: mismatch stats SEEDS N ----
# Three seeds (gen.py): worst spacing 3.5 ps at seed 3, worst spread 2.0, line delays 311.0 .. 313.5 ps; flips
# -2.0 / -0.5 / 1.0 ps: |mean| + 3 sigma = 0.5 + 4.5; offsets 40 / 50 / 30 mV: mean - 3 sigma = 40 - 30; two idle
# fails (0.08 V at seed 2, a crossing at seed 3). _b: the seeds in the other order.
MS=$BIN/mismatch
MM_FIGS="seeds=3~0 spacing_error_ps=3.5~1e-9 spacing_error_seed=3~0 spacing_spread_ps=2~1e-9 line_delay_min_ps=311~1e-9 line_delay_max_ps=313.5~1e-9 aperture_3sigma_ps=5~1e-9 aperture_mean_ps=-0.5~1e-9 aperture_sigma_ps=1.5~1e-9 aperture_worst_ps=2~1e-9 aperture_worst_seed=1~0 rx_offset_margin_mv=10~1e-9 rx_offset_mean_mv=40~1e-9 rx_offset_sigma_mv=10~1e-9 rx_offset_min_mv=30~1e-9 rx_offset_min_seed=3~0 rx_idle_fails=2~0"
t mismatch_stats_a "$MM_FIGS" "$MS" stats "$C/mm_stats_a.txt" 3
t mismatch_stats_b_other_order "$MM_FIGS" "$MS" stats "$C/mm_stats_b.txt" 3
# 30 seeds shaped like a run at tt (tests/cases/mismatch_seeds_30.txt), every figure to the printed digits
t mismatch_stats_30 "seeds=30~0 spacing_error_ps=3.9846~0 spacing_error_seed=22~0 spacing_spread_ps=2.9574~0 line_delay_min_ps=309.6430~0 line_delay_max_ps=314.5191~0 aperture_3sigma_ps=1.5803~0 aperture_mean_ps=-0.3521~0 aperture_sigma_ps=0.4094~0 aperture_worst_ps=1.3093~0 aperture_worst_seed=19~0 rx_offset_margin_mv=21.8116~0 rx_offset_mean_mv=45.1599~0 rx_offset_sigma_mv=7.7827~0 rx_offset_min_mv=27.9376~0 rx_offset_min_seed=23~0 rx_idle_fails=6~0" \
    "$MS" stats "$HAND/mismatch_seeds_30.txt" 30
t mismatch_stats_missing_seed fail:"2 seeds measured of 3" "$MS" stats "$C/mm_stats_missing.txt" 3
t mismatch_stats_fewer_than_n fail:"30" "$MS" stats "$C/mm_stats_a.txt" 30
t mismatch_stats_seed_twice fail:"twice" "$MS" stats "$C/mm_stats_twice.txt" 3
t mismatch_stats_seed_past_n fail:"not a seed's line" "$MS" stats "$C/mm_stats_seed4.txt" 3
t mismatch_stats_more_than_n fail:"not a seed's line" "$MS" stats "$C/mm_stats_a.txt" 2
t mismatch_stats_fraction_seed fail:"not a seed's line" "$MS" stats "$C/mm_stats_fraction_seed.txt" 3
t mismatch_stats_nonnumeric fail:"unparsed" "$MS" stats "$C/mm_stats_nonnum.txt" 3
t mismatch_stats_trailing_letters fail:"unparsed" "$MS" stats "$C/mm_stats_trailing.txt" 3
t mismatch_stats_not_finite fail:"unparsed" "$MS" stats "$C/mm_stats_nan.txt" 3
t mismatch_stats_short_line fail:"not a seed's line" "$MS" stats "$C/mm_stats_short.txt" 3
t mismatch_stats_long_line fail:"not a seed's line" "$MS" stats "$C/mm_stats_long.txt" 3
t mismatch_stats_header_only fail "$MS" stats "$C/mm_stats_header.txt" 3
t mismatch_stats_empty fail "$MS" stats "$C/mm_stats_empty.txt" 3
t mismatch_stats_no_file fail "$MS" stats "$C/no_such_file.txt" 3
t mismatch_stats_one_seed fail:"seed count" "$MS" stats "$C/mm_stats_a.txt" 1
t mismatch_stats_bad_count fail:"seed count" "$MS" stats "$C/mm_stats_a.txt" abc
t mismatch_stats_usage fail "$MS" stats "$C/mm_stats_a.txt"
# ---- meas/events.cpp: events WAVES_B1 WAVES_B2 VDD T_REF LSB PRE_COARSE PRE_FINE; events --held WAVES_B1 VDD ----
# B1: lock at 10 ns, the stop at 60.05 ns, the loss 39.95 ns later; clk_smp 100 ps after refp, then two long
# periods T + T/8 (the shift), one 130 ps high phase and one rise 7.5 ps early before it, a 154 ps high phase after
# it. B2: its stop at 40.05 ns, the return at 150 ns (109.95 ns), lock 20 ns and out_en 25 ns later, clk_smp 1 ps
# after B1's phase, one 145 ps high phase and one rise 2.5 ps early. LSB 3.5 ps, preset (3, 8) = 56.
EV=$BIN/events
ev() { local n=$1 e=$2 c=$3; shift 3; t "$n" "$e" "$EV" "$C/${c}_b1.txt" "$C/${c}_b2.txt" 0.7 312.5e-12 "${@:-3.5}" 3 8; }
ev events_ok "min_pulse_ps=130~1e-3 min_period_ps=305~1e-3 shift_ok=1~0 lock_ok=1~0 phase_ok=1~0 out_en_ok=1~0 shift_periods=2~0 shift_period1_ps=351.5625~1e-3 shift_period2_ps=351.5625~1e-3 phase_before_ps=178.125~1e-3 phase_after_ps=179.125~1e-3 phase_diff_ps=1~1e-3 stray_periods=0~0 first_high_ps=156.25~1e-3 lock_b1_ns=10~1e-4 stop_b1_ns=60.05~1e-4 loss_latency_ns=39.95~1e-4 clear_latency_ns=40.95~1e-4 stop_b2_ns=40.05~1e-4 stop_b2_own_ns=109.95~1e-4 stop_total_ns=159.9~1e-4 return_b2_ns=150~1e-4 relock_ns=20~1e-4 reenable_ns=25~1e-4 held_code=56~0 held_select=2~0" ev_ok
# the worst pulse (140 ps) and period (309.5 ps) in B2, B1's (150, 311) above them
ev events_worst_in_b2 "min_pulse_ps=140~1e-3 min_period_ps=309.5~1e-3 phase_ok=1~0 stray_periods=0~0" ev_b2_worst
# half the LSB: B2's early rise (2.5 ps) is a stray period either side
ev events_half_lsb "phase_ok=0~0 stray_periods=2~0 shift_ok=1~0 fine_lsb_ps=1.75~1e-4" ev_ok 1.75
ev events_phase_late "phase_ok=0~0 phase_diff_ps=4~1e-3 phase_after_ps=182.125~1e-3" ev_phase_off
ev events_phase_early "phase_ok=0~0 phase_diff_ps=4~1e-3 phase_after_ps=174.125~1e-3" ev_phase_back
ev events_shift_step_of_two "shift_ok=0~0 shift_periods=2~0 shift_period2_ps=390.625~1e-3 phase_ok=1~0" ev_step_of_two
ev events_runt_after_reenable "out_en_ok=0~0 first_high_ps=100~1e-3 min_pulse_ps=100~1e-3" ev_runt_first
ev events_b2_stop_under_100ns fail:"shorter than 100 ns" ev_short_stop
ev events_loss_late fail:"more than 80 ns" ev_late_loss
ev events_code_moved fail:"not B1's final code" ev_code_moved
ev events_no_stop fail:"never stopped" ev_no_stop
t events_decks_swapped fail:"lock never rose" "$EV" "$C/ev_ok_b2.txt" "$C/ev_ok_b1.txt" 0.7 312.5e-12 3.5 3 8
t events_wrong_preset fail:"not B2's preset" "$EV" "$C/ev_ok_b1.txt" "$C/ev_ok_b2.txt" 0.7 312.5e-12 3.5 3 9
# B1's code at the loads moves in its stop (lf0 rises at 80 ns): no held code, in either form
t events_b1_code_moves fail:"did not hold one code" "$EV" "$C/ev_b1_code_moves_b1.txt" "$C/ev_ok_b2.txt" 0.7 312.5e-12 \
    3.5 3 8
# --held: B1's held code as "coarse fine", for the bench to preset B2 with
t events_held_ok "cols:3~0 8~0" "$EV" --held "$C/ev_ok_b1.txt" 0.7
t events_held_no_stop fail:"never stopped" "$EV" --held "$C/ev_no_stop_b1.txt" 0.7
t events_held_code_moves fail:"did not hold one code" "$EV" --held "$C/ev_b1_code_moves_b1.txt" 0.7
t events_held_b2_file fail:"lock never rose" "$EV" --held "$C/ev_ok_b2.txt" 0.7
t events_held_bad_vdd fail:"bad VDD" "$EV" --held "$C/ev_ok_b1.txt" abc
t events_held_no_file fail:"cannot open" "$EV" --held "$C/no_such_file.txt" 0.7
# garbled input, each for its own reason (nocol drops gs from B1, gr from B2)
declare -A EV_WHY=([empty]="is empty" [header]="fewer than two" [nonnum]="unparsed" [nocol_b1]="named gs"
                   [nocol_b2]="named gr")
for deck in b1 b2; do
    for g in empty header nonnum nocol; do
        why=${EV_WHY[$g]:-${EV_WHY[${g}_$deck]}}
        if [[ $deck == b1 ]]; then
            t "events_${deck}_$g" fail:"$why" "$EV" "$C/ev_b1_$g.txt" "$C/ev_ok_b2.txt" 0.7 312.5e-12 3.5 3 8
        else
            t "events_${deck}_$g" fail:"$why" "$EV" "$C/ev_ok_b1.txt" "$C/ev_b2_$g.txt" 0.7 312.5e-12 3.5 3 8
        fi
    done
done
t events_no_file fail:"cannot open" "$EV" "$C/ev_ok_b1.txt" "$C/no_such_file.txt" 0.7 312.5e-12 3.5 3 8
t events_bad_lsb fail:"bad LSB" "$EV" "$C/ev_ok_b1.txt" "$C/ev_ok_b2.txt" 0.7 312.5e-12 abc 3 8
t events_bad_vdd fail:"bad VDD" "$EV" "$C/ev_ok_b1.txt" "$C/ev_ok_b2.txt" abc 312.5e-12 3.5 3 8
t events_usage fail:usage "$EV" "$C/ev_ok_b1.txt" "$C/ev_ok_b2.txt" 0.7 312.5e-12 3.5 3

# ---- meas/settle.cpp: settle T_PS PRE_COARSE PRE_FINE COARSE_FILE FIT_FILE ----
# The ss line fit of the 21 nm cell (gen.py): from the preset (1,2), 0.65 ps over T = 312.5 ps, the slew runs down,
# borrows at (1,0) into band 0 and the loop dithers on (0,14)/(0,15); from (0,14), under T, it climbs, carries
# into band 1 and dithers on (1,1)/(1,2). Mid-band thresholds end at the code nearest T whatever the start.
ST=$BIN/settle
st() { local n=$1 e=$2; shift 2; t "$n" "$e" "$ST" "$@" "$C/settle_coarse.txt" "$C/settle_fit.txt"; }
st settle_borrow "cols:0~0 14~0" 312.5 1 2
st settle_carry "cols:1~0 2~0" 312.5 0 14
st settle_mid_from_preset "cols:1~0 8~0" 329.0 1 8
st settle_mid_from_below "cols:1~0 8~0" 329.0 1 0
st settle_mid_from_above "cols:1~0 4~0" 320.0 1 12
st settle_band_top "cols:1~0 12~0" 340.5 1 12
st settle_bad_t fail:"bad T_PS" 31.25 1 2
st settle_bad_preset fail:"bad preset" 312.5 8 2
t settle_no_band fail:"no delay for band" "$ST" 312.5 1 2 "$C/settle_fit.txt" "$C/settle_fit.txt"
t settle_bad_file fail:"bad line" "$ST" 312.5 1 2 "$C/settle_coarse.txt" "$C/settle_fit_bad.txt"
t settle_no_file fail:"cannot open" "$ST" 312.5 1 2 "$C/settle_coarse.txt" "$C/no_such_file.txt"
t settle_usage fail:usage "$ST" 312.5 1 2 "$C/settle_coarse.txt"

echo "$missed listed misses"
echo "$passed passed, $failed failed"
((failed == 0))
