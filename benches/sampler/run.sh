#!/usr/bin/env bash
# sampler bench: hesper_sampler between the real drivers of ph0 and ph8, at three codes of the line (the shortest,
# the longest and the one nearest a period at this corner). clk side: the reference (20 ps edges, 50 ohm and
# 2 fF a leg) -> hesper_rx -> ck (hesper_div8's clock) -> ibuf (hesper_dcell) -> ph0, which carries cell 1, a
# selector input and the sampler's clk. d side: a 20 ps ramp through 100 ohm -> a driver cell -> hesper_dline, every tap with its
# selector input, ph8 into the sampler's d. The d ramp is moved against the reference to set the skew.
# Three transients a code: a calibration with both launched together (chain offset and line delay), a coarse
# sweep from -2 to +2 ps (0.5 ps steps, ascending; the flips lie within 0.15 ps of zero at every corner, and one
# beyond 1 ps fails the row, so cycles further out read nothing) and a fine one over the coarse flip +-0.6 ps
# (0.1 ps steps, descending: a memory of the last decision would show as a disagreement) with 4 resolve cycles at
# the flip +-1 ps.
# Each sweep starts with 5 settling cycles: the line's first edges come a few ps off its steady delay.
# Skews are measured at the nets ph0 and ph8 (50% rises). Prints aperture_offset_ps (worst |flip| over the codes),
# each code's signed flip (aperture_signed_ps: the lock code's), the lock code and
# line delays, resolve_ps and power_uw (at the lock code).
# Where the time goes: nine transients at a 1 ps step (1.5 ps moved resolve_ps by 0.48 ps), 57 ns in all; about two
# fifths of it is each deck's start (T0 and the settling cycles), which the decks cannot share: each needs the one
# before it (the calibration sets the sweeps' d shift, the coarse flip the fine window, the ends the lock code),
# but for the two end calibrations, which one deck with a code change could hold for about 4% less, each then
# starting from the other's state instead of from rest.
# Every sweep cycle is read, and the sweeps are as wide as a flip the row must still report (design notes, "The
# short benches' cost").
source benches/lib.sh
hesper_init
cd "$ROOT"
make -s build/meas/sampler || die "cannot build meas/sampler"
D=$SIGNOFF_DIR
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
TOOL=$(hesper_tool sampler)
T0=1.0e-9               # first reference rise; a sweep's d ramp starts up to the chain offset D earlier (0.59 ns at
                        # ss at the longest code, 0.41 ns after the start)

