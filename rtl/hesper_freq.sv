// hesper_freq: the frequency counter behind the FREQ register. It counts clk_dll edges over back-to-back
// windows of 256 clk_reg cycles (1024 at 3.2 GHz, clk_dll = ref/8) and flags a count in the pass band. A
// clk_dll-domain gray counter crosses into clk_reg through two flops; the count is the difference of two
// samples one window apart, so a stopped clk_dll reads 0 (fail) from the first whole window after the stop.
//
// Pass band 892..1156: 896 and 1152 are the exact counts at 2.8 and 3.6 GHz; the band adds one count of
// quantisation, one of synchroniser sampling and clk_reg at +-100 ppm (0.1 count) at each end.
// The gray bits must reach the first clk_reg flops with a skew under one clk_dll period (2.5 ns at 3.2 GHz).
module hesper_freq (
    input  logic        clk_dll,
    input  logic        rstd_n,            // asserted asynchronously, released on clk_dll
    input  logic        clk_reg,
    input  logic        rstr_n,            // asserted asynchronously, released on clk_reg
    output logic [10:0] count,             // clk_dll edges in the last whole window, 2047 at most
    output logic        pass               // 892 <= count <= 1156
);
    localparam int W     = 12;             // counter width: differences up to 4095 edges a window are exact
    localparam int WIN   = 256;            // window in clk_reg cycles: 2.56 us at 100 MHz
    localparam int P_LO  = 892;
    localparam int P_HI  = 1156;

    function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
        for (int i = 0; i < W; i = i + 1) gray2bin[i] = ^(g >> i);   // bit i: XOR of gray bits i and above
    endfunction

    // ---- clk_dll: binary counter and its gray code, both flops (one gray bit changes an edge)
    logic [W-1:0] bin_d, gray_d;
    wire  [W-1:0] bin_n = bin_d + 1'b1;
    always_ff @(posedge clk_dll or negedge rstd_n)
        if (!rstd_n) begin bin_d <= '0; gray_d <= '0; end
        else begin bin_d <= bin_n; gray_d <= bin_n ^ (bin_n >> 1); end

    // ---- clk_reg: two-flop synchroniser, binary sample, window
    logic [W-1:0] g_s1, g_s2, b_now, b_start;
    logic [7:0]   wcnt;                    // 0..WIN-1
    wire  [W-1:0] diff = b_now - b_start;  // modulo 2^W
    always_ff @(posedge clk_reg or negedge rstr_n)
        if (!rstr_n) begin
            g_s1 <= '0; g_s2 <= '0; b_now <= '0; b_start <= '0; wcnt <= '0; count <= '0; pass <= 1'b0;
        end else begin
            g_s1  <= gray_d;
            g_s2  <= g_s1;
            b_now <= gray2bin(g_s2);
            wcnt  <= wcnt + 8'd1;          // wraps every WIN = 256 cycles
            if (wcnt == 8'(WIN - 1)) begin
                b_start <= b_now;
                count   <= (diff > W'(2047)) ? 11'd2047 : diff[10:0];
                pass    <= diff >= W'(P_LO) && diff <= W'(P_HI);
            end
        end
endmodule
