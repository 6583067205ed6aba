* hesper_stcmp: the self-test's comparator.
* out = 1 when inp > inn, for either value of swap.
*   swap=0: gp = inp, gn = inn.  swap=1: gp = inn, gn = inp (the pair sees the inputs exchanged), and the
*   output takes the latch's other side, so the sense of out is restored. The self-test averages the readings of
*   both passes, which cancels the pair's offset to first order.
*   clk=0: precharge (all StrongARM nodes to vdd; the NOR latch holds the last decision; out is stable).
*   clk=1: evaluate (>= 1 ns). Inputs and swap may change only while clk=0; clk stays low >= 6 ns after a
*   ladder code or swap change and between decisions (settling of the ladder side, see the hold caps).
* Input common mode 0.40-0.60 vdd (ladder range, 0.27 V at its lowest at ss): an NMOS pair in slvt for the most
* overdrive there. The stblocks bench decides +-2 mV at 0.4, 0.5 and 0.6 vdd, both swaps, at tt, ss and ff.
.subckt hesper_stcmp inp inn swap clk out vdd vss
* swap complement
Nsi1 swb swap vss vss nmos_lvt nfin=1    $ static control, minimum size
Nsi2 swb swap vdd vdd pmos_lvt nfin=1
* input swap switches: transmission gates, slvt so that both halves conduct at mid-rail (tens of kOhm); no DC
* current flows through them, so their own mismatch adds no offset
Nsa1 gp swb inp vss nmos_slvt nfin=1     $ inp -> gp when swap=0
Nsa2 gp swap inp vdd pmos_slvt nfin=1
Nsb1 gn swb inn vss nmos_slvt nfin=1     $ inn -> gn when swap=0
Nsb2 gn swap inn vdd pmos_slvt nfin=1
Nsc1 gp swap inn vss nmos_slvt nfin=1    $ inn -> gp when swap=1
Nsc2 gp swb inn vdd pmos_slvt nfin=1
Nsd1 gn swap inp vss nmos_slvt nfin=1    $ inp -> gn when swap=1
Nsd2 gn swb inp vdd pmos_slvt nfin=1
* gate-node hold capacitors: the kickback at the start of evaluation divides on these equal caps within the
* decision (TG ~20 kOhm x 5 fF = 100 ps), so it stays mostly common-mode whatever impedance drives each input.
* 5 fF, not more: the ladder side (~150 kOhm) must settle from the kickback in the precharge phase (tau ~1.2 ns
* at tt, ~1.7 ns at ss), so the residual is a fraction of a mV after 6 ns (st_clk low >= 6 ns, the timing rule above).
Cgp gp vss {5f*cscale}
Cgn gn vss {5f*cscale}
* StrongARM
Ntail tl clk vss vss nmos_lvt nfin=4     $ tail: 4 fins; decides well inside the bench's 1 ns evaluation
Nip1 xp gp tl vss nmos_slvt nfin=2       $ input pair: 4 parallel instances a side, their offsets average
Nip2 xp gp tl vss nmos_slvt nfin=2
Nip3 xp gp tl vss nmos_slvt nfin=2
Nip4 xp gp tl vss nmos_slvt nfin=2
Nin1 xn gn tl vss nmos_slvt nfin=2
Nin2 xn gn tl vss nmos_slvt nfin=2
Nin3 xn gn tl vss nmos_slvt nfin=2
Nin4 xn gn tl vss nmos_slvt nfin=2
* cross-coupled NMOS, a quarter of a side's 8 fins: the pair's gain divides their offset, so the input pair
* carries most of the input-referred offset
Nxl ol or xp vss nmos_lvt nfin=2
Nxr or ol xn vss nmos_lvt nfin=2
Npl ol or vdd vdd pmos_lvt nfin=2        $ cross-coupled PMOS: regenerates to the rails
Npr or ol vdd vdd pmos_lvt nfin=2
Nrl ol clk vdd vdd pmos_lvt nfin=1       $ precharge of the outputs
Nrr or clk vdd vdd pmos_lvt nfin=1
Nrp xp clk vdd vdd pmos_lvt nfin=1       $ precharge of the pair's drains (no memory between decisions)
Nrn xn clk vdd vdd pmos_lvt nfin=1
* Output inverters: both StrongARM outputs start every decision high, so these inverters' outputs are both low
* then, whatever the latch holds: each StrongARM output sees the same load at every decision (a latch on ol/or
* directly gave a state-dependent load and a wrong decision at 2 mV; see the design notes).
Nul1 ul ol vss vss nmos_lvt nfin=1       $ minimum size: a light, equal load on ol and or
Nul2 ul ol vdd vdd pmos_lvt nfin=1
Nur1 ur or vss vss nmos_lvt nfin=1
Nur2 ur or vdd vdd pmos_lvt nfin=1
* NOR SR latch: ol falls when gp > gn, ul rises and sets q; holds while both are low (precharge)
Nq1 nq ur vdd vdd pmos_lvt nfin=1        $ q = NOR(ur, qb), minimum size
Nq2 q qb nq vdd pmos_lvt nfin=1
Nq3 q ur vss vss nmos_lvt nfin=1
Nq4 q qb vss vss nmos_lvt nfin=1
Nb1 nb ul vdd vdd pmos_lvt nfin=1        $ qb = NOR(ul, q), the mirror of q
Nb2 qb q nb vdd pmos_lvt nfin=1
Nb3 qb ul vss vss nmos_lvt nfin=1
Nb4 qb q vss vss nmos_lvt nfin=1
* sense restore: m = qb when swap=0, q when swap=1; out = not m. q and qb each see one NOR and one switch.
Nma1 m swb qb vss nmos_lvt nfin=1
Nma2 m swap qb vdd pmos_lvt nfin=1
Nmb1 m swap q vss nmos_lvt nfin=1
Nmb2 m swb q vdd pmos_lvt nfin=1
Nout1 out m vss vss nmos_lvt nfin=2      $ output buffer to the logic's input
Nout2 out m vdd vdd pmos_lvt nfin=2
* wire load on every local net
Cw_swb swb vss {wire*cscale}
Cw_gp gp vss {wire*cscale}
Cw_gn gn vss {wire*cscale}
Cw_tl tl vss {wire*cscale}
Cw_xp xp vss {wire*cscale}
Cw_xn xn vss {wire*cscale}
Cw_ol ol vss {wire*cscale}
Cw_or or vss {wire*cscale}
Cw_ul ul vss {wire*cscale}
Cw_ur ur vss {wire*cscale}
Cw_q q vss {wire*cscale}
Cw_qb qb vss {wire*cscale}
Cw_nq nq vss {wire*cscale}
Cw_nb nb vss {wire*cscale}
Cw_m m vss {wire*cscale}
.ends hesper_stcmp
