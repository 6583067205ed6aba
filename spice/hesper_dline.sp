* HESPER delay line: eight hesper_dcell in series, ph0 in, ph8 out; coarse c[2:0] and fine f[3:0] shared by all
* cells. Each tap ph1..ph8 carries its wire. ph8 also carries a dummy of a cell input (the 4+4-fin, 30 nm gate of
* the next cell's first inverter), so the last cell drives the same load as the other seven and its spacing
* matches theirs; the taps' own loads (selector, sampler) are the parent's.
.subckt hesper_dline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss
X1 ph0 ph1 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X2 ph1 ph2 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X3 ph2 ph3 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X4 ph3 ph4 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X5 ph4 ph5 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X6 ph5 ph6 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X7 ph6 ph7 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X8 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
* dummy next-cell input on ph8 (same devices as a cell's first inverter, output side tied to the rails)
Nd8n vss ph8 vss vss nmos_slvt nfin=4 l=30n
Nd8p vdd ph8 vdd vdd pmos_slvt nfin=4 l=30n
Cw1 ph1 vss {wline*cscale}
Cw2 ph2 vss {wline*cscale}
Cw3 ph3 vss {wline*cscale}
Cw4 ph4 vss {wline*cscale}
Cw5 ph5 vss {wline*cscale}
Cw6 ph6 vss {wline*cscale}
Cw7 ph7 vss {wline*cscale}
Cw8 ph8 vss {wline*cscale}
.ends hesper_dline
