// ripple: figures of the ripple bench (benches/ripple/run.sh), clk_smp of hesper_top with codes held.
//
//   ripple jitter VDD T_PS NRIP RIPPLED WINDOWS [RIPPLED WINDOWS ...]
//     NRIP: reference periods in one ripple period (32: 100 MHz against 3.2 GHz), a multiple of the divider's 8.
//     Each WINDOWS line: first and last reference period of a window, the selection (0..7); every window is whole
//     ripple periods. In every window the ring must hold its selection (s[k] high, the others low) and clk_smp
//     must give one rising and one falling edge a period. An edge of reference period n has the error
//     e(n) = t(n) - n T against the ideal period grid. Without ripple the deck's edges repeat every divider cycle
//     (n mod 8); the window holds NRIP / 8 edges of each slot of that cycle at ripple phases evenly spread over
//     the ripple period, so the slot's mean over the window is its ripple-free error (the ripple's fundamental
//     and every harmonic but the multiples of NRIP / 8 sum to zero there; a constant common to every slot drops
//     out of a peak to peak). The time interval error is e(n) - mean(n mod 8), and its peak to peak over the window, rising and
//     falling edges apart, is the selection's jitter. Prints jitter_pp_ph<k>_ps for each selection, jitter_pp_ps
//     (the worst), jitter_worst_sel, and jitter_pp_rise_ps and jitter_pp_fall_ps (the worst of each edge); each
//     selection's figures, its error against the grid, its period and the spread of the slot means (the divider
//     cycle's own pattern) go to stderr.
//
//   ripple dc WAVES PLATEAUS VDD T_PS
//     PLATEAUS lines: name (nom, lo, hi), first and last reference period, supply offset in mV. At ph7, each
//     reference edge (refp's source crossing, at n T + 10 ps rising, n T + T/2 + 10 ps falling) is followed
//     through ck, ph0, ph7, pa, pg, pd, clk_smp (the next crossing of each net in the same direction, at half
//     the plateau's supply), and ph8 after ph7. Block delays are averaged over the plateau's periods. Prints
//     dc_sens_ps_per_mv: the greatest |change of the whole path's delay| per mV, over both edges and both
//     halves (nom to lo, nom to hi); each block's table goes to stderr.
//
//   ripple chatter WAVES T_LOSS WINDOW VDD
//     WAVES holds ck and ph0. T_LOSS is the reference's last falling crossing; the legs then sit at the
//     common mode. Counts the crossings of vdd/2 at ck and at ph0 in [T_LOSS, T_LOSS + WINDOW], less the one
//     falling edge each that the last reference cycle owes (the first crossing, if it falls within half a period).
//     Both nets must have run before the loss and end low. Prints rx_chatter_edges (the larger count).
#include "wave.hpp"
#include <cstdlib>
#include <iostream>

using namespace hesper;

namespace {

struct Window {
    long a, b;
    int sel;
};

std::vector<Window> read_windows(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<Window> out;
    std::string line;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream ls(line);
        Window w{};
        std::string extra;
        if (!(ls >> w.a >> w.b >> w.sel) || (ls >> extra) || w.b <= w.a || w.sel < 0 || w.sel > 7)
            throw std::runtime_error(path + ": unparsed window line '" + line + "'");
        out.push_back(w);
    }
    if (out.empty()) throw std::runtime_error(path + ": no windows");
    return out;
}

std::string snet(int k) { return "v(xdll.s" + std::to_string(k) + ")"; }

// The ring holds selection k over [t0, t1]: s[k] above 0.8 vdd and every other select under 0.2 vdd throughout.
void check_selection(const Waves& w, int k, double t0, double t1, double vdd) {
    for (int j = 0; j < 8; ++j) {
        const auto& s = w[snet(j)];
        for (size_t i = 0; i < w.t.size(); ++i) {
            if (w.t[i] < t0 || w.t[i] > t1) continue;
            if ((j == k && s[i] < 0.8 * vdd) || (j != k && s[i] > 0.2 * vdd))
                throw std::runtime_error("selection " + std::to_string(k) + " is not held at t = " +
                                         std::to_string(w.t[i] * 1e9) + " ns (s" + std::to_string(j) + " = " +
                                         std::to_string(s[i]) + " V)");
        }
    }
}

