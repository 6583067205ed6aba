// Tests of the model-transistor comparison (compare.hpp) on synthetic trajectories with known answers.
#include "compare.hpp"

#include <cstdio>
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

}  // namespace

int main() {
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
    // 6. the transistor codes file: bits in volts, a passing code shorter than 200 ps ignored, converted through
    //    the fit's line delays
    {
        Fit fit;
        fit.d0_rise = 200; fit.d0_fall = 200;
        const double wc[3] = {36, 72, 144}, wf[4] = {3, 6, 12, 24};
        for (int b = 0; b < 3; ++b) fit.wc_rise[b] = fit.wc_fall[b] = wc[b];
        for (int b = 0; b < 4; ++b) fit.wf_rise[b] = fit.wf_fall[b] = wf[b];
        const Line line(fit);
        const char* path = "/tmp/hesper_compare_test_codes.txt";
        FILE* fp = std::fopen(path, "w");
        std::fprintf(fp, "time v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(lock)\n");
        // code sequence, one change every 2.5 ns: (3,10) preset, then down 1 LSB each cycle to (3,0),
        // with a 50 ps glitch to (7,15) at 20.0 ns; lock from 60 ns; 140 ns in all
        auto row = [&](double tns, int c, int f, int lk) {
            std::fprintf(fp, "%.6e", tns * 1e-9);
            for (int b = 0; b < 3; ++b) std::fprintf(fp, " %.3f", ((c >> b) & 1) * 0.7);
            for (int b = 0; b < 4; ++b) std::fprintf(fp, " %.3f", ((f >> b) & 1) * 0.7);
            std::fprintf(fp, " %.3f\n", lk * 0.7);
        };
        for (double x = 0; x < 140; x += 0.05) {
            const int k = int(x / 2.5);
            int f = std::max(0, 10 - std::max(0, k - 3));
            int c = 3;
            if (x >= 20.0 && x < 20.05) { c = 7; f = 15; }
            row(x, c, f, x >= 60);
        }
        std::fclose(fp);
        const Traj t = read_transistor(path, line, 312.5, 0.7);
        near("codes file: preset error (ps)", t.e0, line.delay(true, 3, 10) - 312.5, 1e-9);
        check(t.e.size() == 10, "codes file: ten changes (the glitch ignored)", double(t.e.size()), 10);
        near("codes file: last error (ps)", t.e.back(), line.delay(true, 3, 0) - 312.5, 1e-9);
        near("codes file: first change one interval (2.5 ns) after the start", t.t.front(), 2.5, 1e-9);
        near("codes file: lock (ns after the start)", t.t_lock, 60 - 10 + 2.5, 0.06);
    }
    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
