// Unit bench of rtl/hesper_selftest.sv (Verilator): the self-test sweep against a behavioural phase selector,
// RC average and comparator.
//
// World: clk_reg at 100 MHz (time in ps). A step request is taken like a SHIFT of one: busy rises at the same
// edge, the selector's phase (and so clk_smp's duty) moves 5 cycles later, the crossed phase number 7 cycles
// later, and busy falls after 8. clk_smp's RC average relaxes to the phase's duty with a 32 ns time constant
// (hesper_rcavg's dominant pole at ss, the slowest corner). Ladder tap k = 40% + k * 20%/31 of vdd. Comparator:
// decides when st_clk rises, out = 1 when average - tap + (swap ? -os : +os) > 0 (an input offset os that the
// swap turns over; the output's sense is restored on the swapped pass), and holds its decision while st_clk is
// low. Reading r (half ladder steps) stands for 40% + r/2 * 20%/31.
//
// Cases: known duties 46, 48, 50, 53, 54% (and 45, 45.5, 46.4, 53.6, 54.5, 55% around the band ends) read at
// every phase with os = -3, 0 and +3 mV: reading within half a ladder step of the duty; pass at duties inside
// 46.32..53.68% (half a step inside the band), fail outside 45.68..54.32%; at 46.0 and 54.0% the pass bit must
// follow the reading (pass when the reading is within 46..54%). Also: every sweep makes 8 steps and returns to its
// start phase, readings land under their phase number, no compare within 160 ns (8 RC of 20 ns) of a step's
// end, st_clk stays low >= 6 ns after each ladder or swap change, no ladder or swap change while st_clk is high,
// st_en high at every compare, no step request while busy; a sweep waits for lock; a phase whose reading lock
// and the output leave is read again once they are back; RUN = 0 ends a sweep; ST_GO during a sweep is ignored.
// Prints one line a case, then `failures = N` and `cases = N`.
#include "Vhesper_selftest.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

namespace {

constexpr int64_t T_REG = 10000;          // ps
constexpr double TAU = 32000.0;           // RC average's time constant, ps
constexpr double VDD_MV = 700.0;
constexpr double STEP_PCT = 20.0 / 31.0;  // ladder step, % of vdd
constexpr double HALF_STEP = STEP_PCT / 2;

double tap_pct(int k) { return 40.0 + k * STEP_PCT; }
double reading_pct(int r) { return 40.0 + r * HALF_STEP; }

int failures = 0, cases = 0;
void report(const std::string& name, bool ok, const std::string& figs) {
    ++cases;
    if (!ok) ++failures;
    std::printf("%s %s %s\n", ok ? "pass" : "FAIL", name.c_str(), figs.c_str());
}

struct Violations {
    int settle = 0;      // st_clk rose < 6 ns after a ladder or swap change
    int change_hi = 0;   // ladder or swap changed while st_clk was high or at its fall
    int en_low = 0;      // a compare with st_en low
    int step_busy = 0;   // a step requested while busy
    int early = 0;       // a compare less than 160 ns (8 RC of 20 ns) after the last step ended
    int total() const { return settle + change_hi + en_low + step_busy + early; }
};

class World {
public:
    explicit World(double os_mv) : os_pct_(os_mv / VDD_MV * 100.0) {
        ctx_ = std::make_unique<VerilatedContext>();
        m_ = std::make_unique<Vhesper_selftest>(ctx_.get());
        auto& m = *m_;
        m.clk = 0; m.rst_n = 0; m.go = 0; m.run = 1; m.ready = 1; m.step_busy = 0; m.phase = 0; m.stcmp = 0;
        m.stph_we = 0; m.stph_d = 0;
        m.eval();
        for (int i = 0; i < 3; ++i) cycle();
        m.rst_n = 1; m.eval();
        for (int i = 0; i < 2; ++i) cycle();
    }
    ~World() { m_->final(); }

