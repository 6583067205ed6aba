#!/usr/bin/env bash
# stblocks: smoke bench of the self-test's analog blocks at one corner (hesper_ladder, hesper_rcavg, hesper_stcmp).
#   ladder: all 32 codes with en=1, 10 ns each, then en=0  -> ladder_err_pct, ladder_on_ua, ladder_off_ua
#   rcavg:  3.2 GHz square waves of 46% and 54% duty from an inverter pair of hesper_obuf's last-stage size into
#           15 fF (the duty is measured at the rcavg input), 260 ns from a 0.5*vdd start,
#           averaged over the last 32 ns                 -> rcavg_err_pct, ripple_pct
#           (the drivers' operating point from a .nodeset: a false one at ff, -40 C, 0.735 V without it)
#   stcmp:  +-2 mV decisions at 0.4, 0.5 and 0.6 vdd with swap 0 and 1, then a 0.25 mV sweep over +-2 mV about
#           0.5*vdd with each swap                        -> stcmp_ok, stcmp_offset_mv, stcmp_offset_swapped_mv
# Figures come from meas/stblocks.cpp; it exits non-zero if a measure finds nothing.
source benches/lib.sh
hesper_init
D=$SIGNOFF_DIR
make -s build/meas/stblocks >&2 || die "cannot build meas/stblocks"
TOOL=$(hesper_tool stblocks)

# ---- ladder: code k = t4..t0 held over [10k, 10k+10) ns by binary-counting pulses; en falls at 320 ns ----
# (default solver: with KLU the operating point met a singular matrix before gmin stepping; the deck is cheap)
cat > "$D/ladder_body.sp" <<'DECK'
vdl vdd 0 {vdd}
vdc vdc 0 {vdd}
* en and the code from logic cells: each source is the complement, through an inverter on the cells' supply
ven enn 0 pwl(0 0 320n 0 320.02n {vdd})
vt0 t0n 0 pulse({vdd} 0 10n 10p 10p 9.99n 20n)
vt1 t1n 0 pulse({vdd} 0 20n 10p 10p 19.99n 40n)
vt2 t2n 0 pulse({vdd} 0 40n 10p 10p 39.99n 80n)
vt3 t3n 0 pulse({vdd} 0 80n 10p 10p 79.99n 160n)
vt4 t4n 0 pulse({vdd} 0 160n 10p 10p 159.99n 320n)
xien enn en vdc 0 bench_inv n=1 p=2
xit0 t0n t0 vdc 0 bench_inv n=1 p=2
xit1 t1n t1 vdc 0 bench_inv n=1 p=2
xit2 t2n t2 vdc 0 bench_inv n=1 p=2
xit3 t3n t3 vdc 0 bench_inv n=1 p=2
xit4 t4n t4 vdc 0 bench_inv n=1 p=2
xl en t0 t1 t2 t3 t4 tap vdd 0 hesper_ladder
cload tap 0 {2f*cscale}   $ the comparator's swap switch, hold cap side and a wire
.control
tran 10p 350n 0 50p
let ivdd = -i(vdl)
set wr_singlescale
set wr_vecnames
wrdata ladder.dat v(tap) v(vdd) ivdd
echo hesper_done
.endc
.end
DECK

# ---- rcavg: two instances, 46% and 54% duty (width at the 50% crossing = D*T) ----
# The .nodeset puts the driver pairs' nodes where the sources' start (0 V) holds them: at ff, -40 C, 0.735 V (the
# crossing xf_heavy) the operating point otherwise met a false solution (the first stages' outputs at -50 and
# +50 mV with their inputs at 0 V, 6e6 A out of the drivers' supply), then "Timestep too small; initial
# timepoint". A nodeset only guides the search for the point; it adds no element (at tt every figure is as before,
# the waveforms within 1e-10 V).
cat > "$D/rcavg_body.sp" <<'DECK'
vdr vdd 0 {vdd}
vdb vdb 0 {vdd}
* clk_smp as hesper_obuf's last stage drives it (32 p and 22 n fins into 15 fF), from an inverter pair
vin46 s46 0 pulse(0 {vdd} 0 15p 15p {0.46*312.5p-15p} 312.5p)
vin54 s54 0 pulse(0 {vdd} 0 15p 15p {0.54*312.5p-15p} 312.5p)
xd46a s46 m46 vdb 0 bench_inv n=8 p=12
xd46b m46 in46 vdb 0 bench_inv n=22 p=32
xd54a s54 m54 vdb 0 bench_inv n=8 p=12
xd54b m54 in54 vdb 0 bench_inv n=22 p=32
c46 in46 0 15f
c54 in54 0 15f
xa in46 out46 vdd 0 hesper_rcavg
xb in54 out54 vdd 0 hesper_rcavg
.ic v(out46)={0.5*vdd} v(xa.mid)={0.5*vdd} v(out54)={0.5*vdd} v(xb.mid)={0.5*vdd}
* the drivers' nodes as their 0 V inputs set them, for the operating point (a false one at ff, -40 C, 0.735 V)
.nodeset v(m46)={vdd} v(m54)={vdd} v(in46)=0 v(in54)=0
.control
tran 1p 260n 228n
set wr_singlescale
set wr_vecnames
wrdata rcavg.dat v(in46) v(out46) v(in54) v(out54) v(vdd)
echo hesper_done
.endc
.end
DECK

