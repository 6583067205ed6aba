#!/usr/bin/env bash
# sampler bench: hesper_sampler with clk and d driven alike (two inverters each, from 20 ps ramps) at 3.2 GHz.
# One transient steps d's edge against clk's, one cycle each: 2 settling cycles (d 30 ps late), a coarse sweep
# from -3 to +3 ps in 0.25 ps steps (ascending), 4 cycles at -1, +1, -1, +1 ps (each flips early: resolve time),
# and a fine sweep from +0.6 to -0.6 ps in 0.05 ps steps (descending, so a memory of the last decision would show
# as a disagreement with the coarse sweep). Prints aperture_offset_ps (|skew d - clk at the pins where early
# flips|), its signed value, resolve_ps (clk crossing to early crossing at 1 ps skew), power_uw.
source benches/lib.sh
hesper_init
cd "$ROOT"
make -s build/meas/sampler || die "cannot build meas/sampler"
D=$SIGNOFF_DIR

# skews in ps, one a cycle (the measurement reads the same schedule from this file)
awk 'BEGIN {
    print 30; print 30;
    for (i = 0; i <= 24; i++) printf "%.3f\n", -3 + 0.25*i;
    print -1; print 1; print -1; print 1;
    for (i = 0; i <= 24; i++) printf "%.3f\n", 0.6 - 0.05*i;
}' > "$D/sampler_skews.txt"
NCYC=$(wc -l < "$D/sampler_skews.txt")

# clk and d ramps at the drivers' inputs (inverted twice by the drivers): 20 ps 0-100% ramps, 50% duty
awk -v n="$NCYC" 'BEGIN { T = 312.5e-12; e = 20e-12; t0 = 0.4e-9; }
{ s[NR-1] = $1 * 1e-12 }
END {
    printf "Vci ci 0 PWL(0 0";
    for (k = 0; k < n; k++) { r = t0 + k*T; printf " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r, r+e, r+T/2, r+T/2+e; }
    printf ")\n";
    printf "Vdi di 0 PWL(0 0";
    for (k = 0; k < n; k++) { r = t0 + k*T + s[k]; printf " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r, r+e, r+T/2, r+T/2+e; }
    printf ")\n";
}' "$D/sampler_skews.txt" > "$D/sampler_src.inc"
TSTOP=$(awk -v n="$NCYC" 'BEGIN { printf "%.4fn", 0.4 + (n + 0.5) * 0.3125 }')

cat > "$D/sampler.body" <<BODY
* sampler: clk and d from identical drivers on their own supply; the sampler on vdd alone (its power)
* No operating point (uic): the supplies ramp up from zero in 200 ps, as at power-up (gmin stepping met a singular
* matrix on a precharge device's internal drain node at ff)
Vdd vdd 0 PWL(0 0 200p {vdd})
Vdr vdr 0 PWL(0 0 200p {vdd})
.include $D/sampler_src.inc
* drivers: nfin 2/2 then nfin 4/4, the drive of a delay cell's output
NC1n cm ci 0 0 nmos_lvt nfin=2
NC1p cm ci vdr vdr pmos_lvt nfin=2
NC2n clk cm 0 0 nmos_lvt nfin=4
NC2p clk cm vdr vdr pmos_lvt nfin=4
ND1n dm di 0 0 nmos_lvt nfin=2
ND1p dm di vdr vdr pmos_lvt nfin=2
ND2n d dm 0 0 nmos_lvt nfin=4
ND2p d dm vdr vdr pmos_lvt nfin=4
Cw1 cm 0 {wire*cscale}
Cw2 dm 0 {wire*cscale}
Cw3 clk 0 {0.5f*cscale}
Cw4 d 0 {0.5f*cscale}
XS clk d early vdd 0 hesper_sampler
* the synchroniser flop's input and wire
Cw5 early 0 {0.5f*cscale}
.option klu
.control
tran 1p $TSTOP uic
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata sampler_tran.txt v(clk) v(d) v(early) idd
echo hesper_done
.endc
.end
BODY
hesper_deck "$D/sampler.sp" "$D/sampler.body"
hesper_run "$D/sampler.sp"
"$(hesper_tool sampler)" "$D/sampler_tran.txt" "$D/sampler_skews.txt" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
