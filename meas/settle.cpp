// settle: the code that the events deck's B1 loop holds after lock, from the logic's filter (rtl/hesper_logic.sv)
// run on the run's own line fit: the preset, the wait of d+1 edges after the watchdog lets go, the slew, its
// reversal, the settle walk, the fine updates with their modulator, the encoder's carry and borrow, and the lock
// detector. The sampler is ideal: a code reads early where its line delay is under T.
//
//   settle T_PS PRE_COARSE PRE_FINE COARSE_FILE FIT_FILE
// COARSE_FILE holds every band at fine 0 and 8, FIT_FILE every fine code of one band (lines "coarse fine
// delay_ps ..."); a code of another band takes its band's line through fine 0 and 8. Prints "coarse fine": of the
// codes the loop holds from 12 to 40 clk_dll cycles after lock (where B1's master looks for its stop code), the
// one whose delay lies nearest T_PS. The path goes to stderr.
//
// Why the preset alone is not the answer: where the bands overlap (fine 0-3 of band k is fine 12-15 of band k-1
// in X), the slew overshoots the threshold by the loop delay (two codes); a slew that runs below fine 0 borrows
// into the band below, one above fine 15 carries into the band above, and the loop then dithers on that band's
// codes, which lie up to a fine LSB away from the preset band's at the same X.
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr int C = 12;                        // coarse unit in fine LSBs (CUNIT at reset)
constexpr int D = 2;                         // loop delay: the decision at edge k is about the code set at k-3
constexpr int WAITC = D, UPD = D + 1;
constexpr int LOCK_N = 8, LOCK_SC = 3, LOCK_WIN = 4;
constexpr int V_MAX = 7 * C + 15;
enum Mode { WAIT, SLEW, SETTLE, FINE };

struct Line {
    std::map<std::pair<int, int>, double> pts;
    void read(const std::string& path) {
        std::ifstream in(path);
        if (!in) throw std::runtime_error("cannot open " + path);
        int n = 0;
        for (std::string l; std::getline(in, l);) {
            if (l.empty() || !std::isdigit(static_cast<unsigned char>(l[0]))) continue;
            std::istringstream s(l);
            int c, f;
            double d;
            if (!(s >> c >> f >> d) || c < 0 || c > 7 || f < 0 || f > 15 || !(d > 0))
                throw std::runtime_error("bad line in " + path + ": " + l);
            pts[{c, f}] = d;
            ++n;
        }
        if (n == 0) throw std::runtime_error("no codes in " + path);
    }
    double delay(int c, int f) const {
        const auto it = pts.find({c, f});
        if (it != pts.end()) return it->second;
        const auto a = pts.find({c, 0}), b = pts.find({c, 8});
        if (a == pts.end() || b == pts.end())
            throw std::runtime_error("no delay for band " + std::to_string(c) + " at fine 0 and 8");
        return a->second + (b->second - a->second) * f / 8.0;
    }
};

struct Step { int mode, c, f, e; double x; };

