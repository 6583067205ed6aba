// sampler bench measurement. Usage: sampler TRAN.txt SKEWS.txt VDD
// TRAN columns: v(clk) v(d) v(early) idd. SKEWS: the schedule, one skew (ps) a cycle: 2 settling cycles, 25 of the
// coarse ascending sweep, 4 resolve cycles (-1, +1, -1, +1), 25 of the fine descending sweep.
// Each cycle's skew is re-measured at the sampler's pins (d's 50% rise minus clk's 50% rise); its decision is early
// read 0.8 T after clk's rise. The flip point is the mid-point of the two pin skews between which early changes.
#include "wave.hpp"
#include <iostream>

using namespace hesper;

struct Step { double skew; int early; };

// The flip in a monotonic sweep: exactly one change of decision, early = 1 on the negative-skew side.
static double flip(const std::vector<Step>& s, const char* what) {
    int changes = 0;
    double at = 0;
    for (size_t i = 1; i < s.size(); ++i)
        if (s[i].early != s[i - 1].early) {
            ++changes;
            at = 0.5 * (s[i].skew + s[i - 1].skew);
            const Step& neg = s[i].skew < s[i - 1].skew ? s[i] : s[i - 1];
            if (neg.early != 1) throw std::runtime_error(std::string(what) + ": early = 0 on the early side");
        }
    if (changes != 1) throw std::runtime_error(std::string(what) + ": " + std::to_string(changes) + " changes of decision, not 1");
    return at;
}

int main(int argc, char** argv) try {
    if (argc != 4) throw std::runtime_error("usage: sampler TRAN.txt SKEWS.txt VDD");
    const double vdd = std::stod(argv[3]), T = 312.5e-12;
    const Waves w = read_wrdata(argv[1]);
    std::vector<double> sched;
    {
        std::ifstream in(argv[2]);
        for (double x; in >> x;) sched.push_back(x);
    }
    if (sched.size() != 56) throw std::runtime_error("schedule is not 56 cycles");
    const auto ck = crossings(w, "v(clk)", vdd / 2, +1);
    const auto dr = crossings(w, "v(d)", vdd / 2, +1);
    if (ck.size() < sched.size() || dr.size() < sched.size()) throw std::runtime_error("clk or d edges missing");
    const auto& t = w.t;
    const auto& e = w["v(early)"];
    auto at = [&](double x) {
        for (size_t i = 1; i < t.size(); ++i)
            if (t[i] >= x) return e[i - 1] + (e[i] - e[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
        throw std::runtime_error("time past the run's end");
    };
    std::vector<Step> steps;
    for (size_t k = 0; k < sched.size(); ++k) {
        const double v = at(ck[k] + 0.8 * T);
        if (v > 0.2 * vdd && v < 0.8 * vdd) throw std::runtime_error("early not resolved 0.8 T after clk, cycle " + std::to_string(k));
        steps.push_back({(dr[k] - ck[k]) * 1e12, v > vdd / 2 ? 1 : 0});
    }
    const std::vector<Step> coarse(steps.begin() + 2, steps.begin() + 27);
    const std::vector<Step> fine(steps.begin() + 31, steps.begin() + 56);
    const double f_coarse = flip(coarse, "coarse sweep");
    // The fine sweep sees the flip only if it lies within its +-0.6 ps; otherwise the coarse figure stands.
    double f = f_coarse;
    bool fine_ok = false;
    try { f = flip(fine, "fine sweep"); fine_ok = true; } catch (const std::exception&) {}
    if (fine_ok && std::fabs(f - f_coarse) > 0.25) throw std::runtime_error("fine and coarse flips disagree (memory?)");

    // Resolve: cycles 27..30 each change early; time from clk's crossing to early's crossing.
    double res = 0;
    for (int k = 27; k <= 30; ++k) {
        if (steps[k].early == steps[k - 1].early) throw std::runtime_error("resolve cycle did not change early");
        const auto xs = crossings(w, "v(early)", vdd / 2, steps[k].early ? +1 : -1, ck[k], ck[k] + T);
        if (xs.empty()) throw std::runtime_error("no early edge in a resolve cycle");
        res = std::max(res, xs.front() - ck[k]);
    }
    const double p_uw = mean(t, w["idd"], ck[2], ck[27]) * vdd * 1e6;

    print_figure("aperture_offset_ps", std::fabs(f));
    print_figure("aperture_signed_ps", f);
    print_figure("aperture_coarse_ps", f_coarse);
    print_figure("fine_sweep_used", fine_ok ? 1 : 0);
    print_figure("resolve_ps", res * 1e12);
    print_figure("power_uw", p_uw);
    return 0;
} catch (const std::exception& e) {
    std::cerr << "sampler: " << e.what() << "\n";
    return 1;
}
