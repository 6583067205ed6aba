// Unit bench of rtl/hesper_freq.sv (Verilator): the frequency counter against exact clocks.
//
// Each window is a fresh instance with both clocks at a random start phase (fixed seed). The exact count of a
// window is 256 clk_reg periods over the clk_dll period (clk_dll = ref/8); the counter must read it within one
// count (quantisation). Cases: 2.8 GHz with clk_reg +100 ppm and 3.6 GHz with -100 ppm, 50 windows each, pass
// in every window; 3.2 GHz exact, 1024 in every window; 2.7 and 3.7 GHz at +-100 ppm fail; the band's edges
// 892/1156 pass and 891/1157 fail; clk_dll stopped from reset and stopped while running reads 0 (fail), and
// reads again after it resumes. Prints one line a case, then `failures = N` and `cases = N`.
#include "Vhesper_freq.h"
#include "Vhesper_freq___024root.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

namespace {

constexpr double T_REG = 10000.0;   // clk_reg period at its nominal 100 MHz, ps
constexpr int WIN = 256;            // window, clk_reg cycles

std::mt19937_64 rng(20261222);
double uniform(double a, double b) { return std::uniform_real_distribution<double>(a, b)(rng); }

// One instance with two free-running clocks. Times in ps as doubles; edge k of a clock is at phase + k*T/2,
// computed from k so that no error accumulates over a window.
class Counter {
public:
    Counter(double f_ref_mhz, double ppm, double dll_phase, double reg_phase)
        : t_dll_(8.0e6 / f_ref_mhz), t_reg_(T_REG / (1.0 + ppm * 1e-6)), ph_dll_(dll_phase), ph_reg_(reg_phase) {
        ctx_ = std::make_unique<VerilatedContext>();
        m_ = std::make_unique<Vhesper_freq>(ctx_.get());
        m_->clk_dll = 0; m_->clk_reg = 0; m_->rstd_n = 0; m_->rstr_n = 0;
        m_->eval();
    }
    ~Counter() { m_->final(); }

    bool dll_running = true;
    double exact() const { return WIN * t_reg_ / t_dll_; }   // clk_dll edges in one window
    Vhesper_freq& m() { return *m_; }
    int wcnt() const { return m_->rootp->hesper_freq__DOT__wcnt; }