    double duty[8] = {50, 50, 50, 50, 50, 50, 50, 50};   // clk_smp's duty at each selector phase, %
    bool output_on = true;    // false: clk_smp stopped low (lock and out_en lost), the average decays to 0
    int phase_true = 0;       // the selector's state
    int steps = 0;
    int compares = 0;
    Violations v;
    Vhesper_selftest& m() { return *m_; }

    // One clk_reg cycle: rising edge (with everything that reacts to it), then the falling edge.
    void cycle() {
        auto& m = *m_;
        const int st_clk0 = m.st_clk, ladder0 = m.ladder, swap0 = m.st_swap, step0 = m.step;
        m.clk = 1; m.eval();
        t_ += T_REG / 2;
        // the behavioural step path
        if (step0) {
            if (m.step_busy) ++v.step_busy;
            else { m.step_busy = 1; step_age_ = 0; }
        } else if (m.step_busy && step_age_ >= 0) {
            ++step_age_;
            if (step_age_ == 5) { phase_true = (phase_true + 1) & 7; ++steps; }
            if (step_age_ == 7) m.phase = phase_true;
            if (step_age_ == 8) { m.step_busy = 0; step_age_ = -1; t_step_end_ = t_; }
        }
        // ladder and swap changes and the comparator
        if (m.ladder != ladder0 || m.st_swap != swap0) {
            if (st_clk0 || m.st_clk) ++v.change_hi;
            t_change_ = t_;
        }
        if (!st_clk0 && m.st_clk) {
            ++compares;
            if (t_ - t_change_ < 6000) ++v.settle;
            if (!m.st_en) ++v.en_low;
            if (t_ - t_step_end_ < 160000) ++v.early;
            double diff = vavg_ - tap_pct(m.ladder) + (m.st_swap ? -os_pct_ : os_pct_);
            m.stcmp = diff > 0 ? 1 : 0;
        }
        m.eval();
        m.clk = 0; m.eval();
        t_ += T_REG / 2;
        // the RC average over this cycle
        const double target = output_on ? duty[phase_true] : 0.0;
        vavg_ += (target - vavg_) * (1.0 - std::exp(-double(T_REG) / TAU));
    }
    void cycles(int n) { for (int i = 0; i < n; ++i) cycle(); }
    void settle_avg() { vavg_ = duty[phase_true]; }
    // One-cycle pulse on an input, taken at the next rising edge.
    void pulse_go() { m_->go = 1; cycle(); m_->go = 0; m_->eval(); }
    int read_phase(int p) {
        m_->stph_we = 1; m_->stph_d = p; cycle();
        m_->stph_we = 0; m_->eval();
        return m_->stread;
    }
    // Run until the sweep ends (busy low), at most n cycles; returns the cycles used or -1.
    int until_idle(int n) {
        for (int i = 0; i < n; ++i) {
            if (!m_->busy) return i;
            cycle();
        }
        return -1;
    }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vhesper_selftest> m_;
    double os_pct_;
    double vavg_ = 50.0;
    int64_t t_ = 0, t_change_ = -1000000, t_step_end_ = -1000000;
    int step_age_ = -1;
};

struct Acc {                       // one (offset, duty) case over every phase
    int n = 0, bad_read = 0, bad_pass = 0, passes = 0;
    double worst_err = 0;
    int rmin = 99, rmax = -1;
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    const std::vector<double> duties = {45.0, 45.5, 46.0, 46.4, 48.0, 50.0, 53.0, 53.6, 54.0, 54.5, 55.0};
    const int nd = static_cast<int>(duties.size());
    const double offsets[] = {-3.0, 0.0, 3.0};
    int sweeps = 0, bad_sweeps = 0, bad_index = 0;
    Violations vtot;
    int compares_tot = 0;