# ---- stcmp: a schedule of compares, 7 ns each: clk low 6 ns (inputs and swap change 20 ps in), high 1 ns.
# The low phase lets the 150 kOhm side settle from the last decision's kickback and a code change (the block's
# timing rule). Step 2 ps, default solver: with KLU, or at a 5 ps step, the regeneration met "timestep too small"
# (see the design notes). ----
# One line a compare: kind (dummy after a common-mode or swap change, check, sweep0, sweep1), cm (fraction of
# vdd), dv (V, inp - inn), swap. inp is driven stiffly (as rcavg's 100 fF end); inn through 150 kOhm and 2 fF
# (as the ladder's tap seen through the tree). The digital inputs (en, code, swap, clk) come from inverters.
TC=7e-9
THIGH=1e-9
{
    for sw in 0 1; do
        for cm in 0.5 0.4 0.6; do
            echo "dummy $cm 0.002 $sw"
            echo "check $cm 0.002 $sw"
            echo "check $cm -0.002 $sw"
        done
    done
    for sw in 0 1; do
        echo "dummy 0.5 -0.002 $sw"
        for i in $(seq 0 16); do echo "sweep$sw 0.5 $(awk -v i=$i 'BEGIN{printf "%.5f", -0.002 + 0.00025*i}') $sw"; done
    done
} > "$D/stcmp_plan.txt"
N=$(wc -l < "$D/stcmp_plan.txt")
# PWL sources from the schedule: the value of compare n holds from n*TC+20p to (n+1)*TC. Values are expressions
# of the corner's {vdd}, so no behavioural source sits in the deck.
pwl() {  # awk expression of the schedule's columns (cm = $2, dv = $3, swap = $4) -> pwl(...)
    awk -v tc=$TC "BEGIN{s=\"\"} {t=(NR-1)*tc; v=$1; if (NR==1) s=sprintf(\"0 %s\", v); else s=s sprintf(\" %.6g %s %.6g %s\", t, prev, t+20e-12, v); prev=v} END{print \"pwl(\" s \")\"}" "$D/stcmp_plan.txt"
}
TSTOP=$(awk -v n=$N -v tc=$TC 'BEGIN{printf "%.6g", (n+1)*tc}')
cat > "$D/stcmp_body.sp" <<DECK
vdc vdd 0 {vdd}
vinp inp 0 $(pwl '"{" $2 "*vdd+" $3 "}"')
vinn innsrc 0 $(pwl '"{" $2 "*vdd}"')
rinn innsrc inn {150k*rscale}   $ the ladder's output impedance, about
cinn inn 0 {2f*cscale}
* swap and clk from logic cells (the source is the complement, an inverter follows)
vdg vdg 0 {vdd}
vsw swapn 0 $(pwl '"{(1-" $4 ")*vdd}"')
vclk clkn 0 pulse({vdd} 0 6n 20p 20p 0.98n 7n)
xisw swapn swap vdg 0 bench_inv n=1 p=2
xick clkn clk vdg 0 bench_inv n=1 p=2
xc inp inn swap clk out vdd 0 hesper_stcmp
cout out 0 {1f*cscale}         $ a logic input and its wire
.control
tran 2p $TSTOP
set wr_singlescale
set wr_vecnames
wrdata stcmp.dat v(inp) v(inn) v(clk) v(out) v(vdd)
echo hesper_done
.endc
.end
DECK

for deck in ladder rcavg stcmp; do
    hesper_deck "$D/$deck.sp" "$D/${deck}_body.sp" benches/bench_inv.inc
    hesper_run "$D/$deck.sp"
done

"$TOOL" "$D/ladder.dat" 10e-9 "$D/rcavg.dat" "$D/stcmp.dat" "$D/stcmp_plan.txt" $TC $THIGH