    // Release each reset just after an edge of its own clock (the logic's synchronous release).
    void release() {
        int guard = 0;
        while ((!m_->rstd_n || !m_->rstr_n) && guard++ < 100) step();
    }
    // Advance to the next clock edge (the earlier of the two clocks).
    void step() {
        double td = ph_dll_ + k_dll_ * t_dll_ / 2, tr = ph_reg_ + k_reg_ * t_reg_ / 2;
        if (dll_running && td < tr) {
            now_ = td; ++k_dll_;
            m_->clk_dll = !m_->clk_dll; m_->eval();
            if (m_->clk_dll && !m_->rstd_n && now_ > 20000) { m_->rstd_n = 1; m_->eval(); }
        } else {
            now_ = tr; ++k_reg_;
            m_->clk_reg = !m_->clk_reg; m_->eval();
            if (m_->clk_reg) {
                if (!m_->rstr_n && now_ > 20000) { m_->rstr_n = 1; m_->eval(); }
                else if (m_->rstr_n && wcnt() == 0) ++windows_;   // a window just ended: count and pass updated
            }
        }
    }
    // Run until n more windows have ended.
    void run_windows(int n) {
        long target = windows_ + n;
        while (windows_ < target) step();
    }
    void stop_dll() {
        dll_running = false;
    }
    void start_dll() {   // resume with a whole low phase first, from now on
        dll_running = true;
        if (m_->clk_dll) { m_->clk_dll = 0; m_->eval(); }
        ph_dll_ = now_ + t_dll_ / 2; k_dll_ = 0;
    }
    int count() const { return m_->count; }
    int pass() const { return m_->pass; }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vhesper_freq> m_;
    double t_dll_, t_reg_, ph_dll_, ph_reg_;
    long k_dll_ = 1, k_reg_ = 1;
    double now_ = 0;
    long windows_ = 0;
};

int failures = 0, cases = 0;
void report(const std::string& name, bool ok, const std::string& figs) {
    ++cases;
    if (!ok) ++failures;
    std::printf("%s %s %s\n", ok ? "pass" : "FAIL", name.c_str(), figs.c_str());
}

// n windows, each from a fresh instance at random phases: the second whole window after reset is read.
// want_pass: the expected pass flag; exact_count: the count must equal round(exact) in every window.
void windows_case(const std::string& name, double f_ref_mhz, double ppm, int n, bool want_pass, bool exact_count) {
    int bad = 0, cmin = 1 << 30, cmax = -1;
    double ex = 0;
    for (int i = 0; i < n; ++i) {
        double t_dll = 8.0e6 / f_ref_mhz;
        Counter c(f_ref_mhz, ppm, uniform(0, t_dll), uniform(0, T_REG));
        ex = c.exact();
        c.release();
        c.run_windows(2);
        int cnt = c.count();
        cmin = std::min(cmin, cnt); cmax = std::max(cmax, cnt);
        bool ok = (c.pass() == (want_pass ? 1 : 0)) && std::fabs(cnt - ex) < 1.0;
        if (exact_count) ok = ok && cnt == static_cast<int>(std::lround(ex));
        if (!ok) ++bad;
    }
    char buf[200];
    std::snprintf(buf, sizeof buf, "windows=%d exact=%.2f count=%d..%d expect_pass=%d bad_windows=%d", n, ex, cmin,
                  cmax, want_pass ? 1 : 0, bad);
    report(name, bad == 0, buf);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    // The ends of the reference range with clk_reg 100 ppm against them.
    windows_case("freq_2800_p100", 2800.0, +100.0, 50, true, false);
    windows_case("freq_3600_m100", 3600.0, -100.0, 50, true, false);
    windows_case("freq_2800_exact", 2800.0, 0.0, 10, true, true);
    windows_case("freq_3600_exact", 3600.0, 0.0, 10, true, true);
    windows_case("freq_3200_exact", 3200.0, 0.0, 10, true, true);
    // Outside the range.
    windows_case("freq_2700_p100", 2700.0, +100.0, 10, false, false);
    windows_case("freq_2700_m100", 2700.0, -100.0, 10, false, false);
    windows_case("freq_3700_p100", 3700.0, +100.0, 10, false, false);
    windows_case("freq_3700_m100", 3700.0, -100.0, 10, false, false);
    // The band's edges: a reference of N * 3.125 MHz gives exactly N counts a window.
    windows_case("freq_edge_892", 892 * 3.125, 0.0, 10, true, true);
    windows_case("freq_edge_891", 891 * 3.125, 0.0, 10, false, true);
    windows_case("freq_edge_1156", 1156 * 3.125, 0.0, 10, true, true);
    windows_case("freq_edge_1157", 1157 * 3.125, 0.0, 10, false, true);

    // clk_dll stopped from reset: its counter stays in reset and every window reads 0.
    {
        Counter c(3200.0, 0.0, 1234.0, 567.0);
        c.stop_dll();
        c.release();   // only clk_reg's reset is released
        bool ok = true;
        int maxc = 0;
        for (int w = 0; w < 3; ++w) {
            c.run_windows(1);
            maxc = std::max(maxc, c.count());
            ok = ok && c.count() == 0 && c.pass() == 0;
        }
        char buf[120];
        std::snprintf(buf, sizeof buf, "windows=3 max_count=%d", maxc);
        report("freq_stopped_from_reset", ok, buf);
    }
    // clk_dll stopped while running (random phase, 5 times): the first whole window after the stop reads 0 and
    // fails; after clk_dll resumes, the first whole window reads 1024 and passes again.
    {
        int bad = 0;
        std::string figs;
        for (int i = 0; i < 5; ++i) {
            Counter c(3200.0, 0.0, uniform(0, 2500.0), uniform(0, T_REG));
            c.release();
            c.run_windows(2);
            bool ok = c.count() == 1024 && c.pass() == 1;
            int guard = 0, stop_after = static_cast<int>(uniform(0, 2.0 * WIN * 2));
            while (guard++ < stop_after) c.step();   // stop at a random point of the window
            c.stop_dll();
            c.run_windows(2);                        // the window the stop fell in, then a whole one
            int stopped = c.count(), stopped_pass = c.pass();
            ok = ok && stopped == 0 && stopped_pass == 0;
            c.start_dll();
            c.run_windows(2);
            int resumed = c.count(), resumed_pass = c.pass();
            ok = ok && resumed == 1024 && resumed_pass == 1;
            if (!ok) ++bad;
            if (i == 0) {
                char buf[160];
                std::snprintf(buf, sizeof buf, "first: stopped=%d pass=%d resumed=%d pass=%d", stopped, stopped_pass,
                              resumed, resumed_pass);
                figs = buf;
            }
        }
        report("freq_stop_and_resume", bad == 0, figs + " bad=" + std::to_string(bad) + "/5");
    }

    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return 0;
}
