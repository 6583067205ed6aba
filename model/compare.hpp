// HESPER model against transistors on the loop's answer to a phase step. Each run's trajectory is the line-end
// error in ps at each code change, from the same preset code: the model's from its own line equations at the
// corner's fit (hesper_model step), the transistors' from the deck's own ph0 and ph8 crossings (read_transistor);
// each is taken relative to its own settled mean (the mean over its locked window). Time runs from one update
// interval before each run's first code change after the preset was loaded (the filter's start); the trajectory is
// linear from the preset at that time through the error at each code change.
//   step      : the preset error less the settled mean
//   half time : when the trajectory first reaches half its step
//   slew      : from the start to the later of the two first reversals
//   figure of one model run = max(|half-time difference| x the transistor's mean slew rate to its half point,
//                                 rms difference over the slew,
//                                 |step difference|) / 15 ps x 100
// A model whose step is under 1 ps, or goes the other way, never reaches the transistors' half point: the
// half-time term is then the transistors' whole step.
//
// The model's line is placed only to within a share of an LSB: a noiseless bang-bang loop settles at the midpoint
// of the two codes around its threshold, so where that threshold falls inside one LSB decides which codes the
// slew ends on, and a shift of the line that carries the threshold across a code moves each run's settled mean,
// and so its step and the rms over its slew, by a whole LSB (about a fifth of the 15 ps step) with the slew rate,
// the loop delay, the turn and the dither unchanged. The fit does not place the line that well (its check codes
// miss by up to about 0.9 ps, and the deck's line in the whole DLL sits about a ps from the fit's). So the model
// runs with its line moved by k/20 of its LSB, k = -10..10 (half an LSB either way), and
//   step_diff_pct = the least figure over those runs (to 0.01 point), printed with its offset.
// The same model with its line anywhere within half an LSB then scores near zero, and a line with every code
// weight 15% off scores over 20% at every offset (compare_test).
// Printed apart: the figure at the fit's own line, the largest over the offsets, the settled means (threshold) and
// the dither's period and peak-to-peak amplitude.
#pragma once

#include "blocks.hpp"
#include "../meas/wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace hesper {

constexpr double STEP_REF_PS = 15.0;     // the preset step of the loop deck

struct Traj {
    double e0 = 0;                       // error at the preset code, before the first change
    std::vector<double> t, e;            // code changes: time (ns, from the first change) and the new error (ps)
    double t_lock = -1;                  // lock rise (ns, same origin)
    double t_end = 0;                    // end of the record (ns, same origin)
};

// A jump larger than any single update of the filter (one fine LSB, a carry or a borrow: under 5 ps) is the
// preset being loaded; the trajectory starts from the last such jump before lock.
constexpr double PRESET_JUMP_PS = 8.0;

// From a per-cycle list (absolute time ns, error ps, lock): keeps the changes after the preset.
inline Traj traj_from_samples(const std::vector<double>& t, const std::vector<double>& e, const std::vector<int>& lock) {
    if (t.size() < 4) throw std::runtime_error("trajectory too short");
    Traj r;
    size_t p = 0;
    for (size_t i = 1; i < t.size() && !lock[i]; ++i)
        if (std::fabs(e[i] - e[i - 1]) > PRESET_JUMP_PS) p = i;
    r.e0 = e[p];
    double t1 = -1;
    for (size_t i = p + 1; i < t.size(); ++i) {
        if (e[i] != e[i - 1]) {
            if (t1 < 0) t1 = t[i];
            r.t.push_back(t[i] - t1);
            r.e.push_back(e[i]);
        }
        if (t1 >= 0 && r.t_lock < 0 && lock[i] && !lock[i - 1]) r.t_lock = t[i] - t1;
    }
    if (t1 < 0 || r.t.size() < 2) throw std::runtime_error("the trajectory never moves");
    if (r.t_lock < 0) throw std::runtime_error("no lock in the trajectory");
    r.t_end = t.back() - t1;
    // The preset holds until one update interval before the first change (the filter's first decision), so that
    // a slew of one step an interval is one straight line from the preset on.
    const double lead = r.t[1] - r.t[0];
    for (double& x : r.t) x += lead;
    r.t_lock += lead;
    r.t_end += lead;
    return r;
}

// The model's step file: "t_ns coarse fine err_ps lock" lines ('#' comments).
inline Traj read_model(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<double> t, e; std::vector<int> l;
    for (std::string line; std::getline(in, line);) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream s(line);
        double tt, ee; int c, f, lk;
        if (!(s >> tt >> c >> f >> ee >> lk)) throw std::runtime_error("bad line in " + path + ": " + line);
        t.push_back(tt); e.push_back(ee); l.push_back(lk);
    }
    return traj_from_samples(t, e, l);
}

