* hesper_cdrv: code drivers, a latch a bit released at clk_dll's fall, then an inverter sized to the bit's load.
* Each code bit of the delay line (coarse c[2:0], fine f[3:0]) and of the deskew line (d[4:0], with its
* complement dn[4:0] for the n loads) passes a static latch, transparent while clk (clk_dll) is low, then an
* inverter sized to the bit's load. The logic moves its codes just after clk rises, with its routing skew between
* the bits; the latches hold the old code through the high phase and release the new one at clk's fall, every bit
* at once, so no intermediate code (a carry with skewed bits passes through coarse 7 or 0) reaches the loads.
* A code line's switched capacitors turn on late in a rising edge and off early in a falling one (a pmos load
* conducts only when the line is above the node by |Vtp|), so the output inverters are p-strong: rising bits lead
* falling ones by a few ps, and the loads that turn on and those that turn off swap charge with the nodes at the
* same time. The deskew complements drive nmos loads, which conduct only when the node is above the line by Vtn:
* they turn on late in a falling edge and off early in a rising one, so the complements' inverters are n-strong.
* Every deskew output inverter is sized to one fan-out (about 12 load fins a driver fin, bits 0 and 1 at the one-fin
* floor), so that the lines of a bit and of the bits that change together move alike, and slower than the deskew
* line's drivers restore a held node: a code change that turns loads on lifts a held node by their channel charge.
* Per bit: TG (on while clk low) -> x; x -> inverter -> b; b -> keeper -> x holds the latch; b -> output inverter
* -> the code line. A deskew bit's complement line is driven from x by its own output inverter, so d[k] and
* dn[k] leave the same latch at the same release. The keeper is one fin of the high-threshold (sram) flavour:
* weak against the 3-fin TG, which overwrites it, and enough to hold x while clk is high. The latch stage is the
* same for every bit (3-fin TG, 6-fin inverter, larger for c1 and c2 only), so the keeper weighs alike; output
* inverters follow the load.
* Hold: the logic's code outputs must stay for 2 inverter delays after clk rises here (ckn, then ckp).
.subckt hesper_cdrv clk c0i c1i c2i f0i f1i f2i f3i d0i d1i d2i d3i d4i c0 c1 c2 f0 f1 f2 f3 d0 d1 d2 d3 d4
+ d0n d1n d2n d3n d4n vdd vss
* local clock: ckn = not clk on the TGs' n gates (3 to 8 fins each, 44 in all), ckp = clk on the p gates
Nk1n ckn clk vss vss nmos_lvt nfin=8 l=21n
Nk1p ckn clk vdd vdd pmos_lvt nfin=8 l=21n
Nk2n ckp ckn vss vss nmos_lvt nfin=8 l=21n
Nk2p ckp ckn vdd vdd pmos_lvt nfin=8 l=21n
* c0: 50 fins x 21 nm on 16 nodes (about 431 fin-equivalents of a 39 nm gate) and 8 wires: TG 3, latch 6+6, output n 37 p 83
Nc0tn c0i ckn c0x vss nmos_lvt nfin=3 l=21n
Nc0tp c0i ckp c0x vdd pmos_lvt nfin=3 l=21n
Nc0fn c0b c0x vss vss nmos_lvt nfin=6 l=21n
Nc0fp c0b c0x vdd vdd pmos_lvt nfin=6 l=21n
Nc0kn c0x c0b vss vss nmos_sram nfin=1 l=21n
Nc0kp c0x c0b vdd vdd pmos_sram nfin=1 l=21n
Nc0on c0 c0b vss vss nmos_lvt nfin=37 l=21n
Nc0op c0 c0b vdd vdd pmos_lvt nfin=83 l=21n
* c1: 1600 fins x 21 nm (862): TG 5, latch 10+10, output n 75 p 166
Nc1tn c1i ckn c1x vss nmos_lvt nfin=5 l=21n
Nc1tp c1i ckp c1x vdd pmos_lvt nfin=5 l=21n
Nc1fn c1b c1x vss vss nmos_lvt nfin=10 l=21n
Nc1fp c1b c1x vdd vdd pmos_lvt nfin=10 l=21n
Nc1kn c1x c1b vss vss nmos_sram nfin=1 l=21n
Nc1kp c1x c1b vdd vdd pmos_sram nfin=1 l=21n
Nc1on c1 c1b vss vss nmos_lvt nfin=75 l=21n
Nc1op c1 c1b vdd vdd pmos_lvt nfin=166 l=21n
* c2: 3200 fins x 21 nm (1723): TG 8, latch 16+16, output n 148 p 335
Nc2tn c2i ckn c2x vss nmos_lvt nfin=8 l=21n
Nc2tp c2i ckp c2x vdd pmos_lvt nfin=8 l=21n
Nc2fn c2b c2x vss vss nmos_lvt nfin=16 l=21n
Nc2fp c2b c2x vdd vdd pmos_lvt nfin=16 l=21n
Nc2kn c2x c2b vss vss nmos_sram nfin=1 l=21n
Nc2kp c2x c2b vdd vdd pmos_sram nfin=1 l=21n
Nc2on c2 c2b vss vss nmos_lvt nfin=148 l=21n
Nc2op c2 c2b vdd vdd pmos_lvt nfin=335 l=21n
* f0: 64 fins x 21 nm (34) and 8 wires, which weigh about half as much as its gates: TG 3, latch 6+6, output n 3 p 8
Nf0tn f0i ckn f0x vss nmos_lvt nfin=3 l=21n
Nf0tp f0i ckp f0x vdd pmos_lvt nfin=3 l=21n
Nf0fn f0b f0x vss vss nmos_lvt nfin=6 l=21n
Nf0fp f0b f0x vdd vdd pmos_lvt nfin=6 l=21n
Nf0kn f0x f0b vss vss nmos_sram nfin=1 l=21n
Nf0kp f0x f0b vdd vdd pmos_sram nfin=1 l=21n
Nf0on f0 f0b vss vss nmos_lvt nfin=3 l=21n
Nf0op f0 f0b vdd vdd pmos_lvt nfin=8 l=21n
* f1: 128 fins x 21 nm (69): TG 3, latch 6+6, output n 5 p 11
Nf1tn f1i ckn f1x vss nmos_lvt nfin=3 l=21n
Nf1tp f1i ckp f1x vdd pmos_lvt nfin=3 l=21n
Nf1fn f1b f1x vss vss nmos_lvt nfin=6 l=21n
Nf1fp f1b f1x vdd vdd pmos_lvt nfin=6 l=21n
Nf1kn f1x f1b vss vss nmos_sram nfin=1 l=21n
Nf1kp f1x f1b vdd vdd pmos_sram nfin=1 l=21n
Nf1on f1 f1b vss vss nmos_lvt nfin=5 l=21n
Nf1op f1 f1b vdd vdd pmos_lvt nfin=11 l=21n
* f2: 256 fins x 21 nm (138): TG 3, latch 6+6, output n 15 p 25
Nf2tn f2i ckn f2x vss nmos_lvt nfin=3 l=21n
Nf2tp f2i ckp f2x vdd pmos_lvt nfin=3 l=21n
Nf2fn f2b f2x vss vss nmos_lvt nfin=6 l=21n
Nf2fp f2b f2x vdd vdd pmos_lvt nfin=6 l=21n
Nf2kn f2x f2b vss vss nmos_sram nfin=1 l=21n
Nf2kp f2x f2b vdd vdd pmos_sram nfin=1 l=21n
Nf2on f2 f2b vss vss nmos_lvt nfin=15 l=21n
Nf2op f2 f2b vdd vdd pmos_lvt nfin=25 l=21n
* f3: 512 fins x 21 nm (276): TG 3, latch 6+6, output n 22 p 51
Nf3tn f3i ckn f3x vss nmos_lvt nfin=3 l=21n
Nf3tp f3i ckp f3x vdd pmos_lvt nfin=3 l=21n
Nf3fn f3b f3x vss vss nmos_lvt nfin=6 l=21n
Nf3fp f3b f3x vdd vdd pmos_lvt nfin=6 l=21n
Nf3kn f3x f3b vss vss nmos_sram nfin=1 l=21n
Nf3kp f3x f3b vdd vdd pmos_sram nfin=1 l=21n
Nf3on f3 f3b vss vss nmos_lvt nfin=22 l=21n
Nf3op f3 f3b vdd vdd pmos_lvt nfin=51 l=21n
* d0: 3 pmos fins x 112 nm (about 9): TG 3, latch 6+6, output n 2 p 1
Nd0tn d0i ckn d0x vss nmos_lvt nfin=3 l=21n
Nd0tp d0i ckp d0x vdd pmos_lvt nfin=3 l=21n
Nd0fn d0b d0x vss vss nmos_lvt nfin=6 l=21n
Nd0fp d0b d0x vdd vdd pmos_lvt nfin=6 l=21n
Nd0kn d0x d0b vss vss nmos_sram nfin=1 l=21n
Nd0kp d0x d0b vdd vdd pmos_sram nfin=1 l=21n
Nd0on d0 d0b vss vss nmos_lvt nfin=1 l=21n
Nd0op d0 d0b vdd vdd pmos_lvt nfin=1 l=21n
Nd0cn d0n d0x vss vss nmos_lvt nfin=1 l=21n
Nd0cp d0n d0x vdd vdd pmos_lvt nfin=1 l=21n
* d1: 23 pmos fins on d1, 17 nmos fins on d1n: TG 3, latch 6+6, output n 1 p 2 (p-strong), complement n 1 p 1 (the one-fin floor)
Nd1tn d1i ckn d1x vss nmos_lvt nfin=3 l=21n
Nd1tp d1i ckp d1x vdd pmos_lvt nfin=3 l=21n
Nd1fn d1b d1x vss vss nmos_lvt nfin=6 l=21n
Nd1fp d1b d1x vdd vdd pmos_lvt nfin=6 l=21n
Nd1kn d1x d1b vss vss nmos_sram nfin=1 l=21n
Nd1kp d1x d1b vdd vdd pmos_sram nfin=1 l=21n
Nd1on d1 d1b vss vss nmos_lvt nfin=1 l=21n
Nd1op d1 d1b vdd vdd pmos_lvt nfin=2 l=21n
Nd1cn d1n d1x vss vss nmos_lvt nfin=1 l=21n
Nd1cp d1n d1x vdd vdd pmos_lvt nfin=1 l=21n
* d2: 45 pmos fins on d2, 35 nmos fins on d2n: TG 3, latch 6+6, output n 2 p 3 (p-strong), complement n 2 p 1 (n-strong)
Nd2tn d2i ckn d2x vss nmos_lvt nfin=3 l=21n
Nd2tp d2i ckp d2x vdd pmos_lvt nfin=3 l=21n
Nd2fn d2b d2x vss vss nmos_lvt nfin=6 l=21n
Nd2fp d2b d2x vdd vdd pmos_lvt nfin=6 l=21n
Nd2kn d2x d2b vss vss nmos_sram nfin=1 l=21n
Nd2kp d2x d2b vdd vdd pmos_sram nfin=1 l=21n
Nd2on d2 d2b vss vss nmos_lvt nfin=2 l=21n
Nd2op d2 d2b vdd vdd pmos_lvt nfin=3 l=21n
Nd2cn d2n d2x vss vss nmos_lvt nfin=2 l=21n
Nd2cp d2n d2x vdd vdd pmos_lvt nfin=1 l=21n
* d3: 89 pmos fins on d3, 71 nmos fins on d3n: TG 3, latch 6+6, output n 3 p 6 (p-strong), complement n 4 p 2 (n-strong)
Nd3tn d3i ckn d3x vss nmos_lvt nfin=3 l=21n
Nd3tp d3i ckp d3x vdd pmos_lvt nfin=3 l=21n
Nd3fn d3b d3x vss vss nmos_lvt nfin=6 l=21n
Nd3fp d3b d3x vdd vdd pmos_lvt nfin=6 l=21n
Nd3kn d3x d3b vss vss nmos_sram nfin=1 l=21n
Nd3kp d3x d3b vdd vdd pmos_sram nfin=1 l=21n
Nd3on d3 d3b vss vss nmos_lvt nfin=3 l=21n
Nd3op d3 d3b vdd vdd pmos_lvt nfin=6 l=21n
Nd3cn d3n d3x vss vss nmos_lvt nfin=4 l=21n
Nd3cp d3n d3x vdd vdd pmos_lvt nfin=2 l=21n
* d4: 179 pmos fins on d4, 141 nmos fins on d4n: TG 3, latch 6+6, output n 6 p 12 (p-strong), complement n 8 p 4 (n-strong)
Nd4tn d4i ckn d4x vss nmos_lvt nfin=3 l=21n
Nd4tp d4i ckp d4x vdd pmos_lvt nfin=3 l=21n
Nd4fn d4b d4x vss vss nmos_lvt nfin=6 l=21n
Nd4fp d4b d4x vdd vdd pmos_lvt nfin=6 l=21n
Nd4kn d4x d4b vss vss nmos_sram nfin=1 l=21n
Nd4kp d4x d4b vdd vdd pmos_sram nfin=1 l=21n
Nd4on d4 d4b vss vss nmos_lvt nfin=6 l=21n
Nd4op d4 d4b vdd vdd pmos_lvt nfin=12 l=21n
Nd4cn d4n d4x vss vss nmos_lvt nfin=8 l=21n
Nd4cp d4n d4x vdd vdd pmos_lvt nfin=4 l=21n
* wire loads of the local nets
Cw1 ckp vss {wire*cscale}
Cw2 ckn vss {wire*cscale}
Cw3 c0x vss {wire*cscale}
Cw4 c0b vss {wire*cscale}
Cw5 c1x vss {wire*cscale}
Cw6 c1b vss {wire*cscale}
Cw7 c2x vss {wire*cscale}
Cw8 c2b vss {wire*cscale}
Cw9 f0x vss {wire*cscale}
Cw10 f0b vss {wire*cscale}
Cw11 f1x vss {wire*cscale}
Cw12 f1b vss {wire*cscale}
Cw13 f2x vss {wire*cscale}
Cw14 f2b vss {wire*cscale}
Cw15 f3x vss {wire*cscale}
Cw16 f3b vss {wire*cscale}
Cw17 d0x vss {wire*cscale}
Cw18 d0b vss {wire*cscale}
Cw19 d1x vss {wire*cscale}
Cw20 d1b vss {wire*cscale}
Cw21 d2x vss {wire*cscale}
Cw22 d2b vss {wire*cscale}
Cw23 d3x vss {wire*cscale}
Cw24 d3b vss {wire*cscale}
Cw25 d4x vss {wire*cscale}
Cw26 d4b vss {wire*cscale}
.ends hesper_cdrv
