// deskew bench measurement: delay of hesper_dskew at each code, span, largest step, monotonicity, the duty
// error the block adds (at its output and at hesper_obuf's second stage), the shortest output pulse of the run and
// the block's power at the longest code.
// usage: deskew WAVES VDD T T0 HOLD N
//   code k is held over [T0 + k*HOLD*T, T0 + (k+1)*HOLD*T) and measured in its last period.
#include "wave.hpp"
#include <cstdlib>
#include <iostream>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc != 7) throw std::runtime_error("usage: deskew WAVES VDD T T0 HOLD N");
        const Waves w = read_wrdata(argv[1]);
        const double vdd = std::atof(argv[2]), T = std::atof(argv[3]), t0 = std::atof(argv[4]);
        // HOLD and N are whole counts: a garbled or non-positive one is an error, never a zero.
        auto count = [](const char* a, const char* what) {
            char* end = nullptr;
            const long v = std::strtol(a, &end, 10);
            if (end == a || *end != '\0' || v < 1 || v > 1000) throw std::runtime_error(std::string("bad ") + what + ": " + a);
            return int(v);
        };
        const int hold = count(argv[5], "HOLD"), n = count(argv[6], "N");
        if (n < 2) throw std::runtime_error("N must be at least 2 codes");
        const double mid = vdd / 2;
        const auto in_r = crossings(w, "v(in)", mid, +1), in_f = crossings(w, "v(in)", mid, -1);
        const auto out_r = crossings(w, "v(out)", mid, +1), out_f = crossings(w, "v(out)", mid, -1);
        const auto o2_r = crossings(w, "v(xobuf.x2)", mid, +1), o2_f = crossings(w, "v(xobuf.x2)", mid, -1);

        std::vector<double> delay(n);
        double duty_out = 0, duty_load = 0;
        for (int k = 0; k < n; ++k) {
            const double a = t0 + ((k + 1) * hold - 1) * T, b = a + T;  // the measured period
            const double ir = next_crossing(in_r, a, "input rise"), ifl = next_crossing(in_f, ir, "input fall");
            if (ifl > b + T) throw std::runtime_error("input edges missing at code " + std::to_string(k));
            const double dr = next_crossing(out_r, ir, "output rise") - ir;
            const double df = next_crossing(out_f, ifl, "output fall") - ifl;
            const double lr = next_crossing(o2_r, ir, "load rise") - ir;
            const double lf = next_crossing(o2_f, ifl, "load fall") - ifl;
            delay[k] = 0.5 * (dr + df);
            // the high time grows by (fall delay - rise delay): the duty error in percent of the period
            duty_out = std::max(duty_out, std::fabs(df - dr) / T * 100);
            duty_load = std::max(duty_load, std::fabs(lf - lr) / T * 100);
            std::fprintf(stderr, "code %2d delay %.2f ps rise %.2f fall %.2f (after load %.2f %.2f)\n", k,
                         delay[k] * 1e12, dr * 1e12, df * 1e12, lr * 1e12, lf * 1e12);
        }
        double lsb_max = 0;
        int monotonic = 1;
        for (int k = 1; k < n; ++k) {
            const double step = delay[k] - delay[k - 1];
            if (step <= 0) monotonic = 0;
            lsb_max = std::max(lsb_max, std::fabs(step));
        }
        // shortest high or low pulse at the output over the whole run (code changes at any moment included)
        double min_pulse = 1e9;
        for (double r : out_r) {
            if (r < t0) continue;
            for (double f : out_f)
                if (f > r) { min_pulse = std::min(min_pulse, f - r); break; }
        }
        for (double f : out_f) {
            if (f < t0) continue;
            for (double r : out_r)
                if (r > f) { min_pulse = std::min(min_pulse, r - f); break; }
        }
        const double tn = t0 + n * hold * T;
        const long expected = std::lround((tn - t0) / T);
        long seen = 0;
        for (double r : out_r) seen += (r > t0 && r < tn);
        // power at code 31: supply current over its last two periods
        const double pa = t0 + ((n - 1) * hold + 1) * T, pb = pa + 2 * T;
        const double power = -mean(w.t, w["i(vdsk)"], pa, pb) * vdd;

        print_figure("span_ps", (delay[n - 1] - delay[0]) * 1e12);
        print_figure("lsb_max_ps", lsb_max * 1e12);
        print_figure("monotonic", monotonic);
        // duty_err_pct is judged where the next gates have switched (after two obuf-like stages, whose own share
        // with fast input edges is small and is counted again in the obuf bench): the block's slow output edges
        // cross vdd/2 at a time the next stage's threshold does not follow. The figure at the block's own output
        // node is printed beside it.
        print_figure("duty_err_pct", duty_load);
        print_figure("duty_err_out_pct", duty_out);
        print_figure("delay_min_ps", delay[0] * 1e12);
        print_figure("delay_max_ps", delay[n - 1] * 1e12);
        print_figure("min_pulse_ps", min_pulse * 1e12);
        print_figure("output_edges_missing", std::labs(seen - expected));
        print_figure("power_uw", power * 1e6);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "deskew: %s\n", e.what());
        return 1;
    }
}
