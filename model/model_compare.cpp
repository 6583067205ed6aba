// HESPER model against the transistor loop deck on the answer to the 15 ps phase step (compare.hpp).
//   model_compare MODEL_STEP WAVES CODES FIT VDD [T_PS]
// MODEL_STEP: the output of `hesper_model step`; WAVES: the deck's wrdata of time, ph0, ph8, ... (header naming
// them); CODES: the deck's wrdata of time, c0 c1 c2 f0 f1 f2 f3, lock (when each code reached the line); FIT: the
// corner's fit, for its LSB alone (printed, for moving the model's line by a share of it). Prints step_diff_pct
// and beside it the half times, the rms over the slew, the threshold difference and each run's dither period and
// amplitude.
#include "compare.hpp"

#include <cstdio>
#include <cstdlib>

using namespace hesper;

int main(int argc, char** argv) {
    try {
        if (argc < 6 || argc > 7) {
            std::fprintf(stderr, "usage: model_compare MODEL_STEP WAVES CODES FIT VDD [T_PS]\n");
            return 2;
        }
        const Fit fit = Fit::read(argv[4]);
        const double vdd = std::atof(argv[5]), T = argc == 7 ? std::atof(argv[6]) : 312.5;
        if (!(vdd > 0 && T > 0)) throw std::runtime_error("bad vdd or period");
        const Traj m = read_model(argv[1]);
        TranHolds holds;
        const Traj t = read_transistor(argv[2], argv[3], T, vdd, &holds);
        const Compare c = compare(m, t);
        std::printf("step_diff_pct = %.4g\n", c.step_diff_pct);
        std::printf("step_half_diff_ps = %.4g\n", c.half_diff_ps);
        std::printf("step_rms_ps = %.4g\n", c.rms_ps);
        if (c.model_steps) std::printf("step_half_model_ns = %.4g\n", c.half_m);
        else std::fprintf(stderr, "model_compare: the model makes no step of 1 ps the transistors' way\n");
        std::printf("step_half_tran_ns = %.4g\n", c.half_t);
        std::printf("step_model_ps = %.4g\n", c.step_m);
        std::printf("step_tran_ps = %.4g\n", c.step_t);
        std::printf("start_model_ps = %.4g\n", m.e0);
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
        std::printf("line_lsb_ps = %.4g\n", Line(fit).lsb());
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "model_compare: %s\n", e.what());
        return 1;
    }
}
