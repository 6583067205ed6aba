// mismatch bench measurement, one seed's run at a time.
//
//   mismatch spacing WAVES T_PS VDD T0 N    v(ph0) .. v(ph8): the N rising edges of ph0 after T0, each followed
//                                         tap by tap (the next rise of ph(j+1) after ph(j)'s); prints
//                                         "worst_err_ps worst_tap delay_ps spread_ps": the worst |ph(j+1) - ph(j) -
//                                         T/8| over the eight spacings and the N edges, the spacing j (0..7) that
//                                         made it, the mean line delay ph0 -> ph8, and the worst |ph(j+1) - ph(j) -
//                                         the edge's own mean spacing| (what is left once a loop sets the delay to T)
//   mismatch sweep WAVES SKEWS T_PS VDD T0 NSET   v(ph0) v(ph8) v(early): cycle k's clock is ph0's k-th rise
//                                         after T0, its d the nearest ph8 rise, early read 0.8 T after the clock;
//                                         the cycles after the first NSET (settling) must hold a monotonic sweep of
//                                         the skews in SKEWS with exactly one change of decision, early = 1 on the
//                                         negative side (d first); prints "flip_ps flip_sched_ps": the skew at the
//                                         nets (ph8's 50% rise minus ph0's) midway across the change, and the same
//                                         in the schedule's terms; "none EARLY" when the decision never changed
//   mismatch skew WAVES T_PS VDD T0 NSET N   v(ph0) v(ph8): the mean skew (ph8's nearest rise minus ph0's) of
//                                         cycles NSET .. N-1, ps
//   mismatch offset UP DOWN VDD NAME      DC sweeps of the receiver's differential input from 0 up and from 0 down
//                                         (DOWN's sweep variable is minus the input, so that it rises):
//                                         its built-in offset in mV, the input at which v(NAME) crosses vdd/2
//                                         (exactly once in the two; a value outside the supply fails the sweep)
//   mismatch idle TRAN VDD T0 NAME        both legs at the common mode: "max_abs_v crossings" of v(NAME) after T0
//   mismatch edges TRAN VDD NAME T0       crossings of vdd/2 (either way) by v(NAME) after T0
//   mismatch stats SEEDS N                the bench's per-seed lines ("seed rx_offset_mv rx_idle_max_v
//                                         rx_idle_crossings spacing_err_ps spacing_k line_delay_ps spacing_spread_ps
//                                         aperture_flip_ps", '#' lines skipped), seeds 1..N each once: the figures
//                                         over the seeds, "name = value" a line (below)
#include "wave.hpp"

#include <array>
#include <iostream>

using namespace hesper;

