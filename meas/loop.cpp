// loop: figures of the loop deck (deck A): the locked error of the line end against the reference, the analog
// power over the locked window, and the events that must have happened for the figures to count.
//
//   loop WAVES VDD T_REF
// WAVES holds time, ph0, ph8, clk_smp, lock, out_en, ivdd (in that order of names, from the deck's wrdata).
//
// Locked window: 48 clk_dll cycles (384 reference cycles, eight periods of the 6-cycle dither), starting 8 clk_dll
// cycles after the lock flag rises. Locked error = mean over the window of (rise of ph8 from edge n) - (rise of ph0 at
// edge n+1); each ph8 rise is paired with the nearest ph0 rise, which is edge n+1 while |error| < T/2.
// Events: lock rises and stays up through the window; out_en rises; clk_smp runs through the window with every
// period T (the selector makes no step in this deck).
#include "wave.hpp"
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

        print_figure("lock_error_ps", std::fabs(err) * 1e12);
        print_figure("lock_error_signed_ps", err * 1e12);
        print_figure("analog_power_uw", p * 1e6);
        print_figure("lock_time_ns", t_lock * 1e9);
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "loop: " << e.what() << "\n";
        return 1;
    }
}