# smp_deck NAME C F DSHIFT_PS SKEWFILE: one transient, one cycle a line of SKEWFILE (ps, d late positive).
smp_deck() {
    local name=$1 c=$2 f=$3 dsh=$4 skews=$5
    local n; n=$(grep -c . "$skews")
    awk -v t0="$T0" -v dsh="$dsh" -v n="$n" 'BEGIN { T = 312.5e-12; e = 20e-12 }
    { s[NR-1] = $1 * 1e-12 }
    END {
        printf "Vwav wav 0 PWL(0 -1";
        for (k = 0; k < n + 1; k++) { r = t0 + k*T; printf " %.12e -1 %.12e 1 %.12e 1 %.12e -1", r, r+e, r+T/2, r+T/2+e; }
        printf ")\n";
        printf "Vdi di 0 PWL(0 0";
        for (k = 0; k < n; k++) { r = t0 + k*T + s[k] - dsh*1e-12; printf " %.12e 0 %.12e {vdd} %.12e {vdd} %.12e 0", r, r+e, r+T/2, r+T/2+e; }
        printf ")\n";
    }' "$skews" > "$D/$name.src"
    local tstop; tstop=$(awk -v t0="$T0" -v n="$n" 'BEGIN { printf "%.4fn", (t0 + (n + 0.9) * 312.5e-12) * 1e9 }')
    local v=()
    for b in 0 1 2; do v+=("$(( (c >> b) & 1 ))"); done
    for b in 0 1 2 3; do v+=("$(( (f >> b) & 1 ))"); done
    cat > "$D/$name.body" <<BODY
* sampler between its real drivers, code ($c,$f); the sampler on its own supply (its power)
Vdd vdd 0 {vdd}
Vds vds 0 {vdd}
* code bits through about their code drivers' output resistance (8 kohm over the output's p fins in hesper_cdrv:
* f0 8, f1 11, f2 25, f3 51, c0 83, c1 166, c2 335): the banks' channel charge moves the bits at every edge as
* the drivers let it; ideal sources on the banks stopped KLU at start-up
Vc0 c0s 0 {${v[0]}*vdd}
Vc1 c1s 0 {${v[1]}*vdd}
Vc2 c2s 0 {${v[2]}*vdd}
Vf0 f0s 0 {${v[3]}*vdd}
Vf1 f1s 0 {${v[4]}*vdd}
Vf2 f2s 0 {${v[5]}*vdd}
Vf3 f3s 0 {${v[6]}*vdd}
Rc0 c0s c0 96
Rc1 c1s c1 48
Rc2 c2s c2 24
Rf0 f0s f0 1k
Rf1 f1s f1 727
Rf2 f2s f2 320
Rf3 f3s f3 157
.include $D/$name.src
* the reference: each leg vdd/2 +- 0.25 V through 50 ohm, 2 fF at the pin
Vcm cm 0 {vdd/2}
Ep sp cm wav 0 0.25
En sn cm wav 0 -0.25
Rsp sp refp 50
Rsn sn refn 50
Cpp refp 0 2f
Cpn refn 0 2f
* clk side as in hesper_top (the receiver's hold released: rel on vdd; it only lengthens a high phase cut short,
* and the sampler takes ph0's rise)
XRX refp refn vdd vdd ck vdd 0 hesper_rx
XDIV ck vdd dll vdd 0 hesper_div8
Cwdl dll 0 {wire*cscale}
Cwck ck 0 {wline*cscale}
XIB ck ph0 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
Cwp0 ph0 0 {wline*cscale}
XL1 ph0 q1 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
XP0 ph0 vdd 0 hesper_pleg
* cell 1's output: the loads of a tap (next cell, selector, sampler dummy)
Nq1cn xq1 q1 0 0 nmos_slvt nfin=15 l=21n
Nq1cp xq1 q1 vdd vdd pmos_slvt nfin=10 l=21n
Nq1sn xq1 q1 0 0 nmos_lvt nfin=6 l=21n
Nq1sp xq1 q1 vdd vdd pmos_lvt nfin=2 l=21n
XPq1 q1 vdd 0 hesper_pleg
Cwq1 q1 0 {wline*cscale}
Cwxq1 xq1 0 {wline*cscale}
* d side: a driver cell at the same code, then the line, each tap with its selector input; ph0d also carries a
* stand-in for the sampler's clk (the tap dummy of hesper_dline)
Rdi di dir 100
Cdi dir 0 {wline*cscale}
XDRV dir ph0d c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell
Cwp0d ph0d 0 {wline*cscale}
Nd0sn xd0 ph0d 0 0 nmos_lvt nfin=6 l=21n
Nd0sp xd0 ph0d vdd vdd pmos_lvt nfin=2 l=21n
Cwxd0 xd0 0 {wline*cscale}
XLINE ph0d p1 p2 p3 p4 p5 p6 p7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dline
XPd0 ph0d vdd 0 hesper_pleg
XPd1 p1 vdd 0 hesper_pleg
XPd2 p2 vdd 0 hesper_pleg
XPd3 p3 vdd 0 hesper_pleg
XPd4 p4 vdd 0 hesper_pleg
XPd5 p5 vdd 0 hesper_pleg
XPd6 p6 vdd 0 hesper_pleg
XPd7 p7 vdd 0 hesper_pleg
XS ph0 ph8 early vds 0 hesper_sampler
* the synchroniser flop's input and wire
Cwe early 0 {0.5f*cscale}
.option klu
.control
tran 1p $tstop uic
rusage totiter traniter tranpoints accept rejected trantime
let idd = -i(Vds)
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ph0) v(ph0d) v(ph8) v(early) idd
echo hesper_done
.endc
.end
BODY
    hesper_deck "$D/$name.sp" "$D/$name.body" benches/line/taps.inc spice/hesper_dline.sp
    hesper_run "$D/$name.sp"
    [ -s "$D/$name.txt" ] || die "no waveforms from $name"
}

