# HESPER line bench, shared part (sourced after benches/lib.sh and hesper_init): the stepped-code transient of
# the eight-cell line and its measurement. Used by run.sh (all 128 codes) and sweep.sh (a few codes, for the
# loop bench's preset).
#
# The deck: an ideal 3.2 GHz source with 20 ps edges (50% duty) drives ph0 through one hesper_dcell at the same
# code, as the input buffer does in hesper_top (an ideal edge into the first cell made it 6 ps slower on rising
# than on falling edges at the longest code, against 0.1 ps in each following cell); hesper_dline with the loads
# of hesper_top on its taps: a selector input (benches/line/taps.inc) on ph0..ph7, the sampler (hesper_sampler)
# with clk on ph0 and d on ph8, the receiver's release input on ph2 (one n and one p fin, as an idle inverter); each
# code held a whole number of periods (its own, or LINE_HOLD), changed a
# quarter period before a ph0 rise, the first edge after it measured. Every change so falls at the same phase of
# the reference, and the edges ahead of the measured one (the previous code's last period) are those of a steady
# clock whatever that code's hold: a hold only has to cover the code's own falling edge to ph8.
# The transient starts with uic: a MOS capacitor (source, drain and bulk on one net) leaves its internal nodes
# floating in the first operating-point iteration, and ngspice reports a singular matrix there (before its gmin
# stepping recovers); from uic the line settles in well under the 100 ps before ph0's first edge.

LINE_T_PS=312.5          # reference period
LINE_HOLD=3              # periods a code is held where its code list gives no hold: the longest code's falling
                         # edge lands at ph8 before the next change
# With the line's wire loads doubled, the falling edge of the longest code at ss, 125 C, is still in the line at the
# next change after 3 periods (it lands about 930 ps after the change with base wires, against 937.5 ps): 4 periods.
if [ "${HESPER_WIRES:-}" = doubled ]; then LINE_HOLD=4; fi
LINE_TD_PS=100           # delay of ph0's first edge
LINE_MARGIN_PS=10        # line_schedule: a landing's margin over its interpolation (within 4 ps of the measured
                         # landings at every corner) before the next change

# line_deck NAME CODEFILE [STEP]: writes $SIGNOFF_DIR/NAME.sp, which writes NAME.dat (v(ph0) .. v(ph8)). CODEFILE
# holds "coarse fine [hold]" a line: the code's hold in periods, LINE_HOLD where none is given. STEP is
# the transient's step, 1p unless given: the devices give the truncation control nothing, so the step stays at it.
# The line bench and the lock band bench give 1.25p (design notes, "The short benches' cost": 1.5p moved the
# coarse/fine ratio at ff -40 C by 0.006, across its limit); sweep.sh, whose delays set other benches' preset
# codes, keeps 1p.
line_deck() {
    local name=$1 codes=$2 step=${3:-1p} body="$SIGNOFF_DIR/$1.body"
    local n; n=$(grep -c . "$codes") || die "no codes in $codes"
    awk -v T="$LINE_T_PS" -v H="$LINE_HOLD" -v TD="$LINE_TD_PS" -v name="$name" -v n="$n" -v step="$step" '
    { c[NR-1] = $1; f[NR-1] = $2; h[NR-1] = NF >= 3 ? $3 : H
      if ($1 !~ /^[0-7]$/ || $2 !~ /^([0-9]|1[0-5])$/ || NF > 3 || h[NR-1] !~ /^[0-9]+$/ || h[NR-1] < 2) {
          print "bad code line: " $0 > "/dev/stderr"; bad = 1; exit 1 } }
    END {
        if (bad) exit 1
        st[0] = 0; hmin = hmax = h[0]
        for (k = 0; k < n; k++) {   # st[k]: periods before code k is applied
            st[k + 1] = st[k] + h[k]
            if (h[k] < hmin) hmin = h[k]
            if (h[k] > hmax) hmax = h[k]
        }
        if (hmin == hmax) printf "* eight-cell line, %d codes held %d periods each\n", n, hmin
        else printf "* eight-cell line, %d codes held %d to %d periods\n", n, hmin, hmax
        printf ".option klu\n"
        printf "Vdd vdd 0 {vdd}\n"
        printf "Vref ref 0 pulse(0 {vdd} %gp 20p 20p %gp %gp)\n", TD, T/2 - 20, T
        printf "Xdrv ref ph0 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dcell\n"
        printf "Cw0 ph0 0 {wline*cscale}\n"
        split("c0 c1 c2 f0 f1 f2 f3", bn, " ")
        for (b = 1; b <= 7; b++) {
            s = ""
            for (k = 0; k < n; k++) {
                v = (b <= 3) ? int(c[k] / 2^(b-1)) % 2 : int(f[k] / 2^(b-4)) % 2
                if (k == 0) { s = sprintf("0 %s", v ? "{vdd}" : "0"); prev = v; continue }
                t = st[k] * T + TD - T / 4
                s = s sprintf(" %gp %s %gp %s", t, prev ? "{vdd}" : "0", t + 5, v ? "{vdd}" : "0")
                prev = v
            }
            printf "V%s %s 0 pwl(%s)\n", bn[b], bn[b], s
        }
        printf "Xline ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 c0 c1 c2 f0 f1 f2 f3 vdd 0 hesper_dline\n"
        for (j = 0; j <= 7; j++) printf "Xpl%d ph%d vdd 0 hesper_pleg\n", j, j
        printf "XS ph0 ph8 early vdd 0 hesper_sampler\nCwe early 0 {0.5f*cscale}\n"
        printf "Nrln xrl ph2 0 0 nmos_lvt nfin=1 l=21n\nNrlp xrl ph2 vdd vdd pmos_lvt nfin=1 l=21n\nCwrl xrl 0 {wire*cscale}\n"
        printf ".tran %s %gp uic\n", step, st[n] * T + TD
        printf ".control\nset wr_singlescale\nset wr_vecnames\nrun\nrusage totiter traniter tranpoints accept rejected trantime\n"
        printf "wrdata %s.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)\n", name
        printf "echo hesper_done\n.endc\n.end\n"
    }' "$codes" > "$body" || die "could not write the line deck"
    hesper_deck "$SIGNOFF_DIR/$name.sp" "$body" benches/line/taps.inc spice/hesper_dline.sp
}

