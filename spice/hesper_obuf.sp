* hesper_obuf: the clock output buffer into the converter's sampling switch.
* Four inverters (non-inverting) tapered by about 2.7 into the converter's
* 15 fF sampling switch. Every stage is P:N = 3:2, where an ASAP7 lvt inverter has equal rise and fall delay,
* so the buffer keeps the duty cycle (budget 0.3%).
.subckt hesper_obuf in out vdd vss
* stage 1: the load that hesper_dskew's output node sees (5 fins), balanced 3:2
Np1 x1 in vdd vdd pmos_lvt nfin=3 l=21n
Nn1 x1 in vss vss nmos_lvt nfin=2 l=21n
* stage 2: x2 of stage 1
Np2 x2 x1 vdd vdd pmos_lvt nfin=6 l=21n
Nn2 x2 x1 vss vss nmos_lvt nfin=4 l=21n
* stage 3: x2; n kept at 8 (not 8.x) so its fall matches the rise of stage 4's input
Np3 x3 x2 vdd vdd pmos_lvt nfin=12 l=21n
Nn3 x3 x2 vss vss nmos_lvt nfin=8 l=21n
* stage 4: sized for a 20-80% edge under 15 ps into 15 fF at the slow corner
Np4 out x3 vdd vdd pmos_lvt nfin=32 l=21n
Nn4 out x3 vss vss nmos_lvt nfin=22 l=21n
* wire loads of the local nets
Cw1 x1 vss {wire*cscale}
Cw2 x2 vss {wire*cscale}
Cw3 x3 vss {wire*cscale}
.ends hesper_obuf
