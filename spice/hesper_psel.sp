* hesper_psel: the phase selector.
* Ring state k (s[k] hot): pa = ph k, pb = ph k+1 (mod 8).
*   Two 4:1 halves, even (ph0 ph2 ph4 ph6) and odd (ph1 ph3 ph5 ph7). Input ph j of either half is enabled by
*   s[j] or s[j-1] (AND-OR, so an unselected half is low); in state k one half passes ph k and the other ph k+1.
*   pa's 2:1 takes the even half when q = 0 and the odd half when q = 1 (q = parity of k); pb's 2:1 takes the
*   other half. A step is only the tflop and a 2:1, and it lands while both halves are low.
*   Each phase input sees one input gate: one nfin=2 n and one nfin=2 p gate, the same on all eight (equal load).
*   Every phase reaches pa (or pb) through the same gates. The NAND4 of each half is two mirrored stacks
*   (orders 0-2-4-6 and 6-4-2-0 from the output), so every input drives the same devices and its edge charges
*   three internal nodes: a single stack makes the delay grow with the stack position. The middle inputs
*   (ph2 ph3 ph4 ph5), whose nodes sit nearer the output, stay slower; the select bench measures the spread.
* Instances: 8 x 8 (input gates) + 2 x 12 (NAND4) + 2 x 8 (2:1 and buffer) = 104 (against a budget of 80: the
*   mirrored stacks cost 8, the mirrored hold pairs 16; design notes).
.subckt hesper_psel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 s4 s5 s6 s7 q qb pa pb vdd vss
*
* Input gates xj = NOT(ph j AND (s[j] OR s[j-1])), static: n: ph j over the two selects in parallel; p: ph j
* alone (the pull-up while enabled), in parallel with two select p pairs in series, which hold xj high while the
* input is disabled, also when the ring disables it with its phase high (the idle half's old phase rises 3T/8
* after pb's fall, before the ring has settled at ss).
* The hold pairs are mirrored (s[j] next to xj in one, s[j-1] in the other): an enabled input then always has
* one pair's middle node hanging on xj, as pa's input (s[j] on) and as pb's (s[j-1] on). With one pair, only pb's
* input carried it, and pb came late against pa.
* Phase devices nfin=2: the load every phase sees. Select n nfin=3, stronger than the phase device, so that
* xj falls at the same time with one select on or, during a step's make-before-break overlap, two; select p
* nfin=1 (restore and hold only).
* even half: ph0 on s0|s7, ph2 on s2|s1, ph4 on s4|s3, ph6 on s6|s5
Nn0a x0 ph0 m0 vss nmos_lvt nfin=2   $ phase n: equal tap load
Nn0b m0 s0 vss vss nmos_lvt nfin=3   $ the two selects in parallel under it
Nn0c m0 s7 vss vss nmos_lvt nfin=3
Np0a x0 ph0 vdd vdd pmos_lvt nfin=2   $ phase p: equal tap load
Np0b x0 s0 k0 vdd pmos_lvt nfin=1   $ disabled: both selects low -> xj high
Np0c k0 s7 vdd vdd pmos_lvt nfin=1
Np0d x0 s7 l0 vdd pmos_lvt nfin=1   $ the mirrored pair: s[j-1] next to xj
Np0e l0 s0 vdd vdd pmos_lvt nfin=1
Nn2a x2 ph2 m2 vss nmos_lvt nfin=2
Nn2b m2 s2 vss vss nmos_lvt nfin=3
Nn2c m2 s1 vss vss nmos_lvt nfin=3
Np2a x2 ph2 vdd vdd pmos_lvt nfin=2
Np2b x2 s2 k2 vdd pmos_lvt nfin=1
Np2c k2 s1 vdd vdd pmos_lvt nfin=1
Np2d x2 s1 l2 vdd pmos_lvt nfin=1
Np2e l2 s2 vdd vdd pmos_lvt nfin=1
Nn4a x4 ph4 m4 vss nmos_lvt nfin=2
Nn4b m4 s4 vss vss nmos_lvt nfin=3
Nn4c m4 s3 vss vss nmos_lvt nfin=3
Np4a x4 ph4 vdd vdd pmos_lvt nfin=2
Np4b x4 s4 k4 vdd pmos_lvt nfin=1
Np4c k4 s3 vdd vdd pmos_lvt nfin=1
Np4d x4 s3 l4 vdd pmos_lvt nfin=1
Np4e l4 s4 vdd vdd pmos_lvt nfin=1
Nn6a x6 ph6 m6 vss nmos_lvt nfin=2
Nn6b m6 s6 vss vss nmos_lvt nfin=3
Nn6c m6 s5 vss vss nmos_lvt nfin=3
Np6a x6 ph6 vdd vdd pmos_lvt nfin=2
Np6b x6 s6 k6 vdd pmos_lvt nfin=1
Np6c k6 s5 vdd vdd pmos_lvt nfin=1
Np6d x6 s5 l6 vdd pmos_lvt nfin=1
Np6e l6 s6 vdd vdd pmos_lvt nfin=1
* odd half: ph1 on s1|s0, ph3 on s3|s2, ph5 on s5|s4, ph7 on s7|s6
Nn1a x1 ph1 m1 vss nmos_lvt nfin=2   $ phase n: equal tap load
Nn1b m1 s1 vss vss nmos_lvt nfin=3   $ the two selects in parallel under it
Nn1c m1 s0 vss vss nmos_lvt nfin=3
Np1a x1 ph1 vdd vdd pmos_lvt nfin=2   $ phase p: equal tap load
Np1b x1 s1 k1 vdd pmos_lvt nfin=1   $ disabled: both selects low -> xj high
Np1c k1 s0 vdd vdd pmos_lvt nfin=1
Np1d x1 s0 l1 vdd pmos_lvt nfin=1   $ the mirrored pair: s[j-1] next to xj
Np1e l1 s1 vdd vdd pmos_lvt nfin=1
Nn3a x3 ph3 m3 vss nmos_lvt nfin=2
Nn3b m3 s3 vss vss nmos_lvt nfin=3
Nn3c m3 s2 vss vss nmos_lvt nfin=3
Np3a x3 ph3 vdd vdd pmos_lvt nfin=2
Np3b x3 s3 k3 vdd pmos_lvt nfin=1
Np3c k3 s2 vdd vdd pmos_lvt nfin=1
Np3d x3 s2 l3 vdd pmos_lvt nfin=1
Np3e l3 s3 vdd vdd pmos_lvt nfin=1
Nn5a x5 ph5 m5 vss nmos_lvt nfin=2
Nn5b m5 s5 vss vss nmos_lvt nfin=3
Nn5c m5 s4 vss vss nmos_lvt nfin=3
Np5a x5 ph5 vdd vdd pmos_lvt nfin=2
Np5b x5 s5 k5 vdd pmos_lvt nfin=1
Np5c k5 s4 vdd vdd pmos_lvt nfin=1
Np5d x5 s4 l5 vdd pmos_lvt nfin=1
Np5e l5 s5 vdd vdd pmos_lvt nfin=1
Nn7a x7 ph7 m7 vss nmos_lvt nfin=2
Nn7b m7 s7 vss vss nmos_lvt nfin=3
Nn7c m7 s6 vss vss nmos_lvt nfin=3
Np7a x7 ph7 vdd vdd pmos_lvt nfin=2
Np7b x7 s7 k7 vdd pmos_lvt nfin=1
Np7c k7 s6 vdd vdd pmos_lvt nfin=1
Np7d x7 s6 l7 vdd pmos_lvt nfin=1
Np7e l7 s7 vdd vdd pmos_lvt nfin=1
*
* NAND4 per half: he (ho) = the enabled phase. Two 4-high n stacks of nfin=2 in parallel, in opposite orders
* (same fins as one nfin=4 stack, so the fall, a 4-high stack, is about as fast as the nfin=2 p rise); the input
* gate before it has the opposite asymmetry (slow fall, fast rise), which keeps the duty cycle near 50%.
Nhea1 he x0 nea1 vss nmos_lvt nfin=2   $ stack a: order 0-2-4-6
Nhea2 nea1 x2 nea2 vss nmos_lvt nfin=2
Nhea3 nea2 x4 nea3 vss nmos_lvt nfin=2
Nhea4 nea3 x6 vss vss nmos_lvt nfin=2
Nheb1 he x6 neb1 vss nmos_lvt nfin=2   $ stack b: order 6-4-2-0
Nheb2 neb1 x4 neb2 vss nmos_lvt nfin=2
Nheb3 neb2 x2 neb3 vss nmos_lvt nfin=2
Nheb4 neb3 x0 vss vss nmos_lvt nfin=2
Nhep1 he x0 vdd vdd pmos_lvt nfin=2   $ pull-ups: one switches at a time
Nhep2 he x2 vdd vdd pmos_lvt nfin=2
Nhep3 he x4 vdd vdd pmos_lvt nfin=2
Nhep4 he x6 vdd vdd pmos_lvt nfin=2
Nhoa1 ho x1 noa1 vss nmos_lvt nfin=2
Nhoa2 noa1 x3 noa2 vss nmos_lvt nfin=2
Nhoa3 noa2 x5 noa3 vss nmos_lvt nfin=2
Nhoa4 noa3 x7 vss vss nmos_lvt nfin=2
Nhob1 ho x7 nob1 vss nmos_lvt nfin=2
Nhob2 nob1 x5 nob2 vss nmos_lvt nfin=2
Nhob3 nob2 x3 nob3 vss nmos_lvt nfin=2
Nhob4 nob3 x1 vss vss nmos_lvt nfin=2
Nhop1 ho x1 vdd vdd pmos_lvt nfin=2
Nhop2 ho x3 vdd vdd pmos_lvt nfin=2
Nhop3 ho x5 vdd vdd pmos_lvt nfin=2
Nhop4 ho x7 vdd vdd pmos_lvt nfin=2
*
* 2:1s: transmission gates on q/qb, slvt nfin=2 (low resistance at 0.665 V: this is the step's path), then two
* inverters that restore the edge and drive the port (nfin=3: the tflop's clock input, the gate and the wire).
Nae pam qb he vss nmos_slvt nfin=2      $ pa <- even half when q = 0
Npae pam q he vdd pmos_slvt nfin=2
Nao pam q ho vss nmos_slvt nfin=2       $ pa <- odd half when q = 1
Npao pam qb ho vdd pmos_slvt nfin=2
Nai1 pai pam vss vss nmos_lvt nfin=2    $ restoring inverter
Npai1 pai pam vdd vdd pmos_lvt nfin=2
Nai2 pa pai vss vss nmos_lvt nfin=3     $ port driver
Npai2 pa pai vdd vdd pmos_lvt nfin=3
Nbo pbm qb ho vss nmos_slvt nfin=2      $ pb <- odd half when q = 0
Npbo pbm q ho vdd pmos_slvt nfin=2
Nbe pbm q he vss nmos_slvt nfin=2       $ pb <- even half when q = 1
Npbe pbm qb he vdd pmos_slvt nfin=2
Nbi1 pbi pbm vss vss nmos_lvt nfin=2    $ the same chain as pa's: equal delay, so pb - pa = T/8
Npbi1 pbi pbm vdd vdd pmos_lvt nfin=2
Nbi2 pb pbi vss vss nmos_lvt nfin=3
Npbi2 pb pbi vdd vdd pmos_lvt nfin=3
* wire load on every local net
Cwx0 x0 vss {wsel*cscale}
Cwx1 x1 vss {wsel*cscale}
Cwx2 x2 vss {wsel*cscale}
Cwx3 x3 vss {wsel*cscale}
Cwx4 x4 vss {wsel*cscale}
Cwx5 x5 vss {wsel*cscale}
Cwx6 x6 vss {wsel*cscale}
Cwx7 x7 vss {wsel*cscale}
Cwm0 m0 vss {wsel*cscale}
Cwm1 m1 vss {wsel*cscale}
Cwm2 m2 vss {wsel*cscale}
Cwm3 m3 vss {wsel*cscale}
Cwm4 m4 vss {wsel*cscale}
Cwm5 m5 vss {wsel*cscale}
Cwm6 m6 vss {wsel*cscale}
Cwm7 m7 vss {wsel*cscale}
Cwk0 k0 vss {wsel*cscale}
Cwk1 k1 vss {wsel*cscale}
Cwk2 k2 vss {wsel*cscale}
Cwk3 k3 vss {wsel*cscale}
Cwk4 k4 vss {wsel*cscale}
Cwk5 k5 vss {wsel*cscale}
Cwk6 k6 vss {wsel*cscale}
Cwk7 k7 vss {wsel*cscale}
Cwl0 l0 vss {wsel*cscale}
Cwl1 l1 vss {wsel*cscale}
Cwl2 l2 vss {wsel*cscale}
Cwl3 l3 vss {wsel*cscale}
Cwl4 l4 vss {wsel*cscale}
Cwl5 l5 vss {wsel*cscale}
Cwl6 l6 vss {wsel*cscale}
Cwl7 l7 vss {wsel*cscale}
Cwnea1 nea1 vss {wsel*cscale}
Cwnea2 nea2 vss {wsel*cscale}
Cwnea3 nea3 vss {wsel*cscale}
Cwneb1 neb1 vss {wsel*cscale}
Cwneb2 neb2 vss {wsel*cscale}
Cwneb3 neb3 vss {wsel*cscale}
Cwnoa1 noa1 vss {wsel*cscale}
Cwnoa2 noa2 vss {wsel*cscale}
Cwnoa3 noa3 vss {wsel*cscale}
Cwnob1 nob1 vss {wsel*cscale}
Cwnob2 nob2 vss {wsel*cscale}
Cwnob3 nob3 vss {wsel*cscale}
Cwhe he vss {wsel*cscale}
Cwho ho vss {wsel*cscale}
Cwpam pam vss {wsel*cscale}
Cwpbm pbm vss {wsel*cscale}
Cwpai pai vss {wsel*cscale}
Cwpbi pbi vss {wsel*cscale}
.ends hesper_psel
