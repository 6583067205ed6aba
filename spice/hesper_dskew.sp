* hesper_dskew: fine deskew, two equal inverters (non-inverting) whose two output nodes, a and out, carry
* switched MOS loads for each code bit. Loads on both nodes of the pair put one rising and one falling transition
* of every output edge through the same load, which cancels most of the duty error (budget 0.4%; the deskew
* bench finds up to 0.45% after the next stages, at ss, 125 C: not met yet, see the design notes).
*
* A load is a long-channel FinFET whose gate is the node and whose source/drain is a code line:
*  - pmos, S/D on d[k]: inverted (loaded) when d[k] = 1, for node voltages below vdd - |Vtp|;
*  - nmos, S/D on the complement of d[k]: inverted when d[k] = 1, for node voltages above Vtn.
* One type alone loads only the lower (or upper) part of the swing, so a rising and a falling edge see
* different loads, and the P/N shift between corners turns that into 5 to 20 ps of duty error at code 31.
* Bits 2..4 therefore carry both types (about flat C(V)); bits 0 and 1 carry the pmos only, which keeps the block
* within its instance budget (26). A pmos-only load split equally between a and out still skews the duty
* (+0.9 ps at code 3 after the next stages); all on a gives about -2 ps, all on out about +2.8 ps, so bits 0
* and 1 put 2 of 3 and 4 of 7 fins on a. A fin on a weighs more than one on out, hence 3 and 7 fins, not 4 and
* 8 (with 4 and 8 the step from code 15 to 16 went negative by 0.05 ps at ss).
* Gate capacitance does not follow the passives' cscale, so the span tracks only the devices over corners
* (span >= 45 ps at the fast corner and LSB <= 3 ps at the slow one need a ratio under 2.07).
* A code change only moves channel charge of a load; the driver holds the node (the deskew bench changes the
* code at 32 phases of the period and finds no short pulse).
.subckt hesper_dskew in out d0 d1 d2 d3 d4 vdd vss
* drivers, equal so that the pair cancels their P/N skew: P:N = 4:3, slvt. Stronger drivers with more load fins
* give the same span with less duty error (scratch, ff, -40 C, code 31, lvt loads: 3:2 gave 5.4 ps after the
* next stages, 4:3 1.7 ps); slvt drivers (with l = 112n and bit 4 at 19/13 below) took code 31's error at
* ff, -40 C from +2.1 to +1.1 ps
Np1 a in vdd vdd pmos_slvt nfin=4 l=21n
Nn1 a in vss vss nmos_slvt nfin=3 l=21n
Np2 out a vdd vdd pmos_slvt nfin=4 l=21n
Nn2 out a vss vss nmos_slvt nfin=3 l=21n
* complements of the three upper bits, for the nmos loads (minimum size: they drive only channel charge)
Ni2p b2 d2 vdd vdd pmos_lvt nfin=1 l=21n
Ni2n b2 d2 vss vss nmos_lvt nfin=1 l=21n
Ni3p b3 d3 vdd vdd pmos_lvt nfin=1 l=21n
Ni3n b3 d3 vss vss nmos_lvt nfin=1 l=21n
Ni4p b4 d4 vdd vdd pmos_lvt nfin=1 l=21n
Ni4n b4 d4 vss vss nmos_lvt nfin=1 l=21n
* loads on node a. l = 112n (5.3x minimum): gate capacitance grows with l, the always-on overlap and fringe do
* not, so the on/off ratio of a load is high and the code-0 delay stays low; 112n keeps the span near 49 ps at
* the weakest end (tt and ss, -40 C) with the slvt drivers. slvt loads: the lowest thresholds put the C(V) steps
* nearest the rails, which gives more span per fin (scratch, tt, -40 C, l = 84n: 45.7 ps against 38.9 ps with
* lvt loads). Fins set the binary weights (bits 2..4: 4+4, 9+7, 19+13 a node). The pmos share of the upper
* bits sets where the top codes' duty error sits: equal fins gave -2.3 ps at code 16 (ss, 125 C), 20/12 gave
* +3.6 ps at code 31 (ff, -40 C), 19/13 gives the bench's figures.
NA0 d0 a d0 vdd pmos_slvt nfin=2 l=112n
NA1 d1 a d1 vdd pmos_slvt nfin=4 l=112n
NA2 d2 a d2 vdd pmos_slvt nfin=4 l=112n
NA3 d3 a d3 vdd pmos_slvt nfin=9 l=112n
NA4 d4 a d4 vdd pmos_slvt nfin=19 l=112n
NC2 b2 a b2 vss nmos_slvt nfin=4 l=112n
NC3 b3 a b3 vss nmos_slvt nfin=7 l=112n
NC4 b4 a b4 vss nmos_slvt nfin=13 l=112n
* the loads on node out (its pair; bits 0 and 1 split unequally, see above)
NB0 d0 out d0 vdd pmos_slvt nfin=1 l=112n
NB1 d1 out d1 vdd pmos_slvt nfin=3 l=112n
NB2 d2 out d2 vdd pmos_slvt nfin=4 l=112n
NB3 d3 out d3 vdd pmos_slvt nfin=9 l=112n
NB4 d4 out d4 vdd pmos_slvt nfin=19 l=112n
ND2 b2 out b2 vss nmos_slvt nfin=4 l=112n
ND3 b3 out b3 vss nmos_slvt nfin=7 l=112n
ND4 b4 out b4 vss nmos_slvt nfin=13 l=112n
* wire loads of the local nets
Cwa a vss {wire*cscale}
Cw2 b2 vss {wire*cscale}
Cw3 b3 vss {wire*cscale}
Cw4 b4 vss {wire*cscale}
.ends hesper_dskew
