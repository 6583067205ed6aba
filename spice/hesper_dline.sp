* HESPER delay line: eight hesper_dcell in series, ph0 in, ph8 out.
* Coarse c[2:0] and fine f[3:0] are shared by all cells. Each tap ph1..ph8 carries its wire and dummies, so that
* every cell, and the input buffer that drives ph0 in hesper_top, drives the same load: a next-cell input, a
* phase-selector input and a sampler input. ph0 carries the real three (cell 1, selector ph0, sampler clk);
* ph1..ph7 carry a real cell and selector input and a dummy of the sampler's; ph8 the real sampler d and dummies
* of a cell and a selector input. The selector and the sampler are the parent's.
.subckt hesper_dline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss
X1 ph0 ph1 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X2 ph1 ph2 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X3 ph2 ph3 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X4 ph3 ph4 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X5 ph4 ph5 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X6 ph5 ph6 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X7 ph6 ph7 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X8 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
* ph1..ph7: dummy of the sampler's d input, an n MOS capacitor (gate on the tap; source, drain and bulk on vss),
* 12 fins: the pin is six nfin=1 pair devices and a 1n/3p dummy inverter; no p gate on the tap, which would
* slow the rises more than the falls.
Nsd1 vss ph1 vss vss nmos_lvt nfin=12 l=21n
Nsd2 vss ph2 vss vss nmos_lvt nfin=12 l=21n
Nsd3 vss ph3 vss vss nmos_lvt nfin=12 l=21n
Nsd4 vss ph4 vss vss nmos_lvt nfin=12 l=21n
Nsd5 vss ph5 vss vss nmos_lvt nfin=12 l=21n
Nsd6 vss ph6 vss vss nmos_lvt nfin=12 l=21n
Nsd7 vss ph7 vss vss nmos_lvt nfin=12 l=21n
* ph8: dummy next cell, a whole hesper_dcell on the codes, its output xc8 on a tap's wire. Its first inverter
* drives a node a with a's banks, as in every real cell, so ph8 sees a real cell's Miller charge, and in time: the
* inverter alone into a wire (as drawn before) switched in about 2 ps at ff, half of vdd in one 3 ps step of the
* whole-DLL deck, its fastest node, where that deck's Newton failed (design notes, deck A's start).
X9 ph8 xc8 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
* ph8: dummy selector input (the selector's phase devices, nfin=2 n and p)
Nd8sn xp8 ph8 vss vss nmos_lvt nfin=2 l=21n
Nd8sp xp8 ph8 vdd vdd pmos_lvt nfin=2 l=21n
Cw1 ph1 vss {wline*cscale}
Cw2 ph2 vss {wline*cscale}
Cw3 ph3 vss {wline*cscale}
Cw4 ph4 vss {wline*cscale}
Cw5 ph5 vss {wline*cscale}
Cw6 ph6 vss {wline*cscale}
Cw7 ph7 vss {wline*cscale}
Cw8 ph8 vss {wline*cscale}
* the dummies' own outputs (xc8: the dummy cell's, a tap's wire)
Cwc8 xc8 vss {wline*cscale}
Cwp8 xp8 vss {wline*cscale}
.ends hesper_dline
