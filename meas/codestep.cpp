// codestep bench measurement: periods and pulses of clk_smp while the line's and the deskew line's codes change
// through the code drivers, and the driven bits' edges and skew.
// usage: codestep WAVES VDD T TK0 P NEV HI
// Events j = 0..NEV-1: clk_dll rises at TK0 + j P; the drivers release the new code at its fall, HI later. The new
// code must stand at the loads 3 T after its release, before the next release (P > 3 T).
// Event kinds in turn: line A -> B, deskew A -> B, line B -> A, deskew B -> A (A, B as in the bench's script).
#include "wave.hpp"
#include <cstdlib>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc != 8) throw std::runtime_error("usage: codestep WAVES VDD T TK0 P NEV HI");
        const Waves w = read_wrdata(argv[1]);
        const double vdd = std::atof(argv[2]), T = std::atof(argv[3]), tk0 = std::atof(argv[4]),
                     P = std::atof(argv[5]), hi = std::atof(argv[7]);
        const int nev = std::atoi(argv[6]);
        if (!(vdd > 0.3 && vdd < 1.2) || !(T > 1e-11 && T < 1e-8) || !(P > 3 * T) || !(hi > 0 && hi < P) || nev < 1)
            throw std::runtime_error("bad VDD, T, P, HI or NEV (P must exceed 3 T, HI lie inside P)");
        const double mid = vdd / 2;
        const std::vector<std::string> lbits = {"c2", "c1", "c0", "f3", "f2", "f1", "f0"};
        const std::string la = "0111111", lb = "1000011";
        const std::vector<std::string> dbits = {"d4", "d3", "d2", "d1", "d0"};
        const std::string da = "01111", db = "10000";
        auto value = [&](const std::string& name, double x) {
            const auto& y = w["v(" + name + ")"];
            size_t i = std::lower_bound(w.t.begin(), w.t.end(), x) - w.t.begin();
            if (i >= y.size()) throw std::runtime_error("time beyond the run");
            return y[i];
        };
        auto check = [&](const std::vector<std::string>& bits, const std::string& code, double x,
                         const std::string& what) {
            for (size_t k = 0; k < bits.size(); ++k) {
                const double v = value(bits[k], x);
                const bool hi = code[k] == '1';
                if ((hi && v < 0.9 * vdd) || (!hi && v > 0.1 * vdd))
                    throw std::runtime_error(what + ": bit " + bits[k] + " at " + std::to_string(v) + " V, t = " +
                                             std::to_string(x * 1e9) + " ns");
            }
        };
        std::map<std::string, double> edge;
        double skew = 0;
        // event -1 sets both words from 0 to A; it is checked as two changes, the line's and the deskew's
        const std::string l0(lbits.size(), '0'), d0(dbits.size(), '0');
        for (int jj = -2; jj < nev; ++jj) {
            const int j = std::max(jj, -1);
            const int kind = jj == -2 ? 0 : jj == -1 ? 1 : j % 4;
            const bool line = kind == 0 || kind == 2;
            const auto& bits = line ? lbits : dbits;
            const std::string& from = jj < 0 ? (line ? l0 : d0) : line ? (kind == 0 ? la : lb) : (kind == 1 ? da : db);
            const std::string& to = jj < 0 ? (line ? la : da) : line ? (kind == 0 ? lb : la) : (kind == 1 ? db : da);
            const double rise = tk0 + j * P, rel = rise + hi;
            // the old code holds until the release (the logic's bits moved 150-190 ps after the rise)
            check(bits, from, rel - 10e-12, "event " + std::to_string(j) + ", before the release");
            check(bits, to, rel + 3 * T, "event " + std::to_string(j) + ", code did not change");
            // the changing bits: 20-80% edge and mid-swing crossing
            double first = 1e9, last = -1e9;
            for (size_t k = 0; k < bits.size(); ++k) {
                if (from[k] == to[k]) continue;
                const int dir = to[k] == '1' ? +1 : -1;
                const std::string n = "v(" + bits[k] + ")";
                const double a = rel - 50e-12, b = rel + 3 * T;
                const double t20 = next_crossing(crossings(w, n, (dir > 0 ? 0.2 : 0.8) * vdd, dir, a, b), a, "20% of " + n);
                const double t80 = next_crossing(crossings(w, n, (dir > 0 ? 0.8 : 0.2) * vdd, dir, a, b), a, "80% of " + n);
                const double t50 = next_crossing(crossings(w, n, mid, dir, a, b), a, "mid of " + n);
                edge[bits[k]] = std::max(edge[bits[k]], t80 - t20);
                first = std::min(first, t50);
                last = std::max(last, t50);
            }
            if (last > first) skew = std::max(skew, last - first);
        }
        // clk_smp periods and pulses from half a clk_dll cycle before the first release to the end
        const double t0 = tk0 + hi - 0.5 * P;
        const auto r = crossings(w, "v(clk_smp)", mid, +1, t0), f = crossings(w, "v(clk_smp)", mid, -1, t0);
        // clk_smp runs through every clk_dll cycle: at least its whole periods a cycle
        const size_t need = static_cast<size_t>(P / T) * static_cast<size_t>(nev);
        if (r.size() < need || f.size() < need)
            throw std::runtime_error("clk_smp has too few edges");
        double pmin = 1e9, pmax = 0, hmin = 1e9;
        for (size_t i = 1; i < r.size(); ++i) pmin = std::min(pmin, r[i] - r[i - 1]), pmax = std::max(pmax, r[i] - r[i - 1]);
        for (size_t i = 1; i < f.size(); ++i) pmin = std::min(pmin, f[i] - f[i - 1]), pmax = std::max(pmax, f[i] - f[i - 1]);
        for (double x : r) {
            auto it = std::upper_bound(f.begin(), f.end(), x);
            if (it != f.end()) hmin = std::min(hmin, *it - x);
        }
        for (double x : f) {
            auto it = std::upper_bound(r.begin(), r.end(), x);
            if (it != r.end()) hmin = std::min(hmin, *it - x);
        }
        print_figure("min_period_ps", pmin * 1e12);
        print_figure("max_period_ps", pmax * 1e12);
        print_figure("min_pulse_ps", hmin * 1e12);
        print_figure("bit_skew_ps", skew * 1e12);
        for (const auto& b : lbits) print_figure("edge_" + b + "_ps", edge.at(b) * 1e12);
        for (const auto& b : dbits) print_figure("edge_" + b + "_ps", edge.at(b) * 1e12);
        print_figure("events", nev);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "codestep: %s\n", e.what());
        return 1;
    }
}
