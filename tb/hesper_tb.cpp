// HESPER logic bench (Verilator): closes the loop through a behavioural delay line and sampler with the real
// pipeline, and drives the register block from a 100 MHz clk_reg against the clk_dll of a 2.8-3.6 GHz reference.
//
// Behavioural line: D = D0 + LSB * (C*coarse + err[coarse] + fine), C = 12 fine LSBs a coarse unit, with a
// mismatch err[k] between bands (under 0.5 LSB each, so a carry moves D by under 1 LSB, as the coarse-unit
// budget of 12 +- 1 allows). The lock point L (in LSB, a real number) is where D equals the period T, so the
// bench works in LSB: v = C*coarse + err[coarse] + fine. Sampler: early = 1 when half_point < v < L (T/2 < D
// < T: ph8 already high at ph0's edge), noiseless; half_point is out of reach unless a case places it. It
// judges a code 2T after its launch at a clk_dll edge; the logic's own 2-flop synchroniser takes early to the
// filter, so the pipeline is the real one (d = 2 decisions). A stopped reference stops clk_dll.
//
// Time is in ps: clk_dll period 2500 (3.2 GHz / 8; 2857 and 2222 at 2.8 and 3.6 GHz), clk_reg period 10000
// (+- 100 ppm in some cases). Prints one line a case (pass, FAIL, or for a listed miss MISS or LISTED-PASS,
// with its figures), then `listed_misses = N`, `failures = N` (every case but the listed ones) and `cases = N`
// (cases run to their end). Exits non-zero only when it could not run.
#include "Vhesper_logic.h"
#include "Vhesper_logic___024root.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace {

constexpr int C_UNIT = 12;        // coarse unit in fine LSBs
constexpr double ERR[8] = {0.0, 0.30, -0.20, 0.40, -0.35, 0.10, -0.25, 0.30};  // band mismatch, LSB
constexpr double T_DLL = 2500;    // clk_dll period at 3.2 GHz, ps (the sampler's verdict is ready 2T = T_DLL/4
                                  // after a code's launch)

// Register addresses and bits (the register map at the top of rtl/hesper_logic.sv).
enum : int { A_CTRL = 0, A_PRE = 1, A_CODE = 2, A_XPOS = 3, A_SHIFT = 4, A_DSK = 5, A_CUNIT = 6, A_STATUS = 7 };
enum : int { RUN = 1, LOAD = 2, RX_EN = 4, CLR_LOSS = 8, COLD = 16 };
enum : int { M_STOP = 0, M_SLEW = 1, M_SETTLE = 2, M_FINE = 3, M_WAIT = 4, M_SEQ = 5 };

struct Cycle {           // one clk_dll cycle, recorded after its rising edge
    int coarse, fine;
    double vtrue;        // line delay above D0, in LSB, including band mismatch
    int lock, step_req, deskew, mode, out_en, x;
    int hold, band;      // the watchdog holds the loop; the sequencer's band
    int64_t t;           // time of the edge, ps
};
struct Event { int64_t t; char sig; int v; };   // a change of an output: 'l' lock, 'o' out_en, 'g' gate_clr,
                                                // 'w' the watchdog's lost, 'r' rst_ring

class Bench {
public:
    // treg: clk_reg period (ps); tdll: clk_dll period (ps), 8 reference periods.
    explicit Bench(int64_t treg = 10000, int64_t treg_phase = 3370, double tdll = 2500.0)
        : tdll_(tdll), treg_(treg), treg_phase_(treg_phase) {
        ctx_ = std::make_unique<VerilatedContext>();
        m_ = std::make_unique<Vhesper_logic>(ctx_.get());
        m_->rst_n = 0; m_->clk_dll = 0; m_->clk_reg = 0; m_->early = 0; m_->stcmp = 0;
        m_->reg_we = 0; m_->reg_addr = 0; m_->reg_wdata = 0;
        m_->eval();
        dll_base_ = 0; dll_k_ = 1; next_dll_ = dll_edge(); next_reg_ = treg_phase_;
        run_until(20000);                            // reset held 20 ns over both clocks
        m_->rst_n = 1; m_->eval();
        run_until(t_ + 50000);                       // both reset releases (two edges of each clock) are done
        // The watchdog leaves reset in "lost": wait for "back" (3 heartbeat changes) and the hold's release.
        for (int i = 0; i < 400 && (read(A_STATUS) >> 6 & 1); ++i) run_cycles(1);
        run_cycles(4);
        back_after_reset = when('w', 0, 20000) < 0 ? -1 : when('w', 0, 20000) - 20000;
        log.clear(); ev.clear();
    }
    ~Bench() { m_->final(); }

    double lock_point = 60.5;    // L, in LSB
    double half_point = -1e9;    // codes at or below it put the line under T/2: they read late
    bool dll_running = true;     // false: the reference is stopped, no clk_dll edges
    std::vector<Cycle> log;
    std::vector<Event> ev;
    int64_t last_toggle = 0;     // time of the heartbeat's last toggle (clk_dll edge), ps
    int64_t back_after_reset;    // the watchdog's first "back", from the release of rst_n, ps (-1: none)
    // When set: the sampler's verdict on code (c, f), given the noiseless one (a flickering sampler).
    std::function<bool(int, int, bool)> verdict_hook;
    // When set: called after each rising edge of clk_dll has been evaluated, before it is logged.
    std::function<void()> after_rise;

    static double vtrue(int c, int f) { return C_UNIT * c + ERR[c] + f; }
    bool early_of(int c, int f) const { return vtrue(c, f) < lock_point && vtrue(c, f) > half_point; }

    Vhesper_logic& m() { return *m_; }
    int mode() const { return m_->rootp->hesper_logic__DOT__mode; }
    int band() const { return m_->rootp->hesper_logic__DOT__sq_band; }
    int xq() const { return m_->rootp->hesper_logic__DOT__xq; }
    bool lost() const { return m_->rootp->hesper_logic__DOT__wd_lost; }
    bool hold() const { return (m_->rootp->hesper_logic__DOT__wdq & 2) != 0; }   // lost, through two flops
    bool sh_busy() const { return m_->rootp->hesper_logic__DOT__sh_busy; }
    int steps() const { return m_->rootp->hesper_logic__DOT__steps; }
    // Force the first flop of the freeze synchroniser (a metastable flop resolving the other way).
    void force_wdq0(int v) {
        auto& q = m_->rootp->hesper_logic__DOT__wdq;
        q = (q & 2) | (v & 1);
        m_->eval();
    }
    double tdll() const { return tdll_; }
    // Time of the first event of sig with value v at or after t0, or -1.
    int64_t when(char sig, int v, int64_t t0) const {
        for (const auto& x : ev) if (x.sig == sig && x.v == v && x.t >= t0) return x.t;
        return -1;
    }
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
                ++dll_k_; next_dll_ = dll_edge();
                if (m_->clk_dll && after_rise) after_rise();
                if (m_->clk_dll) on_dll_rise();
                track();
                continue;
            }
            m_->clk_reg = !m_->clk_reg; m_->eval();
            track();
            next_reg_ += m_->clk_reg ? treg_ / 2 : treg_ - treg_ / 2;
            if (!m_->clk_reg && reg_fall_hook_) {   // register bus changes on clk_reg falling edges
                auto f = reg_fall_hook_; reg_fall_hook_ = nullptr; f(); m_->eval();
            }
        }
        t_ = t_end;
    }
    void run_cycles(int n) { run_until(t_ + int64_t(std::llround(n * tdll_))); }
    void stop_dll() { dll_running = false; }
    void start_dll() {   // resume with a whole low phase first
        dll_running = true;
        if (m_->clk_dll) { m_->clk_dll = 0; m_->eval(); }
        dll_base_ = t_; dll_k_ = 1; next_dll_ = dll_edge();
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
                m_->out_en, xq(), hold(), band(), t_};
        log.push_back(c);
        const int hb3 = (m_->rootp->hesper_logic__DOT__hb >> 3) & 1;
        if (hb3 != hb3_) { hb3_ = hb3; last_toggle = t_; }
        schedule_early();
    }
    void schedule_early() {
        pend_v_ = early_of(m_->coarse, m_->fine);
        if (verdict_hook) pend_v_ = verdict_hook(m_->coarse, m_->fine, pend_v_);
        pend_t_ = t_ + int64_t(std::llround(tdll_ / 4));   // 2T after the launch
        pending_ = true;
    }
    int64_t dll_edge() const { return dll_base_ + int64_t(std::llround(dll_k_ * tdll_ / 2)); }
    void track() {   // record changes of the outputs the watchdog cases look at
        const int now[5] = {m_->lock, m_->out_en, m_->gate_clr, lost(), m_->rst_ring};
        static const char nm[5] = {'l', 'o', 'g', 'w', 'r'};
        for (int i = 0; i < 5; ++i)
            if (now[i] != prev_[i]) { ev.push_back({t_, nm[i], now[i]}); prev_[i] = now[i]; }
    }
    double tdll_;
    int64_t dll_base_ = 0, dll_k_ = 1;
    int hb3_ = 0;
    int prev_[5] = {0, 0, 0, 0, 0};
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vhesper_logic> m_;
    int64_t t_ = 0, treg_, treg_phase_, next_dll_ = 0, next_reg_ = 0;
    bool pending_ = false, pend_v_ = false;
    int64_t pend_t_ = 0;
    std::function<void()> reg_fall_hook_;
};

