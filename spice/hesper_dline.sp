* HESPER delay line: eight hesper_dcell in series, ph0 in, ph8 out; coarse c[2:0] and fine f[3:0] shared by all
* cells. Each tap ph1..ph8 carries its wire and dummies, so that every cell, and the input buffer that drives ph0
* in hesper_top, drives the same load: a next-cell input, a phase-selector input and a sampler input. ph0 carries
* the real three (cell 1, selector ph0, sampler clk); ph1..ph7 carry a real cell and selector input and a dummy of
* the sampler's; ph8 the real sampler d and dummies of a cell and a selector input. The selector and the sampler
* are the parent's.
.subckt hesper_dline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss
X1 ph0 ph1 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X2 ph1 ph2 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X3 ph2 ph3 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X4 ph3 ph4 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X5 ph4 ph5 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X6 ph5 ph6 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X7 ph6 ph7 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
X8 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd vss hesper_dcell
* ph1..ph7: dummy of the sampler's d input. The pin is six nfin=1 pair devices and a 1n/3p dummy inverter; as a
* load on a cell output at (3,13), tt, it adds 0.94 ps to the rise and 1.15 ps to the fall. Inverter n6/p2 adds
* 1.09 / 1.01 ps (n4/p4 1.16 / 0.89, n6/p3 1.25 / 1.10): within 0.15 ps on both edges, with two devices.
Nsd1n xs1 ph1 vss vss nmos_lvt nfin=6 l=21n
Nsd1p xs1 ph1 vdd vdd pmos_lvt nfin=2 l=21n
Nsd2n xs2 ph2 vss vss nmos_lvt nfin=6 l=21n
Nsd2p xs2 ph2 vdd vdd pmos_lvt nfin=2 l=21n
Nsd3n xs3 ph3 vss vss nmos_lvt nfin=6 l=21n
Nsd3p xs3 ph3 vdd vdd pmos_lvt nfin=2 l=21n
Nsd4n xs4 ph4 vss vss nmos_lvt nfin=6 l=21n
Nsd4p xs4 ph4 vdd vdd pmos_lvt nfin=2 l=21n
Nsd5n xs5 ph5 vss vss nmos_lvt nfin=6 l=21n
Nsd5p xs5 ph5 vdd vdd pmos_lvt nfin=2 l=21n
Nsd6n xs6 ph6 vss vss nmos_lvt nfin=6 l=21n
Nsd6p xs6 ph6 vdd vdd pmos_lvt nfin=2 l=21n
Nsd7n xs7 ph7 vss vss nmos_lvt nfin=6 l=21n
Nsd7p xs7 ph7 vdd vdd pmos_lvt nfin=2 l=21n
* ph8: dummy next-cell input (a cell's first inverter, 4+4 fins slvt, 30 nm), drawn as an inverter with its own
* output so that its gate sees the same Miller charge as a real cell's (a gate with source and drain tied does not)
Nd8n xc8 ph8 vss vss nmos_slvt nfin=4 l=30n
Nd8p xc8 ph8 vdd vdd pmos_slvt nfin=4 l=30n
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
* the dummies' own outputs
Cws1 xs1 vss {wline*cscale}
Cws2 xs2 vss {wline*cscale}
Cws3 xs3 vss {wline*cscale}
Cws4 xs4 vss {wline*cscale}
Cws5 xs5 vss {wline*cscale}
Cws6 xs6 vss {wline*cscale}
Cws7 xs7 vss {wline*cscale}
Cwc8 xc8 vss {wline*cscale}
Cwp8 xp8 vss {wline*cscale}
.ends hesper_dline
