// HESPER logic bench (Verilator): closes the loop through a behavioural delay line and sampler with the real
// pipeline, and drives the register block from a 100 MHz clk_reg against the 400 MHz clk_dll.
//
// Behavioural line: D = D0 + LSB * (C*coarse + err[coarse] + fine), C = 12 fine LSBs a coarse unit, with a
// mismatch err[k] between bands (under 0.5 LSB each, so a carry moves D by under 1 LSB, as the coarse-unit
// budget of 12 +- 1 allows). The lock point L (in LSB, a real number) is where D equals the period T, so the
// bench works in LSB: v = C*coarse + err[coarse] + fine. Sampler: early = 1 when v < L (D < T: ph8 already
// high at ph0's edge), noiseless. It judges a code 2T after its launch at a clk_dll edge; the logic's own
// 2-flop synchroniser takes early to the filter, so the pipeline is the real one (d = 2 decisions).
//
// Time is in ps: clk_dll period 2500 (3.2 GHz / 8), clk_reg period 10000 (+- 100 ppm in some cases).
// Prints one line a case (pass, or FAIL with its figures), then `failures = N` and `cases = N` (cases run to
// their end). Exits non-zero only when it could not run.
#include "Vhesper_logic.h"
#include "Vhesper_logic___024root.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace {

constexpr int C_UNIT = 12;        // coarse unit in fine LSBs
constexpr double ERR[8] = {0.0, 0.30, -0.20, 0.40, -0.35, 0.10, -0.25, 0.30};  // band mismatch, LSB
constexpr int64_t T_DLL = 2500;   // clk_dll period, ps
constexpr int64_t T_JUDGE = 625;  // the sampler's verdict on a code is ready 2T (2 x 312.5 ps) after its launch

// Register addresses and bits (the register map at the top of rtl/hesper_logic.sv).
enum : int { A_CTRL = 0, A_PRE = 1, A_CODE = 2, A_XPOS = 3, A_SHIFT = 4, A_DSK = 5, A_CUNIT = 6, A_STATUS = 7 };
enum : int { RUN = 1, LOAD = 2, RX_EN = 4, CLR_LOSS = 8 };
enum : int { M_STOP = 0, M_SLEW = 1, M_SETTLE = 2, M_FINE = 3, M_WAIT = 4 };

struct Cycle {           // one clk_dll cycle, recorded after its rising edge
    int coarse, fine;
    double vtrue;        // line delay above D0, in LSB, including band mismatch
    int lock, step_req, deskew, mode, out_en, x;
};

class Bench {
public:
    explicit Bench(int64_t treg = 10000, int64_t treg_phase = 3370) : treg_(treg), treg_phase_(treg_phase) {
        ctx_ = std::make_unique<VerilatedContext>();
        m_ = std::make_unique<Vhesper_logic>(ctx_.get());
        m_->rst_n = 0; m_->clk_dll = 0; m_->clk_reg = 0; m_->early = 0; m_->stcmp = 0;
        m_->reg_we = 0; m_->reg_addr = 0; m_->reg_wdata = 0;
        m_->eval();
        next_dll_ = T_DLL / 2; next_reg_ = treg_phase_;
        run_until(20000);                            // reset held 20 ns over both clocks
        m_->rst_n = 1; m_->eval();
        run_until(t_ + 50000);                       // both reset releases (two edges of each clock) are done
        log.clear();
    }
    ~Bench() { m_->final(); }

    double lock_point = 60.5;    // L, in LSB
    bool dll_running = true;     // false: the reference is stopped, no clk_dll edges
    std::vector<Cycle> log;

    static double vtrue(int c, int f) { return C_UNIT * c + ERR[c] + f; }
    bool early_of(int c, int f) const { return vtrue(c, f) < lock_point; }

    Vhesper_logic& m() { return *m_; }
    int mode() const { return m_->rootp->hesper_logic__DOT__mode; }
    int64_t now() const { return t_; }

