* HESPER delay cell: two inverters loaded by switched MOS capacitor banks, coarse c[2:0] and fine f[3:0].
* Coarse c[2:0] (binary 1-2-4 units) and fine f[3:0] (binary 1-2-4-8 LSBs); a code bit = 1 adds delay. Eight
* cells in series make the line (hesper_dline); the codes are shared.
*
* Switched capacitor: one PMOS a bit and a node, gate on the signal node, source and drain tied to the code bit.
* Bit = 1 (vdd): the channel forms while the node is below vdd - |Vt|, adding the gate capacitance; bit = 0: the
* channel never forms and only the overlap remains. Such a capacitor holds in the low half of the swing only,
* so a node rising sees all of it and a node falling part of it. The same banks on both nodes make every edge
* see one full and one partial load (rising input: a falls, out rises; falling input: a rises, out falls), so
* rise and fall delays stay close at every code.
* The gate-oxide capacitance moves with the process opposite to the drive (thinner oxide at ff), so the fine LSB
* moves less with the process than the fixed delay does; temperature spreads both (slow hot, fast cold).
* Every device is at the kit's one gate length, 21 nm: fine and coarse units differ in fins only, so the corners'
* length offset (xl) moves both alike and the coarse/fine ratio is set by the fin ratio.
.subckt hesper_dcell in out c0 c1 c2 f0 f1 f2 f3 vdd vss
* Inverters: slvt, whose delay spread over the corners is the smallest of the flavours; n-heavy, the same in both.
* A p device drives the edge that sees a bank's whole capacitance (a node rising from low, the channel formed),
* an n device the edge that sees part of it (a node falling, the channel forming only below vdd - |Vt|). Strong
* n and weak p give the banks a larger share of each edge, so the longest code over the shortest grows (15/10
* against 12/12) enough to span the range from the slow corner to the fast. Both inverters alike:
* each edge of the cell then sees one p-driven and one n-driven node with the same banks, so rise and fall move
* alike with the code.
Nn1  a   in vss vss nmos_slvt nfin=15 l=21n
Np1  a   in vdd vdd pmos_slvt nfin=10 l=21n
Nn2  out a  vss vss nmos_slvt nfin=15 l=21n
Np2  out a  vdd vdd pmos_slvt nfin=10 l=21n
* Tap-load dummy on node a: out carries the tap's loads and a does not, which left the fall of each cell about
* 0.2 ps faster than its rise; a p MOS capacitor (on while a is low) slows a's rise, the fall's p-driven edge.
Nda  vdd a   vdd vdd pmos_slvt nfin=3  l=21n
Nfa0 f0  a  f0  vdd pmos_slvt nfin=4  l=21n
Nfa1 f1  a  f1  vdd pmos_slvt nfin=8  l=21n
Nfa2 f2  a  f2  vdd pmos_slvt nfin=16 l=21n
Nfa3 f3  a  f3  vdd pmos_slvt nfin=32 l=21n
Nfb0 f0  out f0 vdd pmos_slvt nfin=4  l=21n
Nfb1 f1  out f1 vdd pmos_slvt nfin=8  l=21n
Nfb2 f2  out f2 vdd pmos_slvt nfin=16 l=21n
Nfb3 f3  out f3 vdd pmos_slvt nfin=32 l=21n
* Coarse bank: 50-100-200 fins, the same device as the fine bank; one unit = 50 fins against the LSB's 4, 12.5 LSB.
Nca0 c0  a  c0  vdd pmos_slvt nfin=50  l=21n
Nca1 c1  a  c1  vdd pmos_slvt nfin=100 l=21n
Nca2 c2  a  c2  vdd pmos_slvt nfin=200 l=21n
Ncb0 c0  out c0 vdd pmos_slvt nfin=50  l=21n
Ncb1 c1  out c1 vdd pmos_slvt nfin=100 l=21n
Ncb2 c2  out c2 vdd pmos_slvt nfin=200 l=21n
* the inner node's wire
Cwa  a   vss {wline*cscale}
.ends hesper_dcell
