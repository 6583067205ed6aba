// loop: figures of the loop deck (deck A): the locked error of the line end against the reference, the analog
// power over the locked window, and the events that must have happened for the figures to count.
//
//   loop WAVES VDD T_REF
// WAVES holds time, ph0, ph8, clk_smp, lock, out_en, ivdd, ph7 (named by the deck's wrdata header).
//
// Locked window: 48 clk_dll cycles (384 reference cycles, eight periods of the 6-cycle dither), starting 8 clk_dll
// cycles after the lock flag rises. Locked error = mean over the window of (rise of ph8 from edge n) - (rise of ph0 at
// edge n+1); each ph8 rise is paired with the nearest ph0 rise, which is edge n+1 while |error| < T/2.
// Events: lock rises and stays up through the window; out_en rises; clk_smp runs through the window with every
// period T (the selector makes no step in this deck).
// Dither at the worst phase: in lock the loop alternates between two adjacent codes, and phase k moves by (k+1)/8
// of the line's step against the reference, so ph7 (ibuf and seven cells, the selector's last input) moves by the
// whole step. Its time-interval error against the reference over the locked window: TIE_i = t_i - t_0 - n_i T for
// the ph7 rises t_i (n_i the nearest whole number of periods), less its mean; printed peak to peak, with the
// strongest tone of its spectrum between two cycles of the window and half the reference rate (a DFT on a 0.25 MHz
// grid, amplitude 2|X|/N) and that tone's sideband on a 1.6 GHz full-scale input sampled by clk_smp:
// 20 log10(pi f_in A) dBc for a tone of amplitude A (small-angle phase modulation). The path after the selector
// holds its codes here (ideal supply), so it adds a constant delay to ph7's motion.
#include "wave.hpp"
#include <cmath>
#include <cstdlib>
#include <iostream>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc != 4) throw std::runtime_error("usage: loop WAVES VDD T_REF");
        const Waves w = read_wrdata(argv[1]);
        const double vdd = std::atof(argv[2]), T = std::atof(argv[3]);
        if (!(vdd > 0.5 && vdd < 1.0) || !(T > 2e-10 && T < 4e-10)) throw std::runtime_error("bad VDD or T_REF");
        const double half = vdd / 2, tclk = 8 * T, t_end = w.t.back();

        const auto lock_up = crossings(w, "lock", half, +1);
        if (lock_up.empty()) throw std::runtime_error("the loop never locked");
        const double t_lock = lock_up.front();
        const double w0 = t_lock + 8 * tclk, w1 = w0 + 48 * tclk;
        if (w1 > t_end) throw std::runtime_error("the locked window ends after the run: lock came too late");
        if (!crossings(w, "lock", half, -1, t_lock, w1).empty()) throw std::runtime_error("lock fell in the window");
        if (crossings(w, "out_en", half, +1).empty()) throw std::runtime_error("out_en never rose");

        // Locked error.
        const auto r8 = line_end_errors(w, half, T, w0, w1);
        if (r8.size() < 370) throw std::runtime_error("too few ph8 edges in the window");
        double sum = 0;
        for (const auto& e : r8) sum += e.second;
        const double err = sum / r8.size();

        // Power of the analog supply over the window (the logic runs in d_cosim and draws nothing from it).
        const double p = -mean(w.t, w["ivdd"], w0, w1) * vdd;
        if (!(p > 0)) throw std::runtime_error("no supply power measured");

        // clk_smp in the window: every period T (no step of the selector).
        const auto rs = crossings(w, "clk_smp", half, +1, w0, w1);
        if (rs.size() < 370) throw std::runtime_error("clk_smp does not run through the window");
        int bad = 0;
        for (size_t i = 1; i < rs.size(); ++i)
            if (std::fabs(rs[i] - rs[i - 1] - T) > 8e-12) ++bad;
        if (bad) throw std::runtime_error(std::to_string(bad) + " clk_smp periods in the window are not T");

        // Dither at the worst phase (ph7).
        const auto r7 = crossings(w, "ph7", half, +1, w0, w1);
        if (r7.size() < 370) throw std::runtime_error("too few ph7 edges in the window");
        std::vector<double> tie(r7.size());
        double tie_mean = 0;
        for (size_t i = 0; i < r7.size(); ++i) {
            const double n = std::round((r7[i] - r7[0]) / T);
            if (std::fabs(r7[i] - r7[0] - n * T) > T / 4) throw std::runtime_error("a ph7 rise is off the period grid");
            tie[i] = r7[i] - r7[0] - n * T;
            tie_mean += tie[i] / r7.size();
        }
        double tmin = 1, tmax = -1;
        for (auto& x : tie) {
            x -= tie_mean;
            tmin = std::min(tmin, x);
            tmax = std::max(tmax, x);
        }
        const double f_lo = 2 / (r7.back() - r7.front()), f_hi = 0.5 / T, f_in = 1.6e9;
        double best_a = 0, best_f = 0;
        for (double f = f_lo; f <= f_hi; f += 0.25e6) {
            double re = 0, im = 0;
            for (size_t i = 0; i < r7.size(); ++i) {
                const double ph = 2 * M_PI * f * (r7[i] - r7[0]);
                re += tie[i] * std::cos(ph);
                im -= tie[i] * std::sin(ph);
            }
            const double a = 2 * std::hypot(re, im) / r7.size();
            if (a > best_a) best_a = a, best_f = f;
        }
        if (!(best_a > 0)) throw std::runtime_error("no dither tone found at ph7");

        print_figure("lock_error_ps", std::fabs(err) * 1e12);
        print_figure("lock_error_signed_ps", err * 1e12);
        print_figure("analog_power_uw", p * 1e6);
        print_figure("lock_time_ns", t_lock * 1e9);
        print_figure("dither_tie_pp_ps", (tmax - tmin) * 1e12);
        print_figure("dither_tone_mhz", best_f * 1e-6);
        print_figure("dither_tone_ps", best_a * 1e12);
        print_figure("dither_spur_dbc", 20 * std::log10(M_PI * f_in * best_a));
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "loop: " << e.what() << "\n";
        return 1;
    }
}