    // Advance to time t, handling clock edges and the sampler's verdicts in time order.
    void run_until(int64_t t_end) {
        for (;;) {
            int64_t te = next_reg_;
            if (dll_running && next_dll_ < te) te = next_dll_;
            if (pending_ && pend_t_ < te) te = pend_t_;
            if (te > t_end) break;
            t_ = te;
            if (pending_ && pend_t_ == te) {
                m_->early = pend_v_; pending_ = false; m_->eval();
                continue;
            }
            if (dll_running && next_dll_ == te) {
                m_->clk_dll = !m_->clk_dll; m_->eval();
                next_dll_ += T_DLL / 2;
                if (m_->clk_dll) on_dll_rise();
                continue;
            }
            m_->clk_reg = !m_->clk_reg; m_->eval();
            next_reg_ += m_->clk_reg ? treg_ / 2 : treg_ - treg_ / 2;
            if (!m_->clk_reg && reg_fall_hook_) {   // register bus changes on clk_reg falling edges
                auto f = reg_fall_hook_; reg_fall_hook_ = nullptr; f(); m_->eval();
            }
        }
        t_ = t_end;
    }
    void run_cycles(int n) { run_until(t_ + n * T_DLL); }
    void stop_dll() { dll_running = false; }
    void start_dll() {   // resume with a whole low phase first
        dll_running = true;
        if (m_->clk_dll) { m_->clk_dll = 0; m_->eval(); }
        next_dll_ = t_ + T_DLL / 2;
    }
    // Re-judge now (after a change of lock_point): the sampler's next verdict, 2T later.
    void rejudge() { schedule_early(); }

    // One register write: bus set at a clk_reg falling edge, taken at the next rising edge, released after.
    void write(int addr, int data) {
        bool done = false;
        reg_fall_hook_ = [this, addr, data]() {
            m_->reg_addr = addr; m_->reg_wdata = data; m_->reg_we = 1;
            reg_fall_hook_ = [this]() { m_->reg_we = 0; };
        };
        while (!done) {
            run_until(t_ + 500);
            done = !reg_fall_hook_ && !m_->reg_we;
        }
    }
    // Writes on consecutive clk_reg cycles (a burst): they cross to clk_dll together.
    void write_burst(const std::vector<std::pair<int, int>>& w) {
        auto k = std::make_shared<size_t>(0);
        auto step = std::make_shared<std::function<void()>>();
        *step = [this, w, k, step]() {
            if (*k < w.size()) {
                m_->reg_addr = w[*k].first; m_->reg_wdata = w[*k].second; m_->reg_we = 1;
                ++*k;
                reg_fall_hook_ = *step;
            } else {
                m_->reg_we = 0;
            }
        };
        reg_fall_hook_ = *step;
        while (reg_fall_hook_ || m_->reg_we) run_until(t_ + 500);
        *step = nullptr;   // break the self-reference
    }
    int read(int addr) {
        m_->reg_addr = addr; m_->eval();
        return m_->reg_rdata;
    }
    // Run until cond() is true after a clk_dll edge, at most n cycles; returns cycles waited or -1.
    int wait_for(const std::function<bool()>& cond, int n) {
        for (int i = 0; i < n; ++i) {
            run_cycles(1);
            if (cond()) return i + 1;
        }
        return -1;
    }
    // Load a code and start the filter from it; returns the log index of the start cycle (mode WAIT) or -1.
    long start_from(int coarse, int fine) {
        write_burst({{A_PRE, (coarse << 4) | fine}, {A_CTRL, RX_EN | LOAD | RUN}});
        for (int i = 0; i < 100; ++i) {
            run_cycles(1);
            if (!log.empty() && log.back().mode == M_WAIT) return long(log.size()) - 1;
        }
        return -1;
    }

private:
    void on_dll_rise() {
        Cycle c{m_->coarse, m_->fine, vtrue(m_->coarse, m_->fine), m_->lock, m_->step_req, m_->deskew, mode(),
                m_->out_en, int(m_->rootp->hesper_logic__DOT__xq)};
        log.push_back(c);
        schedule_early();
    }
    void schedule_early() {
        pend_v_ = early_of(m_->coarse, m_->fine);
        pend_t_ = t_ + T_JUDGE;
        pending_ = true;
    }
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vhesper_logic> m_;
    int64_t t_ = 0, treg_, treg_phase_, next_dll_ = 0, next_reg_ = 0;
    bool pending_ = false, pend_v_ = false;
    int64_t pend_t_ = 0;
    std::function<void()> reg_fall_hook_;
};

// ---- case bookkeeping
int g_cases = 0, g_failures = 0;
void report(const std::string& name, bool ok, const std::string& why) {
    ++g_cases;
    if (!ok) { ++g_failures; std::printf("FAIL %s: %s\n", name.c_str(), why.c_str()); }
    else std::printf("pass %s: %s\n", name.c_str(), why.c_str());
}
std::string fmt(const char* f, double a, double b = 0, double c = 0) {
    char buf[256]; std::snprintf(buf, sizeof buf, f, a, b, c); return buf;
}

