# Shared by the benches that simulate the whole transistor DLL with the logic in d_cosim (the loop bench's deck A,
# the events bench's deck B); the duty bench takes its port buffers and logic loads. Sourced after benches/lib.sh,
# from the project's root.

# dll_transistors_only NAME: the deck must hold transistors only; refuse a cell netlist or parent block with a
# behavioural element (A/B/E/F/G/H card) in it.
dll_transistors_only() {
    if grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "$SIGNOFF_NETLIST"; then
        die "a cell of the $1 deck has a behavioural element (A/B/E/F/G/H card)"
    fi
    local f
    for f in spice/hesper_dline.sp spice/hesper_top.sp; do
        grep -qiE "^[[:space:]]*[ABEGHF][a-z0-9_]*[[:space:]]" "$f" && die "$f has a behavioural element"
    done
    return 0
}

# dll_line_fit TARGET_PS PREFIX: this run's own line fit. A coarse pass (every band at fine 0 and 8), then every fine
# code of the band that holds the target (PREFIX_line_coarse.txt, PREFIX_line_fit.txt in the run folder). Sets
# PRE_C PRE_F PRE_D (the code nearest the target and its delay, ps) and LSB (the line end's fine step over that
# band, ps).
dll_line_fit() {
    local target=$1 prefix=$2 coarse_pass fine_pass band
    coarse_pass=$(for c in 0 1 2 3 4 5 6 7; do printf '%s:0 %s:8 ' $c $c; done)
    bash benches/line/sweep.sh $coarse_pass > "$SIGNOFF_DIR/${prefix}_line_coarse.txt" || die "the line sweep failed"
    band=$(awk -v target="$target" '/^[0-9]/ { if ($3 <= target) b = $1 } END { if (b == "") b = 0; print b }' \
        "$SIGNOFF_DIR/${prefix}_line_coarse.txt")
    fine_pass=$(for f in $(seq 0 15); do printf '%s:%s ' "$band" "$f"; done)
    bash benches/line/sweep.sh $fine_pass > "$SIGNOFF_DIR/${prefix}_line_fit.txt" || die "the line sweep failed"
    read -r PRE_C PRE_F PRE_D LSB < <(awk -v target="$target" '
        /^[0-9]/ { d = $3 - target; if (d < 0) d = -d; if (!n || d < best) { best = d; c = $1; f = $2; del = $3 }
                   if ($2 == 0) d0 = $3; if ($2 == 15) d15 = $3; n++ }
        END { if (n != 16 || d15 <= d0) exit 1; print c, f, del, (d15 - d0) / 15 }' \
        "$SIGNOFF_DIR/${prefix}_line_fit.txt") || die "no line fit"
}

# dll_cosim: the logic for d_cosim, built by `make` before signoff runs (the corners run side by side, so a bench
# does not build it); it must be newer than every RTL source. Sets COSIM.
dll_cosim() {
    COSIM="$ROOT/build/cosim/hesper_cosim.so"
    [ -f "$COSIM" ] || die "no $COSIM: run make"
    local f
    for f in rtl/*.sv; do [ "$COSIM" -nt "$f" ] || die "$COSIM is older than $f: run make"; done
}

# dll_regs OUT COARSE FINE [EDGE:ADDR:DATA ...]: the register writes on clk_reg (100 MHz, the chip's) as a d_source
# vector file. Columns: clk_reg rst_n reg_we reg_addr[3:0] reg_wdata[15:0]. The bus changes half a clk_reg period
# away from the rising edge. The register block leaves reset two clk_reg edges after rst_n rises, so edges 2 and 3
# are the first that it accepts: PRELOAD = {COARSE, FINE} and CTRL = RX_EN | LOAD | RUN (the filter starts from the
# preset code) go there; further writes at the edges given.
dll_regs() {
    python3 - "$@" <<'PY' || die "could not write the register file $1"
import sys
out, c, f = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
TREG = 10.0                      # ns
writes = {                       # clk_reg rising edge index -> (addr, data)
    2: (0x1, (c << 4) | f),      # PRELOAD = preset code
    3: (0x0, 0x7),               # CTRL = RX_EN | LOAD | RUN: the filter starts from the preset code
}
for w in sys.argv[4:]:
    k, a, d = (int(x, 0) for x in w.split(":"))
    writes[k] = (a, d)
LAST_EDGE = 43                   # clk_reg runs to 432 ns, past the decks' longest run
def row(t, clk, rst, we, addr, data):
    bits = [clk, rst, we] + [(addr >> i) & 1 for i in (3, 2, 1, 0)] + [(data >> i) & 1 for i in range(15, -1, -1)]
    return f"{t:.3f}ns " + " ".join(f"{b}s" for b in bits)
with open(out, "w") as fh:
    fh.write(row(0.0, 0, 0, 0, 0, 0) + "\n")
    fh.write(row(1.0, 0, 1, 0, 0, 0) + "\n")            # chip reset released at 1 ns
    for k in range(LAST_EDGE + 1):
        t_rise = 2.0 + k * TREG                          # rising edges at 2, 12, 22 ... ns
        we, addr, data = (1,) + writes[k] if k in writes else (0, 0, 0)
        if k > 0:                                        # bus set half a period before the edge, clock low then
            fh.write(row(t_rise - TREG / 2, 0, 1, we, addr, data) + "\n")
        fh.write(row(t_rise, 1, 1, we, addr, data) + "\n")
PY
}

# ---- The logic's cells at the DLL's ports, for a deck that places them (the duty bench). The logic's outputs
# leave it through the buffer that the flow puts on every port (global placement's buffer_ports, with the platform's smallest buffer, BUFx2: the x1p and xp cells are
# on its don't-use list); the DLL's clk_dll and early go to the synthesised logic's flops (tools/logic_loads.sh:
# the count of clk_dll flops and of early's D pins, in benches/logic_loads.sh). The cells are the kit's own
# netlists, copied into the run folder when a deck needs them. The logic's cells are on their own supply (dvdd,
# ramped with vdd), as in the chip: a deck's i(vdd) stays the DLL's.
source benches/logic_loads.sh
DLL_BUF=BUFx2_ASAP7_75t_R

# dll_stdcells: $SIGNOFF_DIR/stdcells.sp, the kit's rvt cells (the flow's threshold) from $PDK_ROOT: the port
# buffer from the kit's schematic netlist (.cdl), the logic's flop from its extracted netlist (.sp, with its
# parasitic subcircuits), and the flop again as ${LOGIC_FLOP_CELL}_clk: LOGIC_CLK_DLL_FLOPS - LOGIC_EARLY_D_PINS of
# them in parallel as one cell. The buffer's extracted netlist stalled the duty deck (design notes); its schematic
# has the same devices, and its pins' nets carry the deck's wire loads. What the copy changes, and why: the M cards become
# N cards (this ngspice's BSIM-CMG is an OSDI device, whose instances start with N); the length becomes l=21n, the
# one length the model card holds and every HESPER device's (the cells are drawn at the kit's gate length); w goes
# (BSIM-CMG sizes by nfin); the extraction's $ notes (places, layers) go. In the _clk copy (its parasitic
# subcircuits renamed with it: ngspice's m factor does not reach them), every device has K times the fins, every
# parasitic capacitor K times its value and every resistor 1/K: K flops that share every pin (clk_dll, D at 0, the
# resets released) have the same voltage at each of their internal nodes, and are that one cell. The flops' data
# differ in the chip; here all hold 0, which moves their CLK pin's charge little.
dll_stdcells() {
    local kit=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R out=$SIGNOFF_DIR/stdcells.sp c k
    [ -f "$kit.sp" ] && [ -f "$kit.cdl" ] || die "no standard-cell netlists $kit.sp and .cdl"
    k=$(( LOGIC_CLK_DLL_FLOPS - LOGIC_EARLY_D_PINS ))
    (( k > 0 )) || die "benches/logic_loads.sh gives no clk_dll flop besides early's"
    {
        echo "* Run-time copy of cells of $kit.cdl and .sp (benches/dll_deck.sh, dll_stdcells): not a project file."
        dll_kit_cdl_cell "$kit.cdl" "$DLL_BUF"
        dll_kit_cell "$kit.sp" "$LOGIC_FLOP_CELL" 1 ""
        dll_kit_cell "$kit.sp" "$LOGIC_FLOP_CELL" "$k" _clk
    } > "$out"
    for c in "$DLL_BUF" "$LOGIC_FLOP_CELL" "${LOGIC_FLOP_CELL}_clk"; do
        grep -qi "^\.subckt $c " "$out" || die "no cell $c in $kit"
    done
    grep -q "^\.SUBCKT $DLL_BUF A VDD VSS Y$" "$out" || die "$DLL_BUF's ports are not A VDD VSS Y in $kit.cdl"
    # every device at l = 21 nm with its fins on its own line, and no other element than devices, R, C and X
    awk '/^N/ && !(/ l=21n / && / nfin=[0-9]+/) { bad = 1 } /^[^NrcxX*.+]/ { bad = 1 } END { exit bad }' "$out" \
        || die "the copy of the kit's cells has a card it does not expect ($out)"
}

# dll_kit_cdl_cell KIT CELL: CELL from the kit's schematic netlist (its ports in the kit's order: A VDD VSS Y for a
# buffer).
dll_kit_cdl_cell() {
    awk -v cell="$2" '
        toupper($1) == ".SUBCKT" && $2 == cell { keep = 1 }
        keep {
            if ($0 ~ /^\+/) { print "unexpected continuation"; exit 1 }
            if ($0 ~ /^M/) { sub(/^M/, "N"); sub(/ l=20n/, " l=21n"); sub(/ w=[^ ]*/, "") }
            print
        }
        keep && toupper($1) == ".ENDS" { keep = 0 }' "$1"
}

