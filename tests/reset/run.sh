#!/bin/bash
# The logic's reset test in Icarus: builds tests/reset/hesper_reset_tb.sv with the RTL and runs it. Prints the
# bench's lines and its `N passed, N failed`; exits non-zero on a failed check or when the test could not run.
set -uo pipefail
out=${1:-build/tests/reset}
shift || true
mkdir -p "$out"
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
if ! "$IVERILOG" -g2012 -o "$out/reset_tb.vvp" -s hesper_reset_tb tests/reset/hesper_reset_tb.sv "$@" \
        > "$out/build.log" 2>&1; then
    cat "$out/build.log" >&2
    echo "reset test: iverilog could not build the bench" >&2
    echo "0 passed, 1 failed"
    exit 1
fi
"$VVP" -n "$out/reset_tb.vvp" > "$out/run.log" 2>&1
rc=$?
grep -E '^(pass|FAIL) ' "$out/run.log"
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/run.log" | tail -n 1)
if [ -z "$summary" ]; then
    tail -n 20 "$out/run.log" >&2
    echo "reset test: the bench printed no summary (vvp exit $rc)" >&2
    echo "0 passed, 1 failed"
    exit 1
fi
echo "$summary"
nfail=${summary#*, }; nfail=${nfail%% *}
[ "$rc" -eq 0 ] && [ "$nfail" -eq 0 ]
