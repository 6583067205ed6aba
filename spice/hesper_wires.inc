* HESPER wire loads: every local net of every block carries one of these, times {cscale}.
* wline: delay cells; wsel: phase selector, ring and toggle flop; wire: all other blocks.
* hesper_wires_doubled.inc is the wire set `doubled`: wline and wsel at 0.30f, the wire-doubling run.
.param wline=0.15f wsel=0.15f wire=0.15f
