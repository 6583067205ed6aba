// select bench measurement: the phase selector, toggle flop and ring on ideal phases.
// usage: select VDD WAVES_1 T_1_PS [WAVES_2 T_2_PS ...] [--lost NAME WAVES T_PS T_OPEN_PS ...]
//   (one waveform file per reference frequency; after --lost, the starts from a lost ring state, each at a
//   frequency that one of the first files has)
//
// In ring state k (s[k] hot) pa must be ph k and pb ph k+1. With ideal phases, ph j rises at t0 + j T/8 + n T,
// so a pa edge names its phase by j = round((t - t0 - d) / (T/8)) mod 8, where d is the selector's path delay
// taken from the first pa rise after reset (state 0, pa = ph0). Figures, worst over both frequencies:
//   spacing_err_ps   max over the settled pa rises of |(first pb rise after it) - (pa rise) - T/8|; a pa rise is
//                    settled when no q edge came in the period before it. (In the period after a step the idle
//                    half, now pb's, may still pass its old phase for a moment when the ring settles after that
//                    phase rises, 3T/8 after pb's fall: a stray pb pulse, which the tflop ignores by design.)
//   switch_delay_ps  max over steps of (pb fall -> the later of q and qb crossing vdd/2) + the 2:1's data delay
//                    (pa rise - the selected half's rise): the time after which pa follows the new half
//   phase_spread_ps  max - min over every pa rise of (pa rise - rise of the state's phase ph k): how evenly the
//                    eight output phases are spaced (worst frequency)
//   ring_settle_ps   max over steps of (pb fall -> the last select crossing of that step)
//   mbb_overlap_ps   min over steps of (old select's fall - new select's rise); > 0: make before break
//   min_pulse_ps     shortest pa high or low pulse after reset release
//   min_period_ps    shortest pa period (rise to rise), both frequencies
//   period_short_ps  max over the frequencies of T - (shortest pa period), or 0: a step never shortens a period
//   step_err_ps      max over the steps of |lengthened period - (T + T/8)|
//   steps_ok         1 if the states at pa's rises run 0,1,..,7,0, pa and pb carry the state's phases at every
//                    rise, and every period is T except exactly one T + T/8 per step (each within 3 ps); else 0
//   power_uw         mean supply power of the three blocks over the last three periods of the first run
// The lost-state starts (no reset: the ring's latches and the toggle flop start from a given pattern, and req
// changes once after T_OPEN, the time at which the output gate would open):
//   lost_onehot_ps   worst over the starts of the time from the start after which the selects are one-hot, the
//                    overlap of the step's make-before-break left out
//   lost_min_pulse_ps  shortest pa high or low pulse after T_OPEN, over the starts
//   lost_restored    1 when every start is one-hot by the end of its one step (T/2 after the pb fall that moves
//                    q), makes exactly one q edge after T_OPEN, steps from the state it holds to the next with
//                    one pa period of T + T/8, and after the step has pa on the state's phase at every rise, pb on
//                    the next at every settled rise and every pa period within 3 ps of T; else 0 (a measured
//                    figure, which its row judges: the stepping runs' figures stand beside it)
// Any missing event (no edge where one must be) is an error: the program exits non-zero.
#include "wave.hpp"

#include <cstdlib>
#include <iostream>
#include <limits>

using namespace hesper;