// ---- case bookkeeping
// Listed misses: cases known to fail for a stated reason (a noiseless sampler judging whole codes lets the locked
// mean settle within LSB/2 of its threshold, not LSB/4). They print as MISS (or LISTED-PASS once they pass) and
// are counted apart from the failures.
const std::set<std::string> LISTED = {"mean_frac0_up", "mean_frac1_dn", "mean_frac6_up", "mean_frac7_dn",
                                      "mean_carry_up"};
int g_cases = 0, g_failures = 0, g_listed = 0;
double g_wd_latency_ns = -1;   // worst detection latency after the last toggle, ns
void report(const std::string& name, bool ok, const std::string& why) {
    ++g_cases;
    if (LISTED.count(name)) {
        if (!ok) ++g_listed;
        std::printf("%s %s: %s\n", ok ? "LISTED-PASS" : "MISS", name.c_str(), why.c_str());
    } else if (!ok) {
        ++g_failures; std::printf("FAIL %s: %s\n", name.c_str(), why.c_str());
    } else {
        std::printf("pass %s: %s\n", name.c_str(), why.c_str());
    }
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

// One clk_dll update of the codes is legal when it is no change, a fine LSB within a band, a carry (band k fine
// 15 -> band k+1 fine 15-C) or a borrow (band k fine 0 -> band k-1 fine C).
bool legal_step(const Cycle& a, const Cycle& b) {
    if (a.coarse == b.coarse) return std::abs(a.fine - b.fine) <= 1;
    if (b.coarse == a.coarse + 1) return a.fine == 15 && b.fine == 15 - C_UNIT;
    if (b.coarse + 1 == a.coarse) return a.fine == 0 && b.fine == C_UNIT;
    return false;
}

// ---- lock: within 64 cycles, no loss in 1000, mean within LSB/4 over the 24-cycle locked window 8 cycles after lock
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
           fmt("lock %.0f cycles after start (limit 64)", double(tlock)) + (oe_before ? ", out_en before lock" : ""));
    b.run_cycles(1000);
    int drops = 0;
    for (size_t i = lock_at; i < b.log.size(); ++i) drops += b.log[i].lock == 0;
    const bool oe = b.log.back().out_en != 0;
    report("hold1000_" + tag, drops == 0 && oe, fmt("lock low in %.0f of 1000 cycles, out_en %.0f", drops, oe));
    double sum = 0;
    for (long i = lock_at + 8; i < lock_at + 8 + 24; ++i) sum += b.log[i].vtrue;   // the locked window
    const double err = sum / 24 - L;
    report("mean_" + tag, std::fabs(err) <= 0.25,
           fmt("mean code %.3f LSB from the threshold (limit 0.25), lock point %.3f LSB", err, L));
    g_worst_update = std::max(g_worst_update, max_update(b.log, size_t(s)));
}


// ---- the watchdog and the sequencer
constexpr double GHZ[3] = {2.8, 3.2, 3.6};
double tdll_of(double ghz) { return 8000.0 / ghz; }     // clk_dll period, ps: 8 reference periods
std::string ghz_tag(double ghz) { char b[16]; std::snprintf(b, sizeof b, "%.1fGHz", ghz); return b; }
const double L_WD = 5 * C_UNIT + ERR[5] + 7.3;        // lock point of the watchdog cases (band 5 fine 7)

// Start from a code near L_WD and wait for out_en; false if it never rose.
bool lock_up(Bench& b) {
    b.lock_point = L_WD;
    if (b.start_from(5, 4) < 0) return false;
    return b.wait_for([&] { return b.m().out_en != 0; }, 200) > 0;
}

// One stop of the reference, stop_ps long, started k clk_dll cycles plus off_ps after a heartbeat toggle, from
// lock, with clk_reg's first edge at treg_phase. A shift of 3 may be written after "back", before the relock.
// The relock bound, from the logic's own counts (rtl/hesper_logic.sv), timed from t0 = the later of the return
// and lost (lost can rise after a short stop has ended):
//   back     3 heartbeat changes (BACK_N); bit 3 of the clk_dll counter toggles every 8 cycles, so the 3rd toggle
//            comes at most 24 clk_dll cycles after t0, and the watchdog acts on it at most 3 clk_reg cycles later
//            (two synchroniser flops, then the compare)
//   release  hold falls through two clk_dll flops (the 1st edge after back, then the 2nd); the 3rd edge resumes
//            (frozen = hold || hold_q); the start wait is d+1 = 3 edges; then fine updates every d+1 = 3 cycles,
//            the first sets the lock window's reference (its counters were cleared) and the 8th in-window update
//            after it (LOCK_N) raises lock: 9 x 3 = 27 edges. Lock rises 3 + 3 + 27 = 33 edges after the 1st
//            edge after back: between 32 and 33 clk_dll cycles after back.
// Relock <= 24 + 33 = 57 clk_dll cycles + 3 clk_reg cycles after t0 (172.5 ns at 3.2 GHz) when the held X is at
// the threshold, so that the first window has its 3 sign changes (LOCK_SC); a second window would add 24.
constexpr int RL_BACK_DLL = 3 * 8, RL_BACK_REG = 3, RL_LOCK_LO = 32, RL_LOCK_HI = 33;

