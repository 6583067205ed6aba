* HESPER wire loads: every local net of every block carries one of these, times {cscale}.
* wline: delay cells; wsel: phase selector, ring and toggle flop; wire: all other blocks.
* The wire-doubling report overrides wline and wsel with 0.30f and reruns every row.
.param wline=0.15f wsel=0.15f wire=0.15f