// The transistor deck's trajectory. CODES (wrdata: time c0 c1 c2 f0 f1 f2 f3 lock, volts, one header line) gives
// when each code reached the line's loads: a code is taken once all its bits have held for 200 ps (the bits' own
// slews and skews make passing codes). WAVES (time ph0 ph8 ..., its header naming them) gives the line-end error
// at every reference cycle, each ph8 rise less the nearest ph0 rise (meas/wave.hpp). A code's error is the mean of
// the cycles whose whole flight (ph0 rise to ph8 rise) starts at least 50 ps after the code's bits crossed
// mid-supply and ends before the next code's did: the deck's own delays in ps, no fit between. Codes that hold
// before the line's first ph8 rise (the receiver still off) are left out.
struct TranHolds { int holds = 0, partial = 0; };     // code holds; those with no whole cycle (the last cycle taken)
inline Traj read_transistor(const std::string& waves, const std::string& codes, double T_ps, double vdd,
                            TranHolds* info = nullptr) {
    const Waves w = read_wrdata(waves);
    const auto cyc = line_end_errors(w, vdd / 2, T_ps * 1e-12, -1e300, 1e300);
    if (cyc.empty()) throw std::runtime_error("no ph8 edges in " + waves);
    std::ifstream in(codes);
    if (!in) throw std::runtime_error("cannot open " + codes);
    struct Hold { double t; int lock; bool code; };     // a code change (code) or a lock change, ns
    std::vector<Hold> ev;
    int cur = -1, cand = -1; double cand_t = 0; int lock = 0;
    double t_last = 0;
    for (std::string s; std::getline(in, s);) {
        std::istringstream ss(s);
        double v[9];
        bool ok = true;
        for (double& x : v) if (!(ss >> x)) { ok = false; break; }
        if (!ok) continue;               // the header
        const double h = vdd / 2;
        const int c = (v[1] > h) | (v[2] > h) << 1 | (v[3] > h) << 2;
        const int f = (v[4] > h) | (v[5] > h) << 1 | (v[6] > h) << 2 | (v[7] > h) << 3;
        const int code = c << 4 | f;
        const int lk = v[8] > h;
        const double tn = v[0] * 1e9;
        t_last = tn;
        if (code != cand) { cand = code; cand_t = tn; }
        if (lk != lock) { lock = lk; if (cur >= 0) ev.push_back({tn, lock, false}); }
        if (cand != cur && tn - cand_t >= 0.2) { cur = cand; ev.push_back({cand_t, lock, true}); }
    }
    if (ev.empty()) throw std::runtime_error("no codes in " + codes);
    std::vector<double> t, e; std::vector<int> l;
    TranHolds hi;
    for (size_t k = 0; k < ev.size(); ++k) {
        if (!ev[k].code) {
            if (!e.empty()) { t.push_back(ev[k].t); e.push_back(e.back()); l.push_back(ev[k].lock); }
            continue;
        }
        double end = t_last;
        for (size_t m = k + 1; m < ev.size(); ++m)
            if (ev[m].code) { end = ev[m].t; break; }
        double sum = 0, last = NAN; int n = 0;
        for (const auto& c : cyc) {
            const double t8 = c.first * 1e9, t0 = t8 - (T_ps + c.second * 1e12) * 1e-3;   // ph8 rise, its ph0 rise
            if (t8 > end) break;
            if (t8 > ev[k].t) last = c.second * 1e12;
            if (t0 >= ev[k].t + 0.05) { sum += c.second * 1e12; ++n; }
        }
        if (n == 0 && end <= cyc.front().first * 1e9) continue;     // the line not running yet
        ++hi.holds;
        if (n == 0) {
            ++hi.partial;
            if (std::isnan(last)) throw std::runtime_error("a code held " + std::to_string(end - ev[k].t) +
                                                           " ns with no ph8 rise at " + std::to_string(ev[k].t) + " ns");
        }
        t.push_back(ev[k].t); e.push_back(n ? sum / n : last); l.push_back(ev[k].lock);
    }
    if (t.empty()) throw std::runtime_error("no code held while the line ran");
    if (info) *info = hi;
    t.push_back(std::max(t_last, t.back() + 1e-6)); e.push_back(e.back()); l.push_back(lock);   // the record's end
    return traj_from_samples(t, e, l);
}

