// stophigh bench measurement: the output path with the reference stopped high. clk_smp must be high when the
// watchdog flags lost (the case the bench exists for), fall after gate_clr rises and stay low through the
// reference's return under the clear, come back with whole pulses once out_en rises, and never show a short
// pulse.
// usage: stophigh WAVES VDD T TSTOP TLOST TCLR TRET TEN TEND
//   TSTOP: the reference's last rise (it stays high); TLOST: the clk_reg edge that flags lost (out_en falls);
//   TCLR: gate_clr's rise; TRET: the reference's return (its first fall); TEN: out_en's rise; TEND: the run's end.
// Figures:
//   high_at_lost  1 when clk_smp rose within 4 periods of the stop and stayed high through lost (stopped high,
//                 gate open)
//   low_ns        lost to clk_smp's last fall before the return, after which it stayed low; 1000 when there was no
//                 such fall after lost (still high at the return, or low already before lost)
//   min_pulse_ps  shortest high or low phase of clk_smp between whole crossings, from 4 periods before the stop
//   resumed       clk_smp pulses after out_en's rise (at least 3 whole pulses before the end)
//   ok            1 when high_at_lost, clk_smp fell after lost and stayed low from that fall until out_en's rise,
//                 and resumed
#include "wave.hpp"
#include <cstdlib>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc != 10) throw std::runtime_error("usage: stophigh WAVES VDD T TSTOP TLOST TCLR TRET TEN TEND");
        const Waves w = read_wrdata(argv[1]);
        double a[8];
        for (int i = 0; i < 8; ++i)
            if (!whole_number(argv[i + 2], a[i])) throw std::runtime_error(std::string("not a number: ") + argv[i + 2]);
        const double vdd = a[0], T = a[1], tstop = a[2], tlost = a[3], tclr = a[4], tret = a[5], ten = a[6],
                     tend = a[7];
        if (!(vdd > 0 && T > 0 && tstop < tlost && tlost < tclr && tclr < tret && tret < ten && ten < tend))
            throw std::runtime_error("the times are not in the order TSTOP < TLOST < TCLR < TRET < TEN < TEND");
        if (w.t.back() < tend - T) throw std::runtime_error("the run ends before TEND");
        const double mid = vdd / 2;
        const auto& v = w["v(clk_smp)"];
        const auto r = crossings(w, "v(clk_smp)", mid, +1), f = crossings(w, "v(clk_smp)", mid, -1);
        if (f.empty()) throw std::runtime_error("clk_smp never fell");

        // clk_smp over a window inside the run: least and greatest of its samples there and its values at the ends
        auto at = [&](double x) {
            const size_t i = std::lower_bound(w.t.begin(), w.t.end(), x) - w.t.begin();
            if (i == 0) return v.front();
            if (i == w.t.size()) return v.back();
            const double t0 = w.t[i - 1], t1 = w.t[i];
            return t1 == t0 ? v[i] : v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0);
        };
        auto range = [&](double x0, double x1, double& lo, double& hi) {
            if (x0 < w.t.front() || x1 > w.t.back()) throw std::runtime_error("a window outside the run");
            lo = std::min(at(x0), at(x1)); hi = std::max(at(x0), at(x1));
            for (size_t i = 0; i < w.t.size(); ++i)
                if (w.t[i] >= x0 && w.t[i] <= x1) { lo = std::min(lo, v[i]); hi = std::max(hi, v[i]); }
        };
        // high from the stop's edge at clk_smp through lost: the last rise before lost is the stop's own, within
        // 4 periods of it (the path from the pins to clk_smp is about 2 periods long at the slow corner)
        double rstop = -1;
        for (double x : r)
            if (x < tlost) rstop = x;
        double lo, hi;
        int high_at_lost = 0;
        if (rstop > tstop && rstop < tstop + 4 * T) {
            range(rstop + 50e-12, tlost, lo, hi);
            high_at_lost = lo > 0.9 * vdd;
        }

        // the last fall before the return, with no rise after it until then
        double tfall = -1;
        for (double x : f)
            if (x < tret) tfall = x;
        bool fell = tfall > tlost;
        for (double x : r) fell = fell && !(x > tfall && x < tret);
        double low_ns = 1000;
        if (fell) low_ns = (tfall - tlost) * 1e9;
        else std::fprintf(stderr, "stophigh: clk_smp did not stay low after a fall between lost and the return\n");

        // low from that fall until out_en's rise (the return under gate_clr passes nothing)
        bool held = fell;
        if (fell) {
            range(tfall + 50e-12, ten, lo, hi);
            held = hi < 0.1 * vdd;
        }
        // pulses again after out_en's rise
        int whole = 0;
        for (double x : r)
            if (x > ten) {
                for (double y : f)
                    if (y > x) { ++whole; break; }
            }
        const int resumed = whole >= 3;

        // shortest high or low phase between whole crossings, from 4 periods before the stop to the end: the
        // running pulses before it, the stopped one, the low under the clear and the pulses after out_en's rise
        std::vector<double> all;
        for (double x : r)
            if (x >= tstop - 4 * T) all.push_back(x);
        for (double x : f)
            if (x >= tstop - 4 * T) all.push_back(x);
        std::sort(all.begin(), all.end());
        if (all.size() < 4) throw std::runtime_error("fewer than three whole phases of clk_smp from 4 periods before the stop");
        double min_pulse = 1e9;
        for (size_t i = 1; i < all.size(); ++i) min_pulse = std::min(min_pulse, all[i] - all[i - 1]);

        print_figure("high_at_lost", high_at_lost);
        print_figure("low_ns", low_ns);
        print_figure("min_pulse_ps", min_pulse * 1e12);
        print_figure("resumed", resumed);
        print_figure("ok", high_at_lost && fell && held && resumed);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "stophigh: %s\n", e.what());
        return 1;
    }
}