namespace {

struct Figures {
    double spacing_err = 0, switch_delay = 0, ring_settle = 0, phase_spread = 0, period_short = 0, step_err = 0;
    double mbb = std::numeric_limits<double>::infinity();
    double min_pulse = std::numeric_limits<double>::infinity();
    double min_period = std::numeric_limits<double>::infinity();
    bool steps_ok = true;
    double power = std::numeric_limits<double>::quiet_NaN();
};

double last_before(const std::vector<double>& xs, double t, const std::string& what) {
    double best = -1;
    for (double x : xs)
        if (x <= t) best = x;
    if (best < 0) throw std::runtime_error("no " + what + " before t = " + std::to_string(t * 1e9) + " ns");
    return best;
}

// the state at sample i: the one select above th, or -1 when not one-hot
int state_at_index(const Waves& w, size_t i, double th) {
    int k = -1, n = 0;
    for (int j = 0; j < 8; ++j)
        if (w["v(s" + std::to_string(j) + ")"][i] > th) k = j, ++n;
    return n == 1 ? k : -1;
}

struct Lost {
    double onehot = 0;
    double min_pulse = std::numeric_limits<double>::infinity();
    bool restored = true;
};

// The shortest high or low pulse of pa from its rises and falls; a run may end in a high phase: the last rise
// with no fall after it has no pulse to measure.
double shortest_pulse(const std::vector<double>& pa_r, const std::vector<double>& pa_f) {
    double m = std::numeric_limits<double>::infinity();
    for (double r : pa_r) {
        if (r == pa_r.back() && (pa_f.empty() || pa_f.back() <= r)) break;
        const double f = next_crossing(pa_f, r, "pa fall");
        m = std::min(m, f - r);
        for (double r2 : pa_r)
            if (r2 > f) { m = std::min(m, r2 - f); break; }
    }
    return m;
}

// A start from a lost state at period T, with the selector's path delay d from the reset run at that period.
void analyse_lost(const std::string& name, const std::string& file, double T, double d, double topen, double vdd,
                  Lost& L) {
    const Waves w = read_wrdata(file);
    const double th = vdd / 2, sp = T / 8, tend = w.t.back(), tol = 3e-12;
    const std::string tag = "[lost " + name + "]";
    bool ok = true;
    auto fail = [&](const std::string& why) {
        std::cerr << tag << " " << why << "\n";
        ok = false;
    };
    const double t0 = next_crossing(crossings(w, "v(ph0)", th, +1), 0, "ph0 rise");
    auto phase_of = [&](double t) {
        const double x = (t - t0 - d) / sp;
        return ((static_cast<long>(std::lround(x)) % 8) + 8) % 8;
    };
    auto state_at = [&](double t) {
        size_t i = std::lower_bound(w.t.begin(), w.t.end(), t) - w.t.begin();
        return state_at_index(w, std::min(i, w.t.size() - 1), th);
    };
    const auto pa_r = crossings(w, "v(pa)", th, +1, topen);
    const auto pa_f = crossings(w, "v(pa)", th, -1, topen);
    const auto pb_r = crossings(w, "v(pb)", th, +1, topen);
    const auto pb_f = crossings(w, "v(pb)", th, -1, topen);
    const auto q_x = crossings(w, "v(q)", th, 0, topen);
    L.min_pulse = std::min(L.min_pulse, shortest_pulse(pa_r, pa_f));
    if (q_x.size() != 1) {
        fail("q made " + std::to_string(q_x.size()) + " edges after the gate's opening for one request");
        L.restored = false;
        return;
    }
    const double pbf = last_before(pb_f, q_x[0], "pb fall before the q edge");
    const double wend = pbf + T / 2;  // the end of the step
    // one-hot for good: the last sample outside the step that is not one-hot
    double bad = 0;
    for (size_t i = 0; i < w.t.size(); ++i)
        if (!(w.t[i] > pbf && w.t[i] < wend) && state_at_index(w, i, th) < 0) bad = w.t[i];
    L.onehot = std::max(L.onehot, bad);
    if (bad >= wend) fail("selects not one-hot at t = " + std::to_string(bad * 1e9) + " ns, after the step");
    const int kb = state_at(pbf), ka = state_at(wend);
    std::fprintf(stderr, "%s one-hot from %.1f ps; state %d before the step, %d after\n", tag.c_str(), bad * 1e12,
                 kb, ka);
    if (kb >= 0 && ka != (kb + 1) % 8) fail("the step went from state " + std::to_string(kb) + " to " +
                                             std::to_string(ka));
    // after the step: pa on the state's phase, pb on the next, periods of T
    int rises = 0;
    for (size_t i = 0; i < pa_r.size(); ++i) {
        const double r = pa_r[i];
        if (r < wend || r + T / 2 > tend) continue;
        ++rises;
        const int k = state_at(r);
        if (k != ka) fail("state " + std::to_string(k) + " at the pa rise at " + std::to_string(r * 1e9) + " ns");
        if (phase_of(r) != ka) fail("pa rise at " + std::to_string(r * 1e9) + " ns is ph" +
                                    std::to_string(phase_of(r)));
        // pb from the first settled rise on (a stray pb pulse in the period after the step is by design)
        const double rb = next_crossing(pb_r, r, "pb rise");
        if (r > q_x[0] + T && (rb - r > T / 2 || phase_of(rb) != (ka + 1) % 8))
            fail("pb is not the next phase after the pa rise at " + std::to_string(r * 1e9) + " ns");
        if (i > 0 && pa_r[i - 1] >= wend && std::fabs(r - pa_r[i - 1] - T) >= tol)
            fail("period " + std::to_string((r - pa_r[i - 1]) * 1e12) + " ps after the step");
    }
    if (rises < 2) fail("fewer than two pa rises after the step");
    // the step's period: from the last pa rise before pb's fall to the first after it, T + T/8
    const double r0 = last_before(pa_r, pbf, "pa rise before the step"), r1 = next_crossing(pa_r, pbf, "pa rise after the step");
    if (std::fabs(r1 - r0 - T - sp) >= tol) fail("the step's period is " + std::to_string((r1 - r0) * 1e12) + " ps");
    if (!ok) L.restored = false;
}

double analyse(const std::string& file, double T, double vdd, bool first, Figures& F) {
    const Waves w = read_wrdata(file);
    const double th = vdd / 2, sp = T / 8, tend = w.t.back();
    const int nsteps = 8, tol_ps = 3;
    const double tol = tol_ps * 1e-12;
    char tag[32];
    std::snprintf(tag, sizeof tag, "[%.2f GHz]", 1e-9 / T);

    const double trel = next_crossing(crossings(w, "v(rstb)", th, +1), 0, "reset release");
    const double t0 = next_crossing(crossings(w, "v(ph0)", th, +1), 0, "ph0 rise");
    const auto pa_r = crossings(w, "v(pa)", th, +1, trel + T);
    const auto pa_f = crossings(w, "v(pa)", th, -1, trel + T);
    const auto pb_r = crossings(w, "v(pb)", th, +1, trel + T);
    const auto pb_f = crossings(w, "v(pb)", th, -1, trel + T);
    const auto q_x = crossings(w, "v(q)", th, 0, trel + T);
    const auto qb_x = crossings(w, "v(qb)", th, 0, trel + T);
    const auto he_r = crossings(w, "v(xsel.he)", th, +1);
    const auto ho_r = crossings(w, "v(xsel.ho)", th, +1);
    std::vector<std::vector<double>> s_up(8), s_dn(8), s_x(8);
    for (int j = 0; j < 8; ++j) {
        const std::string n = "v(s" + std::to_string(j) + ")";
        s_up[j] = crossings(w, n, th, +1, trel);
        s_dn[j] = crossings(w, n, th, -1, trel);
        s_x[j] = crossings(w, n, th, 0, trel);
    }
    // the state at time t: the one select above vdd/2, or -1 when not one-hot
    auto state_at = [&](double t) {
        size_t i = std::lower_bound(w.t.begin(), w.t.end(), t) - w.t.begin();
        if (i >= w.t.size()) i = w.t.size() - 1;
        int k = -1, n = 0;
        for (int j = 0; j < 8; ++j)
            if (w["v(s" + std::to_string(j) + ")"][i] > th) k = j, ++n;
        return n == 1 ? k : -1;
    };

    if (pa_r.size() < 20 || pa_f.size() < 20) throw std::runtime_error(std::string(tag) + " pa has too few edges");
    // path delay in state 0 from the first pa rise after reset (before the first request)
    if (state_at(pa_r[0]) != 0) throw std::runtime_error(std::string(tag) + " ring not in state 0 after reset");
    const double d = std::fmod(pa_r[0] - t0, T);
    auto phase_of = [&](double t) {
        const double x = (t - t0 - d) / sp;
        return ((static_cast<long>(std::lround(x)) % 8) + 8) % 8;
    };

    // every pa rise: its phase against the state, pb's spacing, the 2:1's data delay
    std::vector<int> seq;
    std::vector<bool> spaced(8, false);
    double dmux = 0, dmin = 1, dmax = -1;
    for (double r : pa_r) {
        if (r + T / 2 > tend) break;
        const int k = state_at(r);
        if (seq.empty() || seq.back() != k) seq.push_back(k);
        if (k < 0) {
            std::cerr << tag << " selects not one-hot at pa rise t = " << r * 1e9 << " ns\n";
            F.steps_ok = false;
            continue;
        }
        if (phase_of(r) != k) {
            std::cerr << tag << " pa rise at " << r * 1e9 << " ns is ph" << phase_of(r) << " in state " << k << "\n";
            F.steps_ok = false;
        }
        const double dk = r - last_before(crossings(w, "v(ph" + std::to_string(k) + ")", th, +1), r, "phase rise");
        dmin = std::min(dmin, dk), dmax = std::max(dmax, dk);
        const bool odd = w["v(q)"][std::lower_bound(w.t.begin(), w.t.end(), r) - w.t.begin()] > th;
        dmux = std::max(dmux, r - last_before(odd ? ho_r : he_r, r, "selected half's rise"));
        bool settled = true;
        for (double x : q_x) settled = settled && !(x < r && x > r - T);
        if (!settled) continue;
        const double rb = next_crossing(pb_r, r, "pb rise");
        if (rb - r > T / 2) throw std::runtime_error(std::string(tag) + " no pb rise within T/2 of a pa rise");
        if (phase_of(rb) != (k + 1) % 8) {
            std::cerr << tag << " pb rise at " << rb * 1e9 << " ns is ph" << phase_of(rb) << " in state " << k << "\n";
            F.steps_ok = false;
        }
        F.spacing_err = std::max(F.spacing_err, std::fabs(rb - r - sp));
        spaced[k] = true;
    }
    for (int k = 0; k < 8; ++k)
        if (!spaced[k]) throw std::runtime_error(std::string(tag) + " no settled pb - pa in state " + std::to_string(k));
    F.phase_spread = std::max(F.phase_spread, dmax - dmin);
    // the state sequence must be 0,1,..,7,0
    bool seq_ok = seq.size() == nsteps + 1;
    for (size_t i = 0; seq_ok && i < seq.size(); ++i) seq_ok = seq[i] == static_cast<int>(i % 8);
    if (!seq_ok) {
        std::cerr << tag << " state sequence:";
        for (int k : seq) std::cerr << " " << k;
        std::cerr << "\n";
        F.steps_ok = false;
    }

    // periods and pulses
    int lengthened = 0;
    for (size_t i = 0; i + 1 < pa_r.size(); ++i) {
        const double P = pa_r[i + 1] - pa_r[i];
        F.min_period = std::min(F.min_period, P);
        F.period_short = std::max(F.period_short, T - P);
        if (P > T + sp / 2) F.step_err = std::max(F.step_err, std::fabs(P - T - sp));
        if (std::fabs(P - T - sp) < tol) ++lengthened;
        else if (std::fabs(P - T) >= tol) {
            std::cerr << tag << " period " << P * 1e12 << " ps at t = " << pa_r[i] * 1e9 << " ns\n";
            F.steps_ok = false;
        }
    }
    if (lengthened != nsteps) {
        std::cerr << tag << " " << lengthened << " periods of T + T/8 for " << nsteps << " steps\n";
        F.steps_ok = false;
    }
    F.min_pulse = std::min(F.min_pulse, shortest_pulse(pa_r, pa_f));

    // steps: every q edge after reset release
    if (q_x.size() != static_cast<size_t>(nsteps))
        throw std::runtime_error(std::string(tag) + " q made " + std::to_string(q_x.size()) + " edges for " +
                                 std::to_string(nsteps) + " requests");
    double sel_worst = 0;
    for (double tq : q_x) {
        const double pbf = last_before(pb_f, tq, "pb fall before a q edge");
        const double tqb = next_crossing(qb_x, pbf, "qb edge");
        const double sel = std::max(tq, tqb) - pbf;
        sel_worst = std::max(sel_worst, sel);
        F.switch_delay = std::max(F.switch_delay, sel + dmux);
        // ring: the state before, the selects' crossings of this step
        const int k = state_at(pbf);
        if (k < 0) throw std::runtime_error(std::string(tag) + " selects not one-hot before a step");
        const int k1 = (k + 1) % 8;
        double last = 0;
        for (int j = 0; j < 8; ++j)
            for (double x : s_x[j])
                if (x > pbf && x < pbf + T / 2) last = std::max(last, x);
        if (last == 0) throw std::runtime_error(std::string(tag) + " the ring did not move after a step");
        F.ring_settle = std::max(F.ring_settle, last - pbf);
        const double up = next_crossing(s_up[k1], pbf, "new select's rise");
        const double dn = next_crossing(s_dn[k], pbf, "old select's fall");
        F.mbb = std::min(F.mbb, dn - up);
        std::fprintf(stderr, "%s step %d->%d: select %.1f ps, ring settled %.1f ps, overlap %.1f ps after pb fall\n",
                     tag, k, k1, sel * 1e12, (last - pbf) * 1e12, (dn - up) * 1e12);
    }
    std::fprintf(stderr, "%s pa delay from ph k over the states %.2f to %.2f ps\n", tag, dmin * 1e12, dmax * 1e12);
    std::fprintf(stderr, "%s path delay %.1f ps, 2:1 data delay %.1f ps, worst select change %.1f ps\n", tag,
                 d * 1e12, dmux * 1e12, sel_worst * 1e12);

    if (first) F.power = mean(w.t, w["pdd"], tend - 3 * T, tend);
    return d;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::vector<std::string> a(argv + 1, argv + argc);
        size_t lost = std::find(a.begin(), a.end(), "--lost") - a.begin();
        if (a.size() < 3 || lost < 3 || (lost - 1) % 2 != 0 || (lost < a.size() && (a.size() - lost - 1) % 4 != 0))
            throw std::runtime_error("usage: select VDD WAVES T_PS [WAVES T_PS ...] [--lost NAME WAVES T_PS T_OPEN_PS ...]");
        const double vdd = std::stod(a[0]);
        Figures F;
        std::map<std::string, double> delay;  // path delay by period, from the reset runs
        for (size_t i = 1; i + 1 < lost; i += 2) delay[a[i + 1]] = analyse(a[i], std::stod(a[i + 1]) * 1e-12, vdd, i == 1, F);
        Lost L;
        const bool any_lost = lost < a.size();
        for (size_t i = lost + 1; i + 3 < a.size(); i += 4) {
            auto it = delay.find(a[i + 2]);
            if (it == delay.end()) throw std::runtime_error("no reset run at T = " + a[i + 2] + " ps for start " + a[i]);
            analyse_lost(a[i], a[i + 1], std::stod(a[i + 2]) * 1e-12, it->second, std::stod(a[i + 3]) * 1e-12, vdd, L);
        }
        print_figure("spacing_err_ps", F.spacing_err * 1e12);
        print_figure("switch_delay_ps", F.switch_delay * 1e12);
        print_figure("phase_spread_ps", F.phase_spread * 1e12);
        print_figure("ring_settle_ps", F.ring_settle * 1e12);
        print_figure("mbb_overlap_ps", F.mbb * 1e12);
        print_figure("min_pulse_ps", F.min_pulse * 1e12);
        print_figure("min_period_ps", F.min_period * 1e12);
        print_figure("period_short_ps", F.period_short * 1e12);
        print_figure("step_err_ps", F.step_err * 1e12);
        print_figure("steps_ok", F.steps_ok ? 1 : 0);
        print_figure("power_uw", F.power * 1e6);
        if (any_lost) {
            print_figure("lost_onehot_ps", L.onehot * 1e12);
            print_figure("lost_min_pulse_ps", L.min_pulse * 1e12);
            print_figure("lost_restored", L.restored ? 1 : 0);
            if (!L.restored) std::cerr << "select: a start from a lost ring state was not restored\n";
        }
    } catch (const std::exception& e) {
        std::cerr << "select: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
