// Tests of the model-transistor comparison (compare.hpp) on synthetic trajectories with known answers, and on the
// model's own step runs at the committed fits.
//   compare_test HESPER_MODEL FITS_DIR WORK_DIR
// HESPER_MODEL: the model (hesper_model step); FITS_DIR: the committed fits (tt.txt, ss.txt, ff.txt); WORK_DIR:
// where the runs' files go.
#include "compare.hpp"

#include <cstdio>
#include <cstdlib>
#include <algorithm>
#include <functional>

using namespace hesper;

namespace {

int failures = 0;
void check(bool ok, const char* what, double got, double want) {
    std::printf("%s %s: got %.6g, want %.6g\n", ok ? "pass" : "FAIL", what, got, want);
    if (!ok) ++failures;
}
void near(const char* what, double got, double want, double tol) { check(std::fabs(got - want) <= tol, what, got, want); }

// One sample a clk_dll cycle (2.5 ns): the preset error for 4 cycles, then e(k) for k = 1, 2, ...; lock from
// cycle lock_k on.
Traj make(const std::function<double(int)>& e, int n = 160, int lock_k = 60, double preset = 15) {
    std::vector<double> t, v; std::vector<int> l;
    for (int i = 0; i < n; ++i) {
        t.push_back(2.5 * i + 40);
        v.push_back(i < 4 ? preset : e(i - 3));
        l.push_back(i >= lock_k);
    }
    return traj_from_samples(t, v, l);
}
double slew(int k, int every) { return std::max(0.0, 15.0 - (k + every - 1) / every); }   // 1 ps a change


// A line of 200 ps + 3 ps x (16 c + f) (coarse weights 48, 96, 192 ps, fine 3, 6, 12, 24 ps), every code weight
// times scale.
Fit uniform_fit(double scale) {
    Fit fit;
    fit.d0_rise = fit.d0_fall = 200;
    const double wc[3] = {48, 96, 192}, wf[4] = {3, 6, 12, 24};
    for (int b = 0; b < 3; ++b) fit.wc_rise[b] = fit.wc_fall[b] = scale * wc[b];
    for (int b = 0; b < 4; ++b) fit.wf_rise[b] = fit.wf_fall[b] = scale * wf[b];
    return fit;
}

// A stand-in loop deck on a line: code 0 from 0 ns, the preset from 10 ns, then one update a clk_dll cycle (2.5 ns)
// from 20 ns: one code down while the line is long, one up while it is short; lock from 110 ns; the last update at
// 250 ns, and both records end at 252.5 ns.
// Writes the model's step file (one line a clk_dll cycle, from 10 ns), or the deck's waves (ph0 from 4 ns, every
// ph8 rise its ph0 rise plus the line's delay at the code it was launched with; 2 ps ramps) and codes (bits in
// volts every 50 ps, a 50 ps passing code (7,15) at 36 ns when glitch is set).
void deck(const Fit& fit, int preset, const char* model, const char* waves, const char* codes, bool glitch) {
    const Line line(fit);
    const double T = 312.5;
    auto delay = [&](int k) { return line.delay(true, k >> 4, k & 15); };
    std::vector<int> code(101);          // code[n]: from 2.5 n ns (n = 4 is the preset's 10 ns)
    for (int n = 0; n <= 100; ++n)
        code[n] = n < 4 ? 0 : n < 8 ? preset : code[n - 1] + (delay(code[n - 1]) > T ? -1 : 1);
    auto code_at = [&](double tns) { return code[std::min(100, int(std::floor(tns / 2.5 + 1e-9)))]; };
    const double t_lock = 110;
    if (model) {
        FILE* fp = std::fopen(model, "w");
        std::fprintf(fp, "# t_ns coarse fine err_ps lock\n");
        for (int n = 4; n <= 101; ++n) {
            const int k = code[std::min(n, 100)];
            std::fprintf(fp, "%.4f %d %d %.6f %d\n", 2.5 * n, k >> 4, k & 15, delay(k) - T, 2.5 * n >= t_lock);
        }
        std::fclose(fp);
    }
    if (waves) {
        std::vector<std::pair<double, int>> e0, e8;   // (time ns, new level) of ph0 and ph8
        for (double t0 = 4; t0 < 252.5; t0 += T * 1e-3) {
            e0.push_back({t0, 1}); e0.push_back({t0 + T / 2e3, 0});
            const double t8 = t0 + delay(code_at(t0)) * 1e-3;
            e8.push_back({t8, 1}); e8.push_back({t8 + T / 2e3, 0});
        }
        std::sort(e8.begin(), e8.end());
        auto level = [](const std::vector<std::pair<double, int>>& e, double x) {
            double v = 0;
            for (const auto& p : e) {
                if (x <= p.first - 1e-3) break;
                const double a = std::min(1.0, (x - p.first + 1e-3) / 2e-3);
                v = p.second ? v + (1 - v) * a : v * (1 - a);
            }
            return 0.7 * v;
        };
        std::vector<double> ts = {0};
        for (const auto* e : {&e0, &e8})
            for (const auto& p : *e) { ts.push_back(p.first - 1e-3); ts.push_back(p.first + 1e-3); }
        std::sort(ts.begin(), ts.end());
        FILE* fp = std::fopen(waves, "w");
        std::fprintf(fp, "time ph0 ph8\n");
        double prev = -1;
        for (double x : ts) {
            if (x <= prev || x > 252.5) continue;
            prev = x;
            std::fprintf(fp, "%.9e %.6f %.6f\n", x * 1e-9, level(e0, x), level(e8, x));
        }
        std::fclose(fp);
    }
    if (codes) {
        FILE* fp = std::fopen(codes, "w");
        std::fprintf(fp, "time v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(lock)\n");
        for (int i = 0; i <= 5050; ++i) {
            const double x = 0.05 * i;
            int k = code[std::min(100, i / 50)];
            if (glitch && i == 720) k = 7 << 4 | 15;
            std::fprintf(fp, "%.6e", x * 1e-9);
            for (int b = 4; b < 7; ++b) std::fprintf(fp, " %.3f", ((k >> b) & 1) * 0.7);
            for (int b = 0; b < 4; ++b) std::fprintf(fp, " %.3f", ((k >> b) & 1) * 0.7);
            std::fprintf(fp, " %.3f\n", (x >= t_lock) * 0.7);
        }
        std::fclose(fp);
    }
}

// ---- The model's step runs.
std::string model_bin, work_dir;

// The committed fit with every code's load term (its delay less the code (0,0)'s) times scale: the bit weights
// and the check codes' delays from (0,0) alike, so that the interaction q fitted on them is the same line's.
std::string scaled_fit(const std::string& fit, double scale, const std::string& out) {
    std::ifstream in(fit);
    if (!in) throw std::runtime_error("cannot open " + fit);
    const Fit f = Fit::read(fit);
    std::ofstream o(out);
    char buf[200];
    for (std::string line; std::getline(in, line);) {
        double v, r, fl; int c, fc;
        const auto eq = line.find(" = ");
        const std::string k = eq == std::string::npos ? "" : line.substr(0, eq);
        if ((k.rfind("line_wc", 0) == 0 || k.rfind("line_wf", 0) == 0) &&
            std::sscanf(line.c_str() + eq + 3, "%lf", &v) == 1) {
            std::snprintf(buf, sizeof buf, "%s = %.6f", k.c_str(), v * scale);
            line = buf;
        } else if (k == "line_check" && std::sscanf(line.c_str() + eq + 3, "%d %d %lf %lf", &c, &fc, &r, &fl) == 4) {
            std::snprintf(buf, sizeof buf, "line_check = %d %d %.6f %.6f", c, fc, f.d0_rise + scale * (r - f.d0_rise),
                          f.d0_fall + scale * (fl - f.d0_fall));
            line = buf;
        }
        o << line << "\n";
    }
    if (!o) throw std::runtime_error("cannot write " + out);
    return out;
}

// hesper_model step FIT C F OFFSET into a file of WORK_DIR; its trajectory.
Traj model_step(const std::string& fit, int c, int f, double off_ps, const std::string& name) {
    const std::string out = work_dir + "/" + name + ".txt";
    char off[40];
    std::snprintf(off, sizeof off, "%.6f", off_ps);
    const std::string cmd = "'" + model_bin + "' step '" + fit + "' " + std::to_string(c) + " " + std::to_string(f) +
                            " " + off + " > '" + out + "'";
    if (std::system(cmd.c_str()) != 0) throw std::runtime_error("failed: " + cmd);
    if (std::fabs(model_line_offset(out) - off_ps) > 1e-3) throw std::runtime_error(out + " names another offset");
    return read_model(out);
}

// The code whose rising delay, on the line moved by off_ps, is nearest T + 15 ps: the loop bench's preset.
std::pair<int, int> preset_code(const Fit& fit, double off_ps) {
    const Line line(fit);
    std::pair<int, int> best{0, 0};
    double bd = 1e300;
    for (int c = 0; c < 8; ++c)
        for (int f = 0; f < 16; ++f) {
            const double d = std::fabs(line.delay(true, c, f) + off_ps - (312.5 + STEP_REF_PS));
            if (d < bd) { bd = d; best = {c, f}; }
        }
    return best;
}

// The model at fit MODEL_FIT over the comparison's offsets against the stand-in for the transistors: the model at
// fit REF_FIT with its line moved by ref_off_ps, both from the reference line's preset.
CompareOffsets against(const std::string& model_fit, const std::string& ref_fit, double ref_off_ps, double lsb,
                       const std::string& tag) {
    const Fit rf = Fit::read(ref_fit);
    const auto code = preset_code(rf, ref_off_ps);
    const Traj ref = model_step(ref_fit, code.first, code.second, ref_off_ps, tag + "_ref");
    std::vector<ModelRun> runs;
    int k = 0;
    for (double off : line_offsets_ps(lsb))
        runs.push_back({off, model_step(model_fit, code.first, code.second, off, tag + "_m" + std::to_string(k++))});
    return compare_over_offsets(runs, ref, lsb);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: compare_test HESPER_MODEL FITS_DIR WORK_DIR\n");
        return 2;
    }
    model_bin = argv[1];
    work_dir = argv[3];
    const std::string fits_dir = argv[2];
    // 1. identical runs: nothing differs
    {
        auto f = [](int k) { return k < 15 ? slew(k, 1) : (k % 3 == 0 ? 1.0 : 0.0); };
        const Compare c = compare(make(f), make(f));
        near("identical: step_diff_pct", c.step_diff_pct, 0, 1e-12);
        // half level L = mean + (15 - mean) / 2, met between the changes to 8 ps (17.5 ns) and 7 ps (20 ns): time
        // runs from the preset one interval (2.5 ns) before the first change
        const double L = c.set_m.mean + (15 - c.set_m.mean) / 2;
        near("identical: half time (ns)", c.half_m, 17.5 + 2.5 * (8 - L), 1e-9);
    }
    // 2. a constant 0.7 ps offset: the trajectories relative to their own means agree; the threshold moves
    {
        auto f = [](int k) { return k < 15 ? slew(k, 1) : (k % 3 == 0 ? 1.0 : 0.0); };
        auto g = [&](int k) { return f(k) + 0.7; };
        const Compare c = compare(make(g, 160, 60, 15.7), make(f));
        near("offset: step_diff_pct", c.step_diff_pct, 0, 1e-9);
        near("offset: threshold difference (ps)", c.set_m.mean - c.set_t.mean, 0.7, 1e-9);
    }
    // 3. the transistor run slews at half the rate: half times 18.75 and 37.5 ns; the difference at the
    //    transistor's mean rate to its half point (7.5 ps in 37.5 ns) is 18.75 * 7.5 / 37.5 = 3.75 ps, 25% of 15 ps
    {
        auto fm = [](int k) { return slew(k, 1); };
        auto ft = [](int k) { return slew(k, 2); };
        const Compare c = compare(make(fm), make(ft));
        near("slow slew: model half time (ns)", c.half_m, 18.75, 1e-9);
        near("slow slew: transistor half time (ns)", c.half_t, 37.5, 1e-9);
        near("slow slew: half-time difference (ps)", c.half_diff_ps, 3.75, 1e-9);
        check(c.step_diff_pct >= 25 - 1e-9, "slow slew: step_diff_pct >= 25", c.step_diff_pct, 25);
    }
    // 4. the dither: period 3 cycles (7.5 ns), 1 ps p-p against period 2 cycles (5 ns), 2 ps p-p
    {
        auto fm = [](int k) { return k < 15 ? slew(k, 1) : (k % 3 == 0 ? 1.0 : 0.0); };
        auto ft = [](int k) { return k < 15 ? slew(k, 1) : (k % 2 == 0 ? 1.0 : -1.0); };
        const Compare c = compare(make(fm), make(ft));
        near("dither: model period (ns)", c.set_m.period, 7.5, 1e-9);
        near("dither: transistor period (ns)", c.set_t.period, 5.0, 1e-9);
        near("dither: model p-p (ps)", c.set_m.pp, 1.0, 1e-12);
        near("dither: transistor p-p (ps)", c.set_t.pp, 2.0, 1e-12);
    }
    // 5. a run that holds code (0,0) before the preset is loaded: the trajectory starts at the preset
    {
        auto f = [](int k) { return k < 15 ? slew(k, 1) : (k % 3 == 0 ? 1.0 : 0.0); };
        std::vector<double> t, v; std::vector<int> l;
        for (int i = 0; i < 170; ++i) {
            t.push_back(2.5 * i);
            v.push_back(i < 10 ? -140.0 : i < 14 ? 15.0 : f(i - 13));
            l.push_back(i >= 70);
        }
        const Traj a = traj_from_samples(t, v, l), b = make(f);
        near("preset jump: start error (ps)", a.e0, 15, 1e-12);
        near("preset jump: against the same run without it", compare(a, b).step_diff_pct, 0, 1e-9);
    }
    // 6. the transistor deck's files against the model's step file, from a stand-in loop (deck() above): the same
    //    line gives the same trajectory; a line with every code weight 15% larger fails from the same preset,
    //    whether the model's start at that code is short of the transistors' (both slew down) or on the other side
    {
        const Fit fit = uniform_fit(1.0), fat = uniform_fit(1.15);
        const std::string mds = work_dir + "/deck_model.txt", wvs = work_dir + "/deck_waves.txt",
                          cds = work_dir + "/deck_codes.txt";
        const char *md = mds.c_str(), *wv = wvs.c_str(), *cd = cds.c_str();
        deck(fit, 42, md, nullptr, nullptr, false);
        deck(fit, 42, nullptr, wv, cd, true);
        TranHolds h;
        const Traj m = read_model(md), t = read_transistor(wv, cd, 312.5, 0.7, &h);
        near("deck: model start (ps), code 42 of 200 + 3 ps x code", m.e0, 13.5, 1e-9);
        near("deck: transistor start (ps), from the crossings", t.e0, 13.5, 1e-6);
        check(t.e.size() == m.e.size(), "deck: as many changes (the 50 ps passing code ignored)", double(t.e.size()),
              double(m.e.size()));
        check(h.partial == 0, "deck: every code held a whole cycle", h.partial, 0);
        near("deck: first change one interval (2.5 ns) after the start", t.t.front(), 2.5, 1e-9);
        near("deck: lock as the model's (ns after the start)", t.t_lock, m.t_lock, 1e-9);
        const Compare c = compare(m, t);
        near("deck: same line, step_diff_pct", c.step_diff_pct, 0, 1e-6);
        near("deck: same line, threshold difference (ps)", c.set_m.mean - c.set_t.mean, 0, 1e-6);

        deck(fat, 42, nullptr, wv, cd, true);
        const Compare f = compare(m, read_transistor(wv, cd, 312.5, 0.7));
        near("deck: weights 15% larger, transistor start (ps)", f.step_t + f.set_t.mean, 200 + 1.15 * 126 - 312.5, 1e-6);
        check(f.step_diff_pct > 20, "deck: weights 15% larger, both slewing down, step_diff_pct > 20", f.step_diff_pct, 20);

        // preset 37: the larger line starts 15.15 ps long, the model's 1.5 ps short
        deck(fit, 37, md, nullptr, nullptr, false);
        deck(fat, 37, nullptr, wv, cd, true);
        const Compare g = compare(read_model(md), read_transistor(wv, cd, 312.5, 0.7));
        check(!g.model_steps, "deck: weights 15% larger, the model starts on the other side", g.model_steps, 0);
        check(g.step_diff_pct > 20, "deck: weights 15% larger, model on the other side, step_diff_pct > 20",
              g.step_diff_pct, 20);
    }
    // 7. The set of offsets: line_offsets_ps spans half an LSB either way in twentieths; a set with one run
    //    missing, or one run off the offsets, cannot be compared
    {
        const auto g = line_offsets_ps(2.0);
        check(g.size() == 21, "offsets: 21 runs", g.size(), 21);
        near("offsets: the first (ps, LSB 2 ps)", g.front(), -1.0, 1e-12);
        near("offsets: the last", g.back(), 1.0, 1e-12);
        near("offsets: the middle", g[10], 0.0, 1e-12);
        auto f = [](int k) { return k < 15 ? slew(k, 1) : (k % 3 == 0 ? 1.0 : 0.0); };
        const Traj t = make(f);
        std::vector<ModelRun> runs;
        for (double off : g) runs.push_back({off, make([&](int k) { return f(k) + off; }, 160, 60, 15 + off)});
        const CompareOffsets o = compare_over_offsets(runs, t, 2.0);
        near("offsets: a constant shift, the least figure", o.best.step_diff_pct, 0, 1e-9);
        near("offsets: ties go to offset zero (LSB)", o.offset_lsb, 0, 1e-12);
        // the least at +0.1 LSB, the fit's own line 0.001 ps (0.0067 point) above it: taken, as within 0.01
        // point; 0.003 ps (0.02 point) above it: not
        std::vector<ModelRun> tie;
        for (size_t k = 0; k < g.size(); ++k)
            tie.push_back({g[k], make(f, 160, 60, k == 12 ? 15 : k == 10 ? 15.001 : 15.1)});
        near("offsets: within 0.01 point of the least, the fit's own line is taken (LSB)",
             compare_over_offsets(tie, t, 2.0).offset_lsb, 0, 1e-12);
        tie[10].traj = make(f, 160, 60, 15.003);
        const CompareOffsets o2 = compare_over_offsets(tie, t, 2.0);
        near("offsets: 0.02 point above the least, the least is taken (LSB)", o2.offset_lsb, 0.1, 1e-12);
        near("offsets: the least figure", o2.best.step_diff_pct, 0, 1e-9);
        bool threw = false;
        try { compare_over_offsets(std::vector<ModelRun>(runs.begin(), runs.end() - 1), t, 2.0); }
        catch (const std::exception&) { threw = true; }
        check(threw, "offsets: a run missing is refused", threw, 1);
        threw = false;
        runs.back().offset_ps = 1.05;
        try { compare_over_offsets(runs, t, 2.0); }
        catch (const std::exception&) { threw = true; }
        check(threw, "offsets: a run off the offsets is refused", threw, 1);
    }
    // 8. The model against itself at each committed fit, the stand-in's line moved by -0.5 to +0.5 LSB in eighths
    //    (most of them between the comparison's offsets): the least figure over the comparison's offsets is a few
    //    percent. Printed beside it: the figure with the model's line where the fit puts it (offset zero), which
    //    jumps by one LSB's share of 15 ps where the stand-in's threshold crosses a code.
    // 9. A model line 15% off in its code weights (every code's delay from code (0,0) times 1.15 or 0.85) against
    //    the committed fit's line at the same offsets: over 20% at every one.
    for (const char* corner : {"tt", "ss", "ff"}) {
        const std::string fit = fits_dir + "/" + corner + ".txt";
        try {
            const double lsb = Line(Fit::read(fit)).lsb();
            const std::string fat = scaled_fit(fit, 1.15, work_dir + "/" + corner + "_w115.txt");
            const std::string thin = scaled_fit(fit, 0.85, work_dir + "/" + corner + "_w085.txt");
            for (int e = -4; e <= 4; ++e) {
                const double off = e / 8.0 * lsb;
                char what[160];
                const CompareOffsets o = against(fit, fit, off, lsb, std::string(corner) + "_self");
                std::printf("info %s line moved %+.3f LSB: least %.3g%% at %+.2f LSB, offset zero %.3g%%, most %.3g%% "
                            "at %+.2f LSB\n", corner, e / 8.0, o.best.step_diff_pct, o.offset_lsb, o.pct_zero,
                            o.pct_most, o.most_lsb);
                std::snprintf(what, sizeof what, "%s same line moved %+.3f LSB: step_diff_pct <= 5", corner, e / 8.0);
                check(o.best.step_diff_pct <= 5, what, o.best.step_diff_pct, 5);
                for (const auto& w : {std::make_pair(fat, "1.15"), std::make_pair(thin, "0.85")}) {
                    const CompareOffsets b = against(w.first, fit, off, lsb, std::string(corner) + "_w");
                    std::snprintf(what, sizeof what, "%s weights x%s against the line moved %+.3f LSB: step_diff_pct "
                                  "> 20 (least at %+.2f LSB)", corner, w.second, e / 8.0, b.offset_lsb);
                    check(b.best.step_diff_pct > 20, what, b.best.step_diff_pct, 20);
                }
            }
        } catch (const std::exception& ex) {
            std::printf("FAIL %s model runs: %s\n", corner, ex.what());
            ++failures;
        }
    }
    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
