// hesper_cosim: hesper_logic packed into vectors for ngspice's d_cosim.
//
// Why vectors: the Verilator shim of d_cosim lists ports in the order of Verilator's generated header, not of
// this file (grouped by width: 16-bit ports before 32-bit ones), so the logic's 21 ports are packed into
// three vectors. Why two output vectors: both d_cosim shims (Verilator's and Icarus's) move a port through one
// 32-bit word (a 1 << bit mask, an aval/bval pair), so no port may be wider than 32 bits; the 42 output bits are
// split into the 16 register-read bits and the 26 control bits. rdata is declared first, so this file's order
// and Verilator's header order agree (`make cosim` checks the generated header and fails if they differ).
//
// Port order on the d_cosim instance (a-device), inputs then outputs, bits most significant first:
//   a_logic [din25 .. din0] [rdata15 .. rdata0 dout25 .. dout0] model
// din[25:0]  = {clk_dll, clk_reg, rst_n, early, stcmp, reg_we, reg_addr[3:0], reg_wdata[15:0]}
//   din[25] clk_dll  din[24] clk_reg  din[23] rst_n  din[22] early  din[21] stcmp  din[20] reg_we
//   din[19:16] reg_addr[3:0]  din[15:0] reg_wdata[15:0]
// dout[25:0] = {coarse[2:0], fine[3:0], step_req, out_en, gate_clr, rst_ring, deskew[4:0], rx_en, st_en,
//               st_swap, st_clk, ladder[4:0], lock}
//   dout[25:23] coarse[2:0]  dout[22:19] fine[3:0]  dout[18] step_req  dout[17] out_en  dout[16] gate_clr
//   dout[15] rst_ring (active low)  dout[14:10] deskew[4:0]  dout[9] rx_en  dout[8] st_en  dout[7] st_swap
//   dout[6] st_clk  dout[5:1] ladder[4:0]  dout[0] lock
// rdata[15:0] = reg_rdata[15:0]
`timescale 1ps/1ps
module hesper_cosim (
    input  logic [25:0] din,
    output logic [15:0] rdata,
    output logic [25:0] dout
);
    hesper_logic u_logic (
        .clk_dll  (din[25]), .clk_reg (din[24]), .rst_n (din[23]), .early (din[22]), .stcmp (din[21]),
        .reg_we   (din[20]), .reg_addr (din[19:16]), .reg_wdata (din[15:0]),
        .coarse   (dout[25:23]), .fine (dout[22:19]), .step_req (dout[18]), .out_en (dout[17]),
        .gate_clr (dout[16]), .rst_ring (dout[15]), .deskew (dout[14:10]), .rx_en (dout[9]),
        .st_en    (dout[8]), .st_swap (dout[7]), .st_clk (dout[6]), .ladder (dout[5:1]), .lock (dout[0]),
        .reg_rdata (rdata)
    );
endmodule
