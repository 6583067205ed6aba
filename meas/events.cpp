// events: figures of the events deck (deck B, split at the return into B1 and B2): the output's shortest pulse and
// period through a two-step shift, the reference's loss and return, and the checks of the events' order.
//
//   events WAVES_B1 WAVES_B2 VDD T_REF LSB PRE_COARSE PRE_FINE
//   events --held WAVES_B1 VDD
// PRE_COARSE PRE_FINE is B2's preset. The second form prints the code that B1 held through its stop, as
// "coarse fine", after checking that the reference stopped after lock and that the code at the loads held from 1 ns
// after the stop to the deck's end (the bench presets B2 to it when it differs from B2's first preset).
// Each WAVES holds time, refp, clk_smp, lock, out_en, gate_clr, gs, gr, clk_dll, pa, q, step_req, s0..s7,
// lc0..lc2, lf0..lf3 (the codes at the line's loads) and e2 (the output gate's enable), by these names.
// LSB is the line end's fine step (ps) from the run's own fit.
//
// Events, each required (a missing one is an error, no figure is printed):
//   B1: lock rises and stays up until the stop; out_en rises after it; clk_smp shows the shift (long periods
//       between lock and the stop); the reference stops (gs) holding one code, B2's preset, the selector off state 0;
//       lock falls after the stop within 80 ns (the watchdog's bound is 70 ns, plus the retiming), gate_clr rises
//       after it, and from then to the deck's end clk_smp makes no edge, clk_dll none, the gate's enable is low
//       and the code stays held.
//   B2: before its stop the code at the loads is the preset and the selector is in B1's final state; the reference
//       stops for 100 ns or more (a whole outage), clk_dll makes no edge and gate_clr stays high until the return;
//       after the return lock rises, then out_en, and clk_smp runs to the end.
// clk_smp is read from 5 ns on in both decks: before that the supply's 200 ps ramp (the decks start from zero state)
// passes one glitch of about 0.2 ns, which the chip's reset clears (gate_clr from reset at 2 ns); it is power-up,
// not output.
// Figures: min_pulse_ps and min_period_ps over both decks' clk_smp; shift_ok, lock_ok, phase_ok and out_en_ok
// (1 or 0) as stated beside each; diagnostics.
#include "wave.hpp"
#include <cstdlib>
#include <iostream>

using namespace hesper;

namespace {

double at(const Waves& w, const std::string& name, double t) {
    const auto& y = w[name];
    if (t <= w.t.front()) return y.front();
    for (size_t i = 1; i < w.t.size(); ++i)
        if (w.t[i] >= t) return y[i - 1] + (y[i] - y[i - 1]) * (t - w.t[i - 1]) / (w.t[i] - w.t[i - 1]);
    return y.back();
}

// The code at the line's loads at time t, as coarse * 16 + fine; -1 if a bit is not a clean level.
int code_at(const Waves& w, double t, double vdd) {
    int code = 0;
    const char* bits[] = {"lc2", "lc1", "lc0", "lf3", "lf2", "lf1", "lf0"};
    for (const char* b : bits) {
        const double v = at(w, b, t);
        if (v > 0.8 * vdd) code = code * 2 + 1;
        else if (v < 0.2 * vdd) code = code * 2;
        else return -1;
    }
    return code;
}

// The selector's state at time t: the one hot s line, or -1 if not exactly one is high.
int sel_at(const Waves& w, double t, double vdd) {
    int k = -1;
    for (int j = 0; j < 8; ++j) {
        const double v = at(w, "s" + std::to_string(j), t);
        if (v > 0.8 * vdd) { if (k >= 0) return -1; k = j; }
        else if (v > 0.2 * vdd) return -1;
    }
    return k;
}

// Mean phase of clk_smp's rising edges in [t0, t1] against the reference's rising crossings that start at tr0
// (period T), in (-T/2, T/2] around the first edge's phase, then wrapped to [0, T).
double mean_phase(const std::vector<double>& rises, double t0, double t1, double tr0, double T, int& n) {
    double ref = 0, sum = 0;
    n = 0;
    for (double t : rises) {
        if (t < t0 || t > t1) continue;
        double p = std::fmod(t - tr0, T);
        if (p < 0) p += T;
        if (n == 0) ref = p;
        double d = p - ref;
        if (d > T / 2) d -= T;
        if (d <= -T / 2) d += T;
        sum += ref + d;
        ++n;
    }
    if (n == 0) return 0;
    double m = std::fmod(sum / n, T);
    return m < 0 ? m + T : m;
}

// Shortest high and low pulses and rise-to-rise periods of clk_smp, between whole crossings.
constexpr double T_ON = 5e-9;   // clk_smp is read from here on (power-up glitch before, see above)

void pulses(const Waves& w, double half, double& min_pulse, double& min_period) {
    const auto up = crossings(w, "clk_smp", half, +1, T_ON), dn = crossings(w, "clk_smp", half, -1, T_ON);
    std::vector<std::pair<double, int>> all;
    for (double t : up) all.push_back({t, +1});
    for (double t : dn) all.push_back({t, -1});
    std::sort(all.begin(), all.end());
    for (size_t i = 1; i < all.size(); ++i) min_pulse = std::min(min_pulse, all[i].first - all[i - 1].first);
    for (size_t i = 1; i < up.size(); ++i) min_period = std::min(min_period, up[i] - up[i - 1]);
}

void need(bool ok, const std::string& what) {
    if (!ok) throw std::runtime_error(what);
}

}  // namespace

