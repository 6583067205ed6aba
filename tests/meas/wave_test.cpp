// Cases of meas/wave.hpp on small known waveforms: wave_test CASE DIR (DIR holds gen.py's wave_* files).
// Exit 0 when the case holds, 1 with a reason when it does not, 2 for an unknown case.
#include "../../meas/wave.hpp"

#include <functional>
#include <iostream>

using namespace hesper;

namespace {

std::string dir;

struct Miss : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool ok, const std::string& what) {
    if (!ok) throw Miss(what);
}

void near(double got, double want, double tol, const std::string& what) {
    if (!(std::fabs(got - want) <= tol))
        throw Miss(what + ": got " + std::to_string(got) + ", want " + std::to_string(want));
}

// The call must throw a std::runtime_error (and nothing else, and not return).
void throws(const std::function<void()>& f, const std::string& what) {
    try {
        f();
    } catch (const Miss&) {
        throw;
    } catch (const std::runtime_error&) {
        return;
    }
    throw Miss(what + " did not throw");
}

std::string file(const std::string& name) { return dir + "/" + name; }

// The triangle of gen.py: a rises 0 -> 1 over [0, 1] ns, falls to 0 at 2 ns, rises to 1 at 3 ns; b = 0.25.
const double ns = 1e-9;

const std::map<std::string, std::function<void()>> cases = {
    {"read_ok",
     [] {
         const Waves w = read_wrdata(file("wave_tri.txt"));
         expect(w.t.size() == 13, "13 time points (the blank line skipped)");
         expect(w.v.size() == 2, "two vectors");
         near(w.t[4], 1 * ns, 1e-18, "time of row 4");
         near(w["v(a)"][4], 1.0, 1e-12, "v(a) at 1 ns");
         near(w["v(a)"][6], 0.5, 1e-12, "v(a) at 1.5 ns");
         near(w["v(b)"][12], 0.25, 1e-12, "v(b) at 3 ns");
     }},
    {"read_unknown_name", [] { const Waves w = read_wrdata(file("wave_tri.txt")); throws([&] { w["v(c)"]; }, "w[v(c)]"); }},
    {"read_nofile", [] { throws([] { read_wrdata(file("no_such_file.txt")); }, "a missing file"); }},
    {"read_empty", [] { throws([] { read_wrdata(file("wave_tri_empty.txt")); }, "an empty file"); }},
    {"read_header_only", [] { throws([] { read_wrdata(file("wave_tri_header.txt")); }, "a header alone"); }},
    {"read_one_name", [] { throws([] { read_wrdata(file("wave_one_name.txt")); }, "a header with time alone"); }},
    {"read_one_point", [] { throws([] { read_wrdata(file("wave_one_point.txt")); }, "a single time point"); }},
    {"read_nonnumeric", [] { throws([] { read_wrdata(file("wave_tri_nonnum.txt")); }, "a non-numeric field"); }},
    {"read_missing_column",
     [] {
         const Waves w = read_wrdata(file("wave_tri_nocol.txt"));
         throws([&] { w["v(b)"]; }, "asking for the dropped column");
     }},
    // a field with letters after its number, and rows with more fields than the header names: both garbled
    {"read_trailing_letters", [] { throws([] { read_wrdata(file("wave_tri_trail.txt")); }, "a field 0.25x"); }},
    {"read_extra_field", [] { throws([] { read_wrdata(file("wave_tri_extra.txt")); }, "rows longer than the header"); }},
    {"read_time_backwards",
     [] { throws([] { read_wrdata(file("wave_tri_backwards.txt")); }, "a time column that runs backwards"); }},
    {"crossings_rise_fall",
     [] {
         const Waves w = read_wrdata(file("wave_tri.txt"));
         const auto up = crossings(w, "v(a)", 0.3, +1), dn = crossings(w, "v(a)", 0.3, -1),
                    any = crossings(w, "v(a)", 0.3, 0);
         expect(up.size() == 2 && dn.size() == 1 && any.size() == 3, "2 rises, 1 fall, 3 in all at 0.3");
         near(up[0], 0.3 * ns, 1e-18, "first rise");
         near(up[1], 2.3 * ns, 1e-18, "second rise");
         near(dn[0], 1.7 * ns, 1e-18, "fall");
         near(any[1], 1.7 * ns, 1e-18, "either, in time order");
         const auto hi = crossings(w, "v(a)", 0.8, +1);
         expect(hi.size() == 2, "2 rises at 0.8");
         near(hi[0], 0.8 * ns, 1e-18, "rise at 0.8");
     }},
    {"crossings_on_sample",
     [] {
         // 0.5 is met exactly at the samples 0.5, 1.5 and 2.5 ns: each crossing counts once
         const Waves w = read_wrdata(file("wave_tri.txt"));
         const auto up = crossings(w, "v(a)", 0.5, +1), dn = crossings(w, "v(a)", 0.5, -1);
         expect(up.size() == 2 && dn.size() == 1, "2 rises and 1 fall at a sampled level");
         near(up[0], 0.5 * ns, 1e-18, "rise");
         near(dn[0], 1.5 * ns, 1e-18, "fall");
     }},
    {"crossings_window",
     [] {
         const Waves w = read_wrdata(file("wave_tri.txt"));
         const auto up = crossings(w, "v(a)", 0.3, +1, 1 * ns, 3 * ns);
         expect(up.size() == 1, "one rise in [1, 3] ns");
         near(up[0], 2.3 * ns, 1e-18, "the rise in the window");
         expect(crossings(w, "v(a)", 0.3, 0, 0.31 * ns, 1.69 * ns).empty(), "none in [0.31, 1.69] ns");
         expect(crossings(w, "v(b)", 0.3, 0).empty(), "a flat 0.25 never crosses 0.3");
     }},
    {"next_crossing",
     [] {
         const std::vector<double> xs = {1, 2, 3};
         near(next_crossing(xs, 0.5, "x"), 1, 0, "after 0.5");
         near(next_crossing(xs, 2, "x"), 3, 0, "strictly after 2");
         throws([&] { next_crossing(xs, 3, "x"); }, "none after the last");
         throws([&] { next_crossing({}, 0, "x"); }, "an empty list");
     }},
    {"mean",
     [] {
         const Waves w = read_wrdata(file("wave_tri.txt"));
         const auto& a = w["v(a)"];
         near(mean(w.t, a, 0, 1 * ns), 0.5, 1e-12, "mean over the first ramp");
         near(mean(w.t, a, 0.5 * ns, 1.5 * ns), 0.75, 1e-12, "mean over the peak");
         near(mean(w.t, a, 0.1 * ns, 0.3 * ns), 0.2, 1e-12, "mean inside one segment");
         const double end = w.t.back();   // 3 ns as read (3 * 1e-9 is one ulp past it)
         near(mean(w.t, a, 2.9 * ns, end), 0.95, 1e-12, "mean at the run's end");
         near(mean(w.t, a, 0, end), 0.5, 1e-12, "mean over the whole run");
         near(mean(w.t, w["v(b)"], 0.2 * ns, 2.2 * ns), 0.25, 1e-12, "mean of a flat line");
     }},
    {"mean_outside",
     [] {
         const Waves w = read_wrdata(file("wave_tri.txt"));
         const auto& a = w["v(a)"];
         throws([&] { mean(w.t, a, -1 * ns, 1 * ns); }, "a span starting before the run");
         throws([&] { mean(w.t, a, 2 * ns, 4 * ns); }, "a span ending after the run");
         throws([&] { mean(w.t, a, 2 * ns, w.t.back() * (1 + 1e-12)); }, "a span ending just after the run");
         throws([&] { mean(w.t, a, 2 * ns, 1 * ns); }, "a reversed span");
         throws([&] { mean(w.t, a, 1 * ns, 1 * ns); }, "an empty span");
     }},
    {"figure_not_finite",
     [] {
         throws([] { print_figure("x", std::nan("")); }, "a NaN figure");
         throws([] { print_figure("x", 1.0 / 0.0); }, "an infinite figure");
     }},
    // the runner reads these two lines back as figures
    {"figure_print",
     [] {
         print_figure("probe_ps", 1.25);
         print_figure("probe_neg", -3.5e-7);
     }},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: wave_test CASE DIR\n";
        return 2;
    }
    dir = argv[2];
    const auto it = cases.find(argv[1]);
    if (it == cases.end()) {
        std::cerr << "wave_test: no case " << argv[1] << "\n";
        return 2;
    }
    try {
        it->second();
    } catch (const std::exception& e) {
        std::cerr << "wave_test " << argv[1] << ": " << e.what() << "\n";
        return 1;
    }
    return 0;
}
