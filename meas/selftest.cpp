// selftest: the self-test bench's schedule and figures (benches/selftest/run.sh).
//   selftest schedule SCHED.vcd
//       The digital run's phase changes (the selector stand-in's phase, dph2..dph0; the first line is its value at
//       t = 0, the deck's start phase) and the fall of run, one line each: "phase TIME_S PHASE" and "end TIME_S".
//       The deck's clk_smp source is built from them.
//   selftest measure VDD PHASES MAIN.vcd SCHED.vcd MAIN.dat [PHASES MAIN.vcd SCHED.vcd MAIN.dat ...]
//       One group of four a deck (the bench runs the phases as decks side by side). PHASES: the phases the deck
//       reads with their duties, "1:46,2:48,..." (percent, for the labels; every duty used in a figure is
//       measured). For each listed phase k:
//       - the reading: stread sampled 5 ns after the step request that leaves phase k (stph must show k then),
//         in half ladder steps r -> 40% + r/2 * 20%/31 of vdd; the pass bit pass_bits[k] at the deck's end;
//       - the duty presented: v(smp) (the rcavg input) at its vdd/2 crossings, whole periods from 100 ns before
//         the phase's first compare (st_clk rising) to its last compare;
//       - the settling: the mean of v(avg) over the 10 ns before the first compare and over the 10 ns before the
//         step that ends the phase, in % of vdd (stderr).
//       duty_read_error_pct = max over the phases of 46% to 54% of |reading - duty|; band_ok = 1 when the pass bit
//       is 1 at every duty from 47% to 53% and 0 at every duty up to 45% and from 55% up. 46% and 54% are the
//       band's ends, which the controller passes within half a ladder step: they count for the error only. The
//       decks together must read at least one phase inside the band and one on each side of it.
//       Each deck must match its schedule (the same phase changes, to 1 ps), make one step request per phase and
//       the last, and give every phase 10 compares (5 with swap 0, 5 with swap 1).
// Exits non-zero, with no figure, when anything is missing or does not match.
#include "wave.hpp"

#include <cstdlib>
#include <iostream>

using namespace hesper;

namespace {

// A VCD as ngspice's eprvcd writes it: one-bit wires, "#time" lines in the stated timescale, "vID" changes.
struct Vcd {
    std::map<std::string, std::vector<std::pair<double, char>>> ch;  // name -> (time s, value) changes
    double t_end = 0;

