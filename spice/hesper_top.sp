* hesper_top: the HESPER clock path.
* Analog blocks from the reference receiver to the 15 fF sampling load.
* A parent: instances and the wire loads of the nets between blocks only. The self-test blocks (hesper_stcmp,
* hesper_ladder, hesper_rcavg) hang on clk_smp beside this and are left out of the loop decks.
* ph0 and ph8 meet at the sampler with the same edge: ph0 comes from ibuf, a replica of the delay cell at the same
* codes, and ph8 from cell 8, both with the same banks on their output node and the same load (hesper_dline
* carries the dummies), so the two edges stay alike at every code and corner. The receiver drives ck: ibuf and
* the divider's clock.
*
* Logic-side ports: codes c[2:0] f[3:0], deskew d[4:0] (into the code drivers, which release them to the loads at
* clk_dll's fall), step_req, out_en, gate_clr, rstb_ring (active-low ring and toggle-flop reset), rx_en; early and
* clk_dll back to the logic.
.subckt hesper_top refp refn rx_en clk_smp early clk_dll rstb_div
+ c0 c1 c2 f0 f1 f2 f3 step_req rstb_ring out_en gate_clr d0 d1 d2 d3 d4 vdd vss
Xcdrv  clk_dll c0 c1 c2 f0 f1 f2 f3 d0 d1 d2 d3 d4 lc0 lc1 lc2 lf0 lf1 lf2 lf3 ld0 ld1 ld2 ld3 ld4
+      ld0n ld1n ld2n ld3n ld4n vdd vss hesper_cdrv
Xrx    refp refn rx_en ph2 ck vdd vss hesper_rx
Xibuf  ck ph0 lc0 lc1 lc2 lf0 lf1 lf2 lf3 vdd vss hesper_dcell
Xline  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 lc0 lc1 lc2 lf0 lf1 lf2 lf3 vdd vss hesper_dline
Xsamp  ph0 ph8 early vdd vss hesper_sampler
Xdiv   ck rstb_div clk_dll vdd vss hesper_div8
Xsel   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 s4 s5 s6 s7 q qb pa pb vdd vss hesper_psel
Xtfl   pa pb step_req rstb_ring q qb vdd vss hesper_tflop
Xring  q rstb_ring s0 s1 s2 s3 s4 s5 s6 s7 vdd vss hesper_ring
Xgate  pa out_en gate_clr pg vdd vss hesper_ogate
Xdsk   pg pd ld0 ld1 ld2 ld3 ld4 ld0n ld1n ld2n ld3n ld4n vdd vss hesper_dskew
Xobuf  pd clk_smp vdd vss hesper_obuf
* Tap loads: ph0 sees cell 1, the selector's ph0 and the sampler's clk; ph1..ph7 a cell and a selector input and
* ph8 the sampler's d, each with hesper_dline's dummies for the rest, so ibuf and every cell drive the same load;
* ph2 also carries the receiver's release input rel (one n and one p fin, 1 to 2% of the tap's gate load; the line
* bench loads its ph2 alike): the receiver holds ck high from its rise until ph2 has risen, three cells later.
* Wire loads of the nets between blocks (ph1..ph8 are loaded inside hesper_dline).
Cw_ck  ck vss {wline*cscale}
* The line's code lines run past ibuf and the eight cells: a wire a cell. The deskew code lines and their
* complements: one wire each.
Cw_lc0 lc0 vss {9*wline*cscale}
Cw_lc1 lc1 vss {9*wline*cscale}
Cw_lc2 lc2 vss {9*wline*cscale}
Cw_lf0 lf0 vss {9*wline*cscale}
Cw_lf1 lf1 vss {9*wline*cscale}
Cw_lf2 lf2 vss {9*wline*cscale}
Cw_lf3 lf3 vss {9*wline*cscale}
Cw_ld0 ld0 vss {wire*cscale}
Cw_ld1 ld1 vss {wire*cscale}
Cw_ld2 ld2 vss {wire*cscale}
Cw_ld3 ld3 vss {wire*cscale}
Cw_ld4 ld4 vss {wire*cscale}
Cw_ld0n ld0n vss {wire*cscale}
Cw_ld1n ld1n vss {wire*cscale}
Cw_ld2n ld2n vss {wire*cscale}
Cw_ld3n ld3n vss {wire*cscale}
Cw_ld4n ld4n vss {wire*cscale}
Cw_ph0 ph0 vss {wline*cscale}
Cw_ear early vss {wire*cscale}
Cw_clk clk_dll vss {wire*cscale}
Cw_q   q vss {wsel*cscale}
Cw_qb  qb vss {wsel*cscale}
Cw_pa  pa vss {wsel*cscale}
Cw_pb  pb vss {wsel*cscale}
Cw_s0  s0 vss {wsel*cscale}
Cw_s1  s1 vss {wsel*cscale}
Cw_s2  s2 vss {wsel*cscale}
Cw_s3  s3 vss {wsel*cscale}
Cw_s4  s4 vss {wsel*cscale}
Cw_s5  s5 vss {wsel*cscale}
Cw_s6  s6 vss {wsel*cscale}
Cw_s7  s7 vss {wsel*cscale}
Cw_pg  pg vss {wire*cscale}
Cw_pd  pd vss {wire*cscale}
* The converter's sampling switch: 15 fF at clk_smp (a load of the product, not a passive of HESPER).
Cload  clk_smp vss 15f
.ends hesper_top