// Edges of clk_smp in one direction: the first b - a + 1 from a T on, each with its period index n (from the grid
// phase of the rippled window's first edge, common to both runs: the same reference) and e(n) = t - n T. They must
// fall in consecutive periods, or an exception.
std::map<long, double> edge_errors(const Waves& w, double level, int dir, long a, long b, double T, double phase) {
    const auto xs = crossings(w, "v(clk_smp)", level, dir, a * T, (b + 3) * T);
    if ((long)xs.size() < b - a + 1) throw std::runtime_error("clk_smp misses edges in periods " + std::to_string(a) +
                                                             ".." + std::to_string(b));
    std::map<long, double> e;
    long first = 0;
    for (long i = 0; i <= b - a; ++i) {
        const long n = std::lround((xs[i] - phase) / T);
        if (i == 0) first = n;
        if (n != first + i) throw std::runtime_error("clk_smp edges in periods " + std::to_string(a) + ".." +
                                                     std::to_string(b) + " are not one a period");
        e[n] = xs[i] - n * T;
    }
    return e;
}

// One rippled run: the selections' jitter into figs (selection -> peak to peak, s).
// edge_pp: the worst peak to peak of the rising (0) and the falling (1) edges over the selections so far.
void jitter_run(const char* path, const char* win_path, double vdd, double T, long nrip, std::map<int, double>& figs,
                double edge_pp[2]) {
    const Waves w = read_wrdata(path);
    for (const Window& r : read_windows(win_path)) {
        if (figs.count(r.sel)) throw std::runtime_error("selection " + std::to_string(r.sel) + " is measured twice");
        if ((r.b - r.a + 1) % nrip) throw std::runtime_error("a window is not whole ripple periods");
        check_selection(w, r.sel, r.a * T, (r.b + 1) * T, vdd);
        double sel_pp = 0;
        for (int dir : {+1, -1}) {
            const auto first = crossings(w, "v(clk_smp)", vdd / 2, dir, r.a * T, (r.b + 1) * T);
            if (first.empty()) throw std::runtime_error("no clk_smp edge in a window");
            const auto er = edge_errors(w, vdd / 2, dir, r.a, r.b, T, std::fmod(first.front(), T));
            double sum[8] = {0}, cnt[8] = {0};
            for (auto [n, e] : er) {
                const int m = ((n % 8) + 8) % 8;
                sum[m] += e;
                cnt[m] += 1;
            }
            double smin = 1e9, smax = -1e9;
            for (int m = 0; m < 8; ++m) {
                sum[m] /= cnt[m];
                smin = std::min(smin, sum[m]);
                smax = std::max(smax, sum[m]);
            }
            double dmin = 1e9, dmax = -1e9, rmin = 1e9, rmax = -1e9, pmin = 1e9, pmax = -1e9, prev = 0;
            long prevn = -1;
            for (auto [n, e] : er) {
                const double d = e - sum[((n % 8) + 8) % 8];
                dmin = std::min(dmin, d);
                dmax = std::max(dmax, d);
                rmin = std::min(rmin, e);
                rmax = std::max(rmax, e);
                if (prevn == n - 1) {
                    const double per = T + e - prev;
                    pmin = std::min(pmin, per);
                    pmax = std::max(pmax, per);
                }
                prev = e;
                prevn = n;
            }
            const double pp = dmax - dmin;
            std::fprintf(stderr,
                         "ripple: ph%d %s edges: TIE %.3f ps p-p over %zu edges; own grid %.3f ps p-p; period "
                         "%.3f .. %.3f ps; divider-cycle slot means %.3f ps p-p\n",
                         r.sel, dir > 0 ? "rising" : "falling", pp * 1e12, er.size(), (rmax - rmin) * 1e12,
                         pmin * 1e12, pmax * 1e12, (smax - smin) * 1e12);
            sel_pp = std::max(sel_pp, pp);
            edge_pp[dir > 0 ? 0 : 1] = std::max(edge_pp[dir > 0 ? 0 : 1], pp);
        }
        figs[r.sel] = sel_pp;
    }
}