    for (double os : offsets) {
        World w(os);
        std::vector<Acc> acc(nd);
        // Sweep s gives phase p the duty duties[(5p + s) % nd]: every duty at every phase over nd sweeps, and
        // neighbouring phases 2.5 to 5.5% apart, so a reading taken before the average settles is caught.
        for (int s = 0; s < nd; ++s) {
            for (int p = 0; p < 8; ++p) w.duty[p] = duties[(5 * p + s) % nd];
            const int start = w.phase_true, steps0 = w.steps;
            w.pulse_go();
            int used = w.until_idle(5000);
            ++sweeps;
            bool ok = used > 0 && w.m().done && !w.m().st_en && w.steps - steps0 == 8 && w.phase_true == start;
            if (!ok) ++bad_sweeps;
            for (int p = 0; p < 8; ++p) {
                const double d = w.duty[p];
                const int r = w.read_phase(p);
                const int pb = (w.m().pass_bits >> p) & 1;
                Acc& a = acc[(5 * p + s) % nd];
                ++a.n;
                a.rmin = std::min(a.rmin, r); a.rmax = std::max(a.rmax, r);
                const double err = reading_pct(r) - d;
                if (std::fabs(err) > std::fabs(a.worst_err)) a.worst_err = err;
                if (std::fabs(err) > HALF_STEP + 1e-9) ++a.bad_read;
                // The rule: pass when the reading lies within 46..54%. Away from the band ends it is also
                // fixed by the duty alone (the reading is within half a step of it).
                const bool rule = reading_pct(r) >= 46.0 && reading_pct(r) <= 54.0;
                bool want = rule;
                if (d >= 46.0 + HALF_STEP && d <= 54.0 - HALF_STEP) want = true;
                if (d < 46.0 - HALF_STEP || d > 54.0 + HALF_STEP) want = false;
                if (pb != (want ? 1 : 0) || pb != (rule ? 1 : 0)) ++a.bad_pass;
                a.passes += pb;
                if (r == 0) ++bad_index;    // a phase that was never read
            }
        }
        for (int k = 0; k < nd; ++k) {
            const Acc& a = acc[k];
            char name[64], figs[200];
            std::snprintf(name, sizeof name, "read_%.1f_os%+.0fmV", duties[k], os);
            std::snprintf(figs, sizeof figs,
                          "phases=%d reading=%.2f..%.2f%% worst_err=%+.3f%% (limit %.3f) passes=%d/%d bad_read=%d "
                          "bad_pass=%d",
                          a.n, reading_pct(a.rmin), reading_pct(a.rmax), a.worst_err, HALF_STEP, a.passes, a.n,
                          a.bad_read, a.bad_pass);
            report(name, a.n == 8 && a.bad_read == 0 && a.bad_pass == 0, figs);
        }
        vtot.settle += w.v.settle; vtot.change_hi += w.v.change_hi; vtot.en_low += w.v.en_low;
        vtot.step_busy += w.v.step_busy; vtot.early += w.v.early;
        compares_tot += w.compares;
    }
    {
        char figs[160];
        std::snprintf(figs, sizeof figs, "sweeps=%d bad=%d (8 steps, back at the start phase, done set) unread=%d",
                      sweeps, bad_sweeps, bad_index);
        report("sweep_steps", bad_sweeps == 0 && bad_index == 0, figs);
        std::snprintf(figs, sizeof figs,
                      "compares=%d settle_lt_6ns=%d change_while_high=%d en_low=%d within_160ns_of_a_step=%d",
                      compares_tot, vtot.settle, vtot.change_hi, vtot.en_low, vtot.early);
        report("st_clk_timing", compares_tot == sweeps * 8 * 10 && vtot.total() - vtot.step_busy == 0, figs);
        std::snprintf(figs, sizeof figs, "steps_while_busy=%d", vtot.step_busy);
        report("step_protocol", vtot.step_busy == 0, figs);
    }

