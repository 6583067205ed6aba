* Bench copies of the loads that hesper_top hangs on the line's taps, for benches that drive or load a part of it.
* hesper_pleg: one phase input of hesper_psel as drawn (phase devices over the two selects), selected (s = vdd,
* the other select low); x drives the selector's 4:1 gate pair (2 n + 2 p fins).
.subckt hesper_pleg ph vdd vss
Nna x ph m vss nmos_lvt nfin=2
Nnb m vdd vss vss nmos_lvt nfin=3
Nnc m vss vss vss nmos_lvt nfin=3
Npa x ph vdd vdd pmos_lvt nfin=2
Npb x vdd k vdd pmos_lvt nfin=1
Npc k vss vdd vdd pmos_lvt nfin=1
Ngn y x vss vss nmos_lvt nfin=2
Ngp y x vdd vdd pmos_lvt nfin=2
Cwx x vss {wsel*cscale}
Cwm m vss {wsel*cscale}
Cwk k vss {wsel*cscale}
Cwy y vss {wsel*cscale}
.ends hesper_pleg
