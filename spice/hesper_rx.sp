* hesper_rx: self-biased CMOS (Bazes-type) differential receiver for the 3.2 GHz reference.
* refp/refn: differential reference, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges. out is ph0 itself: it
* drives the first delay cell, the sampler clk, the div8 clk, a psel input and their wire (about 2 fF).
* Complementary pairs (N and P): their refp-side drains form the bias node nb, which sets both tails; their
* refn-side drains form o1, which follows refp. A built-in input offset (refn-side N four times, refp-side P three
* times the width of its partner) makes equal inputs (reference lost, both legs at vdd/2) read low; the rx bench's
* DC sweep gives 49.1 mV at tt, 63.3 mV at ss, 41.5 mV at ff. It is above the 20-40 mV first aimed at because
* mismatch needs it: with ratios 3 and 2 (36.5 / 46.9 / 31.1 mV) the seeded check at ff gave mean - 3 sigma < 0.
* Mismatch (15 mV sigma per instance): each input device is four parallel instances. The first seeded script
* (DELVTRAND on every instance, seeds 1..20) at ff, the corner of least offset: mean 44.0 mV, sigma 11.7 mV,
* mean - 3 sigma 8.9 mV, least seed 21.3 mV (second review, case 3). The mismatch bench (30 seeds, every device of
* the deck drawn) gives mean - 3 sigma 13.5 mV at ff. The parallel instances are why
* the block has 26 instances against a budget of 16.
* en = 0 opens the N tail and lifts nb to vdd (P tail off): no bias current, and the NAND holds out low.
.subckt hesper_rx refp refn en out vdd vss
* N pair: refp side nfin=1, refn side nfin=4 (ratio 4, the larger share of the built-in offset); 4 instances each
NNp0 nb refp sn vss nmos_lvt nfin=1 l=21n
NNp1 nb refp sn vss nmos_lvt nfin=1 l=21n
NNp2 nb refp sn vss nmos_lvt nfin=1 l=21n
NNp3 nb refp sn vss nmos_lvt nfin=1 l=21n
NNn0 o1 refn sn vss nmos_lvt nfin=4 l=21n
NNn1 o1 refn sn vss nmos_lvt nfin=4 l=21n
NNn2 o1 refn sn vss nmos_lvt nfin=4 l=21n
NNn3 o1 refn sn vss nmos_lvt nfin=4 l=21n
* P pair: refp side nfin=3, refn side nfin=1 (ratio 3, the same sense of offset); 4 instances each
NPp0 nb refp sp vdd pmos_lvt nfin=3 l=21n
NPp1 nb refp sp vdd pmos_lvt nfin=3 l=21n
NPp2 nb refp sp vdd pmos_lvt nfin=3 l=21n
NPp3 nb refp sp vdd pmos_lvt nfin=3 l=21n
NPn0 o1 refn sp vdd pmos_lvt nfin=1 l=21n
NPn1 o1 refn sp vdd pmos_lvt nfin=1 l=21n
NPn2 o1 refn sp vdd pmos_lvt nfin=1 l=21n
NPn3 o1 refn sp vdd pmos_lvt nfin=1 l=21n
* self-biased tails on nb: nfin=4 gives a 20-38 ps delay; the whole block draws about 12 uW at 3.2 GHz
NNt sn nb ten vss nmos_lvt nfin=4 l=21n
NPt sp nb vdd vdd pmos_lvt nfin=4 l=21n
* enable: series N switch wide (nfin=4) so it costs little headroom; P pull-up lifts nb, so the P tail is off too
NNe ten en vss vss nmos_lvt nfin=4 l=21n
NPe nb en vdd vdd pmos_lvt nfin=1 l=21n
* gain stage NAND(o1, en), also the disable gate. o1 falls faster than it rises (its pull-down is the wide
* refn-side N); the strong N stack (3+3) against a weaker P (2) evens the two edges: duty within 0.8% of 50
NNa x o1 xn vss nmos_lvt nfin=3 l=21n
NNb xn en vss vss nmos_lvt nfin=3 l=21n
NPa x o1 vdd vdd pmos_lvt nfin=2 l=21n
NPb x en vdd vdd pmos_lvt nfin=1 l=21n
* output inverter drives ph0 (about 2 fF): 20-80% edges 9-22 ps over corners (rise 22 ps at ss)
NNo out x vss vss nmos_lvt nfin=3 l=21n
NPo out x vdd vdd pmos_lvt nfin=3 l=21n
* wire load on every local net
Cw1 nb vss {wire*cscale}
Cw2 o1 vss {wire*cscale}
Cw3 sn vss {wire*cscale}
Cw4 sp vss {wire*cscale}
Cw5 ten vss {wire*cscale}
Cw6 x vss {wire*cscale}
Cw7 xn vss {wire*cscale}
.ends hesper_rx