# dll_kit_cell KIT CELL K SUFFIX: CELL and its parasitic subcircuits from KIT, K in parallel, named CELL SUFFIX.
dll_kit_cell() {
    awk -v cell="$2" -v k="$3" -v sfx="$4" '
        function val(v) { if (v ~ /f$/) { sub(/f$/, "", v); v *= 1e-15 } return v + 0 }
        /^\.subckt / { name = $2; base = name; sub(/^PM_/, "", base); sub(/%.*/, "", base)
                       keep = (base == cell) && (name == cell || name ~ /^PM_/) }
        keep {
            sub(/[ \t]+\$.*$/, "")
            if ($0 ~ /^\+[ \t]*$/) next
            gsub(cell, cell sfx)
            if ($0 ~ /^M/) {
                sub(/^M/, "N"); sub(/ L=2e-08/, " l=21n"); sub(/ W=[^ ]*/, "")
                if (match($0, /nfin=[0-9]+/))
                    $0 = substr($0, 1, RSTART - 1) "nfin=" substr($0, RSTART + 5, RLENGTH - 5) * k substr($0, RSTART + RLENGTH)
            } else if (k != 1 && $0 ~ /^c/) { $4 = sprintf("%.6g", val($4) * k) }
            else if (k != 1 && $0 ~ /^r/) { $4 = sprintf("%.6g", val($4) / k) }
            print
        }
        /^\.ends/ { keep = 0 }' "$1"
}

