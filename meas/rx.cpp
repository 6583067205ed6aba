// rx bench measurement: duty, delay, edges, power, the lost-reference and en-off states, and the built-in offset.
// Usage: rx TRAN.txt DC.txt VDD [NAME=RUN.txt ...]
// TRAN columns: v(refp) v(refn) v(out) v(en) idd; DC columns (scale = differential input): v(out).
// Each RUN (columns v(refp) v(refn) v(out), at least 10 reference cycles from the start, before 3.135 ns) is the
// receiver on another input wave (a sine, slower edges): it prints duty_NAME_pct, duty_err_NAME_pct and
// slope_NAME_vps, the input's differential slope at its crossings (V/ps, the mean over the cycles measured).
#include "wave.hpp"
#include <iostream>

using namespace hesper;

// The reference's differential input and its own crossings (differential zero) before t_end.
struct Ref { std::vector<double> diff, up, dn; };
static Ref reference(const Waves& w, double t_end) {
    const auto& vp = w["v(refp)"];
    const auto& vn = w["v(refn)"];
    Ref r;
    r.diff.resize(vp.size());
    for (size_t i = 0; i < vp.size(); ++i) r.diff[i] = vp[i] - vn[i];
    r.up = crossings(w.t, r.diff, 0.0, +1, 0, t_end);
    r.dn = crossings(w.t, r.diff, 0.0, -1, 0, t_end);
    return r;
}

// Reference cycles 2..8 (the first two settle the self-biased stage): out's high time and period summed, and its
// rise and fall delays from the reference's crossings summed, over the 7 cycles.
struct Cycles { double hi = 0, per = 0, d_up = 0, d_dn = 0; int n = 0; double duty() const { return hi / per * 100.0; } };
static Cycles cycles(const Waves& w, const Ref& ref, double vdd) {
    const double T = 312.5e-12;
    const auto out_up = crossings(w, "v(out)", vdd / 2, +1);
    const auto out_dn = crossings(w, "v(out)", vdd / 2, -1);
    Cycles c;
    for (int k = 2; k <= 8; ++k, ++c.n) {
        const double r = next_crossing(out_up, ref.up[k], "out rise");
        const double f = next_crossing(out_dn, ref.dn[k], "out fall");
        const double r2 = next_crossing(out_up, ref.up[k + 1], "out rise");
        if (r - ref.up[k] > T / 2 || f - ref.dn[k] > T / 2) throw std::runtime_error("out edge missing in a cycle");
        c.hi += f - r;
        c.per += r2 - r;
        c.d_up += r - ref.up[k];
        c.d_dn += f - ref.dn[k];
    }
    return c;
}

// A run on another input wave: out's duty over cycles 2..8, and the reference's mean |slope| at its crossings of
// those cycles (V/s), from the time-point interval that holds each crossing.
struct DutyRun { double duty, slope; };
static DutyRun duty_run(const Waves& w, double vdd, double t_end) {
    const double T = 312.5e-12;
    const Ref ref = reference(w, t_end);
    if (ref.up.size() < 10 || ref.dn.size() < 10) throw std::runtime_error("reference edges not found");
    const Cycles c = cycles(w, ref, vdd);
    double sl = 0;
    int ns = 0;
    for (size_t i = 1; i < w.t.size(); ++i) {
        if (w.t[i] < ref.up[2] - T / 4 || w.t[i] > ref.up[9]) continue;
        if ((ref.diff[i - 1] < 0) != (ref.diff[i] < 0)) {
            sl += std::fabs(ref.diff[i] - ref.diff[i - 1]) / (w.t[i] - w.t[i - 1]);
            ++ns;
        }
    }
    if (ns < 14) throw std::runtime_error("reference crossings not found for the slope");
    return {c.duty(), sl / ns};
}

