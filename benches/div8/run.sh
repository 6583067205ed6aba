#!/usr/bin/env bash
# div8 bench: hesper_div8 on a 3.2 GHz clock (20 ps edges). Reset with the clock running, then 48 cycles, a stop
# with the clock held low for 100 ns, 24 cycles, a stop held high for 100 ns, 24 cycles, then the same two stops for
# 10 us each, 24 cycles after each. Prints ratio_ok and out_period_ps (the first run), stop_glitches (out edges
# inside the stops), stop_droop_v (out's largest move inside a stop), resume_ok (every out edge, across the stops
# too, comes exactly 4 clock rises after the last), reset_ok, power_uw.
# The clock reaches the divider through two inverters sized as the receiver's last two stages, loaded as ck is in
# hesper_top (an ideal PWL corner on the clock pin made ngspice-45 stop with "timestep too small" on the first
# stage's P-stack node).
# Time step: while the clock runs, its PWL has a point every 10 ps, and each point is a breakpoint, so the step
# stays at 10 ps or less there; into and out of each stop the points are 20, 40 .. 1280 ps apart, and inside a stop
# the step may grow to 0.5 ns (a jump from 0.5 ns steps straight onto a clock edge also stopped ngspice).
source benches/lib.sh
hesper_init
cd "$ROOT"
make -s build/meas/div8 || die "cannot build meas/div8"
D=$SIGNOFF_DIR

awk 'BEGIN {
    T = 312.5e-12; e = 20e-12; t = 0.1e-9; dt = 10e-12;
    # segments: cycles, then the stop after them (L low, H high, - none) and its length
    n[0] = 48; k[0] = "L"; L[0] = 100e-9;
    n[1] = 24; k[1] = "H"; L[1] = 100e-9;
    n[2] = 24; k[2] = "L"; L[2] = 10e-6;
    n[3] = 24; k[3] = "H"; L[3] = 10e-6;
    n[4] = 24; k[4] = "-"; L[4] = 0;
    pwl = "Vclk clk 0 PWL(0 0";
    for (s = 0; s < 5; s++) {
        for (c = 0; c < n[s]; c++) {
            if (c == n[s] - 1 && k[s] == "H") {
                pwl = pwl sprintf(" %.12e 0 %.12e {vdd}", t, t+e);
                for (g = 1; g <= 7; g++) pwl = pwl sprintf(" %.12e {vdd}", t + e + 10e-12 * 2^g);
                for (g = 7; g >= 1; g--) pwl = pwl sprintf(" %.12e {vdd}", t + T/2 + L[s] - 10e-12 * 2^g);
                pwl = pwl sprintf(" %.12e {vdd} %.12e 0", t+T/2+L[s], t+T/2+L[s]+e);
                printf "stop H %.12e %.12e\n", t + 0.3e-9, t + T/2 + L[s] > "/dev/stderr";
                t += T + L[s];
            } else {
                pwl = pwl sprintf(" %.12e 0 %.12e {vdd}", t, t+e);
                for (x = t + e + dt; x < t + T/2 - dt/2; x += dt) pwl = pwl sprintf(" %.12e {vdd}", x);
                pwl = pwl sprintf(" %.12e {vdd} %.12e 0", t+T/2, t+T/2+e);
                for (x = t + T/2 + e + dt; x < t + T - dt/2; x += dt) pwl = pwl sprintf(" %.12e 0", x);
                t += T;
            }
        }
        if (k[s] == "L") {
            printf "stop L %.12e %.12e\n", t - T/2 + 0.3e-9, t + L[s] > "/dev/stderr";
            for (g = 1; g <= 7; g++) pwl = pwl sprintf(" %.12e 0", t + 10e-12 * 2^g);
            for (g = 7; g >= 1; g--) pwl = pwl sprintf(" %.12e 0", t + L[s] - 10e-12 * 2^g);
            t += L[s];
        }
        printf "seg %d %.12e\n", s, t > "/dev/stderr";
    }
    printf "%s)\n", pwl;
    printf "tstop %.12e\n", t + 0.2e-9 > "/dev/stderr";
}' > "$D/div8_clk.inc" 2> "$D/div8_sched.txt"

TSTOP=$(awk '$1 == "tstop" { print $2 }' "$D/div8_sched.txt")
[ -n "$TSTOP" ] || die "no stop time in the schedule"

cat > "$D/div8.body" <<BODY
* div8: clock from an ideal source (20 ps edges), rstb low for the first 0.5 ns while the clock runs
* No operating point (uic): the supplies ramp up from zero in 200 ps with rstb low, as at power-up (the reset
* state's operating point, with floating stack nodes, failed to converge at ff; a 50 ps ramp stopped ngspice at ff).
Vdd vdd 0 PWL(0 0 200p {vdd})
.include $D/div8_clk.inc
Vrst rstb 0 PWL(0 0 0.5n 0 0.52n {vdd})
* ck's driver, the receiver's gain stage and output inverter (nfin 2/2, then 3/3), from the ideal clock on their own
* supply; ck also drives the input buffer cell as in hesper_top, here an inverter of slvt 4 + 4 fins (the first inverter of the input buffer before its 21 nm redesign)
* with the cell's inner node as a fixed 1.5 fF. (hesper_rx itself, its self-biased node nb, stopped ngspice with
* "timestep too small" on the clock's first edge after a 100 ns stop held high, at tt.)
Vdr vdr 0 PWL(0 0 200p {vdd})
NB1n ckm clk 0 0 nmos_lvt nfin=2
NB1p ckm clk vdr vdr pmos_lvt nfin=2
NB2n ck ckm 0 0 nmos_lvt nfin=3
NB2p ck ckm vdr vdr pmos_lvt nfin=3
Cwb1 ckm 0 {wire*cscale}
Cwck ck 0 {wline*cscale}
NIBn ibx ck 0 0 nmos_slvt nfin=4 l=21n
NIBp ibx ck vdr vdr pmos_slvt nfin=4 l=21n
Cibx ibx 0 {1.5f*cscale}
XD ck rstb out vdd 0 hesper_div8
* clk_dll's load: the logic's clock input and wire
Cout out 0 {1f*cscale}
* rshunt: 1 Tohm from every node to ground (0.7 pA at most, far under the devices' own leakage); without it the
* transient meets a singular matrix on the N-stack nodes, which float in a stop
.option klu rshunt=1e12
.control
tran 1p $TSTOP 0 0.5n uic
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata div8_tran.txt v(ck) v(out) v(rstb) idd
echo hesper_done
.endc
.end
BODY
hesper_deck "$D/div8.sp" "$D/div8.body"
hesper_run "$D/div8.sp"
"$(hesper_tool div8)" "$D/div8_tran.txt" "$D/div8_sched.txt" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