int jitter(int argc, char** argv) {
    const double vdd = std::atof(argv[2]), T = std::atof(argv[3]) * 1e-12;
    if (!(vdd > 0.5 && vdd < 1.0) || !(T > 2e-10 && T < 4e-10)) throw std::runtime_error("bad VDD or T_PS");
    char* end = nullptr;
    const long nrip = std::strtol(argv[4], &end, 10);
    if (*end || nrip < 16 || nrip % 8) throw std::runtime_error("NRIP must be a multiple of 8, at least 16");
    std::map<int, double> figs;
    double edge_pp[2] = {0, 0};
    for (int g = 5; g + 1 < argc; g += 2) jitter_run(argv[g], argv[g + 1], vdd, T, nrip, figs, edge_pp);
    double worst = -1;
    int worst_sel = -1;
    for (auto [sel, pp] : figs) {
        print_figure("jitter_pp_ph" + std::to_string(sel) + "_ps", pp * 1e12);
        if (pp > worst) {
            worst = pp;
            worst_sel = sel;
        }
    }
    print_figure("jitter_pp_ps", worst * 1e12);
    print_figure("jitter_worst_sel", worst_sel);
    print_figure("jitter_pp_rise_ps", edge_pp[0] * 1e12);
    print_figure("jitter_pp_fall_ps", edge_pp[1] * 1e12);
    return 0;
}

struct Plateau {
    std::string name;
    long a, b;
    double mv;
};

int dc(char** argv) {
    const Waves w = read_wrdata(argv[2]);
    const double vdd = std::atof(argv[4]), T = std::atof(argv[5]) * 1e-12;
    if (!(vdd > 0.5 && vdd < 1.0) || !(T > 2e-10 && T < 4e-10)) throw std::runtime_error("bad VDD or T_PS");
    std::map<std::string, Plateau> pl;
    {
        std::ifstream in(argv[3]);
        if (!in) throw std::runtime_error(std::string("cannot open ") + argv[3]);
        std::string line;
        while (std::getline(in, line)) {
            if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
            std::istringstream ls(line);
            Plateau p;
            std::string extra;
            if (!(ls >> p.name >> p.a >> p.b >> p.mv) || (ls >> extra) || p.b < p.a)
                throw std::runtime_error("unparsed plateau line '" + line + "'");
            pl[p.name] = p;
        }
    }
    for (const char* n : {"nom", "lo", "hi"})
        if (!pl.count(n)) throw std::runtime_error(std::string("no plateau ") + n);
    if (!(pl["lo"].mv < 0 && pl["hi"].mv > 0 && pl["nom"].mv == 0)) throw std::runtime_error("bad plateau offsets");

    // The chain: each net after the one before it; ph8 hangs off ph7 (the line's end, at lock T after ph0).
    const std::vector<std::string> nets = {"v(xdll.ck)", "v(xdll.ph0)", "v(xdll.ph7)", "v(xdll.pa)",
                                           "v(xdll.pg)", "v(xdll.pd)",  "v(clk_smp)"};
    const std::vector<std::string> blocks = {"rx", "ibuf", "line_ph0_ph7", "psel", "ogate", "dskew31", "obuf"};
    // delay[plateau][dir][block], block index nets.size() = line at lock (ph0 to ph8), + 1 = the whole path
    std::map<std::string, std::map<int, std::vector<double>>> delay;
    for (const auto& [name, p] : pl) {
        check_selection(w, 7, p.a * T, (p.b + 1) * T, vdd);
        const double level = (vdd + p.mv * 1e-3) / 2;
        for (int dir : {+1, -1}) {
            std::vector<double> acc(nets.size() + 2, 0.0);
            std::vector<std::vector<double>> xs;
            for (const auto& n : nets) xs.push_back(crossings(w, n, level, dir, p.a * T, (p.b + 3) * T));
            const auto x8 = crossings(w, "v(xdll.ph8)", level, dir, p.a * T, (p.b + 3) * T);
            long count = 0;
            for (long n = p.a; n <= p.b; ++n) {
                const double tref = n * T + (dir > 0 ? 0 : T / 2) + 10e-12;
                double t = tref, t0 = 0, t7 = 0;
                for (size_t k = 0; k < nets.size(); ++k) {
                    const double tn = next_crossing(xs[k], t, nets[k] + " edge");
                    acc[k] += tn - t;
                    if (k == 1) t0 = tn;
                    if (k == 2) t7 = tn;
                    t = tn;
                }
                acc[nets.size()] += next_crossing(x8, t7, "ph8 edge") - t0;
                acc[nets.size() + 1] += t - tref;
                ++count;
            }
            for (auto& a : acc) a /= count;
            delay[name][dir] = acc;
        }
    }
    std::vector<std::string> names = blocks;
    names.push_back("line_ph0_ph8");
    names.push_back("path_ref_clk_smp");
    const double dlo = -pl["lo"].mv, dhi = pl["hi"].mv;
    double worst = 0;
    std::fprintf(stderr, "ripple dc: block delays at ph7, deskew 31 (ps) and their change per mV of vdd (ps/mV)\n");
    std::fprintf(stderr, "%-18s %5s %9s %9s %9s %8s %8s %8s\n", "block", "edge", "vdd-5mV", "vdd", "vdd+5mV",
                 "lo->nom", "nom->hi", "lo->hi");
    for (int dir : {+1, -1}) {
        for (size_t k = 0; k < names.size(); ++k) {
            const double lo = delay["lo"][dir][k], nom = delay["nom"][dir][k], hi = delay["hi"][dir][k];
            const double s1 = (nom - lo) / dlo, s2 = (hi - nom) / dhi, s = (hi - lo) / (dlo + dhi);
            std::fprintf(stderr, "%-18s %5s %9.3f %9.3f %9.3f %8.4f %8.4f %8.4f\n", names[k].c_str(),
                         dir > 0 ? "rise" : "fall", lo * 1e12, nom * 1e12, hi * 1e12, s1 * 1e12, s2 * 1e12,
                         s * 1e12);
            if (k + 1 == names.size()) worst = std::max({worst, std::fabs(s1), std::fabs(s2)});
        }
    }
    print_figure("dc_sens_ps_per_mv", worst * 1e12);
    print_figure("dc_path_delay_ps", delay["nom"][+1][names.size() - 1] * 1e12);
    return 0;
}

