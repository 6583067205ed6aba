#!/usr/bin/env bash
# obuf bench: hesper_obuf on a 3.2 GHz clock with realistic edges (an ideal 20 ps clock through an inverter
# pair, the second one about the size of hesper_dskew's driver), into the converter's 15 fF sampling switch.
# Prints edge_ps (worst 20-80% of rise and fall at 15 fF), duty_err_pct (the duty change the buffer adds), delay_ps
# and power_uw (the buffer's supply, load charging included), over 4 periods after 4 of settling.
source benches/lib.sh
hesper_init
make -s build/meas/obuf >&2
TOOL=$(hesper_tool obuf)
VDD=${SIGNOFF_VDD:?}
T=312.5e-12
BODY=$SIGNOFF_DIR/obuf_body.sp
cat > "$BODY" <<DECK
* drivers and load of the bench (not part of the block)
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} 100p 20p 20p 136.25p 312.5p)
Xi1 ck ckb vdd vss bench_inv n=2 p=3
Xi2 ckb in vdd vss bench_inv n=3 p=4
Xdut in out vbuf vss hesper_obuf
* the converter's sampling switch (a load of the product, as in hesper_top)
Cload out vss 15f
Cwi in vss {wire*cscale}
.option klu
.tran 1p 2.75n
.control
run
set wr_singlescale
set wr_vecnames
wrdata obuf.dat v(in) v(out) i(vbuf)
echo hesper_done
.endc
.end
DECK
hesper_deck "$SIGNOFF_DIR/obuf.sp" "$BODY" benches/bench_inv.inc
hesper_run "$SIGNOFF_DIR/obuf.sp"
"$TOOL" "$SIGNOFF_DIR/obuf.dat" "$VDD" "$T" 1.35e-9 4