// Value at time x (linear between change points; the preset before 0).
inline double at(const Traj& r, double x) {
    if (x <= 0 || r.t.empty()) return r.e0;
    if (x <= r.t[0]) return r.e0 + (r.e[0] - r.e0) * x / r.t[0];
    for (size_t i = 1; i < r.t.size(); ++i)
        if (x <= r.t[i]) {
            const double a = r.t[i] - r.t[i - 1];
            return a > 0 ? r.e[i - 1] + (r.e[i] - r.e[i - 1]) * (x - r.t[i - 1]) / a : r.e[i];
        }
    return r.e.back();
}

struct Settled { double mean = 0, pp = 0, period = 0; };
// Over the locked window (from 20 ns after lock to the end): the time-weighted mean of the piecewise-constant
// error, its peak-to-peak, and the mean time between upward crossings of the mean (0 when fewer than two).
inline Settled settled(const Traj& r) {
    const double a = r.t_lock + 20, b = r.t_end;
    if (b - a < 20) throw std::runtime_error("locked window under 20 ns");
    auto val = [&](double x) {           // piecewise constant
        double v = r.e0;
        for (size_t i = 0; i < r.t.size() && r.t[i] <= x; ++i) v = r.e[i];
        return v;
    };
    Settled s;
    double sum = 0, lo = val(a), hi = val(a), x0 = a, v0 = val(a);
    for (size_t i = 0; i < r.t.size(); ++i) {
        if (r.t[i] <= a || r.t[i] >= b) continue;
        sum += v0 * (r.t[i] - x0);
        x0 = r.t[i]; v0 = r.e[i];
        lo = std::min(lo, v0); hi = std::max(hi, v0);
    }
    sum += v0 * (b - x0);
    s.mean = sum / (b - a);
    s.pp = hi - lo;
    std::vector<double> up;
    double prev = val(a);
    for (size_t i = 0; i < r.t.size(); ++i) {
        if (r.t[i] <= a || r.t[i] > b) continue;
        if (prev <= s.mean && r.e[i] > s.mean) up.push_back(r.t[i]);
        prev = r.e[i];
    }
    if (up.size() >= 2) s.period = (up.back() - up.front()) / double(up.size() - 1);
    return s;
}

struct Compare {
    double step_m = 0, step_t = 0;           // each run's step (ps)
    double half_m = 0, half_t = 0;           // time to half the step (ns)
    double half_diff_ps = 0, rms_ps = 0, slew_ns = 0;
    double step_size_diff_ps = 0;            // |step_m - step_t|
    bool model_steps = true;                 // the model's step is 1 ps or more, the transistors' way
    double step_diff_pct = 0;
    Settled set_m, set_t;
};

// Time (ns) of the first reversal: the first change that moves in the step's direction (dir = its sign).
inline double first_reversal(const Traj& r, double sign) {
    double prev = r.e0;
    for (size_t i = 0; i < r.t.size(); ++i) {
        if ((r.e[i] - prev) * sign > 0) return r.t[i];
        prev = r.e[i];
    }
    return r.t_end;
}
inline double half_time(const Traj& r, double mean, double step) {
    const double lv = mean + step / 2;
    double px = 0, pv = r.e0;
    for (size_t i = 0; i < r.t.size(); ++i) {
        const double v = r.e[i];
        if ((v - lv) * step <= 0) {
            if (r.t[i] == px || pv == v) return r.t[i];
            return px + (r.t[i] - px) * (pv - lv) / (pv - v);
        }
        px = r.t[i]; pv = v;
    }
    throw std::runtime_error("the trajectory never reaches half its step");
}

inline Compare compare(const Traj& m, const Traj& tr) {
    Compare c;
    c.set_m = settled(m);
    c.set_t = settled(tr);
    c.step_m = m.e0 - c.set_m.mean;
    c.step_t = tr.e0 - c.set_t.mean;
    if (std::fabs(c.step_t) < 1) throw std::runtime_error("the transistor run has no step to compare");
    c.half_t = half_time(tr, c.set_t.mean, c.step_t);
    const double rate = std::fabs(c.step_t) / 2 / std::max(c.half_t, 1e-3);     // ps/ns to the half point
    c.model_steps = std::fabs(c.step_m) >= 1 && c.step_m * c.step_t > 0;
    if (c.model_steps) {
        c.half_m = half_time(m, c.set_m.mean, c.step_m);
        c.half_diff_ps = std::fabs(c.half_m - c.half_t) * rate;
    } else {
        c.half_diff_ps = std::fabs(c.step_t);    // the model makes no step the way the transistors do
    }
    const double dir = c.step_t > 0 ? 1 : -1;    // the slew moves against the step; a reversal along it
    c.slew_ns = std::max(first_reversal(m, dir), first_reversal(tr, dir));
    double acc = 0; int n = 0;
    for (double x = 0; x <= c.slew_ns; x += 0.01, ++n) {
        const double d = (at(m, x) - c.set_m.mean) - (at(tr, x) - c.set_t.mean);
        acc += d * d;
    }
    c.rms_ps = std::sqrt(acc / std::max(n, 1));
    c.step_size_diff_ps = std::fabs(c.step_m - c.step_t);
    c.step_diff_pct = std::max({c.half_diff_ps, c.rms_ps, c.step_size_diff_ps}) / STEP_REF_PS * 100;
    return c;
}