int chatter(char** argv) {
    const Waves w = read_wrdata(argv[2]);
    const double t_loss = std::atof(argv[3]), win = std::atof(argv[4]), vdd = std::atof(argv[5]);
    if (!(vdd > 0.5 && vdd < 1.0) || !(t_loss > 0) || !(win > 0)) throw std::runtime_error("bad arguments");
    if (w.t.back() < t_loss + win) throw std::runtime_error("the run ends before the window does");
    const double T_half = 156e-12;
    long worst = 0;
    for (const char* net : {"v(ck)", "v(ph0)"}) {
        if (crossings(w, net, vdd / 2, +1, 0, t_loss).size() < 4)
            throw std::runtime_error(std::string(net) + " did not run before the reference was lost");
        auto xs = crossings(w, net, vdd / 2, 0, t_loss, t_loss + win);
        const auto falls = crossings(w, net, vdd / 2, -1, t_loss, t_loss + T_half);
        long n = (long)xs.size();
        if (!falls.empty() && !xs.empty() && falls.front() == xs.front()) --n;   // the last cycle's own fall
        // the net's level at the end of the window
        size_t i = 0;
        while (i + 1 < w.t.size() && w.t[i] < t_loss + win) ++i;
        if (w[net][i] > 0.2 * vdd)
            throw std::runtime_error(std::string(net) + " is not low at the end of the window: " +
                                     std::to_string(w[net][i]) + " V");
        std::fprintf(stderr, "ripple chatter: %s: %ld crossings of vdd/2 in %.0f ns after the loss, %ld beyond "
                     "the last cycle's fall\n", net, (long)xs.size(), win * 1e9, n);
        worst = std::max(worst, n);
    }
    print_figure("rx_chatter_edges", (double)worst);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const std::string mode = argc > 1 ? argv[1] : "";
        if (mode == "jitter" && argc >= 7 && (argc - 5) % 2 == 0) return jitter(argc, argv);
        if (mode == "dc" && argc == 6) return dc(argv);
        if (mode == "chatter" && argc == 6) return chatter(argv);
        throw std::runtime_error("usage: ripple jitter VDD T_PS RIPPLED WINDOWS FREE WINDOWS [...] | "
                                 "ripple dc WAVES PLATEAUS VDD T_PS | ripple chatter WAVES T_LOSS WINDOW VDD");
    } catch (const std::exception& e) {
        std::cerr << "ripple: " << e.what() << "\n";
        return 1;
    }
}
