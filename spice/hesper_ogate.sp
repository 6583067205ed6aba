* hesper_ogate: the output gate, enabled and cleared on whole pulses.
* out = in AND en2, where en2 is en retimed by two static flops on the falling edge
* of in: en2 changes only just after in falls, so out starts and stops with whole high phases of in. clr (the
* watchdog's, active high) acts only while in is low: it writes 0 into each flop's master, which holds while in
* is low, and the slave, transparent then, passes it on. A clr that arrives in a high phase waits for the fall
* (the pulse in flight stays whole); with in stopped (low) it clears both flops at once. The flops are static
* (transmission-gate latches, NOR feedback in the master), so a stopped input holds them.
* An input stopped high (a reference held with refp above refn keeps every phase high) gives no fall for the clear
* to wait for. A long-high detector gives it one: node hl charges from ck (in's copy) through an RC of ideal passives
* while out is high (in high, gate open), and one N device resets it whenever gb is high (in low, or the gate closed).
* Once in has been high far longer than any running high phase, hl AND clr takes the flops' clock low as a fall
* of in would: the masters hold and take clr's 0, the slaves pass it, e2 falls and out falls. The pulse so ended
* has lasted the detector's delay (about 0.7 RC, several running periods), so it is no runt. The detector acts
* only with clr high, so it can only close the gate (a flop clocked by it under clr takes 0), never open it; with
* the gate already closed gb is high, hl stays reset and nothing changes.
*
* Flop (D -> Q on the falling edge of in, Q = 0 after a low phase under clr):
*   master: m = D while in is high; mb = not m; in hold (in low), m <- NOR(mb, clr), so clr writes m = 0
*   slave:  s = mb while in is low; Q = not s; in hold (in high), s <- not Q, so clr cannot reach Q then
.subckt hesper_ogate in en clr out vdd vss
* local clock: ckb = NAND(in, x), ck = not ckb, so that in itself sees one small gate (plus the NAND below), as
* an inverter of in did; x = NOT(hl AND clr) is high but for a long high under clr (below)
Nckbp ckb in vdd vdd pmos_lvt nfin=2 l=21n
Nckbx ckb x vdd vdd pmos_lvt nfin=1 l=21n    $ pulls ckb up only on the detector's slow edge
Nckbn ckb in cks vss nmos_lvt nfin=2 l=21n    $ in at the output side of the stack: its rise starts at once
Nckbs cks x vss vss nmos_lvt nfin=4 l=21n     $ x (high but for a long high) on the supply side, twice in's fins,
*                                               so that ckb falls about as fast as from the inverter it replaces
Nckp ck ckb vdd vdd pmos_lvt nfin=2 l=21n
Nckn ck ckb vss vss nmos_lvt nfin=2 l=21n
* ---- long-high detector: hl = ck (in's copy inside the gate) through R into C while gb is low, reset to 0 while gb
* is high. R hangs on ck, not on in: on in, its current slowed in's rise against its fall and moved the output's
* duty (design notes); ck drives only the flops' gates. Once x falls, ck falls and the flops clear; gb then rises and
* holds hl reset, so x returns high with the gate closed
* RC 2 ns x rscale x cscale (1.3 to 2.9 ns over the corners): in a running high phase (180 ps at most, 2.8 GHz)
* hl stays under a seventh of vdd; x falls once hl passes about half of vdd, near 0.7 RC after in rose
Rhl ck hl {200k*rscale}
Chl hl vss {10f*cscale}
Nhlr hl gb vss vss nmos_sram nfin=1 l=21n     $ reset: one fin empties 10 fF within a low phase; sram: little
*                                               leakage against R's 3.5 uA while the gate is open and in high
* x = NOT(hl AND clr) with no stack: the n device gated by hl pulls x down to clrb = not clr, so that no node
* between two devices floats at DC. hl low: x high through the p device on hl. hl high, clr low: clrb and the p
* device on clr hold x high. hl and clr high: x low. Minimum size, lvt (a slow level): its switching point in hl,
* about half of vdd, is over three times what a running high phase leaves on hl.
Nclbp clrb clr vdd vdd pmos_lvt nfin=1 l=21n
Nclbn clrb clr vss vss nmos_lvt nfin=1 l=21n
Nxp1 x hl vdd vdd pmos_lvt nfin=1 l=21n
Nxp2 x clr vdd vdd pmos_lvt nfin=1 l=21n
Nxn x hl clrb vss nmos_lvt nfin=1 l=21n
* ---- flop 1 (en -> e1), minimum size: it only retimes a slow level
* master input gate, on while in is high
Na1n en ck m1 vss nmos_lvt nfin=1 l=21n
Na1p en ckb m1 vdd pmos_lvt nfin=1 l=21n
Na2p mb1 m1 vdd vdd pmos_lvt nfin=1 l=21n
Na2n mb1 m1 vss vss nmos_lvt nfin=1 l=21n
* master feedback NOR(mb1, clr), through a gate on while in is low
Na3p1 na1 mb1 vdd vdd pmos_lvt nfin=1 l=21n
Na3p2 mf1 clr na1 vdd pmos_lvt nfin=1 l=21n
Na3n1 mf1 mb1 vss vss nmos_lvt nfin=1 l=21n
Na3n2 mf1 clr vss vss nmos_lvt nfin=1 l=21n
Na4n mf1 ckb m1 vss nmos_lvt nfin=1 l=21n
Na4p mf1 ck m1 vdd pmos_lvt nfin=1 l=21n
* slave input gate, on while in is low
Na5n mb1 ckb s1 vss nmos_lvt nfin=1 l=21n
Na5p mb1 ck s1 vdd pmos_lvt nfin=1 l=21n
* slave output e1 = not s1 (no clr here: a clear applied at the output would cut a high phase in flight)
Na6p e1 s1 vdd vdd pmos_lvt nfin=1 l=21n
Na6n e1 s1 vss vss nmos_lvt nfin=1 l=21n
* slave feedback not(e1), through a gate on while in is high
Na7p sf1 e1 vdd vdd pmos_lvt nfin=1 l=21n
Na7n sf1 e1 vss vss nmos_lvt nfin=1 l=21n
Na8n sf1 ck s1 vss nmos_lvt nfin=1 l=21n
Na8p sf1 ckb s1 vdd pmos_lvt nfin=1 l=21n
* ---- flop 2 (e1 -> e2): the same; it gives flop 1 a whole period to resolve a metastable sample
Nb1n e1 ck m2 vss nmos_lvt nfin=1 l=21n
Nb1p e1 ckb m2 vdd pmos_lvt nfin=1 l=21n
Nb2p mb2 m2 vdd vdd pmos_lvt nfin=1 l=21n
Nb2n mb2 m2 vss vss nmos_lvt nfin=1 l=21n
Nb3p1 nb1 mb2 vdd vdd pmos_lvt nfin=1 l=21n
Nb3p2 mf2 clr nb1 vdd pmos_lvt nfin=1 l=21n
Nb3n1 mf2 mb2 vss vss nmos_lvt nfin=1 l=21n
Nb3n2 mf2 clr vss vss nmos_lvt nfin=1 l=21n
Nb4n mf2 ckb m2 vss nmos_lvt nfin=1 l=21n
Nb4p mf2 ck m2 vdd pmos_lvt nfin=1 l=21n
Nb5n mb2 ckb s2 vss nmos_lvt nfin=1 l=21n
Nb5p mb2 ck s2 vdd pmos_lvt nfin=1 l=21n
Nb6p e2 s2 vdd vdd pmos_lvt nfin=1 l=21n
Nb6n e2 s2 vss vss nmos_lvt nfin=1 l=21n
Nb7p sf2 e2 vdd vdd pmos_lvt nfin=1 l=21n
Nb7n sf2 e2 vss vss nmos_lvt nfin=1 l=21n
Nb8n sf2 ck s2 vss nmos_lvt nfin=1 l=21n
Nb8p sf2 ckb s2 vdd pmos_lvt nfin=1 l=21n
* ---- the gate: out = in AND e2 (NAND then inverter). in drives the NAND's n device at the output side of the
* stack, so its fall starts at once; the n stack is 4 fins against 3 p fins and the inverter is 3:2, which keeps
* the gate's duty error at 0.22-0.37% over the corners (ogate bench; share with psel 0.8%).
Ng1p gb in vdd vdd pmos_lvt nfin=3 l=21n
Ng2p gb e2 vdd vdd pmos_lvt nfin=3 l=21n
Ng1n gb in gs vss nmos_lvt nfin=4 l=21n
Ng2n gs e2 vss vss nmos_lvt nfin=4 l=21n
Ng3p out gb vdd vdd pmos_lvt nfin=3 l=21n
Ng3n out gb vss vss nmos_lvt nfin=2 l=21n
* wire loads of the local nets
Cw1 ck vss {wire*cscale}
Cw2 ckb vss {wire*cscale}
Cw3 m1 vss {wire*cscale}
Cw4 mb1 vss {wire*cscale}
Cw5 mf1 vss {wire*cscale}
Cw6 na1 vss {wire*cscale}
Cw7 s1 vss {wire*cscale}
Cw9 e1 vss {wire*cscale}
Cw10 sf1 vss {wire*cscale}
Cw11 m2 vss {wire*cscale}
Cw12 mb2 vss {wire*cscale}
Cw13 mf2 vss {wire*cscale}
Cw14 nb1 vss {wire*cscale}
Cw15 s2 vss {wire*cscale}
Cw17 e2 vss {wire*cscale}
Cw18 sf2 vss {wire*cscale}
Cw19 gb vss {wire*cscale}
Cw20 gs vss {wire*cscale}
Cw21 cks vss {wire*cscale}
Cw22 hl vss {wire*cscale}
Cw23 x vss {wire*cscale}
Cw24 clrb vss {wire*cscale}
.ends hesper_ogate
