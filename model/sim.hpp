// HESPER event-driven model: a queue of edges (reference, ck, ph0..ph8, sampler decisions, clk_dll, clk_reg, code
// and selector changes) around the Verilated hesper_logic, with the blocks of blocks.hpp fitted at one corner.
// Times are in ps.
#pragma once

#include "blocks.hpp"

#include "Vhesper_logic.h"
#include "verilated.h"

#include <cstdio>
#include <functional>
#include <memory>
#include <map>
#include <queue>
#include <set>

namespace hesper {

// Register map of the logic (addresses and bits as its register block defines them).
enum : int { A_CTRL = 0x0, A_PRE = 0x1, A_SHIFT = 0x4, A_STATUS = 0x7 };
enum : int { RUN = 1, LOAD = 2, RX_EN = 4, COLD = 16 };
enum : int { ST_LOCK = 1 << 0, ST_REF_LOST = 1 << 6, ST_RANGE_FAIL = 1 << 7, ST_SEQ = 1 << 12 };

// Code path: a clk_dll edge to the line's code bits, the transistor loop deck's bridges (10 ps into the logic,
// 15 ps ramps out, taken at their middle). With code drivers that latch the codes (fit: code_latch = 1), the codes
// the logic moved after clk_dll's rise reach the line this long after its fall.
constexpr double CODE_DELAY = 10 + 1 + 7.5;

struct Pulse { double rise, fall; };

class Sim {
public:
    enum Kind { REF, CK, PH, DECIDE, EARLY, DLL, REG, CODE, SEL, RESET };
    struct Ev { double t; uint64_t seq; int kind, a, b; double x; };
    struct Later { bool operator()(const Ev& x, const Ev& y) const { return x.t != y.t ? x.t > y.t : x.seq > y.seq; } };

    Sim(const Fit& fit, double period_ps, uint64_t seed = 1)
        : fit_(fit), line_(fit), smp_(fit, seed), T_(period_ps) {
        ctx_ = std::make_unique<VerilatedContext>();
        m_ = std::make_unique<Vhesper_logic>(ctx_.get());
        m_->rst_n = 0; m_->clk_dll = 0; m_->clk_reg = 0; m_->early = 0; m_->stcmp = 0;
        m_->reg_we = 0; m_->reg_addr = A_STATUS; m_->reg_wdata = 0;
        m_->eval();
        outputs();
        for (int j = 0; j < 9; ++j) last_seq_[j] = 0;
        push(0, REF, 1, ref_gen_);                 // the reference runs from t = 0, rising first
        push(1000, RESET, 0, 0);                   // rst_n released at 1 ns
        push(2000, REG, 1, 0);                     // clk_reg rising edges at 2 + 10k ns
    }
    ~Sim() { m_->final(); }

    // ---- scenario controls
    std::map<int, std::pair<int, int>> writes;   // clk_reg rising-edge index -> (addr, data)
    void stop_ref(double t) { push(t, REF, 2, 0); }            // legs to the common mode at t
    void return_ref(double t) { push(t, REF, 3, 0); }          // back at t, rising, with a whole high phase
    double period() const { return T_; }

    // ---- observations
    struct Cycle { double t; int c, f, lock; };
    std::vector<Cycle> cycles;                 // at each clk_dll rise: the code the logic puts out, lock
    std::vector<Pulse> out_pulses;             // gate output pulses (clk_smp less a constant delay)
    std::vector<double> lock_rises, lock_falls, out_en_rises, out_en_falls, clr_rises, clr_falls, ref_lost_seen;
    std::vector<double> range_fail_seen;
    std::vector<std::pair<double, int>> reg_edge_t;   // time of each clk_reg rising edge (index, for writes)
    int steps = 0;
    int swallowed = 0;                         // pulses the line swallowed
    double now() const { return t_; }
    int status() const { return status_; }
    int lock() const { return m_->lock; }
    int coarse() const { return c_line_; }
    int fine() const { return f_line_; }
    const Line& line() const { return line_; }
    int meta_events() const { return smp_.meta_events; }

    void run_until(double t_end) {
        while (!q_.empty() && q_.top().t <= t_end) {
            const Ev e = q_.top(); q_.pop();
            t_ = e.t;
            handle(e);
        }
        t_ = t_end;
    }
    // Run until pred() after any event, at most to t_max; returns the time or -1.
    double run_while_not(const std::function<bool()>& pred, double t_max) {
        while (!q_.empty() && q_.top().t <= t_max) {
            const Ev e = q_.top(); q_.pop();
            t_ = e.t;
            handle(e);
            if (pred()) return t_;
        }
        t_ = t_max;
        return -1;
    }

private:
    uint64_t push(double t, int kind, int a, int b, double x = 0) { q_.push(Ev{t, seq_, kind, a, b, x}); return seq_++; }