namespace {

std::vector<double> read_list(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<double> xs;
    for (double x; in >> x;) xs.push_back(x);
    if (!in.eof()) throw std::runtime_error("a non-numeric field in " + path);
    return xs;
}

std::vector<double> after(const std::vector<double>& xs, double t0) {
    std::vector<double> out;
    for (double x : xs)
        if (x > t0) out.push_back(x);
    return out;
}

// The rise of xs nearest t, which must lie within T/4 of it.
double nearest(const std::vector<double>& xs, double t, double T) {
    double d = 0, best = 1e300;
    for (double x : xs)
        if (std::fabs(x - t) < best) { best = std::fabs(x - t); d = x; }
    if (best > T / 4) throw std::runtime_error("no ph8 rise within T/4 of a clock edge");
    return d;
}

int spacing(int argc, char** argv) {
    if (argc != 7) throw std::runtime_error("usage: mismatch spacing WAVES T_PS VDD T0 N");
    const Waves w = read_wrdata(argv[2]);
    const double T = std::stod(argv[3]) * 1e-12, vdd = std::stod(argv[4]), t0 = std::stod(argv[5]);
    const int n = std::stoi(argv[6]);
    if (!(T > 0 && vdd > 0 && n > 0)) throw std::runtime_error("bad period, vdd or edge count");
    std::vector<std::vector<double>> up(9);
    for (int j = 0; j < 9; ++j) up[j] = crossings(w, "v(ph" + std::to_string(j) + ")", vdd / 2, +1);
    const auto ck = after(up[0], t0);
    if (int(ck.size()) < n) throw std::runtime_error("fewer than N ph0 rises after T0");
    double worst = -1, delay = 0, spread = 0;
    int worst_tap = -1;
    for (int k = 0; k < n; ++k) {
        std::array<double, 9> ph{};
        ph[0] = ck[k];
        for (int j = 0; j < 8; ++j) ph[j + 1] = next_crossing(up[j + 1], ph[j], "ph" + std::to_string(j + 1) + " rise");
        const double own = (ph[8] - ph[0]) / 8;   // this edge's mean spacing
        for (int j = 0; j < 8; ++j) {
            const double err = std::fabs(ph[j + 1] - ph[j] - T / 8);
            if (err > worst) { worst = err; worst_tap = j; }
            spread = std::max(spread, std::fabs(ph[j + 1] - ph[j] - own));
        }
        delay += ph[8] - ph[0];
    }
    std::printf("%.4f %d %.4f %.4f\n", worst * 1e12, worst_tap, delay / n * 1e12, spread * 1e12);
    return 0;
}

int sweep(int argc, char** argv) {
    if (argc != 8) throw std::runtime_error("usage: mismatch sweep WAVES SKEWS T_PS VDD T0 NSET");
    const Waves w = read_wrdata(argv[2]);
    const auto sched = read_list(argv[3]);
    const double T = std::stod(argv[4]) * 1e-12, vdd = std::stod(argv[5]), t0 = std::stod(argv[6]);
    const size_t nset = std::stoul(argv[7]);
    if (sched.size() < nset + 2) throw std::runtime_error("schedule too short");
    const auto ck = after(crossings(w, "v(ph0)", vdd / 2, +1), t0);
    const auto dr = crossings(w, "v(ph8)", vdd / 2, +1);
    if (ck.size() < sched.size()) throw std::runtime_error("clock edges missing");
    const auto& t = w.t;
    const auto& e = w["v(early)"];
    auto at = [&](double x) {
        for (size_t i = 1; i < t.size(); ++i)
            if (t[i] >= x) return e[i - 1] + (e[i] - e[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
        throw std::runtime_error("time past the run's end");
    };
    std::vector<double> skew, sch;
    std::vector<int> early;
    for (size_t k = nset; k < sched.size(); ++k) {
        const double v = at(ck[k] + 0.8 * T);
        if (v > 0.2 * vdd && v < 0.8 * vdd) throw std::runtime_error("early not resolved 0.8 T after clk, cycle " + std::to_string(k));
        skew.push_back((nearest(dr, ck[k], T) - ck[k]) * 1e12);
        sch.push_back(sched[k]);
        early.push_back(v > vdd / 2 ? 1 : 0);
    }
    for (size_t i = 1; i < skew.size(); ++i)
        if ((sch[i] - sch[i - 1]) * (sch[1] - sch[0]) <= 0) throw std::runtime_error("the schedule is not monotonic");
    int changes = 0;
    double flip = 0, flip_s = 0;
    for (size_t i = 1; i < skew.size(); ++i) {
        if (early[i] == early[i - 1]) continue;
        ++changes;
        flip = 0.5 * (skew[i] + skew[i - 1]);
        flip_s = 0.5 * (sch[i] + sch[i - 1]);
        const size_t neg = skew[i] < skew[i - 1] ? i : i - 1;
        if (early[neg] != 1) throw std::runtime_error("early = 0 on the early side of the flip");
    }
    if (changes == 0) {   // the flip lies outside the sweep: which side, for the bench's next sweep
        std::printf("none %d\n", early[0]);
        return 0;
    }
    if (changes != 1) throw std::runtime_error(std::to_string(changes) + " changes of decision in the sweep, not 1");
    std::printf("%.4f %.4f\n", flip, flip_s);
    return 0;
}

int skew(int argc, char** argv) {
    if (argc != 8) throw std::runtime_error("usage: mismatch skew WAVES T_PS VDD T0 NSET N");
    const Waves w = read_wrdata(argv[2]);
    const double T = std::stod(argv[3]) * 1e-12, vdd = std::stod(argv[4]), t0 = std::stod(argv[5]);
    const int nset = std::stoi(argv[6]), n = std::stoi(argv[7]);
    if (!(nset >= 0 && n > nset)) throw std::runtime_error("bad cycle range");
    const auto ck = after(crossings(w, "v(ph0)", vdd / 2, +1), t0);
    const auto dr = crossings(w, "v(ph8)", vdd / 2, +1);
    if (int(ck.size()) < n) throw std::runtime_error("clock edges missing");
    double s = 0;
    for (int k = nset; k < n; ++k) s += nearest(dr, ck[k], T) - ck[k];
    std::printf("%.4f\n", s / (n - nset) * 1e12);
    return 0;
}

int offset(int argc, char** argv) {
    if (argc != 6) throw std::runtime_error("usage: mismatch offset DC_UP DC_DOWN VDD NAME");
    const double vdd = std::stod(argv[4]);
    const std::string name = std::string("v(") + argv[5] + ")";
    std::vector<double> xs;
    for (int f = 2; f <= 3; ++f) {
        const Waves w = read_wrdata(argv[f]);
        for (double y : w[name])
            if (y < -0.1 * vdd || y > 1.1 * vdd) throw std::runtime_error(std::string(argv[f]) + ": " + name +
                                                                      " outside the supply: the sweep diverged");
        for (double x : crossings(w, name, vdd / 2, 0)) xs.push_back(f == 2 ? x : -x);   // DOWN sweeps -input
    }
    if (xs.size() != 1) throw std::runtime_error(name + " crosses vdd/2 " + std::to_string(xs.size()) +
                                                 " times in the two sweeps from 0, not once");
    std::printf("%.4f\n", xs[0] * 1e3);
    return 0;
}

int idle(int argc, char** argv) {
    if (argc != 6) throw std::runtime_error("usage: mismatch idle TRAN VDD T0 NAME");
    const Waves w = read_wrdata(argv[2]);
    const double vdd = std::stod(argv[3]), t0 = std::stod(argv[4]);
    const std::string name = std::string("v(") + argv[5] + ")";
    if (w.t.back() <= t0) throw std::runtime_error("the run ends before T0");
    const auto& y = w[name];
    double mx = -1e300;
    for (size_t i = 0; i < y.size(); ++i)
        if (w.t[i] >= t0) mx = std::max(mx, std::fabs(y[i]));
    std::printf("%.6f %zu\n", mx, crossings(w, name, vdd / 2, 0, t0).size());
    return 0;
}

int edges(int argc, char** argv) {
    if (argc != 6) throw std::runtime_error("usage: mismatch edges TRAN VDD NAME T0");
    const Waves w = read_wrdata(argv[2]);
    const double vdd = std::stod(argv[3]), t0 = std::stod(argv[5]);
    if (w.t.back() <= t0) throw std::runtime_error("the run ends before T0");
    std::printf("%zu\n", crossings(w, std::string("v(") + argv[4] + ")", vdd / 2, 0, t0).size());
    return 0;
}

// One seed's line of the bench.
struct Seed {
    int seed, idle_crossings, spacing_k;
    double offset_mv, idle_max_v, spacing_err_ps, line_delay_ps, spacing_spread_ps, flip_ps;
};

std::vector<Seed> read_seeds(const std::string& path, int n) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<Seed> ss;
    std::vector<bool> seen(n + 1, false);
    std::string line;
    for (int row = 1; std::getline(in, line); ++row) {
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[line.find_first_not_of(" \t")] == '#') continue;
        std::istringstream ls(line);
        std::vector<double> x;
        double v = 0;
        for (std::string f; ls >> f; x.push_back(v))
            if (!whole_number(f, v) || !std::isfinite(v))
                throw std::runtime_error(path + ": unparsed field '" + f + "' in line " + std::to_string(row));
        auto whole = [](double y, double lo, double hi) { return y == std::floor(y) && y >= lo && y <= hi; };
        if (x.size() != 9 || !whole(x[0], 1, n) || !whole(x[3], 0, 1e9) || !whole(x[5], 0, 7) || x[2] < 0)
            throw std::runtime_error(path + ": line " + std::to_string(row) + " is not a seed's line: '" + line + "'");
        const Seed s{int(x[0]), int(x[3]), int(x[5]), x[1], x[2], x[4], x[6], x[7], x[8]};
        if (seen[s.seed]) throw std::runtime_error(path + ": seed " + std::to_string(s.seed) + " twice");
        seen[s.seed] = true;
        ss.push_back(s);
    }
    if (int(ss.size()) != n)
        throw std::runtime_error(path + ": " + std::to_string(ss.size()) + " seeds measured of " + std::to_string(n));
    return ss;
}

// Mean and sample standard deviation (n - 1) of one figure over the seeds.
struct Stats {
    double mean, sigma;
};

template <class F> Stats stats_of(const std::vector<Seed>& ss, F x) {
    double m = 0, q = 0;
    for (const Seed& s : ss) m += x(s);
    m /= ss.size();
    for (const Seed& s : ss) q += (x(s) - m) * (x(s) - m);
    return {m, std::sqrt(q / (ss.size() - 1))};
}

// The figures over the seeds. A worst is the first seed (in the file's order) that reaches it.
//   spacing_error_ps     worst spacing error, and its seed; spacing_spread_ps the worst against a seed's own mean
//   line_delay_min/max   least and greatest line delay ph0 -> ph8
//   aperture_3sigma_ps   |mean| + 3 sigma of the sampler's flip; aperture_worst_ps the largest |flip|, and its seed
//   rx_offset_margin_mv  mean - 3 sigma of the receiver's offset; rx_offset_min_mv the least offset, and its seed
//   rx_idle_fails        seeds whose idle output rose above 0.05 V or crossed vdd/2
int stats(int argc, char** argv) {
    if (argc != 4) throw std::runtime_error("usage: mismatch stats SEEDS N");
    double nd = 0;
    if (!whole_number(argv[3], nd) || nd != std::floor(nd) || nd < 2 || nd > 1000)
        throw std::runtime_error(std::string("bad seed count ") + argv[3]);
    const std::vector<Seed> ss = read_seeds(argv[2], int(nd));
    const Seed *sp = &ss[0], *ap = &ss[0], *om = &ss[0];
    double spread = ss[0].spacing_spread_ps, lmin = ss[0].line_delay_ps, lmax = lmin;
    int fails = 0;
    for (const Seed& s : ss) {
        if (s.spacing_err_ps > sp->spacing_err_ps) sp = &s;
        if (std::fabs(s.flip_ps) > std::fabs(ap->flip_ps)) ap = &s;
        if (s.offset_mv < om->offset_mv) om = &s;
        spread = std::max(spread, s.spacing_spread_ps);
        lmin = std::min(lmin, s.line_delay_ps);
        lmax = std::max(lmax, s.line_delay_ps);
        if (s.idle_max_v > 0.05 || s.idle_crossings > 0) ++fails;
    }
    const Stats a = stats_of(ss, [](const Seed& s) { return s.flip_ps; });
    const Stats o = stats_of(ss, [](const Seed& s) { return s.offset_mv; });
    std::printf("seeds = %zu\n", ss.size());
    std::printf("spacing_error_ps = %.4f\nspacing_error_seed = %d\nspacing_spread_ps = %.4f\n", sp->spacing_err_ps,
                sp->seed, spread);
    std::printf("line_delay_min_ps = %.4f\nline_delay_max_ps = %.4f\n", lmin, lmax);
    std::printf("aperture_3sigma_ps = %.4f\naperture_mean_ps = %.4f\naperture_sigma_ps = %.4f\n",
                std::fabs(a.mean) + 3 * a.sigma, a.mean, a.sigma);
    std::printf("aperture_worst_ps = %.4f\naperture_worst_seed = %d\n", std::fabs(ap->flip_ps), ap->seed);
    std::printf("rx_offset_margin_mv = %.4f\nrx_offset_mean_mv = %.4f\nrx_offset_sigma_mv = %.4f\n",
                o.mean - 3 * o.sigma, o.mean, o.sigma);
    std::printf("rx_offset_min_mv = %.4f\nrx_offset_min_seed = %d\n", om->offset_mv, om->seed);
    std::printf("rx_idle_fails = %d\n", fails);
    return 0;
}

}  // namespace

int main(int argc, char** argv) try {
    const std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "spacing") return spacing(argc, argv);
    if (mode == "sweep") return sweep(argc, argv);
    if (mode == "skew") return skew(argc, argv);
    if (mode == "offset") return offset(argc, argv);
    if (mode == "idle") return idle(argc, argv);
    if (mode == "edges") return edges(argc, argv);
    if (mode == "stats") return stats(argc, argv);
    throw std::runtime_error("usage: mismatch spacing|sweep|skew|offset|idle|edges|stats ...");
} catch (const std::exception& e) {
    std::cerr << "mismatch: " << e.what() << "\n";
    return 1;
}
