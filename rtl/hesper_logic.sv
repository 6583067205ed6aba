// hesper_logic: the HESPER DLL's control logic (architecture, section 2 "Logic").
//
// Two clock domains:
//   clk_dll  ref/8 (400 MHz at 3.2 GHz), from the divide-by-8 of ph0: synchroniser, bang-bang filter, lock
//            detector, pacer, deskew walk, the codes. It stops when the reference stops.
//   clk_reg  the chip's 100 MHz: the register block. Writes cross to clk_dll by a toggle handshake; nothing
//            crosses while clk_dll is stopped (the write waits, flagged in STATUS.wpend).
// Resets: rst_n asserts every flop asynchronously and is released synchronously, separately in each domain.
//
// Built in this issue: early synchroniser, filter (slew, settle, fine with first-order modulator), carry and
// borrow, saturation, lock and loss of lock, out_en, pacer with shift-busy, deskew walk, code preload, the
// registers and their crossing. NOT built yet (outputs held at safe constants): the sequencer (cold start), the
// watchdog (gate_clr = 0; rst_ring is the reset, released on clk_dll), the self-test controller (st_en =
// st_swap = st_clk = 0, ladder = 0), the frequency counter (FREQ reads 0). STATUS.ref_lost and
// STATUS.range_fail read 0 until the watchdog and the sequencer exist.
//
// Output polarity: rst_ring is ACTIVE LOW (0 = ring and toggle flop held in reset); it drives the top's
// rstb_ring directly. gate_clr is active high (the gate's clr).
//
// ---- Register map (reg_addr[3:0], 16-bit data; unlisted bits read 0, writes to read-only addresses are ignored)
//  0x0 CTRL    rw  [0] RUN      1: the filter runs from the code it holds (preloaded or held); 0: codes held,
//                               lock and out_en cleared. Reset 0.
//                  [1] LOAD     write 1 (reads 0): copy PRELOAD into the codes and X. Acts only if the filter
//                               was stopped before this write (RUN was 0); RUN in the same word then starts it.
//                  [2] RX_EN    the receiver's enable (rx_en), applied on clk_reg (clk_dll needs it). Reset 1.
//                  [3] CLR_LOSS write 1 (reads 0): clear STATUS.loss.
//  0x1 PRELOAD rw  [3:0] fine, [6:4] coarse: the code that LOAD puts in. Reset 0.
//  0x2 CODE    ro  [3:0] fine, [6:4] coarse, [12:8] deskew code: a snapshot taken every 16 clk_dll cycles.
//  0x3 XPOS    ro  [8:0] X in quarter LSB (X = 4*(C*coarse + fine) + fraction), same snapshot.
//  0x4 SHIFT   rw  [2:0] N: a write requests a shift of N steps (0..7) of the phase selector. Ignored while
//                  STATUS.busy is 1. A shift written while unlocked waits for lock (busy stays 1).
//  0x5 DESKEW  rw  [4:0] target of the deskew code; the code walks 1 LSB a clk_dll cycle toward it. Reset 0.
//  0x6 CUNIT   rw  [3:0] C, the coarse unit in fine LSBs (1..15). Reset 12.
//  0x7 STATUS  ro  [0] lock  [1] loss (sticky loss of lock)  [2] busy (shift from its write to the end of its
//                  last step)  [5:3] phase = ring state = steps mod 8  [6] ref_lost (0, reserved)
//                  [7] range_fail (0, reserved)  [8] wpend (a write is waiting to cross)  [9] out_en
//                  [11:10] filter mode (0 stopped or start wait, 1 slew, 2 settle, 3 fine)
//  0x8 SELFTEST ro 0 (reserved)        0x9 FREQ ro 0 (reserved)
// Crossing: the whole register bank crosses at once, with a mask of the registers written since the last
// crossing, at the first clk_reg edge with no write (writes on consecutive clk_reg cycles cross together);
// CUNIT and PRELOAD crossing with a CTRL LOAD are used by it. Of repeated writes to one register before it
// crosses, the newest crosses. The data act 2-3 clk_dll cycles after the crossing starts; the next crossing
// starts when the acknowledgement is back, 2-3 clk_reg cycles later (about 30 ns a crossing).
//
// ---- Starting the loop from a preloaded code
//   1. write CUNIT = C (if not 12)          2. write PRELOAD = {coarse, fine}
//   3. write CTRL = RX_EN | LOAD | RUN (0x7): the codes take PRELOAD at once and the filter starts from it.
//   (To restart from the held code instead: CTRL = RX_EN (stop), then CTRL = RX_EN | RUN.)
//   4. poll STATUS until lock (and out_en); then SHIFT and DESKEW as needed.
//
// ---- Loop timing (architecture, conventions): a code launched at clk_dll edge n is judged by the sampler
// within 2T, reaches the filter through the 2-flop synchroniser at n+2, and the code of n+3 answers it:
// the loop delay is d = 2 decisions. The counts below are derived from d and stated beside them.
//
// ---- Filter. Position X = C*coarse + fine in quarter LSB (2 fractional bits). Early raises the delay.
//   start   after RUN, wait d+1 edges so that the first decision used is about the held code.
//   slew    1 LSB a cycle, one encoder step a cycle, until the first reversal.
//   reversal the judged code v2 (launched d+1 edges before) is the first one on the new side, so the threshold
//           lies between v2 and its neighbour: X is set to their midpoint; the d codes in flight are overshoot.
//   settle  the code walks to floor(X) at 1 LSB a cycle, then waits d+1 edges for a decision about it.
//   fine    a quarter LSB once every d+1 = 3 cycles; each cycle a first-order modulator (accumulator of the
//           2 fractional bits, its carry added to the fine LSB) dithers the code so that its mean is X.
//   Encoder: every cycle the code moves at most one step toward its target: a fine LSB, or a carry (band k
//   fine 15 -> band k+1 fine 15-C) or borrow (band k fine 0 -> band k-1 fine C) alone, both at the same
//   nominal X, so any single update moves the delay by at most one fine LSB. Saturates at (0,0) and (7,15).
//   Lock: X within +-1 LSB of the window's first X for 16 updates with >= 4 sign changes. Loss of lock: 16
//   one-sign updates; STATUS.loss is set and the filter returns to slew. out_en rises with lock while RUN is
//   1 and falls only with RUN = 0 or reset (the watchdog, not built, will clear it on a reference loss).
//   Limit (found by the logic bench): the sampler's decisions are binary on integer codes, so the loop only
//   learns which two codes straddle the threshold; the dither settles at their midpoint, and the mean delay
//   sits within LSB/2 of the threshold, not LSB/4 (the bench's mean case fails where the threshold is
//   within LSB/4 of a code).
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
    localparam int LOCK_N   = 16;      // lock window: 16 updates = 16*(d+1) = 48 cycles = 384 reference cycles
    localparam int LOCK_SC  = 4;       // sign changes needed in the window (a settled dither changes sign at
                                       // least every 2 updates, about 8 in a window; a slew has none)
    localparam int LOCK_WIN = 4;       // X within +-1 LSB = +-4 quarter LSB of the window's first X
    localparam int LOSS_N   = 16;      // loss of lock: 16 one-sign updates = 48 cycles, a drift of 4 LSB
    localparam int SNAP_P   = 16;      // readback snapshot every 16 clk_dll cycles (40 ns at 3.2 GHz): the data
                                       // hold for 40 ns, longer than the 2-flop crossing into clk_reg (<= 30 ns)

    localparam logic [2:0] M_STOP = 3'd0, M_WAIT = 3'd4, M_SLEW = 3'd1, M_SETTLE = 3'd2, M_FINE = 3'd3;

    localparam logic [3:0] A_CTRL = 4'h0, A_PRE = 4'h1, A_CODE = 4'h2, A_XPOS = 4'h3, A_SHIFT = 4'h4,
                           A_DSK = 4'h5, A_CUNIT = 4'h6, A_STATUS = 4'h7, A_ST = 4'h8, A_FREQ = 4'h9;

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
    logic [2:0] mode;
    logic       d_run, d_loss;
    logic [3:0] d_c;                    // C
    logic [6:0] d_pre;
    logic [4:0] d_dskt;
    logic [8:0] xq;                     // X in quarter LSB
    logic [1:0] acc;                    // modulator accumulator
    logic [1:0] cnt;                    // start/settle/update pacing, 0..d
    logic       dir_q, dir_v;           // previous slew decision, valid
    logic [6:0] v1, v2;                 // codes launched one and two edges before the current one
    logic [8:0] xref;                   // lock window
    logic [4:0] wn;
    logic [4:0] sc;                     // sign changes in the window, up to LOCK_N
    logic [4:0] run1;
    logic       last_e;
    // pacer
    logic       sh_pend, sh_busy, done_t;
    logic [2:0] sh_n, sh_cnt, steps, ph_gray;
    // snapshot
    logic [3:0] hb;
    logic       snap_t;
    logic [11:0] snap_a;                // {deskew, coarse, fine}
    logic [8:0]  snap_x;


    // =========================================================================================================
    // clk_reg domain: registers and the write side of the handshake.
    logic        r_run, r_rxen;
    logic [6:0]  r_pre;
    logic [2:0]  r_shift;
    logic [4:0]  r_dsk;
    logic [3:0]  r_cunit;
    logic        r_load, r_clrloss;     // pulse bits of the newest CTRL write, crossing with it
    logic        r_busy;                // shift busy, from the accepted SHIFT write to the end of its last step
    // Registers written since the last crossing, one bit each.
    localparam int W_CUNIT = 0, W_PRE = 1, W_DSK = 2, W_SHIFT = 3, W_CTRL = 4;
    logic [4:0]  dirty;
    logic        req_t;                 // toggles once a crossing
    logic [4:0]  h_mask;                // registers written since the last crossing (W_* bits), and the whole
    logic [21:0] h_bank;                // bank {cunit, pre, dsk, shift, clrloss, load, run}: stable while pending
    logic [1:0]  ack_s;                 // clk_dll's acknowledge toggle, two flops into clk_reg
    wire         pend = req_t ^ ack_s[1];

    wire wr_ctrl  = reg_we && reg_addr == A_CTRL;
    wire wr_pre   = reg_we && reg_addr == A_PRE;
    wire wr_shift = reg_we && reg_addr == A_SHIFT && !r_busy;   // a shift written while busy is ignored
    wire wr_dsk   = reg_we && reg_addr == A_DSK;
    wire wr_cunit = reg_we && reg_addr == A_CUNIT;
    wire [4:0] wr_vec;
    assign wr_vec[W_CUNIT] = wr_cunit;
    assign wr_vec[W_PRE]   = wr_pre;
    assign wr_vec[W_DSK]   = wr_dsk;
    assign wr_vec[W_SHIFT] = wr_shift;
    assign wr_vec[W_CTRL]  = wr_ctrl;

    // Status from clk_dll, each through two flops (quasi-static bits, a gray-coded phase, toggles).
    logic [1:0] s_lock, s_loss, s_oen, s_done;
    logic [1:0] s_mode0, s_mode1;
    logic [2:0] s_ph1, s_ph2;
    logic [1:0] s_snap;
    logic       s_snap_q, s_done_q;
    logic [11:0] r_snap;                // {deskew, coarse, fine}
    logic [8:0]  r_xsnap;

    wire any_dirty = |dirty;
    wire [21:0] bank = {r_cunit, r_pre, r_dsk, r_shift, r_clrloss, r_load, r_run};

    always_ff @(posedge clk_reg or negedge rstr_n) begin
        if (!rstr_n) begin
            r_run <= 1'b0; r_rxen <= 1'b1; r_pre <= '0; r_shift <= '0; r_dsk <= '0; r_cunit <= 4'd12;
            r_load <= 1'b0; r_clrloss <= 1'b0; r_busy <= 1'b0;
            dirty <= '0; req_t <= 1'b0; h_mask <= '0; h_bank <= '0; ack_s <= '0;
            s_lock <= '0; s_loss <= '0; s_oen <= '0; s_done <= '0; s_mode0 <= '0; s_mode1 <= '0;
            s_ph1 <= '0; s_ph2 <= '0; s_snap <= '0; s_snap_q <= 1'b0; s_done_q <= 1'b0;
            r_snap <= '0; r_xsnap <= '0;
        end else begin
            if (wr_ctrl)  begin r_run <= reg_wdata[0]; r_load <= reg_wdata[1]; r_rxen <= reg_wdata[2];
                                r_clrloss <= reg_wdata[3]; end
            if (wr_pre)   r_pre   <= reg_wdata[6:0];
            if (wr_shift) r_shift <= reg_wdata[2:0];
            if (wr_dsk)   r_dsk   <= reg_wdata[4:0];
            if (wr_cunit) r_cunit <= reg_wdata[3:0];
            // Handshake: when none is pending and the bus is quiet this cycle, the whole bank crosses with the
            // mask of the registers written since the last crossing (writes on consecutive cycles go together).
            if (!pend && any_dirty && !reg_we) begin
                h_mask <= dirty;
                h_bank <= bank;
                req_t  <= ~req_t;
                dirty  <= '0;
            end else begin
                dirty  <= dirty | wr_vec;
            end
            ack_s <= {ack_s[0], ack_t};
            // Status crossing.
            s_lock  <= {s_lock[0], lock};
            s_loss  <= {s_loss[0], d_loss};
            s_oen   <= {s_oen[0], out_en};
            s_mode0 <= {s_mode0[0], mode[0]};
            s_mode1 <= {s_mode1[0], mode[1]};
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
            A_CTRL:   reg_rdata = {13'd0, r_rxen, 1'b0, r_run};
            A_PRE:    reg_rdata = {9'd0, r_pre};
            A_CODE:   reg_rdata = {3'd0, r_snap[11:7], 1'b0, r_snap[6:0]};
            A_XPOS:   reg_rdata = {7'd0, r_xsnap};
            A_SHIFT:  reg_rdata = {13'd0, r_shift};
            A_DSK:    reg_rdata = {11'd0, r_dsk};
            A_CUNIT:  reg_rdata = {12'd0, r_cunit};
            A_STATUS: reg_rdata = {4'd0, s_mode1[1], s_mode0[1], s_oen[1], (pend | any_dirty), 1'b0, 1'b0,
                                   ph_bin, r_busy, s_loss[1], s_lock[1]};
            A_ST, A_FREQ: reg_rdata = 16'd0;   // self-test results, frequency count: reserved, read 0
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
    wire [3:0] hb_cunit = h_bank[21:18];
    wire [6:0] hb_pre   = h_bank[17:11];
    wire [4:0] hb_dsk   = h_bank[10:6];
    wire [2:0] hb_shift = h_bank[5:3];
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
        case (mode)
            M_WAIT: begin                            // wait until the decision is about the held code
                if (cnt == 2'(WAITC)) begin moden = M_SLEW; cntn = '0; end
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
            default: ;
        endcase
        if (upd) begin
            if (e) xn = (xq >= {v_max, 2'b00}) ? {v_max, 2'b00} : xq + 9'd1;
            else   xn = (xq == 9'd0) ? 9'd0 : xq - 9'd1;
        end
        if (moden == M_FINE) begin                   // first-order modulator of the 2 fractional bits
            {cy, accn} = {1'b0, acc} + {1'b0, xn[1:0]};
            tgt = xn[8:2] + {6'd0, cy};
            if (tgt > v_max) tgt = v_max;
        end
        go_up = mode != M_STOP && mode != M_WAIT && tgt > v_cur;
        go_dn = mode != M_STOP && mode != M_WAIT && tgt < v_cur;
    end

    // --- lock detector on the fine updates
    wire [8:0] xdiff  = (xn > xref) ? xn - xref : xref - xn;
    wire       in_win = xdiff <= 9'(LOCK_WIN);
    wire       chg    = e != last_e;
    wire [4:0] run1n  = chg ? 5'd1 : run1 + 5'd1;
    wire       lost   = upd && run1n >= 5'(LOSS_N);

    always_ff @(posedge clk_dll or negedge rstd_n) begin
        if (!rstd_n) begin
            mode <= M_STOP; d_run <= 1'b0; d_loss <= 1'b0; d_c <= 4'd12; d_pre <= '0; d_dskt <= '0;
            coarse <= '0; fine <= '0; xq <= '0; acc <= '0; cnt <= '0; dir_q <= 1'b0; dir_v <= 1'b0;
            v1 <= '0; v2 <= '0; xref <= '0; wn <= '0; sc <= '0; run1 <= '0; last_e <= 1'b0;
            lock <= 1'b0; out_en <= 1'b0; deskew <= '0;
            sh_pend <= 1'b0; sh_busy <= 1'b0; done_t <= 1'b0; sh_n <= '0; sh_cnt <= '0; steps <= '0;
            ph_gray <= '0; step_req <= 1'b0;
            hb <= '0; snap_t <= 1'b0; snap_a <= '0; snap_x <= '0;
        end else begin
            v1 <= v_cur; v2 <= v1;
            // ---- filter
            mode <= moden; xq <= xn; acc <= accn; cnt <= cntn; dir_q <= dirn; dir_v <= dirvn;
            // One encoder step: a fine LSB, or a carry/borrow alone (same nominal X, so any single update moves
            // the delay by at most one fine LSB: carry band k fine 15 -> k+1 fine 15-C, borrow k fine 0 -> k-1 fine C).
            if (go_up) begin
                if (fine != 4'd15) fine <= fine + 4'd1;
                else if (coarse != 3'd7) begin coarse <= coarse + 3'd1; fine <= 4'd15 - d_c; end
            end else if (go_dn) begin
                if (fine != 4'd0) fine <= fine - 4'd1;
                else if (coarse != 3'd0) begin coarse <= coarse - 3'd1; fine <= d_c; end
            end
            // ---- lock and loss of lock
            if (upd) begin
                last_e <= e;
                run1   <= run1n;
                if (!in_win) begin xref <= xn; wn <= '0; sc <= '0; end
                else if (wn == 5'(LOCK_N - 1)) begin
                    if (sc + 5'(chg) >= 5'(LOCK_SC)) lock <= 1'b1;
                    xref <= xn; wn <= '0; sc <= '0;
                end else begin
                    wn <= wn + 5'd1;
                    if (chg) sc <= sc + 5'd1;
                end
                if (lost) begin                      // 16 one-sign updates: back to slew
                    if (lock) d_loss <= 1'b1;
                    lock <= 1'b0; mode <= M_SLEW; dir_v <= 1'b0; run1 <= '0; wn <= '0; sc <= '0; xref <= xn;
                end
            end
            if (moden == M_SETTLE && mode == M_SLEW) begin xref <= xn; wn <= '0; sc <= '0; run1 <= '0; end
            if (lock && d_run) out_en <= 1'b1;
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
            if (x_ctrl && hb_run && !d_run) begin  // start: wait d+1 edges, then slew
                mode <= M_WAIT; cnt <= '0; dir_v <= 1'b0; acc <= '0;
                lock <= 1'b0; out_en <= 1'b0; wn <= '0; sc <= '0; run1 <= '0;
            end else if (!d_run || (x_ctrl && !hb_run)) begin   // stopped: codes held
                mode <= M_STOP; cnt <= '0; acc <= '0;
                lock <= 1'b0; out_en <= 1'b0; wn <= '0; sc <= '0; run1 <= '0;
            end
            // ---- deskew: 1 LSB a cycle toward the target
            if (deskew < d_dskt) deskew <= deskew + 5'd1;
            else if (deskew > d_dskt) deskew <= deskew - 5'd1;
            // ---- pacer: a 3-bit binary rate multiplier over 8 cycles; each pulse toggles step_req once
            if (sh_busy) begin
                if ((sh_n[2] && sh_cnt[0]) || (sh_n[1] && sh_cnt[1:0] == 2'b10) || (sh_n[0] && sh_cnt == 3'b100)) begin
                    step_req <= ~step_req;
                    steps    <= steps + 3'd1;
                    ph_gray  <= (steps + 3'd1) ^ ((steps + 3'd1) >> 1);
                end
                sh_cnt <= sh_cnt + 3'd1;
                if (sh_cnt == 3'd7) begin sh_busy <= 1'b0; done_t <= ~done_t; end
            end else if (sh_pend && lock) begin      // a shift written while unlocked waits here
                sh_pend <= 1'b0; sh_busy <= 1'b1; sh_cnt <= '0;
            end
            // ---- readback snapshot
            hb <= hb + 4'd1;
            if (hb == 4'(SNAP_P - 1)) begin
                snap_t <= ~snap_t; snap_a <= {deskew, coarse, fine}; snap_x <= xq;
            end
        end
    end

    // Not built in this issue: safe constants.
    assign gate_clr = 1'b0;             // watchdog: never clears the gate
    assign rst_ring = rstd_n;           // active low: ring and tflop in reset until released on clk_dll
    assign st_en    = 1'b0;
    assign st_swap  = 1'b0;
    assign st_clk   = 1'b0;
    assign ladder   = 5'd0;
    wire unused_ok = &{1'b0, stcmp, reg_wdata[15:7]};   // stcmp: self-test, not built
endmodule
