* hesper_div8: divide-by-8 of the receiver's clock ck (clk), giving clk_dll (out).
* Three ripple TSPC toggle stages: each is a true-single-phase edge-triggered flop whose output q feeds its own
* input (q toggles on each rising clock edge); stage k+1 is clocked by stage k's q. Each stage's dynamic nodes are
* kept static in both clock levels, so a stopped reference (clk held low, or high) leaves every node held and out
* makes no edge; when clk resumes, counting goes on from the held state, in whole cycles:
*   clock low : a = not q (static); b precharged; q held by the keeper inverter on a (kp1 through m1, kn1).
*   clock high: q = not b (static); b held by the keeper inverter on q (kp2, kn2); a, low, held by kn3 (via m2).
* kp1's source is m1, live only while the clock is low, so it never fights the q pull-down; kn2's source is m3,
* live only while the clock is high, so it never fights b's precharge (kn2 to vss would hold b half way and stop
* the stage). Keepers are single sram fins (the kit's highest threshold): weak, so the ratioed edges they oppose
* (b falling against kp2, q falling while kn2 still pulls b) stay fast.
* rstb low cuts every stage's q pull-down (the shared foot nr) and pulls each q high: the count restarts from
* all ones, the same state after every reset.
* Instances: 3 stages x (9 TSPC + 5 keepers + 1 reset pull-up) + 1 shared reset foot = 46, against a budget of 40:
* the five keepers a stage are what holding both clock levels for 10 us costs.
.subckt hesper_div8 clk rstb out vdd vss
* stage 1: clocked by clk, output q1 (ck at up to 3.6 GHz: nfin=2 on the clocked paths; ck sees 3 P + 4 N fins)
NP2_1 m11 clk vdd vdd pmos_lvt nfin=2 l=21n
NP1_1 a1 q1 m11 vdd pmos_lvt nfin=2 l=21n
NN1_1 a1 q1 vss vss nmos_lvt nfin=1 l=21n
NP3_1 b1 clk vdd vdd pmos_lvt nfin=1 l=21n
NN2_1 b1 a1 m21 vss nmos_lvt nfin=2 l=21n
NN3_1 m21 clk vss vss nmos_lvt nfin=2 l=21n
NP4_1 q1 b1 vdd vdd pmos_lvt nfin=2 l=21n
NN4_1 q1 b1 m31 vss nmos_lvt nfin=2 l=21n
NN5_1 m31 clk nr vss nmos_lvt nfin=2 l=21n
* keepers: weak, single sram fins
Nkp1_1 q1 a1 m11 vdd pmos_sram nfin=1 l=21n
Nkn1_1 q1 a1 vss vss nmos_sram nfin=1 l=21n
Nkp2_1 b1 q1 vdd vdd pmos_sram nfin=1 l=21n
Nkn2_1 b1 q1 m31 vss nmos_sram nfin=1 l=21n
Nkn3_1 a1 b1 m21 vss nmos_sram nfin=1 l=21n
* reset: pulls q high while rstb is low (the pull-down is cut at nr)
NPr_1 q1 rstb vdd vdd pmos_lvt nfin=1 l=21n
Cw1_1 a1 vss {wire*cscale}
Cw2_1 b1 vss {wire*cscale}
Cw3_1 m11 vss {wire*cscale}
Cw4_1 m21 vss {wire*cscale}
Cw5_1 m31 vss {wire*cscale}
* stage 2: clocked by q1, output q2 (1.6 GHz: single fins, but nfin=2 N stacks, so q falls before kn2 drags b)
NP2_2 m12 q1 vdd vdd pmos_lvt nfin=1 l=21n
NP1_2 a2 q2 m12 vdd pmos_lvt nfin=1 l=21n
NN1_2 a2 q2 vss vss nmos_lvt nfin=1 l=21n
NP3_2 b2 q1 vdd vdd pmos_lvt nfin=1 l=21n
NN2_2 b2 a2 m22 vss nmos_lvt nfin=2 l=21n
NN3_2 m22 q1 vss vss nmos_lvt nfin=2 l=21n
NP4_2 q2 b2 vdd vdd pmos_lvt nfin=1 l=21n
NN4_2 q2 b2 m32 vss nmos_lvt nfin=2 l=21n
NN5_2 m32 q1 nr vss nmos_lvt nfin=2 l=21n
Nkp1_2 q2 a2 m12 vdd pmos_sram nfin=1 l=21n
Nkn1_2 q2 a2 vss vss nmos_sram nfin=1 l=21n
Nkp2_2 b2 q2 vdd vdd pmos_sram nfin=1 l=21n
Nkn2_2 b2 q2 m32 vss nmos_sram nfin=1 l=21n
Nkn3_2 a2 b2 m22 vss nmos_sram nfin=1 l=21n
NPr_2 q2 rstb vdd vdd pmos_lvt nfin=1 l=21n
Cw1_2 a2 vss {wire*cscale}
Cw2_2 b2 vss {wire*cscale}
Cw3_2 m12 vss {wire*cscale}
Cw4_2 m22 vss {wire*cscale}
Cw5_2 m32 vss {wire*cscale}
* stage 3: clocked by q2, output out (0.8 GHz: as stage 2)
NP2_3 m13 q2 vdd vdd pmos_lvt nfin=1 l=21n
NP1_3 a3 out m13 vdd pmos_lvt nfin=1 l=21n
NN1_3 a3 out vss vss nmos_lvt nfin=1 l=21n
NP3_3 b3 q2 vdd vdd pmos_lvt nfin=1 l=21n
NN2_3 b3 a3 m23 vss nmos_lvt nfin=2 l=21n
NN3_3 m23 q2 vss vss nmos_lvt nfin=2 l=21n
NP4_3 out b3 vdd vdd pmos_lvt nfin=1 l=21n
NN4_3 out b3 m33 vss nmos_lvt nfin=2 l=21n
NN5_3 m33 q2 nr vss nmos_lvt nfin=2 l=21n
Nkp1_3 out a3 m13 vdd pmos_sram nfin=1 l=21n
Nkn1_3 out a3 vss vss nmos_sram nfin=1 l=21n
Nkp2_3 b3 out vdd vdd pmos_sram nfin=1 l=21n
Nkn2_3 b3 out m33 vss nmos_sram nfin=1 l=21n
Nkn3_3 a3 b3 m23 vss nmos_sram nfin=1 l=21n
NPr_3 out rstb vdd vdd pmos_lvt nfin=1 l=21n
Cw1_3 a3 vss {wire*cscale}
Cw2_3 b3 vss {wire*cscale}
Cw3_3 m13 vss {wire*cscale}
Cw4_3 m23 vss {wire*cscale}
Cw5_3 m33 vss {wire*cscale}
* shared reset foot: nfin=4, so the three q pull-down stacks share it with little bounce
NNr nr rstb vss vss nmos_lvt nfin=4 l=21n
* wire load on every local net
Cwq1 q1 vss {wire*cscale}
Cwq2 q2 vss {wire*cscale}
Cwnr nr vss {wire*cscale}
.ends hesper_div8
