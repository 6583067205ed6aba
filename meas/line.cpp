// HESPER line bench measurement: the delay of the eight-cell line at each code of a stepped transient.
//
//   line WAVES CODES T_PS HOLD TD_PS VDD TABLE [--figures | --band B | --landing]
//
// WAVES: wrdata of v(ph0) .. v(ph8). CODES: one "coarse fine [hold]" line a code, in the order the deck applied
// them; a code is held `hold` periods of T, or HOLD where the line gives none, so code k is applied at S_k*T with
// S_k the holds of the codes before it. The ph0 edge measured for code k is the first rising crossing of vdd/2
// after S_k*T + TD - T/4, i.e. the first edge launched after the code settled; its ph1..ph8 crossings are the next
// rising crossings tap by tap, and the falling edge half a period later likewise. That falling edge must reach
// ph8 before the next code is applied.
// TABLE gets one row a code: coarse fine delay_rise_ps delay_fall_ps t(ph1..ph8) - t(ph0) in ps.
// With --landing it prints one line a code, "coarse fine landing_ps": the time from the code's change to its
// falling edge's crossing at ph8 (what the code's hold must cover).
// With --figures it prints the line bench's figures (the budgets are the datasheet's design budgets).
// With --band B it prints the figures of coarse band B alone (the lock band bench): the list must hold (B, 0..15)
// and the neighbour band's codes that give one coarse step, (B+1, 0), or for B = 7 (6, 0) and (6, 15):
//   band_low_ps, band_high_ps   delay at (B, 0) and (B, 15)
//   lsb_max_ps, lsb_mean_ps     largest and mean fine step in the band
//   coarse_ratio                one coarse step over the fine LSB of the band below it: (d(B+1,0) - d(B,0)) over
//                               band B's mean step, or for B = 7 (d(7,0) - d(6,0)) over band 6's
//   monotonic                   1 when every fine step in the band and the coarse step are positive
//   lock_fine, lock_delay_ps    the band's code nearest one period, and its delay
//   spacing_max_err_ps          max |tap spacing - T/8| at that code
//   duty_shift_max_pct          max over the band's 16 codes of |fall delay - rise delay|, % of T
#include "wave.hpp"

#include <array>
#include <cstdlib>
#include <iostream>

using namespace hesper;

struct Row {
    int c = 0, f = 0;
    double rise = 0, fall = 0;        // line delay ph0 -> ph8, ps
    double landing = 0;               // the code's change to its falling edge at ph8, ps
    std::array<double, 9> tap{};      // rise time of ph0..ph8 relative to ph0, ps
};

