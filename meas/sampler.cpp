// sampler bench measurement, one pass of one code at a time. Columns: v(ph0) v(ph0d) v(ph8) v(early) idd.
//   sampler cal   TRAN T0 VDD         clk and d launched together: prints "D L", D = ph8 - ph0 (chain offset) and
//                                     L = ph8 - ph0d (line delay), ps, the means over cycles 4..7 (the line settles
//                                     from its start in about three)
//   sampler sweep TRAN SKEWS T0 VDD NRES  one scheduled skew a cycle (5 settling cycles, a monotonic sweep, then
//                                     NRES resolve cycles, each on the other side of the flip): prints
//                                     "flip flip_sched resolve power", flip_sched the flip in the schedule's terms,
//                                     flip = skew (ph8's 50% rise minus ph0's, at the nets) where early changes
// ph0's k-th rise after T0 is cycle k's clock; d is ph8's rise nearest to it; early is read 0.8 T after the clock.
#include "wave.hpp"
#include <iostream>

using namespace hesper;

namespace {

const double T = 312.5e-12;

struct Step { double skew; int early; double sched; };

// The flip in a monotonic sweep: exactly one change of decision, early = 1 on the negative-skew side.
double flip(const std::vector<Step>& s, double* sched_at) {
    int changes = 0;
    double at = 0;
    for (size_t i = 1; i < s.size(); ++i)
        if (s[i].early != s[i - 1].early) {
            ++changes;
            at = 0.5 * (s[i].skew + s[i - 1].skew);
            *sched_at = 0.5 * (s[i].sched + s[i - 1].sched);
            const Step& neg = s[i].skew < s[i - 1].skew ? s[i] : s[i - 1];
            if (neg.early != 1) throw std::runtime_error("early = 0 on the early side of the flip");
        }
    if (changes != 1) throw std::runtime_error(std::to_string(changes) + " changes of decision in the sweep, not 1");
    return at;
}

std::vector<double> after(const std::vector<double>& xs, double t0) {
    std::vector<double> out;
    for (double x : xs)
        if (x > t0) out.push_back(x);
    return out;
}

double nearest(const std::vector<double>& xs, double t) {
    if (xs.empty()) throw std::runtime_error("no ph8 edge");
    double best = xs.front();
    for (double x : xs)
        if (std::fabs(x - t) < std::fabs(best - t)) best = x;
    if (std::fabs(best - t) > T / 4) throw std::runtime_error("no ph8 edge within T/4 of a clock edge");
    return best;
}

}  // namespace

int main(int argc, char** argv) try {
    const std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "cal" && argc == 5) {
        const double t0 = std::stod(argv[3]), vdd = std::stod(argv[4]);
        const Waves w = read_wrdata(argv[2]);
        const auto c = after(crossings(w, "v(ph0)", vdd / 2, +1), t0);
        const auto a = after(crossings(w, "v(ph0d)", vdd / 2, +1), t0);
        const auto d = after(crossings(w, "v(ph8)", vdd / 2, +1), t0);
        if (c.size() < 8 || a.size() < 8 || d.size() < 8) throw std::runtime_error("cal: fewer than 8 edges");
        double D = 0, L = 0;
        for (int k = 4; k <= 7; ++k) { D += d[k] - c[k]; L += d[k] - a[k]; }
        std::printf("%.4f %.4f\n", D / 4 * 1e12, L / 4 * 1e12);
        return 0;
    }
    if (mode != "sweep" || argc != 7)
        throw std::runtime_error("usage: sampler cal TRAN T0 VDD | sampler sweep TRAN SKEWS T0 VDD NRES");
    const double t0 = std::stod(argv[4]), vdd = std::stod(argv[5]);
    const Waves w = read_wrdata(argv[2]);
    std::vector<double> sched;
    {
        std::ifstream in(argv[3]);
        if (!in) throw std::runtime_error(std::string("cannot open ") + argv[3]);
        for (double x; in >> x;) sched.push_back(x);
        if (!in.eof()) throw std::runtime_error("a non-numeric field in the schedule");
    }
    if (sched.size() < 5) throw std::runtime_error("schedule too short");
    const auto ck = after(crossings(w, "v(ph0)", vdd / 2, +1), t0);
    const auto dr = crossings(w, "v(ph8)", vdd / 2, +1);
    if (ck.size() < sched.size()) throw std::runtime_error("clock edges missing");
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
        steps.push_back({(nearest(dr, ck[k]) - ck[k]) * 1e12, v > vdd / 2 ? 1 : 0, sched[k]});
    }
    // Resolve cycles: the schedule's last NRES, each must change early.
    const size_t n = sched.size(), nres = std::stoul(argv[6]);
    if (n < nres + 5) throw std::runtime_error("schedule too short for its resolve cycles");
    const std::vector<Step> sweep(steps.begin() + 5, steps.end() - nres);
    double fs = 0;
    const double f = flip(sweep, &fs);
    double res = 0;
    for (size_t k = n - nres; k < n; ++k) {
        if (steps[k].early == steps[k - 1].early) throw std::runtime_error("resolve cycle did not change early");
        const auto xs = crossings(w, "v(early)", vdd / 2, steps[k].early ? +1 : -1, ck[k], ck[k] + T);
        if (xs.empty()) throw std::runtime_error("no early edge in a resolve cycle");
        res = std::max(res, xs.front() - ck[k]);
    }
    const double p_uw = mean(t, w["idd"], ck[5], ck[n - nres - 1]) * vdd * 1e6;
    std::printf("%.4f %.4f %.4f %.4f\n", f, fs, res * 1e12, p_uw);
    return 0;
} catch (const std::exception& e) {
    std::cerr << "sampler: " << e.what() << "\n";
    return 1;
}