# dll_port_buf NAME: the port buffer that drives the logic's output NAME into the DLL, from the logic's net
# NAME_q (a flop's output or a bridge's); both nets carry a local wire.
dll_port_buf() {
    echo "Xpb_$1 $1_q dvdd 0 $1 $DLL_BUF"
    echo "Cwq_$1 $1_q 0 {wire*cscale}"
    echo "Cwp_$1 $1 0 {wire*cscale}"
}

# dll_logic_loads: the logic's supply and its flops on clk_dll and early: early's synchroniser flops, whole, and
# the other clk_dll flops as one cell, their data at 0 and their resets released; then the cells (dll_stdcells),
# whose include is left out when they could not be copied, so that ngspice stops on the unknown cells.
dll_logic_loads() {
    local i
    echo "Vdlog dvdd 0 pwl(0 0 200p {vdd})"
    for i in $(seq 1 "$LOGIC_EARLY_D_PINS"); do
        echo "Xff_early$i 0 dvdd clk_dll early dvdd dvdd ff_early${i}_qn $LOGIC_FLOP_CELL"
    done
    echo "Xff_clk 0 dvdd clk_dll 0 dvdd dvdd ff_clk_qn ${LOGIC_FLOP_CELL}_clk"
    dll_stdcells || return 1
    echo ".include $SIGNOFF_DIR/stdcells.sp"
}