int main(int argc, char** argv) {
    try {
        if (argc < 8)
            throw std::runtime_error("usage: line WAVES CODES T_PS HOLD TD_PS VDD TABLE [--figures | --band B | --landing]");
        const Waves w = read_wrdata(argv[1]);
        const double T = std::atof(argv[3]) * 1e-12, hold = std::atof(argv[4]), td = std::atof(argv[5]) * 1e-12;
        const double vdd = std::atof(argv[6]);
        const std::string mode = argc > 8 ? argv[8] : "";
        const bool figures = mode == "--figures", landing = mode == "--landing";
        int band = -1;
        if (mode == "--band") {
            const std::string b = argc > 9 ? argv[9] : "";
            if (b.size() != 1 || b[0] < '0' || b[0] > '7') throw std::runtime_error("--band takes a band 0..7");
            band = b[0] - '0';
        } else if (!mode.empty() && !figures && !landing) {
            throw std::runtime_error("unknown option " + mode);
        }
        if (argc > (band >= 0 ? 10 : mode.empty() ? 8 : 9)) throw std::runtime_error("too many arguments");
        if (!(T > 0 && hold >= 2 && vdd > 0)) throw std::runtime_error("bad period, hold or vdd");

        std::vector<std::pair<int, int>> codes;
        std::vector<double> start;   // S_k: periods of T before code k is applied
        {
            std::ifstream in(argv[2]);
            if (!in) throw std::runtime_error(std::string("cannot open ") + argv[2]);
            double s = 0;
            for (std::string line; std::getline(in, line);) {
                std::istringstream ls(line);
                int c, f;
                if (!(ls >> c >> f)) {
                    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
                    throw std::runtime_error("a non-numeric field in the code list " + std::string(argv[2]));
                }
                int h = static_cast<int>(hold);
                std::string rest;
                if (ls >> rest) {
                    std::size_t used = 0;
                    try { h = std::stoi(rest, &used); } catch (const std::exception&) { used = 0; }
                    if (used != rest.size()) throw std::runtime_error("a non-numeric hold in the code list " + std::string(argv[2]));
                    if (ls >> rest) throw std::runtime_error("more than three fields in the code list " + std::string(argv[2]));
                }
                if (h < 2) throw std::runtime_error("a hold under 2 periods in the code list " + std::string(argv[2]));
                codes.emplace_back(c, f);
                start.push_back(s);
                s += h;
            }
            start.push_back(s);
            if (codes.empty()) throw std::runtime_error("no codes in " + std::string(argv[2]));
        }

        std::vector<std::vector<double>> up(9), down(9);
        for (int j = 0; j < 9; ++j) {
            const std::string n = "v(ph" + std::to_string(j) + ")";
            up[j] = crossings(w, n, vdd / 2, +1);
            down[j] = crossings(w, n, vdd / 2, -1);
        }

        std::vector<Row> rows;
        for (size_t k = 0; k < codes.size(); ++k) {
            Row r;
            r.c = codes[k].first;
            r.f = codes[k].second;
            const double t0 = start[k] * T + td - T / 4;
            const double end = start[k + 1] * T + td - T / 4;   // the next code's change
            double tr = next_crossing(up[0], t0, "ph0 rise for code " + std::to_string(k));
            double tf = next_crossing(down[0], tr, "ph0 fall for code " + std::to_string(k));
            // ph0 is high half a period; a shorter pulse is the code change's kick on ph0, not the launched edge
            if (tf - tr < T / 4)
                throw std::runtime_error("code " + std::to_string(k) + ": ph0 high for under T/4 after the change (a glitch)");
            const double tr0 = tr, tf0 = tf;
            for (int j = 1; j < 9; ++j) {
                tr = next_crossing(up[j], tr, "ph" + std::to_string(j) + " rise for code " + std::to_string(k));
                tf = next_crossing(down[j], tf, "ph" + std::to_string(j) + " fall for code " + std::to_string(k));
                r.tap[j] = (tr - tr0) * 1e12;
            }
            if (tf > end) throw std::runtime_error("code " + std::to_string(k) + ": edge still in flight at the next code");
            r.rise = (tr - tr0) * 1e12;
            r.fall = (tf - tf0) * 1e12;
            r.landing = (tf - t0) * 1e12;
            rows.push_back(r);
        }

        {
            std::ofstream out(argv[7]);
            if (!out) throw std::runtime_error(std::string("cannot write ") + argv[7]);
            out << "# coarse fine delay_rise_ps delay_fall_ps ph1..ph8_rise_ps (line delay, ph0 rise -> ph8 rise)\n";
            for (const Row& r : rows) {
                out << r.c << ' ' << r.f << ' ' << r.rise << ' ' << r.fall;
                for (int j = 1; j < 9; ++j) out << ' ' << r.tap[j];
                out << '\n';
            }
        }
        if (landing) {
            for (const Row& r : rows) std::cout << r.c << ' ' << r.f << ' ' << r.landing << '\n';
            return 0;
        }
        if (!figures && band < 0) return 0;

        std::array<std::array<const Row*, 16>, 8> D{};
        for (const Row& r : rows)
            if (r.c >= 0 && r.c < 8 && r.f >= 0 && r.f < 16) D[r.c][r.f] = &r;
        auto need = [&](int c, int f) {
            if (!D[c][f]) throw std::runtime_error("code (" + std::to_string(c) + "," + std::to_string(f) + ") not measured");
            return D[c][f]->rise;
        };
        if (band >= 0) {
            const int B = band;
            double lsb_max = 0, duty_max = 0;
            bool mono = true;
            for (int f = 0; f < 16; ++f) need(B, f);
            for (int f = 0; f < 15; ++f) {
                const double s = need(B, f + 1) - need(B, f);
                if (s <= 0) mono = false;
                lsb_max = std::max(lsb_max, s);
            }
            const int lo = B < 7 ? B : 6;   // the coarse step from band lo to band lo + 1, over band lo's LSB
            const double unit = need(lo + 1, 0) - need(lo, 0), lsb = (need(lo, 15) - need(lo, 0)) / 15;
            if (unit <= 0) mono = false;
            const Row* lock = nullptr;
            for (int f = 0; f < 16; ++f) {
                const Row* r = D[B][f];
                duty_max = std::max(duty_max, std::fabs(r->fall - r->rise) / (T * 1e12) * 100);
                if (!lock || std::fabs(r->rise - T * 1e12) < std::fabs(lock->rise - T * 1e12)) lock = r;
            }
            double sp_err = 0;
            for (int j = 0; j < 8; ++j) sp_err = std::max(sp_err, std::fabs(lock->tap[j + 1] - lock->tap[j] - T * 1e12 / 8));
            print_figure("band", B);
            print_figure("band_low_ps", need(B, 0));
            print_figure("band_high_ps", need(B, 15));
            print_figure("lsb_max_ps", lsb_max);
            print_figure("lsb_mean_ps", (need(B, 15) - need(B, 0)) / 15);
            print_figure("coarse_ratio", unit / lsb);
            print_figure("monotonic", mono ? 1 : 0);
            print_figure("lock_fine", lock->f);
            print_figure("lock_delay_ps", lock->rise);
            print_figure("spacing_max_err_ps", sp_err);
            print_figure("duty_shift_max_pct", duty_max);
            return 0;
        }

        // The figures need every one of the 128 codes.
        for (int c = 0; c < 8; ++c)
            for (int f = 0; f < 16; ++f) need(c, f);
        auto d = [&](int c, int f) { return D[c][f]->rise; };

        double lsb_max = 0, ratio_min = 1e9, ratio_max = 0, overlap_min = 1e9, duty_max = 0;
        bool mono = true;
        for (int c = 0; c < 8; ++c) {
            for (int f = 0; f < 15; ++f) {
                const double s = d(c, f + 1) - d(c, f);
                if (s <= 0) mono = false;
                lsb_max = std::max(lsb_max, s);
            }
            if (c < 7) {
                const double lsb = (d(c, 15) - d(c, 0)) / 15;   // this band's mean fine step
                const double unit = d(c + 1, 0) - d(c, 0);      // one coarse step
                if (unit <= 0) mono = false;
                ratio_min = std::min(ratio_min, unit / lsb);
                ratio_max = std::max(ratio_max, unit / lsb);
                overlap_min = std::min(overlap_min, 100 * (d(c, 15) - d(c + 1, 0)) / (d(c, 15) - d(c, 0)));
            }
            for (int f = 0; f < 16; ++f)   // duty shift of ph8 against ph0: fall delay - rise delay, % of T
                duty_max = std::max(duty_max, std::fabs(D[c][f]->fall - D[c][f]->rise) / (T * 1e12) * 100);
        }

        // Spacings at the code whose delay is nearest one period.
        const Row* lock = nullptr;
        for (const Row& r : rows)
            if (!lock || std::fabs(r.rise - T * 1e12) < std::fabs(lock->rise - T * 1e12)) lock = &r;
        double sp_err = 0;
        for (int j = 0; j < 8; ++j) sp_err = std::max(sp_err, std::fabs(lock->tap[j + 1] - lock->tap[j] - T * 1e12 / 8));

        print_figure("delay_min_ps", d(0, 0));
        print_figure("delay_max_ps", d(7, 15));
        print_figure("overlap_min_pct", overlap_min);
        print_figure("lsb_max_ps", lsb_max);
        print_figure("lsb_mean_ps", (d(0, 15) - d(0, 0)) / 15);
        print_figure("coarse_ratio_min", ratio_min);
        print_figure("coarse_ratio_max", ratio_max);
        print_figure("monotonic", mono ? 1 : 0);
        print_figure("lock_coarse", lock->c);
        print_figure("lock_fine", lock->f);
        print_figure("lock_delay_ps", lock->rise);
        print_figure("spacing_max_err_ps", sp_err);
        print_figure("duty_shift_max_pct", duty_max);
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "line: " << e.what() << '\n';
        return 1;
    }
}
