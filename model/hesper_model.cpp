// HESPER model: runs the event-driven DLL (sim.hpp) on one corner's fit.
//   hesper_model bench FIT                 relock, cold start, stop-phase and return-time sweeps; figures
//   hesper_model step FIT COARSE FINE      the loop deck's start from a preset code: line-end error a cycle
//   hesper_model demo FIT DATAFILE         cold start, lock, two-step shift, loss and return (for the plot)
// Figures go to stdout as "name = value"; the exit is non-zero when a run failed or an expected event is missing.
#include "sim.hpp"

#include <cstdio>
#include <cstdlib>
#include <string>

using namespace hesper;

namespace {

constexpr double NS = 1000.0;
constexpr int W_FIRST = 2;          // first clk_reg edge a write uses (edges at 2 + 10k ns; rst_n released at 1 ns)

struct Fail : std::runtime_error { using std::runtime_error::runtime_error; };
void need(bool ok, const std::string& what) { if (!ok) throw Fail(what); }

double reg_edge_time(int k) { return 2 * NS + k * 10 * NS; }
double first_after(const std::vector<double>& v, double t) {
    for (double x : v) if (x > t) return x;
    return -1;
}
// The code whose rising line delay is nearest a target.
std::pair<int, int> code_near(const Line& l, double target) {
    std::pair<int, int> best{0, 0};
    double bd = 1e300;
    for (int c = 0; c < 8; ++c)
        for (int f = 0; f < 16; ++f) {
            const double d = std::fabs(l.delay(true, c, f) - target);
            if (d < bd) { bd = d; best = {c, f}; }
        }
    return best;
}
void preset_start(Sim& s, std::pair<int, int> code) {
    s.writes[W_FIRST] = {A_PRE, (code.first << 4) | code.second};
    s.writes[W_FIRST + 1] = {A_CTRL, RX_EN | LOAD | RUN};
}
// Shortest whole pulse and shortest rise-to-rise period among the output pulses rising after t0.
struct PulseStats { double min_pulse = 1e300, min_period = 1e300; int n = 0; };
PulseStats pulse_stats(const std::vector<Pulse>& p, double t0) {
    PulseStats s;
    for (size_t i = 0; i < p.size(); ++i) {
        if (p[i].rise < t0 || p[i].fall < 0) continue;
        s.min_pulse = std::min(s.min_pulse, p[i].fall - p[i].rise);
        if (i > 0 && p[i - 1].rise >= t0) s.min_period = std::min(s.min_period, p[i].rise - p[i - 1].rise);
        ++s.n;
    }
    return s;
}

// ---- One loss and return: lock from a preset code, the output enabled, the reference stopped at a phase of
// its period (after a rising edge) for a while, then back; relock and re-enable awaited.
struct LossRun {
    double t_stop = 0, t_return = 0, t_clr = -1, relock = -1, reenable = -1;
    PulseStats pulses;
    bool loss_seen = false, lock_fell = false;
    int steps = 0;
};
LossRun loss_run(const Fit& fit, double T, double stop_phase, double stop_len, double t_return_abs = -1,
                 double t_stop_abs = -1, int shift = 0) {
    Sim s(fit, T);
    preset_start(s, code_near(s.line(), T + 15));
    const double tl = s.run_while_not([&] { return !s.out_en_rises.empty(); }, 3000 * NS);
    need(tl > 0, "no lock and out_en from the preset code");
    if (shift) s.writes[int((tl - 2 * NS) / (10 * NS)) + 2] = {A_SHIFT, shift};
    LossRun r;
    // stop 60 ns after out_en, at the given phase after a rising reference edge
    r.t_stop = t_stop_abs > 0 ? t_stop_abs : (std::floor((tl + 60 * NS) / T) + 1) * T + stop_phase;
    r.t_return = t_return_abs > 0 ? t_return_abs : r.t_stop + stop_len;
    s.stop_ref(r.t_stop);
    s.return_ref(r.t_return);
    const double tr = s.run_while_not([&] {
        return s.now() > r.t_return && first_after(s.out_en_rises, r.t_return) > 0;
    }, r.t_return + 3000 * NS);
    need(tr > 0, "no re-enable after the return");
    s.run_until(tr + 20 * NS + 8 * T);
    r.t_clr = first_after(s.clr_rises, r.t_stop);
    r.relock = first_after(s.lock_rises, r.t_return);
    r.reenable = first_after(s.out_en_rises, r.t_return);
    r.loss_seen = first_after(s.ref_lost_seen, r.t_stop) > 0 && first_after(s.ref_lost_seen, r.t_stop) < r.t_return + 10 * NS;
    r.lock_fell = first_after(s.lock_falls, r.t_stop) > 0;
    r.pulses = pulse_stats(s.out_pulses, r.t_stop - T);
    r.steps = s.steps;
    return r;
}

// ---- Cold start at one frequency: CTRL = RX_EN | COLD | RUN; time from the accepting clk_reg edge to lock.
struct ColdRun { double lock_ns = -1, d_err = 0; int c = 0, f = 0; bool false_lock = false, range_fail = false; };
ColdRun cold_run(const Fit& fit, double T) {
    Sim s(fit, T);
    s.writes[W_FIRST] = {A_CTRL, RX_EN | COLD | RUN};
    const double tw = reg_edge_time(W_FIRST);
    const double tl = s.run_while_not([&] { return !s.lock_rises.empty(); }, tw + 5000 * NS);
    ColdRun r;
    r.range_fail = !s.range_fail_seen.empty();
    if (tl < 0) return r;
    r.lock_ns = (tl - tw) / NS;
    // the mean line delay over the 8 clk_dll cycles after lock, against the sampler's threshold
    s.run_until(tl + 8 * 8 * T);
    double sum = 0; int n = 0;
    for (const auto& cy : s.cycles)
        if (cy.t >= tl) { sum += s.line().delay(true, cy.c, cy.f); ++n; r.c = cy.c; r.f = cy.f; }
    need(n > 0, "no clk_dll cycle after lock");
    r.d_err = sum / n - (T + fit.sampler_offset);
    r.false_lock = std::fabs(r.d_err) > s.line().lsb();
    return r;
}

int bench(const Fit& fit) {
    const double T = 312.5;
    int bad = 0;
    {
        // the bit-weight fit of the line against the measured check codes
        Line l(fit);
        double worst = 0;
        // judged on the coarse pass (every band at fine 0 and 8), which the interaction term was not fitted on
        for (const auto& c : fit.checks)
            if (c.f == 0 || c.f == 8)
                worst = std::max({worst, std::fabs(l.delay(true, c.c, c.f) - c.rise), std::fabs(l.delay(false, c.c, c.f) - c.fall)});
        std::printf("fit_line_err_ps = %.4g\n", worst);
        std::printf("line_lsb_ps = %.4g\n", l.lsb());
        // The narrowest pulse the measured line passed to ph8, against the model's: a cell swallows a pulse
        // shorter than its own delay.
        double pass = -1;
        for (const auto& p : fit.pulses) if (p.second > 0 && (pass < 0 || p.first < pass)) pass = p.first;
        std::printf("line_pass_pulse_ps = %.4g\n", pass);
        std::printf("line_pass_pulse_model_ps = %.4g\n", l.cell(true, fit.pulse_c, fit.pulse_f));
    }
    // relock after a 100 ns loss, stopped after a falling crossing (three quarters into the period)
    double relock_worst = -1;
    {
        const LossRun r = loss_run(fit, T, 0.75 * T, 100 * NS);
        std::fprintf(stderr, "relock: stop %.3f ns, return %.3f ns, clear %.3f ns, lock %.3f ns, out_en %.3f ns\n",
                     r.t_stop / NS, r.t_return / NS, r.t_clr / NS, r.relock / NS, r.reenable / NS);
        need(r.loss_seen, "relock run: the loss was not detected (STATUS.ref_lost)");
        need(r.lock_fell, "relock run: lock did not fall");
        need(r.relock > 0, "relock run: no relock");
        relock_worst = (r.relock - r.t_return) / NS;
    }
    // The stop phase over one period (16 phases; phase 4 is mid-high), with the output at ph0 (ring state 0)
    // and at ph5 (a shift of 5 before the stop: the pulse crosses five cells)
    double min_stop = 1e300;
    for (int shift : {0, 5})
    for (int k = 0; k < 16; ++k) {
        const LossRun r = loss_run(fit, T, k * T / 16, 100 * NS, -1, -1, shift);
        std::fprintf(stderr, "state %d, stop at %5.1f ps after a rise: shortest pulse %.1f ps, period %.1f ps, relock %.1f ns\n",
                     shift, k * T / 16, r.pulses.min_pulse, r.pulses.min_period, (r.relock - r.t_return) / NS);
        need(r.loss_seen && r.lock_fell && r.relock > 0 && r.reenable > 0 && r.steps == shift,
             "stop-phase sweep: an event is missing at phase " + std::to_string(k) + "/16, state " + std::to_string(shift));
        min_stop = std::min(min_stop, r.pulses.min_pulse);
        relock_worst = std::max(relock_worst, (r.relock - r.t_return) / NS);
    }
    // The return time in 25 ps steps over the ns before the gate's clear
    double min_ret = 1e300;
    {
        const LossRun base = loss_run(fit, T, 0.75 * T, 400 * NS);
        need(base.t_clr > 0, "return sweep: the gate was never cleared");
        for (int k = 0; k <= 40; ++k) {
            const double tr = base.t_clr - 1000 + 25 * k;
            const LossRun r = loss_run(fit, T, 0, 0, tr, base.t_stop);
            need(r.loss_seen && r.relock > 0 && r.reenable > 0,
                 "return sweep: an event is missing at " + std::to_string(25 * k - 1000) + " ps");
            if (r.pulses.min_pulse < min_ret || k % 8 == 0)
                std::fprintf(stderr, "return %+5.0f ps from the clear: shortest pulse %.1f ps\n", tr - base.t_clr,
                             r.pulses.min_pulse);
            min_ret = std::min(min_ret, r.pulses.min_pulse);
            relock_worst = std::max(relock_worst, (r.relock - r.t_return) / NS);
        }
    }
    // cold start at 2.8, 3.2, 3.6 GHz
    double cold_worst = -1;
    for (double ghz : {2.8, 3.2, 3.6}) {
        const ColdRun r = cold_run(fit, 1000.0 / ghz);
        std::fprintf(stderr, "cold start at %.1f GHz: lock %.1f ns at code (%d,%d), mean delay - threshold %.2f ps%s%s\n",
                     ghz, r.lock_ns, r.c, r.f, r.d_err, r.false_lock ? " FALSE LOCK" : "",
                     r.range_fail ? " range_fail" : "");
        if (r.lock_ns < 0 || r.false_lock) ++bad;
        cold_worst = std::max(cold_worst, r.lock_ns);
    }
    std::printf("relock_ns = %.4g\n", relock_worst);
    std::printf("min_pulse_stop_ps = %.4g\n", min_stop);
    std::printf("min_pulse_return_ps = %.4g\n", min_ret);
    if (bad) { std::fprintf(stderr, "cold start: %d frequency(ies) without a true lock\n", bad); return 1; }
    std::printf("cold_lock_ns = %.4g\n", cold_worst);
    return 0;
}

// The transistor loop deck's start: the same register writes at the same clk_reg edges (PRELOAD, then
// CTRL = RX_EN | LOAD | RUN), SHIFT = 2 written at the second clk_reg edge after lock, 420 ns; one line a
// clk_dll cycle. LINE_OFFSET_PS moves the whole line's delay (the start and the codes' threshold with it).
int step(const Fit& fit, int c, int f, double extra_ps) {
    Fit g = fit;
    g.d0_rise += extra_ps; g.d0_fall += extra_ps;
    const double T = 312.5;
    Sim s(g, T);
    preset_start(s, {c, f});
    const double tl = s.run_while_not([&] { return !s.lock_rises.empty(); }, 420 * NS);
    need(tl > 0, "step: no lock in 420 ns");
    s.writes[int((tl - 2 * NS) / (10 * NS)) + 2] = {A_SHIFT, 2};
    s.run_until(420 * NS);
    std::printf("# t_ns coarse fine err_ps lock (hesper_model step, fit corner %s, preset %d %d, line %+g ps)\n",
                fit.corner.c_str(), c, f, extra_ps);
    for (const auto& cy : s.cycles)
        std::printf("%.4f %d %d %.4f %d\n", cy.t / NS, cy.c, cy.f, s.line().delay(true, cy.c, cy.f) - T, cy.lock);
    return 0;
}

// Cold start, lock, a two-step shift, a 100 ns loss and the return; the cycle log for the plot.
int demo(const Fit& fit, const std::string& data) {
    const double T = 312.5;
    Sim s(fit, T);
    s.writes[W_FIRST] = {A_CTRL, RX_EN | COLD | RUN};
    const double tl = s.run_while_not([&] { return !s.out_en_rises.empty(); }, 3000 * NS);
    need(tl > 0, "demo: no lock and out_en after the cold start");
    const int ks = int((tl + 20 * NS - 2 * NS) / (10 * NS)) + 1;
    s.writes[ks] = {A_SHIFT, 2};
    const double t_stop = (std::floor((tl + 150 * NS) / T) + 1) * T + 0.75 * T;
    s.stop_ref(t_stop);
    s.return_ref(t_stop + 100 * NS);
    s.run_until(t_stop + 100 * NS + 400 * NS);
    const double tw = reg_edge_time(W_FIRST);
    const double relock = first_after(s.lock_rises, t_stop + 100 * NS);
    need(relock > 0, "demo: no relock");
    need(s.steps == 2, "demo: the shift made " + std::to_string(s.steps) + " steps, not 2");
    std::printf("cold_lock_ns = %.4g\n", (s.lock_rises.front() - tw) / NS);
    std::printf("shift_steps = %d\n", s.steps);
    std::printf("relock_ns = %.4g\n", (relock - t_stop - 100 * NS) / NS);
    std::printf("min_pulse_ps = %.4g\n", pulse_stats(s.out_pulses, 0).min_pulse);
    FILE* fp = std::fopen(data.c_str(), "w");
    need(fp != nullptr, "cannot write " + data);
    std::fprintf(fp, "# hesper_model demo, fit corner %s: t_ns coarse fine err_ps lock; events: stop %.3f return %.3f\n",
                 fit.corner.c_str(), t_stop / NS, (t_stop + 100 * NS) / NS);
    for (const auto& cy : s.cycles)
        std::fprintf(fp, "%.4f %d %d %.4f %d\n", cy.t / NS, cy.c, cy.f, s.line().delay(true, cy.c, cy.f) - T, cy.lock);
    std::fclose(fp);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const std::string mode = argc > 1 ? argv[1] : "";
        if (mode == "bench" && argc == 3) return bench(Fit::read(argv[2]));
        if (mode == "step" && (argc == 5 || argc == 6))
            return step(Fit::read(argv[2]), std::atoi(argv[3]), std::atoi(argv[4]), argc == 6 ? std::atof(argv[5]) : 0);
        if (mode == "demo" && argc == 4) return demo(Fit::read(argv[2]), argv[3]);
        std::fprintf(stderr, "usage: hesper_model bench FIT | step FIT COARSE FINE [LINE_OFFSET_PS] | demo FIT DATA\n");
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "hesper_model: %s\n", e.what());
        return 1;
    }
}