# The deck's cards from the DLL (hesper_top) to the logic's output bridges, in three parts so that a bench can put
# its own cards between them: dll_inputs REGFILE (the DLL, the register bus from REGFILE, the input bridges),
# dll_logic (hesper_logic in d_cosim, $COSIM), dll_outputs STEP_NODE (the output bridges; the top's step_req comes
# from the digital node STEP_NODE, the logic's dstep or a bench's own gate on it). Bridges: 10 ps in, 15 ps edges out.
# These decks do not carry the port buffers and flop loads above yet (the duty bench does): with them a 120 ns slice
# of deck A took 3% more iterations over 138 more devices, about a quarter more CPU, and deck A and the events decks
# have not been run whole with them (design notes, The logic's cells at the DLL's ports).
dll_inputs() {
    cat <<DECK
Xdll refp refn rx_en clk_smp early clk_dll rstb_div c0 c1 c2 f0 f1 f2 f3 step_req rstb_ring out_en gate_clr
+ d0 d1 d2 d3 d4 vdd vss hesper_top

* ---- The logic (hesper_logic in d_cosim), its register bus from a vector file, and the bridges (10 ps).
Aregs [dclk_reg drst_n dwe da3 da2 da1 da0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1
+ dw0] regsrc
.model regsrc d_source(input_file="$1")
Ain [clk_dll early] [dclk_dll dearly] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
Azero [vss] [dzero] adc
DECK
}
dll_logic() {
    cat <<DECK
Alogic [dclk_dll dclk_reg drst_n dearly dzero dwe da3 da2 da1 da0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6
+ dw5 dw4 dw3 dw2 dw1 dw0]
+ [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+  dc2 dc1 dc0 df3 df2 df1 df0 dstep dout_en dgate_clr drst_ring dd4 dd3 dd2 dd1 dd0 drx_en dst_en dst_swap
+  dst_clk dl4 dl3 dl2 dl1 dl0 dlock] logic
.model logic d_cosim(simulation="$COSIM" delay=1p)
DECK
}
dll_outputs() {
    cat <<DECK
Aout [dc2 dc1 dc0 df3 df2 df1 df0 $1 dout_en dgate_clr drst_ring dd4 dd3 dd2 dd1 dd0 drx_en drst_n dlock]
+ [c2 c1 c0 f3 f2 f1 f0 step_req out_en gate_clr rstb_ring d4 d3 d2 d1 d0 rx_en rstb_div lock] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Rlock lock 0 1meg
DECK
}

# dll_tran STEP TMAX [HMAX]: the transient from zero state (uic) at STEP, with HMAX (default STEP) its largest step.
# XSPICE lowers the truncation-error tolerance trtol from 7 to 1 in any deck that holds A devices; xtrtol = 7 gives
# the analog default back (the figures and times with each: design notes, the closed loop in transistors).
dll_tran() {
    cat <<DECK
set xtrtol=7
tran $1 $2 0 ${3:-$1} uic
DECK
}

# dll_end: the last lines of a deck's control block: the time the transient reached, the iteration and time-point
# counts (accepted, rejected), the transient's time (trantime: wall time, not CPU) and the marker that hesper_run
# looks for.
dll_end() {
    cat <<DECK
print time[length(time)-1]
rusage totiter traniter tranpoints accept rejected trantime
echo hesper_done
.endc
.end
DECK
}
