// duty bench measurement: the duty cycle at each block boundary of the output path, case by case (phase selection
// and deskew code held), and the shortest high or low pulse at each boundary over the whole run.
// usage: duty WAVES SCHEDULE VDD T SETTLE PERIODS TABLE
//   SCHEDULE: one line a case, "start_s end_s state deskew"; in each case the duty is averaged over PERIODS whole
//   periods, from the first rise later than start + SETTLE periods, all before the case's end. TABLE: the duties per case, written as text.
// Boundaries (columns of WAVES): the receiver's output ck, the line's input ph0, the selected tap ph<state>, the
// selector's output pa, the gate's output pg, the deskew line's output pd, the output buffer's second stage o2 and
// clk_smp. Crossings at vdd/2. The deskew line's own rows take its duty after two following stages, where the next
// gates have switched (its slow output edge crosses vdd/2 at a time that the next stage's threshold does not
// follow): o2 gives that figure here too.
#include "wave.hpp"
#include <cstdlib>
#include <iostream>

using namespace hesper;

namespace {

struct Case {
    double start, end;
    int state, deskew;
};

std::vector<Case> read_schedule(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<Case> cs;
    std::string line;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream ls(line);
        Case c{};
        std::string extra;
        if (!(ls >> c.start >> c.end >> c.state >> c.deskew) || (ls >> extra) || c.end <= c.start || c.state < 0 ||
            c.state > 7 || c.deskew < 0 || c.deskew > 31)
            throw std::runtime_error(path + ": unparsed case line '" + line + "'");
        cs.push_back(c);
    }
    if (cs.empty()) throw std::runtime_error(path + ": no cases");
    return cs;
}

struct Edges {
    std::vector<double> rise, fall;
};

// Duty in percent over `periods` whole periods from the first rise after t0; every period within 2% of T (the
// output path passes the reference's period once the case has settled) and the last rise before t_last.
double duty_pct(const Edges& e, double t0, double t_last, int periods, double T, const std::string& what,
                double& spread) {
    double r = next_crossing(e.rise, t0, what + " rise");
    double sum = 0, lo = 1e9, hi = -1e9;
    for (int i = 0; i < periods; ++i) {
        const double f = next_crossing(e.fall, r, what + " fall");
        const double r2 = next_crossing(e.rise, r, what + " rise");
        if (f >= r2) throw std::runtime_error(what + ": no fall inside the period at t = " + std::to_string(r * 1e9) + " ns");
        if (std::fabs((r2 - r) / T - 1) > 0.02)
            throw std::runtime_error(what + ": period " + std::to_string((r2 - r) * 1e12) + " ps at t = " +
                                     std::to_string(r * 1e9) + " ns, the case has not settled");
        const double d = (f - r) / (r2 - r) * 100;
        sum += d;
        lo = std::min(lo, d);
        hi = std::max(hi, d);
        r = r2;
    }
    if (r > t_last) throw std::runtime_error(what + ": the measured periods run past the case's end");
    spread = hi - lo;
    return sum / periods;
}