    // A sweep waits for lock: nothing moves for 2 us while ready is low, then the sweep runs.
    {
        World w(0.0);
        w.m().ready = 0; w.m().eval();
        w.pulse_go();
        const int c0 = w.compares;
        w.cycles(200);
        const bool waited = w.steps == 0 && w.compares == c0 && w.m().busy && w.m().st_en;
        w.m().ready = 1; w.m().eval();
        const int used = w.until_idle(5000);
        const bool ok = waited && used > 0 && w.m().done && w.steps == 8;
        char figs[120];
        std::snprintf(figs, sizeof figs, "steps_while_unlocked=%d sweep_cycles_after_lock=%d done=%d", waited ? 0 : 1,
                      used, int(w.m().done));
        report("waits_for_lock", ok, figs);
    }
    // RUN = 0 ends a sweep at once (outputs idle, done clear); a later ST_GO runs a whole sweep.
    {
        World w(0.0);
        w.pulse_go();
        w.cycles(150);
        const bool mid = w.m().busy;
        w.m().run = 0; w.m().eval();
        w.cycle();
        const bool ended = !w.m().busy && !w.m().done && !w.m().st_en && !w.m().st_clk && !w.m().st_swap &&
                           w.m().ladder == 0;
        w.cycles(20);
        w.m().run = 1; w.m().eval();
        const int s0 = w.steps;
        w.pulse_go();
        const int used = w.until_idle(5000);
        const bool again = used > 0 && w.m().done && w.steps - s0 == 8;
        char figs[120];
        std::snprintf(figs, sizeof figs, "busy_before=%d ended=%d rerun_done=%d", int(mid), int(ended), int(again));
        report("run_low_ends_sweep", mid && ended && again, figs);
    }
    // Lock and the output drop for 500 ns in the middle of each phase's searches (clk_smp stopped, the average
    // decaying): each phase is read again after a new settling wait, with no extra step.
    {
        World w(3.0);
        for (int p = 0; p < 8; ++p) w.duty[p] = (p & 1) ? 47.0 : 52.5;
        w.pulse_go();
        int drops = 0, guard = 0, seen_step = -1, c_at_step = 0;
        bool dropped = false;
        while (w.m().busy && guard++ < 20000) {
            if (w.steps != seen_step) { seen_step = w.steps; c_at_step = w.compares; dropped = false; }
            // during the 5th compare after a step (the last of the swap-0 search): the output goes away
            if (!dropped && w.m().st_clk && w.compares - c_at_step == 5) {
                w.output_on = false; w.m().ready = 0; w.m().eval();
                w.cycles(50);
                w.output_on = true; w.m().ready = 1; w.m().eval();
                ++drops; dropped = true;
            }
            w.cycle();
        }
        bool ok = !w.m().busy && w.m().done && w.steps == 8 && drops == 8 && w.m().pass_bits == 0xff;
        int worst = 0;
        for (int p = 0; p < 8; ++p) {
            const int r = w.read_phase(p);
            const double err = reading_pct(r) - w.duty[p];
            if (std::fabs(err) > HALF_STEP + 1e-9) { ok = false; worst = r; }
        }
        char figs[160];
        std::snprintf(figs, sizeof figs, "drops=%d steps=%d pass_bits=0x%02x compares=%d bad_reading=%d", drops,
                      w.steps, unsigned(w.m().pass_bits), w.compares, worst);
        report("lock_drop_rereads_phase", ok && w.v.total() == 0, figs);
    }
    // ST_GO during a sweep is ignored: the sweep keeps its count and makes 8 steps in all.
    {
        World w(0.0);
        w.pulse_go();
        w.cycles(300);
        w.pulse_go();
        const int used = w.until_idle(5000);
        const bool ok = used > 0 && w.m().done && w.steps == 8 && w.m().pass_bits == 0xff;
        char figs[120];
        std::snprintf(figs, sizeof figs, "steps=%d pass_bits=0x%02x", w.steps, unsigned(w.m().pass_bits));
        report("go_during_sweep_ignored", ok, figs);
    }
    // Reset state: idle outputs, nothing read.
    {
        World w(0.0);
        auto& m = w.m();
        const bool ok = !m.busy && !m.done && !m.st_en && !m.st_clk && !m.st_swap && m.ladder == 0 &&
                        m.pass_bits == 0 && !m.step && m.stread == 0;
        report("reset_state", ok, "");
    }

    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return 0;
}
