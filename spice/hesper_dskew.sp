* hesper_dskew: fine deskew line, two equal inverters with switched MOS loads on both nodes, 5 code bits.
* The pair (a and out) puts one rising and one falling transition of every output edge through loads of the same
* bit, which cancels the first-order duty error at any code (its share: 0.4%, see the design notes).
*
* A load is a FinFET capacitor whose gate is the node and whose source/drain is a code line:
*  - pmos, S/D on d[k]: inverted (loaded) when d[k] = 1, for node voltages below vdd - |Vtp|;
*  - nmos, S/D on dn[k], the complement of d[k]: inverted when d[k] = 1, for node voltages above Vtn.
* A pmos load holds back the lower part of a node's swing, an nmos load the upper part. On a rising node the lower
* part comes before its mid-rail crossing, on a falling node after it. So a pmos-heavy a and an nmos-heavy out
* delay the output's fall more than its rise, and the reverse split the rise: the split is the lever that sets the
* duty error's growth with the code, the same for every bit (a: 63% pmos, out: 49%; equal splits left the
* falling output ahead, more so the longer the code).
* d[k] and dn[k] come from hesper_cdrv, released by the same latch, so a bit's n and p loads switch together.
* Every load is at the kit's one gate length: the switched part (the channel) grows with the fins, the always-on
* overlap and fringe with them, so the code-0 delay carries that fixed share (fins a node and bit: 10/20/40/80/160,
* bit 4 above bits 0..3 by one LSB). Gate capacitance does not follow the passives' cscale, so the span tracks
* only the devices over corners (span >= 45 ps at the fast corner and LSB <= 3 ps at the slow one need a ratio
* under 2.07).
* A load turning on moves its channel charge into the node, toward mid-rail, as fast as its code line moves; the
* code drivers' output inverters are sized to one fan-out, so the lines move slower than the drivers here restore
* a held node.
.subckt hesper_dskew in out d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n vdd vss
* drivers, equal so that the pair cancels their P/N skew: P:N = 4:3, slvt
Np1 a in vdd vdd pmos_slvt nfin=4 l=21n
Nn1 a in vss vss nmos_slvt nfin=3 l=21n
Np2 out a vdd vdd pmos_slvt nfin=4 l=21n
Nn2 out a vss vss nmos_slvt nfin=3 l=21n
* loads on node a (pmos-heavy). slvt: the lowest thresholds put the C(V) steps nearest the rails, which gives the
* most span per fin.
NA0 d0 a d0 vdd pmos_slvt nfin=6 l=21n
NA1 d1 a d1 vdd pmos_slvt nfin=13 l=21n
NA2 d2 a d2 vdd pmos_slvt nfin=25 l=21n
NA3 d3 a d3 vdd pmos_slvt nfin=50 l=21n
NA4 d4 a d4 vdd pmos_slvt nfin=101 l=21n
NC0 d0n a d0n vss nmos_slvt nfin=4 l=21n
NC1 d1n a d1n vss nmos_slvt nfin=7 l=21n
NC2 d2n a d2n vss nmos_slvt nfin=15 l=21n
NC3 d3n a d3n vss nmos_slvt nfin=30 l=21n
NC4 d4n a d4n vss nmos_slvt nfin=59 l=21n
* the loads on node out (its pair, nmos-heavier)
NB0 d0 out d0 vdd pmos_slvt nfin=5 l=21n
NB1 d1 out d1 vdd pmos_slvt nfin=10 l=21n
NB2 d2 out d2 vdd pmos_slvt nfin=20 l=21n
NB3 d3 out d3 vdd pmos_slvt nfin=39 l=21n
NB4 d4 out d4 vdd pmos_slvt nfin=78 l=21n
ND0 d0n out d0n vss nmos_slvt nfin=5 l=21n
ND1 d1n out d1n vss nmos_slvt nfin=10 l=21n
ND2 d2n out d2n vss nmos_slvt nfin=20 l=21n
ND3 d3n out d3n vss nmos_slvt nfin=41 l=21n
ND4 d4n out d4n vss nmos_slvt nfin=82 l=21n
* wire load of the local net
Cwa a vss {wire*cscale}
.ends hesper_dskew