// Shortest high or low pulse between t0 and t1.
double min_pulse(const Edges& e, double t0, double t1) {
    std::vector<std::pair<double, int>> ev;
    for (double x : e.rise)
        if (x >= t0 && x <= t1) ev.push_back({x, +1});
    for (double x : e.fall)
        if (x >= t0 && x <= t1) ev.push_back({x, -1});
    std::sort(ev.begin(), ev.end());
    if (ev.size() < 3) throw std::runtime_error("fewer than three edges in the run");
    double m = 1e9;
    for (size_t i = 1; i < ev.size(); ++i) {
        if (ev[i].second == ev[i - 1].second) throw std::runtime_error("two like edges in a row at t = " +
                                                                       std::to_string(ev[i].first * 1e9) + " ns");
        m = std::min(m, ev[i].first - ev[i - 1].first);
    }
    return m;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 8) throw std::runtime_error("usage: duty WAVES SCHEDULE VDD T SETTLE PERIODS TABLE");
        const Waves w = read_wrdata(argv[1]);
        const std::vector<Case> cases = read_schedule(argv[2]);
        const double vdd = std::atof(argv[3]), T = std::atof(argv[4]), settle = std::atof(argv[5]);
        const int periods = std::atoi(argv[6]);
        if (!(vdd > 0.3 && vdd < 1.2) || !(T > 1e-11 && T < 1e-8) || !(settle >= 0) || periods < 1 || periods > 100)
            throw std::runtime_error("bad VDD, T, SETTLE or PERIODS");
        const double mid = vdd / 2;

        const std::vector<std::string> taps = {"ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7"};
        std::map<std::string, Edges> E;
        for (const char* n : {"ck", "ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "pa", "pg", "pd",
                                     "o2", "clk_smp"})
            E[n] = {crossings(w, n, mid, +1), crossings(w, n, mid, -1)};

        // Shortest pulse at every boundary from the first case's start to the last case's end (the phase steps and
        // the deskew change included); every tap, since each is the selected one in some case.
        const double t_first = cases.front().start, t_end = cases.back().end;
        double pulse = 1e9;
        std::string pulse_at;
        for (auto& [n, e] : E) {
            const double p = min_pulse(e, t_first, t_end);
            std::fprintf(stderr, "shortest pulse at %-7s %.2f ps\n", n.c_str(), p * 1e12);
            if (p < pulse) { pulse = p; pulse_at = n; }
        }

        std::FILE* tab = std::fopen(argv[7], "w");
        if (!tab) throw std::runtime_error(std::string("cannot write ") + argv[7]);
        std::fprintf(tab, "# duty cycle (%%) at each block boundary, mid-supply crossings, mean of %d periods a case\n"
                          "# case state deskew      ck     ph0     tap      pa      pg      pd      o2 clk_smp   spread\n",
                     periods);
        double dmin = 1e9, dmax = -1e9, rx = 0, ibuf = 0, line = 0, selgate = 0, dsk = 0, dsk2 = 0, obuf = 0;
        double spread_max = 0;
        for (size_t k = 0; k < cases.size(); ++k) {
            const Case& c = cases[k];
            const double t0 = c.start + settle * T, t_last = c.end;
            const std::string tap = taps[c.state];
            double d[8], sp = 0;
            const std::string names[8] = {"ck", "ph0", tap, "pa", "pg", "pd", "o2", "clk_smp"};
            for (int i = 0; i < 8; ++i) {
                double s = 0;
                d[i] = duty_pct(E[names[i]], t0, t_last, periods, T, names[i] + " in case " + std::to_string(k), s);
                sp = std::max(sp, s);
            }
            std::fprintf(tab, "%6zu %5d %6d %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %8.4f\n", k, c.state,
                         c.deskew, d[0], d[1], d[2], d[3], d[4], d[5], d[6], d[7], sp);
            dmin = std::min(dmin, d[7]);
            dmax = std::max(dmax, d[7]);
            rx = std::max(rx, std::fabs(d[0] - 50));
            ibuf = std::max(ibuf, std::fabs(d[1] - d[0]));
            line = std::max(line, std::fabs(d[2] - d[1]));
            selgate = std::max(selgate, std::fabs(d[4] - d[2]));
            dsk = std::max(dsk, std::fabs(d[5] - d[4]));
            dsk2 = std::max(dsk2, std::fabs(d[6] - d[4]));
            obuf = std::max(obuf, std::fabs(d[7] - d[5]));
            spread_max = std::max(spread_max, sp);
        }
        std::fclose(tab);
        std::fprintf(stderr, "shortest pulse of the run: %.2f ps at %s; largest period-to-period duty spread in a "
                             "case: %.4f%%\n", pulse * 1e12, pulse_at.c_str(), spread_max);

        print_figure("duty_min_pct", dmin);
        print_figure("duty_max_pct", dmax);
        print_figure("min_pulse_ps", pulse * 1e12);
        // each block's share of the duty error: the largest change of duty across it over the cases
        print_figure("rx_err_pct", rx);
        print_figure("ibuf_share_pct", ibuf);
        print_figure("line_share_pct", line);
        print_figure("psel_gate_share_pct", selgate);
        print_figure("deskew_share_pct", dsk);
        print_figure("deskew_share_o2_pct", dsk2);
        print_figure("obuf_share_pct", obuf);
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "duty: " << e.what() << "\n";
        return 1;
    }
}
