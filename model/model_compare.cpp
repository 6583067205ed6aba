// HESPER model against the transistor loop deck on the answer to the 15 ps phase step (compare.hpp).
//   model_compare MODEL_STEP TRANSISTOR_CODES FIT VDD [T_PS]
// MODEL_STEP: the output of `hesper_model step`; TRANSISTOR_CODES: the deck's wrdata of time, c0 c1 c2 f0 f1 f2
// f3, lock; FIT: the run's fit (its line delays convert the transistor codes). Prints step_diff_pct and beside it
// the half times, the rms over the slew, the threshold difference and each run's dither period and amplitude.
#include "compare.hpp"

#include <cstdio>
#include <cstdlib>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc < 5 || argc > 6) {
            std::fprintf(stderr, "usage: model_compare MODEL_STEP TRANSISTOR_CODES FIT VDD [T_PS]\n");
            return 2;
        }
        const Fit fit = Fit::read(argv[3]);
        const Line line(fit);
        const double vdd = std::atof(argv[4]), T = argc == 6 ? std::atof(argv[5]) : 312.5;
        if (!(vdd > 0 && T > 0)) throw std::runtime_error("bad vdd or period");
        const Traj m = read_model(argv[1]);
        const Traj t = read_transistor(argv[2], line, T, vdd);
        const Compare c = compare(m, t);
        std::printf("step_diff_pct = %.4g\n", c.step_diff_pct);
        std::printf("step_half_diff_ps = %.4g\n", c.half_diff_ps);
        std::printf("step_rms_ps = %.4g\n", c.rms_ps);
        std::printf("step_half_model_ns = %.4g\n", c.half_m);
        std::printf("step_half_tran_ns = %.4g\n", c.half_t);
        std::printf("step_model_ps = %.4g\n", c.step_m);
        std::printf("step_tran_ps = %.4g\n", c.step_t);
        std::printf("threshold_diff_ps = %.4g\n", std::fabs(c.set_m.mean - c.set_t.mean));
        std::printf("dither_period_model_ns = %.4g\n", c.set_m.period);
        std::printf("dither_period_tran_ns = %.4g\n", c.set_t.period);
        std::printf("dither_pp_model_ps = %.4g\n", c.set_m.pp);
        std::printf("dither_pp_tran_ps = %.4g\n", c.set_t.pp);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "model_compare: %s\n", e.what());
        return 1;
    }
}
