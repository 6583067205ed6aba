// div8 bench measurement. Usage: div8 TRAN.txt SCHED.txt VDD
// TRAN columns: v(ck) v(out) v(rstb) idd. SCHED lines: "stop L|H t0 t1" (a stop's window: from 0.3 ns after the
// last clock rise that can move out, to the clock's next edge), "seg k t_end", "tstop t".
// Every out edge (50% crossing) is tied to the last clock rise before it; a divide-by-8 puts exactly 4 clock rises
// between consecutive out edges, whatever stops lie between them.
#include "wave.hpp"
#include <iostream>

using namespace hesper;

int main(int argc, char** argv) try {
    if (argc != 4) throw std::runtime_error("usage: div8 TRAN.txt SCHED.txt VDD");
    const double vdd = std::stod(argv[3]), T = 312.5e-12;
    const Waves w = read_wrdata(argv[1]);
    struct Stop { char kind; double t0, t1; };
    std::vector<Stop> stops;
    double seg0_end = -1;
    {
        std::ifstream in(argv[2]);
        if (!in) throw std::runtime_error("cannot open the schedule");
        for (std::string tag; in >> tag;) {
            if (tag == "stop") { Stop s; in >> s.kind >> s.t0 >> s.t1; stops.push_back(s); }
            else if (tag == "seg") { int k; double te; in >> k >> te; if (k == 0) seg0_end = te; }
            else { double x; in >> x; }
        }
    }
    if (stops.size() != 4 || seg0_end < 0) throw std::runtime_error("schedule incomplete");

    const auto& t = w.t;
    const auto& out = w["v(out)"];
    const auto ck = crossings(w, "v(ck)", vdd / 2, +1);
    const auto oe = crossings(w, "v(out)", vdd / 2, 0, 0.6e-9);
    const auto ou = crossings(w, "v(out)", vdd / 2, +1, 0.6e-9);
    if (ck.size() < 100 || oe.size() < 30) throw std::runtime_error("too few clock or out edges");

    // reset: out high (all stages at one) at the end of the reset pulse
    double v_rst = 0;
    for (size_t i = 0; i < t.size(); ++i) if (t[i] <= 0.5e-9) v_rst = out[i];
    const int reset_ok = v_rst > 0.8 * vdd ? 1 : 0;

    // index of the last clock rise before each out edge
    auto clk_index = [&](double x) {
        int idx = -1;
        for (size_t i = 0; i < ck.size(); ++i) if (ck[i] < x) idx = int(i);
        if (idx < 0) throw std::runtime_error("out edge before any clock rise");
        return idx;
    };
    std::vector<int> ei;
    for (double x : oe) ei.push_back(clk_index(x));
    int bad = 0;
    for (size_t i = 1; i < ei.size(); ++i) if (ei[i] - ei[i - 1] != 4) ++bad;
    // the first run alone: ratio and period over its out rises after the first 16 cycles
    int bad0 = 0;
    std::vector<double> r0;
    for (double x : ou) if (x > ck[16] && x < seg0_end) r0.push_back(x);
    if (r0.size() < 3) throw std::runtime_error("fewer than 3 out rises in the first run");
    for (size_t i = 0; i + 1 < oe.size(); ++i)
        if (oe[i + 1] < seg0_end && ei[i + 1] - ei[i] != 4) ++bad0;
    const double period = (r0.back() - r0.front()) / double(r0.size() - 1);

    // stops: out edges inside, and out's largest move from its value at the window's start
    int glitches = 0;
    double droop = 0;
    for (const auto& s : stops) {
        glitches += int(crossings(w, "v(out)", vdd / 2, 0, s.t0, s.t1).size());
        double v0 = -1;
        for (size_t i = 0; i < t.size(); ++i) {
            if (t[i] < s.t0 || t[i] > s.t1) continue;
            if (v0 < 0) v0 = out[i];
            droop = std::max(droop, std::fabs(out[i] - v0));
        }
        if (v0 < 0) throw std::runtime_error("no time point inside a stop");
        // the count resumes: an out edge within 8 clock rises after the stop
        const auto after = crossings(w, "v(out)", vdd / 2, 0, s.t1, s.t1 + 9 * T);
        if (after.empty()) ++bad;
    }
    const double p_uw = mean(t, w["idd"], r0.front(), r0.back()) * vdd * 1e6;

    print_figure("ratio_ok", bad0 == 0 && std::fabs(period / (8 * T) - 1) < 1e-3 ? 1 : 0);
    print_figure("out_period_ps", period * 1e12);
    print_figure("stop_glitches", glitches);
    print_figure("stop_droop_v", droop);
    print_figure("resume_ok", bad == 0 ? 1 : 0);
    print_figure("edges_counted", double(oe.size()));
    print_figure("reset_ok", reset_ok);
    print_figure("power_uw", p_uw);
    return 0;
} catch (const std::exception& e) {
    std::cerr << "div8: " << e.what() << "\n";
    return 1;
}
