#!/usr/bin/env bash
# HESPER model bench: fits the blocks at this corner (benches/model/fit.sh), then runs the event-driven model
# (build/model/hesper_model, built by make before signoff runs) on that fit: relock after a 100 ns loss, cold
# start at 2.8, 3.2 and 3.6 GHz, the sweep of the reference's stop phase over one period and the sweep of its
# return time over the ns before the gate's clear. Prints relock_ns, cold_lock_ns, min_pulse_stop_ps,
# min_pulse_return_ps; exits non-zero when a run failed or an expected event did not happen.
source benches/lib.sh
hesper_init
cd "$ROOT"
MODEL="$ROOT/build/model/hesper_model"
bash benches/model/fit.sh "$SIGNOFF_DIR/model_fit.txt" || die "the fit failed"
[ -x "$MODEL" ] || die "no $MODEL: run make model"
for f in model/hesper_model.cpp model/sim.hpp model/blocks.hpp $(ls rtl/*.sv | grep -v hesper_cosim); do
    [ "$MODEL" -nt "$f" ] || die "$MODEL is older than $f: run make model"
done
"$MODEL" bench "$SIGNOFF_DIR/model_fit.txt" || die "the model run failed"