struct Outage {
    bool ran = false, detected = false, ok = false;
    double latency_ns = -1, relock_ns = -1, reen_ns = -1, relock_cyc = -1;
    double relock_t0_ns = -1, relock_bound_ns = -1, lock_after_back_cyc = -1;   // relock from t0, its bound
    bool relock_ok = false;
    std::string why;
};
Outage outage(double ghz, int64_t stop_ps, int k, int64_t off_ps, bool shift_in_relock = false,
              int64_t treg_phase = 3370, int64_t treg = 10000) {
    Outage o;
    Bench b(treg, treg_phase, tdll_of(ghz));
    const bool locked = lock_up(b);                    // the watchdog's own figures stand without it
    b.wait_for([&] { return b.log.back().t == b.last_toggle; }, 20);
    b.run_cycles(k);
    b.run_until(b.now() + off_ps);
    const int64_t toggle = b.last_toggle;
    const size_t i_stop = b.log.size();
    const int64_t t_stop = b.now();
    b.stop_dll();
    b.run_until(t_stop + stop_ps);
    const int64_t t_ret = b.now();
    b.start_dll();
    int pre_toggles = -1, post_toggles = -1;
    if (shift_in_relock) {
        // once the watchdog says back, and before the new lock: a shift of 3
        b.wait_for([&] { return !b.lost(); }, 100);
        const bool unlocked = b.m().lock == 0;
        const size_t i0 = b.log.size();
        b.write(A_SHIFT, 3);
        const bool busy = (b.read(A_STATUS) >> 2) & 1;
        b.wait_for([&] { return b.m().lock != 0; }, 300);
        const size_t il = b.log.size();
        b.run_cycles(30);
        pre_toggles = post_toggles = 0;
        for (size_t i = std::max<size_t>(i0, 1); i < b.log.size(); ++i)
            if (b.log[i].step_req != b.log[i - 1].step_req) (i < il ? pre_toggles : post_toggles)++;
        if (!unlocked || !busy) pre_toggles = 99;
    }
    b.run_cycles(300);
    o.ran = true;
    const int64_t t_lost = b.when('w', 1, t_stop);
    o.detected = t_lost >= 0;
    bool ok = true;
    std::string why;
    auto need = [&](bool c, const char* w) { if (!c) { ok = false; why += std::string(" ") + w; } };
    need(b.when('r', 0, 0) < 0, "rst_ring fell");
    if (!o.detected) {
        need(b.when('g', 1, t_stop) < 0, "gate_clr without a loss");
        need(b.when('l', 0, t_stop) < 0, "lock fell without a loss");
        need(b.when('o', 0, t_stop) < 0, "out_en fell without a loss");
    } else {
        o.latency_ns = (t_lost - toggle) / 1000.0;
        const int64_t oe_fall = b.when('o', 0, t_stop), g_rise = b.when('g', 1, t_stop);
        const int64_t l_fall = b.when('l', 0, t_stop), back = b.when('w', 0, t_lost);
        const int64_t l_rise = b.when('l', 1, t_lost), oe_rise = b.when('o', 1, t_lost);
        const int64_t g_fall = b.when('g', 0, t_lost);
        need(o.latency_ns <= 70.0, "detected later than 70 ns after the last toggle");
        need(oe_fall == t_lost, "out_en not cleared at lost");
        need(g_rise >= 0 && g_rise - oe_fall >= 2 * treg - 2, "gate_clr not 2 clk_reg cycles after out_en fell");
        need(back >= 0 && back > t_ret, "no back, or back before the return");
        need(g_fall >= back, "gate_clr released before back");
        need(l_rise > back, "lock high before the reference was back");
        need(oe_rise > l_rise, "out_en before lock");
        // The freeze (lost through two clk_dll flops) is seen at the 2nd clk_dll edge after lost, or after the
        // return when lost rose during the stop; it holds the codes and X of that edge from the next edge on,
        // through the hold, its release edge and the resume edge; lock clears at the first frozen edge.
        const int64_t t0 = std::max(t_lost, t_ret);
        size_t i_hold = 0;
        int edges = 0;
        for (size_t i = i_stop; i < b.log.size(); ++i) {
            if (b.log[i].t <= t0) continue;
            ++edges;
            if (b.log[i].hold) { i_hold = i; break; }
        }
        need(i_hold > 0 && edges == 2, "the freeze not seen at the 2nd clk_dll edge after lost or the return");
        bool held = i_hold > 0, rel = false;
        size_t i_rel = b.log.size();
        if (i_hold > 0) {
            const Cycle& h = b.log[i_hold];
            for (size_t i = i_hold + 1; i < b.log.size(); ++i) {
                const Cycle& y = b.log[i];
                held &= y.coarse == h.coarse && y.fine == h.fine && y.x == h.x;
                if (rel) { i_rel = i; break; }               // the resume edge, frozen by hold_q
                rel = !y.hold;
            }
            need(i_hold + 1 < b.log.size() && l_fall >= t_lost && l_fall <= b.log[i_hold + 1].t,
                 "lock not cleared at the first frozen edge");
        }
        need(held && i_rel < b.log.size(), "codes or X moved while held");
        // the interrupted mode resumes after a wait of d+1 edges
        int mres = -1;
        for (size_t i = i_rel + 1; i < b.log.size(); ++i)
            if (b.log[i].mode != M_WAIT) { mres = b.log[i].mode; break; }
        need(i_hold > 0 && mres == b.log[i_hold].mode, "the interrupted mode did not resume");
        if (l_rise > 0) {
            o.relock_ns = (l_rise - t_ret) / 1000.0; o.relock_cyc = (l_rise - t_ret) / b.tdll();
            o.relock_t0_ns = (l_rise - t0) / 1000.0;
            o.relock_bound_ns = ((RL_BACK_DLL + RL_LOCK_HI) * b.tdll() + RL_BACK_REG * treg) / 1000.0;
            o.lock_after_back_cyc = back >= 0 ? (l_rise - back) / b.tdll() : -1;
            o.relock_ok = o.relock_t0_ns <= o.relock_bound_ns && o.lock_after_back_cyc >= RL_LOCK_LO &&
                          o.lock_after_back_cyc <= RL_LOCK_HI;
        }
        if (oe_rise > 0) o.reen_ns = (oe_rise - t_ret) / 1000.0;
    }
    if (shift_in_relock) need(pre_toggles == 0 && post_toggles == 3, "shift did not wait for the relock");
    need(locked, "no lock before the stop");
    o.ok = ok;
    o.why = why;
    return o;
}

// Cold start: CTRL = RX_EN | COLD | RUN; the log index of the first sequencer cycle, or -1.
long cold_start(Bench& b) {
    b.write(A_CTRL, RX_EN | COLD | RUN);
    const int n = b.wait_for([&] { return b.mode() == M_SEQ; }, 100);
    return n < 0 ? -1 : long(b.log.size()) - 1;
}
// The first band that reads early at fine 0 for the bench's sampler, or -1.
int first_early_band(const Bench& b) {
    for (int k = 0; k < 8; ++k) if (b.early_of(k, 0)) return k;
    return -1;
}

