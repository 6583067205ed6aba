// ogate bench measurement: the shortest high pulse of the gate's output against the input's high phase, a clear
// arriving in a high phase of the running clock and one with the clock stopped low, and delay, duty error and
// power while enabled and running.
// usage: ogate WAVES VDD T TA TB TS TCLR_ON TRESTART TCLR_OFF TEND
#include "wave.hpp"
#include <cstdlib>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc != 11) throw std::runtime_error("usage: ogate WAVES VDD T TA TB TS TCLR_ON TRESTART TCLR_OFF TEND");
        const Waves w = read_wrdata(argv[1]);
        const double vdd = std::atof(argv[2]), T = std::atof(argv[3]);
        const double ta = std::atof(argv[4]), tb = std::atof(argv[5]), ts = std::atof(argv[6]),
                     tc1 = std::atof(argv[7]), tr = std::atof(argv[8]), tc2 = std::atof(argv[9]),
                     tend = std::atof(argv[10]);
        const double mid = vdd / 2, t0 = 0.6e-9;  // after the power-up clear
        const auto in_r = crossings(w, "v(in)", mid, +1, t0), in_f = crossings(w, "v(in)", mid, -1, t0);
        const auto out_r = crossings(w, "v(out)", mid, +1, t0), out_f = crossings(w, "v(out)", mid, -1, t0);

        // every high pulse of out, ended by a fall (the clr case included: it ends a long high)
        double min_pulse = 1e9;
        int pulses = 0;
        const double tlast = w.t.back() - T;  // a rise in the last period may have no fall yet
        for (double r : out_r) {
            if (r > tlast) break;
            const double f = next_crossing(out_f, r, "output fall");
            min_pulse = std::min(min_pulse, f - r);
            ++pulses;
        }
        if (pulses == 0) throw std::runtime_error("the gate never passed a pulse");
        double in_high = 1e9;
        for (double r : in_r) {
            if (r > tlast) break;
            const double f = next_crossing(in_f, r, "input fall");
            if (f - r < 2 * T) in_high = std::min(in_high, f - r);  // not the stopped phase
        }
        // every input rise before the stop: out must pulse there exactly when en was high at the input fall two
        // falls earlier (flop 1 samples it there, flop 2 one period later); an en edge within 40 ps of that fall
        // may go either way and is not judged
        const auto en_x = crossings(w, "v(en)", mid, 0, t0);
        const auto& ven = w["v(en)"];
        auto en_at = [&](double x) {
            size_t i = std::lower_bound(w.t.begin(), w.t.end(), x) - w.t.begin();
            return ven[std::min(i, ven.size() - 1)] > mid;
        };
        int gate_errors = 0, judged = 0;
        for (double r : in_r) {
            if (r > ta || r > tlast) break;
            std::vector<double> falls;
            for (double f : in_f)
                if (f < r) falls.push_back(f);
            if (falls.size() < 2) continue;
            const double f2 = falls[falls.size() - 2];
            bool near = false;
            for (double x : en_x) near = near || std::fabs(x - f2) < 40e-12;
            if (near) continue;
            bool pulsed = false;
            for (double o : out_r) pulsed = pulsed || (o > r - 5e-12 && o < r + T / 4);
            gate_errors += (pulsed != en_at(f2));
            ++judged;
        }
        if (judged < 40) throw std::runtime_error("too few input periods judged");
        const auto& vo = w["v(out)"];
        auto vmax = [&](const std::vector<double>& y, double x0, double x1) {
            double m = -1;
            for (size_t i = 0; i < w.t.size(); ++i)
                if (w.t[i] > x0 && w.t[i] < x1) m = std::max(m, y[i]);
            if (m < 0) throw std::runtime_error("no samples in a window");
            return m;
        };
        // clr rising in a high phase of the running clock: the pulse in flight ends with the input's fall (whole),
        // out stays low while clr is high, and comes back after clr falls
        const double tca = next_crossing(crossings(w, "v(clr)", mid, +1, t0), t0, "clr rise");
        if (std::fabs(tca - ta) > 40e-12) throw std::runtime_error("first clr rise is not where the bench put it");
        const double ir_a = *(std::upper_bound(in_r.begin(), in_r.end(), tca) - 1);
        const double if_a = next_crossing(in_f, tca, "input fall after clr");
        const bool in_high_at_clr = if_a - ir_a < T && ir_a < tca;
        const double or_a = next_crossing(out_r, ir_a - 5e-12, "output rise of the pulse in flight");
        const double of_a = next_crossing(out_f, or_a, "output fall of the pulse in flight");
        const double d_fall = of_a - if_a;  // the output follows the input's fall, not clr
        const bool whole = in_high_at_clr && or_a < tca && d_fall > 0 && d_fall < 40e-12;
        const bool held_low = vmax(vo, of_a + 30e-12, tb + 1e-12) < 0.1 * vdd;
        const bool back_a = next_crossing(out_r, tb, "output rise after the first clr") < ts;
        const int clr_in_high_ok = whole && held_low && back_a;
        // clr with the clock stopped low: en2 falls at once; the clock returns under clr and no pulse passes;
        // after clr falls out comes back
        const auto& ve2 = w["v(xdut.e2)"];
        double e2_before = 0;
        for (size_t i = 0; i < w.t.size(); ++i)
            if (w.t[i] <= tc1 - 20e-12) e2_before = ve2[i];
        const double tclr = next_crossing(crossings(w, "v(clr)", mid, +1, ts), ts, "clr rise (clock stopped)");
        const double te2 = next_crossing(crossings(w, "v(xdut.e2)", mid, -1, ts), tclr - 1e-12, "en2 fall after clr");
        const double clr_delay = te2 - tclr;
        const bool stopped_low = vmax(w["v(in)"], ts + 50e-12, tr - 1e-12) < 0.1 * vdd;
        const bool no_pulse = vmax(vo, tclr, tc2 + 1e-12) < 0.1 * vdd;
        const bool back_c = next_crossing(out_r, tc2, "output rise after clr (stopped case)") < tend;
        const int clr_ok = e2_before > 0.9 * vdd && stopped_low && clr_delay < 50e-12 && no_pulse && back_c;
        // running and enabled after the restart: the last 4 periods
        const double a = tend - 4.5 * T, b = tend - 0.5 * T;
        const double ir = next_crossing(in_r, a, "input rise"), ifl = next_crossing(in_f, ir, "input fall");
        const double dr = next_crossing(out_r, ir, "output rise") - ir;
        const double df = next_crossing(out_f, ifl, "output fall") - ifl;
        if (next_crossing(out_r, tr, "output rise after the restart") > tend)
            throw std::runtime_error("no output after the restart");
        const double p0 = next_crossing(in_r, a, "input rise"), p1 = p0 + 3 * T;
        const double power = -mean(w.t, w["i(vgt)"], p0, p1) * vdd;
        (void)b;

        print_figure("min_pulse_ps", min_pulse * 1e12);
        print_figure("in_high_ps", in_high * 1e12);
        print_figure("out_pulses", pulses);
        print_figure("gate_errors", gate_errors);
        print_figure("clr_in_high_ok", clr_in_high_ok);
        print_figure("clr_in_high_fall_ps", d_fall * 1e12);
        print_figure("clr_ok", clr_ok);
        print_figure("clr_delay_ps", clr_delay * 1e12);
        print_figure("delay_ps", 0.5 * (dr + df) * 1e12);
        print_figure("duty_err_pct", std::fabs(df - dr) / T * 100);
        print_figure("power_uw", power * 1e6);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "ogate: %s\n", e.what());
        return 1;
    }
}