    void handle(const Ev& e) {
        switch (e.kind) {
        case REF: on_ref(e); break;
        case CK: on_ck(e); break;
        case PH: on_ph(e); break;
        case DECIDE: push(std::max(t_, e.x + fit_.sampler_resolve), EARLY, smp_.decide(e.x, ph8_edges_, ph8_level0_), 0); break;
        case EARLY: m_->early = e.a; eval(); break;
        case DLL:
            m_->clk_dll = e.a; eval();
            if (e.a) on_dll_rise();
            else if (fit_.code_latch && (c_out_ != c_line_ || f_out_ != f_line_)) push(t_ + CODE_DELAY, CODE, c_out_, f_out_);
            break;
        case REG: on_reg(e.a); break;
        case CODE: c_line_ = e.a; f_line_ = e.b; break;
        case SEL: sel_k_ = (sel_k_ + 1) & 7; ++steps; update_pa(); break;
        case RESET: m_->rst_n = 1; div_reset_ = false; eval(); break;
        }
    }

    // ---- reference and receiver. REF events: a = 0/1 an edge of generation b, 2 stop, 3 return.
    void on_ref(const Ev& e) {
        if (e.a == 2) {                        // stop: legs settle to the common mode; the receiver rests low
            ref_on_ = false; ++ref_gen_;
            if (ref_level_) { ref_level_ = 0; push(t_ + fit_.rx_fall, CK, 0, 0); }
            return;
        }
        if (e.a == 3) { ref_on_ = true; ++ref_gen_; push(t_, REF, 1, ref_gen_); return; }
        if (e.b != ref_gen_ || !ref_on_) return;
        ref_level_ = e.a;
        push(t_ + (e.a ? fit_.rx_rise : fit_.rx_fall), CK, e.a, 0);
        push(t_ + T_ / 2, REF, !e.a, ref_gen_);
    }

    // ---- ck (the receiver's output): the divider's clock and ibuf's input; ibuf is a cell like the line's.
    // CK events: b = 0 the receiver's own output (a = its level), b = 1 the hold's release. The receiver holds ck
    // high from its rise until ph2 has risen and the release has run (rx_release after ph2's rise): ck falls at the
    // later of the receiver's own fall and the release, so a reference cut early in a high phase still sends the
    // line a high phase of 3T/8 plus the release.
    void on_ck(const Ev& e) {
        if (e.b == 0) rx_ = e.a;
        if (ck_ && !rx_) {                     // a fall is due: now, or at the release
            if (!ph2_up_) { held_ = true; return; }
            if (t_ < release_at_) { push(release_at_, CK, 0, 1); return; }
        }
        if (ck_ == rx_) return;
        ck_ = rx_;
        if (ck_) { ph2_up_ = false; held_ = false; }
        if (ck_ && !div_reset_) {
            const int d = div_.clock();
            if (d) push(t_ + (d > 0 ? fit_.div8_rise : fit_.div8_fall), DLL, d > 0 ? 1 : 0, 0);
        }
        pass_cell(0, ck_);
    }
    // A cell passes an edge to tap j with its delay at the code it holds when the edge enters. Inertial: an input
    // pulse that ends before the cell has passed its leading edge (shorter than the cell's delay) is swallowed.
    void pass_cell(int j, int v) {
        if (last_seq_[j] != 0) {
            cancelled_.insert(last_seq_[j]);
            last_seq_[j] = 0;
            ++swallowed;
        } else {
            last_seq_[j] = push(t_ + line_.cell(v, c_line_, f_line_), PH, j, v);
        }
    }

    // ---- the line: ph0 (ibuf's output) .. ph8
    void on_ph(const Ev& e) {
        const int j = e.a, v = e.b;
        if (cancelled_.erase(e.seq)) return;
        if (e.seq == last_seq_[j]) last_seq_[j] = 0;   // delivered
        if (ph_[j] == v) return;
        ph_[j] = v;
        if (j == 2 && v && ck_ && !ph2_up_) {  // the receiver's hold: released rx_release after ph2's rise
            ph2_up_ = true;
            release_at_ = t_ + fit_.rx_release;
            if (held_) { held_ = false; push(release_at_, CK, 0, 1); }
        }
        if (j < 8) pass_cell(j + 1, v);
        if (j == 8) {
            ph8_edges_.push_back({t_, v});
            if (ph8_edges_.size() > 8) { ph8_level0_ = ph8_edges_.front().second; ph8_edges_.erase(ph8_edges_.begin()); }
        }
        if (j == 0 && v)                       // the sampler's clock
            push(t_ + std::max(0.0, fit_.sampler_offset) + fit_.sampler_meta + 0.001, DECIDE, 0, 0, t_);
        if (j == sel_k_ || j == ((sel_k_ + 1) & 7)) update_pa();
    }

