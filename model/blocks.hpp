// HESPER behavioural blocks: the fit of one corner and the delay line, sampler, divider, selector and output gate
// as the event-driven model (and the logic's Verilator bench) use them. Times are in ps.
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <map>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace hesper {

// ---- The fit of one corner (written by benches/model/fit.sh): "name = value" lines, '#' comments.
struct Fit {
    std::string corner = "?";
    double vdd = 0.7;
    // Whole line (8 cells, ph0 -> ph8) at code (0,0), and the extra delay of each code bit alone, per edge.
    double d0_rise = 0, d0_fall = 0;
    double wc_rise[3] = {}, wc_fall[3] = {}, wf_rise[4] = {}, wf_fall[4] = {};
    // Interaction of the load banks: the delay is slightly sublinear in the switched load, so two banks together
    // add less than their sum: D = D0 + L - q (L^2 - sum w^2), L the sum of the set bits' weights (zero for a
    // single bit). q is fitted on the check codes off the coarse pass (fine not 0 or 8), per edge.
    double q_rise = 0, q_fall = 0;
    struct Check { int c, f; double rise, fall; };
    std::vector<Check> checks;      // measured line delays at other codes, to judge the bit-weight fit
    int pulse_c = 0, pulse_f = 0;   // the code of the pulse run
    std::vector<std::pair<double, double>> pulses;   // isolated pulse width at ph0 and at ph8 (0: swallowed)
    double sampler_offset = 0;      // skew (d - clk) at which early flips; early = ph8 high at clk + offset
    double sampler_meta = 0.05;     // metastable window: a ph8 edge this close to the instant decides at random
    double sampler_resolve = 30;    // clk crossing to early crossing
    double rx_rise = 0, rx_fall = 0;        // reference crossing to ck (ibuf, a cell, takes ck to ph0)
    double rx_release = 0;                  // ph2's rise to ck's fall when the receiver's hold ends a high phase
    double div8_rise = 0, div8_fall = 0;    // ck's rising crossing to clk_dll's edges
    double sel_switch = 0;          // pb's fall to pa switching to the new half (tflop + 2:1)
    double sel_ring = 0;            // pb's fall to the ring's last select settling
    double sel_path = 0;            // ph k to pa
    double dskew_min = 0, dskew_max = 0;    // deskew delay at codes 0 and 31
    bool code_latch = false;        // code drivers latch the codes and release them at clk_dll's fall

    // L and L^2 - sum w^2 of a code, per edge.
    void load_terms(bool rise, int c, int fc, double& L, double& X) const {
        double sum = 0, sq = 0;
        for (int b = 0; b < 3; ++b) if ((c >> b) & 1) { const double w = rise ? wc_rise[b] : wc_fall[b]; sum += w; sq += w * w; }
        for (int b = 0; b < 4; ++b) if ((fc >> b) & 1) { const double w = rise ? wf_rise[b] : wf_fall[b]; sum += w; sq += w * w; }
        L = sum; X = sum * sum - sq;
    }
    // Least squares of q over the check codes off the coarse pass.
    void fit_interaction() {
        for (int e = 0; e < 2; ++e) {
            double num = 0, den = 0;
            for (const auto& k : checks) {
                if (k.f == 0 || k.f == 8) continue;
                double L, X;
                load_terms(e == 0, k.c, k.f, L, X);
                const double lin = (e == 0 ? d0_rise : d0_fall) + L;
                num += (lin - (e == 0 ? k.rise : k.fall)) * X;
                den += X * X;
            }
            (e == 0 ? q_rise : q_fall) = den > 0 ? num / den : 0;
        }
    }

    static Fit read(const std::string& path) {
        std::ifstream in(path);
        if (!in) throw std::runtime_error("cannot open fit " + path);
        std::map<std::string, std::string> kv;
        Fit f;
        for (std::string line; std::getline(in, line);) {
            if (line.empty() || line[0] == '#') continue;
            const auto eq = line.find(" = ");
            if (eq == std::string::npos) throw std::runtime_error("bad fit line: " + line);
            const std::string k = line.substr(0, eq), v = line.substr(eq + 3);
            if (k == "line_pulse") {
                std::istringstream s(v);
                double a = 0, b = 0;
                if (!(s >> a >> b)) throw std::runtime_error("bad line_pulse: " + v);
                f.pulses.push_back({a, b});
            } else if (k == "line_pulse_code") {
                std::istringstream s(v);
                if (!(s >> f.pulse_c >> f.pulse_f)) throw std::runtime_error("bad line_pulse_code: " + v);
            } else if (k == "line_check") {
                Check c{};
                std::istringstream s(v);
                if (!(s >> c.c >> c.f >> c.rise >> c.fall)) throw std::runtime_error("bad line_check: " + v);
                f.checks.push_back(c);
            } else {
                kv[k] = v;
            }
        }
        auto num = [&](const std::string& k) {
            auto it = kv.find(k);
            if (it == kv.end()) throw std::runtime_error("fit " + path + " has no " + k);
            return std::stod(it->second);
        };
        if (kv.count("corner")) f.corner = kv["corner"];
        f.vdd = num("vdd");
        f.d0_rise = num("line_d0_rise_ps");
        f.d0_fall = num("line_d0_fall_ps");
        for (int b = 0; b < 3; ++b) {
            f.wc_rise[b] = num("line_wc" + std::to_string(b) + "_rise_ps");
            f.wc_fall[b] = num("line_wc" + std::to_string(b) + "_fall_ps");
        }
        for (int b = 0; b < 4; ++b) {
            f.wf_rise[b] = num("line_wf" + std::to_string(b) + "_rise_ps");
            f.wf_fall[b] = num("line_wf" + std::to_string(b) + "_fall_ps");
        }
        f.sampler_offset = num("sampler_offset_ps");
        f.sampler_meta = num("sampler_meta_ps");
        f.sampler_resolve = num("sampler_resolve_ps");
        f.rx_rise = num("rx_delay_rise_ps");
        f.rx_fall = num("rx_delay_fall_ps");
        f.rx_release = num("rx_release_ps");
        f.div8_rise = num("div8_delay_rise_ps");
        f.div8_fall = num("div8_delay_fall_ps");
        f.sel_switch = num("sel_switch_ps");
        f.sel_ring = num("sel_ring_settle_ps");
        f.sel_path = num("sel_path_ps");
        f.dskew_min = num("deskew_min_ps");
        f.dskew_max = num("deskew_max_ps");
        f.code_latch = kv.count("code_latch") && num("code_latch") != 0;
        if (!(f.d0_rise > 0 && f.d0_fall > 0)) throw std::runtime_error("fit " + path + ": no line delay");
        if (f.pulses.empty()) throw std::runtime_error("fit " + path + ": no line pulse widths");
        f.fit_interaction();
        return f;
    }
};

// ---- The delay line. Its delay follows the code bits (binary-weighted load banks):
//   D(c, f) = D0 + L - q (L^2 - sum of the set weights squared),  L = sum over set bits of their weights,
// for rising and for falling edges apart, and each of the eight equal cells carries D/8.
struct Line {
    const Fit& fit;
    explicit Line(const Fit& f) : fit(f) {}
    double delay(bool rise, int c, int f) const {
        double L, X;
        fit.load_terms(rise, c, f, L, X);
        return (rise ? fit.d0_rise : fit.d0_fall) + L - (rise ? fit.q_rise : fit.q_fall) * X;
    }
    double cell(bool rise, int c, int f) const { return delay(rise, c, f) / 8.0; }
    // Mean of the rising and falling delays: the line-end position the loop answers.
    double mean(int c, int f) const { return 0.5 * (delay(true, c, f) + delay(false, c, f)); }
    // Largest fine step of the whole line (rising edges), over all codes: the LSB.
    double lsb() const {
        double w = 0;
        for (int c = 0; c < 8; ++c)
            for (int f = 0; f < 15; ++f) w = std::max(w, std::fabs(delay(true, c, f + 1) - delay(true, c, f)));
        return w;
    }
};

// ---- The bang-bang sampler: on ph0's rise at t, early = ph8's level at t + offset. A ph8 edge within half the
// metastable window of that instant gives a random decision (seeded). The decision shows at t + resolve.
struct Sampler {
    const Fit& fit;
    std::mt19937_64 rng;
    int meta_events = 0;
    Sampler(const Fit& f, uint64_t seed) : fit(f), rng(seed) {}
    // ph8_edges: recent (time, level) edges of ph8, oldest first; level0 before the first of them.
    bool decide(double t_clk, const std::vector<std::pair<double, int>>& ph8_edges, int level0) {
        const double ts = t_clk + fit.sampler_offset;
        int lv = level0;
        double nearest = 1e300;
        for (const auto& e : ph8_edges) {
            nearest = std::min(nearest, std::fabs(e.first - ts));
            if (e.first <= ts) lv = e.second;
        }
        if (nearest < 0.5 * fit.sampler_meta) { ++meta_events; return (rng() & 1) != 0; }
        return lv != 0;
    }
};

// ---- The divide-by-8 (ripple of three toggle stages on ck's rising edges): clk_dll toggles on every fourth
// rising edge of ck, with the fitted delay; the reset restarts the count from all ones; a stopped ck holds it.
struct Div8 {
    int count = 7;
    // A rising ph0 edge: returns +1 or -1 for a clk_dll edge to schedule (rise or fall), 0 for none.
    int clock() {
        const int old = count;
        count = (count + 1) & 7;
        const int b_old = (old >> 2) & 1, b_new = (count >> 2) & 1;
        return b_new == b_old ? 0 : (b_new ? +1 : -1);
    }
    void reset() { count = 7; }
    int level() const { return (count >> 2) & 1; }
};

// ---- The phase selector with its toggle flop and ring. In ring state k, pa = ph k and pb = ph k+1. The
// request is retimed on pa's rise; on pb's fall the flop loads it, and if it changed, pa moves to ph k+1
// sel_switch later (the other half already carries it); the ring re-points the idle half within sel_ring.
struct Selector {
    int k = 0;          // ring state
    int q = 0;          // toggle flop (parity of k)
    int req_r = 0;      // request retimed on pa's rise
    bool reset = true;  // rst_ring low: ring at state 0, q = 0
    int steps = 0;
    void set_reset(bool r) { reset = r; if (r) { k = 0; q = 0; req_r = 0; } }
    void on_pa_rise(int req) { if (!reset) req_r = req; }
    // pb's fall: returns true when a step starts (pa switches sel_switch later).
    bool on_pb_fall() {
        if (reset || req_r == q) return false;
        q = req_r;
        return true;
    }
};

// ---- The output gate: the enable is retimed by two flops on pa's falling edge, so it acts only while pa is
// low; the clear is a latch transparent while pa is low, and while latched high it clears both flops. The output
// is pa while the second flop is set and the latched clear is low.
struct Gate {
    int e1 = 0, e2 = 0, clr_l = 1;
    int out(int pa) const { return pa && e2 && !clr_l; }
    void on_pa_fall(int en) { if (!clr_l) { e2 = e1; e1 = en; } }
    void clear_input(int pa, int clr) {   // clr or pa changed
        if (!pa) clr_l = clr;
        if (clr_l) { e1 = 0; e2 = 0; }
    }
};

}  // namespace hesper
