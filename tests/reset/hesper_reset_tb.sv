// Reset test of hesper_logic (Icarus): no output may be X or Z once reset has acted. Two instances start from
// power-up (every flop X): u_run with both clocks running, u_stop with clk_dll stopped (the reference absent).
// rst_n goes from X to 0 at 1 ns. Checked on every output, and reg_rdata at all 16 addresses: during reset,
// a few clk_reg cycles after its release, and over the microseconds after; then for u_run a second reset in
// mid-run, and for u_stop the start of clk_dll after the release and a reset with clk_dll stopped in mid-run.
// u_run closes its loop through a behavioural line and sampler (lock at 60.5 LSB) and runs a self-test sweep
// against a behavioural comparator (a duty for each phase, 2 mV of offset), so the outputs are also watched
// while the sweep and the frequency counter work; the sweep's results and FREQ are checked as well, with a
// DESKEW write at the clk_reg edge before each of the sweep's steps (a register crossing due at the step).
// Prints one line a check and a closing `N passed, N failed`.
`timescale 1ps/1ps
module hesper_reset_tb;
    localparam time T_DLL = 2500;      // clk_dll at 400 MHz (3.2 GHz / 8)
    localparam time T_REG = 10000;     // clk_reg at 100 MHz
    localparam int N_CHECKS = 23;      // the checks the two sequences below make

    // ---- stimulus of each instance
    logic clk_reg = 1'b0;
    logic clk_dll = 1'b0;              // u_run's clk_dll
    logic dll_b_en = 1'b0;             // u_stop's clk_dll runs only while this is 1
    logic clk_dll_b = 1'b0;
    logic rst_a, rst_b;                // X until 1 ns
    logic early_a = 1'b0, early_b = 1'b0, stcmp_a = 1'b0;
    logic [3:0]  addr_a = 4'h0, addr_b = 4'h0;
    logic [15:0] wdata_a = 16'h0, wdata_b = 16'h0;
    logic        we_a = 1'b0, we_b = 1'b0;

    always #(T_REG / 2) clk_reg = ~clk_reg;
    always #(T_DLL / 2) clk_dll = ~clk_dll;
    always #(T_DLL / 2) clk_dll_b = dll_b_en ? ~clk_dll_b : 1'b0;

    // ---- the two instances; each one's outputs packed into one bundle for the checks
    localparam int NB = 3 + 4 + 1 + 1 + 1 + 1 + 5 + 1 + 1 + 1 + 1 + 5 + 16 + 1;
    wire [NB-1:0] out_a, out_b;

    hesper_logic u_run (
        .clk_dll(clk_dll), .clk_reg(clk_reg), .rst_n(rst_a), .early(early_a), .stcmp(stcmp_a),
        .reg_addr(addr_a), .reg_wdata(wdata_a), .reg_we(we_a),
        .coarse(out_a[41:39]), .fine(out_a[38:35]), .step_req(out_a[34]), .out_en(out_a[33]),
        .gate_clr(out_a[32]), .rst_ring(out_a[31]), .deskew(out_a[30:26]), .rx_en(out_a[25]), .st_en(out_a[24]),
        .st_swap(out_a[23]), .st_clk(out_a[22]), .ladder(out_a[21:17]), .reg_rdata(out_a[16:1]), .lock(out_a[0])
    );
    hesper_logic u_stop (
        .clk_dll(clk_dll_b), .clk_reg(clk_reg), .rst_n(rst_b), .early(early_b), .stcmp(1'b0),
        .reg_addr(addr_b), .reg_wdata(wdata_b), .reg_we(we_b),
        .coarse(out_b[41:39]), .fine(out_b[38:35]), .step_req(out_b[34]), .out_en(out_b[33]),
        .gate_clr(out_b[32]), .rst_ring(out_b[31]), .deskew(out_b[30:26]), .rx_en(out_b[25]), .st_en(out_b[24]),
        .st_swap(out_b[23]), .st_clk(out_b[22]), .ladder(out_b[21:17]), .reg_rdata(out_b[16:1]), .lock(out_b[0])
    );

    // Names of the outputs whose bits are X or Z in a bundle.
    function automatic string unknown_names(input logic [NB-1:0] o);
        string s = "";
        if ($isunknown(o[41:39])) s = {s, " coarse"};
        if ($isunknown(o[38:35])) s = {s, " fine"};
        if ($isunknown(o[34]))    s = {s, " step_req"};
        if ($isunknown(o[33]))    s = {s, " out_en"};
        if ($isunknown(o[32]))    s = {s, " gate_clr"};
        if ($isunknown(o[31]))    s = {s, " rst_ring"};
        if ($isunknown(o[30:26])) s = {s, " deskew"};
        if ($isunknown(o[25]))    s = {s, " rx_en"};
        if ($isunknown(o[24]))    s = {s, " st_en"};
        if ($isunknown(o[23]))    s = {s, " st_swap"};
        if ($isunknown(o[22]))    s = {s, " st_clk"};
        if ($isunknown(o[21:17])) s = {s, " ladder"};
        if ($isunknown(o[16:1]))  s = {s, " reg_rdata"};
        if ($isunknown(o[0]))     s = {s, " lock"};
        return s;
    endfunction

    int passed = 0, failed = 0;
    task automatic verdict(input string name, input string bad, input string note);
        if (bad == "") begin passed++; $display("pass %s %s", name, note); end
        else begin failed++; $display("FAIL %s:%s %s", name, bad, note); end
    endtask

    // One check of an instance: every output now, and reg_rdata at each of the 16 addresses (1 ps apart; the
    // read is combinational). which = 0: u_run, 1: u_stop. Restores the address afterwards.
    task automatic check(input int which, input string name);
        string bad = "";
        logic [3:0] keep = which ? addr_b : addr_a;
        bad = unknown_names(which ? out_b : out_a);
        if (bad != "") bad = {" unknown", bad};
        for (int a = 0; a < 16; a++) begin
            if (which) addr_b = 4'(a); else addr_a = 4'(a);
            #1;
            if ($isunknown(which ? out_b[16:1] : out_a[16:1])) bad = {bad, $sformatf(" unknown reg_rdata@0x%h", 4'(a))};
        end
        if (which) addr_b = keep; else addr_a = keep;
        #1;
        verdict(name, bad, "");
    endtask

    // Checks at every clk_reg falling edge for n cycles: counts the cycles with any unknown output.
    task automatic watch(input int which, input int n, input string name);
        int nbad = 0;
        string first = "";
        for (int i = 0; i < n; i++) begin
            @(negedge clk_reg);
            #1;
            if ($isunknown(which ? out_b : out_a)) begin
                if (nbad == 0) first = {" unknown", unknown_names(which ? out_b : out_a)};
                nbad++;
            end
        end
        verdict(name, nbad == 0 ? "" : {first, $sformatf(" (%0d of %0d cycles)", nbad, n)},
                $sformatf("cycles=%0d", n));
    endtask

    // A register write from a clk_reg falling edge to the next one.
    task automatic write(input int which, input logic [3:0] a, input logic [15:0] d);
        @(negedge clk_reg);
        if (which) begin addr_b = a; wdata_b = d; we_b = 1'b1; end
        else begin addr_a = a; wdata_a = d; we_a = 1'b1; end
        @(negedge clk_reg);
        if (which) we_b = 1'b0; else we_a = 1'b0;
    endtask

    // u_run's behavioural line and sampler: early when the code C*coarse + fine (C = 12) is under 60.5 LSB,
    // judged 625 ps (2T) after the code's launch at a clk_dll edge.
    always @(posedge clk_dll) begin
        #1;
        early_a <= #624 (12 * out_a[41:39] + out_a[38:35] <= 60);
    end
    // u_run's selector phase (step_req toggles mod 8), clk_smp's duty at each phase, and the comparator: on
    // st_clk's rise, 1 when the duty is above ladder tap k = 40% + k * 20%/31, with 2 mV (0.286%) of offset that
    // the swap turns over.
    real duty [8] = '{50.0, 48.0, 53.0, 46.4, 50.0, 45.0, 55.0, 52.0};
    localparam logic [7:0] WANT_PASS = 8'b1001_1111;   // duties within 46.32..53.68% pass, outside 45.68..54.32 fail
    int toggles_a = 0;
    logic req_q = 1'bx;
    always @(out_a[34]) begin                           // changes between known levels only (not reset's X to 0)
        if (!$isunknown(req_q) && !$isunknown(out_a[34])) toggles_a++;
        req_q = out_a[34];
    end
    always @(posedge out_a[22]) begin
        #100;
        stcmp_a = duty[toggles_a % 8] - (40.0 + out_a[21:17] * 20.0 / 31.0) + (out_a[23] ? -0.286 : 0.286) > 0.0;
    end

    // During u_run's sweep, a DESKEW write lands at the clk_reg edge just before each self-test step, so that a
    // register crossing is due at the step's own edge (the step must not be lost in it).
    logic collide = 1'b0;
    int   collisions = 0;
    always @(negedge clk_reg)
        if (collide && u_run.u_st.st == 1 && u_run.u_st.ready && !u_run.u_st.step_busy && !we_a) begin
            addr_a = 4'h5; wdata_a = 16'(collisions % 32); we_a = 1'b1;   // the step's request is next
            collisions++;
            @(negedge clk_reg) we_a = 1'b0;
        end

    // A register read: the address set, 1 ps for the combinational read.
    task automatic read(input int which, input logic [3:0] a, output logic [15:0] d);
        if (which) addr_b = a; else addr_a = a;
        #1 d = which ? out_b[16:1] : out_a[16:1];
    endtask

    // The self-test sweep's results on u_run: done, not busy, pass bits, each phase's reading within half a
    // ladder step of its duty, eight steps that bring the phase back.
    task automatic check_sweep(input int toggles_before);
        logic [15:0] stp, st, r;
        string bad = "";
        read(0, 4'h8, stp);
        read(0, 4'h7, st);
        if (stp[8] !== 1'b1 || stp[9] !== 1'b0) bad = {bad, $sformatf(" STPASS=0x%h (done/busy)", stp)};
        if (stp[7:0] !== WANT_PASS) bad = {bad, $sformatf(" pass=0x%h want 0x%h", stp[7:0], WANT_PASS)};
        if (st[13] !== 1'b0) bad = {bad, " STATUS.st_busy"};
        if (collisions != 8) bad = {bad, $sformatf(" writes_at_steps=%0d want 8", collisions)};
        if (toggles_a - toggles_before != 8 + 3)        // the SHIFT of 3, then the sweep's 8
            bad = {bad, $sformatf(" steps=%0d want 11", toggles_a - toggles_before)};
        if (st[5:3] !== 3'd3) bad = {bad, $sformatf(" phase=%0d want 3", st[5:3])};
        for (int p = 0; p < 8; p++) begin
            write(0, 4'hA, 16'(p));
            read(0, 4'hB, r);
            if ($isunknown(r) || (40.0 + r[5:0] * 10.0 / 31.0 - duty[p]) > 10.0 / 31.0 + 1e-6 ||
                (duty[p] - (40.0 + r[5:0] * 10.0 / 31.0)) > 10.0 / 31.0 + 1e-6)
                bad = {bad, $sformatf(" phase%0d reads %0d", p, r[5:0])};
        end
        verdict("run_selftest_sweep", bad, $sformatf("STPASS=0x%h", stp));
    endtask
    // FREQ: want the count and pass flag.
    task automatic check_freq(input int which, input string name, input int want, input logic want_pass);
        logic [15:0] f;
        string bad = "";
        read(which, 4'h9, f);
        if ($isunknown(f) || f[10:0] != want || f[15] != want_pass) bad = $sformatf(" FREQ=0x%h", f);
        verdict(name, bad, $sformatf("count=%0d pass=%0d", f[10:0], f[15]));
    endtask

    // ---- u_run: both clocks running
    initial begin
        #1000 rst_a = 1'b0;                             // power-up reset: X -> 0 with both clocks running
        #4000 check(0, "run_during_reset_5ns");
        #40000 check(0, "run_during_reset_45ns");
        @(negedge clk_reg) rst_a = 1'b1;
        repeat (4) @(negedge clk_reg);
        check(0, "run_after_release_4cycles");
        write(0, 4'h1, 16'h0034);                       // PRELOAD = (3, 4)
        write(0, 4'h0, 16'h0007);                       // CTRL = RX_EN | LOAD | RUN
        watch(0, 300, "run_running_3us");
        begin : sweep
            int t0;
            logic [15:0] st;
            read(0, 4'h7, st);
            verdict("run_locked_before_sweep", (st[0] === 1'b1 && st[9] === 1'b1) ? "" : " not locked",
                    $sformatf("STATUS=0x%h", st));
            t0 = toggles_a;
            write(0, 4'h4, 16'h0003);                   // SHIFT 3
            write(0, 4'h5, 16'h0011);                   // DESKEW 17
            write(0, 4'h0, 16'h0025);                   // CTRL = RX_EN | RUN | ST_GO: waits for the shift
            collide = 1'b1;
            watch(0, 1000, "run_during_sweep_10us");
            collide = 1'b0;
            check_sweep(t0);
            check_freq(0, "run_freq", 1024, 1'b1);
        end
        check(0, "run_before_second_reset");
        #3333 rst_a = 1'b0;                             // a reset in mid-run, off the clock edges
        #5000 check(0, "run_during_second_reset");
        repeat (3) @(negedge clk_reg);
        rst_a = 1'b1;
        repeat (4) @(negedge clk_reg);
        check(0, "run_after_second_release");
        watch(0, 100, "run_after_second_release_1us");
    end

    // ---- u_stop: clk_dll stopped from power-up
    initial begin
        #1000 rst_b = 1'b0;                             // power-up reset with clk_dll stopped
        #4000 check(1, "stop_during_reset_5ns");
        #40000 check(1, "stop_during_reset_45ns");
        @(negedge clk_reg) rst_b = 1'b1;
        repeat (4) @(negedge clk_reg);
        check(1, "stop_after_release_4cycles");
        write(1, 4'h0, 16'h0015);                       // CTRL = RX_EN | COLD | RUN: waits for clk_dll
        watch(1, 300, "stop_stopped_3us");
        check(1, "stop_stopped_after_3us");
        check_freq(1, "stop_freq_stopped", 0, 1'b0);
        dll_b_en = 1'b1;                                // the reference arrives
        watch(1, 600, "stop_dll_started_6us");          // two whole counter windows
        check_freq(1, "stop_freq_started", 1024, 1'b1);
        dll_b_en = 1'b0;                                // and stops again
        #7777 rst_b = 1'b0;                             // reset while clk_dll is stopped
        #5000 check(1, "stop_during_reset_dll_stopped");
        repeat (3) @(negedge clk_reg);
        rst_b = 1'b1;
        repeat (4) @(negedge clk_reg);
        check(1, "stop_after_release_dll_stopped");
        watch(1, 100, "stop_after_release_dll_stopped_1us");
    end

    initial begin
        #40_000_000;
        if (passed + failed != N_CHECKS) begin    // a sequence that stalled is a failure, not a pass
            $display("FAIL checks_run %0d of %0d checks ran", passed + failed, N_CHECKS);
            failed++;
        end
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "reset test: %0d checks failed", failed);
        $finish;
    end
endmodule
