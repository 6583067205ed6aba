* hesper_sampler: the loop's StrongARM bang-bang sampler.
* It samples ph8 (d) at ph0's rising edge (clk), then an SR latch holds the decision (43 instances, against a
* budget of 30: the matching of the input pair and of the latch's N pair needs the parallel instances).
* The pair compares d against clk itself (a matched complement): the clock that fires the tail also drives the
* other input device, so when d and clk rise together the two sides see the same waveform and the decision is
* 50/50 whatever the tail's own delay; the sampling instant sits at clk's crossing by symmetry, not by a tuned
* reference. d already high (ph8 first) discharges the d side first: od falls, the SR latch sets, early = 1.
* d low at clk's rise: the clk side wins, early = 0. The SR latch holds early through the precharge (clk low), so
* early is stable from a decision to the next one, most of a period.
* Mismatch (15 mV sigma per instance): each input device is six parallel instances and each latch N device four;
* the mismatch bench (benches/mismatch: 30 seeds, a DELVTRAND on every instance) runs the seeded check with the
* real pin drivers.
.subckt hesper_sampler clk d early vdd vss
* tail: nfin=2, fires on clk
NNt cs clk vss vss nmos_lvt nfin=2 l=21n
* input pair: d side and clk side, six nfin=1 instances each, for matching
NNd0 a d cs vss nmos_lvt nfin=1 l=21n
NNd1 a d cs vss nmos_lvt nfin=1 l=21n
NNd2 a d cs vss nmos_lvt nfin=1 l=21n
NNd3 a d cs vss nmos_lvt nfin=1 l=21n
NNd4 a d cs vss nmos_lvt nfin=1 l=21n
NNd5 a d cs vss nmos_lvt nfin=1 l=21n
NNc0 b clk cs vss nmos_lvt nfin=1 l=21n
NNc1 b clk cs vss nmos_lvt nfin=1 l=21n
NNc2 b clk cs vss nmos_lvt nfin=1 l=21n
NNc3 b clk cs vss nmos_lvt nfin=1 l=21n
NNc4 b clk cs vss nmos_lvt nfin=1 l=21n
NNc5 b clk cs vss nmos_lvt nfin=1 l=21n
* regenerative latch: N four nfin=1 instances a side: one nfin=2 device a side carried most of the aperture's
* mismatch variance; P nfin=1 (precharged outputs only need holding up)
NNl1a od oc a vss nmos_lvt nfin=1 l=21n
NNl1b od oc a vss nmos_lvt nfin=1 l=21n
NNl1c od oc a vss nmos_lvt nfin=1 l=21n
NNl1d od oc a vss nmos_lvt nfin=1 l=21n
NNl2a oc od b vss nmos_lvt nfin=1 l=21n
NNl2b oc od b vss nmos_lvt nfin=1 l=21n
NNl2c oc od b vss nmos_lvt nfin=1 l=21n
NNl2d oc od b vss nmos_lvt nfin=1 l=21n
NPl1 od oc vdd vdd pmos_lvt nfin=1 l=21n
NPl2 oc od vdd vdd pmos_lvt nfin=1 l=21n
* precharge (clk low) of the outputs and of the pair's drains, so no decision remembers the last one
NPr1 od clk vdd vdd pmos_lvt nfin=1 l=21n
NPr2 oc clk vdd vdd pmos_lvt nfin=1 l=21n
NPr3 a clk vdd vdd pmos_lvt nfin=1 l=21n
NPr4 b clk vdd vdd pmos_lvt nfin=1 l=21n
* dummy load on d: an idle inverter, nfin 1 n / 3 p, sized with clk's dummy below. Drawn as inverters: a gate with
* source and drain tied leaves BSIM-CMG's internal drain node singular in ngspice.
NDn xd d vss vss nmos_lvt nfin=1 l=21n
NDp xd d vdd vdd pmos_lvt nfin=3 l=21n
* dummy load on clk: an idle inverter, nfin 2 / 2. The pair is symmetric but the tail fires on clk, which speeds
* the clk side's discharge; the two dummies' sizes set the flip at the crossing of ph0 and ph8 from their real
* drivers (a replica cell and cell 8), found in the sampler bench.
NCn xc clk vss vss nmos_lvt nfin=2 l=21n
NCp xc clk vdd vdd pmos_lvt nfin=2 l=21n
* buffers: the SR latch's input load depends on its state, which gave the sampler a memory of its last decision;
* minimum inverters isolate od and oc from it
NBd odb od vdd vdd pmos_lvt nfin=1 l=21n
NBe odb od vss vss nmos_lvt nfin=1 l=21n
NBf ocb oc vdd vdd pmos_lvt nfin=1 l=21n
NBg ocb oc vss vss nmos_lvt nfin=1 l=21n
* SR latch of two NORs, nfin=1 (set odb: early = 1; reset ocb: early = 0; both low in precharge: hold); it
* drives only the synchroniser's input
NS1 s1 ocb vdd vdd pmos_lvt nfin=1 l=21n
NS2 early eb s1 vdd pmos_lvt nfin=1 l=21n
NS3 early ocb vss vss nmos_lvt nfin=1 l=21n
NS4 early eb vss vss nmos_lvt nfin=1 l=21n
NS5 s2 odb vdd vdd pmos_lvt nfin=1 l=21n
NS6 eb early s2 vdd pmos_lvt nfin=1 l=21n
NS7 eb odb vss vss nmos_lvt nfin=1 l=21n
NS8 eb early vss vss nmos_lvt nfin=1 l=21n
* wire load on every local net
Cw1 cs vss {wire*cscale}
Cw2 a vss {wire*cscale}
Cw3 b vss {wire*cscale}
Cw4 od vss {wire*cscale}
Cw5 oc vss {wire*cscale}
Cw6 eb vss {wire*cscale}
Cw7 s1 vss {wire*cscale}
Cw8 s2 vss {wire*cscale}
Cw9 xd vss {wire*cscale}
Cw12 xc vss {wire*cscale}
Cw10 odb vss {wire*cscale}
Cw11 ocb vss {wire*cscale}
.ends hesper_sampler
