// HESPER model against the transistor loop deck on the answer to the 15 ps phase step (compare.hpp).
//   model_compare offsets FIT
//   model_compare [-T T_PS] WAVES CODES FIT VDD MODEL_STEP...
// The first form prints the model's line offsets that the comparison needs, one a line: the index k (-10..10)
// and the offset in ps (k/20 of the fit's LSB), for one `hesper_model step FIT C F OFFSET` run each.
// The second compares: WAVES, the deck's wrdata of time, ph0, ph8, ... (header naming them); CODES, the deck's
// wrdata of time, c0 c1 c2 f0 f1 f2 f3, lock (when each code reached the line); FIT, the corner's fit (for its
// LSB); MODEL_STEP, the model's step runs from the deck's preset code, one at each of those offsets (each names its
// offset in its first line). Prints step_diff_pct (the least figure over the offsets) with its offset, the figure
// with the model's line where the fit puts it and the largest over the offsets, then, for the least one, the half
// times, the rms over the slew, the steps, the threshold difference and each run's dither period and amplitude.
// The figure at each offset goes to stderr.
#include "compare.hpp"

#include <cstdio>
#include <cstdlib>
#include <cstring>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc == 3 && std::strcmp(argv[1], "offsets") == 0) {
            const std::vector<double> g = line_offsets_ps(Line(Fit::read(argv[2])).lsb());
            for (size_t k = 0; k < g.size(); ++k) std::printf("%d %.6f\n", int(k) - OFFSET_STEPS, g[k]);
            return 0;
        }
        double T = 312.5;
        int a = 1;
        if (argc > 2 && std::strcmp(argv[1], "-T") == 0) { T = std::atof(argv[2]); a = 3; }
        if (argc - a < 5) {
            std::fprintf(stderr, "usage: model_compare offsets FIT\n"
                                 "       model_compare [-T T_PS] WAVES CODES FIT VDD MODEL_STEP...\n");
            return 2;
        }
        const Fit fit = Fit::read(argv[a + 2]);
        const double vdd = std::atof(argv[a + 3]);
        if (!(vdd > 0 && T > 0)) throw std::runtime_error("bad vdd or period");
        const double lsb = Line(fit).lsb();
        TranHolds holds;
        const Traj t = read_transistor(argv[a], argv[a + 1], T, vdd, &holds);
        std::vector<ModelRun> runs;
        for (int i = a + 4; i < argc; ++i) runs.push_back({model_line_offset(argv[i]), read_model(argv[i])});
        const CompareOffsets o = compare_over_offsets(runs, t, lsb);
        for (const auto& r : runs) {
            const Compare c = compare(r.traj, t);
            std::fprintf(stderr, "model_compare: line %+.2f LSB (%+.4f ps): step_diff_pct %.4g (half %.4g ps, rms %.4g ps, "
                         "step %.4g ps)\n", r.offset_ps / lsb, r.offset_ps, c.step_diff_pct, c.half_diff_ps, c.rms_ps,
                         c.step_size_diff_ps);
        }
        const Compare& c = o.best;
        std::printf("step_diff_pct = %.4g\n", c.step_diff_pct);
        std::printf("step_diff_offset_lsb = %.4g\n", o.offset_lsb);
        std::printf("step_diff_offset_ps = %.4g\n", o.offset_ps);
        std::printf("step_diff_pct_line_zero = %.4g\n", o.pct_zero);
        std::printf("step_diff_pct_most = %.4g\n", o.pct_most);
        std::printf("step_diff_most_offset_lsb = %.4g\n", o.most_lsb);
        std::printf("step_half_diff_ps = %.4g\n", c.half_diff_ps);
        std::printf("step_rms_ps = %.4g\n", c.rms_ps);
        std::printf("step_size_diff_ps = %.4g\n", c.step_size_diff_ps);
        if (c.model_steps) std::printf("step_half_model_ns = %.4g\n", c.half_m);
        else std::fprintf(stderr, "model_compare: the model makes no step of 1 ps the transistors' way\n");
        std::printf("step_half_tran_ns = %.4g\n", c.half_t);
        std::printf("step_model_ps = %.4g\n", c.step_m);
        std::printf("step_tran_ps = %.4g\n", c.step_t);
        std::printf("start_model_ps = %.4g\n", c.step_m + c.set_m.mean);
        std::printf("start_tran_ps = %.4g\n", t.e0);
        std::printf("threshold_diff_ps = %.4g\n", std::fabs(c.set_m.mean - c.set_t.mean));
        std::printf("threshold_model_ps = %.4g\n", c.set_m.mean);
        std::printf("threshold_tran_ps = %.4g\n", c.set_t.mean);
        std::printf("dither_period_model_ns = %.4g\n", c.set_m.period);
        std::printf("dither_period_tran_ns = %.4g\n", c.set_t.period);
        std::printf("dither_pp_model_ps = %.4g\n", c.set_m.pp);
        std::printf("dither_pp_tran_ps = %.4g\n", c.set_t.pp);
        std::printf("tran_code_holds = %d\n", holds.holds);
        std::printf("tran_holds_partial = %d\n", holds.partial);
        std::printf("line_lsb_ps = %.4g\n", lsb);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "model_compare: %s\n", e.what());
        return 1;
    }
}
