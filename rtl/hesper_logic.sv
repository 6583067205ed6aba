// hesper_logic: the HESPER DLL's control logic.
//
// It closes the DLL: a sequencer finds a start band on a cold start, a bang-bang filter with a lock detector
// drives the line's codes from the sampler's early decision, a pacer steps the phase selector, and a
// watchdog on the chip's clock holds the loop and clears the output gate while the reference is away. On the
// chip's clock too: the registers (crossing to clk_dll by a toggle handshake), a self-test sweep of the output's
// duty at each phase, and a frequency counter of clk_dll.
//
// Two clock domains:
//   clk_dll  ref/8 (400 MHz at 3.2 GHz), from the divide-by-8 of ph0: synchroniser, sequencer, filter, lock
//            detector, pacer, deskew walk, the codes. It stops when the reference stops.
//   clk_reg  the chip's 100 MHz: the register block, the watchdog, the self-test sweep, the frequency counter.
//            Nothing crosses to clk_dll while it is stopped (a write waits, flagged in STATUS.wpend).
// Resets: rst_n asserts every flop asynchronously and is released synchronously, separately in each domain.
// Output polarity: rst_ring is ACTIVE LOW (0 = ring and toggle flop held in reset); it drives the top's
// rstb_ring directly and is released on clk_dll after reset, never re-asserted by a loss of the reference
// (the ring keeps its phase through a stop). gate_clr is active high (the gate's clr).
//
// ---- Register map (reg_addr[3:0], 16-bit data; unlisted bits read 0, writes to read-only addresses are ignored)
//  0x0 CTRL    rw  [0] RUN      1: the loop runs; 0: codes held, lock and out_en cleared. Reset 0.
//                  [1] LOAD     write 1 (reads 0): copy PRELOAD into the codes and X. Acts only if the filter
//                               was stopped before this write (RUN was 0); RUN in the same word then starts it.
//                  [2] RX_EN    the receiver's enable (rx_en), applied on clk_reg (clk_dll needs it). Reset 1.
//                  [3] CLR_LOSS write 1 (reads 0): clear STATUS.loss.
//                  [4] COLD     when RUN goes 0 -> 1 with COLD = 1: a cold start, through the sequencer from
//                               (0,0); with COLD = 0 the filter starts from the held (or just LOADed) code.
//                  [5] ST_GO    write 1 (reads 0): start a self-test sweep of the 8 phases (it waits for lock
//                               and out_en; ignored while a sweep runs). A write with RUN = 0 ends a sweep.
//  0x1 PRELOAD rw  [3:0] fine, [6:4] coarse: the code that LOAD puts in. Reset 0.
//  0x2 CODE    ro  [3:0] fine, [6:4] coarse, [12:8] deskew code: a snapshot taken every 16 clk_dll cycles.
//  0x3 XPOS    ro  [8:0] X in quarter LSB (X = 4*(C*coarse + fine) + fraction), same snapshot.
//  0x4 SHIFT   rw  [2:0] N: a write requests a shift of N steps (0..7) of the phase selector. Ignored while
//                  STATUS.busy is 1 or a self-test sweep runs (the sweep makes its own shifts of 1, and SHIFT
//                  then reads 1). A shift written while unlocked (or with the reference lost) waits for lock.
//  0x5 DESKEW  rw  [4:0] target of the deskew code; the code walks 1 LSB a clk_dll cycle toward it. Reset 0.
//  0x6 CUNIT   rw  [3:0] C, the coarse unit in fine LSBs (1..15). Reset 12.
//  0x7 STATUS  ro  [0] lock  [1] loss (sticky loss of lock)  [2] busy (shift from its write to the end of its
//                  last step)  [5:3] phase = ring state = steps mod 8  [6] ref_lost (the watchdog's "lost",
//                  live)  [7] range_fail (the sequencer found no early band; cleared by the next start)
//                  [8] wpend (a write is waiting to cross)  [9] out_en
//                  [11:10] filter mode (0 stopped, start wait or sequencer, 1 slew, 2 settle, 3 fine)
//                  [12] seq (the sequencer is running)  [13] st_busy (a self-test sweep is running)
//                  [14] sat_fail (the filter ran into a saturated end and restarted the sequencer: a reference
//                  outside the range, or a sampler stuck on one side; cleared by the next start)
//  0x8 STPASS  ro  [7:0] pass bit of each phase (reading within 46..54%), [8] done (a sweep finished), [9] busy;
//                  pass bits and done clear when a sweep starts
//  0x9 FREQ    ro  [10:0] clk_dll edges over the last 256 clk_reg cycles (1024 at 3.2 GHz, 0 when clk_dll is
//                  stopped), [15] pass (892 <= count <= 1156)
//  0xA STPH    rw  [2:0] the phase whose reading STREAD shows
//  0xB STREAD  ro  [5:0] that phase's reading in half ladder steps: duty = 40% + STREAD/2 * (20%/31)
// Crossing: the whole register bank crosses at once, with a mask of the registers written since the last
// crossing, at the first clk_reg edge with no write (writes on consecutive clk_reg cycles cross together);
// CUNIT and PRELOAD crossing with a CTRL LOAD are used by it. Of repeated writes to one register before it
// crosses, the newest crosses. The data act 2-3 clk_dll cycles after the crossing starts; the next crossing
// starts when the acknowledgement is back, 2-3 clk_reg cycles later (about 30 ns a crossing).
//
// ---- Starting the loop
//   The watchdog leaves reset in "lost": the loop starts once it has seen the reference (3 heartbeat changes,
//   about 80 ns). Writes made before that cross as soon as clk_dll runs; the start waits for "back".
//   From a preloaded code: write CUNIT = C (if not 12), PRELOAD = {coarse, fine}, then CTRL = RX_EN | LOAD | RUN
//   (0x7). Cold start: CTRL = RX_EN | COLD | RUN (0x15). Then poll STATUS until lock and out_en.
//
// ---- Loop timing: a code launched at clk_dll edge n is judged by the sampler
// within 2T, reaches the filter through the 2-flop synchroniser at n+2, and the code of n+3 answers it:
// the loop delay is d = 2 decisions. The counts below are derived from d and stated beside them.
//
// ---- Sequencer (cold start). Coarse 0 -> 7 at fine 0, one band each 8 clk_dll cycles: 4 to settle (the
// first decision about a band's code comes d+1 = 3 edges after its launch), then a 3-of-4 vote of early. Bands
// below T/2 read late. At the first early band k it hands the loop to the filter at band k+1 fine 0 (band 7
// fine C when k = 7), one band above T/2. The handover code can lie above T (T between band k and band k+1,
// e.g. ss at 3.6 GHz: D(1,0) = 279.5 ps against T = 277.8 ps): it reads late (D in (T, 3T/2)) and the filter
// slews down to T, never below band k, which read early and so lies above T/2. If band 7 never reads early:
// STATUS.range_fail and again from band 0. 16 one-sign decisions at a saturated end of the filter ((0,0) late
// or (7,15) early) restart the sequencer and set STATUS.sat_fail (a sampler stuck early climbs from the
// handover to (7,15) and restarts for ever: the flag is how it shows).
//
// ---- Filter. Position X = C*coarse + fine in quarter LSB (2 fractional bits). Early raises the delay.
//   start   after RUN (or a handover, or a return of the reference), wait d+1 edges so that the first
//           decision used is about the held code.
//   slew    1 LSB a cycle, one encoder step a cycle, until the first reversal.
//   reversal the judged code v2 (launched d+1 edges before) is the first one on the new side, so the threshold
//           lies between v2 and its neighbour: X is set to their midpoint; the d codes in flight are overshoot.
//   settle  the code walks to floor(X) at 1 LSB a cycle, then waits d+1 edges for a decision about it.
//   fine    a quarter LSB once every d+1 = 3 cycles; each cycle a first-order modulator (accumulator of the
//           2 fractional bits, its carry added to the fine LSB) dithers the code so that its mean is X.
//   Encoder: every cycle the code moves at most one step toward its target: a fine LSB, or a carry (band k
//   fine 15 -> band k+1 fine 15-C) or borrow (band k fine 0 -> band k-1 fine C) alone, both at the same
//   nominal X, so any single update moves the delay by at most one fine LSB. Saturates at (0,0) and (7,15).
//   Lock: X within +-1 LSB of the window's first X for 8 updates with >= 3 sign changes. Loss of lock: 16
//   one-sign updates; STATUS.loss is set and the filter returns to slew. out_en rises the cycle after lock
//   while RUN is 1; it falls with RUN = 0, a sequencer restart, the watchdog's "lost", or reset.
//   A noiseless sampler judging whole codes only tells the filter which two codes straddle its threshold: the
//   dither settles at their midpoint, so the locked mean lies within LSB/2 of the threshold.
//
// ---- Watchdog (clk_reg). Heartbeat: bit 3 of a clk_dll counter, toggling every 8 clk_dll cycles (17.8 to
// 22.9 ns from 3.6 to 2.8 GHz), through two clk_reg flops. Lost: 4 clk_reg cycles with no change, flagged 6
// to 7 clk_reg cycles (60-70 ns) after the last toggle. On lost, out_en clears at once (asynchronous assert,
// release on clk_dll through two flops), so the gate's enable falls first and gate_clr rises 2 clk_reg cycles
// later. The freeze (codes, X, mode, sequencer, pacer) and the clear of lock and its counters reach clk_dll
// through a two-flop synchroniser: they take effect at the 3rd clk_dll edge after lost, or after the return
// when clk_dll was stopped (the reasoning is beside the synchroniser below). Back: 3 changes, each within 3
// clk_reg cycles of the one before: gate_clr falls, the hold is released through the same two flops, the
// interrupted mode resumes (the sequencer from band 0, the filter after a wait of d+1 edges from its held X),
// lock requalifies, then out_en rises.
module hesper_logic (
    input  logic        clk_dll,
    input  logic        clk_reg,
    input  logic        rst_n,
    input  logic        early,
    input  logic        stcmp,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [2:0]  coarse,
    output logic [3:0]  fine,
    output logic        step_req,
    output logic        out_en,
    output logic        gate_clr,
    output logic        rst_ring,
    output logic [4:0]  deskew,
    output logic        rx_en,
    output logic        st_en,
    output logic        st_swap,
    output logic        st_clk,
    output logic [4:0]  ladder,
    output logic [15:0] reg_rdata,
    output logic        lock
);
    // ---------------------------------------------------------------------------------------------------------
    // Counts, all from the loop delay d.
    localparam int D        = 2;       // loop delay d in decisions (launch n, synchroniser n+2, answer n+3)
    localparam int UPD      = D + 1;   // fine mode updates once every d+1 = 3 cycles, so each update is judged
                                       // on the code its predecessor set (no decision in flight is counted twice)
    localparam int WAITC    = D;       // start and settle: the decision at the (d+1)-th edge after a code is
                                       // launched is the first about it; count 0..d = d+1 edges
    localparam int LOCK_N   = 8;       // lock window: 8 updates = 8*(d+1) = 24 cycles, four whole periods of
                                       // the settled 1-LSB dither (period 2*(d+1) = 6 cycles)
    localparam int LOCK_SC  = 3;       // sign changes needed in the window (the settled dither changes sign
                                       // about every 2 updates, 4 in a window; a slew has none)
    localparam int LOCK_WIN = 4;       // X within +-1 LSB = +-4 quarter LSB of the window's first X
    localparam int LOSS_N   = 16;      // loss of lock: 16 one-sign updates = 48 cycles, a drift of 4 LSB
    localparam int SAT_N    = 16;      // one-sign decisions at a saturated end before the sequencer restarts
                                       // (over 5 loop delays: no decision in flight is still about another code)
    localparam int SEQ_SET  = 4;       // sequencer: cycles a band settles, >= d+1 = 3 edges to its first decision
    localparam int SEQ_VOTE = 3;       // early votes of 4 (cycles 4..7 of a band) that make a band early
    localparam int SNAP_P   = 16;      // readback snapshot every 16 clk_dll cycles (40 ns at 3.2 GHz): the data
                                       // hold for 40 ns, longer than the 2-flop crossing into clk_reg (<= 30 ns)
    // Watchdog, on clk_reg (10 ns) against a heartbeat toggling every 8 clk_dll cycles (17.8-22.9 ns): a change
    // reaches the compare 2-3 clk_reg cycles after its toggle, and changes come 1-3 clk_reg cycles apart.
    localparam int LOST_N   = 4;       // clk_reg cycles with no change = lost (changes are at most 2 quiet
                                       // cycles apart at 2.8 GHz and -100 ppm; flagged <= 7 cycles after a toggle)
    localparam int BACK_N   = 3;       // changes needed for "back"
    localparam int BACK_GAP = 3;       // each within 3 clk_reg cycles of the one before (2.29 at 2.8 GHz)
    localparam int CLR_DLY  = 2;       // gate_clr follows lost by 2 clk_reg cycles: the enable falls first

    localparam logic [2:0] M_STOP = 3'd0, M_SLEW = 3'd1, M_SETTLE = 3'd2, M_FINE = 3'd3, M_WAIT = 3'd4,
                           M_SEQ = 3'd5;

    localparam logic [3:0] A_CTRL = 4'h0, A_PRE = 4'h1, A_CODE = 4'h2, A_XPOS = 4'h3, A_SHIFT = 4'h4,
                           A_DSK = 4'h5, A_CUNIT = 4'h6, A_STATUS = 4'h7, A_STPASS = 4'h8, A_FREQ = 4'h9,
                           A_STPH = 4'hA, A_STREAD = 4'hB;

    // =========================================================================================================
    // Resets: asynchronous assertion, release through two flops of each clock.
    logic [1:0] rsd, rsr;
    always_ff @(posedge clk_dll or negedge rst_n)
        if (!rst_n) rsd <= 2'b00; else rsd <= {rsd[0], 1'b1};
    always_ff @(posedge clk_reg or negedge rst_n)
        if (!rst_n) rsr <= 2'b00; else rsr <= {rsr[0], 1'b1};
    wire rstd_n = rsd[1];
    wire rstr_n = rsr[1];

    // clk_dll-domain state, declared here because the register side reads it.
    logic [2:0]  req_s;                 // handshake: two flops and one for the edge
    logic        ack_t;
    logic [2:0] mode, rmode;            // filter mode; the mode a start wait leads to
    logic       d_run, d_loss, d_rfail, d_sfail;
    logic [3:0] d_c;                    // C
    logic [6:0] d_pre;
    logic [4:0] d_dskt;
    logic [8:0] xq;                     // X in quarter LSB
    logic [1:0] acc;                    // modulator accumulator
    logic [1:0] cnt;                    // start/settle/update pacing, 0..d
    logic       dir_q, dir_v;           // previous slew decision, valid
    logic [6:0] v1, v2;                 // codes launched one and two edges before the current one
    logic       lock_q;                 // locked (clk_dll flop; the pin is it masked by lost)
    logic [8:0] xref;                   // lock window
    logic [4:0] wn;
    logic [4:0] sc;                     // sign changes in the window
    logic [4:0] run1;
    logic       last_e;
    logic [4:0] satc;                   // one-sign decisions at a saturated end
    logic [2:0] sq_band, sq_cyc, sq_vote;   // sequencer: band, cycle in the band, early votes
    logic       hold_q;
    // pacer
    logic       sh_pend, sh_busy, done_t;
    logic [2:0] sh_n, sh_cnt, steps, ph_gray;
    // snapshot and heartbeat
    logic [3:0] hb;
    logic       snap_t;
    logic [11:0] snap_a;                // {deskew, coarse, fine}
    logic [8:0]  snap_x;
    logic [1:0]  smode;                 // mode as STATUS shows it

    // =========================================================================================================
    // clk_reg domain: watchdog.
    logic [1:0] w_s;                    // heartbeat through two flops
    logic       w_q;                    // its previous value
    logic [2:0] w_quiet;                // clk_reg cycles since the last change, saturating at 7
    logic [1:0] w_n;                    // changes seen while lost, each within BACK_GAP of the one before
    logic       wd_lost;                // the reference is lost (1 from reset)
    logic [CLR_DLY-1:0] w_gd;           // lost, delayed
    wire        w_chg = w_s[1] != w_q;

    always_ff @(posedge clk_reg or negedge rstr_n) begin
        if (!rstr_n) begin
            w_s <= '0; w_q <= 1'b0; w_quiet <= 3'd7; w_n <= '0; wd_lost <= 1'b1; w_gd <= '1; gate_clr <= 1'b1;
        end else begin
            w_s <= {w_s[0], hb[3]};
            w_q <= w_s[1];
            w_quiet <= w_chg ? 3'd0 : (w_quiet == 3'd7 ? 3'd7 : w_quiet + 3'd1);
            if (!wd_lost) begin
                w_n <= '0;
                if (!w_chg && w_quiet == 3'(LOST_N - 1)) wd_lost <= 1'b1;   // the 4th quiet cycle
            end else if (w_chg) begin
                if (w_n != 2'd0 && w_quiet <= 3'(BACK_GAP - 1)) begin      // within 3 cycles of the last
                    if (w_n == 2'(BACK_N - 1)) begin wd_lost <= 1'b0; w_n <= '0; end
                    else w_n <= w_n + 2'd1;
                end else w_n <= 2'd1;                                      // a first change
            end
            w_gd <= {w_gd[CLR_DLY-2:0], wd_lost};
            gate_clr <= wd_lost && w_gd[CLR_DLY-2];                         // rises 2 cycles after lost
        end
    end

    // clk_dll side of the watchdog. Lost is a clk_reg flop and can rise at any point of a running clk_dll cycle
    // (a stop of 25-60 ns ends before it is flagged), so everything it freezes sees it through two clk_dll flops:
    // a clear landing beside an edge would leave some flops of one update frozen and others moved (a carry held
    // half-done, step_req toggled without the step count). Only out_en is cleared at once: the output gate
    // retimes its enable on its own input's falling edge, and its release still passes two clk_dll flops.
    //
    // clk_dll stops with the reference, so when lost rises during a stop the freeze lands only once clk_dll
    // runs again, at the 2nd edge after the return (hold seen by the update of the 3rd). That is soon enough: the
    // early synchroniser has the same two flops, so the filter at the 3rd edge is the first that could act on a
    // decision sampled after the return, and it is frozen. The updates of the 1st and 2nd edges use decisions
    // sampled before the stop (about codes launched before it): they are the steps the running loop would have
    // made had the stop come two edges later, one encoder step each, through the same synchronous logic as any
    // update, so the held codes are legal and X agrees with them. Lock and its counters clear at the edge the
    // filter freezes, and the pacer starts no shift while held.
    logic [1:0] wdq;                    // lost through two clk_dll flops: wdq[1] holds the loop
    always_ff @(posedge clk_dll or negedge rstd_n)
        if (!rstd_n) wdq <= 2'b11; else wdq <= {wdq[0], wd_lost};
    wire        hold = wdq[1];          // the loop is held: codes, X, mode, sequencer and pacer frozen, lock clear
    logic [1:0] oen_rs;                 // out_en's clear: asserted at once by lost, released through two flops
    wire        wd_arst_n = rst_n && !wd_lost;
    always_ff @(posedge clk_dll or negedge wd_arst_n)
        if (!wd_arst_n) oen_rs <= 2'b00; else oen_rs <= {oen_rs[0], 1'b1};
    wire        oen_rst_n = oen_rs[1];

    // =========================================================================================================
    // clk_reg domain: registers and the write side of the handshake.
    logic        r_run, r_rxen, r_cold;
    logic [6:0]  r_pre;
    logic [2:0]  r_shift;
    logic [4:0]  r_dsk;
    logic [3:0]  r_cunit;
    logic        r_load, r_clrloss;     // pulse bits of the newest CTRL write, crossing with it
    logic        r_busy;                // shift busy, from the accepted SHIFT write to the end of its last step
    // Registers written since the last crossing, one bit each.
    localparam int W_CUNIT = 0, W_PRE = 1, W_DSK = 2, W_SHIFT = 3, W_CTRL = 4;
    localparam int HB_W = 23;
    logic [4:0]  dirty;
    logic        req_t;                 // toggles once a crossing
    logic [4:0]  h_mask;                // registers written since the last crossing (W_* bits), and the whole
    logic [HB_W-1:0] h_bank;            // bank {cunit, pre, dsk, shift, cold, clrloss, load, run}: stable while
                                        // pending
    logic [1:0]  ack_s;                 // clk_dll's acknowledge toggle, two flops into clk_reg
    wire         pend = req_t ^ ack_s[1];

    wire wr_ctrl  = reg_we && reg_addr == A_CTRL;
    wire wr_pre   = reg_we && reg_addr == A_PRE;
    // A shift written while busy, or during a self-test sweep, is ignored; the sweep requests its own steps
    // of one through the same path.
    logic        st_step, st_busy, st_done, f_pass;
    logic [7:0]  st_pass;               // self-test results and frequency count (instances at the end)
    logic [2:0]  st_ph;
    logic [5:0]  st_read;
    logic [10:0] f_count;
    wire wr_shift = (reg_we && reg_addr == A_SHIFT && !r_busy && !st_busy) || st_step;
    wire wr_dsk   = reg_we && reg_addr == A_DSK;
    wire wr_cunit = reg_we && reg_addr == A_CUNIT;
    wire [4:0] wr_vec;
    assign wr_vec[W_CUNIT] = wr_cunit;
    assign wr_vec[W_PRE]   = wr_pre;
    assign wr_vec[W_DSK]   = wr_dsk;
    assign wr_vec[W_SHIFT] = wr_shift;
    assign wr_vec[W_CTRL]  = wr_ctrl;

    // Status from clk_dll, each through two flops (quasi-static bits, a gray-coded phase, toggles).
    logic [1:0] s_lock, s_loss, s_oen, s_done, s_rfail, s_sfail, s_seq;
    logic [1:0] s_mode0, s_mode1;
    logic [2:0] s_ph1, s_ph2;
    logic [1:0] s_snap;
    logic       s_snap_q, s_done_q;
    logic [11:0] r_snap;                // {deskew, coarse, fine}
    logic [8:0]  r_xsnap;

    wire any_dirty = |dirty;
    wire [HB_W-1:0] bank = {r_cunit, r_pre, r_dsk, r_shift, r_cold, r_clrloss, r_load, r_run};

    always_ff @(posedge clk_reg or negedge rstr_n) begin
        if (!rstr_n) begin
            r_run <= 1'b0; r_rxen <= 1'b1; r_cold <= 1'b0; r_pre <= '0; r_shift <= '0; r_dsk <= '0;
            r_cunit <= 4'd12; r_load <= 1'b0; r_clrloss <= 1'b0; r_busy <= 1'b0;
            dirty <= '0; req_t <= 1'b0; h_mask <= '0; h_bank <= '0; ack_s <= '0;
            s_lock <= '0; s_loss <= '0; s_oen <= '0; s_done <= '0; s_mode0 <= '0; s_mode1 <= '0;
            s_rfail <= '0; s_sfail <= '0; s_seq <= '0;
            s_ph1 <= '0; s_ph2 <= '0; s_snap <= '0; s_snap_q <= 1'b0; s_done_q <= 1'b0;
            r_snap <= '0; r_xsnap <= '0;
        end else begin
            if (wr_ctrl)  begin r_run <= reg_wdata[0]; r_load <= reg_wdata[1]; r_rxen <= reg_wdata[2];
                                r_clrloss <= reg_wdata[3]; r_cold <= reg_wdata[4]; end
            if (wr_pre)   r_pre   <= reg_wdata[6:0];
            if (wr_shift) r_shift <= st_step ? 3'd1 : reg_wdata[2:0];
            if (wr_dsk)   r_dsk   <= reg_wdata[4:0];
            if (wr_cunit) r_cunit <= reg_wdata[3:0];
            // Handshake: when none is pending and the bus is quiet this cycle, the whole bank crosses with the
            // mask of the registers written since the last crossing (writes on consecutive cycles go together).
            // A self-test step counts as a write.
            if (!pend && any_dirty && !reg_we && !st_step) begin
                h_mask <= dirty;
                h_bank <= bank;
                req_t  <= ~req_t;
                dirty  <= '0;
            end else begin
                dirty  <= dirty | wr_vec;
            end
            ack_s <= {ack_s[0], ack_t};
            // Status crossing.
            s_lock  <= {s_lock[0], lock_q};
            s_loss  <= {s_loss[0], d_loss};
            s_oen   <= {s_oen[0], out_en};
            s_rfail <= {s_rfail[0], d_rfail};
            s_sfail <= {s_sfail[0], d_sfail};
            s_seq   <= {s_seq[0], mode == M_SEQ};
            s_mode0 <= {s_mode0[0], smode[0]};
            s_mode1 <= {s_mode1[0], smode[1]};
            s_ph1   <= ph_gray;
            s_ph2   <= s_ph1;
            s_done  <= {s_done[0], done_t};
            s_done_q <= s_done[1];
            s_snap  <= {s_snap[0], snap_t};
            s_snap_q <= s_snap[1];
            if (s_snap[1] != s_snap_q) begin r_snap <= snap_a; r_xsnap <= snap_x; end
            // Busy: set by an accepted SHIFT write, cleared by clk_dll's done toggle.
            if (wr_shift) r_busy <= 1'b1;
            else if (s_done[1] != s_done_q) r_busy <= 1'b0;
        end
    end
    assign rx_en = r_rxen;

    wire [2:0] ph_bin = {s_ph2[2], s_ph2[2] ^ s_ph2[1], s_ph2[2] ^ s_ph2[1] ^ s_ph2[0]};

    always_comb begin
        case (reg_addr)
            A_CTRL:   reg_rdata = {11'd0, r_cold, 1'b0, r_rxen, 1'b0, r_run};
            A_PRE:    reg_rdata = {9'd0, r_pre};
            A_CODE:   reg_rdata = {3'd0, r_snap[11:7], 1'b0, r_snap[6:0]};
            A_XPOS:   reg_rdata = {7'd0, r_xsnap};
            A_SHIFT:  reg_rdata = {13'd0, r_shift};
            A_DSK:    reg_rdata = {11'd0, r_dsk};
            A_CUNIT:  reg_rdata = {12'd0, r_cunit};
            A_STATUS: reg_rdata = {1'b0, s_sfail[1], st_busy, s_seq[1], s_mode1[1], s_mode0[1], s_oen[1], (pend | any_dirty),
                                   s_rfail[1], wd_lost, ph_bin, r_busy, s_loss[1], s_lock[1] && !wd_lost};
            A_STPASS: reg_rdata = {6'd0, st_busy, st_done, st_pass};
            A_FREQ:   reg_rdata = {f_pass, 4'd0, f_count};
            A_STPH:   reg_rdata = {13'd0, st_ph};
            A_STREAD: reg_rdata = {10'd0, st_read};
            default:  reg_rdata = 16'd0;
        endcase
    end

    // =========================================================================================================
    // clk_dll domain.
    // --- receive side of the handshake
    always_ff @(posedge clk_dll or negedge rstd_n)
        if (!rstd_n) begin req_s <= '0; ack_t <= 1'b0; end
        else begin req_s <= {req_s[1:0], req_t}; if (req_s[2] != req_s[1]) ack_t <= req_s[1]; end
    wire       xfer   = req_s[2] != req_s[1];   // h_mask/h_bank have been stable for >= 2 clk_dll cycles
    wire       x_ctrl = xfer && h_mask[W_CTRL];
    // The crossing bank's fields; CUNIT and PRELOAD crossing with CTRL act before its LOAD.
    wire [3:0] hb_cunit = h_bank[22:19];
    wire [6:0] hb_pre   = h_bank[18:12];
    wire [4:0] hb_dsk   = h_bank[11:7];
    wire [2:0] hb_shift = h_bank[6:4];
    wire       hb_cold  = h_bank[3];
    wire       hb_clr   = h_bank[2];
    wire       hb_load  = h_bank[1];
    wire       hb_run   = h_bank[0];
    wire [3:0] ld_c     = h_mask[W_CUNIT] ? hb_cunit : d_c;
    wire [6:0] ld_pre   = h_mask[W_PRE]   ? hb_pre   : d_pre;

    // --- early synchroniser: two clk_dll flops
    logic early_s1, early_s2;
    always_ff @(posedge clk_dll or negedge rstd_n)
        if (!rstd_n) begin early_s1 <= 1'b0; early_s2 <= 1'b0; end
        else begin early_s1 <= early; early_s2 <= early_s1; end
    wire e = early_s2;                  // 1 = early: raise the delay

    // Linear code V = C*coarse + fine and its top, 7C + 15.
    wire [6:0] v_cur = {3'd0, d_c} * {4'd0, coarse} + {3'd0, fine};
    wire [6:0] v_max = {3'd0, d_c} * 7'd7 + 7'd15;

    // The loop is frozen while the watchdog holds it and at the edge it lets go (that edge resumes the mode).
    wire frozen = hold || hold_q;
    wire resume = hold_q && !hold;

    // --- next state of the filter (combinational)
    logic [8:0] xn;
    logic [1:0] accn;
    logic [1:0] cntn;
    logic [2:0] moden;
    logic       dirn, dirvn;
    logic       upd;                    // a fine update at this edge
    logic       cy;                     // modulator carry: the dither LSB
    logic [6:0] tgt;                    // code target
    logic       go_up, go_dn;           // one encoder step
    logic [8:0] x_rev;

    always_comb begin
        xn = xq; accn = acc; cntn = cnt; moden = mode; dirn = dir_q; dirvn = dir_v;
        upd = 1'b0; cy = 1'b0; tgt = v_cur; go_up = 1'b0; go_dn = 1'b0;
        // The threshold lies between the judged code v2 and its neighbour: X at the midpoint.
        x_rev = e ? {v2, 2'b10} : ({v2, 2'b00} - 9'd2);
        if (!frozen) begin
            case (mode)
            M_WAIT: begin                            // wait until the decision is about the held code
                if (cnt == 2'(WAITC)) begin moden = rmode; cntn = '0; end
                else cntn = cnt + 2'd1;
            end
            M_SLEW: begin                            // 1 LSB a cycle until the first reversal
                xn = {v_cur, 2'b00};
                if (dir_v && e != dir_q) begin      // first reversal: X to the midpoint, then settle
                    xn = (x_rev > {v_max, 2'b00}) ? {v_max, 2'b00} : x_rev;
                    if (!e && v2 == 7'd0) xn = 9'd0;
                    moden = M_SETTLE; cntn = '0; accn = '0;
                    tgt = xn[8:2];
                end else begin
                    tgt = e ? ((v_cur == v_max) ? v_cur : v_cur + 7'd1)
                            : ((v_cur == 7'd0)  ? v_cur : v_cur - 7'd1);
                end
                dirn = e; dirvn = 1'b1;
            end
            M_SETTLE: begin                          // walk to floor(X), then wait d+1 edges for its decision
                tgt = xq[8:2];
                if (v_cur != tgt) cntn = '0;
                else if (cnt == 2'(WAITC)) begin upd = 1'b1; moden = M_FINE; cntn = '0; end
                else cntn = cnt + 2'd1;
            end
            M_FINE: begin                            // a quarter LSB once every d+1 cycles
                if (cnt == 2'(UPD - 1)) begin upd = 1'b1; cntn = '0; end
                else cntn = cnt + 2'd1;
            end
            default: ;                               // stopped, sequencer: no filter step
            endcase
            if (upd) begin
                if (e) xn = (xq >= {v_max, 2'b00}) ? {v_max, 2'b00} : xq + 9'd1;
                else   xn = (xq == 9'd0) ? 9'd0 : xq - 9'd1;
            end
            if (moden == M_FINE) begin               // first-order modulator of the 2 fractional bits
                {cy, accn} = {1'b0, acc} + {1'b0, xn[1:0]};
                tgt = xn[8:2] + {6'd0, cy};
                if (tgt > v_max) tgt = v_max;
            end
            go_up = (mode == M_SLEW || mode == M_SETTLE || mode == M_FINE) && tgt > v_cur;
            go_dn = (mode == M_SLEW || mode == M_SETTLE || mode == M_FINE) && tgt < v_cur;
        end
    end

    // --- saturation: one-sign decisions pushing outward at (0,0) or (7,15) while the filter runs
    wire in_filter = mode == M_SLEW || mode == M_SETTLE || mode == M_FINE;
    wire sat_hit   = !frozen && in_filter && ((v_cur == 7'd0 && !e) || (v_cur == v_max && e));
    wire sat_rst   = sat_hit && satc == 5'(SAT_N - 1);   // the 16th: restart the sequencer

    // --- sequencer step (band decision at the last cycle of a band)
    wire       sq_last  = sq_cyc == 3'd7;
    wire       sq_votes = sq_cyc >= 3'(SEQ_SET);
    wire [2:0] sq_vn    = sq_vote + {2'd0, sq_votes && e};
    wire       sq_early = sq_vn >= 3'(SEQ_VOTE);

    // Start, stop and restarts from the register crossing.
    wire ev_start = x_ctrl && hb_run && !d_run;
    wire ev_stop  = !d_run || (x_ctrl && !hb_run);
    wire ev_cold  = ev_start && hb_cold;

    // --- lock detector on the fine updates (its flops are cleared by the watchdog)
    wire [8:0] xdiff  = (xn > xref) ? xn - xref : xref - xn;
    wire       in_win = xdiff <= 9'(LOCK_WIN);
    wire       chg    = e != last_e;
    wire [4:0] run1n  = chg ? 5'd1 : run1 + 5'd1;
    wire       lost   = upd && run1n >= 5'(LOSS_N);

    logic       lock_d, oen_d, last_e_d;
    logic [8:0] xref_d;
    logic [4:0] wn_d, sc_d, run1_d;
    always_comb begin
        lock_d = lock_q; oen_d = out_en; xref_d = xref; wn_d = wn; sc_d = sc; run1_d = run1; last_e_d = last_e;
        if (upd) begin
            last_e_d = e;
            run1_d   = run1n;
            if (!in_win) begin xref_d = xn; wn_d = '0; sc_d = '0; end
            else if (wn == 5'(LOCK_N - 1)) begin
                if (sc + 5'(chg) >= 5'(LOCK_SC)) lock_d = 1'b1;
                xref_d = xn; wn_d = '0; sc_d = '0;
            end else begin
                wn_d = wn + 5'd1;
                if (chg) sc_d = sc + 5'd1;
            end
            if (lost) begin lock_d = 1'b0; run1_d = '0; wn_d = '0; sc_d = '0; xref_d = xn; end
        end
        if (!frozen && moden == M_SETTLE && mode == M_SLEW) begin xref_d = xn; wn_d = '0; sc_d = '0; run1_d = '0; end
        if (lock_q && d_run) oen_d = 1'b1;
        if (ev_start || ev_stop || sat_rst) begin
            lock_d = 1'b0; oen_d = 1'b0; wn_d = '0; sc_d = '0; run1_d = '0;
        end
    end
    // Lock and its counters: cleared by reset, and at every edge while the watchdog holds the loop (through
    // its synchroniser, so at the edge the filter freezes).
    always_ff @(posedge clk_dll or negedge rstd_n) begin
        if (!rstd_n) begin
            lock_q <= 1'b0; xref <= '0; wn <= '0; sc <= '0; run1 <= '0; last_e <= 1'b0;
        end else if (hold) begin
            lock_q <= 1'b0; xref <= '0; wn <= '0; sc <= '0; run1 <= '0; last_e <= 1'b0;
        end else begin
            lock_q <= lock_d; xref <= xref_d; wn <= wn_d; sc <= sc_d; run1 <= run1_d; last_e <= last_e_d;
        end
    end
    // The lock pin: the clk_dll lock flop, masked by lost. clk_dll stops with the reference, so the flop itself
    // clears only at the edge the filter freezes, after the return; the pin falls with lost (a clk_reg flop), as
    // the chip needs to see a lost reference at once. Lost rises only while the flop is steady (no clk_dll edge
    // near it in a stop, or the flop still 1 two edges before its clear) and falls only after the flop has cleared
    // (lost outlasts three heartbeat changes, far more than two clk_dll edges), so the AND of the two never
    // glitches. Inside the clk_dll domain only the flop is used.
    assign lock = lock_q && !wd_lost;
    // out_en: cleared at once by lost (the gate retimes it), released on clk_dll through two flops; it rises
    // again only after lock has requalified.
    always_ff @(posedge clk_dll or negedge oen_rst_n)
        if (!oen_rst_n) out_en <= 1'b0;
        else            out_en <= oen_d && !hold;

    always_ff @(posedge clk_dll or negedge rstd_n) begin
        if (!rstd_n) begin
            mode <= M_STOP; rmode <= M_SLEW; d_run <= 1'b0; d_loss <= 1'b0; d_rfail <= 1'b0; d_sfail <= 1'b0;
            d_c <= 4'd12;
            d_pre <= '0; d_dskt <= '0;
            coarse <= '0; fine <= '0; xq <= '0; acc <= '0; cnt <= '0; dir_q <= 1'b0; dir_v <= 1'b0;
            v1 <= '0; v2 <= '0; satc <= '0; sq_band <= '0; sq_cyc <= '0; sq_vote <= '0; hold_q <= 1'b1;
            deskew <= '0;
            sh_pend <= 1'b0; sh_busy <= 1'b0; done_t <= 1'b0; sh_n <= '0; sh_cnt <= '0; steps <= '0;
            ph_gray <= '0; step_req <= 1'b0;
            hb <= '0; snap_t <= 1'b0; snap_a <= '0; snap_x <= '0; smode <= '0;
        end else begin
            v1 <= v_cur; v2 <= v1;
            hold_q <= hold;
            // ---- filter
            if (!frozen) begin
                mode <= moden; xq <= xn; acc <= accn; cnt <= cntn; dir_q <= dirn; dir_v <= dirvn;
                satc <= sat_hit ? satc + 5'd1 : '0;
            end
            // One encoder step: a fine LSB, or a carry/borrow alone (same nominal X, so any single update moves
            // the delay by at most one fine LSB: carry band k fine 15 -> k+1 fine 15-C, borrow k fine 0 -> k-1 fine C).
            if (go_up) begin
                if (fine != 4'd15) fine <= fine + 4'd1;
                else if (coarse != 3'd7) begin coarse <= coarse + 3'd1; fine <= 4'd15 - d_c; end
            end else if (go_dn) begin
                if (fine != 4'd0) fine <= fine - 4'd1;
                else if (coarse != 3'd0) begin coarse <= coarse - 3'd1; fine <= d_c; end
            end
            if (lost) begin                          // 16 one-sign updates: back to slew
                if (lock_q) d_loss <= 1'b1;
                mode <= M_SLEW; dir_v <= 1'b0;
            end
            // ---- sequencer: one band each 8 cycles, 4 to settle then a 3-of-4 vote of early
            if (!frozen && mode == M_SEQ) begin
                sq_cyc  <= sq_cyc + 3'd1;
                sq_vote <= sq_last ? 3'd0 : sq_vn;
                if (sq_last) begin
                    if (sq_early) begin              // hand over one band above the first early band
                        if (sq_band == 3'd7) begin
                            coarse <= 3'd7; fine <= d_c;
                            xq <= {{3'd0, d_c} * 7'd7 + {3'd0, d_c}, 2'b00};
                        end else begin
                            coarse <= sq_band + 3'd1; fine <= 4'd0;
                            xq <= {{3'd0, d_c} * {4'd0, sq_band + 3'd1}, 2'b00};
                        end
                        mode <= M_WAIT; rmode <= M_SLEW; cnt <= '0; dir_v <= 1'b0; acc <= '0;
                    end else if (sq_band == 3'd7) begin  // no early band in the range: flag it, start again
                        d_rfail <= 1'b1;
                        sq_band <= '0; coarse <= '0; fine <= '0;
                    end else begin
                        sq_band <= sq_band + 3'd1; coarse <= sq_band + 3'd1; fine <= 4'd0;
                    end
                end
            end
            if (sat_rst) begin                       // stuck at a saturated end: flag it, cold start again
                if (lock_q) d_loss <= 1'b1;
                d_sfail <= 1'b1;
                mode <= M_SEQ; sq_band <= '0; sq_cyc <= '0; sq_vote <= '0; coarse <= '0; fine <= '0;
                xq <= '0; acc <= '0; satc <= '0;
            end
            // ---- the reference is back: resume the interrupted mode
            if (resume) begin
                satc <= '0;
                if (mode == M_SEQ) begin             // the sequencer starts again from band 0
                    sq_band <= '0; sq_cyc <= '0; sq_vote <= '0; coarse <= '0; fine <= '0; xq <= '0;
                end else if (mode != M_STOP) begin   // the filter waits d+1 edges, then goes on from held X
                    mode <= M_WAIT; cnt <= '0; dir_v <= 1'b0;
                    if (mode != M_WAIT) rmode <= mode;
                end
            end
            // ---- register crossings (last: they override the filter)
            if (xfer) begin
                if (h_mask[W_CUNIT]) d_c <= hb_cunit;
                if (h_mask[W_PRE])   d_pre <= hb_pre;
                if (h_mask[W_DSK])   d_dskt <= hb_dsk;
                if (h_mask[W_SHIFT] && !sh_pend && !sh_busy) begin sh_pend <= 1'b1; sh_n <= hb_shift; end
            end
            if (x_ctrl) begin
                if (hb_clr) d_loss <= 1'b0;
                if (hb_load && !d_run) begin         // LOAD: codes and X from PRELOAD
                    coarse <= ld_pre[6:4]; fine <= ld_pre[3:0];
                    xq <= {{3'd0, ld_c} * {4'd0, ld_pre[6:4]} + {3'd0, ld_pre[3:0]}, 2'b00};
                end
                d_run <= hb_run;
            end
            if (ev_cold) begin                       // cold start: the sequencer from (0,0)
                mode <= M_SEQ; sq_band <= '0; sq_cyc <= '0; sq_vote <= '0; coarse <= '0; fine <= '0;
                xq <= '0; acc <= '0; satc <= '0; d_rfail <= 1'b0; d_sfail <= 1'b0;
            end else if (ev_start) begin             // start from the held code: wait d+1 edges, then slew
                mode <= M_WAIT; rmode <= M_SLEW; cnt <= '0; dir_v <= 1'b0; acc <= '0; satc <= '0;
                d_rfail <= 1'b0; d_sfail <= 1'b0;
            end else if (ev_stop) begin              // stopped: codes held
                mode <= M_STOP; cnt <= '0; acc <= '0; satc <= '0;
            end
            smode <= in_filter ? mode[1:0] : 2'd0;   // for STATUS, a cycle late
            // ---- deskew: 1 LSB a cycle toward the target
            if (deskew < d_dskt) deskew <= deskew + 5'd1;
            else if (deskew > d_dskt) deskew <= deskew - 5'd1;
            // ---- pacer: a 3-bit binary rate multiplier over 8 cycles; each pulse toggles step_req once.
            // It pauses while the watchdog holds the loop.
            if (sh_busy && !hold) begin
                if ((sh_n[2] && sh_cnt[0]) || (sh_n[1] && sh_cnt[1:0] == 2'b10) || (sh_n[0] && sh_cnt == 3'b100)) begin
                    step_req <= ~step_req;
                    steps    <= steps + 3'd1;
                    ph_gray  <= (steps + 3'd1) ^ ((steps + 3'd1) >> 1);
                end
                sh_cnt <= sh_cnt + 3'd1;
                if (sh_cnt == 3'd7) begin sh_busy <= 1'b0; done_t <= ~done_t; end
            end else if (sh_pend && lock_q && !hold) begin   // a shift written while unlocked or held waits here
                sh_pend <= 1'b0; sh_busy <= 1'b1; sh_cnt <= '0;
            end
            // ---- heartbeat (bit 3 toggles every 8 cycles) and readback snapshot
            hb <= hb + 4'd1;
            if (hb == 4'(SNAP_P - 1)) begin
                snap_t <= ~snap_t; snap_a <= {deskew, coarse, fine}; snap_x <= xq;
            end
        end
    end

    assign rst_ring = rstd_n;           // active low: released on clk_dll after reset; a loss never asserts it

    // =========================================================================================================
    // Self-test sweep and frequency counter (clk_reg side). The sweep reads only with the loop locked and the
    // output enabled, and ends at once when RUN is cleared.
    hesper_selftest u_st (
        .clk(clk_reg), .rst_n(rstr_n), .go(wr_ctrl && reg_wdata[5]), .run(r_run), .ready(s_lock[1] && s_oen[1]),
        .step_busy(r_busy), .phase(ph_bin), .stcmp(stcmp), .stph_we(reg_we && reg_addr == A_STPH),
        .stph_d(reg_wdata[2:0]), .step(st_step), .st_en(st_en), .st_swap(st_swap), .st_clk(st_clk),
        .ladder(ladder), .pass_bits(st_pass), .done(st_done), .busy(st_busy), .stph(st_ph), .stread(st_read)
    );
    hesper_freq u_freq (
        .clk_dll(clk_dll), .rstd_n(rstd_n), .clk_reg(clk_reg), .rstr_n(rstr_n), .count(f_count), .pass(f_pass)
    );
    wire unused_ok = &{1'b0, reg_wdata[15:7]};
endmodule
