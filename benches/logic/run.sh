#!/bin/bash
# logic bench (command, no_corners): the Verilator bench of rtl/hesper_logic.sv, closing the loop through a
# behavioural line and sampler with the real pipeline (tb/hesper_tb.cpp). Prints logic.failures (every case
# but the listed misses), logic.listed_misses, logic.cases and one line a failed or missed case. Exits non-zero
# only when the bench could not run: build failure, crash, or a missing figure.
set -euo pipefail
: "${SIGNOFF_DIR:?a bench runs under signoff, which sets SIGNOFF_DIR}"
mkdir -p "$SIGNOFF_DIR"
die() { echo "bench error: $*" >&2; exit 1; }

make tb > "$SIGNOFF_DIR/make_tb.log" 2>&1 || { tail -20 "$SIGNOFF_DIR/make_tb.log" >&2; die "make tb failed"; }
[ -x build/tb/hesper_tb ] || die "build/tb/hesper_tb was not built"
./build/tb/hesper_tb > "$SIGNOFF_DIR/tb.log" 2>&1 || { tail -20 "$SIGNOFF_DIR/tb.log" >&2; die "the logic bench crashed"; }

fail=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$SIGNOFF_DIR/tb.log")
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$SIGNOFF_DIR/tb.log")
missed=$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$/\1/p' "$SIGNOFF_DIR/tb.log")
[ -n "$fail" ] && [ -n "$cases" ] && [ -n "$missed" ] \
    || die "the bench printed no failures/listed_misses/cases figures (see $SIGNOFF_DIR/tb.log)"
nfail=$(grep -c '^FAIL ' "$SIGNOFF_DIR/tb.log" || true)
[ "$nfail" = "$fail" ] || die "failure count $fail disagrees with $nfail FAIL lines"
nmiss=$(grep -c '^MISS ' "$SIGNOFF_DIR/tb.log" || true)
[ "$nmiss" = "$missed" ] || die "listed-miss count $missed disagrees with $nmiss MISS lines"
grep -E '^(FAIL|MISS|LISTED-PASS) ' "$SIGNOFF_DIR/tb.log" || true
# The loop-delay cases (lock within 64 clk_dll cycles, no loss of lock in 1000) counted apart, for the
# project's row logic_lock: they must hold even while other cases are listed misses.
r2_cases=$(grep -cE '^(pass|FAIL) (lock64|hold1000)_' "$SIGNOFF_DIR/tb.log" || true)
[ "$r2_cases" -gt 0 ] || die "the bench ran no lock64/hold1000 case"
r2_fail=$(grep -cE '^FAIL (lock64|hold1000)_' "$SIGNOFF_DIR/tb.log" || true)
# The watchdog's cases (heartbeat, freeze and its synchroniser, detection) and the sequencer's counted apart, for
# the project's rows; the worst detection latency after the last heartbeat toggle, as printed.
count() { grep -cE "^$1 ($2)" "$SIGNOFF_DIR/tb.log" || true; }
WD='heartbeat_|detect_|stop60_|outage_|relock_time|shift_during_relock|back_after_reset_|stop_in_slew|freeze_'
SQ='cold_band|cold_thr_|cold_above_T|seq_vote_|seq_loss_band|late_after_handover|range_fail|saturate_|seq_stuck_early'
wd_cases=$(count '(pass|FAIL)' "$WD"); sq_cases=$(count '(pass|FAIL)' "$SQ")
[ "$wd_cases" -gt 0 ] && [ "$sq_cases" -gt 0 ] || die "the bench ran no watchdog or no sequencer case"
lat=$(sed -n 's/^wd_latency_ns = \([0-9.][0-9.]*\)$/\1/p' "$SIGNOFF_DIR/tb.log")
[ -n "$lat" ] || die "the bench printed no detection latency (a stop was not detected)"
# The self-test controller's and the frequency counter's unit benches (tb/hesper_st_tb.cpp, tb/hesper_freq_tb.cpp)
# and the logic's reset test in Icarus (tests/reset/), each counted into failures and cases and printed apart.
make unit > "$SIGNOFF_DIR/make_unit.log" 2>&1 || { tail -20 "$SIGNOFF_DIR/make_unit.log" >&2; die "make unit failed"; }
for u in st freq; do
    ulog="$SIGNOFF_DIR/${u}_tb.log"
    [ -x "build/tb/hesper_${u}_tb" ] || die "build/tb/hesper_${u}_tb was not built"
    "./build/tb/hesper_${u}_tb" > "$ulog" 2>&1 || { tail -20 "$ulog" >&2; die "the $u unit bench crashed"; }
    uf=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$ulog")
    uc=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$ulog")
    [ -n "$uf" ] && [ -n "$uc" ] && [ "$uc" -gt 0 ] || die "the $u unit bench printed no failures/cases figures"
    [ "$(grep -c '^FAIL ' "$ulog" || true)" = "$uf" ] || die "the $u unit bench's failures disagree with its FAIL lines"
    grep '^FAIL ' "$ulog" || true
    echo "${u}_failures = $uf"
    echo "${u}_cases = $uc"
    fail=$((fail + uf)); cases=$((cases + uc))
done
rlog="$SIGNOFF_DIR/reset_test.log"
make reset-test > "$rlog" 2>&1 || true          # a failed check exits non-zero; its count is read below
rsum=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$rlog" | tail -n 1)
[ -n "$rsum" ] || { tail -20 "$rlog" >&2; die "the reset test printed no summary"; }
rp=${rsum%% passed*}; rf=${rsum#*, }; rf=${rf%% failed}
[ "$((rp + rf))" -gt 0 ] && [ "$(grep -c '^FAIL ' "$rlog" || true)" = "$rf" ] || die "the reset test's counts disagree"
grep '^FAIL ' "$rlog" || true
echo "reset_failures = $rf"
echo "reset_cases = $((rp + rf))"
fail=$((fail + rf)); cases=$((cases + rp + rf))
echo "watchdog_failures = $(count FAIL "$WD")"
echo "watchdog_cases = $wd_cases"
echo "sequencer_failures = $(count FAIL "$SQ")"
echo "sequencer_cases = $sq_cases"
echo "wd_latency_ns = $lat"
echo "listed_misses = $missed"
echo "failures = $fail"
echo "cases = $cases"
echo "lock_failures = $r2_fail"
echo "lock_cases = $r2_cases"
