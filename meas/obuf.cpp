// obuf bench measurement: 20-80% edges at the 15 fF load, the duty change the buffer adds, its delay and power.
// usage: obuf WAVES VDD T T0 N  (measured over N periods from the first input rise after T0)
#include "wave.hpp"
#include <cstdlib>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc != 6) throw std::runtime_error("usage: obuf WAVES VDD T T0 N");
        const Waves w = read_wrdata(argv[1]);
        const double vdd = std::atof(argv[2]), T = std::atof(argv[3]), t0 = std::atof(argv[4]);
        const int n = std::atoi(argv[5]);
        const double mid = vdd / 2, lo = 0.2 * vdd, hi = 0.8 * vdd;
        const auto in_r = crossings(w, "v(in)", mid, +1), in_f = crossings(w, "v(in)", mid, -1);
        const auto o_r = crossings(w, "v(out)", mid, +1), o_f = crossings(w, "v(out)", mid, -1);
        const auto lo_r = crossings(w, "v(out)", lo, +1), hi_r = crossings(w, "v(out)", hi, +1);
        const auto hi_f = crossings(w, "v(out)", hi, -1), lo_f = crossings(w, "v(out)", lo, -1);
        double edge = 0, duty = 0, delay = 0;
        double t = next_crossing(in_r, t0, "input rise");
        const double start = t;
        for (int k = 0; k < n; ++k) {
            const double ir = t, ifl = next_crossing(in_f, ir, "input fall");
            const double orr = next_crossing(o_r, ir, "output rise"), off = next_crossing(o_f, ifl, "output fall");
            const double a = next_crossing(lo_r, orr - T / 4, "20% rise");
            const double b = next_crossing(hi_r, a, "80% rise");
            const double c = next_crossing(hi_f, off - T / 4, "80% fall");
            const double d = next_crossing(lo_f, c, "20% fall");
            edge = std::max({edge, b - a, d - c});
            duty = std::max(duty, std::fabs((off - ifl) - (orr - ir)) / T * 100);
            delay += 0.5 * ((orr - ir) + (off - ifl)) / n;
            t = next_crossing(in_r, ifl, "input rise");
        }
        const double power = -mean(w.t, w["i(vbuf)"], start, start + n * T) * vdd;
        print_figure("edge_ps", edge * 1e12);
        print_figure("duty_err_pct", duty);
        print_figure("delay_ps", delay * 1e12);
        print_figure("power_uw", power * 1e6);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "obuf: %s\n", e.what());
        return 1;
    }
}
