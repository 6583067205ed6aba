#!/usr/bin/env bash
# HESPER model fit at one corner: short ngspice runs of the real blocks with real drivers and loads, reduced to
# one fit file for build/model/hesper_model. Run from the project root under signoff (SIGNOFF_* set):
#     bash benches/model/fit.sh FITFILE
# The runs, one ngspice at a time, each in its own folder under $SIGNOFF_DIR:
#   line     the eight-cell line (line bench deck) at code (0,0), at each single code bit set, and at check codes
#            (every band at fine 0 and 8, and a few others): delays per code, rise and fall
#   pulse    the line at the code nearest one period passing isolated pulses of 15 to 100 ps (width at ph0, ph8)
#   sampler  the sampler between two delay cells at that code (aperture offset, resolve time)
#   fe       the receiver on the reference driving ck into hesper_div8 and ibuf (a cell): its delays, rise and
#            fall, and the divider's, ck's rising edge to clk_dll's edges
#   select   the select bench (pb's fall to pa switching, ring settling, path delay)
#   deskew   the deskew bench (delay at codes 0 and 31)
source benches/lib.sh
source benches/line/line.sh
hesper_init
[ $# -eq 1 ] || die "usage: fit.sh FITFILE"
FIT=$1
TOP=$SIGNOFF_DIR
: "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"

# Runs a bench script in its own folder; its figures (name = value) go to FOLDER/figures.txt.
sub_bench() {
    local name=$1 script=$2
    mkdir -p "$TOP/fit_$name"
    SIGNOFF_DIR="$TOP/fit_$name" bash "$script" > "$TOP/fit_$name/figures.txt" 2> "$TOP/fit_$name/stderr.txt" \
        || { tail -5 "$TOP/fit_$name/stderr.txt" >&2; die "the $name run of the fit failed"; }
}
# fig FOLDER NAME: one figure of a sub-bench, or a failure.
fig() {
    local v
    v=$(awk -v n="$2" '$1 == n && $2 == "=" { print $3; f = 1 } END { if (!f) exit 1 }' "$TOP/fit_$1/figures.txt") \
        || die "the $1 run printed no $2"
    echo "$v"
}

# ---- line: code (0,0), single bits, check codes
line_check_cells > /dev/null
mkdir -p "$TOP/fit_line"
codes="$TOP/fit_line/codes.txt"
{
    echo "0 0"; echo "1 0"; echo "2 0"; echo "4 0"; echo "0 1"; echo "0 2"; echo "0 4"; echo "0 8"
    for c in 0 1 2 3 4 5 6 7; do echo "$c 8"; [ "$c" -gt 0 ] && echo "$c 0"; done
    echo "7 15"; echo "3 5"; echo "5 11"; echo "6 3"
} | awk '!seen[$0]++' > "$codes"
(
    SIGNOFF_DIR="$TOP/fit_line"; hesper_init
    line_deck line_fit "$codes"
    line_measure line_fit "$codes" "$TOP/fit_line/table.txt" > "$TOP/fit_line/measure.txt" 2>&1
) || die "the line run of the fit failed"

# ---- line pulse: isolated pulses of 15 to 100 ps (10 ps edges) through an inverter pair into ph0, the line at
# the code nearest one period; each pulse's width at ph0 and at ph8 (0 when the line swallowed it). The code bits
# come through 1 kOhm, about a logic driver's output (ideal sources on the banks stopped the solver at ss).
read -r LC LF < <(awk '!/^#/ && NF >= 4 { d = $3 - 312.5; if (d < 0) d = -d; if (!n || d < b) { b = d; c = $1; f = $2 }; n++ }
    END { if (!n) exit 1; print c, f }' "$TOP/fit_line/table.txt") || die "no line table"
mkdir -p "$TOP/fit_pulse"
awk -v lc="$LC" -v lf="$LF" 'BEGIN {
    printf "* the line at code (%d,%d) passing isolated pulses; supply and code bits ramp up in 200 ps (uic)\n", lc, lf
    printf ".option klu\nVdd vdd 0 pwl(0 0 200p {vdd})\n"
    s = "0 0"
    for (k = 0; k < 18; k++) {
        w = 15 + 5 * k; t = 500 + 1000 * k
        s = s sprintf(" %gp 0 %gp {vdd} %gp {vdd} %gp 0", t, t + 10, t + w, t + w + 10)
    }
    printf "Vin in 0 pwl(%s)\n", s
    printf "N1n m in 0 0 nmos_lvt nfin=2\nN1p m in vdd vdd pmos_lvt nfin=2\n"
    printf "N2n ph0 m 0 0 nmos_lvt nfin=4\nN2p ph0 m vdd vdd pmos_lvt nfin=4\n"
    printf "Cw1 m 0 {wire*cscale}\nCw0 ph0 0 {wline*cscale}\n"
    split("c0 c1 c2 f0 f1 f2 f3", bn, " ")
    for (b = 1; b <= 7; b++) {
        v = (b <= 3) ? int(lc / 2^(b-1)) % 2 : int(lf / 2^(b-4)) % 2
        printf "V%s %ss 0 %s\nR%s %ss %s 1k\n", bn[b], bn[b], v ? "pwl(0 0 200p {vdd})" : "0", bn[b], bn[b], bn[b]
    }
    printf "Xline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dline\n"
    for (j = 0; j <= 8; j++) {
        printf "Nldn%d 0 ph%d 0 0 nmos_lvt nfin=2 l=21n\n", j, j
        printf "Nldp%d vdd ph%d vdd vdd pmos_lvt nfin=2 l=21n\n", j, j
    }
    printf ".tran 1p %gp uic\n", 500 + 1000 * 18
    printf ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata line_pulse.dat v(ph0) v(ph8)\necho hesper_done\n.endc\n.end\n"
}' > "$TOP/fit_pulse/pulse.body"
(
    SIGNOFF_DIR="$TOP/fit_pulse"; hesper_init
    hesper_deck "$TOP/fit_pulse/pulse.sp" "$TOP/fit_pulse/pulse.body" spice/hesper_dline.sp
    hesper_run "$TOP/fit_pulse/pulse.sp"
) || die "the line pulse run of the fit failed"
# widths at vdd/2 in each 1 ns slot (slot k from 0.5 + k ns); ph8's 0 when it made no pulse there
awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')" '
    NR == 1 { next }
    { t = $1
      for (j = 2; j <= 3; j++) {
          if (NR > 2) {
              if (p[j] < h && $j >= h) { x = pt + (h - p[j]) / ($j - p[j]) * (t - pt); k = int((x - 0.5e-9) / 1e-9); r[j, k] = x }
              if (p[j] >= h && $j < h) { x = pt + (h - p[j]) / ($j - p[j]) * (t - pt); k = int((x - 0.5e-9) / 1e-9); if ((j, k) in r) w[j, k] = x - r[j, k] }
          }
          p[j] = $j
      }
      pt = t }
    END { for (k = 0; k < 18; k++) { if (!((2, k) in w)) exit 1; printf "%.3f %.3f\n", w[2, k] * 1e12, ((3, k) in w) ? w[3, k] * 1e12 : 0 } }' \
    "$TOP/fit_pulse/line_pulse.dat" > "$TOP/fit_pulse/widths.txt" || die "the line pulse run lost a ph0 pulse"

# ---- sampler: clk = ph0 and d = ph8, each from a delay cell at the code nearest a period (the cells that drive
# them in the DLL), each also into a next cell (cell 1; a dummy on ph8), each net with a selector input's load and
# its wire. The ideal ramps into the two cells move d against clk, one cycle each: 2 cycles with d 30 ps late,
# then -4 to +4 ps in 0.1 ps steps (ascending); code bits through 1 kOhm as above. Skews are taken at the pins
# (50% rises); the flip is the midpoint between the largest skew read early and the smallest read late; the
# resolve time is clk's crossing to early's crossing.
mkdir -p "$TOP/fit_sampler"
awk -v lc="$LC" -v lf="$LF" 'BEGIN {
    T = 312.5; e = 20; t0 = 400; n = 83
    for (k = 0; k < n; k++) s[k] = (k < 2) ? 30 : -4 + 0.1 * (k - 2)
    printf "* sampler between two delay cells at code (%d,%d); supply and code bits ramp up in 200 ps (uic)\n", lc, lf
    printf ".option klu\nVdd vdd 0 pwl(0 0 200p {vdd})\n"
    split("c0 c1 c2 f0 f1 f2 f3", bn, " ")
    for (b = 1; b <= 7; b++) {
        v = (b <= 3) ? int(lc / 2^(b-1)) % 2 : int(lf / 2^(b-4)) % 2
        printf "V%s %ss 0 %s\nR%s %ss %s 1k\n", bn[b], bn[b], v ? "pwl(0 0 200p {vdd})" : "0", bn[b], bn[b], bn[b]
    }
    printf "Vci ci 0 pwl(0 0"
    for (k = 0; k < n; k++) { r = t0 + k * T; printf " %.4fp 0 %.4fp {vdd} %.4fp {vdd} %.4fp 0", r, r + e, r + T/2, r + T/2 + e }
    printf ")\nVdi di 0 pwl(0 0"
    for (k = 0; k < n; k++) { r = t0 + k * T + s[k]; printf " %.4fp 0 %.4fp {vdd} %.4fp {vdd} %.4fp 0", r, r + e, r + T/2, r + T/2 + e }
    printf ")\n"
    printf "XC ci ph0 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\n"
    printf "XD di ph8 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\n"
    printf "XN ph0 ph1 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\n"
    printf "XN8 ph8 ph9 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\n"
    split("ph0 ph8 ph1 ph9", nn, " ")
    for (j = 1; j <= 4; j++) {
        printf "Nld%d 0 %s 0 0 nmos_lvt nfin=2 l=21n\nNlp%d vdd %s vdd vdd pmos_lvt nfin=2 l=21n\n", j, nn[j], j, nn[j]
        printf "Cw%d %s 0 {wline*cscale}\n", j, nn[j]
    }
    printf "XS ph0 ph8 early vdd 0 hesper_sampler\nCwe early 0 {0.5f*cscale}\n"
    printf ".tran 1p %gp uic\n", t0 + (n + 0.5) * T
    printf ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata smp_fit.dat v(ph0) v(ph8) v(early)\necho hesper_done\n.endc\n.end\n"
}' > "$TOP/fit_sampler/smp.body"
(
    SIGNOFF_DIR="$TOP/fit_sampler"; hesper_init
    hesper_deck "$TOP/fit_sampler/smp.sp" "$TOP/fit_sampler/smp.body"
    hesper_run "$TOP/fit_sampler/smp.sp"
) || die "the sampler run of the fit failed"
read -r SMP_OFF SMP_RES SMP_BAD < <(awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')" '
    NR == 1 { next }
    { t = $1 * 1e12
      if (NR > 2) {
          if (p2 < h && $2 >= h) c[nc++] = pt + (h - p2) / ($2 - p2) * (t - pt)
          if (p3 < h && $3 >= h) d[nd++] = pt + (h - p3) / ($3 - p3) * (t - pt)
          if ((p4 < h) != ($4 < h)) x[nx++] = pt + (h - p4) / ($4 - p4) * (t - pt)
      }
      p2 = $2; p3 = $3; p4 = $4; pt = t
      tt[NR] = t; ee[NR] = $4; nr = NR }
    END {
        if (nc < 80 || nd < 80) exit 1
        j = 1; lo1 = -1e9; hi0 = 1e9; res = 0
        for (k = 2; k < nc - 1; k++) {
            best = 1e9; for (m = 0; m < nd; m++) { q = d[m] - c[k]; if (q * q < best * best) best = q }
            while (j < nr && tt[j] < c[k] + 150) j++
            early = ee[j] >= h
            if (early && best > lo1) lo1 = best
            if (!early && best < hi0) hi0 = best
            for (m = 0; m < nx; m++) if (x[m] > c[k] && x[m] < c[k] + 150 && x[m] - c[k] > res) res = x[m] - c[k]
        }
        if (lo1 == -1e9 || hi0 == 1e9) exit 1
        printf "%.4f %.2f %d\n", (lo1 + hi0) / 2, res, (lo1 > hi0) }' "$TOP/fit_sampler/smp_fit.dat") \
    || die "the sampler run gave no flip"
[ "$SMP_RES" != "0.00" ] || die "the sampler run never changed its decision"
echo "fit: sampler flip $SMP_OFF ps, resolve $SMP_RES ps, non-monotonic $SMP_BAD" >&2

# the cut period's rising crossing in the front-end deck (ps): 500 ps + 30 T, plus half its 20 ps edge
FE_CUT_PS=9885
# ---- front end: the receiver on the reference (differential, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges,
# 50 Ohm and 2 fF a leg) driving ck, which clocks hesper_div8 and drives ibuf (a delay cell at the code nearest a
# period) into ph0, then two cells to ph2, each tap with a tap's load; ph2 releases the receiver's hold, as in
# hesper_top; the divider's reset is released after 1 ns. The reference runs 30 whole periods from 0.5 ns, then
# rises once more and is cut to the common mode 20 ps after that crossing (the receiver reads it low), so ck's
# high phase ends on the hold's release. Delays: the reference's crossing to ck's, rise and fall, over periods 3
# to 29; ck's rise to clk_dll's edges; ph2's rise to ck's fall in the cut period (the release).
mkdir -p "$TOP/fit_fe"
awk -v lc="$LC" -v lf="$LF" 'BEGIN {
    printf "* front end at code (%d,%d); supply and code bits ramp up in 200 ps (uic)\n", lc, lf
    printf ".option klu\nVdd vdd 0 pwl(0 0 200p {vdd})\n"
    split("c0 c1 c2 f0 f1 f2 f3", bn, " ")
    for (b = 1; b <= 7; b++) {
        v = (b <= 3) ? int(lc / 2^(b-1)) % 2 : int(lf / 2^(b-4)) % 2
        printf "V%s %ss 0 %s\nR%s %ss %s 1k\n", bn[b], bn[b], v ? "pwl(0 0 200p {vdd})" : "0", bn[b], bn[b], bn[b]
    }
    # the legs as a +-1 unit wave w (each leg = vdd/2 +- 0.25 V * w): 30 whole periods, a 31st rise, the cut
    T = 312.5e-12; e = 20e-12; w = sprintf("0 -1")
    for (k = 0; k < 30; k++) { r = 500e-12 + k * T; w = w sprintf(" %.5e -1 %.5e 1 %.5e 1 %.5e -1", r, r + e, r + T/2, r + T/2 + e) }
    r = 500e-12 + 30 * T; w = w sprintf(" %.5e -1 %.5e 1 %.5e 1 %.5e 0", r, r + e, r + e/2 + 20e-12, r + e/2 + 20e-12 + e)
    printf "Vwav wav 0 pwl(%s)\nVcm cm 0 {vdd/2}\nEp sp cm wav 0 0.25\nEn sn cm wav 0 -0.25\n", w
    printf "Rsp sp refp 50\nRsn sn refn 50\nCpp refp 0 2f\nCpn refn 0 2f\n"
    printf "Vrb rstb 0 pwl(0 0 1n 0 1.02n {vdd})\n"
    printf "XRX refp refn vdd ph2 ck vdd 0 hesper_rx\nCwck ck 0 {wline*cscale}\n"
    printf "XDIV ck rstb dll vdd 0 hesper_div8\nCwdl dll 0 {wire*cscale}\n"
    printf "Nlo 0 dll 0 0 nmos_lvt nfin=2 l=21n\nNlp vdd dll vdd vdd pmos_lvt nfin=2 l=21n\n"
    printf "XIB ck ph0 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\nCw0 ph0 0 {wline*cscale}\n"
    printf "XN ph0 ph1 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\nCw1 ph1 0 {wline*cscale}\n"
    printf "Nl0n 0 ph0 0 0 nmos_lvt nfin=2 l=21n\nNl0p vdd ph0 vdd vdd pmos_lvt nfin=2 l=21n\n"
    printf "Nl1n 0 ph1 0 0 nmos_lvt nfin=2 l=21n\nNl1p vdd ph1 vdd vdd pmos_lvt nfin=2 l=21n\n"
    printf "XN2 ph1 ph2 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\nCw2 ph2 0 {wline*cscale}\n"
    printf "Nl2n 0 ph2 0 0 nmos_lvt nfin=2 l=21n\nNl2p vdd ph2 vdd vdd pmos_lvt nfin=2 l=21n\n"
    printf "XL3 ph2 ph3 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\nCw3 ph3 0 {wline*cscale}\n"
    printf ".tran 1p 12n uic\n"
    printf ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata fe_fit.dat v(ck) v(dll) v(ph2)\necho hesper_done\n.endc\n.end\n"
}' > "$TOP/fit_fe/fe.body"
(
    SIGNOFF_DIR="$TOP/fit_fe"; hesper_init
    hesper_deck "$TOP/fit_fe/fe.sp" "$TOP/fit_fe/fe.body"
    hesper_run "$TOP/fit_fe/fe.sp"
) || die "the front-end run of the fit failed"
# receiver: the reference's crossings are at 510 ps + k T (rising) and + T/2 (falling); from the fourth cycle to the
# cut period's rising crossing, FE_CUT_PS (its fall is the hold's)
read -r RX_R RX_F < <(awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')" -v cut=$FE_CUT_PS '
    NR == 1 { next }
    { t = $1 * 1e12
      if (NR > 2) {
          if (p < h && $2 >= h) { x = pt + (h - p) / ($2 - p) * (t - pt); k = int((x - 510) / 312.5); if (k >= 3 && x < cut) { sr += x - (510 + 312.5 * k); nr++ } }
          if (p >= h && $2 < h) { x = pt + (h - p) / ($2 - p) * (t - pt); k = int((x - 666.25) / 312.5); if (k >= 3 && x < cut) { sf += x - (666.25 + 312.5 * k); nf++ } }
      }
      p = $2; pt = t }
    END { if (nr < 10 || nf < 10) exit 1; printf "%.4f %.4f\n", sr / nr, sf / nf }' "$TOP/fit_fe/fe_fit.dat") \
    || die "the front-end run gave too few ck edges"
# divider: from the last ck rise before each clk_dll edge (after the reset release)
read -r DIV_R DIV_F NDIV < <(awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')" '
    NR == 1 { next }
    { t = $1; c = $2; o = $3
      if (n > 0) {
          if (pc < h && c >= h) lastc = pt + (h - pc) / (c - pc) * (t - pt)
          if (t > 1.1e-9 && lastc > 0 && ((po < h && o >= h) || (po >= h && o < h))) {
              x = pt + (h - po) / (o - po) * (t - pt); d = x - lastc
              if (o >= h) { sr += d; nr++ } else { sf += d; nf++ }
          }
      }
      pt = t; pc = c; po = o; n++ }
    END { if (nr < 2 || nf < 2) exit 1; printf "%.4f %.4f %d\n", sr / nr * 1e12, sf / nf * 1e12, nr + nf }' \
    "$TOP/fit_fe/fe_fit.dat") || die "the front-end run gave no clk_dll edges"
# the hold's release: in the cut period (its rise at 510 ps + 30 T), ph2's rise, then ck's fall after it; ck must
# still be high at ph2's rise (the hold acted: the cut's own fall came 55 to 80 ps after the crossing)
RX_REL=$(awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')" -v t0=$FE_CUT_PS '
    NR == 1 { next }
    { t = $1 * 1e12
      if (NR > 2 && t > t0) {
          if (!r2 && p2 < h && $4 >= h) { r2 = pt + (h - p2) / ($4 - p2) * (t - pt); hi = pc >= h }
          if (r2 && !fc && pc >= h && $2 < h) fc = pt + (h - pc) / ($2 - pc) * (t - pt)
      }
      pc = $2; p2 = $4; pt = t }
    END { if (!r2 || !fc || !hi) exit 1; printf "%.4f\n", fc - r2 }' "$TOP/fit_fe/fe_fit.dat") \
    || die "the front-end run's cut: ck was not held high until ph2 rose"
echo "fit: receiver $RX_R / $RX_F ps, release $RX_REL ps, divider $DIV_R / $DIV_F ps" >&2

# ---- select, deskew: the blocks' own benches, each in its folder
sub_bench select benches/select/run.sh
sub_bench deskew benches/deskew/run.sh

# ---- the fit file
tbl="$TOP/fit_line/table.txt"
[ -s "$tbl" ] || die "no line table"
row() { awk -v c="$1" -v f="$2" '!/^#/ && $1 == c && $2 == f { print $3, $4; e = 1; exit } END { if (!e) exit 1 }' "$tbl" \
    || die "no line delay at code $1 $2"; }
read -r D0R D0F < <(row 0 0)
{
    echo "# HESPER model fit, generated by benches/model/fit.sh (signoff bench run, corner $SIGNOFF_CORNER:"
    echo "# process $SIGNOFF_PROCESS, vdd $SIGNOFF_VDD V, $SIGNOFF_TEMP C), $(date -u +%Y-%m-%dT%H:%MZ). Do not edit."
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd = $SIGNOFF_VDD"
    echo "temp = $SIGNOFF_TEMP"
    echo "line_d0_rise_ps = $D0R"
    echo "line_d0_fall_ps = $D0F"
    for b in 0 1 2; do
        read -r r f < <(row $((1 << b)) 0)
        echo "line_wc${b}_rise_ps = $(awk -v a="$r" -v z="$D0R" 'BEGIN { printf "%.4f", a - z }')"
        echo "line_wc${b}_fall_ps = $(awk -v a="$f" -v z="$D0F" 'BEGIN { printf "%.4f", a - z }')"
    done
    for b in 0 1 2 3; do
        read -r r f < <(row 0 $((1 << b)))
        echo "line_wf${b}_rise_ps = $(awk -v a="$r" -v z="$D0R" 'BEGIN { printf "%.4f", a - z }')"
        echo "line_wf${b}_fall_ps = $(awk -v a="$f" -v z="$D0F" 'BEGIN { printf "%.4f", a - z }')"
    done
    awk '!/^#/ && NF >= 4 { printf "line_check = %d %d %s %s\n", $1, $2, $3, $4 }' "$tbl"
    echo "line_pulse_code = $LC $LF"
    awk '{ printf "line_pulse = %s %s\n", $1, $2 }' "$TOP/fit_pulse/widths.txt"
    echo "sampler_offset_ps = $SMP_OFF"
    echo "sampler_resolve_ps = $SMP_RES"
    # the metastable window is bounded by the sweep's skew step; a non-monotonic sweep widens it to 0.3 ps
    echo "sampler_meta_ps = $([ "$SMP_BAD" = 0 ] && echo 0.1 || echo 0.3)"
    echo "rx_delay_rise_ps = $RX_R"
    echo "rx_delay_fall_ps = $RX_F"
    echo "rx_release_ps = $RX_REL"
    echo "div8_delay_rise_ps = $DIV_R"
    echo "div8_delay_fall_ps = $DIV_F"
    echo "sel_switch_ps = $(fig select switch_delay_ps)"
    echo "sel_ring_settle_ps = $(fig select ring_settle_ps)"
    echo "sel_path_ps = $(awk '/\[3.20 GHz\] path delay/ { print $5; e = 1; exit } END { if (!e) exit 1 }' \
        "$TOP/fit_select/stderr.txt" || die "the select run printed no path delay")"
    echo "deskew_min_ps = $(fig deskew delay_min_ps)"
    echo "deskew_max_ps = $(fig deskew delay_max_ps)"
    # the codes reach the line through latching code drivers when the parent holds them
    echo "code_latch = $(grep -v '^\*' spice/hesper_top.sp | grep -qiw hesper_cdrv && echo 1 || echo 0)"
} > "$FIT"
echo "fit: $FIT written" >&2
