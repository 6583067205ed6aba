* HESPER cosim smoke: hesper_logic in d_cosim (build/cosim/hesper_cosim.so, made by `make cosim`), ideal
* clocks and register writes through adc_bridge, codes out through dac_bridge, every bridge delay 1 ps and
* every edge 10 ps. It preloads code (3,4), starts the filter with early = 1 (the codes climb 1 LSB a
* clk_dll cycle, carrying into band 4), then holds early = 0 from 120 ns (the filter reverses, settles, and
* then steps down a quarter LSB every 3 clk_dll cycles).
* Run from the project root: ngspice -b benches/logic/cosim_smoke.sp
.param vh=0.7
Vclkd clk_dll 0 pulse(0 {vh} 1.25n 10p 10p 1.24n 2.5n)   $ 400 MHz
Vclkr clk_reg 0 pulse(0 {vh} 5n 10p 10p 4.99n 10n)        $ 100 MHz, rises at 5, 15, 25 ns ...
Vrst  rst_n 0 pwl(0 0 3n 0 3.01n {vh})
Vear  early 0 pwl(0 {vh} 120n {vh} 120.01n 0)
* Writes: PRELOAD (addr 1) = 0x34 = band 3 fine 4 at the clk_reg edge of 35 ns (the register reset is released at 15 ns); CTRL (addr 0) =
* RX_EN|LOAD|RUN = 0x7 at 45 ns.
Vwe   reg_we 0 pwl(0 0 32n 0 32.01n {vh} 48n {vh} 48.01n 0)
Va0   a0 0 pwl(0 0 32n 0 32.01n {vh} 38n {vh} 38.01n 0)
Vw5   w5 0 pwl(0 0 32n 0 32.01n {vh} 38n {vh} 38.01n 0)
Vw4   w4 0 pwl(0 0 32n 0 32.01n {vh} 38n {vh} 38.01n 0)
Vw2   w2 0 pwl(0 0 32n 0 32.01n {vh} 48n {vh} 48.01n 0)
Vw1   w1 0 pwl(0 0 42n 0 42.01n {vh} 48n {vh} 48.01n 0)
Vw0   w0 0 pwl(0 0 42n 0 42.01n {vh} 48n {vh} 48.01n 0)
Vzero zero 0 0
.model a2d adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model d2a dac_bridge(out_low=0 out_high={vh} t_rise=10p t_fall=10p)
.model logic d_cosim simulation="build/cosim/hesper_cosim.so" delay=1p
Abr_in [clk_dll clk_reg rst_n early zero reg_we zero zero zero a0 zero zero zero zero zero zero zero zero 
+ zero zero w5 w4 zero w2 w1 w0 ]
+ [d_clk_dll d_clk_reg d_rst_n d_early d_stcmp d_reg_we d_a3 d_a2 d_a1 d_a0 d_w15 d_w14 d_w13 d_w12 d_w11 
+ d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 ] a2d
Alogic [d_clk_dll d_clk_reg d_rst_n d_early d_stcmp d_reg_we d_a3 d_a2 d_a1 d_a0 d_w15 d_w14 d_w13 d_w12 
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 ]
+ [d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_c2 d_c1 d_c0 d_f3 
+ d_f2 d_f1 d_f0 d_step_req d_out_en d_gate_clr d_rst_ring d_k4 d_k3 d_k2 d_k1 d_k0 d_rx_en d_st_en d_st_swap 
+ d_st_clk d_l4 d_l3 d_l2 d_l1 d_l0 d_lock ] logic
Abr_out [d_c2 d_c1 d_c0 d_f3 d_f2 d_f1 d_f0 d_lock d_rst_ring d_rx_en ]
+ [v_c2 v_c1 v_c0 v_f3 v_f2 v_f1 v_f0 v_lock v_rst_ring v_rx_en ] d2a
.control
tran 10p 250n
let code = 12*(v(v_c2)*4 + v(v_c1)*2 + v(v_c0))/0.7 + (v(v_f3)*8 + v(v_f2)*4 + v(v_f1)*2 + v(v_f0))/0.7
let band = (v(v_c2)*4 + v(v_c1)*2 + v(v_c0))/0.7
let fn = (v(v_f3)*8 + v(v_f2)*4 + v(v_f1)*2 + v(v_f0))/0.7
* Codes at a few instants: the preload, the climb under early = 1, and after early falls at 120 ns.
meas tran band_40n find band at=40n
meas tran fine_40n find fn at=40n
meas tran band_50n find band at=50n
meas tran fine_50n find fn at=50n
meas tran band_60n find band at=60n
meas tran fine_60n find fn at=60n
meas tran band_80n find band at=80n
meas tran fine_80n find fn at=80n
meas tran band_100n find band at=100n
meas tran fine_100n find fn at=100n
meas tran band_120n find band at=120n
meas tran fine_120n find fn at=120n
meas tran band_140n find band at=140n
meas tran fine_140n find fn at=140n
meas tran band_160n find band at=160n
meas tran fine_160n find fn at=160n
meas tran band_200n find band at=200n
meas tran fine_200n find fn at=200n
meas tran band_249n find band at=249n
meas tran fine_249n find fn at=249n
meas tran rstring_2n find v(v_rst_ring) at=2n
meas tran rstring_20n find v(v_rst_ring) at=20n
meas tran rxen_50n find v(v_rx_en) at=50n
echo hesper_done
.endc
.end
