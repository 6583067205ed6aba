// The events bench's stop-code prediction (meas/settle) against the logic itself: the logic bench's Bench (the
// Verilated logic with its behavioural line, band mismatch and ideal sampler, tb/hesper_tb.cpp) starts from the
// preset that the events bench would take (the code nearest the lock point in the band whose fine 0 lies at or
// under it) at lock points across six bands, 0.1 LSB apart, through every band overlap; meas/settle runs on the
// same line written as a line fit (delay = 200 ps + 2 ps * the bench's code value). A case passes when the code
// settle prints is among the codes the logic holds 12 to 40 clk_dll cycles after lock, where B1's master looks
// for it. Prints one line a failing case, then the count; exits non-zero on any failure.
//   settle_check SETTLE_PROGRAM WORK_DIR
#define main hesper_tb_main
#include "../../tb/hesper_tb.cpp"
#undef main

#include <fstream>

int main(int argc, char** argv) {
    if (argc != 3) { std::fprintf(stderr, "usage: settle_check SETTLE_PROGRAM WORK_DIR\n"); return 2; }
    const std::string prog = argv[1], dir = argv[2];
    auto ps = [](double v) { return 200.0 + 2.0 * v; };
    int n = 0, bad = 0;
    for (int band = 1; band <= 6; ++band)
        for (int i = 0; i < 60; ++i) {
            const double L = C_UNIT * band + ERR[band] - 1.45 + 0.1 * i;
            int pb = 0;
            for (int c = 0; c < 8; ++c) if (Bench::vtrue(c, 0) <= L) pb = c;
            int pf = 0;
            for (int f = 1; f < 16; ++f)
                if (std::fabs(Bench::vtrue(pb, f) - L) < std::fabs(Bench::vtrue(pb, pf) - L)) pf = f;
            {
                std::ofstream co(dir + "/coarse.txt"), fi(dir + "/fit.txt");
                for (int c = 0; c < 8; ++c)
                    for (int f : {0, 8}) co << c << " " << f << " " << ps(Bench::vtrue(c, f)) << "\n";
                for (int f = 0; f < 16; ++f) fi << pb << " " << f << " " << ps(Bench::vtrue(pb, f)) << "\n";
            }
            char cmd[1024];
            std::snprintf(cmd, sizeof cmd, "'%s' %.6f %d %d '%s/coarse.txt' '%s/fit.txt' 2>/dev/null", prog.c_str(),
                          ps(L), pb, pf, dir.c_str(), dir.c_str());
            int sc = -1, sf = -1;
            if (FILE* p = popen(cmd, "r")) {
                if (std::fscanf(p, "%d %d", &sc, &sf) != 2) sc = sf = -1;
                pclose(p);
            }
            Bench b;
            b.lock_point = L;
            const long s = b.start_from(pb, pf);
            if (s >= 0) b.wait_for([&] { return b.m().lock != 0; }, 300);
            b.run_cycles(45);
            long lq = -1;
            for (size_t k = size_t(std::max(s, 0L)); k < b.log.size(); ++k)
                if (b.log[k].lock) { lq = long(k); break; }
            std::set<std::pair<int, int>> held;
            if (s >= 0 && lq >= 0)
                for (long k = lq + 12; k <= lq + 40 && k < long(b.log.size()); ++k)
                    held.insert({b.log[k].coarse, b.log[k].fine});
            ++n;
            if (!held.count({sc, sf})) {
                ++bad;
                std::printf("FAIL lock point %.2f LSB, preset (%d,%d): settle (%d,%d), the logic holds", L, pb, pf, sc,
                            sf);
                for (const auto& x : held) std::printf(" (%d,%d)", x.first, x.second);
                std::printf("\n");
            }
        }
    std::printf("settle_check: %d cases, %d failed\n", n, bad);
    return bad == 0 && n > 0 ? 0 : 1;
}
