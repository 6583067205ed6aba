// hesper_selftest: the self-test sweep of the eight output phases, on clk_reg. On ST_GO, with the loop locked,
// it steps the phase selector once a phase (eight steps return to the start phase), waits for clk_smp's RC
// average to settle, then reads the average against the 5-bit ladder by a binary search with the comparator's
// inputs straight (swap 0) and again swapped (swap 1). The reading, in half ladder steps, is the sum of the two
// codes plus one (the mean of the two mid-steps, which cancels the comparator's offset to first order), and a
// phase passes when its reading lies within 46% to 54% of vdd. If the loop drops lock or its output while a
// phase is being read, that phase is read again from a new settling wait once it is back (no step).
//
// Comparator convention: stcmp = 1 when the average of clk_smp (its inp) is above the ladder's tap (its inn), for
// either swap (the comparator restores its output's sense on the swapped pass).
// Ladder: tap k = 40% + k * 20%/31 of vdd, so a reading r stands for 40% + r/2 * 20%/31; 46..54% is r = 19..43.
// A duty within half a ladder step (0.32%) of 46% or 54% may read on either side of the band end.
// Compare timing (clk_reg at 100 MHz): ladder and swap change at an edge with st_clk low, st_clk rises one whole
// cycle later (10 ns >= 6 ns for the ladder side to settle), and the edge after that takes stcmp into a flop and
// lowers st_clk; the decision is used one cycle later still, so that flop has a whole cycle to resolve.
module hesper_selftest (
    input  logic        clk,            // clk_reg
    input  logic        rst_n,          // asserted asynchronously, released on clk
    input  logic        go,             // start a sweep (one cycle); ignored while a sweep runs
    input  logic        run,            // 0 ends a running sweep at once (the loop was stopped)
    input  logic        ready,          // the loop is locked and its output enabled (clk_reg domain)
    input  logic        step_busy,      // a phase shift is in progress
    input  logic [2:0]  phase,          // the selector's state, in the clk_reg domain
    input  logic        stcmp,
    input  logic        stph_we,        // STPH write
    input  logic [2:0]  stph_d,
    output logic        step,           // request a shift of one step (one cycle, while step_busy is 0)
    output logic        st_en,          // ladder enable: high during a sweep
    output logic        st_swap,
    output logic        st_clk,
    output logic [4:0]  ladder,
    output logic [7:0]  pass_bits,      // one a phase, by phase number
    output logic        done,           // a sweep finished (cleared by the next start)
    output logic        busy,
    output logic [2:0]  stph,           // the phase whose reading stread shows
    output logic [5:0]  stread
);
    localparam int SETTLE_N = 32;       // 320 ns: 10 time constants of hesper_rcavg at ss (32 ns), 14 at tt
    localparam int GUARD_N  = 3;        // cycles after a step request before step_busy is trusted
    localparam logic [5:0] R_LO = 6'd19, R_HI = 6'd43;   // 46.13% and 53.87%: the readings inside 46..54%

    typedef enum logic [3:0] {
        S_IDLE, S_READY, S_STEP, S_STEPW, S_SETTLE, S_RAISE, S_READ, S_SET, S_HOLD
    } state_t;
    state_t st;

    logic [5:0]      cnt;
    logic [2:0]      nph;                // phases done in this sweep
    logic [2:0]      ph_q;               // the phase being read
    logic [4:0]      mask;               // the ladder bit under test (one-hot)
    logic [4:0]      c0;                 // swap-0 result
    logic            cmp_q;              // stcmp taken at the end of an evaluation
    logic [7:0][5:0] rd;                 // readings by phase

    wire [4:0] res = cmp_q ? ladder : (ladder & ~mask);   // keep the bit when the average is above the tap
    wire       reading = st == S_SETTLE || st == S_RAISE || st == S_READ || st == S_SET;
    wire [5:0] rsum = {1'b0, c0} + {1'b0, res} + 6'd1;

    assign step   = st == S_STEP;
    assign busy   = st != S_IDLE;
    assign stread = rd[stph];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; cnt <= '0; nph <= '0; ph_q <= '0; mask <= '0; c0 <= '0; cmp_q <= 1'b0; rd <= '0;
            st_en <= 1'b0; st_swap <= 1'b0; st_clk <= 1'b0; ladder <= '0;
            pass_bits <= '0; done <= 1'b0; stph <= '0;
        end else begin
            if (stph_we) stph <= stph_d;
            if (reading && !ready) begin           // lock or the output went away: read this phase again
                st <= S_HOLD; st_clk <= 1'b0;
            end else case (st)
                S_IDLE:
                    if (go) begin
                        st <= S_READY; nph <= '0; pass_bits <= '0; done <= 1'b0; st_en <= 1'b1;
                    end
                S_READY:                            // lock and no shift in progress
                    if (ready && !step_busy) st <= S_STEP;
                S_STEP: begin st <= S_STEPW; cnt <= '0; end
                S_STEPW:                            // until the step has been made
                    if (cnt < 6'(GUARD_N)) cnt <= cnt + 6'd1;
                    else if (!step_busy) begin st <= S_SETTLE; cnt <= '0; end
                S_SETTLE:
                    if (cnt != 6'(SETTLE_N - 1)) cnt <= cnt + 6'd1;
                    else begin                      // first compare of swap 0: the ladder's middle bit
                        st <= S_RAISE; ph_q <= phase; st_swap <= 1'b0; mask <= 5'b10000; ladder <= 5'b10000;
                    end
                S_RAISE: begin st <= S_READ; st_clk <= 1'b1; end
                S_READ:  begin st <= S_SET; st_clk <= 1'b0; cmp_q <= stcmp; end
                S_HOLD:
                    if (ready) begin st <= S_SETTLE; cnt <= '0; end
                S_SET:
                    if (mask != 5'b00001) begin     // next bit
                        st <= S_RAISE; mask <= mask >> 1; ladder <= res | (mask >> 1);
                    end else if (!st_swap) begin    // swap-0 search done: the same with the inputs swapped
                        st <= S_RAISE; c0 <= res; st_swap <= 1'b1; mask <= 5'b10000; ladder <= 5'b10000;
                    end else begin                  // both done: store this phase's reading
                        rd[ph_q] <= rsum;
                        pass_bits[ph_q] <= rsum >= R_LO && rsum <= R_HI;
                        st_swap <= 1'b0; ladder <= '0;
                        if (nph == 3'd7) begin st <= S_IDLE; done <= 1'b1; st_en <= 1'b0; end
                        else begin st <= S_READY; nph <= nph + 3'd1; end
                    end
                default: st <= S_IDLE;
            endcase
            if (st != S_IDLE && !run) begin        // the loop was stopped: end the sweep, not done
                st <= S_IDLE; st_en <= 1'b0; st_swap <= 1'b0; st_clk <= 1'b0; ladder <= '0;
            end
        end
    end
endmodule
