* HESPER delay cell: two inverters, each output node loaded by the same switched FinFET capacitor banks, coarse
* c[2:0] (binary 1-2-4 units) and fine f[3:0] (binary 1-2-4-8 LSBs), coarse unit = 12 fine LSBs by construction.
* A code bit = 1 adds delay. Eight cells in series make the line (hesper_dline); the codes are shared.
*
* Switched capacitor: one PMOS a bit and a node, gate on the signal node, source and drain tied to the code bit.
* Bit = 1 (vdd): the channel forms while the node is below vdd - |Vt|, adding the gate capacitance; bit = 0: the
* channel never forms and only the overlap remains. Such a capacitor holds in the low half of the swing only,
* so a node rising sees all of it and a node falling part of it. The same banks on both nodes make every edge
* see one full and one partial load (rising input: a falls, out rises; falling input: a rises, out falls), so
* rise and fall delays stay close at every code.
* The gate-oxide capacitance moves with the process opposite to the drive (thinner oxide at ff), so the fine LSB
* moves less with the process than the fixed delay does; temperature spreads both (slow hot, fast cold: no flavour
* shows temperature inversion at 0.7 V in these models).
* Fine and coarse banks use one device type and close lengths (39 nm, 63 nm): the corners move the drawn length by
* one offset (xl), which moved the coarse/fine ratio by 11% over the corners with 21 nm fine against 270-530 nm
* coarse devices, and by about 2% with these lengths.
* No tap-load dummy on node a: with both banks on both nodes the cell is at its 18-instance limit. The line bench
* measures what that costs: rise and fall delays of each cell differ by about 0.1 ps at the longest code (tt, -40 C).
.subckt hesper_dcell in out c0 c1 c2 f0 f1 f2 f3 vdd vss
* Inverters: slvt, whose delay spread over the corners was the smallest of the flavours (lvt and rvt, 21-42 nm,
* left no fixed delay that is under 250 ps at ss/125 C and still long enough at ff/-40 C); l = 30 nm (1.4x minimum,
* for flicker) as far as speed allows: 42 nm lifts the shortest code at ss/125 C; 4 + 4 fins: equal P and N balance
* rise and fall, and with the 1-fin, 39 nm unit below they set the fine LSB near 3 ps for the whole line at tt.
Nn1  a   in vss vss nmos_slvt nfin=4 l=30n
Np1  a   in vdd vdd pmos_slvt nfin=4 l=30n
Nn2  out a  vss vss nmos_slvt nfin=4 l=30n
Np2  out a  vdd vdd pmos_slvt nfin=4 l=30n
* Fine bank: 1-2-4-8 fins at 39 nm, one fin the LSB (a sixteenth of the whole line's LSB on each node).
Nfa0 f0  a  f0  vdd pmos_lvt nfin=1 l=39n
Nfa1 f1  a  f1  vdd pmos_lvt nfin=2 l=39n
Nfa2 f2  a  f2  vdd pmos_lvt nfin=4 l=39n
Nfa3 f3  a  f3  vdd pmos_lvt nfin=8 l=39n
Nfb0 f0  out f0 vdd pmos_lvt nfin=1 l=39n
Nfb1 f1  out f1 vdd pmos_lvt nfin=2 l=39n
Nfb2 f2  out f2 vdd pmos_lvt nfin=4 l=39n
Nfb3 f3  out f3 vdd pmos_lvt nfin=8 l=39n
* Coarse bank: 8-16-32 fins at 63 nm. One unit = 8 fins x 63 nm of gate against the LSB's 1 x 39 nm, about 12.8
* LSB once the overlap (which does not switch) is counted. 8 fins a unit rather than fewer, longer ones: their
* overlap is the fixed load that lifts the shortest code at ff/-40 C, so that the longest code reaches 390 ps there
* while the shortest stays under 250 ps at ss/125 C.
Nca0 c0  a  c0  vdd pmos_lvt nfin=8  l=63n
Nca1 c1  a  c1  vdd pmos_lvt nfin=16 l=63n
Nca2 c2  a  c2  vdd pmos_lvt nfin=32 l=63n
Ncb0 c0  out c0 vdd pmos_lvt nfin=8  l=63n
Ncb1 c1  out c1 vdd pmos_lvt nfin=16 l=63n
Ncb2 c2  out c2 vdd pmos_lvt nfin=32 l=63n
* the inner node's wire
Cwa  a   vss {wline*cscale}
.ends hesper_dcell
