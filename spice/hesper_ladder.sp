* hesper_ladder: the self-test's reference ladder.
* 32 taps, tap k = vdd*(0.40 + 0.20*k/31), k = t4..t0 (binary),
* so tap 0 = 40.00% and tap 31 = 60.00% of vdd, 0.645% of vdd a step. The logic reports the mid-step between the
* last two taps it compared. en=0 opens the string at both ends (no current).
* String: 62 units below tap 0, 31 unit steps between taps, 62 units above tap 31 (155 units, Ru = 2 kOhm,
* 310 kOhm in all: 2.3 uA, 1.6 uW at tt). The ratio alone sets the taps; rscale moves the current only.
* The ends' switches sit in series with the long end resistors; equal on-resistances top and bottom scale the
* taps about mid-rail, so their error is about 0.2*Rsw/310k of vdd at the end taps.
* Selection: a 5-level binary tree of single NMOS pass devices (62). The taps lie at 0.27-0.44 V, where an slvt
* NMOS with its gate at vdd conducts (Vgs >= 0.27 V at ss); the off devices sit at Vgs = -0.27 V or lower, so
* leakage into the high-impedance output is negligible. No DC current flows through the tree: its resistance
* only sets the settling (output impedance up to ~80 kOhm of string plus the tree).
* The stblocks bench reads every tap (10 ns a code, 2 fF load) against its ideal share of vdd.
.subckt hesper_ladder en t0 t1 t2 t3 t4 out vdd vss
* en: enb drives the header; footer takes en directly
Nei1 enb en vss vss nmos_lvt nfin=1   $ static control, minimum size
Nei2 enb en vdd vdd pmos_lvt nfin=1
Nfoot lb en vss vss nmos_lvt nfin=8   $ ~0.7 kOhm on (~5.4 kOhm a fin at tt, from the 4-fin first cut's tap errors)
Nhead lt enb vdd vdd pmos_lvt nfin=11 $ ~0.7 kOhm on (~7.4 kOhm a fin): equals the footer, taps scale about mid-rail
* t complements for the tree's even branches
Nti0n t0b t0 vss vss nmos_lvt nfin=1 $ static select, minimum size
Nti0p t0b t0 vdd vdd pmos_lvt nfin=1
Nti1n t1b t1 vss vss nmos_lvt nfin=1 $ static select, minimum size
Nti1p t1b t1 vdd vdd pmos_lvt nfin=1
Nti2n t2b t2 vss vss nmos_lvt nfin=1 $ static select, minimum size
Nti2p t2b t2 vdd vdd pmos_lvt nfin=1
Nti3n t3b t3 vss vss nmos_lvt nfin=1 $ static select, minimum size
Nti3p t3b t3 vdd vdd pmos_lvt nfin=1
Nti4n t4b t4 vss vss nmos_lvt nfin=1 $ static select, minimum size
Nti4p t4b t4 vdd vdd pmos_lvt nfin=1
* string: bottom end (62 units), 31 steps, top end (62 units)
Rbot lb r0 {124k*rscale}
Rs0 r0 r1 {2k*rscale}
Rs1 r1 r2 {2k*rscale}
Rs2 r2 r3 {2k*rscale}
Rs3 r3 r4 {2k*rscale}
Rs4 r4 r5 {2k*rscale}
Rs5 r5 r6 {2k*rscale}
Rs6 r6 r7 {2k*rscale}
Rs7 r7 r8 {2k*rscale}
Rs8 r8 r9 {2k*rscale}
Rs9 r9 r10 {2k*rscale}
Rs10 r10 r11 {2k*rscale}
Rs11 r11 r12 {2k*rscale}
Rs12 r12 r13 {2k*rscale}
Rs13 r13 r14 {2k*rscale}
Rs14 r14 r15 {2k*rscale}
Rs15 r15 r16 {2k*rscale}
Rs16 r16 r17 {2k*rscale}
Rs17 r17 r18 {2k*rscale}
Rs18 r18 r19 {2k*rscale}
Rs19 r19 r20 {2k*rscale}
Rs20 r20 r21 {2k*rscale}
Rs21 r21 r22 {2k*rscale}
Rs22 r22 r23 {2k*rscale}
Rs23 r23 r24 {2k*rscale}
Rs24 r24 r25 {2k*rscale}
Rs25 r25 r26 {2k*rscale}
Rs26 r26 r27 {2k*rscale}
Rs27 r27 r28 {2k*rscale}
Rs28 r28 r29 {2k*rscale}
Rs29 r29 r30 {2k*rscale}
Rs30 r30 r31 {2k*rscale}
Rtop r31 lt {124k*rscale}
* tree: level 1 by t0 (r2m/r2m+1 -> a_m), level 2 by t1, ... level 5 by t4 -> out.
* slvt nfin=2: ~10-25 kOhm each across 0.27-0.44 V, five in series; 2 fins keep the tree under ~100 kOhm
Nm0_0 a0 t0b r0 vss nmos_slvt nfin=2
Nm0_1 a0 t0 r1 vss nmos_slvt nfin=2
Nm0_2 a1 t0b r2 vss nmos_slvt nfin=2
Nm0_3 a1 t0 r3 vss nmos_slvt nfin=2
Nm0_4 a2 t0b r4 vss nmos_slvt nfin=2
Nm0_5 a2 t0 r5 vss nmos_slvt nfin=2
Nm0_6 a3 t0b r6 vss nmos_slvt nfin=2
Nm0_7 a3 t0 r7 vss nmos_slvt nfin=2
Nm0_8 a4 t0b r8 vss nmos_slvt nfin=2
Nm0_9 a4 t0 r9 vss nmos_slvt nfin=2
Nm0_10 a5 t0b r10 vss nmos_slvt nfin=2
Nm0_11 a5 t0 r11 vss nmos_slvt nfin=2
Nm0_12 a6 t0b r12 vss nmos_slvt nfin=2
Nm0_13 a6 t0 r13 vss nmos_slvt nfin=2
Nm0_14 a7 t0b r14 vss nmos_slvt nfin=2
Nm0_15 a7 t0 r15 vss nmos_slvt nfin=2
Nm0_16 a8 t0b r16 vss nmos_slvt nfin=2
Nm0_17 a8 t0 r17 vss nmos_slvt nfin=2
Nm0_18 a9 t0b r18 vss nmos_slvt nfin=2
Nm0_19 a9 t0 r19 vss nmos_slvt nfin=2
Nm0_20 a10 t0b r20 vss nmos_slvt nfin=2
Nm0_21 a10 t0 r21 vss nmos_slvt nfin=2
Nm0_22 a11 t0b r22 vss nmos_slvt nfin=2
Nm0_23 a11 t0 r23 vss nmos_slvt nfin=2
Nm0_24 a12 t0b r24 vss nmos_slvt nfin=2
Nm0_25 a12 t0 r25 vss nmos_slvt nfin=2
Nm0_26 a13 t0b r26 vss nmos_slvt nfin=2
Nm0_27 a13 t0 r27 vss nmos_slvt nfin=2
Nm0_28 a14 t0b r28 vss nmos_slvt nfin=2
Nm0_29 a14 t0 r29 vss nmos_slvt nfin=2
Nm0_30 a15 t0b r30 vss nmos_slvt nfin=2
Nm0_31 a15 t0 r31 vss nmos_slvt nfin=2
Nm1_0 b0 t1b a0 vss nmos_slvt nfin=2
Nm1_1 b0 t1 a1 vss nmos_slvt nfin=2
Nm1_2 b1 t1b a2 vss nmos_slvt nfin=2
Nm1_3 b1 t1 a3 vss nmos_slvt nfin=2
Nm1_4 b2 t1b a4 vss nmos_slvt nfin=2
Nm1_5 b2 t1 a5 vss nmos_slvt nfin=2
Nm1_6 b3 t1b a6 vss nmos_slvt nfin=2
Nm1_7 b3 t1 a7 vss nmos_slvt nfin=2
Nm1_8 b4 t1b a8 vss nmos_slvt nfin=2
Nm1_9 b4 t1 a9 vss nmos_slvt nfin=2
Nm1_10 b5 t1b a10 vss nmos_slvt nfin=2
Nm1_11 b5 t1 a11 vss nmos_slvt nfin=2
Nm1_12 b6 t1b a12 vss nmos_slvt nfin=2
Nm1_13 b6 t1 a13 vss nmos_slvt nfin=2
Nm1_14 b7 t1b a14 vss nmos_slvt nfin=2
Nm1_15 b7 t1 a15 vss nmos_slvt nfin=2
Nm2_0 c0 t2b b0 vss nmos_slvt nfin=2
Nm2_1 c0 t2 b1 vss nmos_slvt nfin=2
Nm2_2 c1 t2b b2 vss nmos_slvt nfin=2
Nm2_3 c1 t2 b3 vss nmos_slvt nfin=2
Nm2_4 c2 t2b b4 vss nmos_slvt nfin=2
Nm2_5 c2 t2 b5 vss nmos_slvt nfin=2
Nm2_6 c3 t2b b6 vss nmos_slvt nfin=2
Nm2_7 c3 t2 b7 vss nmos_slvt nfin=2
Nm3_0 d0 t3b c0 vss nmos_slvt nfin=2
Nm3_1 d0 t3 c1 vss nmos_slvt nfin=2
Nm3_2 d1 t3b c2 vss nmos_slvt nfin=2
Nm3_3 d1 t3 c3 vss nmos_slvt nfin=2
Nm4_0 out t4b d0 vss nmos_slvt nfin=2
Nm4_1 out t4 d1 vss nmos_slvt nfin=2
* wire load on every local net
Cw_enb enb vss {wire*cscale}
Cw_lb lb vss {wire*cscale}
Cw_lt lt vss {wire*cscale}
Cw_t0b t0b vss {wire*cscale}
Cw_t1b t1b vss {wire*cscale}
Cw_t2b t2b vss {wire*cscale}
Cw_t3b t3b vss {wire*cscale}
Cw_t4b t4b vss {wire*cscale}
Cw_r0 r0 vss {wire*cscale}
Cw_r1 r1 vss {wire*cscale}
Cw_r2 r2 vss {wire*cscale}
Cw_r3 r3 vss {wire*cscale}
Cw_r4 r4 vss {wire*cscale}
Cw_r5 r5 vss {wire*cscale}
Cw_r6 r6 vss {wire*cscale}
Cw_r7 r7 vss {wire*cscale}
Cw_r8 r8 vss {wire*cscale}
Cw_r9 r9 vss {wire*cscale}
Cw_r10 r10 vss {wire*cscale}
Cw_r11 r11 vss {wire*cscale}
Cw_r12 r12 vss {wire*cscale}
Cw_r13 r13 vss {wire*cscale}
Cw_r14 r14 vss {wire*cscale}
Cw_r15 r15 vss {wire*cscale}
Cw_r16 r16 vss {wire*cscale}
Cw_r17 r17 vss {wire*cscale}
Cw_r18 r18 vss {wire*cscale}
Cw_r19 r19 vss {wire*cscale}
Cw_r20 r20 vss {wire*cscale}
Cw_r21 r21 vss {wire*cscale}
Cw_r22 r22 vss {wire*cscale}
Cw_r23 r23 vss {wire*cscale}
Cw_r24 r24 vss {wire*cscale}
Cw_r25 r25 vss {wire*cscale}
Cw_r26 r26 vss {wire*cscale}
Cw_r27 r27 vss {wire*cscale}
Cw_r28 r28 vss {wire*cscale}
Cw_r29 r29 vss {wire*cscale}
Cw_r30 r30 vss {wire*cscale}
Cw_r31 r31 vss {wire*cscale}
Cw_a0 a0 vss {wire*cscale}
Cw_a1 a1 vss {wire*cscale}
Cw_a2 a2 vss {wire*cscale}
Cw_a3 a3 vss {wire*cscale}
Cw_a4 a4 vss {wire*cscale}
Cw_a5 a5 vss {wire*cscale}
Cw_a6 a6 vss {wire*cscale}
Cw_a7 a7 vss {wire*cscale}
Cw_a8 a8 vss {wire*cscale}
Cw_a9 a9 vss {wire*cscale}
Cw_a10 a10 vss {wire*cscale}
Cw_a11 a11 vss {wire*cscale}
Cw_a12 a12 vss {wire*cscale}
Cw_a13 a13 vss {wire*cscale}
Cw_a14 a14 vss {wire*cscale}
Cw_a15 a15 vss {wire*cscale}
Cw_b0 b0 vss {wire*cscale}
Cw_b1 b1 vss {wire*cscale}
Cw_b2 b2 vss {wire*cscale}
Cw_b3 b3 vss {wire*cscale}
Cw_b4 b4 vss {wire*cscale}
Cw_b5 b5 vss {wire*cscale}
Cw_b6 b6 vss {wire*cscale}
Cw_b7 b7 vss {wire*cscale}
Cw_c0 c0 vss {wire*cscale}
Cw_c1 c1 vss {wire*cscale}
Cw_c2 c2 vss {wire*cscale}
Cw_c3 c3 vss {wire*cscale}
Cw_d0 d0 vss {wire*cscale}
Cw_d1 d1 vss {wire*cscale}
.ends hesper_ladder