// The filter, edge by edge, from the preset held through the watchdog's hold; the lock edge in t_lock (-1 if none).
std::vector<Step> run(const Line& line, double t_ps, int coarse, int fine, int edges, int& t_lock) {
    std::vector<std::pair<int, int>> hist(4, {coarse, fine});
    int mode = WAIT, rmode = SLEW, cnt = 0, xq = (C * coarse + fine) * 4, acc = 0, dir_q = 0, dir_v = 0;
    int lock = 0, xref = 0, wn = 0, sc = 0, last_e = 0;
    std::vector<Step> path;
    t_lock = -1;
    for (int k = 0; k < edges; ++k) {
        const int v_cur = C * coarse + fine;
        const auto c2 = hist[hist.size() - 3];                     // the code judged now, set 3 edges before
        const int v2 = C * c2.first + c2.second;
        const int e = line.delay(c2.first, c2.second) < t_ps ? 1 : 0;
        int xn = xq, accn = acc, cntn = cnt, moden = mode, dirn = dir_q, dirvn = dir_v, upd = 0, tgt = v_cur;
        switch (mode) {
        case WAIT:
            if (cnt == WAITC) { moden = rmode; cntn = 0; } else cntn = cnt + 1;
            break;
        case SLEW:
            xn = v_cur * 4;
            if (dir_v && e != dir_q) {                              // first reversal: X to the midpoint
                xn = std::min(e ? v2 * 4 + 2 : v2 * 4 - 2, V_MAX * 4);
                if (!e && v2 == 0) xn = 0;
                moden = SETTLE; cntn = 0; accn = 0;
                tgt = xn >> 2;
            } else {
                tgt = e ? std::min(v_cur + 1, V_MAX) : std::max(v_cur - 1, 0);
            }
            dirn = e; dirvn = 1;
            break;
        case SETTLE:
            tgt = xq >> 2;
            if (v_cur != tgt) cntn = 0;
            else if (cnt == WAITC) { upd = 1; moden = FINE; cntn = 0; }
            else cntn = cnt + 1;
            break;
        case FINE:
            if (cnt == UPD - 1) { upd = 1; cntn = 0; } else cntn = cnt + 1;
            break;
        }
        if (upd) xn = e ? std::min(xq + 1, V_MAX * 4) : std::max(xq - 1, 0);
        if (moden == FINE) {                                        // first-order modulator of the fraction
            const int s = acc + (xn & 3);
            accn = s & 3;
            tgt = std::min((xn >> 2) + (s >> 2), V_MAX);
        }
        if (upd) {                                                  // lock detector
            const int chg = e != last_e;
            last_e = e;
            if (std::abs(xn - xref) > LOCK_WIN) { xref = xn; wn = 0; sc = 0; }
            else if (wn == LOCK_N - 1) {
                if (sc + chg >= LOCK_SC && !lock) { lock = 1; t_lock = k; }
                xref = xn; wn = 0; sc = 0;
            } else { ++wn; sc += chg; }
        }
        if (moden == SETTLE && mode == SLEW) { xref = xn; wn = 0; sc = 0; }
        if (tgt > v_cur) {                                          // the encoder: one step a cycle
            if (fine != 15) ++fine;
            else if (coarse != 7) { ++coarse; fine = 15 - C; }
        } else if (tgt < v_cur) {
            if (fine != 0) --fine;
            else if (coarse != 0) { --coarse; fine = C; }
        }
        mode = moden; xq = xn; acc = accn; cnt = cntn; dir_q = dirn; dir_v = dirvn;
        hist.push_back({coarse, fine});
        path.push_back({mode, coarse, fine, e, xq / 4.0});
    }
    return path;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 6) throw std::runtime_error("usage: settle T_PS PRE_COARSE PRE_FINE COARSE_FILE FIT_FILE");
        char* end = nullptr;
        const double t_ps = std::strtod(argv[1], &end);
        if (*end || !(t_ps > 200 && t_ps < 400)) throw std::runtime_error("bad T_PS");
        const int pc = std::atoi(argv[2]), pf = std::atoi(argv[3]);
        if (pc < 0 || pc > 7 || pf < 0 || pf > 15) throw std::runtime_error("bad preset code");
        Line line;
        line.read(argv[4]);
        line.read(argv[5]);
        int t_lock = -1;
        const auto path = run(line, t_ps, pc, pf, 400, t_lock);
        if (t_lock < 0) throw std::runtime_error("the filter run on the fit never locks");
        std::set<std::pair<int, int>> seen;
        for (int k = t_lock + 12; k <= t_lock + 40; ++k) seen.insert({path[k].c, path[k].f});
        std::pair<int, int> best{-1, -1};
        for (const auto& cf : seen)
            if (best.first < 0 || std::fabs(line.delay(cf.first, cf.second) - t_ps) <
                                      std::fabs(line.delay(best.first, best.second) - t_ps))
                best = cf;
        std::cerr << "settle: from (" << pc << "," << pf << "): lock at edge " << t_lock << ", codes after it";
        for (const auto& cf : seen) std::cerr << " (" << cf.first << "," << cf.second << ") " << line.delay(cf.first, cf.second);
        std::cerr << "; path";
        for (int k = 0; k <= t_lock + 40; ++k) std::cerr << " " << path[k].c << "," << path[k].f;
        std::cerr << "\n";
        std::printf("%d %d\n", best.first, best.second);
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "settle: " << e.what() << "\n";
        return 1;
    }
}