// B1's held code (coarse * 16 + fine): the code at the loads from 1 ns after the reference's stop to the deck's end.
int held_code(const Waves& b1, double vdd) {
    const auto gs1 = crossings(b1, "gs", 0.5, +1);
    need(!gs1.empty(), "B1: the reference never stopped (the stop waits for lock)");
    const double t_stop1 = gs1.front();
    const auto lk1 = crossings(b1, "lock", vdd / 2, +1);
    need(!lk1.empty() && lk1.front() < t_stop1, "B1: lock never rose before the stop");
    const int code1 = code_at(b1, b1.t.back(), vdd), code1s = code_at(b1, t_stop1 + 1e-9, vdd);
    need(code1 >= 0 && code1 == code1s, "B1: the code at the loads did not hold one code through the stop");
    return code1;
}

int main(int argc, char** argv) {
    try {
        if (argc == 4 && std::string(argv[1]) == "--held") {
            const double vdd = std::atof(argv[3]);
            if (!(vdd > 0.5 && vdd < 1.0)) throw std::runtime_error("bad VDD");
            const int code = held_code(read_wrdata(argv[2]), vdd);
            std::printf("%d %d\n", code / 16, code % 16);
            return 0;
        }
        if (argc != 8) throw std::runtime_error("usage: events WAVES_B1 WAVES_B2 VDD T_REF LSB PRE_COARSE PRE_FINE | events --held WAVES_B1 VDD");
        const Waves b1 = read_wrdata(argv[1]), b2 = read_wrdata(argv[2]);
        const double vdd = std::atof(argv[3]), T = std::atof(argv[4]), lsb = std::atof(argv[5]) * 1e-12;
        const int pre = std::atoi(argv[6]) * 16 + std::atoi(argv[7]);
        if (!(vdd > 0.5 && vdd < 1.0) || !(T > 2e-10 && T < 4e-10)) throw std::runtime_error("bad VDD or T_REF");
        if (!(lsb > 0.5e-12 && lsb < 10e-12)) throw std::runtime_error("bad LSB");
        const double half = vdd / 2;

        // ---------------- B1: lock, shift, stop, loss, clear.
        const double e1 = b1.t.back();
        const auto gs1 = crossings(b1, "gs", 0.5, +1);
        need(!gs1.empty(), "B1: the reference never stopped (the stop waits for lock)");
        const double t_stop1 = gs1.front();
        const auto lk1 = crossings(b1, "lock", half, +1);
        need(!lk1.empty() && lk1.front() < t_stop1, "B1: lock never rose before the stop");
        const double t_lock1 = lk1.front();
        const auto lkf1 = crossings(b1, "lock", half, -1, t_lock1);
        need(!lkf1.empty(), "B1: lock never fell after the stop (loss not detected)");
        const double t_loss1 = lkf1.front();
        need(t_loss1 > t_stop1, "B1: lock fell before the reference stopped");
        need(t_loss1 - t_stop1 < 80e-9, "B1: lock fell more than 80 ns after the stop");
        need(crossings(b1, "lock", half, +1, t_loss1).empty(), "B1: lock rose again during the stop");
        const auto oe1 = crossings(b1, "out_en", half, +1);
        need(!oe1.empty() && oe1.front() > t_lock1 && oe1.front() < t_stop1, "B1: out_en did not rise after lock");
        const auto oef1 = crossings(b1, "out_en", half, -1, oe1.front());
        need(!oef1.empty() && oef1.front() > t_stop1, "B1: out_en did not fall after the stop");
        const auto gc1 = crossings(b1, "gate_clr", half, +1, t_stop1);
        need(!gc1.empty() && gc1.front() > t_loss1, "B1: gate_clr did not rise after the loss");
        need(crossings(b1, "clk_dll", half, 0, t_stop1 + 1e-9).empty(), "B1: clk_dll made an edge during the stop");
        need(crossings(b1, "clk_smp", half, 0, t_stop1 + 1e-9).empty(), "B1: clk_smp made an edge during the stop");
        need(at(b1, "e2", e1) < 0.2 * vdd, "B1: the output gate's enable is not cleared at the end");
        const int code1 = held_code(b1, vdd);
        need(code1 == pre, "B1: its held code (" + std::to_string(code1) + ") is not B2's preset (" +
                               std::to_string(pre) + ")");
        const int sel1 = sel_at(b1, e1, vdd), sel1s = sel_at(b1, t_stop1 + 1e-9, vdd);
        need(sel1 >= 0 && sel1 == sel1s, "B1: the selector did not hold one state through the stop");
        const bool q1 = at(b1, "q", e1) > half;

        // The shift: clk_smp periods from the re-enable to the stop.
        const auto rs1 = crossings(b1, "clk_smp", half, +1, T_ON);
        need(rs1.size() > 20, "B1: clk_smp does not run");
        need(rs1.front() > oe1.front(), "B1: clk_smp rose before out_en");
        std::vector<double> longp;
        double t_shift_end = 0;
        for (size_t i = 1; i < rs1.size(); ++i) {
            const double per = rs1[i] - rs1[i - 1];
            if (per > T + T / 16) { longp.push_back(per); t_shift_end = rs1[i]; }
        }
        need(!longp.empty(), "B1: no long clk_smp period: the shift did not happen");
        need(sel1 == 2, "B1: the selector is in state " + std::to_string(sel1) + " after SHIFT = 2, not 2");
        bool shift_ok = longp.size() == 2;
        for (double p : longp) shift_ok = shift_ok && std::fabs(p - (T + T / 8)) <= lsb;

        // Phase before the loss: from 2 ns after the shift to 1 ns before the stop.
        const auto rr1 = crossings(b1, "refp", half, +1);
        need(!rr1.empty(), "B1: no reference edge");
        int n_before = 0;
        const double ph_before = mean_phase(rs1, t_shift_end + 2e-9, t_stop1 - 1e-9, rr1.front(), T, n_before);
        need(n_before >= 10, "B1: fewer than 10 clk_smp edges between the shift and the stop");

        // ---------------- B2: held state, return, relock, re-enable.
        const double e2 = b2.t.back();
        const auto gs2 = crossings(b2, "gs", 0.5, +1);
        need(!gs2.empty(), "B2: the reference never stopped (the stop waits for the preset code and the steps)");
        const double t_stop2 = gs2.front();
        const auto gr2 = crossings(b2, "gr", 0.5, +1);
        need(!gr2.empty() && gr2.front() > t_stop2, "B2: the reference did not return after its stop");
        const auto rr2 = crossings(b2, "refp", half, +1, gr2.front());
        need(!rr2.empty(), "B2: no reference edge after the return");
        const double t_ret = rr2.front();
        const int code2 = code_at(b2, t_ret - 0.5e-9, vdd), sel2 = sel_at(b2, t_ret - 0.5e-9, vdd);
        const bool q2 = at(b2, "q", t_ret - 0.5e-9) > half;
        need(code2 == code1, "B2: the held code at the loads (" + std::to_string(code2) + ") is not B1's final code (" +
                                 std::to_string(code1) + ")");
        need(sel2 == sel1 && q2 == q1, "B2: the held selector state is not B1's final state");
        need(code_at(b2, t_stop2 + 1e-9, vdd) == code1, "B2: the code changed during the stop");
        need(crossings(b2, "clk_dll", half, 0, t_stop2 + 1e-9, t_ret).empty(),
             "B2: clk_dll made an edge during the stop");
        need(crossings(b2, "gate_clr", half, -1, 1e-9, t_ret).empty() && at(b2, "gate_clr", t_ret) > half,
             "B2: gate_clr fell before the return (the watchdog left lost)");
        need(crossings(b2, "clk_smp", half, 0, T_ON, t_ret).empty(), "B2: clk_smp made an edge before the return");
        // The held DLL (divider mid-count, code drivers, selector, leakage) must come back after a whole outage:
        // B2's own stop, not B1's tail added to it, lasts 100 ns or more.
        const double stop_own = t_ret - t_stop2, stop_total = (e1 - t_stop1) + stop_own;
        need(stop_own >= 100e-9, "B2: its own stop (" + std::to_string(stop_own * 1e9) +
                                     " ns) is shorter than 100 ns");

        const auto lk2 = crossings(b2, "lock", half, +1);
        need(!lk2.empty(), "B2: lock never requalified");
        const double t_lock2 = lk2.front();
        need(crossings(b2, "lock", half, -1, t_lock2).empty(), "B2: lock fell after requalifying");
        const auto oe2 = crossings(b2, "out_en", half, +1);
        need(!oe2.empty(), "B2: out_en never rose (no re-enable)");
        const double t_oen2 = oe2.front();
        const auto gcf2 = crossings(b2, "gate_clr", half, -1, t_ret);
        need(!gcf2.empty(), "B2: gate_clr never fell after the return");
        const auto rs2 = crossings(b2, "clk_smp", half, +1, T_ON);
        need(!rs2.empty() && rs2.front() > t_oen2, "B2: clk_smp rose before the re-enable");
        need(e2 - t_oen2 >= 20e-9, "B2: the deck ended less than 20 ns after the re-enable");

        // lock_ok: lock low from the loss's detection to B1's end and in B2 until after the return, then up.
        const bool lock_ok = at(b1, "lock", e1) < half && at(b2, "lock", t_ret) < half && t_lock2 > t_ret &&
                             crossings(b2, "lock", half, +1, 0, t_ret).empty();
        // out_en_ok: out_en low in B2 until lock requalified, rising after it; the first clk_smp pulse after the
        // re-enable a whole high phase (as long as the shortest high phase of the locked output before the loss,
        // less one LSB): the gate opened on a falling edge of the selected phase.
        const auto fs2 = crossings(b2, "clk_smp", half, -1, rs2.front());
        need(!fs2.empty(), "B2: clk_smp's first pulse after the re-enable never fell");
        const double first_high = fs2.front() - rs2.front();
        const auto fs1 = crossings(b1, "clk_smp", half, -1, t_shift_end + 2e-9, t_stop1 - 1e-9);
        double high_ref = 1;
        for (double tf : fs1) {
            double tr = -1;
            for (double t : rs1) if (t < tf) tr = t;
            if (tr > t_shift_end) high_ref = std::min(high_ref, tf - tr);
        }
        need(high_ref < 1, "B1: no whole high phase of clk_smp before the stop");
        const bool out_en_ok = t_oen2 > t_lock2 && crossings(b2, "out_en", half, +1, 0, t_lock2).empty() &&
                               first_high >= high_ref - lsb;

        // phase_ok: clk_smp's phase against the reference after the re-enable equals the phase before the loss.
        int n_after = 0;
        const double ph_after = mean_phase(rs2, t_oen2 + 1e-9, e2, t_ret, T, n_after);
        need(n_after >= 10, "B2: fewer than 10 clk_smp edges after the re-enable");
        double dph = ph_after - ph_before;
        if (dph > T / 2) dph -= T;
        if (dph <= -T / 2) dph += T;
        // No stray step: every period after the re-enable is T within one LSB.
        int stray = 0;
        for (size_t i = 1; i < rs2.size(); ++i)
            if (std::fabs(rs2[i] - rs2[i - 1] - T) > lsb) ++stray;
        const bool phase_ok = std::fabs(dph) <= lsb && stray == 0;

        // Shortest pulse and period over both decks.
        double min_pulse = 1, min_period = 1;
        pulses(b1, half, min_pulse, min_period);
        pulses(b2, half, min_pulse, min_period);

        print_figure("min_pulse_ps", min_pulse * 1e12);
        print_figure("min_period_ps", min_period * 1e12);
        print_figure("shift_ok", shift_ok ? 1 : 0);
        print_figure("lock_ok", lock_ok ? 1 : 0);
        print_figure("phase_ok", phase_ok ? 1 : 0);
        print_figure("out_en_ok", out_en_ok ? 1 : 0);
        print_figure("shift_periods", static_cast<double>(longp.size()));
        print_figure("shift_period1_ps", longp[0] * 1e12);
        if (longp.size() > 1) print_figure("shift_period2_ps", longp[1] * 1e12);
        print_figure("fine_lsb_ps", lsb * 1e12);
        print_figure("phase_before_ps", ph_before * 1e12);
        print_figure("phase_after_ps", ph_after * 1e12);
        print_figure("phase_diff_ps", std::fabs(dph) * 1e12);
        print_figure("stray_periods", stray);
        print_figure("first_high_ps", first_high * 1e12);
        print_figure("lock_b1_ns", t_lock1 * 1e9);
        print_figure("stop_b1_ns", t_stop1 * 1e9);
        print_figure("loss_latency_ns", (t_loss1 - t_stop1) * 1e9);
        print_figure("clear_latency_ns", (gc1.front() - t_stop1) * 1e9);
        print_figure("stop_b2_ns", t_stop2 * 1e9);
        print_figure("stop_b2_own_ns", stop_own * 1e9);
        print_figure("stop_total_ns", stop_total * 1e9);
        print_figure("return_b2_ns", t_ret * 1e9);
        print_figure("relock_ns", (t_lock2 - t_ret) * 1e9);
        print_figure("reenable_ns", (t_oen2 - t_ret) * 1e9);
        print_figure("held_code", code1);
        print_figure("held_select", sel1);
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "events: " << e.what() << "\n";
        return 1;
    }
}
