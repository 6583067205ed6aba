* bench_inv: an inverter that drives or loads a block in a bench (part of the bench, not of HESPER).
* n and p set its fins; lvt, minimum length, like the kit-style logic that surrounds the blocks.
.subckt bench_inv a y vdd vss n=2 p=3
Np y a vdd vdd pmos_lvt nfin={p} l=21n
Nn y a vss vss nmos_lvt nfin={n} l=21n
.ends bench_inv
