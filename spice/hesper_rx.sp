* hesper_rx: self-biased CMOS (Bazes-type) differential receiver for the reference.
* refp/refn: differential reference, common mode vdd/2, 0.5 V p-p a leg. out is ck: it drives the input buffer
* ibuf (a delay cell whose output is ph0), the divider's clock and their wire.
* Complementary pairs (N and P): their refp-side drains form the bias node nb, which sets both tails; their
* refn-side drains form o1, which follows refp. A built-in input offset (refn-side N four times, refp-side P three
* times the width of its partner) makes equal inputs (reference lost, both legs at vdd/2) read low. It is sized
* above the input devices' mismatch (3 sigma of the input offset plus a margin), not at the least that reads low.
* The offset turns input slew into duty error: the duty holds its share only with the input slope at the crossing
* that the datasheet's pin table states.
* Mismatch (15 mV sigma per instance): each input device is four parallel instances, which is why the block has
* 26 instances against a budget of 16 (32 with the hold).
* en = 0 opens the N tail and lifts nb to vdd (P tail off): no bias current, and the NAND holds out low.
* Minimum high phase: once out has risen it stays high until rel has risen and the release has run. rel is the
* line's tap ph2, whose rise follows out's by three cells of the locked line (the input buffer and cells 1 and 2:
* 3T/8 at every corner); the release is three gates (k falls, x rises, out falls), so out's shortest high is 3T/8
* plus those gates. A reference cut off early in its high phase (the legs at the common mode read low) so still
* sends the line a high phase that every block downstream passes whole, instead of a runt. The gates are sized
* for the margin at the fast corner, where they are quickest; at the slow corner they are over twice as slow and
* the release comes a few ps after the reference's own fall at 3.2 GHz (at 3.6 GHz, always), so there it ends
* the running high phase. With rel held high (benches of the receiver alone) the hold never acts.
.subckt hesper_rx refp refn en rel out vdd vss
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
* self-biased tails on nb: nfin=4; they set the bias current, and with it the delay and the power
NNt sn nb ten vss nmos_lvt nfin=4 l=21n
NPt sp nb vdd vdd pmos_lvt nfin=4 l=21n
* enable: series N switch wide (nfin=4) so it costs little headroom; P pull-up lifts nb, so the P tail is off too
NNe ten en vss vss nmos_lvt nfin=4 l=21n
NPe nb en vdd vdd pmos_lvt nfin=1 l=21n
* gain stage x = NOT(en AND (o1 OR k)), also the disable gate: a NAND(o1, en) whose o1 branch the hold k
* parallels. o1 falls faster than it rises (its pull-down is the wide refn-side N); the strong N stack (3+3)
* against a weaker P evens the two edges for out's duty. x's rise (out's fall) runs through o1's P and k's P in
* series, k's on the supply side so that its node is up when o1 falls; k's N holds x low only, against no pull-up
* (k's P is off then), so one fin does
NNa x o1 xn vss nmos_lvt nfin=3 l=21n
NNk x k xn vss nmos_lvt nfin=1 l=21n
NNb xn en vss vss nmos_lvt nfin=3 l=21n
NPa x o1 xp vdd pmos_lvt nfin=3 l=21n
NPk xp k vdd vdd pmos_lvt nfin=4 l=21n
NPb x en vdd vdd pmos_lvt nfin=1 l=21n
* the hold k = NOR(x, rel): high while out is high (x low) and rel is still low. x's P at k, so k rises as soon as x
* falls (rel's P node is up while rel is low); minimum devices: rel sees 1 n + 1 p fin, a small share of a tap's
* load. k's fall on rel's rise (one N fin into k's 5 fins of gate) is the first of the release's three gates.
NKp1 kp rel vdd vdd pmos_lvt nfin=1 l=21n
NKp2 k x kp vdd pmos_lvt nfin=1 l=21n
NKn1 k rel vss vss nmos_lvt nfin=1 l=21n
NKn2 k x vss vss nmos_lvt nfin=1 l=21n
* output inverter drives ck (the ibuf and divider clock inputs and their wire, about 2 fF)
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
Cw8 xp vss {wire*cscale}
Cw9 k vss {wire*cscale}
Cw10 kp vss {wire*cscale}
.ends hesper_rx
