// HESPER measurements: reading ngspice waveforms and finding threshold crossings.
// A deck writes its waveforms with
//     set wr_singlescale
//     set wr_vecnames
//     wrdata FILE v(a) v(b) ...
// which gives one header line of names and one row a time point: time, then one column a vector.
// Every reader fails loudly (an exception, exit non-zero) on a missing file, column or crossing:
// a measure that found nothing is never a zero.
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace hesper {

struct Waves {
    std::vector<double> t;
    std::map<std::string, std::vector<double>> v;

    const std::vector<double>& operator[](const std::string& name) const {
        auto it = v.find(name);
        if (it == v.end()) throw std::runtime_error("no waveform named " + name);
        return it->second;
    }
};

// True when the field f is one number and nothing else ("0.25x", "" and "abc" are not), with its value in x.
inline bool whole_number(const std::string& f, double& x) {
    size_t used = 0;
    try { x = std::stod(f, &used); } catch (const std::exception&) { return false; }
    return used != 0 && used == f.size();
}

inline Waves read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + " is empty");
    std::istringstream hs(line);
    std::vector<std::string> names;
    for (std::string w; hs >> w;) names.push_back(w);
    if (names.size() < 2) throw std::runtime_error(path + ": header has no vectors");
    Waves w;
    std::vector<std::vector<double>*> cols;
    for (size_t i = 1; i < names.size(); ++i) cols.push_back(&w.v[names[i]]);
    size_t row = 1;
    // One number a field, each field whole ("0.25x" is not a number), no field past the header's names, and time
    // that never runs backwards.
    auto number = [&](const std::string& f, size_t r) {
        double x = 0;
        if (!whole_number(f, x)) throw std::runtime_error(path + ": unparsed field '" + f + "' in line " +
                                                         std::to_string(r));
        return x;
    };
    while (std::getline(in, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream ls(line);
        std::string f;
        if (!(ls >> f)) throw std::runtime_error(path + ": unparsed line " + std::to_string(row));
        const double t = number(f, row);
        if (!w.t.empty() && t < w.t.back()) throw std::runtime_error(path + ": time runs backwards in line " +
                                                                     std::to_string(row));
        w.t.push_back(t);
        for (auto* c : cols) {
            if (!(ls >> f)) throw std::runtime_error(path + ": short line " + std::to_string(row));
            c->push_back(number(f, row));
        }
        if (ls >> f) throw std::runtime_error(path + ": line " + std::to_string(row) + " has more fields than the header names");
    }
    if (w.t.size() < 2) throw std::runtime_error(path + ": fewer than two time points");
    return w;
}

// Times at which y crosses level, rising (dir > 0), falling (dir < 0) or either (dir == 0), by linear
// interpolation between time points, in [t0, t1].
inline std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y, double level,
                                     int dir, double t0 = -1e300, double t1 = 1e300) {
    std::vector<double> out;
    for (size_t i = 1; i < t.size(); ++i) {
        const double a = y[i - 1] - level, b = y[i] - level;
        const bool up = a < 0 && b >= 0, down = a >= 0 && b < 0;
        if ((dir > 0 && !up) || (dir < 0 && !down) || (dir == 0 && !up && !down)) continue;
        const double tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a);
        if (tc >= t0 && tc <= t1) out.push_back(tc);
    }
    return out;
}

inline std::vector<double> crossings(const Waves& w, const std::string& name, double level, int dir,
                                     double t0 = -1e300, double t1 = 1e300) {
    return crossings(w.t, w[name], level, dir, t0, t1);
}

// First crossing after t, or an exception.
inline double next_crossing(const std::vector<double>& xs, double t, const std::string& what) {
    for (double x : xs)
        if (x > t) return x;
    throw std::runtime_error("no " + what + " after t = " + std::to_string(t * 1e9) + " ns");
}

// Line-end error of a delay line locked to one period: at each rise of the line's end (ph8) in [t0, t1], that rise
// less the nearest rise of its input (ph0), which is the next reference edge's while |error| < T/2. Pairs of
// (time of the ph8 rise, error); an exception where no ph0 rise lies within T/2.
inline std::vector<std::pair<double, double>> line_end_errors(const Waves& w, double level, double T, double t0,
                                                              double t1) {
    const auto r0 = crossings(w, "ph0", level, +1);
    std::vector<std::pair<double, double>> out;
    for (double t8 : crossings(w, "ph8", level, +1, t0, t1)) {
        const auto it = std::lower_bound(r0.begin(), r0.end(), t8);
        double best = 1e300;
        if (it != r0.end()) best = t8 - *it;
        if (it != r0.begin() && std::fabs(t8 - *(it - 1)) < std::fabs(best)) best = t8 - *(it - 1);
        if (!(std::fabs(best) <= T / 2)) throw std::runtime_error("a ph8 edge with no ph0 edge within T/2");
        out.emplace_back(t8, best);
    }
    return out;
}

// Mean of y over [t0, t1] by the trapezoid rule.
inline double mean(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1) {
    double s = 0;
    for (size_t i = 1; i < t.size(); ++i) {
        const double a = std::max(t[i - 1], t0), b = std::min(t[i], t1);
        if (b <= a) continue;
        auto at = [&](double x) { return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]); };
        s += 0.5 * (at(a) + at(b)) * (b - a);
    }
    if (t1 <= t0 || t0 < t.front() || t1 > t.back()) throw std::runtime_error("mean over a span outside the run");
    return s / (t1 - t0);
}

// A figure as signoff reads it: "name = value".
inline void print_figure(const std::string& name, double value) {
    if (!std::isfinite(value)) throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
}

}  // namespace hesper