    const std::vector<std::pair<double, char>>& operator[](const std::string& name) const {
        auto it = ch.find(name);
        if (it == ch.end()) throw std::runtime_error("no digital node " + name + " in the VCD");
        return it->second;
    }
    char at(const std::string& name, double t) const {
        char v = '?';
        for (const auto& [tc, val] : (*this)[name]) {
            if (tc > t) break;
            v = val;
        }
        if (v != '0' && v != '1')
            throw std::runtime_error(name + " is not 0 or 1 at t = " + std::to_string(t * 1e9) + " ns");
        return v;
    }
    // Rising edges (to 1 from anything else) after t0.
    std::vector<double> rises(const std::string& name, double t0 = -1) const {
        std::vector<double> out;
        char prev = '?';
        for (const auto& [tc, val] : (*this)[name]) {
            if (val == '1' && prev != '1' && tc > t0) out.push_back(tc);
            prev = val;
        }
        return out;
    }
    // Changes of a bus (MSB first) as (time, value); fails on an x or z.
    std::vector<std::pair<double, int>> bus(const std::vector<std::string>& bits) const {
        std::vector<double> times;
        for (const auto& b : bits)
            for (const auto& c : (*this)[b]) times.push_back(c.first);
        std::sort(times.begin(), times.end());
        times.erase(std::unique(times.begin(), times.end()), times.end());
        std::vector<std::pair<double, int>> out;
        for (double t : times) {
            int v = 0;
            for (const auto& b : bits) v = 2 * v + (at(b, t) == '1');
            if (out.empty() || out.back().second != v) out.push_back({t, v});
        }
        return out;
    }
};

Vcd read_vcd(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    Vcd v;
    std::map<std::string, std::string> id;  // VCD id -> name
    double scale = 0, t = 0;
    bool defs = true;
    std::string line, pending_ts;
    size_t row = 0;
    while (std::getline(in, line)) {
        ++row;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        std::istringstream ls(line);
        std::string w;
        ls >> w;
        if (defs) {
            if (w == "$timescale") {
                std::string num, unit;
                ls >> num;
                // "1 fs" or "1fs"
                size_t k = num.find_first_not_of("0123456789");
                if (k == std::string::npos) ls >> unit;
                else unit = num.substr(k), num = num.substr(0, k);
                const std::map<std::string, double> units = {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6},
                                                              {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
                if (!units.count(unit) || num.empty()) throw std::runtime_error(path + ": unread timescale");
                scale = std::stod(num) * units.at(unit);
            } else if (w == "$var") {
                std::string type, width, code, name;
                if (!(ls >> type >> width >> code >> name) || width != "1")
                    throw std::runtime_error(path + ": unread $var in line " + std::to_string(row));
                id[code] = name;
                v.ch[name];
            } else if (w == "$enddefinitions") {
                defs = false;
                if (scale <= 0) throw std::runtime_error(path + ": no timescale");
                if (id.empty()) throw std::runtime_error(path + ": no variables");
            }
            continue;
        }
        if (w[0] == '$') continue;  // $dumpvars, $end
        if (w[0] == '#') {
            const double tn = std::stod(w.substr(1)) * scale;
            if (tn < t) throw std::runtime_error(path + ": time runs backwards in line " + std::to_string(row));
            t = tn;
            continue;
        }
        const char val = w[0];
        if (val != '0' && val != '1' && val != 'x' && val != 'z')
            throw std::runtime_error(path + ": unparsed line " + std::to_string(row));
        auto it = id.find(w.substr(1));
        if (it == id.end()) throw std::runtime_error(path + ": unknown id in line " + std::to_string(row));
        v.ch[it->second].push_back({t, val});
    }
    if (defs) throw std::runtime_error(path + ": no $enddefinitions");
    v.t_end = t;
    return v;
}

const std::vector<std::string> PHASE = {"dph2", "dph1", "dph0"};
const std::vector<std::string> STPH = {"dstph2", "dstph1", "dstph0"};
const std::vector<std::string> STREAD = {"dr5", "dr4", "dr3", "dr2", "dr1", "dr0"};

// Phase changes after the start (the first entry is the reset value at t = 0) and the fall of run.
struct Schedule {
    std::vector<std::pair<double, int>> phase;
    double end = -1;
};

Schedule schedule(const Vcd& v) {
    Schedule s;
    s.phase = v.bus(PHASE);
    if (s.phase.empty() || s.phase.front().first != 0)
        throw std::runtime_error("the stand-in's phase has no value at t = 0");
    for (const auto& [t, val] : v["drun"])
        if (val == '0' && t > 0) { s.end = t; break; }
    if (s.end < 0) throw std::runtime_error("run never fell: the sweep did not reach its last phase");
    return s;
}

void print_schedule(const std::string& path) {
    const Schedule s = schedule(read_vcd(path));
    for (size_t i = 0; i < s.phase.size(); ++i) std::printf("phase %.12e %d\n", s.phase[i].first, s.phase[i].second);
    std::printf("end %.12e\n", s.end);
}

double reading_pct(int r) { return 40.0 + r * 10.0 / 31.0; }

// The figures' inputs, phase by phase, over every deck.
struct Tally {
    double worst = 0;
    bool band = true;
    int inside = 0, below = 0, above = 0, in_error = 0;
};

std::vector<std::pair<int, double>> phase_list(const std::string& phases_arg) {
    std::vector<std::pair<int, double>> phases;
    std::istringstream ps(phases_arg);
    std::string item;
    while (std::getline(ps, item, ',')) {
        const size_t c = item.find(':');
        if (c == std::string::npos) throw std::runtime_error("bad phase list item " + item);
        size_t u1 = 0, u2 = 0;
        const int k = std::stoi(item.substr(0, c), &u1);
        const double d = std::stod(item.substr(c + 1), &u2);
        if (u1 != c || u2 != item.size() - c - 1 || k < 0 || k > 7) throw std::runtime_error("bad item " + item);
        phases.push_back({k, d});
    }
    if (phases.empty()) throw std::runtime_error("no phases listed");
    return phases;
}

// One deck: its listed phases read, checked against its schedule, added to the tally.
void measure_deck(const std::string& phases_arg, const std::string& main_vcd, const std::string& sched_vcd,
                  const std::string& dat, double vdd, Tally& tally) {
    const auto phases = phase_list(phases_arg);
    const Vcd v = read_vcd(main_vcd);
    const Schedule plan = schedule(read_vcd(sched_vcd)), got = schedule(v);
    if (plan.phase.size() != got.phase.size())
        throw std::runtime_error(main_vcd + ": the run's phase changes differ from the schedule's");
    for (size_t i = 0; i < plan.phase.size(); ++i)
        if (plan.phase[i].second != got.phase[i].second || std::fabs(plan.phase[i].first - got.phase[i].first) > 1e-12)
            throw std::runtime_error(main_vcd + ": phase change " + std::to_string(i) + " differs from the schedule");
    if (std::fabs(plan.end - got.end) > 1e-12) throw std::runtime_error(main_vcd + ": run fell at another time than scheduled");

    const Waves w = read_wrdata(dat);
    const auto steps = v.rises("dstep");
    const auto clks = v.rises("dst_clk");
    // phase k is presented from its change to the next; its step is the first request after its change
    for (const auto& [k, nominal] : phases) {
        size_t i = 0;
        while (i < got.phase.size() && got.phase[i].second != k) ++i;
        if (i + 1 >= got.phase.size()) throw std::runtime_error("phase " + std::to_string(k) + " was not presented");
        const double t0 = got.phase[i].first, t1 = got.phase[i + 1].first;
        double tstep = -1;
        for (double s : steps)
            if (s > t0) { tstep = s; break; }
        if (tstep < 0 || tstep > t1) throw std::runtime_error("no step request ends phase " + std::to_string(k));
        std::vector<double> cmp;
        for (double c : clks)
            if (c > t0 && c < tstep) cmp.push_back(c);
        if (cmp.size() != 10)
            throw std::runtime_error("phase " + std::to_string(k) + " had " + std::to_string(cmp.size()) +
                                     " compares, not 10");
        int swaps = 0;
        for (double c : cmp) swaps += v.at("dst_swap", c) == '1';
        if (swaps != 5) throw std::runtime_error("phase " + std::to_string(k) + ": not 5 compares a swap");
        const double ts = tstep + 5e-9;
        int stph = 0, r = 0;
        for (const auto& b : STPH) stph = 2 * stph + (v.at(b, ts) == '1');
        for (const auto& b : STREAD) r = 2 * r + (v.at(b, ts) == '1');
        if (stph != k) throw std::runtime_error("stph shows " + std::to_string(stph) + " at phase " + std::to_string(k));
        const bool pass = v.at("dp" + std::to_string(k), v.t_end) == '1';
        // the duty at the rcavg input, whole periods over the phase's reading
        const double a = cmp.front() - 100e-9, b = cmp.back();
        if (a < t0) throw std::runtime_error("phase " + std::to_string(k) + " reads within 100 ns of its change");
        const auto up = crossings(w, "v(smp)", vdd / 2, +1, a, b);
        const auto dn = crossings(w, "v(smp)", vdd / 2, -1, a, b);
        if (up.size() < 1000) throw std::runtime_error("too few clk_smp edges in phase " + std::to_string(k));
        double high = 0;
        for (size_t j = 0; j + 1 < up.size(); ++j) high += next_crossing(dn, up[j], "falling edge of clk_smp") - up[j];
        const double duty = high / (up.back() - up.front()) * 100;
        const double read = reading_pct(r);
        const double err = std::fabs(read - duty);
        if (nominal >= 46 && nominal <= 54) tally.worst = std::max(tally.worst, err), ++tally.in_error;
        const double avg0 = mean(w.t, w["v(avg)"], cmp.front() - 10e-9, cmp.front()) / vdd * 100;
        const double avg1 = mean(w.t, w["v(avg)"], tstep - 10e-9, tstep) / vdd * 100;
        if (nominal >= 47 && nominal <= 53) ++tally.inside, tally.band = tally.band && pass;
        if (nominal <= 45) ++tally.below, tally.band = tally.band && !pass;
        if (nominal >= 55) ++tally.above, tally.band = tally.band && !pass;
        std::fprintf(stderr,
                     "selftest: phase %d (%.1f%%): duty measured %.4f%%, reading %d = %.4f%% (error %.4f%%), %s; "
                     "rcavg %.4f%% before the first compare, %.4f%% before the step\n",
                     k, nominal, duty, r, read, err, pass ? "pass" : "fail", avg0, avg1);
    }
}

void measure(double vdd, int argc, char** argv) {
    Tally tally;
    for (int i = 0; i + 3 < argc; i += 4) measure_deck(argv[i], argv[i + 1], argv[i + 2], argv[i + 3], vdd, tally);
    if (!tally.inside || !tally.below || !tally.above || !tally.in_error)
        throw std::runtime_error("the phases do not cover the band's inside, both sides and its reading error");
    print_figure("duty_read_error_pct", tally.worst);
    print_figure("band_ok", tally.band ? 1 : 0);
}

double number(const char* s) {
    char* end = nullptr;
    const double x = std::strtod(s, &end);
    if (end == s || *end || !(x > 0)) throw std::runtime_error(std::string("bad number argument: ") + s);
    return x;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const std::string mode = argc > 1 ? argv[1] : "";
        if (mode == "schedule" && argc == 3) {
            print_schedule(argv[2]);
        } else if (mode == "measure" && argc >= 7 && (argc - 3) % 4 == 0) {
            measure(number(argv[2]), argc - 3, argv + 3);
        } else {
            std::fprintf(stderr, "usage: selftest schedule SCHED.vcd\n"
                                 "       selftest measure VDD PHASES MAIN.vcd SCHED.vcd MAIN.dat [PHASES MAIN.vcd ...]\n");
            return 2;
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "selftest: %s\n", e.what());
        return 1;
    }
    return 0;
}
