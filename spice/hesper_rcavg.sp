* hesper_rcavg: the self-test's two-section R-C average of clk_smp.
* No active device in the path, so the average is exactly duty*vdd of a rail-to-rail input and tracks the
* ladder's vdd ratio.
* Why two sections: one 20 ns R-C leaves 0.39% of vdd p-p of 3.2 GHz ripple at tt (0.61% at ff, computed), which the
* comparator samples at a random phase, against a 0.2% share. Two sections give a dominant time constant of
* 22 ns at tt (about the 20 ns of settling budgeted) and 0.008% p-p ripple.
*   Poles at tt: 22.2 ns and 1.8 ns. At ss (rscale = cscale = 1.2) 32 ns; at ff (0.8) 14 ns.
* The 100 kOhm input resistor (>= 100 kOhm) is the only load on clk_smp's 15 fF node: 3.5 uA peak, under 1%
* of the buffer's drive, and the 40 fF it hides lies behind it. The comparator's kickback lands on the 100 fF end.
.subckt hesper_rcavg in out vdd vss
R1 in mid {100k*rscale}      $ input resistor: isolates clk_smp (>= 100 kOhm)
C1 mid vss {40f*cscale}      $ first pole ~1.8 ns: removes most of the 3.2 GHz ripple
R2 mid out {100k*rscale}     $ second section
C2 out vss {100f*cscale}     $ dominant pole ~22 ns; holds the comparator's kickback to ~1 mV/fC
Cw_mid mid vss {wire*cscale} $ wire load, the only local net
.ends hesper_rcavg