# calibration of one code: prints "D L" (ps)
smp_cal() {
    local tag=$1 c=$2 f=$3
    printf '0\n0\n0\n0\n0\n0\n0\n0\n0\n' > "$D/cal_$tag.skw"
    smp_deck "cal_$tag" "$c" "$f" 0 "$D/cal_$tag.skw"
    "$TOOL" cal "$D/cal_$tag.txt" "$T0" "$VDD" || die "calibration of ($c,$f) failed"
}

out=$(smp_cal short 0 0) || die "calibration at (0,0) failed"; read -r D_short L_short <<< "$out"
out=$(smp_cal long 7 15) || die "calibration at (7,15) failed"; read -r D_long L_long <<< "$out"
# the code nearest one period: 12 fine LSBs a coarse unit, delay taken as linear in 12 c + f between the ends
read -r C_lock F_lock < <(awk -v a="$L_short" -v b="$L_long" 'BEGIN {
    n = int(99 * (312.5 - a) / (b - a) + 0.5); if (n < 0) n = 0; if (n > 99) n = 99;
    c = int(n / 12); if (c > 7) c = 7; f = n - 12 * c; if (f > 15) f = 15; print c, f }')
out=$(smp_cal lock "$C_lock" "$F_lock") || die "calibration at the lock code failed"; read -r D_lock L_lock <<< "$out"
echo "sampler: code (0,0) line ${L_short} ps, (7,15) ${L_long} ps, lock code ($C_lock,$F_lock) ${L_lock} ps" >&2

worst=0; resolve=0; power=0
for tag in short long lock; do
    case $tag in
        short) c=0; f=0; dsh=$D_short ;;
        long)  c=7; f=15; dsh=$D_long ;;
        lock)  c=$C_lock; f=$F_lock; dsh=$D_lock ;;
    esac
    awk 'BEGIN { for (i = 0; i < 5; i++) print -3; for (i = 0; i <= 8; i++) printf "%.3f\n", -2 + 0.5*i }' > "$D/coarse_$tag.skw"
    smp_deck "coarse_$tag" "$c" "$f" "$dsh" "$D/coarse_$tag.skw"
    out=$("$TOOL" sweep "$D/coarse_$tag.txt" "$D/coarse_$tag.skw" "$T0" "$VDD" 0) || die "coarse sweep at ($c,$f) failed"
    read -r fc fcs _ _ <<< "$out"
    [ -n "${fc:-}" ] || die "coarse sweep at ($c,$f) found no flip"
    awk -v m="$fcs" 'BEGIN { for (i = 0; i < 5; i++) print m + 0.8; for (i = 0; i <= 12; i++) printf "%.3f\n", m + 0.6 - 0.1*i;
                            printf "%.3f\n%.3f\n%.3f\n%.3f\n", m + 1, m - 1, m + 1, m - 1 }' > "$D/fine_$tag.skw"
    smp_deck "fine_$tag" "$c" "$f" "$dsh" "$D/fine_$tag.skw"
    out=$("$TOOL" sweep "$D/fine_$tag.txt" "$D/fine_$tag.skw" "$T0" "$VDD" 4) || die "fine sweep at ($c,$f) failed"
    read -r ff _ rs pw <<< "$out"
    [ -n "${pw:-}" ] || die "fine sweep at ($c,$f) gave no figures"
    awk -v a="$fc" -v b="$ff" 'BEGIN { exit !((a - b) <= 0.35 && (b - a) <= 0.35) }' \
        || die "($c,$f): fine flip $ff ps and coarse flip $fc ps disagree (memory?)"
    echo "sampler: code ($c,$f): flip coarse $fc ps, fine $ff ps" >&2
    echo "aperture_${tag}_ps = $ff"
    worst=$(awk -v w="$worst" -v x="$ff" 'BEGIN { x = x < 0 ? -x : x; print (x > w ? x : w) }')
    resolve=$(awk -v w="$resolve" -v x="$rs" 'BEGIN { print (x > w ? x : w) }')
    if [ "$tag" = lock ]; then power=$pw; echo "aperture_signed_ps = $ff"; fi
done
echo "aperture_offset_ps = $worst"
echo "lock_coarse = $C_lock"
echo "lock_fine = $F_lock"
echo "line_short_ps = $L_short"
echo "line_long_ps = $L_long"
echo "line_lock_ps = $L_lock"
echo "resolve_ps = $resolve"
echo "power_uw = $power"
