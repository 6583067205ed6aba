// cut bench measurement: the output path with the reference cut off inside its high phase. clk_smp must give no
// high phase, low phase or period shorter than the limits, fall quiet while the legs sit at the common mode, and
// pulse again once the reference resumes.
// usage: cut WAVES VDD T CASES TEND
//   CASES: one line a case, "RISE CUT RESUME SET W": the rise of refp that the case cuts (the start of its 20 ps
//   move), the start of the legs' move to the common mode, the resume (refp's fall from the common mode to low; the
//   next rise comes T/2 later), the set of selections (an integer) and W (ps after the rising crossing); the cases
//   in time order, each resume at least PATH after its cut. TEND: the run's end.
// Figures:
//   min_high_ps    shortest high phase of clk_smp between whole crossings, from 4 periods before the first cut's
//                  rise to TEND
//   min_low_ps     shortest low phase over the same window
//   min_period_ps  shortest rise-to-rise period over the same window
//   cases_ok       1 when after every cut clk_smp stayed low from PATH after the cut to the resume's first rise,
//                  and then rose at least as often as the reference (refp - refn rising through 0) before the next
//                  case (or PATH before the end)
// Each case's shortest high phase rising between its rise and the resume's first rise (its cut pulse, or the whole
// one before it where the path is longer than a period) goes to stderr.
#include "wave.hpp"
#include <cstdlib>

using namespace hesper;

// The path from the reference's pins to clk_smp is under 1 ns at every corner (about 0.6 ns at the slow one): an
// edge at clk_smp comes from a reference edge less than PATH before it.
static const double PATH = 1e-9;

struct Case { double rise, cut, resume; int set; double w; };

int main(int argc, char** argv) {
    try {
        if (argc != 6) throw std::runtime_error("usage: cut WAVES VDD T CASES TEND");
        const Waves w = read_wrdata(argv[1]);
        double vdd, T, tend;
        if (!whole_number(argv[2], vdd) || !whole_number(argv[3], T) || !whole_number(argv[5], tend))
            throw std::runtime_error("VDD, T and TEND must be numbers");
        if (!(vdd > 0 && T > 0)) throw std::runtime_error("VDD and T must be positive");
        std::vector<Case> cases;
        {
            std::ifstream in(argv[4]);
            if (!in) throw std::runtime_error(std::string("cannot open ") + argv[4]);
            std::string line;
            while (std::getline(in, line)) {
                if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
                std::istringstream ls(line);
                std::string f[5], extra;
                double x[5];
                for (int i = 0; i < 5; ++i)
                    if (!(ls >> f[i]) || !whole_number(f[i], x[i]))
                        throw std::runtime_error("unparsed case line '" + line + "'");
                if (ls >> extra) throw std::runtime_error("unparsed case line '" + line + "'");
                Case c{x[0], x[1], x[2], static_cast<int>(x[3]), x[4]};
                if (!(c.rise < c.cut && c.cut + PATH <= c.resume) || (!cases.empty() && c.rise <= cases.back().resume))
                    throw std::runtime_error("case times out of order in '" + line + "'");
                cases.push_back(c);
            }
        }
        if (cases.empty()) throw std::runtime_error("no cases");
        if (cases.back().resume + T / 2 >= tend) throw std::runtime_error("TEND comes before the last resume's rise");
        if (w.t.front() > cases.front().rise - 4 * T || w.t.back() < tend)
            throw std::runtime_error("the run does not cover the cases' window");

        const double mid = vdd / 2, t0 = cases.front().rise - 4 * T;
        const auto& clk = w["v(clk_smp)"];
        // the reference's rising crossings (refp - refn through 0)
        const auto &refp = w["v(refp)"], &refn = w["v(refn)"];
        std::vector<double> diff(w.t.size());
        for (size_t i = 0; i < w.t.size(); ++i) diff[i] = refp[i] - refn[i];
        const auto ref_r = crossings(w.t, diff, 0.0, +1, t0, tend);
        const auto r = crossings(w.t, clk, mid, +1, t0, tend), f = crossings(w.t, clk, mid, -1, t0, tend);
        // whole phases: the crossings in time order, rises and falls alternating
        std::vector<std::pair<double, int>> all;
        for (double x : r) all.push_back({x, +1});
        for (double x : f) all.push_back({x, -1});
        std::sort(all.begin(), all.end());
        if (all.size() < 4) throw std::runtime_error("fewer than three whole phases of clk_smp in the window");
        double min_high = 1e9, min_low = 1e9, min_period = 1e9;
        for (size_t i = 1; i < all.size(); ++i) {
            if (all[i].second == all[i - 1].second) throw std::runtime_error("clk_smp crossings do not alternate");
            const double d = all[i].first - all[i - 1].first;
            if (all[i - 1].second > 0) min_high = std::min(min_high, d);
            else min_low = std::min(min_low, d);
        }
        if (r.size() < 2 || min_high > 1e8 || min_low > 1e8) throw std::runtime_error("no whole high and low phase");
        for (size_t i = 1; i < r.size(); ++i) min_period = std::min(min_period, r[i] - r[i - 1]);

        int ok = 1;
        for (size_t k = 0; k < cases.size(); ++k) {
            const Case& c = cases[k];
            const double back = c.resume + T / 2;                       // the resume's first rise at the pins
            const double next = k + 1 < cases.size() ? cases[k + 1].rise : tend - PATH;
            // shortest high rising in [rise, back)
            double hk = -1;
            for (size_t i = 0; i + 1 < all.size(); ++i)
                if (all[i].second > 0 && all[i].first >= c.rise && all[i].first < back) {
                    const double d = all[i + 1].first - all[i].first;
                    if (hk < 0 || d < hk) hk = d;
                }
            // quiet: no crossing from PATH after the cut to the first rise back, and clk_smp low there
            bool quiet = true;
            for (const auto& x : all)
                if (x.first >= c.cut + PATH && x.first < back) quiet = false;
            for (size_t i = 0; i < w.t.size(); ++i)
                if (w.t[i] >= c.cut + PATH && w.t[i] < back && clk[i] > 0.1 * vdd) quiet = false;
            // back: as many clk_smp rises from the first rise back as the reference gives before the next case
            int want = 0, got = 0;
            for (double x : ref_r)
                if (x >= back - T / 4 && x < next) ++want;
            for (double x : r)
                if (x >= back && x < next + PATH) ++got;
            const bool resumed = got >= want && want >= 1;
            if (!quiet || !resumed) ok = 0;
            char high[64] = "no pulse at clk_smp";
            if (hk >= 0) std::snprintf(high, sizeof high, "shortest high %.2f ps", hk * 1e12);
            std::fprintf(stderr, "cut: case %zu (set %d, W %g ps): %s%s%s\n", k + 1, c.set, c.w, high,
                         quiet ? "" : ", not quiet in the gap", resumed ? "" : ", not resumed");
        }
        print_figure("min_high_ps", min_high * 1e12);
        print_figure("min_low_ps", min_low * 1e12);
        print_figure("min_period_ps", min_period * 1e12);
        print_figure("cases_ok", ok);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "cut: %s\n", e.what());
        return 1;
    }
}