// ---- The model's line over the fit's resolution. The model's line is moved by k/20 of its LSB, k = -10..10
// (hesper_model step's LINE_OFFSET_PS: the start and every code's error with it), and the comparison takes the
// least figure over these runs against the one transistor run.
constexpr double OFFSET_SPAN_LSB = 0.5;     // either way
constexpr int OFFSET_STEPS = 10;            // a side: 0.05 LSB apart

inline std::vector<double> line_offsets_ps(double lsb) {
    if (!(lsb > 0)) throw std::runtime_error("no line LSB");
    std::vector<double> v;
    for (int k = -OFFSET_STEPS; k <= OFFSET_STEPS; ++k) v.push_back(k * OFFSET_SPAN_LSB / OFFSET_STEPS * lsb);
    return v;
}

struct ModelRun {
    double offset_ps = 0;                    // the model's line moved by this (ps)
    Traj traj;
};
struct CompareOffsets {
    Compare best;                            // the least figure's comparison
    double offset_ps = 0, offset_lsb = 0;    // its line offset
    double pct_zero = 0;                     // the figure with the model's line where the fit puts it
    double pct_most = 0, most_lsb = 0;       // the largest figure over the offsets, and its offset
    int runs = 0;
};

// Every offset of line_offsets_ps(lsb) must have its run (to 1e-3 ps), and no other offset may be given. Runs whose
// figures are within TIE_PCT of the least count as equal, and the one nearest the fit's own line is taken (the same
// codes at neighbouring offsets differ only in the fourth digit).
constexpr double TIE_PCT = 0.01;
inline CompareOffsets compare_over_offsets(const std::vector<ModelRun>& runs, const Traj& tr, double lsb) {
    const std::vector<double> grid = line_offsets_ps(lsb);
    std::vector<int> seen(grid.size(), 0);
    for (const auto& r : runs) {
        size_t k = 0;
        while (k < grid.size() && std::fabs(r.offset_ps - grid[k]) > 1e-3) ++k;
        if (k == grid.size())
            throw std::runtime_error("a model run at line offset " + std::to_string(r.offset_ps) +
                                     " ps, off the comparison's offsets");
        if (seen[k]++) throw std::runtime_error("two model runs at line offset " + std::to_string(grid[k]) + " ps");
    }
    for (size_t k = 0; k < grid.size(); ++k)
        if (!seen[k]) throw std::runtime_error("no model run at line offset " + std::to_string(grid[k]) + " ps");
    CompareOffsets o;
    std::vector<Compare> cs;
    double least = 1e300;
    for (const auto& r : runs) {
        cs.push_back(compare(r.traj, tr));
        least = std::min(least, cs.back().step_diff_pct);
    }
    bool first = true, taken = false;
    for (size_t i = 0; i < runs.size(); ++i) {
        const Compare& c = cs[i];
        const double off = std::fabs(runs[i].offset_ps) < 1e-3 ? 0 : runs[i].offset_ps;
        if (off == 0) o.pct_zero = c.step_diff_pct;
        if (c.step_diff_pct <= least + TIE_PCT && (!taken || std::fabs(off) < std::fabs(o.offset_ps))) {
            o.best = c; o.offset_ps = off; taken = true;
        }
        if (first || c.step_diff_pct > o.pct_most) { o.pct_most = c.step_diff_pct; o.most_lsb = off / lsb; }
        first = false;
    }
    o.offset_lsb = o.offset_ps / lsb;
    o.runs = int(runs.size());
    return o;
}

// The line offset (ps) that hesper_model step names in its file's first line: "... line +0.2 ps)".
inline double model_line_offset(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::string head;
    std::getline(in, head);
    const auto at = head.rfind(", line ");
    double v = 0;
    char unit[3] = {};
    if (head.empty() || head[0] != '#' || at == std::string::npos ||
        std::sscanf(head.c_str() + at + 7, "%lf %2s", &v, unit) != 2 || std::string(unit) != "ps")
        throw std::runtime_error(path + " names no line offset in its first line");
    return v;
}

}  // namespace hesper
