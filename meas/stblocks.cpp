// stblocks: figures of the self-test's analog blocks from the stblocks bench's three runs.
//   stblocks LADDER.dat SLOT RCAVG.dat STCMP.dat STCMP_PLAN.txt TC THIGH
// ladder:  code k is held over [k, k+1) SLOT; its tap is read 0.1 ns before the slot ends and compared with
//          vdd*(0.40 + 0.20*k/31).  ladder_err_pct = max_k |tap - ideal| / vdd * 100.
//          ladder_on_ua = mean supply current over codes 0..31; ladder_off_ua = |mean supply current| with en=0.
// rcavg:   duty D of each input from its vdd/2 crossings over the last 32 ns (whole periods);
//          rcavg_err_pct = max |mean(out)/vdd - D| * 100 over the same span; ripple_pct = max p-p of out / vdd * 100.
// stcmp:   compare n: clk rises at n*TC + TC - THIGH; the inputs are read 10 ps before, the decision (out, held by the
//          latch) 50 ps before clk falls, and again 50 ps before the next rise when swap stays (the latch must hold
//          it through the precharge). A check is right when out == (inp > inn).
//          Each sweep (swap 0, swap 1) must switch once from 0 to 1: its offset is the midpoint of inp - inn between
//          the last 0 and the first 1. stcmp_offset_mv = max |offset| of the two; stcmp_offset_swapped_mv =
//          |mean of the two| (what the self-test's two-pass reading keeps). stcmp_ok = 1 only if every check is
//          right and both sweeps are monotonic.
#include "wave.hpp"

#include <cstdlib>
#include <iostream>

using namespace hesper;

static double at(const Waves& w, const std::string& name, double t) {
    const auto& y = w[name];
    if (t < w.t.front() || t > w.t.back()) throw std::runtime_error("sample of " + name + " outside the run");
    auto it = std::lower_bound(w.t.begin(), w.t.end(), t);
    size_t i = std::max<size_t>(1, it - w.t.begin());
    return y[i - 1] + (y[i] - y[i - 1]) * (t - w.t[i - 1]) / (w.t[i] - w.t[i - 1]);
}

static double number(const char* s) {
    char* end = nullptr;
    const double x = std::strtod(s, &end);
    if (end == s || *end || !(x > 0)) throw std::runtime_error(std::string("bad number argument: ") + s);
    return x;
}

static void ladder(const std::string& path, double slot) {
    const Waves w = read_wrdata(path);
    double worst = 0, ion = 0;
    for (int k = 0; k < 32; ++k) {
        const double t = (k + 1) * slot - 0.1e-9;
        const double vdd = at(w, "v(vdd)", t);
        const double ideal = vdd * (0.40 + 0.20 * k / 31.0);
        worst = std::max(worst, std::fabs(at(w, "v(tap)", t) - ideal) / vdd * 100);
        ion += mean(w.t, w["ivdd"], t - 1e-9, t) / 32;
    }
    // en falls at 32 slots; the first select edge after that is at 33 slots
    const double ioff = mean(w.t, w["ivdd"], 32.2 * slot, 32.9 * slot);
    print_figure("ladder_err_pct", worst);
    print_figure("ladder_on_ua", std::fabs(ion) * 1e6);
    print_figure("ladder_off_ua", std::fabs(ioff) * 1e6);
}

static void rcavg(const std::string& path) {
    const Waves w = read_wrdata(path);
    const double T = 312.5e-12, t1 = w.t.back(), t0 = t1 - 100 * T;  // 100 periods (31.25 ns)
    const double vdd = mean(w.t, w["v(vdd)"], t0, t1);
    double err = 0, ripple = 0;
    for (std::string d : {"46", "54"}) {
        const auto up = crossings(w, "v(in" + d + ")", vdd / 2, +1, t0, t1);
        const auto dn = crossings(w, "v(in" + d + ")", vdd / 2, -1, t0, t1);
        if (up.size() < 90) throw std::runtime_error("rcavg: too few input edges for duty " + d);
        double high = 0;
        size_t n = 0;
        for (size_t i = 0; i + 1 < up.size(); ++i) {
            high += next_crossing(dn, up[i], "falling edge of in" + d) - up[i];
            ++n;
        }
        const double duty = high / (up.back() - up.front());
        const double avg = mean(w.t, w["v(out" + d + ")"], up.front(), up.back()) / vdd;
        err = std::max(err, std::fabs(avg - duty) * 100);
        double lo = 1e9, hi = -1e9;
        const auto& y = w["v(out" + d + ")"];
        for (size_t i = 0; i < w.t.size(); ++i)
            if (w.t[i] >= up.front() && w.t[i] <= up.back()) lo = std::min(lo, y[i]), hi = std::max(hi, y[i]);
        ripple = std::max(ripple, (hi - lo) / vdd * 100);
        std::fprintf(stderr, "rcavg: input duty %.4f%%, average %.4f%% of vdd\n", duty * 100, avg * 100);
    }
    print_figure("rcavg_err_pct", err);
    print_figure("ripple_pct", ripple);
}