// Largest change of the line delay (LSB) between consecutive cycles of the log after index i0 (the start cycle,
// whose change is the preload, made while the output is off).
double max_update(const std::vector<Cycle>& log, size_t i0) {
    double w = 0;
    for (size_t i = std::max<size_t>(i0 + 1, 1); i < log.size(); ++i)
        w = std::max(w, std::fabs(log[i].vtrue - log[i - 1].vtrue));
    return w;
}

// ---- lock: within 64 cycles, no loss in 1000, mean within LSB/4 over a 48-cycle window 8 cycles after lock
double g_worst_update = 0;
void lock_case(const std::string& tag, double L, int pc, int pf) {
    Bench b;
    b.lock_point = L;
    const long s = b.start_from(pc, pf);
    if (s < 0) { report("lock64_" + tag, false, "the filter never started"); return; }
    const int n = b.wait_for([&] { return b.m().lock != 0; }, 200);
    const long lock_at = long(b.log.size()) - 1;
    const long tlock = lock_at - s;
    if (std::getenv("HESPER_TB_TRACE")) {
        for (size_t i = size_t(s); i < b.log.size(); ++i)
            std::printf("  %zu c%d f%d v%.2f m%d lock%d x%d\n", i - size_t(s), b.log[i].coarse, b.log[i].fine,
                        b.log[i].vtrue, b.log[i].mode, b.log[i].lock, b.log[i].x);
    }
    if (n < 0) {
        report("lock64_" + tag, false, fmt("no lock in 200 cycles (L %.3f LSB)", L));
        report("hold1000_" + tag, false, "no lock");
        report("mean_" + tag, false, "no lock");
        return;
    }
    bool oe_before = false;
    for (long i = s; i < lock_at; ++i) oe_before |= b.log[i].out_en != 0;
    report("lock64_" + tag, tlock <= 64 && !oe_before,
           fmt("lock %.0f cycles after start (limit 64)%s", double(tlock)) + (oe_before ? ", out_en before lock" : ""));
    b.run_cycles(1000);
    int drops = 0;
    for (size_t i = lock_at; i < b.log.size(); ++i) drops += b.log[i].lock == 0;
    const bool oe = b.log.back().out_en != 0;
    report("hold1000_" + tag, drops == 0 && oe, fmt("lock low in %.0f of 1000 cycles, out_en %.0f", drops, oe));
    double sum = 0;
    for (long i = lock_at + 8; i < lock_at + 8 + 48; ++i) sum += b.log[i].vtrue;
    const double err = sum / 48 - L;
    report("mean_" + tag, std::fabs(err) <= 0.25,
           fmt("mean code %.3f LSB from the threshold (limit 0.25), lock point %.3f LSB", err, L));
    g_worst_update = std::max(g_worst_update, max_update(b.log, size_t(s)));
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    // Lock point swept over one LSB (8 fractional positions), from below and above, and placed at a carry.
    const double base = 5 * C_UNIT + ERR[5] + 7;       // band 5 fine 7
    for (int p = 0; p < 8; ++p) {
        const double L = base + (p + 0.5) / 8.0;
        const bool below = p % 2 == 0;
        lock_case("frac" + std::to_string(p) + (below ? "_up" : "_dn"), L, 5, below ? 4 : 11);
    }
    // At the carry from band 4 fine 15 to band 5 fine 3: between their true delays.
    {
        const double a = Bench::vtrue(4, 15), c = Bench::vtrue(5, 3);
        lock_case("carry_up", 0.5 * (a + c) + 0.1, 4, 11);
        lock_case("carry_dn", 0.5 * (a + c) - 0.1, 5, 8);
        lock_case("carry_above", std::max(a, c) + 0.3, 4, 12);
    }

    // Slew through every carry and every borrow: any single update within one fine LSB; carry lands on 15-C.
    {
        Bench b;
        b.lock_point = 200;                                // always early: climb to the top
        const long s = b.start_from(0, 5);
        b.run_cycles(150);
        bool landed = true;
        for (size_t i = size_t(s) + 1; i < b.log.size(); ++i)
            if (b.log[i].coarse == b.log[i - 1].coarse + 1)
                landed &= b.log[i - 1].fine == 15 && b.log[i].fine == 15 - C_UNIT;
        const double w = max_update(b.log, size_t(s));
        const bool top = b.log.back().coarse == 7 && b.log.back().fine == 15;
        report("carry_slew", s >= 0 && landed && w <= 1.0 && top,
               fmt("largest update %.2f LSB, carries land on 15-C: %.0f, reached (7,15): %.0f", w, landed, top));
        // Saturation at the top: stays at (7,15) for 200 more cycles.
        const size_t i0 = b.log.size();
        b.run_cycles(200);
        bool stay = true;
        for (size_t i = i0; i < b.log.size(); ++i) stay &= b.log[i].coarse == 7 && b.log[i].fine == 15;
        report("saturate_top", stay, "left (7,15) while early was held");
    }
    {
        Bench b;
        b.lock_point = -5;                                 // always late: descend to the bottom
        const long s = b.start_from(7, 10);
        b.run_cycles(150);
        bool landed = true;
        for (size_t i = size_t(s) + 1; i < b.log.size(); ++i)
            if (b.log[i].coarse + 1 == b.log[i - 1].coarse)
                landed &= b.log[i - 1].fine == 0 && b.log[i].fine == C_UNIT;
        const double w = max_update(b.log, size_t(s));
        const bool bottom = b.log.back().coarse == 0 && b.log.back().fine == 0;
        report("borrow_slew", s >= 0 && landed && w <= 1.0 && bottom,
               fmt("largest update %.2f LSB, borrows land on C: %.0f, reached (0,0): %.0f", w, landed, bottom));
        const size_t i0 = b.log.size();
        b.run_cycles(200);
        bool stay = true;
        for (size_t i = i0; i < b.log.size(); ++i) stay &= b.log[i].coarse == 0 && b.log[i].fine == 0;
        report("saturate_bottom", stay, "left (0,0) while late was held");
    }
    report("update_within_1lsb_locking", g_worst_update <= 1.0,
           fmt("largest single update over all lock cases %.2f LSB (limit 1)", g_worst_update));

    // Pacer: N = 0..7 toggles over an 8-cycle window, at most one a cycle, busy until the last step, phase.
    {
        Bench b;
        b.lock_point = base + 0.3;
        b.start_from(5, 6);
        if (b.wait_for([&] { return b.m().lock != 0; }, 200) < 0) {
            for (int N = 0; N < 8; ++N) report("pacer_N" + std::to_string(N), false, "no lock");
        } else {
            int phase = 0;
            for (int N = 0; N < 8; ++N) {
                const size_t i0 = b.log.size();
                b.write(A_SHIFT, N);
                const bool busy0 = (b.read(A_STATUS) >> 2) & 1;
                const int w = b.wait_for([&] { return ((b.read(A_STATUS) >> 2) & 1) == 0; }, 100);
                b.run_cycles(4);
                int toggles = 0, first = -1, last = -1;
                for (size_t i = i0 + 1; i < b.log.size(); ++i)
                    if (b.log[i].step_req != b.log[i - 1].step_req) {
                        ++toggles;
                        if (first < 0) first = int(i);
                        last = int(i);
                    }
                // step_req is a clk_dll flop, so it changes at most once a cycle; N toggles within 8 recorded
                // cycles is N steps, at most one a cycle.
                phase = (phase + N) % 8;
                const int ph = (b.read(A_STATUS) >> 3) & 7;
                const bool window = toggles == 0 || last - first < 8;
                report("pacer_N" + std::to_string(N), toggles == N && busy0 && w > 0 && ph == phase && window,
                       fmt("%.0f toggles (want N), busy after write %.0f, phase %.0f", toggles, busy0, ph) +
                           fmt(" (want %.0f), busy cleared %.0f, within 8 cycles %.0f", phase, w > 0, window));
            }
        }
    }

    // A shift written while unlocked waits until lock; busy holds meanwhile and clears after the last step.
    {
        Bench b;
        b.lock_point = base + 0.6;
        b.write(A_SHIFT, 3);
        b.run_cycles(40);
        int early_toggles = 0;
        for (size_t i = 1; i < b.log.size(); ++i) early_toggles += b.log[i].step_req != b.log[i - 1].step_req;
        const bool busy_wait = (b.read(A_STATUS) >> 2) & 1;
        b.start_from(5, 3);
        b.wait_for([&] { return b.m().lock != 0; }, 200);
        const size_t lock_i = b.log.size() - 1;
        b.run_cycles(30);
        int before = 0, after = 0;
        for (size_t i = 1; i < b.log.size(); ++i)
            if (b.log[i].step_req != b.log[i - 1].step_req) (i <= lock_i ? before : after)++;
        const bool busy_end = (b.read(A_STATUS) >> 2) & 1;
        report("shift_waits_for_lock", early_toggles == 0 && before == 0 && after == 3 && busy_wait && !busy_end,
               fmt("toggles before lock %.0f, after %.0f (want 3), busy while waiting %.0f", before, after, busy_wait) +
                   fmt(", busy at end %.0f", busy_end));
    }

    // Issue 4 case 4: a shift written while busy is ignored; busy clears after the last step; a later one runs.
    {
        Bench b;
        b.lock_point = base + 0.2;
        b.start_from(5, 9);
        b.wait_for([&] { return b.m().lock != 0; }, 200);
        const size_t i0 = b.log.size();
        b.write(A_SHIFT, 3);
        b.write(A_SHIFT, 5);                               // the next clk_reg cycle: busy, ignored
        const bool busy1 = (b.read(A_STATUS) >> 2) & 1;
        const int w = b.wait_for([&] { return ((b.read(A_STATUS) >> 2) & 1) == 0; }, 100);
        int t1 = 0;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) t1 += b.log[i].step_req != b.log[i - 1].step_req;
        int last_step = -1;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) if (b.log[i].step_req != b.log[i - 1].step_req) last_step = int(i);
        const bool cleared_after = w > 0 && last_step >= 0 && last_step < int(b.log.size());
        b.run_cycles(20);
        int t1b = 0;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) t1b += b.log[i].step_req != b.log[i - 1].step_req;
        const size_t i1 = b.log.size();
        b.write(A_SHIFT, 2);
        b.wait_for([&] { return ((b.read(A_STATUS) >> 2) & 1) == 0; }, 100);
        b.run_cycles(4);
        int t2 = 0;
        for (size_t i = i1; i < b.log.size(); ++i) t2 += b.log[i].step_req != b.log[i - 1].step_req;
        const int ph = (b.read(A_STATUS) >> 3) & 7;
        report("shift_while_busy_ignored",
               busy1 && t1 == 3 && t1b == 3 && cleared_after && t2 == 2 && ph == 5,
               fmt("first shift %.0f toggles (want 3, the 5 ignored), busy %.0f, later shift %.0f", t1b, busy1, t2) +
                   fmt(" (want 2), phase %.0f (want 5)", ph));
    }

    // Deskew walks 1 LSB a cycle to its target, up and down, and stops there.
    {
        Bench b;
        const size_t i0 = b.log.size();
        b.write(A_DSK, 20);
        b.run_cycles(40);
        b.write(A_DSK, 7);
        b.run_cycles(30);
        bool step1 = true;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) step1 &= std::abs(b.log[i].deskew - b.log[i - 1].deskew) <= 1;
        int peak = 0;
        for (size_t i = i0; i < b.log.size(); ++i) peak = std::max(peak, b.log[i].deskew);
        // count the cycles at each value on the way up: one each
        int ups = 0;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) ups += b.log[i].deskew == b.log[i - 1].deskew + 1;
        report("deskew_walk", step1 && peak == 20 && ups == 20 && b.log.back().deskew == 7,
               fmt("1-LSB steps %.0f, peak %.0f (want 20), end %.0f (want 7)", step1, peak, b.log.back().deskew));
    }

    // Register writes cross from clk_reg (100 MHz, +-100 ppm, arbitrary phase) to clk_dll (400 MHz).
    for (int sgn = -1; sgn <= 1; sgn += 2) {
        Bench b(10000 + sgn, 1730 + 2000 * (sgn > 0));
        b.write(A_CUNIT, 11);
        b.write(A_PRE, (2 << 4) | 9);
        b.write(A_DSK, 13);
        b.write(A_CTRL, RX_EN | LOAD);                     // load, filter stopped
        b.wait_for([&] { return ((b.read(A_STATUS) >> 8) & 1) == 0; }, 200);   // every write has crossed
        b.run_cycles(30);                                  // a fresh readback snapshot (every 16 cycles)
        const bool code_ok = b.m().coarse == 2 && b.m().fine == 9 && b.m().deskew == 13;
        const int rb_pre = b.read(A_PRE), rb_c = b.read(A_CUNIT), rb_d = b.read(A_DSK), rb_ctl = b.read(A_CTRL);
        const int rb_code = b.read(A_CODE), rb_x = b.read(A_XPOS);
        const bool rb_ok = rb_pre == 0x29 && rb_c == 11 && rb_d == 13 && rb_ctl == RX_EN &&
                           rb_code == ((13 << 8) | 0x29) && rb_x == 4 * (11 * 2 + 9);
        // C = 11 in use: a slew up from (2,9) carries to band 3 fine 15-11 = 4.
        b.lock_point = 200;
        b.write(A_CTRL, RX_EN | RUN);
        b.run_cycles(30);
        bool carry4 = false;
        for (size_t i = 1; i < b.log.size(); ++i)
            if (b.log[i].coarse == 3 && b.log[i - 1].coarse == 2) carry4 = b.log[i].fine == 4;
        const std::string nm = sgn < 0 ? "reg_cross_minus100ppm" : "reg_cross_plus100ppm";
        report(nm, code_ok && rb_ok && carry4 && b.m().rx_en == 1,
               fmt("codes and deskew applied %.0f, readback %.0f, carry with C 11 lands on 4: %.0f", code_ok, rb_ok,
                   carry4) + fmt(" (PRE %.0f CUNIT %.0f DESKEW %.0f", rb_pre, rb_c, rb_d) +
                   fmt(" CTRL %.0f CODE %.0f XPOS %.0f)", rb_ctl, rb_code, rb_x));
    }

    // Nothing crosses while clk_dll is stopped: the write waits (STATUS.wpend), then crosses after the restart.
    {
        Bench b;
        b.run_cycles(10);
        b.stop_dll();
        b.write(A_DSK, 9);
        b.run_until(b.now() + 100000);                     // 100 ns without clk_dll
        const bool waiting = ((b.read(A_STATUS) >> 8) & 1) && b.m().deskew == 0;
        b.start_dll();
        b.run_cycles(30);
        const bool crossed = b.m().deskew == 9 && !((b.read(A_STATUS) >> 8) & 1);
        report("write_waits_while_stopped", waiting && crossed,
               fmt("pending while stopped %.0f, crossed after restart %.0f", waiting, crossed));
    }

    // Loss of lock: the threshold jumps by 8 LSB; lock falls, STATUS.loss is set, and the loop locks again.
    {
        Bench b;
        b.lock_point = base + 0.4;
        b.start_from(5, 5);
        b.wait_for([&] { return b.m().lock != 0; }, 200);
        b.run_cycles(50);
        b.lock_point += 8;
        b.rejudge();
        const int fell = b.wait_for([&] { return b.m().lock == 0; }, 100);
        b.run_cycles(20);
        const bool loss = (b.read(A_STATUS) >> 1) & 1;
        const int relock = b.wait_for([&] { return b.m().lock != 0; }, 200);
        b.write(A_CTRL, RX_EN | RUN | CLR_LOSS);
        b.run_cycles(20);
        const bool cleared = !((b.read(A_STATUS) >> 1) & 1);
        report("loss_and_relock", fell > 0 && fell <= 16 * 3 + 6 && loss && relock > 0 && cleared,
               fmt("lock fell after %.0f cycles (limit 54: 16 updates of 3 cycles and the pipeline), loss flag %.0f, relock after %.0f", fell,
                   loss, relock) + fmt(", loss cleared %.0f", cleared));
    }

    // rst_ring: low in reset, released on a clk_dll edge; the self-test outputs and gate_clr stay at 0.
    {
        auto ctx = std::make_unique<VerilatedContext>();
        Vhesper_logic m(ctx.get());
        m.rst_n = 0; m.clk_dll = 0; m.clk_reg = 0; m.eval();
        bool low = m.rst_ring == 0;
        m.rst_n = 1; m.eval();
        low &= m.rst_ring == 0;                            // not released without a clk_dll edge
        int edges = 0;
        while (m.rst_ring == 0 && edges < 10) { m.clk_dll = 1; m.eval(); ++edges; m.clk_dll = 0; m.eval(); }
        const bool safe = m.gate_clr == 0 && m.st_en == 0 && m.st_swap == 0 && m.st_clk == 0 && m.ladder == 0;
        report("rst_ring_release", low && edges == 2 && safe,
               fmt("low in reset %.0f, released at clk_dll edge %.0f (want 2), safe constants %.0f", low, edges, safe));
        m.final();
    }

    std::printf("failures = %d\ncases = %d\n", g_failures, g_cases);
    return 0;
}