# line_schedule KNOWN CODES: prints CODES ("coarse fine" a line) with each code's hold: the fewest whole periods, at
# least 2, that cover its landing (its change to its falling edge at ph8) and LINE_MARGIN_PS. KNOWN holds measured
# landings ("coarse fine landing_ps", from line_measure ... --landing); a code not in it gets the landing
# interpolated linearly in n = 13 c + f between the known codes on either side (a coarse step is 12.6 to 13 fine
# steps at every corner). A code outside the known codes' span is an error.
line_schedule() {
    awk -v T="$LINE_T_PS" -v M="$LINE_MARGIN_PS" '
    NR == FNR {
        if (NF != 3 || $3 !~ /^[0-9.]+$/) { print "bad landing line: " $0 > "/dev/stderr"; exit 1 }
        k++; kn[k] = 13 * $1 + $2; kw[k] = $3; at[$1 " " $2] = $3; next
    }
    {
        n = 13 * $1 + $2
        if (($1 " " $2) in at) w = at[$1 " " $2]
        else {
            lo = hi = 0
            for (i = 1; i <= k; i++) {
                if (kn[i] <= n && (!lo || kn[i] > kn[lo])) lo = i
                if (kn[i] >= n && (!hi || kn[i] < kn[hi])) hi = i
            }
            if (!lo || !hi) { print "code " $1 "," $2 " lies outside the known landings" > "/dev/stderr"; exit 1 }
            w = kn[hi] == kn[lo] ? kw[lo] : kw[lo] + (kw[hi] - kw[lo]) * (n - kn[lo]) / (kn[hi] - kn[lo])
        }
        p = (w + M) / T; h = int(p); if (h < p) h++; if (h < 2) h = 2
        print $1, $2, h
    }
    END { if (!k) { print "no known landings" > "/dev/stderr"; exit 1 } }' "$1" "$2" || die "no schedule for $2"
}

# line_span NAME: a short transient of the two end codes, (7,15) then (0,0), each held LINE_HOLD periods; writes
# their landings to $SIGNOFF_DIR/NAME_landing.txt (line_schedule's KNOWN for any code list). (7,15) comes first:
# changing all seven bits up at once, (0,0) to (7,15), kicks ph0..ph3 over vdd/2 for a picosecond.
line_span() {
    local name=$1 codes="$SIGNOFF_DIR/$1_codes.txt"
    printf '7 15\n0 0\n' > "$codes"
    line_deck "$name" "$codes" 1.25p
    line_measure "$name" "$codes" "$SIGNOFF_DIR/$name.txt" --landing > "$SIGNOFF_DIR/${name}_landing.txt"
}

# line_start: the run folder, meas/line built and the cell checked; prints the cell's transistor count.
line_start() {
    hesper_init
    make -s build/meas/line >&2 || die "could not build meas/line"
    line_check_cells
}

# line_check_cells: the cell must be transistors (BSIM-CMG N devices), not a behavioural stand-in.
line_check_cells() {
    local cell
    cell=$(awk 'tolower($1)==".subckt" && tolower($2)=="hesper_dcell" {p=1} p {print} p && tolower($1)==".ends" {exit}' "$SIGNOFF_NETLIST")
    [ -n "$cell" ] || die "hesper_dcell is not in the netlist $SIGNOFF_NETLIST"
    local ndev; ndev=$(printf '%s\n' "$cell" | grep -ciE '^n[a-z0-9_]* ' || true)
    [ "$ndev" -ge 4 ] || die "hesper_dcell has $ndev transistors: not a transistor-level cell"
    if printf '%s\n' "$cell" | grep -qiE '^[ab][a-z0-9_]* '; then die "hesper_dcell holds a behavioural source or XSPICE model"; fi
    echo "$ndev"
}

# line_measure NAME CODEFILE TABLE [--figures]: runs the deck and measures it.
line_measure() {
    local name=$1 codes=$2 table=$3; shift 3
    hesper_run "$SIGNOFF_DIR/$name.sp"
    [ -s "$SIGNOFF_DIR/$name.dat" ] || die "no waveforms from $name"
    "$(hesper_tool line)" "$SIGNOFF_DIR/$name.dat" "$codes" "$LINE_T_PS" "$LINE_HOLD" "$LINE_TD_PS" \
        "${SIGNOFF_VDD:?}" "$table" "$@" || die "line measurement failed on $name"
}
