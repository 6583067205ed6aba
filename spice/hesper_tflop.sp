* hesper_tflop: the toggle flop between the logic's step request and the selector's 2:1s.
*   req is captured on pa's rising edge and loaded into q on pb's falling edge; q follows req, so q toggles once
*   per change of req. Three static latches (transmission gate, forward gate, weak keeper):
*     M1  transparent while pa is low: holds req from pa's rise (the retiming; it resolves until pa falls).
*     M2  transparent while pa AND pb are high (two gates in series): copies M1 from pb's rise to pa's fall,
*         so it never sees M1 open.
*     S2  transparent while pb is low: q takes M2's value at pb's fall. A stray pb pulse in the period after a
*         step (the idle half still passing its old phase, which rises 3T/8 after pb's fall, until the ring has
*         settled) reloads the same value: M1 still holds the request that made the step. This needs req to
*         change at most once in two periods; the pacer changes it at most once per clk_dll cycle (8 periods).
*   In state k, pa = ph k and pb = ph k+1: pb falls T/8 after pa, in pa's low phase, and q has until the next
*   rise of ph k (3T/8 later) to move pa's 2:1 to the half that carries ph k+1.
*   rstb low (asynchronous, any clock level): M1's forward gate and S2's forward gate are NANDs and a pull-up
*   sets M2's node, giving q = 0, qb = 1 wherever the latches stand; the three agree, so no latch fights
*   another while the reset is held. All latches keep their state with the clocks stopped.
* Instances: 2 clock inverters + M1 8 + M2 9 + S2 8 = 29.
.subckt hesper_tflop pa pb req rstb q qb vdd vss
* clock complements (minimum: each drives two TG gates)
Nipa pan pa vss vss nmos_lvt nfin=1 l=21n
Npipa pan pa vdd vdd pmos_lvt nfin=1 l=21n
Nipb pbn pb vss vss nmos_lvt nfin=1 l=21n     $ pbn opens S2's n side; its p side opens on pb itself, so pbn
Npipb pbn pb vdd vdd pmos_lvt nfin=1 l=21n    $ can be minimum: pb's load then matches pa's (tflop + output gate)
*
* M1: x1 = req while pa is low; y1 = NOT x1 (forced 1 by reset)
Nm1t x1 pan req vss nmos_lvt nfin=1 l=21n     $ retiming path, not speed critical: minimum TG
Npm1t x1 pa req vdd pmos_lvt nfin=1 l=21n
Nm1a y1 x1 nm1 vss nmos_lvt nfin=2 l=21n      $ NAND(x1, rstb): n stack nfin=2, it drives M2 through two TGs
Nm1b nm1 rstb vss vss nmos_lvt nfin=2 l=21n
Npm1a y1 x1 vdd vdd pmos_lvt nfin=2 l=21n
Npm1b y1 rstb vdd vdd pmos_lvt nfin=1 l=21n
Nm1k x1 y1 vss vss nmos_sram nfin=1 l=21n   $ keeper: weak (sram, the highest Vt) so the TG overwrites it
Npm1k x1 y1 vdd vdd pmos_sram nfin=1 l=21n
*
* M2: x3 = y1 while pa and pb are both high; y3 = NOT x3 = the captured request
Nm2ta xm pa y1 vss nmos_lvt nfin=2 l=21n
Npm2ta xm pan y1 vdd pmos_lvt nfin=2 l=21n
Nm2tb x3 pb xm vss nmos_lvt nfin=2 l=21n      $ two TGs in series: nfin=2 each so the copy completes in the overlap
Npm2tb x3 pbn xm vdd pmos_lvt nfin=2 l=21n
Nm2i y3 x3 vss vss nmos_lvt nfin=3 l=21n      $ drives q through S2: nfin=3, on the step path
Npm2i y3 x3 vdd vdd pmos_lvt nfin=3 l=21n
Nm2k x3 y3 vss vss nmos_sram nfin=1 l=21n   $ keeper
Npm2k x3 y3 vdd vdd pmos_sram nfin=1 l=21n
Npm2r x3 rstb vdd vdd pmos_lvt nfin=2 l=21n   $ reset: x3 = 1 (y3 = 0), beats the keeper
*
* S2: q = y3 while pb is low; qb = NAND(q, rstb) (forced 1 by reset; the keeper then holds q = 0)
Ns2t q pbn y3 vss nmos_slvt nfin=3 l=21n      $ step path: slvt nfin=3
Nps2t q pb y3 vdd pmos_slvt nfin=3 l=21n      $ the p side opens on pb's fall itself, one inverter ahead of the n side
Ns2a qb q ns2 vss nmos_lvt nfin=3 l=21n       $ NAND(q, rstb) drives qb: nfin=3 (four TG gates in the selector)
Ns2b ns2 rstb vss vss nmos_lvt nfin=3 l=21n
Nps2a qb q vdd vdd pmos_lvt nfin=2 l=21n
Nps2b qb rstb vdd vdd pmos_lvt nfin=1 l=21n
Ns2k q qb vss vss nmos_lvt nfin=1 l=21n       $ keeper: standard length, q has a heavy load and must not be upset
Nps2k q qb vdd vdd pmos_lvt nfin=1 l=21n
*
Cwpan pan vss {wsel*cscale}
Cwpbn pbn vss {wsel*cscale}
Cwx1 x1 vss {wsel*cscale}
Cwy1 y1 vss {wsel*cscale}
Cwnm1 nm1 vss {wsel*cscale}
Cwxm xm vss {wsel*cscale}
Cwx3 x3 vss {wsel*cscale}
Cwy3 y3 vss {wsel*cscale}
Cwns2 ns2 vss {wsel*cscale}
.ends hesper_tflop