int main(int argc, char** argv) try {
    if (argc < 4) throw std::runtime_error("usage: rx TRAN.txt DC.txt VDD [NAME=RUN.txt ...]");
    const double vdd = std::stod(argv[3]);
    const Waves w = read_wrdata(argv[1]);
    const double T = 312.5e-12, t_lost = 3.135e-9, t_back = 4.5e-9, t_off = 5.62e-9;
    const Ref ref = reference(w, t_lost);
    if (ref.up.size() != 10 || ref.dn.size() != 10) throw std::runtime_error("reference edges not found");
    const auto& ref_up = ref.up;
    const auto& ref_dn = ref.dn;
    const Cycles c = cycles(w, ref, vdd);
    const double duty = c.duty();

    // 20-80% edges of out in cycle 5.
    const auto& t = w.t;
    const double r20 = next_crossing(crossings(w, "v(out)", 0.2 * vdd, +1), ref_up[5], "out 20% rise");
    const double r80 = next_crossing(crossings(w, "v(out)", 0.8 * vdd, +1), ref_up[5], "out 80% rise");
    const double f80 = next_crossing(crossings(w, "v(out)", 0.8 * vdd, -1), ref_dn[5], "out 80% fall");
    const double f20 = next_crossing(crossings(w, "v(out)", 0.2 * vdd, -1), ref_dn[5], "out 20% fall");

    // Power over cycles 2..8 (whole periods of the reference).
    const double p_uw = mean(t, w["idd"], ref_up[2], ref_up[9]) * vdd * 1e6;

    // Reference lost: out must stay low with no edge from 0.5 ns after the loss to the return.
    double idle = 0;
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] > t_lost + 0.5e-9 && t[i] < t_back) idle = std::max(idle, std::fabs(w["v(out)"][i]));
    const int lost_edges = int(crossings(w, "v(out)", vdd / 2, 0, t_lost + 0.5e-9, t_back).size());
    // Back: out rises within a half period of the return, whole cycles follow.
    const int back_rises = int(crossings(w, "v(out)", vdd / 2, +1, t_back, t_back + T / 2).size());

    // en low: out low, supply current near leakage.
    double off_v = 0;
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] > t_off + 0.2e-9) off_v = std::max(off_v, std::fabs(w["v(out)"][i]));
    const double off_uw = mean(t, w["idd"], t_off + 0.2e-9, t_off + 0.2e-9 + 2 * T) * vdd * 1e6;

    // Built-in offset: the differential input at which out crosses vdd/2 (positive: equal inputs read low).
    const Waves dc = read_wrdata(argv[2]);
    const auto sw = crossings(dc.t, dc["v(out)"], vdd / 2, 0);
    if (sw.size() != 1) throw std::runtime_error("DC sweep: out does not cross vdd/2 exactly once");

    print_figure("duty_err_pct", std::fabs(duty - 50.0));
    print_figure("duty_pct", duty);
    print_figure("delay_ps", c.d_up / c.n * 1e12);
    print_figure("delay_fall_ps", c.d_dn / c.n * 1e12);
    print_figure("rise_ps", (r80 - r20) * 1e12);
    print_figure("fall_ps", (f20 - f80) * 1e12);
    print_figure("power_uw", p_uw);
    print_figure("idle_out_v", idle);
    print_figure("idle_edges", lost_edges);
    print_figure("resume_ok", back_rises == 1 ? 1 : 0);
    print_figure("off_out_v", off_v);
    print_figure("off_power_uw", off_uw);
    print_figure("offset_mv", sw[0] * 1e3);

    for (int a = 4; a < argc; ++a) {
        const std::string arg = argv[a];
        const auto eq = arg.find('=');
        if (eq == std::string::npos || eq == 0) throw std::runtime_error("expected NAME=RUN.txt, got " + arg);
        const std::string name = arg.substr(0, eq);
        const DutyRun d = duty_run(read_wrdata(arg.substr(eq + 1)), vdd, t_lost);
        print_figure("duty_" + name + "_pct", d.duty);
        print_figure("duty_err_" + name + "_pct", std::fabs(d.duty - 50.0));
        print_figure("slope_" + name + "_vps", d.slope * 1e-12);
    }
    return 0;
} catch (const std::exception& e) {
    std::cerr << "rx: " << e.what() << "\n";
    return 1;
}