static void stcmp(const std::string& path, const std::string& plan_path, double tc, double thigh) {
    const Waves w = read_wrdata(path);
    std::ifstream plan(plan_path);
    if (!plan) throw std::runtime_error("cannot open " + plan_path);
    const double vdd = at(w, "v(vdd)", tc);
    bool ok = true;
    int checks = 0;
    double off[2];
    double last0[2] = {0, 0}, first1[2] = {0, 0};
    bool seen1[2] = {false, false}, seen0[2] = {false, false}, mono[2] = {true, true};
    struct Row {
        std::string kind;
        double cm, dv;
        int swap;
    };
    std::vector<Row> rows;
    for (Row r; plan >> r.kind >> r.cm >> r.dv >> r.swap;) rows.push_back(r);
    if (!plan.eof()) throw std::runtime_error("stcmp plan: unparsed line " + std::to_string(rows.size() + 1));
    int holds = 0;
    for (size_t n = 0; n < rows.size(); ++n) {
        const Row& r = rows[n];
        const double trise = n * tc + tc - thigh;
        const double vin = at(w, "v(inp)", trise - 10e-12) - at(w, "v(inn)", trise - 10e-12);
        const bool out = at(w, "v(out)", trise + thigh - 50e-12) > vdd / 2;
        // the latch holds the decision through the next precharge (while swap is unchanged)
        if (n + 1 < rows.size() && rows[n + 1].swap == r.swap) {
            ++holds;
            if ((at(w, "v(out)", trise + tc - 50e-12) > vdd / 2) != out) {
                ok = false;
                std::fprintf(stderr, "stcmp: decision %zu not held through the precharge\n", n);
            }
        }
        if (r.kind == "check") {
            ++checks;
            if (out != (vin > 0)) {
                ok = false;
                std::fprintf(stderr, "stcmp: wrong decision at cm %.2f, swap %d, inp-inn %+.3f mV\n", r.cm, r.swap,
                             vin * 1e3);
            }
        } else if (r.kind == "sweep0" || r.kind == "sweep1") {
            const int s = r.kind == "sweep1";
            if (out) {
                if (!seen1[s]) first1[s] = vin, seen1[s] = true;
            } else {
                if (seen1[s]) mono[s] = false;
                last0[s] = vin, seen0[s] = true;
            }
        } else if (r.kind != "dummy") {
            throw std::runtime_error("stcmp plan: unknown kind " + r.kind);
        }
    }
    if (holds == 0) throw std::runtime_error("stcmp plan has no hold checks");
    if (checks == 0) throw std::runtime_error("stcmp plan has no checks");
    for (int s = 0; s < 2; ++s) {
        if (!seen0[s] || !seen1[s])
            throw std::runtime_error("stcmp sweep with swap " + std::to_string(s) + " never switched");
        off[s] = 0.5 * (last0[s] + first1[s]);
        if (!mono[s]) ok = false, std::fprintf(stderr, "stcmp: sweep with swap %d is not monotonic\n", s);
        std::fprintf(stderr, "stcmp: offset with swap %d: %+.3f mV\n", s, off[s] * 1e3);
    }
    print_figure("stcmp_ok", ok ? 1 : 0);
    print_figure("stcmp_offset_mv", std::max(std::fabs(off[0]), std::fabs(off[1])) * 1e3);
    print_figure("stcmp_offset_swapped_mv", std::fabs(0.5 * (off[0] + off[1])) * 1e3);
}

int main(int argc, char** argv) {
    if (argc != 8) {
        std::fprintf(stderr, "usage: stblocks LADDER.dat SLOT RCAVG.dat STCMP.dat STCMP_PLAN.txt TC THIGH\n");
        return 2;
    }
    try {
        ladder(argv[1], number(argv[2]));
        rcavg(argv[3]);
        stcmp(argv[4], argv[5], number(argv[6]), number(argv[7]));
    } catch (const std::exception& e) {
        std::fprintf(stderr, "stblocks: %s\n", e.what());
        return 1;
    }
    return 0;
}
