* hesper_ring: eight-bit one-hot ring that selects the phase pair.
*   State k: s[k] hot, q = parity of k. Eight static latches in a ring advance on each edge of q: the even ones
*   are transparent while q = 0, the odd ones while q = 1, and each copies its neighbour, so in state k latches
*   k-1 and k are set and s[k] = L[k] AND L[k-1]. (L[j-1] is the selector's own "s[j] or s[j-1]"; the ports carry
*   the one-hot s.)
*   Latch i: transmission gate (nfin=2) into x_i, inverter to y_i, weak keeper (sram, the highest Vt, nfin=1)
*   from y_i back to x_i, which the TG overwrites; with q stopped the keeper holds the state (static). The chain
*   inverts at each latch: for even i, x_i = NOT L[i]; for odd i, x_i = L[i].
*   Reset (rstb low, or no even latch at 1): one device on each x (a pull-up on rsti or a pull-down on rst) sets
*   L[7] = L[0] = 1 and the rest 0, which is state 0 with q = 0 (the chip's reset also clears q); the values
*   agree along the chain, so the reset devices only overpower the weak keepers, never a TG. With q = 1 (no even
*   latch at 1, the reset port high) the even latches take L0 alone, the odd ones copy it against their reset
*   devices, and the reset ends as L0 rises: state 1.
*   Lost states: the latches that hold keep only their highest one (clears that read the other half), and with
*   no one held the reset acts, so the ring is one-hot again without an edge of q.
*   Make before break: at a step, s[k+1] rises through the latch that copies a 1 and s[k] falls through the
*   latch that copies a 0. The forward inverters are skewed so the first path is the faster one: even latches
*   pull up hard (the odd latch after them then sees its 1 early) and pull down weakly. Odd latches are strong
*   both ways: an odd latch's y is the source that the next even latch copies through its TG when it breaks
*   (q falling); a weak odd pull-up let that break settle after the new pa phase had risen at ss with doubled
*   wires. The break on q rising is slowed at the decode instead: s of an even j falls through a 1-fin slvt n.
*   Decode: s[j] = NOR(NOT L[j], NOT L[j-1]), from x of the even latch and y of the odd one; its p stack rises
*   (the make) and is the stronger side.
* Instances: q buffer 4 + reset gate 10 + rsti inverter 2 + 8 latches x 7 + 4 odd keeper stacks + 8 NOR2 x 4
*   + 14 clears = 122.
.subckt hesper_ring q rstb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss
* q buffer: the latches' TGs hang on qn and qr (16 fins each). The ring must settle before the new pa phase
* rises at the selector's input, T/2 after pb's fall less the selector's path: an enabled input whose selects or
* hold pairs still move when its phase rises passes that edge early or late, and the step's period is off by as
* much. qn nfin=3 (q, on the step path, also drives the selector's 2:1s), qr nfin=6.
Nqb1 qn q vss vss nmos_lvt nfin=3 l=21n
Npqb1 qn q vdd vdd pmos_lvt nfin=3 l=21n
Nqb2 qr qn vss vss nmos_lvt nfin=6 l=21n
Npqb2 qr qn vdd vdd pmos_lvt nfin=6 l=21n
* rst = NOT(rstb AND (L0 OR L2 OR L4 OR L6)) for the reset pull-downs, rsti = NOT rst for the pull-ups: the
* reset also acts while no even latch holds a one, which no state has (the lost state none), from y of the even
* latches (y = L; it drives only the next odd TG). At a step the new even latch's y rises (strong p) before the
* old one's falls (weak n), so rst stays low. Static, minimum.
Nrst rst rstb ra vss nmos_lvt nfin=1 l=21n
Nrs0 ra y0 vss vss nmos_lvt nfin=1 l=21n
Nrs2 ra y2 vss vss nmos_lvt nfin=1 l=21n
Nrs4 ra y4 vss vss nmos_lvt nfin=1 l=21n
Nrs6 ra y6 vss vss nmos_lvt nfin=1 l=21n
Nprst rst rstb vdd vdd pmos_lvt nfin=1 l=21n
Nprs0 rst y0 rp0 vdd pmos_lvt nfin=1 l=21n
Nprs2 rp0 y2 rp2 vdd pmos_lvt nfin=1 l=21n
Nprs4 rp2 y4 rp4 vdd pmos_lvt nfin=1 l=21n
Nprs6 rp4 y6 vdd vdd pmos_lvt nfin=1 l=21n
Nrsi rsti rst vss vss nmos_lvt nfin=1 l=21n
Nprsi rsti rst vdd vdd pmos_lvt nfin=1 l=21n
* latch 0: even, open while q = 0; reset x0 = 0
Nt0 x0 qn y7 vss nmos_lvt nfin=2 l=21n   $ TG into the storage node
Npt0 x0 qr y7 vdd pmos_lvt nfin=2 l=21n
Nf0 y0 x0 vss vss nmos_lvt nfin=1 l=21n   $ even: weak pull-down, strong pull-up (make before break)
Npf0 y0 x0 vdd vdd pmos_lvt nfin=2 l=21n
Nk0 x0 y0 vss vss nmos_sram nfin=1 l=21n   $ keeper: weak (sram, the highest Vt), the TG overwrites it
Npk0 x0 y0 vdd vdd pmos_sram nfin=1 l=21n
Nr0 x0 rst vss vss nmos_lvt nfin=1 l=21n   $ reset pull-down
* latch 1: odd, open while q = 1; reset x1 = 0
Nt1 x1 qr y0 vss nmos_lvt nfin=2 l=21n
Npt1 x1 qn y0 vdd pmos_lvt nfin=2 l=21n
Nf1 y1 x1 vss vss nmos_lvt nfin=2 l=21n   $ odd: strong pull-down
Npf1 y1 x1 vdd vdd pmos_lvt nfin=2 l=21n   $ and strong pull-up: the next even latch copies a 1 from y1
Nk1 x1 y1 vss vss nmos_sram nfin=1 l=21n
Npk1 x1 y1 pk1 vdd pmos_sram nfin=1 l=21n   $ odd keeper p: two in series, so the TG's n pulls x down fast
Npk1b pk1 y1 vdd vdd pmos_sram nfin=1 l=21n
Nr1 x1 rst vss vss nmos_lvt nfin=1 l=21n   $ reset pull-down
* latch 2: even, open while q = 0; reset x2 = 1
Nt2 x2 qn y1 vss nmos_lvt nfin=2 l=21n
Npt2 x2 qr y1 vdd pmos_lvt nfin=2 l=21n
Nf2 y2 x2 vss vss nmos_lvt nfin=1 l=21n
Npf2 y2 x2 vdd vdd pmos_lvt nfin=2 l=21n
Nk2 x2 y2 vss vss nmos_sram nfin=1 l=21n
Npk2 x2 y2 vdd vdd pmos_sram nfin=1 l=21n
Npr2 x2 rsti vdd vdd pmos_lvt nfin=1 l=21n   $ reset pull-up
* latch 3: odd, open while q = 1; reset x3 = 0
Nt3 x3 qr y2 vss nmos_lvt nfin=2 l=21n
Npt3 x3 qn y2 vdd pmos_lvt nfin=2 l=21n
Nf3 y3 x3 vss vss nmos_lvt nfin=2 l=21n
Npf3 y3 x3 vdd vdd pmos_lvt nfin=2 l=21n
Nk3 x3 y3 vss vss nmos_sram nfin=1 l=21n
Npk3 x3 y3 pk3 vdd pmos_sram nfin=1 l=21n
Npk3b pk3 y3 vdd vdd pmos_sram nfin=1 l=21n
Nr3 x3 rst vss vss nmos_lvt nfin=1 l=21n   $ reset pull-down
* latch 4: even, open while q = 0; reset x4 = 1
Nt4 x4 qn y3 vss nmos_lvt nfin=2 l=21n
Npt4 x4 qr y3 vdd pmos_lvt nfin=2 l=21n
Nf4 y4 x4 vss vss nmos_lvt nfin=1 l=21n
Npf4 y4 x4 vdd vdd pmos_lvt nfin=2 l=21n
Nk4 x4 y4 vss vss nmos_sram nfin=1 l=21n
Npk4 x4 y4 vdd vdd pmos_sram nfin=1 l=21n
Npr4 x4 rsti vdd vdd pmos_lvt nfin=1 l=21n   $ reset pull-up
* latch 5: odd, open while q = 1; reset x5 = 0
Nt5 x5 qr y4 vss nmos_lvt nfin=2 l=21n
Npt5 x5 qn y4 vdd pmos_lvt nfin=2 l=21n
Nf5 y5 x5 vss vss nmos_lvt nfin=2 l=21n
Npf5 y5 x5 vdd vdd pmos_lvt nfin=2 l=21n
Nk5 x5 y5 vss vss nmos_sram nfin=1 l=21n
Npk5 x5 y5 pk5 vdd pmos_sram nfin=1 l=21n
Npk5b pk5 y5 vdd vdd pmos_sram nfin=1 l=21n
Nr5 x5 rst vss vss nmos_lvt nfin=1 l=21n   $ reset pull-down
* latch 6: even, open while q = 0; reset x6 = 1
Nt6 x6 qn y5 vss nmos_lvt nfin=2 l=21n
Npt6 x6 qr y5 vdd pmos_lvt nfin=2 l=21n
Nf6 y6 x6 vss vss nmos_lvt nfin=1 l=21n
Npf6 y6 x6 vdd vdd pmos_lvt nfin=2 l=21n
Nk6 x6 y6 vss vss nmos_sram nfin=1 l=21n
Npk6 x6 y6 vdd vdd pmos_sram nfin=1 l=21n
Npr6 x6 rsti vdd vdd pmos_lvt nfin=1 l=21n   $ reset pull-up
* latch 7: odd, open while q = 1; reset x7 = 1
Nt7 x7 qr y6 vss nmos_lvt nfin=2 l=21n
Npt7 x7 qn y6 vdd pmos_lvt nfin=2 l=21n
Nf7 y7 x7 vss vss nmos_lvt nfin=2 l=21n
Npf7 y7 x7 vdd vdd pmos_lvt nfin=2 l=21n
Nk7 x7 y7 vss vss nmos_sram nfin=1 l=21n
Npk7 x7 y7 pk7 vdd pmos_sram nfin=1 l=21n
Npk7b pk7 y7 vdd vdd pmos_sram nfin=1 l=21n
Npr7 x7 rsti vdd vdd pmos_lvt nfin=1 l=21n   $ reset pull-up
* decode: s[j] = L[j] AND L[j-1] as a NOR of the complements (x of the even latch, y of the odd one);
* each s drives two selector gates: p stack nfin=3 (the rise is the make), n nfin=2 (the fall, the break, must
* still be done within the settling budget); the n on the odd latch's y of an even s is its break on q rising,
* slvt nfin=1
Nd0a s0 x0 vss vss nmos_lvt nfin=2 l=21n
Nd0b s0 y7 vss vss nmos_slvt nfin=1 l=21n   $ the break on q rising: 1 fin, so s[k+1] rises first
Npd0a s0 x0 pd0 vdd pmos_lvt nfin=3 l=21n
Npd0b pd0 y7 vdd vdd pmos_lvt nfin=3 l=21n
Nd1a s1 y1 vss vss nmos_lvt nfin=2 l=21n
Nd1b s1 x0 vss vss nmos_lvt nfin=2 l=21n
Npd1a s1 y1 pd1 vdd pmos_lvt nfin=3 l=21n
Npd1b pd1 x0 vdd vdd pmos_lvt nfin=3 l=21n
Nd2a s2 x2 vss vss nmos_lvt nfin=2 l=21n
Nd2b s2 y1 vss vss nmos_slvt nfin=1 l=21n
Npd2a s2 x2 pd2 vdd pmos_lvt nfin=3 l=21n
Npd2b pd2 y1 vdd vdd pmos_lvt nfin=3 l=21n
Nd3a s3 y3 vss vss nmos_lvt nfin=2 l=21n
Nd3b s3 x2 vss vss nmos_lvt nfin=2 l=21n
Npd3a s3 y3 pd3 vdd pmos_lvt nfin=3 l=21n
Npd3b pd3 x2 vdd vdd pmos_lvt nfin=3 l=21n
Nd4a s4 x4 vss vss nmos_lvt nfin=2 l=21n
Nd4b s4 y3 vss vss nmos_slvt nfin=1 l=21n
Npd4a s4 x4 pd4 vdd pmos_lvt nfin=3 l=21n
Npd4b pd4 y3 vdd vdd pmos_lvt nfin=3 l=21n
Nd5a s5 y5 vss vss nmos_lvt nfin=2 l=21n
Nd5b s5 x4 vss vss nmos_lvt nfin=2 l=21n
Npd5a s5 y5 pd5 vdd pmos_lvt nfin=3 l=21n
Npd5b pd5 x4 vdd vdd pmos_lvt nfin=3 l=21n
Nd6a s6 x6 vss vss nmos_lvt nfin=2 l=21n
Nd6b s6 y5 vss vss nmos_slvt nfin=1 l=21n
Npd6a s6 x6 pd6 vdd pmos_lvt nfin=3 l=21n
Npd6b pd6 y5 vdd vdd pmos_lvt nfin=3 l=21n
Nd7a s7 y7 vss vss nmos_lvt nfin=2 l=21n
Nd7b s7 x6 vss vss nmos_lvt nfin=2 l=21n
Npd7a s7 y7 pd7 vdd pmos_lvt nfin=3 l=21n
Npd7b pd7 x6 vdd vdd pmos_lvt nfin=3 l=21n
* lost-state correction: the latches that hold (the odd ones while q = 0, the even ones while q = 1) keep only
* their highest one, odd 7 > 5 > 3 > 1 and even 6 > 4 > 2 > 0 (with no one held, the reset above acts), so any
* pattern (none, all, two ones) is one state within a few gate delays, with no edge of q.
* Each clear reads the other half's latches, the copies of its own while it holds: no state has a
* latch and the copy of a higher one at 1 together, except at the wrap (L1 with L0, the copy of L7; L0 with L7,
* the copy of L6), where the clear also needs the latch's own copy (L2, L1). So none acts in operation, the
* steps keep their make before break, and while the other half holds, a clear on an open latch loses to its TG.
* The odd half reads y of the even latches (y = L; it drives only the next odd TG, closed while it moves), the
* even half y of the odd ones (y = NOT L; one more fin on a decode input) and, where the read latch cannot be
* at 1 beside the one cleared, x of an even one. No stack node may hang on an odd latch's x at the step that
* makes its select (the make then loses its lead): the device at the latch is off there, the other one at the
* step that breaks it.
* odd, clear = x down: n sram nfin=1 beats the odd keeper's two sram p in series
Nc5 x5 y0 vss vss nmos_sram nfin=1 l=21n   $ L5 cleared by L7 (read as L0)
Nc3a x3 y0 vss vss nmos_sram nfin=1 l=21n   $ L3 by L7
Nc3b x3 y6 vss vss nmos_sram nfin=1 l=21n   $ L3 by L5 (read as L6)
Nc1a x1 y6 vss vss nmos_sram nfin=1 l=21n   $ L1 by L5
Nc1b x1 y4 vss vss nmos_sram nfin=1 l=21n   $ L1 by L3 (read as L4)
Nc1c x1 y2 c1 vss nmos_lvt nfin=1 l=21n   $ L1 by L7 and L2 (a stack: lvt, against the two-sram keeper)
Nc1d c1 y0 vss vss nmos_lvt nfin=1 l=21n
* even, clear = x up: p lvt nfin=1 (the reset's device) beats the even keeper's sram n
Npc4 x4 y7 vdd vdd pmos_lvt nfin=1 l=21n   $ L4 cleared by L6 (read as L7)
Npc2a x2 x6 vdd vdd pmos_lvt nfin=1 l=21n   $ L2 by L6
Npc2b x2 y5 vdd vdd pmos_lvt nfin=1 l=21n   $ L2 by L4 (read as L5)
Npc0a x0 x4 vdd vdd pmos_lvt nfin=1 l=21n   $ L0 by L4
Npc0b x0 y3 vdd vdd pmos_lvt nfin=1 l=21n   $ L0 by L2 (read as L3)
Npc0c x0 y1 c0 vdd pmos_slvt nfin=2 l=21n   $ L0 by L6 (read as L7) and L1: a stack, slvt nfin=2 (lvt
Npc0d c0 y7 vdd vdd pmos_slvt nfin=2 l=21n   $ nfin=1 does not flip the latch)
* wire load on every local net
Cwqn qn vss {wsel*cscale}
Cwqr qr vss {wsel*cscale}
Cwrst rst vss {wsel*cscale}
Cwrsti rsti vss {wsel*cscale}
Cwra ra vss {wsel*cscale}
Cwrp0 rp0 vss {wsel*cscale}
Cwrp2 rp2 vss {wsel*cscale}
Cwrp4 rp4 vss {wsel*cscale}
Cwx0 x0 vss {wsel*cscale}
Cwx1 x1 vss {wsel*cscale}
Cwpk1 pk1 vss {wsel*cscale}
Cwx2 x2 vss {wsel*cscale}
Cwx3 x3 vss {wsel*cscale}
Cwpk3 pk3 vss {wsel*cscale}
Cwx4 x4 vss {wsel*cscale}
Cwx5 x5 vss {wsel*cscale}
Cwpk5 pk5 vss {wsel*cscale}
Cwx6 x6 vss {wsel*cscale}
Cwx7 x7 vss {wsel*cscale}
Cwpk7 pk7 vss {wsel*cscale}
Cwy0 y0 vss {wsel*cscale}
Cwy1 y1 vss {wsel*cscale}
Cwy2 y2 vss {wsel*cscale}
Cwy3 y3 vss {wsel*cscale}
Cwy4 y4 vss {wsel*cscale}
Cwy5 y5 vss {wsel*cscale}
Cwy6 y6 vss {wsel*cscale}
Cwy7 y7 vss {wsel*cscale}
Cwpd0 pd0 vss {wsel*cscale}
Cwpd1 pd1 vss {wsel*cscale}
Cwpd2 pd2 vss {wsel*cscale}
Cwpd3 pd3 vss {wsel*cscale}
Cwpd4 pd4 vss {wsel*cscale}
Cwpd5 pd5 vss {wsel*cscale}
Cwpd6 pd6 vss {wsel*cscale}
Cwpd7 pd7 vss {wsel*cscale}
Cwc1 c1 vss {wsel*cscale}
Cwc0 c0 vss {wsel*cscale}
.ends hesper_ring