// Lost rising at one phase of a running clk_dll cycle (3.2 GHz). The reference stops for about 35 ns right after
// a heartbeat toggle and returns at a time chosen so that lost, flagged after the return, rises ph ps after a
// rising edge of clk_dll. Two loop states meet the freeze:
//   locked   the loop locked at the carry from band 4 fine 15 to band 5 fine 3, and a shift of 7 (7 steps in 8
//            cycles) written so that it runs when lost rises;
//   slew     the loop slewing up from a start code chosen so that its carry (4,15) -> (5,3) is the update of the
//            edge at which the freeze arrives (hold seen).
// The case index n moves the stop by n mod 6 whole clk_dll cycles and picks one of the shift writes that run at
// lost, so that the freeze meets the dither and the shift at different points from case to case (the phase alone
// does not change which clk_dll edge the freeze lands on in a bench whose flops all switch at the edge). With
// caught set, the clk_dll edge that coincides with lost (ph = 0) is taken to catch it (the synchroniser's first
// flop resolving to 1), which the bench's ordering of simultaneous edges would not do.
struct FreezeRun {
    bool ok = false;
    std::string why;
};
// The code n encoder steps below (c, f) on an upward slew (a carry lands on fine 15-C, so fine 0..14-C of a band
// above 0 are not on the way up).
std::pair<int, int> steps_below(int c, int f, int n) {
    for (int i = 0; i < n; ++i) {
        if (c > 0 && f == 15 - C_UNIT) { --c; f = 15; }
        else if (f > 0) --f;
        else return {-1, -1};
    }
    return {c, f};
}
FreezeRun freeze_run(int n, int ph, bool caught, bool slew) {
    const int64_t TREG = 10000, TREG_PHASE = 3370, TD = 2500;
    const double L = slew ? 200.0 : 0.5 * (Bench::vtrue(4, 15) + Bench::vtrue(5, 3)) + 0.1;
    int64_t t_stop = 0, t_ret = 0, t_lost = -1;
    size_t i_stop = 0, i_w = 0;
    int ph0 = 0, steps0 = 0;
    bool locked = false;
    auto shift_now = [&](Bench& b) {
        ph0 = (b.read(A_STATUS) >> 3) & 7; steps0 = b.steps(); i_w = b.log.size();
        b.write(A_SHIFT, 7);
    };
    // Up to lost, from the start code sc/sf, with the shift written at t_w (none if t_w < 0).
    auto to_lost = [&](Bench& b, int sc, int sf, int64_t t_w) {
        b.lock_point = L;
        locked = b.start_from(sc, sf) >= 0 &&
                 (slew ? b.wait_for([&] { return b.mode() == M_SLEW; }, 20) > 0
                       : b.wait_for([&] { return b.m().lock != 0; }, 200) > 0);
        if (!slew) b.run_cycles(20);
        b.wait_for([&] { return b.log.back().t == b.last_toggle; }, 20);
        t_stop = b.now() + 300;
        // clk_reg rises at TREG_PHASE + k TREG, clk_dll after the return at t_ret + TD/2 + j TD
        const int64_t want = (((TREG_PHASE - TD / 2 - ph) % TD) + TD) % TD;
        t_ret = t_stop + 35000 + (n % 6) * TD;
        t_ret += ((want - t_ret % TD) % TD + TD) % TD;
        if (caught) b.after_rise = [&b, &t_lost]() { if (b.now() == t_lost) b.force_wdq0(1); };
        b.run_until(t_stop);
        i_stop = b.log.size();
        b.stop_dll();
        if (t_w >= 0 && t_w < t_ret) { b.run_until(std::max(t_w, b.now())); shift_now(b); }
        b.run_until(t_ret);
        b.start_dll();
        if (t_w >= t_ret) { b.run_until(t_w); shift_now(b); }
        if (t_lost > 0) b.run_until(t_lost);
    };
    auto first_hold = [&](const Bench& b) {
        for (size_t i = i_stop; i < b.log.size(); ++i) if (b.log[i].t > t_lost && b.log[i].hold) return i;
        return size_t(0);
    };
    // A dry run gives the time of lost (the watchdog sees neither the codes nor the register writes) and, for
    // the slew, the number of encoder steps from the start to the edge before the freeze arrives.
    int sc = 4, sf = 11;
    {
        Bench b;
        if (slew) { sc = 1; sf = 3; }
        to_lost(b, sc, sf, -1);
        b.run_cycles(60);
        t_lost = b.when('w', 1, t_stop);
        if (slew) {
            const size_t h = first_hold(b);
            size_t i0 = 0;
            for (size_t i = 1; i < b.log.size(); ++i) if (b.log[i].mode == M_SLEW && b.log[i - 1].mode != M_SLEW) { i0 = i - 1; break; }
            int k = 0;
            for (size_t i = i0 + 1; h > 0 && i < h; ++i) k += b.log[i].coarse != b.log[i - 1].coarse || b.log[i].fine != b.log[i - 1].fine;
            const auto s0 = steps_below(4, 15, caught ? k - 1 : k);   // caught: the freeze comes an edge earlier
            sc = s0.first; sf = s0.second;
        }
    }
    // The shift's steps come 25 to 40 ns after its write: of the writes 1 to 6 clk_reg cycles before lost, those
    // whose shift runs when lost rises; the case index picks one.
    int64_t t_w = -1;
    if (!slew) {
        std::vector<int64_t> fits;
        for (int k = 1; k <= 6; ++k) {
            Bench b;
            to_lost(b, sc, sf, t_lost - k * TREG);
            if (b.sh_busy() && b.lost()) fits.push_back(t_lost - k * TREG);
        }
        t_w = fits.empty() ? t_lost - 3 * TREG : fits[size_t(n) % fits.size()];
    }
    FreezeRun r;
    bool ok = true;
    std::string why;
    auto need = [&](bool c, const char* m) { if (!c) { ok = false; why += std::string(" ") + m; } };
    if (sc < 0) { r.why = " no start code below the carry for this case"; return r; }
    Bench b;
    to_lost(b, sc, sf, t_w);
    const bool busy_at_lost = b.sh_busy() && b.lost();
    b.wait_for([&] { return !b.lost(); }, 200);
    int w = 1;
    size_t i_fall = 0;
    if (!slew) {
        b.wait_for([&] { return b.m().lock != 0; }, 200);
        w = b.wait_for([&] { return ((b.read(A_STATUS) >> 2) & 1) == 0; }, 100);
        i_fall = b.log.size() - 1;
    }
    b.run_cycles(slew ? 8 : 40);

    need(locked, slew ? "no slew before the stop" : "no lock before the stop");
    const int64_t t_lost_run = b.when('w', 1, t_stop);
    const int ph_meas = int((((t_lost_run - t_ret - TD / 2) % TD) + TD) % TD);
    need(t_lost_run == t_lost && t_lost > t_ret && ph_meas == ph, "lost not at the wanted phase of a running cycle");
    if (!slew) need(busy_at_lost, "the shift was not running when lost rose");
    // the freeze: seen at the 2nd clk_dll edge after lost (the 1st when the coinciding edge caught it)
    const size_t i_hold = first_hold(b);
    int edges = 0;
    for (size_t i = i_stop; i_hold > 0 && i <= i_hold; ++i) edges += b.log[i].t > t_lost;
    need(i_hold > 0 && edges == (caught ? 1 : 2), "the freeze not seen at the 2nd edge after lost (1st if caught)");
    if (slew)
        need(i_hold > 0 && b.log[i_hold - 1].coarse == 4 && b.log[i_hold - 1].fine == 15 && b.log[i_hold].coarse == 5 &&
             b.log[i_hold].fine == 15 - C_UNIT, "the carry is not the update of the edge the freeze arrives at");
    // X and the codes still while frozen (through the release edge and the resume edge)
    bool still = i_hold > 0, rel = false;
    size_t i_rel = b.log.size();
    for (size_t i = i_hold + 1; i_hold > 0 && i < b.log.size(); ++i) {
        const Cycle& y = b.log[i];
        still &= y.coarse == b.log[i_hold].coarse && y.fine == b.log[i_hold].fine && y.x == b.log[i_hold].x;
        if (rel) { i_rel = i; break; }
        rel = !y.hold;
    }
    // every update from the stop to 8 cycles after the resume a legal encoder step; in the fine mode and the
    // slew the code within 1 LSB of X (the dither, the carry's extra step, the slew's X of the previous code)
    bool legal = true;
    double dev = 0;
    for (size_t i = i_stop; i < b.log.size() && i <= i_rel + 8; ++i) {
        legal &= legal_step(b.log[i - 1], b.log[i]);
        if (b.log[i].mode == M_FINE || b.log[i].mode == M_SLEW)
            dev = std::max(dev, std::fabs(C_UNIT * b.log[i].coarse + b.log[i].fine - b.log[i].x / 4.0));
    }
    need(legal, "an update that is not a legal encoder step");
    need(still && i_rel < b.log.size(), "codes or X moved while frozen");
    need(dev <= 1.0 + 1e-9, "the code more than 1 LSB from X");
    // the shift: 7 toggles of step_req in all, the step count and STATUS.phase 7 on, split by the freeze or
    // not; busy falls after the last step (slew: no shift, no toggle)
    int toggles = 0, before = 0, after = 0;
    long last = -1;
    for (size_t i = std::max<size_t>(slew ? i_stop : i_w, 1); i < b.log.size(); ++i)
        if (b.log[i].step_req != b.log[i - 1].step_req) { ++toggles; last = long(i); (i <= i_hold ? before : after)++; }
    const int ph1 = (b.read(A_STATUS) >> 3) & 7;
    if (!slew) {
        need(toggles == 7 && b.steps() == (steps0 + 7) % 8 && ph1 == (ph0 + 7) % 8, "step_req toggles, steps and phase disagree");
        need(w > 0 && last >= 0 && long(i_fall) > last, "busy stuck, or fell before the last step");
    } else {
        need(toggles == 0, "step_req toggled with no shift");
    }
    // the loop: lock cleared at the first frozen edge, back, relock and out_en after lock (locked), the mode
    // resumed
    const int64_t back = b.when('w', 0, t_lost);
    need(back > t_lost, "no back");
    if (!slew) {
        const int64_t l_fall = b.when('l', 0, t_lost), l_rise = b.when('l', 1, t_lost), oe_rise = b.when('o', 1, t_lost);
        need(i_hold > 0 && i_hold + 1 < b.log.size() && l_fall > 0 && l_fall <= b.log[i_hold + 1].t,
             "lock not cleared at the freeze");
        need(l_rise > back && oe_rise > l_rise, "no relock after back, or out_en before lock");
    }
    int mres = -1;
    for (size_t i = i_rel + 1; i < b.log.size(); ++i)
        if (b.log[i].mode != M_WAIT) { mres = b.log[i].mode; break; }
    need(i_hold > 0 && mres == b.log[i_hold].mode, "the interrupted mode did not resume");
    r.ok = ok;
    r.why = fmt("lost %.0f ps after a clk_dll rise, %.1f ns after the return, ", ph_meas, (t_lost_run - t_ret) / 1000.0) +
            fmt("freeze at edge %.0f after lost, codes legal %.0f, code within %.2f LSB of X, ", edges, legal, dev) +
            (slew ? fmt("start (%.0f,%.0f), carry at the freeze's edge, no step", sc, sf)
                  : fmt("steps %.0f before the freeze and %.0f after (want 7 in all), busy cleared %.0f", before, after, w > 0)) +
            why;
    return r;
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
    // Then the end: the code saturates there, and 16 one-sign decisions at the saturated end restart the
    // sequencer (early held at the top, late held at the bottom).
    for (int up = 1; up >= 0; --up) {
        Bench b;
        b.lock_point = up ? 200 : -5;                      // always early (climb) or always late (descend)
        const long s = up ? b.start_from(0, 5) : b.start_from(7, 10);
        const int ec = up ? 7 : 0, ef = up ? 15 : 0;
        const int n = s < 0 ? -1 : b.wait_for([&] { return b.m().coarse == ec && b.m().fine == ef; }, 150);
        bool landed = true;
        for (size_t i = size_t(std::max(s, 0L)) + 1; i < b.log.size(); ++i) {
            if (up && b.log[i].coarse == b.log[i - 1].coarse + 1)
                landed &= b.log[i - 1].fine == 15 && b.log[i].fine == 15 - C_UNIT;
            if (!up && b.log[i].coarse + 1 == b.log[i - 1].coarse)
                landed &= b.log[i - 1].fine == 0 && b.log[i].fine == C_UNIT;
        }
        const double w = s < 0 ? 99 : max_update(b.log, size_t(s));
        report(up ? "carry_slew" : "borrow_slew", s >= 0 && landed && w <= 1.0 && n > 0,
               fmt(up ? "largest update %.2f LSB, carries land on 15-C: %.0f, reached (7,15): %.0f"
                      : "largest update %.2f LSB, borrows land on C: %.0f, reached (0,0): %.0f", w, landed, n > 0));
        const int stay = b.wait_for([&] { return b.mode() == M_SEQ; }, 60);
        bool held = true;
        for (size_t i = b.log.size() - size_t(std::max(stay, 1)); i + 1 < b.log.size(); ++i)
            held &= b.log[i].coarse == ec && b.log[i].fine == ef;
        const bool restart = stay > 0 && b.m().coarse == 0 && b.m().fine == 0;
        report(up ? "saturate_top" : "saturate_bottom", held && restart && stay >= 16 && stay <= 18,
               fmt("held at the end %.0f cycles (want 16-18: 16 one-sign decisions), stayed there %.0f, "
                   "sequencer restarted from (0,0) %.0f", stay, held, restart));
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

    // A shift written while busy is ignored; busy clears after the last step; a later one runs.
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
        const size_t i_fall = b.log.size() - 1;            // the cycle after which busy first read 0
        int t1 = 0;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) t1 += b.log[i].step_req != b.log[i - 1].step_req;
        long last_step = -1;
        for (size_t i = i0 + 1; i < b.log.size(); ++i) if (b.log[i].step_req != b.log[i - 1].step_req) last_step = long(i);
        // Busy falls after the last step, and no later than the pacer's window allows: the last step comes at
        // pacer count 1..7, done toggles at count 7 (<= 7 cycles later), and reaches STATUS through two clk_reg
        // flops and the compare (<= 3 clk_reg cycles); one cycle more for reading once a cycle.
        const double fall_after = last_step < 0 ? -1 : double(b.log[i_fall].t - b.log[size_t(last_step)].t) / 1000.0;
        const double fall_max = (8 * T_DLL + 3 * 10000.0) / 1000.0;
        const bool cleared_after = w > 0 && last_step > long(i0) && long(i_fall) > last_step && fall_after <= fall_max;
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
                   fmt(" (want 2), phase %.0f (want 5), busy fell %.1f ns", ph, fall_after) +
                   fmt(" after the last step (want 0 to %.1f)", fall_max));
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

    // rst_ring: low in reset, released on a clk_dll edge; the watchdog leaves reset in "lost" (gate_clr high);
    // the self-test outputs stay at 0.
    {
        auto ctx = std::make_unique<VerilatedContext>();
        Vhesper_logic m(ctx.get());
        m.rst_n = 1; m.clk_dll = 0; m.clk_reg = 0; m.eval();
        m.rst_n = 0; m.eval();                             // an asserting edge of rst_n
        bool low = m.rst_ring == 0;
        m.rst_n = 1; m.eval();
        low &= m.rst_ring == 0;                            // not released without a clk_dll edge
        int edges = 0;
        while (m.rst_ring == 0 && edges < 10) { m.clk_dll = 1; m.eval(); ++edges; m.clk_dll = 0; m.eval(); }
        for (int i = 0; i < 4; ++i) { m.clk_reg = 1; m.eval(); m.clk_reg = 0; m.eval(); }
        const bool safe = m.gate_clr == 1 && m.out_en == 0 && m.st_en == 0 && m.st_swap == 0 && m.st_clk == 0 &&
                          m.ladder == 0;
        report("rst_ring_release", low && edges == 2 && safe,
               fmt("low in reset %.0f, released at clk_dll edge %.0f (want 2), lost from reset and safe outputs %.0f", low, edges, safe));
        m.final();
    }


    // The watchdog leaves reset in "lost": its first "back" from the release of rst_n (clk_dll running).
    for (double ghz : GHZ) {
        Bench b(10000, 3370, tdll_of(ghz));
        const double ns = b.back_after_reset / 1000.0;
        report("back_after_reset_" + ghz_tag(ghz), b.back_after_reset > 0 && ns <= 100.0,
               fmt("back %.1f ns after rst_n rises (limit 100)", ns));
    }

    // ---- Watchdog. The heartbeat at 2.8, 3.2 and 3.6 GHz, clk_reg at the exact ratio and at +-100 ppm,
    // 20 us each: no false loss.
    for (double ghz : GHZ)
        for (int ppm : {0, 100, -100}) {
            const int64_t treg = 10000 - ppm / 100;        // +100 ppm: a 1 ps shorter period
            Bench b(treg, 3370, tdll_of(ghz));
            const bool locked = lock_up(b);
            const int64_t t0 = b.now();
            b.run_until(t0 + 20000000);
            const bool clean = b.when('w', 1, 0) < 0 && b.when('g', 1, 0) < 0 && b.when('l', 0, t0) < 0 &&
                               b.when('o', 0, t0) < 0;
            report("heartbeat_" + ghz_tag(ghz) + (ppm == 0 ? "_exact" : ppm > 0 ? "_plus100ppm" : "_minus100ppm"),
                   locked && clean,
                   fmt("locked %.0f, 20 us with no loss, no gate_clr, lock and out_en held: %.0f", locked, clean));
        }

    // Stops at 8 phases of the heartbeat (k cycles after a toggle, clk_reg's phase moved by k x 1.25 ns),
    // at each frequency. A long (150 ns) stop gives the detection latency after the last toggle (<= 70 ns); a
    // 60 ns stop is either ridden through or a whole loss.
    for (double ghz : GHZ) {
        double lo = 1e9, hi = -1;
        bool all = true, all_det = true;
        std::string bad;
        for (int k = 0; k < 8; ++k) {
            const Outage o = outage(ghz, 150000, k, 300, false, 3370 + 1250 * k);
            all &= o.ran && o.ok && o.detected;
            all_det &= o.ran && o.detected;
            if (o.detected) { lo = std::min(lo, o.latency_ns); hi = std::max(hi, o.latency_ns); }
            if (!(o.ran && o.ok && o.detected)) bad += fmt(" phase %.0f:", k) + o.why;
        }
        if (all_det) g_wd_latency_ns = std::max(g_wd_latency_ns, hi);
        else g_wd_latency_ns = 1e9;                    // a stop not detected: no figure can stand
        report("detect_" + ghz_tag(ghz), all && hi <= 70.0,
               fmt("150 ns stops at 8 heartbeat phases: lost %.1f to %.1f ns after the last toggle (limit 70)", lo, hi) +
                   bad);
        int det = 0, ridden = 0;
        lo = 1e9; hi = -1; all = true; bad.clear();
        for (int k = 0; k < 8; ++k) {
            const Outage o = outage(ghz, 60000, k, 300, false, 3370 + 1250 * k);
            all &= o.ran && o.ok;
            (o.detected ? det : ridden)++;
            if (o.detected) { lo = std::min(lo, o.latency_ns); hi = std::max(hi, o.latency_ns); }
            if (!(o.ran && o.ok)) bad += fmt(" phase %.0f:", k) + o.why;
        }
        report("stop60_" + ghz_tag(ghz), all,
               fmt("60 ns stops at 8 heartbeat phases: %.0f ridden through, %.0f detected", ridden, det) +
                   (det ? fmt(" %.1f to %.1f ns after the last toggle", lo, hi) : std::string()) + bad);
    }

    // Outages of 20 to 120 ns, returning at 8 phases (stop 0..7 cycles plus 0.7 ns steps after a toggle), at
    // 3.2 GHz: short ones ridden through, long ones a whole loss (out_en first, gate_clr 2 clk_reg cycles
    // later, lock low until requalified, out_en after lock, codes and X held, the interrupted mode resumed);
    // relock timed from the return.
    {
        double rl_lo = 1e9, rl_hi = -1, re_hi = -1, t0_hi = -1, bound = -1, ab_lo = 1e9, ab_hi = -1;
        int n_relock = 0, n_rl_bad = 0;
        for (int ns = 20; ns <= 120; ns += 10) {
            int det = 0, ridden = 0;
            bool all = true;
            std::string bad;
            for (int k = 0; k < 8; ++k) {
                const Outage o = outage(3.2, int64_t(ns) * 1000, k, 700 * k, false, 3370 + 1250 * k);
                all &= o.ran && o.ok;
                (o.detected ? det : ridden)++;
                if (o.detected) {
                    ++n_relock;
                    n_rl_bad += !o.relock_ok;
                }
                if (o.detected && o.relock_ns > 0) {
                    rl_lo = std::min(rl_lo, o.relock_ns); rl_hi = std::max(rl_hi, o.relock_ns);
                    re_hi = std::max(re_hi, o.reen_ns);
                    t0_hi = std::max(t0_hi, o.relock_t0_ns); bound = o.relock_bound_ns;
                    ab_lo = std::min(ab_lo, o.lock_after_back_cyc); ab_hi = std::max(ab_hi, o.lock_after_back_cyc);
                }
                if (!(o.ran && o.ok)) bad += fmt(" phase %.0f:", k) + o.why;
            }
            // A stop s long is ridden through when the heartbeat's next change, P + s after its last toggle (P =
            // 20 ns at 3.2 GHz), reaches the compare (2-3 clk_reg cycles) by the 6th clk_reg cycle after the last
            // one: always for s <= 20 ns here. Lost is flagged <= 70 ns after the last toggle: a stop of 70 ns or
            // more is always a loss.
            const bool must_ride = ns <= 20, must_detect = ns >= 70;
            report("outage_" + std::to_string(ns) + "ns",
                   all && (!must_ride || det == 0) && (!must_detect || ridden == 0),
                   fmt("%.0f of 8 ridden through, %.0f detected", ridden, det) +
                       (must_ride ? " (want all ridden)" : must_detect ? " (want all detected)" : "") + bad);
        }
        // Every detected outage relocks within the bound of the logic's counts (above RL_BACK_DLL), and lock
        // rises 32 to 33 clk_dll cycles after back: release, resume, start wait and one whole lock window.
        report("relock_time", n_relock > 0 && n_rl_bad == 0 && t0_hi > 0 && t0_hi <= bound,
               fmt("%.0f relocks, %.0f over the bound;", n_relock, n_rl_bad) +
                   fmt(" relock %.1f ns at most after the later of the return and lost (bound %.1f ns: 24 clk_dll"
                       " cycles for 3 heartbeat changes, 3 clk_reg cycles, 33 clk_dll cycles to lock);", t0_hi, bound) +
                   fmt(" lock %.1f to %.1f clk_dll cycles after back (want 32 to 33);", ab_lo, ab_hi) +
                   fmt(" from the return %.1f to %.1f ns, out_en by %.1f ns", rl_lo, rl_hi, re_hi));
    }

    // A stop during the slew: the codes and X hold, the slew resumes from the held code after the return, and
    // the loop locks.
    {
        Bench b;
        b.lock_point = L_WD;
        b.start_from(4, 2);
        b.wait_for([&] { return b.mode() == M_SLEW; }, 20);
        b.run_cycles(6);
        const int64_t t_stop = b.now();
        const Cycle at_stop = b.log.back();
        b.stop_dll();
        b.run_until(t_stop + 150000);
        b.start_dll();
        const size_t i_ret = b.log.size();
        const int n = b.wait_for([&] { return b.m().lock != 0; }, 300);
        // The hold is seen at the 2nd edge after the return. The 1st and 2nd edges are slew steps on decisions
        // sampled before the stop (up: the threshold is above), one encoder step each; from the 3rd edge the
        // codes of the 2nd hold through the hold and its release edge.
        bool held = b.log.size() > i_ret + 2 && !b.log[i_ret].hold && b.log[i_ret + 1].hold;
        const bool steps = held && legal_step(at_stop, b.log[i_ret]) && legal_step(b.log[i_ret], b.log[i_ret + 1]) &&
                           b.log[i_ret].vtrue >= at_stop.vtrue && b.log[i_ret + 1].vtrue >= b.log[i_ret].vtrue;
        size_t i_rel = b.log.size();
        for (size_t i = i_ret + 2; held && i < b.log.size(); ++i) {
            held &= b.log[i].coarse == b.log[i_ret + 1].coarse && b.log[i].fine == b.log[i_ret + 1].fine &&
                    b.log[i].x == b.log[i_ret + 1].x;
            if (!b.log[i].hold) { i_rel = i; break; }
        }
        int mres = -1;
        for (size_t i = i_rel + 1; i < b.log.size(); ++i)
            if (b.log[i].mode != M_WAIT) { mres = b.log[i].mode; break; }
        const bool lost = b.when('w', 1, t_stop) >= 0;
        report("stop_in_slew", lost && held && steps && mres == M_SLEW && n > 0,
               fmt("lost %.0f, held from the 2nd edge after the return %.0f, two legal slew steps before it %.0f",
                   lost, held, steps) + fmt(", slew resumed %.0f", mres == M_SLEW) +
                   fmt(", lock %.0f cycles after the return", n));
    }

    // Lost at 16 phases of a running clk_dll cycle (and once with the coinciding edge catching it), locked with a
    // shift running and slewing through a carry: the freeze and the lock clear pass the two-flop synchroniser, so
    // the codes stay legal, X agrees with them and the shift's bookkeeping is whole.
    for (int slew = 0; slew <= 1; ++slew)
        for (int p = 0; p <= 16; ++p) {
            const bool caught = p == 16;
            const int ph = caught ? 0 : int(std::lround(p * T_DLL / 16));
            const FreezeRun r = freeze_run(p, ph, caught, slew != 0);
            char nm[48];
            std::snprintf(nm, sizeof nm, caught ? "freeze_%s_phase00_caught" : "freeze_%s_phase%02d",
                          slew ? "slew" : "locked", p);
            report(nm, r.ok, r.why);
        }

    // A shift written during a relock waits for the lock.
    {
        const Outage o = outage(3.2, 150000, 3, 0, true);
        report("shift_during_relock", o.ran && o.ok && o.detected,
               "a shift of 3 written after back, before lock: steps only after the new lock" + o.why);
    }

    // ---- Sequencer. Cold start at lock points across the range: the first early band k = 0..7 (codes at or
    // below half_point read late, as a line under T/2 does), handover at band k+1 fine 0 (band 7 fine 12 when
    // k = 7), lock at the real threshold, out_en after lock.
    for (int k = 0; k < 8; ++k) {
        Bench b;
        b.half_point = k == 0 ? -1.0 : 0.5 * (Bench::vtrue(k - 1, 0) + Bench::vtrue(k, 0));
        const double hand = k == 7 ? Bench::vtrue(7, C_UNIT) : Bench::vtrue(k + 1, 0);
        b.lock_point = std::min(hand + 9.37, 98.6);
        const long s = cold_start(b);
        const int n = s < 0 ? -1 : b.wait_for([&] { return b.m().lock != 0; }, 400);
        const long lock_at = long(b.log.size()) - 1;
        int hc = -1, hf = -1;
        bool oe_before = false;
        for (long i = std::max(s, 1L); i <= lock_at && i < long(b.log.size()); ++i) {
            if (hc < 0 && b.log[i - 1].mode == M_SEQ && b.log[i].mode != M_SEQ) { hc = b.log[i].coarse; hf = b.log[i].fine; }
            oe_before |= b.log[i].out_en != 0 && i < lock_at;
        }
        b.run_cycles(40);
        double sum = 0;
        for (long i = lock_at + 8; i < lock_at + 32 && i < long(b.log.size()); ++i) sum += b.log[i].vtrue;
        const double err = sum / 24 - b.lock_point;
        const bool hand_ok = first_early_band(b) == k && hc == (k == 7 ? 7 : k + 1) && hf == (k == 7 ? C_UNIT : 0);
        // one band each 8 cycles: every band change of the sweep 8 cycles after the one before
        bool every8 = true;
        long last = s;
        for (long i = std::max(s, 1L); i < lock_at; ++i) {
            if (b.log[i].mode != M_SEQ) break;
            if (b.log[i].band != b.log[i - 1].band) { every8 &= i - last == 8; last = i; }
        }
        const bool ok = n > 0 && hand_ok && every8 && std::fabs(err) <= 0.5 && !oe_before && b.m().out_en;
        report("cold_band" + std::to_string(k), ok,
               fmt("first early band %.0f, handover at (%.0f,", k, hc) + fmt("%.0f), a band each 8 cycles %.0f", hf, every8) +
                   fmt(", lock %.0f cycles after the start", n < 0 ? -1 : double(lock_at - s)) + fmt(", mean %.2f LSB from the threshold, out_en after lock %.0f", err,
                   !oe_before && b.m().out_en));
    }

    // The threshold T between band k and the handover band (band k+1 fine 0; band 7 fine C when k = 7), at every
    // band: band k is the first early band and the handover code lies above T, so it reads late (D in (T, 3T/2))
    // and the filter slews down to T, never under T/2. T is put 0.4 LSB under the handover code ("hi") and 0.4
    // LSB over band k fine 0 ("lo", a slew of most of a band). The same at ss and 3.6 GHz, where the line gives
    // D(1,0) = 279.5 ps against T = 277.8 ps: 1.7 ps, 0.43 LSB of 3.96 ps (the model's ss fit), above T.
    struct Thr { std::string name; int k; double L; double ghz; };
    std::vector<Thr> thr;
    for (int k = 0; k < 8; ++k) {
        const double hand = k == 7 ? Bench::vtrue(7, C_UNIT) : Bench::vtrue(k + 1, 0);
        thr.push_back({"cold_thr_band" + std::to_string(k) + "_hi", k, hand - 0.4, 3.2});
        thr.push_back({"cold_thr_band" + std::to_string(k) + "_lo", k, Bench::vtrue(k, 0) + 0.4, 3.2});
    }
    thr.push_back({"cold_above_T_ss3.6GHz", 0, Bench::vtrue(1, 0) - 1.7 / 3.961, 3.6});
    for (const Thr& c : thr) {
        Bench b(10000, 3370, tdll_of(c.ghz));
        const int k = c.k;
        b.half_point = k == 0 ? -1.0 : 0.5 * (Bench::vtrue(k - 1, 0) + Bench::vtrue(k, 0));
        b.lock_point = c.L;
        const int wc = k == 7 ? 7 : k + 1, wf = k == 7 ? C_UNIT : 0;
        const long s = cold_start(b);
        const int n = s < 0 ? -1 : b.wait_for([&] { return b.m().lock != 0; }, 400);
        const long lock_at = long(b.log.size()) - 1;
        long ih = -1;
        for (long i = std::max(s, 1L); i <= lock_at; ++i)
            if (b.log[i - 1].mode == M_SEQ && b.log[i].mode != M_SEQ) { ih = i; break; }
        // after the handover: no restart, every code above T/2, out_en only after lock
        bool no_restart = ih > 0, above_half = ih > 0, oe_before = false;
        for (long i = std::max(ih, 1L); ih > 0 && i <= lock_at; ++i) {
            no_restart &= b.log[i].mode != M_SEQ;
            above_half &= b.log[i].vtrue > b.half_point;
            oe_before |= b.log[i].out_en != 0 && i < lock_at;
        }
        const bool hand_ok = ih > 0 && b.log[ih].coarse == wc && b.log[ih].fine == wf && first_early_band(b) == k &&
                             !b.early_of(wc, wf);
        b.run_cycles(40);
        double sum = 0;
        for (long i = lock_at + 8; i < lock_at + 32 && i < long(b.log.size()); ++i) sum += b.log[i].vtrue;
        const double err = sum / 24 - b.lock_point;
        // A threshold on a code's own delay (band_lo at k = 3: T = D(2,13)) puts the dither's mean exactly LSB/2
        // under T; the sum of 24 delays (band errors plus whole LSBs) carries rounding of about 1e-14 LSB.
        const bool ok = n > 0 && hand_ok && no_restart && above_half && !oe_before && std::fabs(err) <= 0.5 + 1e-9 &&
                        b.m().out_en;
        report(c.name, ok,
               fmt("T %.2f LSB, first early band %.0f, handover at (%.0f,", c.L, first_early_band(b),
                   ih > 0 ? b.log[ih].coarse : -1) +
                   fmt("%.0f) reading late %.0f, no restart %.0f,", ih > 0 ? b.log[ih].fine : -1,
                       ih > 0 && !b.early_of(wc, wf), no_restart) +
                   fmt(" above T/2 %.0f, lock %.0f cycles after the start, mean %.3f LSB from T", above_half,
                       n < 0 ? -1 : double(lock_at - s), err) +
                   fmt(", out_en after lock %.0f", !oe_before && b.m().out_en));
    }

    // A sampler stuck early: every band reads early, the handover at band 1 climbs to (7,15), and 16 early
    // decisions there restart the sequencer, again and again. STATUS.sat_fail flags it (range_fail does not:
    // band 0 read early), lock and out_en never rise, and a start with a working sampler clears the flag.
    {
        Bench b;
        b.lock_point = 40.3;
        b.verdict_hook = [](int, int, bool) { return true; };
        const long s = cold_start(b);
        b.run_cycles(400);
        int restarts = 0;
        bool never = true;
        for (size_t i = size_t(std::max(s, 1L)) + 1; i < b.log.size(); ++i) {
            restarts += b.log[i - 1].mode != M_SEQ && b.log[i].mode == M_SEQ;
            never &= b.log[i].lock == 0 && b.log[i].out_en == 0;
        }
        const int st = b.read(A_STATUS);
        const bool sf = (st >> 14) & 1, rf = (st >> 7) & 1;
        b.write(A_CTRL, RX_EN);
        b.run_cycles(10);
        b.verdict_hook = nullptr;
        cold_start(b);
        b.run_cycles(20);
        const bool cleared = !((b.read(A_STATUS) >> 14) & 1);
        const int n = b.wait_for([&] { return b.m().lock != 0; }, 400);
        report("seq_stuck_early", s >= 0 && sf && !rf && restarts >= 2 && never && cleared && n > 0,
               fmt("sat_fail %.0f, range_fail %.0f (want 0), sequencer restarts in 400 cycles %.0f", sf, rf, restarts) +
                   fmt(", no lock or out_en %.0f, cleared by the next start %.0f, which locks %.0f", never, cleared,
                       n > 0));
    }

    // The 3-of-4 vote: band 3 reads early on 3 of every 4 verdicts (then it is the first early band: handover at
    // band 4), or on 2 of every 4 (then band 4 is: handover at band 5). Bands below 3 read late, above it early.
    for (int ones = 3; ones >= 2; --ones) {
        Bench b;
        b.half_point = 0.5 * (Bench::vtrue(2, 0) + Bench::vtrue(3, 0));
        b.lock_point = 80.4;
        auto count = std::make_shared<int>(0);
        b.verdict_hook = [count, ones](int c, int f, bool v) {
            if (c != 3 || f != 0) return v;
            return (*count)++ % 4 < ones;
        };
        const long s = cold_start(b);
        const int h = s < 0 ? -1 : b.wait_for([&] { return b.mode() != M_SEQ; }, 200);
        const int hc = b.m().coarse, hf = b.m().fine;
        const int want = ones == 3 ? 4 : 5;
        const int n = b.wait_for([&] { return b.m().lock != 0; }, 300);
        report("seq_vote_" + std::to_string(ones) + "of4", h > 0 && hc == want && hf == 0 && n > 0,
               fmt("band 3 early on %.0f of 4 verdicts: handover at (%.0f,", ones, hc) +
                   fmt("%.0f) (want band %.0f fine 0), lock %.0f", hf, want, n > 0));
    }

    // A loss at each sequencer band: the sequencer starts again from band 0 and then locks.
    for (int k = 0; k < 8; ++k) {
        Bench b;
        b.half_point = 0.5 * (Bench::vtrue(6, 0) + Bench::vtrue(7, 0));   // every band is visited
        b.lock_point = 98.6;
        const long s = cold_start(b);
        const int w = s < 0 ? -1 : b.wait_for([&] { return b.mode() == M_SEQ && b.band() == k; }, 200);
        b.run_cycles(3);
        const int64_t t_stop = b.now();
        b.stop_dll();
        b.run_until(t_stop + 150000);
        b.start_dll();
        const size_t i_ret = b.log.size();
        const int n = b.wait_for([&] { return b.m().lock != 0; }, 800);
        // the hold is seen at the 2nd edge after the return; the edge after its release resumes: its cycle shows
        // the sequencer at band 0, (0,0)
        bool restarted = false;
        const bool froze = b.log.size() > i_ret + 1 && !b.log[i_ret].hold && b.log[i_ret + 1].hold;
        for (size_t i = i_ret + 1; froze && i + 1 < b.log.size(); ++i)
            if (!b.log[i].hold) {
                const Cycle& y = b.log[i + 1];
                restarted = y.mode == M_SEQ && y.band == 0 && y.coarse == 0 && y.fine == 0;
                break;
            }
        const bool lost = b.when('w', 1, t_stop) >= 0;
        report("seq_loss_band" + std::to_string(k), w > 0 && lost && froze && restarted && n > 0,
               fmt("stopped in band %.0f: lost %.0f, held from the 2nd edge after the return %.0f", k, lost, froze) +
                   fmt(", restarted from band 0 %.0f", restarted) +
                   fmt(", locked %.0f cycles after the return", n));
    }

    // Late forced after the handover: the filter runs down to (0,0), and 16 late decisions there restart the
    // sequencer; with the threshold restored it locks.
    {
        Bench b;
        b.half_point = 0.5 * (Bench::vtrue(2, 0) + Bench::vtrue(3, 0));
        b.lock_point = 70.2;
        cold_start(b);
        const int h = b.wait_for([&] { return b.mode() != M_SEQ; }, 200);
        const double keep = b.lock_point;
        b.lock_point = -5;                                   // late from now on
        b.rejudge();
        const int bottom = b.wait_for([&] { return b.m().coarse == 0 && b.m().fine == 0; }, 200);
        const int r = b.wait_for([&] { return b.mode() == M_SEQ; }, 60);
        bool no_lock = true;
        for (const auto& c : b.log) no_lock &= c.lock == 0 && c.out_en == 0;
        b.lock_point = keep;
        b.rejudge();
        const int n = b.wait_for([&] { return b.m().lock != 0; }, 400);
        report("late_after_handover", h > 0 && bottom > 0 && r >= 16 && r <= 18 && no_lock && n > 0,
               fmt("reached (0,0) %.0f cycles after the handover, sequencer restarted %.0f cycles later (want 16-18)",
                   bottom, r) + fmt(", no lock meanwhile %.0f, lock after the restart %.0f", no_lock, n > 0));
    }

    // A reference outside the line's range: no band reads early. range_fail, the sequencer sweeps again, no
    // lock, out_en never rises; the next start clears range_fail.
    {
        Bench b;
        b.half_point = 150;                                  // T/2 above the longest code
        b.lock_point = 160;
        cold_start(b);
        b.run_cycles(8 * 8 * 4);
        int wraps = 0;
        bool never = true;
        for (size_t i = 1; i < b.log.size(); ++i) {
            wraps += b.log[i - 1].band == 7 && b.log[i].band == 0;
            never &= b.log[i].lock == 0 && b.log[i].out_en == 0;
        }
        const bool rf = (b.read(A_STATUS) >> 7) & 1, seq = (b.read(A_STATUS) >> 12) & 1;
        b.write(A_CTRL, RX_EN);
        b.run_cycles(10);
        b.half_point = -1; b.lock_point = 40.3;
        cold_start(b);
        b.run_cycles(20);                                    // the status crossing: 2 clk_reg cycles
        const bool cleared = !((b.read(A_STATUS) >> 7) & 1);
        const int n = b.wait_for([&] { return b.m().lock != 0; }, 400);
        report("range_fail", rf && seq && wraps >= 3 && never && cleared && n > 0,
               fmt("range_fail %.0f, sequencer running %.0f, sweeps restarted %.0f times", rf, seq, wraps) +
                   fmt(", no lock or out_en %.0f, cleared by the next start %.0f, which locks %.0f", never, cleared, n > 0));
    }

    if (g_wd_latency_ns > 0 && g_wd_latency_ns < 1e9) std::printf("wd_latency_ns = %.1f\n", g_wd_latency_ns);
    std::printf("listed_misses = %d\nfailures = %d\ncases = %d\n", g_listed, g_failures, g_cases);
    return 0;
}
