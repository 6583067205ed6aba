#!/usr/bin/env bash
# The start check of deck A: the loop bench's deck (benches/loop/deckA.sh, the same cards) for its first TSTOP
# (default 5 ns: the supply's ramp, the resets, the receiver's enable at 2 ns, the divider's and the code drivers'
# first clk_dll edges) at each reference period given, one ngspice after another. Not a sign-off bench: a design
# check that the start converges at any period of the range, not at 3.2 GHz alone (design notes, deck A's start).
# It runs in signoff's environment of one corner (SIGNOFF_DIR, _HEADER, _NETLIST with the loop bench's cells,
# _CORNER, _VDD ...), like a bench:
#   bash benches/loop/start.sh base 277.8 280 312.5 357.1      (periods in ps; TSTOP=5n PRESET="4 0" by default)
# Each period runs in $SIGNOFF_DIR/start_<period>; one line a period: ran past TSTOP, or stopped at t (with
# ngspice's first singular node), and the deck's CPU seconds. The preset is written at 22 and 32 ns (dll_regs),
# past a 5 ns slice, so the slice does not depend on it. Exits non-zero if any period stopped.
source benches/lib.sh
source benches/dll_deck.sh
source benches/loop/deckA.sh
hesper_init
cd "$ROOT"
[ $# -gt 0 ] || die "give the reference periods in ps"
TSTOP=${TSTOP:-5n}
read -r PRE_C PRE_F <<< "${PRESET:-4 0}"
STEP=3p                          # deck A's step (benches/loop/run.sh)
dll_transistors_only loop
dll_cosim
BASE=$SIGNOFF_DIR
failed=0
for tps in "$@"; do
    SIGNOFF_DIR=$BASE/start_$tps
    hesper_init
    T=${tps}e-12
    TMAX=$TSTOP
    dll_regs "$SIGNOFF_DIR/regs.txt" "$PRE_C" "$PRE_F"
    loopA_body > "$SIGNOFF_DIR/deckA.body"
    hesper_deck "$SIGNOFF_DIR/deckA.sp" "$SIGNOFF_DIR/deckA.body" benches/bench_ref.inc spice/hesper_dline.sp \
        spice/hesper_top.sp
    t0=$(date -u +%H:%M:%S)
    (cd "$SIGNOFF_DIR" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b deckA.sp > deckA.log 2> deckA.err) || true
    cpu=$(awk '{printf "%.1f", $1 + $2}' "$SIGNOFF_DIR/cpu.txt" 2>/dev/null || echo "?")
    reached=$(awk '/^time\[length\(time\)-1\]/ {print $NF}' "$SIGNOFF_DIR/deckA.log")
    sing=$(grep -m1 -o "check node [^ ]*" "$SIGNOFF_DIR/deckA.err" | cut -d" " -f3 || true)
    if grep -qi "timestep too small" "$SIGNOFF_DIR/deckA.err" "$SIGNOFF_DIR/deckA.log" || [ -z "$reached" ]; then
        echo "T = $tps ps: stopped at ${reached:-?} s (singular node ${sing:-none}), start $t0 UTC, $cpu CPU s"
        failed=1
    else
        echo "T = $tps ps: ran past $TSTOP (to $reached s, $(hesper_counts "$SIGNOFF_DIR/deckA.log")), start $t0 UTC, $cpu CPU s"
    fi
done
exit $failed