    // ---- selector, gate
    void update_pa() {
        const int pa = ph_[sel_k_], pb = ph_[(sel_k_ + 1) & 7];
        if (pa != pa_) {
            pa_ = pa;
            if (pa) sel_.on_pa_rise(m_->step_req);
            else { gate_.on_pa_fall(m_->out_en); gate_.clear_input(0, m_->gate_clr); }
            gate_out();
        }
        if (pb != pb_) {
            pb_ = pb;
            if (!pb && sel_.on_pb_fall()) push(t_ + fit_.sel_switch, SEL, 0, 0);
        }
    }
    void gate_out() {
        const int o = gate_.out(pa_);
        if (o == out_) return;
        out_ = o;
        if (o) out_pulses.push_back({t_, -1});
        else if (!out_pulses.empty()) out_pulses.back().fall = t_;
    }

    // ---- logic
    void eval() { m_->eval(); outputs(); }
    void outputs() {
        if (m_->coarse != c_out_ || m_->fine != f_out_) {
            c_out_ = m_->coarse; f_out_ = m_->fine;
            if (!fit_.code_latch) push(t_ + CODE_DELAY, CODE, c_out_, f_out_);
        }
        const bool rr = !m_->rst_ring;
        if (rr != sel_.reset) { sel_.set_reset(rr); if (rr) { sel_k_ = 0; } update_pa(); }
        if (m_->lock != lock_) { lock_ = m_->lock; (lock_ ? lock_rises : lock_falls).push_back(t_); }
        if (m_->out_en != out_en_) { out_en_ = m_->out_en; (out_en_ ? out_en_rises : out_en_falls).push_back(t_); }
        if (m_->gate_clr != clr_) {
            clr_ = m_->gate_clr; (clr_ ? clr_rises : clr_falls).push_back(t_);
            gate_.clear_input(pa_, clr_); gate_out();
        }
    }
    void on_dll_rise() { cycles.push_back({t_, int(m_->coarse), int(m_->fine), int(m_->lock)}); }

    void on_reg(int level) {
        m_->clk_reg = level;
        eval();
        if (level) {
            const int k = reg_index_++;
            reg_edge_t.push_back({t_, k});
            status_ = m_->reg_rdata;            // reg_addr rests on STATUS between writes
            if (status_ & ST_REF_LOST) ref_lost_seen.push_back(t_);
            if (status_ & ST_RANGE_FAIL) range_fail_seen.push_back(t_);
            push(t_ + 5000, REG, 0, 0);
        } else {
            // the bus changes half a period before the next rising edge
            const auto it = writes.find(reg_index_);
            if (it != writes.end()) {
                m_->reg_we = 1; m_->reg_addr = it->second.first; m_->reg_wdata = it->second.second;
            } else {
                m_->reg_we = 0; m_->reg_addr = A_STATUS; m_->reg_wdata = 0;
            }
            eval();
            push(t_ + 5000, REG, 1, 0);
        }
    }

    const Fit& fit_;
    Line line_;
    Sampler smp_;
    Div8 div_;
    Selector sel_;
    Gate gate_;
    double T_;
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vhesper_logic> m_;
    std::priority_queue<Ev, std::vector<Ev>, Later> q_;
    uint64_t seq_ = 1;
    double t_ = 0;
    int ref_gen_ = 0, ref_level_ = 0;
    bool ref_on_ = true, div_reset_ = true;
    int ck_ = 0, rx_ = 0;
    bool ph2_up_ = false, held_ = false;    // ph2 has risen since ck rose; a fall of the receiver waits for it
    double release_at_ = 0;                 // ph2's rise plus the release: ck may fall from then on
    int ph_[9] = {};
    uint64_t last_seq_[9];
    std::set<uint64_t> cancelled_;
    std::vector<std::pair<double, int>> ph8_edges_;
    int ph8_level0_ = 0;
    int c_out_ = -1, f_out_ = -1, c_line_ = 0, f_line_ = 0;
    int sel_k_ = 0, pa_ = 0, pb_ = 0, out_ = 0;
    int lock_ = 0, out_en_ = 0, clr_ = 0, status_ = 0, reg_index_ = 0;
};

}  // namespace hesper
