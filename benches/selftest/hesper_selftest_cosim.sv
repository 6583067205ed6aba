// hesper_selftest_cosim: the self-test controller (hesper_selftest) alone, packed into one input and one output
// vector for ngspice's d_cosim, for the self-test bench (transistor comparator, ladder and R-C average around it).
//
// Why vectors: the Verilator shim of d_cosim lists ports in the order of Verilator's generated header (grouped by
// width), not of this file, so the controller's ports are packed into one input and one output vector, each under
// the 32 bits that one shim word carries. `make` checks the generated header's order.
//
// Port order on the d_cosim instance (a-device), inputs then outputs, bits most significant first:
//   a_st [din13 .. din0] [dout27 .. dout0] model
// din[13:0]  = {clk, rst_n, go, run, ready, step_busy, phase[2:0], stcmp, stph_we, stph_d[2:0]}
//   din[13] clk (clk_reg)  din[12] rst_n  din[11] go  din[10] run  din[9] ready  din[8] step_busy
//   din[7:5] phase[2:0]  din[4] stcmp  din[3] stph_we  din[2:0] stph_d[2:0]
// dout[27:0] = {step, st_en, st_swap, st_clk, ladder[4:0], busy, done, pass_bits[7:0], stph[2:0], stread[5:0]}
//   dout[27] step  dout[26] st_en  dout[25] st_swap  dout[24] st_clk  dout[23:19] ladder[4:0]  dout[18] busy
//   dout[17] done  dout[16:9] pass_bits[7:0]  dout[8:6] stph[2:0]  dout[5:0] stread[5:0]
`timescale 1ps/1ps
module hesper_selftest_cosim (
    input  logic [13:0] din,
    output logic [27:0] dout
);
    hesper_selftest u_st (
        .clk       (din[13]), .rst_n (din[12]), .go (din[11]), .run (din[10]), .ready (din[9]),
        .step_busy (din[8]), .phase (din[7:5]), .stcmp (din[4]), .stph_we (din[3]), .stph_d (din[2:0]),
        .step      (dout[27]), .st_en (dout[26]), .st_swap (dout[25]), .st_clk (dout[24]), .ladder (dout[23:19]),
        .busy      (dout[18]), .done (dout[17]), .pass_bits (dout[16:9]), .stph (dout[8:6]), .stread (dout[5:0])
    );
endmodule
