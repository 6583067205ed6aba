#!/usr/bin/env python3
"""Generates the synthetic waveform inputs of the meas/ tests: gen.py OUTDIR.

Every file is in ngspice's wrdata layout (a header of names, then one row a time point: time, then one column a
vector). Signals are piecewise linear; an edge is a ramp of TR centred on its stated time, so each threshold
crossing, period and mean is known exactly. The small hand-written inputs sit beside this script; the garbled
variants (empty, header only, a non-numeric field, a missing column) are derived here from a good case.
"""
import bisect
import math
import os
import sys

VDD = 0.7
T = 312.5e-12
TR = 10e-12   # 0-to-vdd ramp of every synthetic edge; its vdd/2 point is the edge's stated time


class Sig:
    """A piecewise-linear signal: breakpoints (t, v), held flat before the first and after the last."""

    def __init__(self, v0=0.0):
        self.pts = [(0.0, v0)]

    def last(self):
        return self.pts[-1][1]

    def ramp(self, tc, v, tr=TR):
        """Moves to v along a ramp of length tr centred on tc."""
        a, b = tc - tr / 2, tc + tr / 2
        if a < self.pts[-1][0]:
            raise ValueError("edges overlap at t = %g" % tc)
        self.pts.append((a, self.last()))
        self.pts.append((b, v))
        return self

    def at(self, t):
        ts = [p[0] for p in self.pts]
        i = bisect.bisect_right(ts, t)
        if i == 0:
            return self.pts[0][1]
        if i == len(ts):
            return self.pts[-1][1]
        (t0, v0), (t1, v1) = self.pts[i - 1], self.pts[i]
        return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def clock(rises, high, lo=0.0, hi=VDD, tr=TR):
    """A clock rising at each time of rises and falling high later (high: a number or a list)."""
    s = Sig(lo)
    for i, r in enumerate(rises):
        h = high[i] if isinstance(high, (list, tuple)) else high
        s.ramp(r, hi, tr)
        s.ramp(r + h, lo, tr)
    return s


def steps(v0, changes, tr=TR):
    """A level starting at v0 and moving to v at each (t, v) of changes."""
    s = Sig(v0)
    for t, v in changes:
        s.ramp(t, v, tr)
    return s


def write(path, tend, sigs, extra=()):
    """Writes sigs (a list of (name, Sig)) sampled on the union of their breakpoints, from 0 to tend."""
    grid = {0.0, tend}
    for _, s in sigs:
        grid.update(t for t, _ in s.pts if 0 <= t <= tend)
    grid.update(t for t in extra if 0 <= t <= tend)
    grid = sorted(grid)
    cols = []
    for _, s in sigs:
        ts = [p[0] for p in s.pts]
        vs = [p[1] for p in s.pts]
        col = []
        for t in grid:
            i = bisect.bisect_right(ts, t)
            if i == 0:
                col.append(vs[0])
            elif i == len(ts):
                col.append(vs[-1])
            else:
                t0, t1 = ts[i - 1], ts[i]
                col.append(vs[i - 1] if t1 == t0 else vs[i - 1] + (vs[i] - vs[i - 1]) * (t - t0) / (t1 - t0))
        cols.append(col)
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [n for n, _ in sigs]) + "\n")
        for k, t in enumerate(grid):
            f.write(" ".join(["%.15e" % t] + ["%.15e" % c[k] for c in cols]) + "\n")


def garble(path, out_base, drop=None):
    """Writes the garbled variants of a good wrdata file: OUT_base_{empty,header,nonnum,nocol}.txt.
    nocol drops the column named drop (default: the last) from the header and from every row."""
    lines = open(path).read().splitlines()
    names = lines[0].split()
    open(out_base + "_empty.txt", "w").close()
    open(out_base + "_header.txt", "w").write(lines[0] + "\n")
    rows = [l.split() for l in lines[1:] if l.strip()]
    k = len(rows) // 2
    bad = [list(r) for r in rows]
    bad[k][min(2, len(names) - 1)] = "abc"
    with open(out_base + "_nonnum.txt", "w") as f:
        f.write(lines[0] + "\n")
        f.writelines(" ".join(r) + "\n" for r in bad)
    j = names.index(drop) if drop else len(names) - 1
    with open(out_base + "_nocol.txt", "w") as f:
        f.write(" ".join(n for i, n in enumerate(names) if i != j) + "\n")
        f.writelines(" ".join(x for i, x in enumerate(r) if i != j) + "\n" for r in rows)


# ---- wave.hpp -----------------------------------------------------------------------------------------------

def gen_wave(d):
    # a: a triangle 0 -> 1 V at 1 ns -> 0 at 2 ns, -> 1 at 3 ns; b: flat 0.25 V; sampled every 0.25 ns
    with open(os.path.join(d, "wave_tri.txt"), "w") as f:
        f.write("time v(a) v(b)\n")
        for i in range(13):
            t = i * 0.25e-9
            ph = t / 1e-9
            a = ph if ph <= 1 else (2 - ph if ph <= 2 else ph - 2)
            f.write("%.6e %.6e %.6e\n" % (t, a, 0.25))
            if i == 6:
                f.write("\n")   # a blank line is skipped
    src = os.path.join(d, "wave_tri.txt")
    garble(src, os.path.join(d, "wave_tri"))
    lines = open(src).read().splitlines()
    # a field with trailing letters in the last column, and rows with one more column than the header names
    with open(os.path.join(d, "wave_tri_trail.txt"), "w") as f:
        for i, l in enumerate(lines):
            f.write((l + "x" if i == 5 else l) + "\n")
    with open(os.path.join(d, "wave_tri_extra.txt"), "w") as f:
        f.write("time v(a)\n")
        f.writelines(l + "\n" for l in lines[1:])
    # two rows swapped: time runs backwards once
    rows = [l for l in lines[1:] if l.strip()]
    rows[3], rows[4] = rows[4], rows[3]
    with open(os.path.join(d, "wave_tri_backwards.txt"), "w") as f:
        f.write(lines[0] + "\n")
        f.writelines(r + "\n" for r in rows)
    with open(os.path.join(d, "wave_one_name.txt"), "w") as f:
        f.write("time\n0 \n1e-9\n")
    with open(os.path.join(d, "wave_one_point.txt"), "w") as f:
        f.write("time v(a)\n0 0.1\n")


# ---- loop.cpp -----------------------------------------------------------------------------------------------

LOOP_WINDOW = 48   # clk_dll cycles in the locked window, starting 8 clk_dll cycles after lock rises
TCLK = 8 * T
LOOP_PH8_HIGH = T / 2 + 3.5e-12   # ph8 high 3.5 ps longer than ph0: its fall is not its rise moved by T/2


def gen_loop(d, name, err_in=1.5e-12, err_late=None, err_out=None, i_in=300e-6, i_out=None, t_lock=3.05e-9, lock_fall=None,
             out_en=True, step_cycles=(), extra_steps=(), run_cycles=None, ph0_gap=None,
             lock=True, ph8_gap=None, smp_gap=None, ph7_tie=(0.5e-12, 166e6, "sine"), ph7_gap=None):
    """The loop deck's waveforms. Times relative to the window: w0 = t_lock + 8 TCLK, w1 = w0 + 48 TCLK.
    err_in: ph8 - (next ph0) inside [w0, w1] (the rises; the falls 3.5 ps more; err_late instead in its second
    half), err_out outside; i_in, i_out: supply current likewise (ivdd is negative: current drawn). step_cycles:
    clk_dll cycles after w0 at which clk_smp takes a period of T + T/8 (none in deck A); extra_steps: (absolute
    time, change of period) of further steps. run_cycles: the run's end in clk_dll cycles after w0. ph7_tie:
    (amplitude, frequency, "sine" or "square") of ph7's time-interval error against the reference period grid."""
    err_out = err_in if err_out is None else err_out
    err_late = err_in if err_late is None else err_late
    i_out = i_in if i_out is None else i_out
    w0 = t_lock + 8 * TCLK
    w1 = w0 + LOOP_WINDOW * TCLK
    tend = w0 + (run_cycles if run_cycles is not None else LOOP_WINDOW + 2) * TCLK
    t_first = 0.1e-9
    n = int((tend - t_first) / T) + 2
    r0 = [t_first + k * T for k in range(n)]
    if ph0_gap:
        r0 = [r for r in r0 if not (ph0_gap[0] <= r <= ph0_gap[1])]
    r8 = []
    for k in range(n):
        t = t_first + (k + 1) * T
        inside = err_in if t < w0 + LOOP_WINDOW // 2 * TCLK else err_late
        r8.append(t + (inside if w0 - T / 2 <= t <= w1 + T / 2 else err_out))
    smp, t = [], 0.15e-9
    step_times = [(w0 + c * TCLK + 0.3 * T, T / 8) for c in step_cycles] + list(extra_steps)
    while t < tend:
        smp.append(t)
        t += T + sum(dt for s, dt in step_times if smp[-1] < s <= smp[-1] + T)
    amp, fq, kind = ph7_tie
    r7 = []
    for k in range(n):
        t = t_first + 0.2e-9 + k * T
        x = math.sin(2 * math.pi * fq * t)
        r7.append(t + amp * (x if kind == "sine" else (1.0 if x >= 0 else -1.0)))
    if ph7_gap:
        r7 = [r for r in r7 if not (ph7_gap[0] <= r <= ph7_gap[1])]
    if ph8_gap:
        r8 = [r for r in r8 if not (ph8_gap[0] <= r <= ph8_gap[1])]
    if smp_gap:
        smp = [r for r in smp if not (smp_gap[0] <= r <= smp_gap[1])]
    lock_sig = steps(0.0, ([(t_lock, VDD)] if lock else []) + ([(lock_fall, 0.0)] if lock_fall else []))
    en_sig = steps(0.0, [(t_lock + 1.7 * TCLK, VDD)] if out_en else [])
    # the current changes 0.2 ns outside the window, so the window's mean is i_in alone
    iv = steps(-i_out, [(w0 - 0.2e-9, -i_in), (w1 + 0.2e-9, -i_out)], tr=20e-12)
    sigs = [("ph0", clock(r0, T / 2)), ("ph8", clock(r8, LOOP_PH8_HIGH)), ("clk_smp", clock(smp, T / 2)),
            ("lock", lock_sig), ("out_en", en_sig), ("ivdd", iv), ("ph7", clock(r7, T / 2))]
    write(os.path.join(d, name + ".txt"), tend, sigs)
    return w0, w1


def gen_loops(d):
    gen_loop(d, "loop_pos")
    gen_loop(d, "loop_neg", err_in=-2.5e-12, i_in=450e-6)
    # the window's bounds: other errors and currents before w0 and after w1, and the run going on past the window
    gen_loop(d, "loop_window", err_in=1.0e-12, err_out=6.0e-12, i_in=300e-6, i_out=600e-6, run_cycles=LOOP_WINDOW + 3,
             extra_steps=((3.05e-9 + 3 * TCLK, T / 8), (3.05e-9 + 8 * TCLK + (LOOP_WINDOW + 1) * TCLK + 0.3 * T, T / 8)))
    # the window's length: 1 ps over its first 24 clk_dll cycles, 3 ps over its last 24: the mean is 2 ps
    gen_loop(d, "loop_window_halves", err_in=1.0e-12, err_late=3.0e-12, err_out=6.0e-12)
    gen_loop(d, "loop_late_fall", lock_fall=3.05e-9 + 8 * TCLK + (LOOP_WINDOW + 1) * TCLK)
    gen_loop(d, "loop_nolock", lock=False)
    gen_loop(d, "loop_lock_drop", lock_fall=3.05e-9 + 8 * TCLK + 10 * TCLK)
    gen_loop(d, "loop_no_out_en", out_en=False)
    gen_loop(d, "loop_short_run", run_cycles=LOOP_WINDOW - 1)
    gen_loop(d, "loop_one_step", step_cycles=(5,))
    gen_loop(d, "loop_three_steps", step_cycles=(3, 9, 15))
    gen_loop(d, "loop_short_period", extra_steps=((3.05e-9 + 8 * TCLK + 20 * TCLK + 0.3 * T, -T / 8),))
    gen_loop(d, "loop_ph0_gap", ph0_gap=(3.05e-9 + 8 * TCLK + 10 * TCLK, 3.05e-9 + 8 * TCLK + 10 * TCLK + 2 * T))
    # ph8, or clk_smp, stopped for 20 reference cycles in the window
    gap = (3.05e-9 + 8 * TCLK + 5 * TCLK, 3.05e-9 + 8 * TCLK + 5 * TCLK + 20 * T)
    gen_loop(d, "loop_ph8_gap", ph8_gap=gap)
    gen_loop(d, "loop_smp_gap", smp_gap=gap)
    gen_loop(d, "loop_ivdd_sign", i_in=-300e-6, i_out=-300e-6)
    # ph7's dither: a 1.5 ps sine at 150 MHz, a +-1 ps square wave of 6 ns (its fundamental 4/pi ps at 166.7 MHz),
    # and ph7 stopped for 20 reference cycles in the window
    gen_loop(d, "loop_dither_sine", ph7_tie=(1.5e-12, 150e6, "sine"))
    gen_loop(d, "loop_dither_square", ph7_tie=(1.0e-12, 1 / 6e-9, "square"))
    gen_loop(d, "loop_ph7_gap", ph7_gap=gap)
    garble(os.path.join(d, "loop_pos.txt"), os.path.join(d, "loop"))


# ---- sampler.cpp ----------------------------------------------------------------------------------------------

SMP_T0 = 1.0e-9


def smp_coarse():
    """The bench's coarse schedule: 5 settling cycles at -5 ps, then -4 to 4 ps in 0.5 ps steps."""
    return [-5.0] * 5 + [-4.0 + 0.5 * i for i in range(17)]


def smp_fine(m):
    """The bench's fine schedule around the coarse flip m (schedule terms): 5 at m + 0.8, 13 from m + 0.6 down in
    0.1 ps steps, then 4 resolve cycles m + 1, m - 1, m + 1, m - 1."""
    return ([round(m + 0.8, 3)] * 5 + [round(m + 0.6 - 0.1 * i, 3) for i in range(13)] +
            [round(m + 1, 3), round(m - 1, 3), round(m + 1, 3), round(m - 1, 3)])


def gen_sampler_cal(d, name, l_win=(300e-12, 301e-12, 302e-12, 303e-12), l_else=320e-12):
    """cal: ph0 rises 30 ps after T0 + k T, ph0d 5 ps after ph0, ph8 L_k after ph0d (l_win over cycles 4..7)."""
    n = 12
    ck = [SMP_T0 + 30e-12 + k * T for k in range(n)]
    dd = [c + 5e-12 for c in ck]
    l8 = [l_win[k - 4] if 4 <= k <= 7 else l_else for k in range(n)]
    r8 = [x + l for x, l in zip(dd, l8)]
    write(os.path.join(d, name + ".txt"), r8[-1] + T,
          [("v(ph0)", clock(ck, T / 2)), ("v(ph0d)", clock(dd, T / 2)), ("v(ph8)", clock(r8, T / 2)),
           ("v(early)", steps(0.0, [])), ("idd", steps(20e-6, []))])


def gen_sampler(d, name, sched, nres, th=0.3e-12, pin=0.7e-12, res=(25e-12, 38e-12, 30e-12, 27e-12),
                reverse=False, flip_twice=None, unresolved=None, lost_ph8=None, write_len=None, i_in=20e-6,
                i_out=40e-6):
    """sweep: cycle k's clock ph0 rises 30 ps after T0 + k T; ph8 rises sched[k] + pin after it (the pin skew);
    early = (pin skew < th) (the reverse if reverse), crossing 20 ps after the clock (res[i] in resolve cycle
    i). flip_twice: a sweep cycle decided the other way; unresolved: a cycle whose early is mid-swing 0.8 T after
    its clock; lost_ph8: a cycle with no ph8 edge. idd: i_in from the first sweep cycle's clock to the last's."""
    n = len(sched)
    ck = [SMP_T0 + 30e-12 + k * T for k in range(n + 1)]
    r8 = [ck[k] + sched[k] * 1e-12 + pin for k in range(n) if k != lost_ph8]
    early, prev = Sig(0.0), 0
    for k in range(n):
        x = sched[k] * 1e-12 + pin
        e = 1 if ((x > th) if reverse else (x < th)) else 0
        if k == flip_twice:
            e = 1 - e
        r = res[k - (n - nres)] if k >= n - nres else 20e-12
        if k == unresolved:
            early.ramp(ck[k] + 0.8 * T, (1 - prev) * VDD, 40e-12)
            prev = 1 - prev
            continue
        if e != prev:
            early.ramp(ck[k] + r, e * VDD)
            prev = e
    last = n - nres - 1
    idd = steps(i_out, [(ck[5] - 30e-12, i_in), (ck[last] + 30e-12, i_out)])
    write(os.path.join(d, name + ".txt"), ck[-1] + T / 2,
          [("v(ph0)", clock(ck, T / 2)), ("v(ph0d)", clock([c - 0.1e-9 for c in ck], T / 2)),
           ("v(ph8)", clock(r8, T / 2)), ("v(early)", early), ("idd", idd)])
    with open(os.path.join(d, name + ".skw"), "w") as f:
        f.writelines("%.3f\n" % x for x in sched[:write_len])


def gen_samplers(d):
    gen_sampler_cal(d, "smp_cal")
    gen_sampler(d, "smp_coarse", smp_coarse(), 0)
    gen_sampler(d, "smp_fine", smp_fine(-0.25), 4)
    gen_sampler(d, "smp_fine_worst_first", smp_fine(-0.25), 4, res=(38e-12, 25e-12, 30e-12, 27e-12), i_in=30e-6)
    gen_sampler(d, "smp_coarse_neg", smp_coarse(), 0, th=-0.6e-12)
    gen_sampler(d, "smp_reversed", smp_coarse(), 0, reverse=True)
    gen_sampler(d, "smp_two_flips", smp_coarse(), 0, flip_twice=8)
    gen_sampler(d, "smp_unresolved", smp_coarse(), 0, unresolved=12)
    gen_sampler(d, "smp_lost_ph8", smp_coarse(), 0, lost_ph8=9)
    stuck = smp_fine(-0.25)
    stuck[-3] = stuck[-4]            # a resolve cycle on the same side as the one before
    gen_sampler(d, "smp_stuck", stuck, 4)
    gen_sampler(d, "smp_short_sched", smp_coarse(), 0, write_len=4)
    with open(os.path.join(d, "smp_coarse.skw")) as f:
        lines = f.readlines()
    lines[-1] = "4.0x\n"             # the last sweep point garbled
    with open(os.path.join(d, "smp_coarse_garbled.skw"), "w") as f:
        f.writelines(lines)
    garble(os.path.join(d, "smp_coarse.txt"), os.path.join(d, "smp"))


# ---- rx.cpp ---------------------------------------------------------------------------------------------------

def gen_rx(d, name, d_up=20e-12, d_dn=25e-12, tr_up=20e-12, tr_dn=30e-12, i_on=40e-6, i_off=1e-6, idle_bump=0.0,
           lost_edge=False, late_resume=False, invert=False, off_v=0.0, offset=45e-3, dc_double=False, ref_cycles=10):
    t_lost, t_back, t_off = 3.135e-9, 4.5e-9, 5.62e-9
    up = [0.1e-9 + k * T for k in range(ref_cycles)]
    up += [t_back + 0.1e-9 + k * T for k in range(3)]          # the return: 4.6, 4.9125, 5.225 ns
    dn = [u + T / 2 for u in up]
    refp, refn = Sig(0.25), Sig(0.45)
    for u, f in zip(up, dn):
        refp.ramp(u, 0.45).ramp(f, 0.25)
        refn.ramp(u, 0.25).ramp(f, 0.45)
    out = Sig(0.0)
    if invert:   # out follows the reference upside down
        up, dn = dn, [u + T for u in up]
    for u, f in zip(up, dn):
        if late_resume and u == up[ref_cycles]:
            continue   # out misses the first returned cycle
        out.ramp(u + d_up, VDD, tr_up)
        out.ramp(f + d_dn, 0.0, tr_dn)
        if u == up[ref_cycles - 1]:
            if idle_bump:
                out.ramp(3.8e-9, idle_bump).ramp(3.9e-9, 0.0)
            if lost_edge:
                out.ramp(3.9e-9, VDD).ramp(4.0e-9, 0.0)
    if off_v:
        out.ramp(6.0e-9, off_v)
    en = steps(VDD, [(t_off, 0.0)])
    idd = steps(i_on, [(t_off + 0.1e-9, i_off)])
    write(os.path.join(d, name + ".txt"), 6.5e-9,
          [("v(refp)", refp), ("v(refn)", refn), ("v(out)", out), ("v(en)", en), ("idd", idd)])
    with open(os.path.join(d, name + "_dc.txt"), "w") as f:
        f.write("v-sweep v(out)\n")
        for k in range(81):
            x = -0.1 + 0.0025 * k
            y = min(1.0, max(0.0, (x - offset) / 0.01 + 0.5))
            if dc_double and x > 0.08:
                y = 0.0
            f.write("%.6e %.6e\n" % (x, VDD * y))


def gen_rxs(d):
    gen_rx(d, "rx_a")
    gen_rx(d, "rx_b", d_up=30e-12, d_dn=22e-12, tr_up=35e-12, tr_dn=15e-12, offset=-30e-3, idle_bump=0.02,
           off_v=0.01, i_on=60e-6, i_off=2e-6)
    gen_rx(d, "rx_lost_edge", lost_edge=True)
    gen_rx(d, "rx_late_resume", late_resume=True)
    gen_rx(d, "rx_dc_twice", dc_double=True)
    gen_rx(d, "rx_inverted", invert=True)
    gen_rx(d, "rx_short_ref", ref_cycles=9)
    garble(os.path.join(d, "rx_a.txt"), os.path.join(d, "rx"))


# ---- div8.cpp -------------------------------------------------------------------------------------------------

def gen_div8(d, name, ratio=8, stop_pulse=None, droops=(0.0, 0.0, 0.0, 0.0), reset_high=True, i_in=20e-6):
    """The divider's clock (written as v(ph0) and as v(ck)) runs at T from 0.2 ns in five runs (40, 12, 12, 12, 70 cycles) parted by four stops of 2 ns, held low,
    high, low, high. out toggles 30 ps after every (ratio/2)-th rise after the reset's release (0.5 ns)."""
    runs, stop_len, kinds = [40, 12, 12, 12, 70], 2e-9, "LHLH"
    rises, falls, sched, t = [], [], [], 0.2e-9
    for i, n in enumerate(runs):
        for k in range(n):
            rises.append(t)
            if i < 4 and k == n - 1 and kinds[i] == "H":
                t_f = t + T / 2 + stop_len
                falls.append(t_f)
                sched.append(("H", t + 0.3e-9, t_f))
                t = t_f + T / 2
            elif i < 4 and k == n - 1:
                falls.append(t + T / 2)
                t_next = t + T + stop_len
                sched.append(("L", t + 0.3e-9, t_next))
                t = t_next
            else:
                falls.append(t + T / 2)
                t += T
        if i == 0:
            seg0_end = t - 0.01e-9
    ph0 = Sig(0.0)
    for r, f in zip(rises, falls):
        ph0.ramp(r, VDD).ramp(f, 0.0)
    out = Sig(VDD if reset_high else 0.0)
    level, count = out.last(), 0
    toggles = []
    for r in rises:
        if r < 0.5e-9:
            continue
        count += 1
        if count % (ratio // 2) == 0:
            toggles.append(r + 30e-12)
    stops_i = 0
    for x in toggles:
        level = 0.0 if level > 0 else VDD
        out.ramp(x, level)
        # after the last toggle before a stop: the stop's glitch or droop
        while stops_i < 4 and sched[stops_i][1] < x:
            stops_i += 1
        if stops_i < 4 and (next((y for y in toggles if y > x), 1e9) > sched[stops_i][1]):
            _, a, b = sched[stops_i]
            if stop_pulse == stops_i:
                out.ramp(a + 0.5e-9, VDD - level).ramp(a + 0.7e-9, level)
            dv = droops[stops_i]
            if dv:
                v = level - dv if level > 0 else level + dv
                out.ramp(a + 0.5e-9, v, 0.2e-9).ramp(a + 1.0e-9, level, 0.2e-9)
            stops_i += 1
    rstb = steps(0.0, [(0.5e-9, VDD)])
    tend = t + T
    idd = steps(i_in, [])
    write(os.path.join(d, name + ".txt"), tend,
          [("v(ph0)", ph0), ("v(ck)", ph0), ("v(out)", out), ("v(rstb)", rstb), ("idd", idd)])
    with open(os.path.join(d, name + "_sched.txt"), "w") as f:
        for kind, a, b in sched:
            f.write("stop %s %.6e %.6e\n" % (kind, a, b))
        f.write("seg 0 %.6e\nseg 1 %.6e\ntstop %.6e\n" % (seg0_end, tend - T, tend))


def gen_div8s(d):
    gen_div8(d, "div8_ok")
    gen_div8(d, "div8_ratio6", ratio=6)
    gen_div8(d, "div8_glitch", stop_pulse=1)
    gen_div8(d, "div8_droop_a", droops=(0.05, 0.0, 0.12, 0.0))
    gen_div8(d, "div8_droop_b", droops=(0.12, 0.0, 0.05, 0.0))
    gen_div8(d, "div8_reset_low", reset_high=False)
    garble(os.path.join(d, "div8_ok.txt"), os.path.join(d, "div8"))


# ---- line.cpp -------------------------------------------------------------------------------------------------

def line_delay(c, f):
    return 200e-12 + c * 25e-12 + f * 2e-12   # bands of 30 ps, 25 ps apart: overlap 5/30, ratio 12.5


def gen_line(d, name, codes=None, hold=4, delay=line_delay, fall_extra=None, tap_skew=None, drop=(), holds=None,
             glitch=()):
    """ph0 rises at 0.1 ns + n T; an edge launched under code k (held from k*hold*T, or with holds given, from the
    sum of the holds before it, in periods) reaches ph j at j/8 of the code's delay, rising and (T/2 later)
    falling; fall_extra(c, f) adds to the fall's line delay, spread evenly over the taps; tap_skew(c, f) gives extra
    seconds for each of ph1..ph7; drop: (edge, tap) pairs left out. With holds, the code list gets them as its
    third column. glitch: codes whose change (at S T + 50 ps - T/4, with the tests' TD of 50 ps) is followed 20 ps
    later by a 2 ps pulse on ph0."""
    codes = codes if codes is not None else [(c, f) for c in range(8) for f in range(16)]
    hs = holds if holds is not None else [hold] * len(codes)
    starts = [sum(hs[:k]) for k in range(len(codes))]
    n = sum(hs) + 3
    sig = [Sig(0.0) for _ in range(9)]
    for e in range(n):
        t0 = 0.1e-9 + e * T
        k = max(i for i in range(len(codes)) if starts[i] * T <= t0)
        c, f = codes[k]
        dl = delay(c, f)
        dx = fall_extra(c, f) if fall_extra else 0.0
        sk = tap_skew(c, f) if tap_skew else [0.0] * 7
        if any(starts[g] == e for g in glitch):
            sig[0].ramp(e * T - 8e-12, VDD, 1e-12).ramp(e * T - 6e-12, 0.0, 1e-12)
        for j in range(9):
            if (e, j) in drop:
                continue
            x = sk[j - 1] if 1 <= j <= 7 else 0.0
            sig[j].ramp(t0 + j * dl / 8 + x, VDD).ramp(t0 + T / 2 + j * (dl + dx) / 8 + x, 0.0)
    tend = 0.1e-9 + n * T
    write(os.path.join(d, name + ".txt"), tend, [("v(ph%d)" % j, sig[j]) for j in range(9)])
    with open(os.path.join(d, name + "_codes.txt"), "w") as fc:
        if holds is None:
            fc.writelines("%d %d\n" % cf for cf in codes)
        else:
            fc.writelines("%d %d %d\n" % (c, f, h) for (c, f), h in zip(codes, holds))


def gen_lines(d):
    gen_line(d, "line_ok")
    # the fall's delay: +1 ps at (2, 3), -2 ps at (6, 9); ph3 1 ps late at the lock code (4, 6)
    gen_line(d, "line_uneven", fall_extra=lambda c, f: {(2, 3): 1e-12, (6, 9): -2e-12}.get((c, f), 0.0),
             tap_skew=lambda c, f: [0, 0, 1e-12, 0, 0, 0, 0] if (c, f) == (4, 6) else [0.0] * 7)
    # a fine step of 0 at (3, 7) -> (3, 8) (not monotonic), and a step of 5 ps at (5, 10) -> (5, 11)
    def bumpy(c, f):
        x = line_delay(c, f)
        if c == 3 and f >= 8:
            x -= 2e-12
        if c == 5 and f >= 11:
            x += 3e-12
        return x
    gen_line(d, "line_bumpy", delay=bumpy)
    # the same faults in the other order: the 5 ps step in band 1, the zero step in band 5; fall -2 ps before +1 ps
    def bumpy_rev(c, f):
        x = line_delay(c, f)
        if c == 5 and f >= 8:
            x -= 2e-12
        if c == 1 and f >= 11:
            x += 3e-12
        return x
    gen_line(d, "line_bumpy_rev", delay=bumpy_rev,
             fall_extra=lambda c, f: {(1, 4): -2e-12, (6, 9): 1e-12}.get((c, f), 0.0))
    gen_line(d, "line_short", codes=[(0, 0), (3, 5), (7, 15)])
    gen_line(d, "line_missing_code", codes=[(c, f) for c in range(8) for f in range(16) if (c, f) != (5, 5)])
    # ph8 loses the edges launched under code 1 (edges 4..6), or every edge from code 2's on (edge 8)
    gen_line(d, "line_in_flight", codes=[(0, 0), (3, 5), (7, 15)], drop={(4, 8), (5, 8), (6, 8)})
    gen_line(d, "line_no_edge", codes=[(0, 0), (3, 5), (7, 15)], drop={(e, 8) for e in range(8, 16)})
    # holds of 2, 3 and 4 periods: every code's falling edge lands before the next change (T/4 before an edge)
    gen_line(d, "line_holds", codes=[(0, 0), (1, 2), (3, 5), (7, 15)], holds=[2, 2, 3, 4])
    # code (7, 15) (405 ps) held 2 periods: its falling edge lands after the next change
    gen_line(d, "line_holds_short", codes=[(0, 0), (3, 5), (7, 15)], holds=[2, 2, 2])
    # code 1's change kicks ph0 high for 2 ps
    gen_line(d, "line_glitch", codes=[(0, 0), (3, 5), (7, 15)], glitch={1})
    garble(os.path.join(d, "line_short.txt"), os.path.join(d, "line"))


# ---- select.cpp -----------------------------------------------------------------------------------------------

def gen_select(d, name, Tf=T, dp=15e-12, dpb=16e-12, extra_pa=None, duty_pa=0.5, tq=20e-12, tqb=22e-12,
               s_up=45e-12, s_dn=55e-12, pdd=20e-6, pb_ahead=1, skip_step=None, first_state=0,
               tend_extra=0.0, nsteps=8, nper=30, step_by=1, bad_until=None, stuck_sel=None):
    """Eight ideal phases ph j (rise 0.1 ns + j Tf/8 + n Tf, high Tf/2). In state k pa carries ph k (delay dp, plus
    extra_pa[k]) and pb ph k+pb_ahead (delay dpb); the halves he/ho carry the even/odd one of them 5 ps earlier.
    The run ends tend_extra after 30 periods. Step k (k = 0..7) comes at pb's fall in period 3 + 3k: q toggles tq after it, qb tqb after it, pa takes the next
    phase, the idle half the one after; s[k+1] rises s_up and s[k] falls s_dn after the fall. pdd: supply power.
    A start from a lost state: nsteps steps in nper periods, each step_by states; every select high until
    bad_until (then only s[first_state], and s[stuck_sel] for good), and rstb high throughout."""
    extra_pa = extra_pa or {}
    t0, trel = 0.1e-9, 0.5e-9
    R = lambda j, n: t0 + (j % 8) * Tf / 8 + (n + j // 8) * Tf
    pa_src, pb_src, steps_t = [(0.0, first_state)], [(0.0, first_state + pb_ahead)], []
    k = first_state
    for i in range(nsteps):
        n = 3 + 3 * i
        pbf = R(k + pb_ahead, n) + Tf / 2 + dpb
        if i != skip_step:
            steps_t.append((pbf, k))
            k = (k + step_by) % 8
            pa_src.append((pbf + tq, k))
            pb_src.append((pbf + tq, k + pb_ahead))
    src_at = lambda lst, x: [v for t, v in lst if t <= x][-1]

    def half(lst, delay, high, parity=None, early=0.0):
        out = Sig(0.0)
        pulses = []
        for n in range(-1, nper + 2):
            for j in range(8):
                x = R(j, n)
                if x < 0 or src_at(lst, x) % 8 != j:
                    continue
                if parity is not None and j % 2 != parity:
                    continue
                dl = delay + (extra_pa.get(j, 0.0) if lst is pa_src else 0.0) - early
                pulses.append((x + dl, high))
        for r, h in sorted(pulses):
            out.ramp(r, VDD).ramp(r + h, 0.0)
        return out

    pa = half(pa_src, dp, duty_pa * Tf)
    pb = half(pb_src, dpb, Tf / 2)
    # the halves: pa's even and odd phases, 5 ps before pa (the idle half is not needed: nothing reads it)
    he, ho = Sig(0.0), Sig(0.0)
    hp = []
    for lst, dl, h in ((pa_src, dp, duty_pa * Tf),):
        for n in range(-1, nper + 2):
            for j in range(8):
                x = R(j, n)
                if x >= 0 and src_at(lst, x) % 8 == j:
                    hp.append((j % 2, x + dl + (extra_pa.get(j, 0.0) if lst is pa_src else 0.0) - 5e-12, h))
    for par, sig in ((0, he), (1, ho)):
        for _, r, h in sorted(p for p in hp if p[0] == par):
            sig.ramp(r, VDD).ramp(r + h, 0.0)
    q = steps(VDD * (first_state % 2), [(pbf + tq, VDD * ((kk + 1) % 2)) for pbf, kk in steps_t])
    qb = steps(VDD * (1 - first_state % 2), [(pbf + tqb, VDD * (kk % 2)) for pbf, kk in steps_t])
    sel = [Sig(VDD if j == first_state or bad_until else 0.0) for j in range(8)]
    if bad_until:
        for j in range(8):
            if j != first_state and j != stuck_sel:
                sel[j].ramp(bad_until, 0.0)
    for pbf, kk in steps_t:
        sel[(kk + step_by) % 8].ramp(pbf + s_up, VDD)
        sel[kk].ramp(pbf + s_dn, 0.0)
    req = steps(0.0, [x for pbf, _ in steps_t for x in ((pbf - Tf, VDD), (pbf - Tf + 0.1e-9, 0.0))])
    ph = [clock([R(j, n) for n in range(nper + 2) if R(j, n) > 0], Tf / 2) for j in range(8)]
    tend = t0 + nper * Tf + tend_extra
    sigs = [("v(ph%d)" % j, ph[j]) for j in range(8)] + [("v(pa)", pa), ("v(pb)", pb), ("v(q)", q), ("v(qb)", qb),
            ("v(req)", req), ("v(rstb)", steps(VDD, []) if bad_until else steps(0.0, [(trel, VDD)]))] + \
           [("v(s%d)" % j, sel[j]) for j in range(8)] + [("v(xsel.he)", he), ("v(xsel.ho)", ho),
                                                          ("pdd", steps(pdd, []))]
    write(os.path.join(d, name + ".txt"), tend, sigs)


def gen_selects(d):
    gen_select(d, "sel_a", extra_pa={3: 1.2e-12}, duty_pa=0.48)
    gen_select(d, "sel_b", Tf=300e-12, dpb=17e-12, tqb=26e-12, s_up=44e-12, s_dn=50e-12, pdd=30e-6)
    gen_select(d, "sel_two_ahead", pb_ahead=2)
    gen_select(d, "sel_missed_step", skip_step=5, tend_extra=-40e-12)   # ends with pa low
    # the same as sel_a, but the run ends 50 ps into a high phase of pa (a rise with no fall yet)
    gen_select(d, "sel_ends_high", extra_pa={3: 1.2e-12}, duty_pa=0.48, tend_extra=50e-12)
    gen_select(d, "sel_not_state0", first_state=1)
    # starts from a lost state (meas/select.cpp's --lost): every select high until 0.3 ns, then state 0, one step
    # in period 3; the same with s4 high for good, and with a step of two states
    gen_select(d, "sel_lost", nsteps=1, nper=8, bad_until=0.3e-9)
    gen_select(d, "sel_lost_stuck", nsteps=1, nper=8, bad_until=0.3e-9, stuck_sel=4)
    gen_select(d, "sel_lost_two", nsteps=1, nper=8, bad_until=0.3e-9, step_by=2, pb_ahead=1)
    garble(os.path.join(d, "sel_b.txt"), os.path.join(d, "sel"), drop="v(xsel.he)")


# ---- ogate.cpp ------------------------------------------------------------------------------------------------

def ogate_times():
    """The ogate bench's timeline: TA TB TS TC1 TR TC2 TEND."""
    k = int((23e-9 - 0.1e-9) / T) + 1
    ta = 0.1e-9 + k * T + 90e-12
    tb = ta + 6.3 * T
    n = int((tb + 8 * T - 0.1e-9) / T)
    ts = 0.1e-9 + n * T + T / 2
    tr = ts + 1.5e-9
    tc2 = tr + 3.3 * T
    return ta, tb, ts, ts + 0.6e-9, tr, tc2, tc2 + 10 * T


def gen_ogate(d, name, dr=20e-12, df=18e-12, clr_delay=30e-12, i_gt=30e-6, runt_at=None, wrong_at=(),
              cut_in_flight=False, leak_under_clr=False, no_return=False, ta_shift=0.0):
    """in: 3.2 GHz from 0.1 ns, stopped low over (TS, TR); en: the bench's 8 events, high from 21.2 ns; clr: high
    to 0.5 ns, over [TA, TB] and [TC1, TC2]. out passes the input's pulse at rise r (rise dr after it, fall df
    after the input's) when en was high at the fall two falls before r and no clr was high from then to r.
    e2 takes each fall's new state 20 ps after it, and falls clr_delay after a clr that comes with the input low.
    runt_at: index of a passed pulse cut to 40 ps; wrong_at: indices of input rises where the gate errs (a pulse
    that should not pass passes, or one that should is missing), both counted among judged rises."""
    ta, tb, ts, tc1, tr, tc2, tend = ogate_times()
    rises, t = [], 0.1e-9
    while t + T / 2 <= ts + 1e-15:
        rises.append(t)
        t += T
    t = tr
    while t <= tend:
        rises.append(t)
        t += T
    falls = [r + T / 2 for r in rises]
    en_ch = []
    for k in range(8):
        a = (0.29 * k + 0.05) % 1.0
        b = (0.41 * k + 0.2) % 1.0
        r = 1e-9 + k * 2.5e-9 + a * T
        en_ch += [(r + 5e-12, VDD), (r + 1.2e-9 + b * T + 5e-12, 0.0)]
    en_ch.append((21.2e-9 + 5e-12, VDD))
    en = steps(0.0, en_ch)
    clr_iv = [(0.0, 0.5e-9), (ta + ta_shift, tb), (tc1, tc2)]
    clr = steps(VDD, [(0.5e-9, 0.0), (ta + ta_shift, VDD), (tb, 0.0), (tc1, VDD), (tc2, 0.0)])
    clr_any = lambda a, b: any(x0 <= b and x1 >= a for x0, x1 in clr_iv)
    out, e2 = Sig(0.0), Sig(0.0)
    passed = 0
    for i, r in enumerate(rises):
        fb = [f for f in falls if f < r]
        ok = len(fb) >= 2 and en.at(fb[-2]) > VDD / 2 and not clr_any(fb[-2], r)
        if leak_under_clr and tr < r < tc2 and not ok:
            ok = True
        if no_return and r > tc2:
            ok = False
        if i in wrong_at:
            ok = not ok
        if not ok:
            continue
        fall = falls[i] + df
        if cut_in_flight and r < ta < falls[i]:
            fall = ta + 10e-12
        if runt_at is not None and passed == runt_at:
            fall = r + dr + 40e-12
        out.ramp(r + dr, VDD).ramp(fall, 0.0)
        passed += 1
    level = 0.0
    for i, f in enumerate(falls):
        if i == 0:
            continue
        v = VDD if (en.at(falls[i - 1]) > VDD / 2 and not clr_any(falls[i - 1], f)) else 0.0
        if ts < tc1 < f and falls[i - 1] < tc1 and level > 0:
            e2.ramp(tc1 + clr_delay, 0.0)
            level = 0.0
        if v != level:
            e2.ramp(f + 20e-12, v)
            level = v
    ivgt = steps(-i_gt, [])
    write(os.path.join(d, name + ".txt"), tend,
          [("v(in)", clock(rises, T / 2)), ("v(out)", out), ("v(en)", en), ("v(clr)", clr), ("v(xdut.e2)", e2),
           ("i(vgt)", ivgt)])


def gen_ogates(d):
    with open(os.path.join(d, "ogate_args.txt"), "w") as f:
        f.write(" ".join("%.6e" % x for x in ogate_times()) + "\n")
    gen_ogate(d, "og_ok")
    gen_ogate(d, "og_b", dr=15e-12, df=24e-12, clr_delay=12e-12, i_gt=50e-6)
    gen_ogate(d, "og_runt", runt_at=30)
    gen_ogate(d, "og_wrong", wrong_at=(20, 41))
    gen_ogate(d, "og_cut", cut_in_flight=True)
    gen_ogate(d, "og_leak", leak_under_clr=True)
    gen_ogate(d, "og_slow_clr", clr_delay=80e-12)
    gen_ogate(d, "og_no_return", no_return=True)
    gen_ogate(d, "og_clr_late", ta_shift=100e-12)
    garble(os.path.join(d, "og_ok.txt"), os.path.join(d, "og"), drop="v(xdut.e2)")


# ---- stophigh.cpp ---------------------------------------------------------------------------------------------

def stophigh_times():
    """A shortened stophigh timeline: TSTOP TLOST TCLR TRET TEN TEND."""
    ts = 0.1e-9 + 12 * T
    tl = ts + 10e-9
    tc = tl + 5e-9
    tr = tl + 8e-9
    te = tr + 2e-9
    return ts, tl, tc, tr, te, te + 3e-9


def gen_stophigh(d, name, d_out=60e-12, fall_after_clr=0.2e-9, never_low=False, low_before_lost=False,
                 leak_at=None, no_resume=False):
    """clk_smp: 12 pulses of T/2 from 0.1 ns + d_out, then the stop's rise at TSTOP + d_out, high until
    TCLR + fall_after_clr (never_low: to the end; low_before_lost: falls at TSTOP + 3 ns); after the return
    (the reference falls at TRET, rises at TRET + T/2 + k T) pulses of T/2 from the first rise 2 T after TEN
    (no_resume: none). leak_at: a 60 ps pulse at that time."""
    ts, tl, tc, tr, te, tend = stophigh_times()
    s = Sig(0.0)
    for k in range(12):
        r = 0.1e-9 + k * T + d_out
        s.ramp(r, VDD).ramp(r + T / 2, 0.0)
    s.ramp(ts + d_out, VDD)
    oen = steps(VDD, [(tl, 0.0), (te, VDD)])
    if never_low:
        write(os.path.join(d, name + ".txt"), tend, [("v(clk_smp)", s), ("v(out_en)", oen)])
        return
    s.ramp(ts + 3e-9 if low_before_lost else tc + fall_after_clr, 0.0)
    if leak_at is not None:
        s.ramp(leak_at, VDD).ramp(leak_at + 60e-12, 0.0)
    if not no_resume:
        r = tr + T / 2 + d_out
        while r + T / 2 < tend:
            if r > te + 2 * T:
                s.ramp(r, VDD).ramp(r + T / 2, 0.0)
            r += T
    write(os.path.join(d, name + ".txt"), tend, [("v(clk_smp)", s), ("v(out_en)", oen)])


def gen_stophighs(d):
    ts, tl, tc, tr, te, tend = stophigh_times()
    with open(os.path.join(d, "stophigh_args.txt"), "w") as f:
        f.write(" ".join("%.6e" % x for x in stophigh_times()) + "\n")
    gen_stophigh(d, "sh_ok")
    gen_stophigh(d, "sh_late", fall_after_clr=2.5e-9)
    gen_stophigh(d, "sh_slow_path", d_out=700e-12)
    gen_stophigh(d, "sh_never_low", never_low=True)
    gen_stophigh(d, "sh_low_before_lost", low_before_lost=True)
    gen_stophigh(d, "sh_leak", leak_at=tr + 0.5e-9)
    gen_stophigh(d, "sh_no_resume", no_resume=True)
    garble(os.path.join(d, "sh_ok.txt"), os.path.join(d, "sh"), drop="v(clk_smp)")


# ---- cut.cpp --------------------------------------------------------------------------------------------------

CUT_W = (20e-12, 78e-12, 120e-12)      # the cases' cut points after the rising crossing
CUT_GAP = 1.2e-9
CUT_NRES = 2


def cut_cases():
    """The shortened cut timeline: 6 running periods from 0.1 ns, then the cases as the bench schedules them;
    a list of (rise, cut, resume, set, W in ps) and TEND."""
    cases, t = [], 0.1e-9 + 6 * T
    for i, w in enumerate(CUT_W):
        c = t + 10e-12 + w
        cases.append((t, c, c + CUT_GAP, 1 if i < 2 else 2, w * 1e12))
        t = c + CUT_GAP + T / 2 + CUT_NRES * T
    return cases, cases[-1][2] + T / 2 + CUT_NRES * T + 1.2e-9


def gen_cut(d, name, widths=(140e-12, 140e-12, 145e-12), d_out=60e-12, spur=None, stuck=None, no_resume=False):
    """refp and refn as the bench drives them (each rising crossing 10 ps into its 20 ps edge, the cut's move to
    the common mode, the resume's fall), and clk_smp: a T/2 pulse d_out after every whole rise, and after each
    case's rise a pulse of widths[k] (None: swallowed). spur: (t, width) of an extra pulse; stuck: the case whose
    pulse stays high through its gap to the resume's first rise; no_resume: no pulse after the last resume."""
    cases, tend = cut_cases()
    lo, hi, cm = VDD / 2 - 0.25, VDD / 2 + 0.25, VDD / 2
    rp, out, e = Sig(lo), Sig(0.0), 20e-12
    for k in range(6):
        r = 0.1e-9 + k * T
        rp.ramp(r + 10e-12, hi, e).ramp(r + T / 2 + 10e-12, lo, e)
        out.ramp(r + 10e-12 + d_out, VDD).ramp(r + T / 2 + 10e-12 + d_out, 0.0)
    for k, (r, c, res, _, _) in enumerate(cases):
        rp.ramp(r + 10e-12, hi, e).ramp(c + 10e-12, cm, e).ramp(res + 10e-12, lo, e)
        x = r + 10e-12 + d_out
        if stuck == k:
            out.ramp(x, VDD).ramp(res + T / 2 + 10e-12 + d_out - 40e-12, 0.0)
        elif widths[k] is not None:
            out.ramp(x, VDD).ramp(x + widths[k], 0.0)
        if spur is not None and r < spur[0] < res:
            out.ramp(spur[0], VDD).ramp(spur[0] + spur[1], 0.0)
        for j in range(CUT_NRES):
            y = res + T / 2 + j * T + 10e-12
            rp.ramp(y, hi, e).ramp(y + T / 2, lo, e)
            if not (no_resume and k == len(cases) - 1):
                out.ramp(y + d_out, VDD).ramp(y + T / 2 + d_out, 0.0)
    rn = Sig(VDD - lo)
    rn.pts = [(t, VDD - v) for t, v in rp.pts]
    write(os.path.join(d, name + ".txt"), tend, [("v(clk_smp)", out), ("v(refp)", rp), ("v(refn)", rn)])


def gen_cuts(d):
    cases, tend = cut_cases()
    with open(os.path.join(d, "cut_cases.txt"), "w") as f:
        f.writelines("%.6e %.6e %.6e %d %g\n" % c for c in cases)
    with open(os.path.join(d, "cut_tend.txt"), "w") as f:
        f.write("%.6e\n" % tend)
    bad = list(cases)
    bad[1] = (bad[1][0], bad[1][1], bad[1][1] + 0.5e-9, bad[1][3], bad[1][4])
    with open(os.path.join(d, "cut_cases_order.txt"), "w") as f:
        f.writelines("%.6e %.6e %.6e %d %g\n" % c for c in bad)
    with open(os.path.join(d, "cut_cases_garbled.txt"), "w") as f:
        f.write("%.6e %.6e %.6e 1 20x\n" % cases[0][:3])
    gen_cut(d, "cut_ok")
    gen_cut(d, "cut_short", widths=(140e-12, 60e-12, 145e-12))
    gen_cut(d, "cut_swallowed", widths=(None, 140e-12, 145e-12))
    gen_cut(d, "cut_slow_path", d_out=700e-12)
    gen_cut(d, "cut_spur", spur=(cases[1][1] + 1.05e-9, 160e-12))
    gen_cut(d, "cut_stuck", stuck=0)
    gen_cut(d, "cut_no_resume", no_resume=True)
    garble(os.path.join(d, "cut_ok.txt"), os.path.join(d, "cut"), drop="v(refn)")


# ---- obuf.cpp -------------------------------------------------------------------------------------------------

def gen_obuf(d, name, slow_rise=(2, 25e-12), slow_fall=(8, 30e-12), late_fall=(5, 20e-12), i_in=40e-6, i_out=80e-6):
    """in: 3.2 GHz from 0.2 ns. From the first rise after T0 = 1 ns, period p (0..9) of out rises 15 ps after the
    input with a 20 ps ramp (12 ps 20-80%) and falls 17 ps after it with a 20 ps ramp; slow_rise = (p, ramp),
    slow_fall likewise, late_fall = (p, fall delay). i(vbuf) = -i_in over the 10 periods, -i_out outside."""
    rises = [0.2e-9 + k * T for k in range(16)]
    out = Sig(0.0)
    for k, r in enumerate(rises):
        p = k - 3
        tr_r = slow_rise[1] if p == slow_rise[0] else 20e-12
        tr_f = slow_fall[1] if p == slow_fall[0] else 20e-12
        df = late_fall[1] if p == late_fall[0] else 17e-12
        out.ramp(r + 15e-12, VDD, tr_r).ramp(r + T / 2 + df, 0.0, tr_f)
    start = rises[3]
    iv = steps(-i_out, [(start - 30e-12, -i_in), (start + 10 * T + 30e-12, -i_out)])
    write(os.path.join(d, name + ".txt"), rises[-1] + T,
          [("v(in)", clock(rises, T / 2)), ("v(out)", out), ("i(vbuf)", iv)])


def gen_obufs(d):
    gen_obuf(d, "ob_a")
    gen_obuf(d, "ob_b", slow_rise=(8, 25e-12), slow_fall=(2, 30e-12), late_fall=(1, 20e-12), i_in=60e-6)
    garble(os.path.join(d, "ob_a.txt"), os.path.join(d, "ob"))


# ---- stblocks.cpp ---------------------------------------------------------------------------------------------

def gen_ladder(d, name, errs=None, slot=2e-9, i_on=10e-6, i_off=0.05e-6):
    """Code k held over [k, k+1) slots: tap = vdd (0.40 + 0.20 k/31) + errs[k] (V); en falls at 32 slots."""
    errs = errs or {}
    tap = Sig(VDD * 0.40 + errs.get(0, 0.0))
    for k in range(1, 32):
        tap.ramp(k * slot + 50e-12, VDD * (0.40 + 0.20 * k / 31) + errs.get(k, 0.0), 40e-12)
    tap.ramp(32 * slot + 50e-12, 0.0, 40e-12)
    iv = steps(-i_on, [(32 * slot + 50e-12, -i_off)], tr=40e-12)
    write(os.path.join(d, name + ".txt"), 34 * slot, [("v(tap)", tap), ("v(vdd)", steps(VDD, [])), ("ivdd", iv)])


def gen_rcavg(d, name, err46=1e-3, rip46=1e-3, err54=0.5e-3, rip54=2e-3):
    """Inputs of duty 46% and 54% at 3.2 GHz for 110 periods; each output = duty * vdd + err plus a triangle of
    peak-to-peak rip, one period of T."""
    n = 110
    sigs = []
    for duty, err, rip in ((0.46, err46, rip46), (0.54, err54, rip54)):
        rises = [0.1e-9 + k * T for k in range(n)]
        out = Sig(duty * VDD + err - rip / 2)
        for k in range(n):
            t0 = 0.1e-9 + k * T
            out.pts.append((t0 + T / 2, duty * VDD + err + rip / 2))
            out.pts.append((t0 + T, duty * VDD + err - rip / 2))
        tag = "%d" % round(duty * 100)
        sigs += [("v(in%s)" % tag, clock(rises, duty * T)), ("v(out%s)" % tag, out)]
    write(os.path.join(d, name + ".txt"), 0.1e-9 + n * T, sigs + [("v(vdd)", steps(VDD, []))])


def stcmp_plan():
    rows = [("dummy", 0.35, 0.0, 0), ("dummy", 0.35, 0.0, 0)]
    for sw in (0, 1):
        for cm in (0.30, 0.35, 0.40):
            rows += [("check", cm, 2e-3, sw), ("check", cm, -2e-3, sw)]
    for sw in (0, 1):
        rows.append(("dummy", 0.35, -1e-3, sw))
        rows += [("sweep%d" % sw, 0.35, round(-1e-3 + 1e-4 * k, 7), sw) for k in range(21)]
    return rows


def gen_stcmp(d, name, th=(0.35e-3, -0.15e-3), tc=1e-9, thigh=0.4e-9, wrong_row=None, bump_row=None,
              drop_row=None, plan=None):
    """Compare n: inputs set at n tc + 50 ps to cm +- dv/2; clk rises at n tc + tc - thigh; out = (dv > th[swap]),
    settling 30 ps after the rise and held to the next decision. wrong_row: a row decided the other way;
    bump_row: a sweep row read as 1 amid 0s; drop_row: a row whose decision sags to 0 during the precharge."""
    rows = plan or stcmp_plan()
    inp, inn, out, clk = Sig(rows[0][1]), Sig(rows[0][1]), Sig(0.0), Sig(0.0)
    level = 0.0
    for n, (kind, cm, dv, sw) in enumerate(rows):
        ts = n * tc + 50e-12
        inp.ramp(ts, cm + dv / 2, 20e-12)
        inn.ramp(ts, cm - dv / 2, 20e-12)
        tr = n * tc + tc - thigh
        clk.ramp(tr, VDD).ramp(tr + thigh, 0.0)
        dec = dv > th[sw]
        if n == wrong_row or n == bump_row:
            dec = not dec
        v = VDD if dec else 0.0
        if v != level:
            out.ramp(tr + 30e-12, v)
            level = v
        if n == drop_row and level > 0:
            out.ramp(tr + thigh + 100e-12, 0.0).ramp(tr + tc - 10e-12, VDD)
    write(os.path.join(d, name + ".txt"), len(rows) * tc + 0.5e-9,
          [("v(inp)", inp), ("v(inn)", inn), ("v(clk)", clk), ("v(out)", out), ("v(vdd)", steps(VDD, []))])
    with open(os.path.join(d, name + "_plan.txt"), "w") as f:
        f.writelines("%s %.3f %.7f %d\n" % r for r in rows)


def gen_stblocks(d):
    gen_ladder(d, "st_ladder_a", errs={5: 1e-3, 20: -2e-3})
    gen_ladder(d, "st_ladder_b", errs={5: -2e-3, 20: 1e-3}, i_on=20e-6, i_off=0.2e-6)
    gen_rcavg(d, "st_rcavg_a")
    gen_rcavg(d, "st_rcavg_b", err46=-0.5e-3, rip46=2e-3, err54=-1e-3, rip54=1e-3)
    gen_stcmp(d, "st_cmp_a")
    gen_stcmp(d, "st_cmp_b", th=(0.15e-3, -0.45e-3))
    plan = stcmp_plan()
    gen_stcmp(d, "st_cmp_wrong", wrong_row=5)
    i0 = [i for i, r in enumerate(plan) if r[0] == "sweep0"][3]
    gen_stcmp(d, "st_cmp_bump", bump_row=i0)
    gen_stcmp(d, "st_cmp_drop", drop_row=2)
    gen_stcmp(d, "st_cmp_never", th=(5e-3, -0.15e-3))
    gen_stcmp(d, "st_cmp_kind", plan=plan[:4] + [("sweep2", 0.35, 0.0, 0)] + plan[4:])
    with open(os.path.join(d, "st_cmp_a_plan.txt")) as f:
        lines = f.readlines()
    f = lines[7].split()
    f[2] = f[2][:4] + "x" + f[2][4:]   # a dv field with a letter inside
    lines[7] = " ".join(f) + "\n"
    with open(os.path.join(d, "st_cmp_garbled_plan.txt"), "w") as f:
        f.writelines(lines)
    for k in ("st_ladder_a", "st_rcavg_a", "st_cmp_a"):
        garble(os.path.join(d, k + ".txt"), os.path.join(d, k))


# ---- selftest.cpp ---------------------------------------------------------------------------------------------

ST_T0 = 80e-12          # clk_smp's first rise, as in the bench
ST_STEP = 45e-9         # the start phase's step request, after reset and go
ST_MOVE = 60e-9         # step request to phase change
ST_CMP0 = 110e-9        # phase change to the first compare
ST_CMP_DT = 25e-9       # compare to compare: 10 compares span 225 ns, so the window holds over 1000 clk_smp periods
ST_LIST = ["dstep", "dst_clk", "dst_swap", "dph2", "dph1", "dph0", "dstph2", "dstph1", "dstph0",
           "dr5", "dr4", "dr3", "dr2", "dr1", "dr0", "dp7", "dp6", "dp5", "dp4", "dp3", "dp2", "dp1", "dp0", "drun"]


def st_timeline(start, reads, end):
    """The controller's and the stand-in's events for one deck. reads: [(phase, duty, reading r, pass bit)].
    Returns (events {name: [(t, v)]} with every wire's value at 0, the phase changes [(t, phase)], the end)."""
    ev = {n: [(0.0, 0)] for n in ST_LIST}
    ev["drun"] = [(0.0, 1)]
    for b in range(3):
        ev["dph%d" % b][0] = (0.0, (start >> b) & 1)
        ev["dstph%d" % b][0] = (0.0, (start >> b) & 1)
    changes = [(0.0, start)]
    t = 0.0
    step = ST_STEP
    phases = [r[0] for r in reads] + [end]
    for k in phases:
        ev["dstep"] += [(step, 1), (step + 10e-9, 0)]
        t = step + ST_MOVE + 20e-12
        changes.append((t, k))
        for b in range(3):
            ev["dph%d" % b].append((t, (k >> b) & 1))
            ev["dstph%d" % b].append((t, (k >> b) & 1))
        if k == end:
            ev["drun"].append((t + 20e-12, 0))
            return ev, changes, t + 20e-12
        _, _, r, ok = next(x for x in reads if x[0] == k)
        cmps = [t + ST_CMP0 + j * ST_CMP_DT for j in range(10)]
        for j, c in enumerate(cmps):
            ev["dst_clk"] += [(c, 1), (c + 5e-9, 0)]
        ev["dst_swap"] += [(cmps[4] + 10e-9, 1), (cmps[9] + 10e-9, 0)]
        for b in range(6):
            ev["dr%d" % b].append((cmps[9] + 8e-9, (r >> b) & 1))
        ev["dp%d" % k].append((cmps[9] + 8e-9, ok))
        step = cmps[9] + 20e-9


def st_vcd(path, ev, names, scale_fs=1, x_at=None):
    """ngspice's eprvcd layout: one-bit wires, a timescale of scale_fs fs, the values at 0 in $dumpvars.
    x_at = (name, t): that wire goes to x at t (an undecided bit)."""
    ids = {n: chr(33 + i) for i, n in enumerate(names)}
    tl = {}
    for n in names:
        for t, v in ev[n][1:]:
            tl.setdefault(round(t * 1e15 / scale_fs), []).append("%d%s" % (v, ids[n]))
    if x_at:
        tl.setdefault(round(x_at[1] * 1e15 / scale_fs), []).append("x" + ids[x_at[0]])
    with open(path, "w") as f:
        f.write("$date December 23, 2026 $end\n$version ngspice 45 $end\n")
        f.write("$timescale %d fs $end\n" % scale_fs)
        for n in names:
            f.write("$var wire 1 %s %s $end\n" % (ids[n], n))
        f.write("$enddefinitions $end\n$dumpvars\n")
        f.writelines("%d%s\n" % (ev[n][0][1], ids[n]) for n in names)
        f.write("$end\n")
        for t in sorted(tl):
            f.write("#%d\n" % t)
            f.writelines(c + "\n" for c in tl[t])


def st_dat(path, changes, tend, duty_of, gap=None):
    """v(smp): clk_smp of the duty of the phase that holds at each period's start (from ST_T0, period T); v(avg):
    duty * vdd. gap = (t0, t1): no clk_smp edge in it."""
    rises, highs, avg = [], [], Sig(duty_of[changes[0][1]] * VDD)
    j = 0
    ph = changes[0][1]
    t = ST_T0
    while t + T < tend:
        while j < len(changes) and changes[j][0] <= t:
            if changes[j][1] != ph:
                avg.ramp(changes[j][0] + 1e-9, duty_of[changes[j][1]] * VDD, 1e-9)
            ph = changes[j][1]
            j += 1
        if not (gap and gap[0] <= t <= gap[1]):
            rises.append(t)
            highs.append(duty_of[ph] * T)
        t += T
    write(path, tend, [("v(smp)", clock(rises, highs)), ("v(avg)", avg)])


def gen_selftest(d):
    """Deck a: start phase 0, reads 1 (46.25%, read 19 = 46.129%) and 2 (48.00%, read 25 = 48.065%), ends at 3.
    Deck b: start phase 4, reads 5 (55.20%, read 47, fail) and 6 (45.10%, read 10 = 43.226%, fail), ends at 7.
    duty_read_error_pct = 0.120968 (phase 1, the reading below the duty; phase 2 reads 0.0645 above it; phase 6's
    1.87 lies outside 46-54%); band_ok = 1."""
    decks = {
        "a": (0, [(1, 46.25, 19, 1), (2, 48.0, 25, 1)], 3, {0: 50.0, 1: 46.25, 2: 48.0, 3: 50.0}),
        "b": (4, [(5, 55.2, 47, 0), (6, 45.1, 10, 0)], 7, {4: 53.0, 5: 55.2, 6: 45.1, 7: 55.0}),
    }
    sched_names = ["dph2", "dph1", "dph0", "drun", "dstep"]
    for name, (start, reads, end, duties) in decks.items():
        ev, changes, tend = st_timeline(start, reads, end)
        st_vcd(os.path.join(d, "self_%s_sched.vcd" % name), ev, sched_names, scale_fs=1000)
        st_vcd(os.path.join(d, "self_%s_main.vcd" % name), ev, ST_LIST)
        duty_of = {k: v / 100 for k, v in duties.items()}
        st_dat(os.path.join(d, "self_%s.txt" % name), changes, tend + 40e-9, duty_of)
        with open(os.path.join(d, "self_%s_sched.txt" % name), "w") as f:
            f.writelines("phase %.12e %d\n" % c for c in changes)
            f.write("end %.12e\n" % tend)

        def variant(tag, edit=None, x_at=None, names=ST_LIST):
            e, _, _ = st_timeline(start, reads, end)
            if edit:
                edit(e)
            st_vcd(os.path.join(d, "self_%s_%s.vcd" % (name, tag)), e, names, x_at=x_at)
        if name == "a":
            c2 = changes[2][0]
            cmps2 = [c2 + ST_CMP0 + j * ST_CMP_DT for j in range(10)]

            def late(e):   # phase 2 arrives 2 ps later than the schedule says
                for b in range(3):
                    e["dph%d" % b] = [(t + 2e-12 if t == c2 else t, v) for t, v in e["dph%d" % b]]
            variant("late", late)
            variant("run_late", lambda e: e["drun"].__setitem__(1, (e["drun"][1][0] + 1e-9, 0)))
            variant("nine", lambda e: e["dst_clk"].remove((cmps2[3], 1)) or e["dst_clk"].remove((cmps2[3] + 5e-9, 0)))
            # swap rises before the fifth compare of phase 2: 6 compares with swap 1
            variant("swap", lambda e: e["dst_swap"].__setitem__(3, (cmps2[3] + 10e-9, 1)))
            # stph keeps phase 1 through phase 2 (stph_we low)
            variant("stph", lambda e: [e["dstph%d" % b].__setitem__(2, (c2, 1 & (1 >> b))) for b in range(3)])
            variant("p2_fail", lambda e: e["dp2"].__setitem__(1, (e["dp2"][1][0], 0)))
            variant("p1_fail", lambda e: e["dp1"].__setitem__(1, (e["dp1"][1][0], 0)))
            variant("xread", x_at=("dr3", cmps2[9] + 9e-9))
            # phase 2 read 26 (48.387%, 0.387 above its duty): the worst error now lies above the duty
            variant("high", lambda e: e["dr0"].__setitem__(2, (e["dr0"][2][0], 0)) or
                    e["dr1"].__setitem__(2, (e["dr1"][2][0], 1)))

            def no_step(e):   # phase 2's step request is missing: the next one comes after phase 3 began
                s = [x for x in e["dstep"] if x[0] > c2][:2]
                for x in s:
                    e["dstep"].remove(x)
            variant("no_step", no_step)
            # the schedule's run never falls
            e, _, _ = st_timeline(start, reads, end)
            e["drun"] = e["drun"][:1]
            st_vcd(os.path.join(d, "self_a_sched_norun.vcd"), e, sched_names, scale_fs=1000)
            # clk_smp stops for 150 ns inside phase 2's reading window
            st_dat(os.path.join(d, "self_a_gap.txt"), changes, tend + 40e-9, duty_of, gap=(cmps2[2], cmps2[2] + 150e-9))
            garble(os.path.join(d, "self_a.txt"), os.path.join(d, "self_a"), drop="v(smp)")
            lines = open(os.path.join(d, "self_a_main.vcd")).read().splitlines(True)
            body = lines.index("$enddefinitions $end\n")
            k = next(i for i in range(len(lines) - 1, body, -1) if lines[i].startswith("#"))
            bad = {
                "unparsed": lines[:k + 1] + ["2" + lines[k + 1][1:]] + lines[k + 2:],
                "no_timescale": [l for l in lines if not l.startswith("$timescale")],
                "wide_var": [l.replace("wire 1", "wire 3") if l.endswith(" dph2 $end\n") else l for l in lines],
                "unknown_id": lines[:k + 1] + ["1~\n"] + lines[k + 1:],
                "backwards": lines[:k] + ["#1000\n"] + lines[k:],
                "no_enddefs": lines[:body],
                "empty": [],
            }
            for tag, ls in bad.items():
                with open(os.path.join(d, "self_a_vcd_%s.vcd" % tag), "w") as f:
                    f.writelines(ls)
        else:
            variant("p5_pass", lambda e: e["dp5"].__setitem__(1, (e["dp5"][1][0], 1)))
            variant("p6_pass", lambda e: e["dp6"].__setitem__(1, (e["dp6"][1][0], 1)))


# ---- deskew.cpp -----------------------------------------------------------------------------------------------

def gen_deskew(d, name, out_extra=(10, 1e-12), load_extra=(25, 2e-12), dip=None, drop_period=None, i_last=25e-6,
               i_rest=50e-6):
    """The deskew bench's schedule (T0 = 1 ns, HOLD = 3, N = 32): code k from T0 + (3k + frac(0.37 k)) T. in runs
    at 3.2 GHz from 0.1 ns. out rises 30 + 1.5 k ps after the input's rise and falls 0.5 ps later than that after
    its fall (out_extra = (code, more fall delay)); the load output v(xobuf.x2), also written as v(o2), follows
    10 ps after out's rise and 11 ps after its fall (load_extra adds to a code's fall). dip = (code, ps): that
    code's delay moves by ps. drop_period: an input period whose output pulse is lost. i(vdsk): -i_last from
    the middle of the last code's first period, -i_rest before."""
    t0, hold, n = 1e-9, 3, 32
    starts = [t0 + (hold * k + (0.37 * k) % 1.0) * T for k in range(n)]
    code = lambda x: max([0] + [k for k in range(n) if starts[k] <= x])
    def dly(k):
        x = 30e-12 + 1.5e-12 * k
        if dip and k == dip[0]:
            x += dip[1]
        return x
    tend = t0 + n * hold * T + 50e-12
    rises = []
    t = 0.1e-9
    while t + T / 2 < tend - 0.1e-9:
        rises.append(t)
        t += T
    out, o2 = Sig(0.0), Sig(0.0)
    for m, r in enumerate(rises):
        if drop_period is not None and m == drop_period:
            continue
        f = r + T / 2
        kr, kf = code(r), code(f)
        dr = dly(kr)
        df = dly(kf) + 0.5e-12 + (out_extra[1] if kf == out_extra[0] else 0.0)
        lx = load_extra[1] if kf == load_extra[0] else 0.0
        out.ramp(r + dr, VDD).ramp(f + df, 0.0)
        o2.ramp(r + dr + 10e-12, VDD).ramp(f + df + 11e-12 + lx, 0.0)
    iv = steps(-i_rest, [(t0 + ((n - 1) * hold + 0.5) * T, -i_last)])
    write(os.path.join(d, name + ".txt"), tend,
          [("v(in)", clock(rises, T / 2)), ("v(out)", out), ("v(xobuf.x2)", o2), ("v(o2)", o2), ("i(vdsk)", iv)])


def gen_deskews(d):
    gen_deskew(d, "dsk_a")
    gen_deskew(d, "dsk_b", out_extra=(25, 1e-12), load_extra=(10, 2e-12), i_last=40e-6)
    gen_deskew(d, "dsk_dip", dip=(12, -2e-12))
    # period 3 k + 1 of code 20 (not its measured period)
    gen_deskew(d, "dsk_lost_pulse", drop_period=int((1e-9 - 0.1e-9) / T) + 1 + 3 * 20 + 1)
    garble(os.path.join(d, "dsk_a.txt"), os.path.join(d, "dsk"))


# ---- codestep.cpp ---------------------------------------------------------------------------------------------

CS_LBITS = ["c2", "c1", "c0", "f3", "f2", "f1", "f0"]
CS_DBITS = ["d4", "d3", "d2", "d1", "d0"]
CS_DELAY = {"c2": 20e-12, "c1": 25e-12, "c0": 22e-12, "f3": 30e-12, "f2": 21e-12, "f1": 28e-12, "f0": 26e-12,
            "d4": 20e-12, "d3": 35e-12, "d2": 22e-12, "d1": 24e-12, "d0": 21e-12}
CS_RAMP = {"f1": 30e-12, "d3": 25e-12}


def gen_codestep(d, name, nev=8, early_bit=None, stuck_bit=None, delay=None, p_t=8.2825, hi_t=4):
    """The codestep bench's events (T, P = p_t T, TK0 = 1.5 ns + P): event j's new code is released hi_t T after
    TK0 + j P (both words from 0 to A at event -1; then line A -> B, deskew A -> B, line B -> A, deskew B -> A).
    Each changing bit crosses mid-swing CS_DELAY after the release with a 20 ps ramp (CS_RAMP where given).
    clk_smp runs at T from 0.2 ns; its rises move 6 ps earlier from the first rise after event 3's release and
    4 ps later from event 6's; the high phase after event 5's release is 3 ps short.
    early_bit: (event, bit) moving 100 ps before its release; stuck_bit: (event, bit) that never moves there;
    delay: bits whose delay differs from CS_DELAY."""
    dl = dict(CS_DELAY, **(delay or {}))
    P = p_t * T
    tk0 = 1.5e-9 + P
    tend = tk0 + nev * P + 0.5e-9
    la, lb, da, db = "0111111", "1000011", "01111", "10000"
    words = {b: "0" for b in CS_LBITS + CS_DBITS}
    changes = {b: [] for b in CS_LBITS + CS_DBITS}
    evs = [(-1, 0, "0" * 7, la), (-1, 1, "0" * 5, da)]
    for j in range(nev):
        k = j % 4
        evs.append((j, k, (la, da, lb, db)[k], (lb, db, la, da)[k]))
    for j, k, frm, to in evs:
        bits = CS_LBITS if k in (0, 2) else CS_DBITS
        rel = tk0 + j * P + hi_t * T
        for b, x, y in zip(bits, frm, to):
            if x == y or (j, b) == stuck_bit:
                continue
            t = rel + dl[b] - (100e-12 if (j, b) == early_bit else 0.0)
            changes[b].append((t, VDD if y == "1" else 0.0))
    sigs = []
    for b in CS_LBITS + CS_DBITS:
        sg = Sig(0.0)
        for t, v in changes[b]:
            sg.ramp(t, v, CS_RAMP.get(b, 20e-12))
        sigs.append(("v(%s)" % b, sg))
    rel = lambda j: tk0 + j * P + hi_t * T
    rises, falls, m, shift = [], [], 0, 0.0
    while True:
        r = 0.2e-9 + m * T
        if r > rel(3) and shift == 0.0:
            shift = -6e-12
        if r > rel(6) and shift == -6e-12:
            shift = -2e-12
        r += shift
        if r + T / 2 > tend - 20e-12:
            break
        h = T / 2 - (3e-12 if rel(5) < r < rel(5) + T else 0.0)
        rises.append(r)
        falls.append(h)
        m += 1
    clkdll = clock([tk0 + j * P for j in range(-1, nev)], hi_t * T)
    write(os.path.join(d, name + ".txt"), tend, [("v(clk_smp)", clock(rises, falls)), ("v(clkdll)", clkdll)] + sigs)


def gen_codesteps(d):
    gen_codestep(d, "cs_ok")
    gen_codestep(d, "cs_b", delay={"f3": 40e-12})
    gen_codestep(d, "cs_early", early_bit=(2, "c2"))
    gen_codestep(d, "cs_stuck", stuck_bit=(5, "d0"))
    gen_codestep(d, "cs_short", p_t=4.2825, hi_t=2)
    gen_codestep(d, "cs_short_stuck", stuck_bit=(5, "d0"), p_t=4.2825, hi_t=2)
    garble(os.path.join(d, "cs_ok.txt"), os.path.join(d, "cs"))


# ---- ripple.cpp -----------------------------------------------------------------------------------------------

RIP_PAT_R = [0.0, 0.3, -0.2, 0.5, 0.0, 0.1, -0.4, 0.2]   # ps, clk_smp's rising error by period of the divider cycle
RIP_PAT_F = [0.1, -0.3, 0.0, 0.4, -0.2, 0.2, 0.0, -0.1]  # and its falling one


def rip_dev(spec, k):
    """A deviation in ps at period k of a window: spec is (amplitude, phase in degrees) of a sine over 32 periods
    (the ripple's), or a dict {k: ps}."""
    if isinstance(spec, dict):
        return spec.get(k, 0.0)
    return spec[0] * math.sin(2 * math.pi * k / 32 + math.radians(spec[1]))


def rip_run(d, name, plan, w=32, first=12, gap=6, drop=None, glitch=None):
    """A jitter deck of the ripple bench: writes NAME.txt (clk_smp and the ring's selects) and NAME.windows.
    plan: (sel, rise, fall) a window, each a deviation (rip_dev) over the window. clk_smp rises at n T + 100 ps +
    5 ps * sel + RIP_PAT_R[n mod 8] (+ deviation) and falls T/2 + RIP_PAT_F[n mod 8] (+ deviation) after its
    nominal rise. drop: (window, period within it) where clk_smp gives no pulse; glitch: (window, select) raised
    for one period in the middle of that window (a select with no switch after it)."""
    wins, p = [], first
    for sel, rt, ft in plan:
        wins.append((p, p + w - 1, sel, rt, ft))
        p += w + gap
    nend = p + 4
    clk = Sig(0.0)
    for n in range(nend):
        cur = next((x for x in wins if n <= x[1]), wins[-1])
        a, b, sel, rt, ft = cur
        k = n - a
        r = n * T + 100e-12 + 5e-12 * sel + RIP_PAT_R[n % 8] * 1e-12
        f = n * T + 100e-12 + 5e-12 * sel + T / 2 + RIP_PAT_F[n % 8] * 1e-12
        if a <= n <= b:
            r += rip_dev(rt, k) * 1e-12
            f += rip_dev(ft, k) * 1e-12
        if drop and wins.index(cur) == drop[0] and k == drop[1]:
            continue
        clk.ramp(r, VDD)
        clk.ramp(f, 0.0)
    sels = []
    for j in range(8):
        s = Sig(VDD if wins[0][2] == j else 0.0)
        for i in range(1, len(wins)):
            t = (wins[i][0] - gap / 2) * T
            if wins[i - 1][2] == j and wins[i][2] != j:
                s.ramp(t, 0.0)
            elif wins[i - 1][2] != j and wins[i][2] == j:
                s.ramp(t, VDD)
        if glitch and glitch[1] == j:
            m = (wins[glitch[0]][0] + wins[glitch[0]][1]) // 2
            level = s.at(m * T)
            s.ramp(m * T, VDD - level).ramp((m + 1) * T, level)
        sels.append(("v(xdll.s%d)" % j, s))
    write(os.path.join(d, name + ".txt"), nend * T, [("v(clk_smp)", clk)] + sels)
    with open(os.path.join(d, name + ".windows"), "w") as fh:
        fh.writelines("%d %d %d\n" % (a, b, sel) for a, b, sel, _, _ in wins)


def gen_ripple_jitter(d):
    # g1: ph2 sines of 1.0 / 1.5 ps (2.0 / 3.0 p-p, rising / falling), ph5 2.0 / 0.5 ps (4.0 / 1.0 p-p)
    rip_run(d, "rj_g1", [(2, (1.0, 0), (1.5, 90)), (5, (2.0, 45), (0.5, 0))])
    # g2: ph1 0.25 / 3.0 ps (0.5 / 6.0 p-p), ph6 0.75 / 0.375 (1.5 / 0.75)
    rip_run(d, "rj_g2", [(1, (0.25, 0), (3.0, 180)), (6, (0.75, 270), (0.375, 0))])
    # g3: the worst first: ph0 2.25 ps rising (4.5 p-p), ph7 1.0 falling (2.0 p-p)
    rip_run(d, "rj_g3", [(0, (2.25, 0), {}), (7, {}, (1.0, 0))])
    # one period 2 ps late: its slot's mean moves 0.5 ps, so the error there is 1.5 ps and -0.5 ps at the slot's
    # three others (2.0 p-p); windows of two ripple periods (the slot's mean over 8 edges: 1.75 / -0.25, 2.0 p-p)
    rip_run(d, "rj_one", [(4, {9: 2.0}, {})])
    rip_run(d, "rj_one64", [(4, {9: 2.0}, {})], w=64)
    # faults: a select up inside a window, a missing clk_smp pulse, a window of 40 periods
    rip_run(d, "rj_glitch", [(2, {}, {}), (5, {}, {})], glitch=(1, 3))
    rip_run(d, "rj_drop", [(2, {}, {}), (5, {}, {})], drop=(1, 10))
    rip_run(d, "rj_w40", [(2, {}, {})], w=40)
    rows = open(os.path.join(d, "rj_g1.windows")).read().splitlines()
    for tag, text in (("garbled", rows[0] + "\n50 8x 5\n"), ("extra", rows[0] + " 9\n" + rows[1] + "\n"),
                      ("backwards", "%s\n81 50 5\n" % rows[0]), ("sel8", rows[0] + "\n50 81 8\n"),
                      ("empty", "")):
        open(os.path.join(d, "rj_win_%s.windows" % tag), "w").write(text)
    garble(os.path.join(d, "rj_g1.txt"), os.path.join(d, "rj"), drop="v(xdll.s5)")


# the DC deck's chain at ph7: (net, rising delay ps, ps/mV rising, falling delay ps, ps/mV falling below vdd,
# ps/mV falling above vdd), each after the net before it (ck after the reference's edge)
RIP_DC_CHAIN = [("v(xdll.ck)", 20, 0.02, 22, 0.02, 0.03), ("v(xdll.ph0)", 25, 0.03, 26, 0.03, 0.03),
                ("v(xdll.ph7)", 240, 0.25, 245, 0.30, 0.40), ("v(xdll.pa)", 40, 0.05, 41, 0.05, 0.06),
                ("v(xdll.pg)", 20, 0.02, 21, 0.02, 0.02), ("v(xdll.pd)", 60, 0.08, 62, 0.08, 0.10),
                ("v(clk_smp)", 18, 0.01, 19, 0.02, 0.02)]
RIP_DC_PH8 = (39, 0.04, 40, 0.05, 0.05)   # ph8 after ph7
RIP_DC_PLATEAUS = "nom 20 27 0\nlo 40 47 -5\nhi 60 67 5\n"


def gen_ripple_dc(d, name, sel=7, drop_net=None):
    """The ripple-free run's DC part: supply offset 0 mV before period 30, -5 mV to 50, +5 mV after; every net's
    edges swing from 0 to vdd + offset, so each crossing of (vdd + offset) / 2 is an edge's centre."""
    def mv(n):
        return 0 if n < 30 else (-5 if n < 50 else 5)

    def dly(spec, rising, m):
        if rising:
            return (spec[0] + spec[1] * m) * 1e-12
        return (spec[2] + (spec[3] if m < 0 else spec[4]) * m) * 1e-12

    sigs = {net: Sig(0.0) for net, *_ in RIP_DC_CHAIN}
    sigs["v(xdll.ph8)"] = Sig(0.0)
    for n in range(72):
        m = mv(n)
        v = VDD + m * 1e-3
        tr, tf = n * T + 10e-12, n * T + T / 2 + 10e-12
        for net, *spec in RIP_DC_CHAIN:
            tr += dly(spec, True, m)
            tf += dly(spec, False, m)
            sigs[net].ramp(tr, v)
            sigs[net].ramp(tf, 0.0)
            if net == "v(xdll.ph7)":
                sigs["v(xdll.ph8)"].ramp(tr + dly(RIP_DC_PH8, True, m), v)
                sigs["v(xdll.ph8)"].ramp(tf + dly(RIP_DC_PH8, False, m), 0.0)
    cols = [(n, sigs[n]) for n in ["v(xdll.ck)", "v(xdll.ph0)", "v(xdll.ph7)", "v(xdll.ph8)", "v(xdll.pa)",
                                   "v(xdll.pg)", "v(xdll.pd)", "v(clk_smp)"] if n != drop_net]
    cols += [("v(xdll.s%d)" % j, Sig(VDD if j == sel else 0.0)) for j in range(8)]
    write(os.path.join(d, name + ".txt"), 73 * T, cols)


def gen_ripple_dcs(d):
    gen_ripple_dc(d, "rdc_ok")
    gen_ripple_dc(d, "rdc_sel6", sel=6)
    gen_ripple_dc(d, "rdc_no_ph8", drop_net="v(xdll.ph8)")
    open(os.path.join(d, "rdc.plateaus"), "w").write(RIP_DC_PLATEAUS)
    # the same plateaus in another order, and with blank lines
    open(os.path.join(d, "rdc_reordered.plateaus"), "w").write("hi 60 67 5\n\nlo 40 47 -5\nnom 20 27 0\n")
    open(os.path.join(d, "rdc_no_hi.plateaus"), "w").write("nom 20 27 0\nlo 40 47 -5\n")
    open(os.path.join(d, "rdc_sign.plateaus"), "w").write("nom 20 27 0\nlo 40 47 5\nhi 60 67 -5\n")
    open(os.path.join(d, "rdc_garbled.plateaus"), "w").write("nom 20 27 0\nlo 40 4x -5\nhi 60 67 5\n")
    garble(os.path.join(d, "rdc_ok.txt"), os.path.join(d, "rdc"), drop="v(xdll.pg)")


RIP_CH_LOSS = 7 * T + T / 2 + 10e-12   # the reference's last falling crossing


def gen_ripple_chatter(d, name, ck_extra=(), ph0_extra=(), ck_last_fall=20e-12, ph0_rise_at=None, ck_run=True,
                       bump=None, ph0_level=VDD):
    """ck and ph0 run 8 reference periods (ck 20 ps, ph0 50 ps after the reference's crossings), fall after the
    loss (ck ck_last_fall after it, ph0 30 ps after ck), then stay low but for the pulses given (start times
    after the loss, 100 ps wide); ph0_rise_at: ph0 goes to ph0_level there and stays; bump: (time after the loss, peak)
    of a ck bump that returns to 0 in 100 ps."""
    ck, ph0 = Sig(0.0), Sig(0.0)
    if ck_run:
        for n in range(8):
            ck.ramp(n * T + 30e-12, VDD)
            if n < 7:
                ck.ramp(n * T + T / 2 + 30e-12, 0.0)
        ck.ramp(RIP_CH_LOSS + ck_last_fall, 0.0)
    for n in range(8):
        ph0.ramp(n * T + 60e-12, VDD)
        if n < 7:
            ph0.ramp(n * T + T / 2 + 60e-12, 0.0)
    ph0.ramp(RIP_CH_LOSS + ck_last_fall + 30e-12, 0.0)
    for t in ck_extra:
        ck.ramp(RIP_CH_LOSS + t, VDD).ramp(RIP_CH_LOSS + t + 100e-12, 0.0)
    if bump:
        ck.ramp(RIP_CH_LOSS + bump[0], bump[1], 50e-12).ramp(RIP_CH_LOSS + bump[0] + 100e-12, 0.0, 50e-12)
    for t in ph0_extra:
        ph0.ramp(RIP_CH_LOSS + t, VDD).ramp(RIP_CH_LOSS + t + 100e-12, 0.0)
    if ph0_rise_at:
        ph0.ramp(RIP_CH_LOSS + ph0_rise_at, ph0_level)
    write(os.path.join(d, name + ".txt"), RIP_CH_LOSS + 21e-9, [("v(ck)", ck), ("v(ph0)", ph0)])


def gen_ripple_chatters(d):
    gen_ripple_chatter(d, "rch_quiet")
    gen_ripple_chatter(d, "rch_ph0", ck_extra=(4e-9,), ph0_extra=(5e-9, 10e-9, 15e-9))
    gen_ripple_chatter(d, "rch_ck", ck_extra=(5e-9, 10e-9, 15e-9), ph0_extra=(4e-9,))
    gen_ripple_chatter(d, "rch_bump_low", bump=(8e-9, 0.3))
    gen_ripple_chatter(d, "rch_bump_high", bump=(8e-9, 0.4))
    gen_ripple_chatter(d, "rch_late_fall", ck_last_fall=200e-12)
    gen_ripple_chatter(d, "rch_ends_high", ph0_rise_at=10e-9)
    gen_ripple_chatter(d, "rch_ends_mid", ph0_rise_at=10e-9, ph0_level=0.3)   # under vdd/2: no crossing
    gen_ripple_chatter(d, "rch_never_ran", ck_run=False)
    garble(os.path.join(d, "rch_quiet.txt"), os.path.join(d, "rch"), drop="v(ck)")


def gen_ripples(d):
    gen_ripple_jitter(d)
    gen_ripple_dcs(d)
    gen_ripple_chatters(d)


# ---- duty.cpp -------------------------------------------------------------------------------------------------

DUTY_COLS = ["ck"] + ["ph%d" % j for j in range(8)] + ["pa", "pg", "pd", "o2", "clk_smp"]
DUTY_TS, DUTY_C = 8, 7   # periods before the first case, periods a case (the duty bench's schedule, case 8 aside)
# Case by case, duties (%) of the columns that change: the four cases in time order (states 3, 0, 7, 5; deskew
# 0, 0, 31, 31). ph0 holds 49.6% and tap j 49.6 - 0.2 j % throughout, every other column 50% outside the cases.
DUTY_CASES = [
    (3, 0, {"ck": 50.4, "pg": 50.5, "pd": 51.0, "o2": 50.0, "clk_smp": 49.5}),
    (0, 0, {"ck": 49.0, "pg": 48.8, "pd": 48.0, "o2": 49.3, "clk_smp": 49.8}),
    (7, 31, {"ck": 50.8, "pg": 49.0, "pd": 49.5, "o2": 50.9, "clk_smp": 51.2}),
    (5, 31, {"ck": 49.9, "pg": 50.0, "pd": 50.7, "o2": 50.0, "clk_smp": 48.7}),
]


def gen_duty(d, name, cases=DUTY_CASES, mirror=False, highs=None, stop=None, stuck=None, shift=None, sched=True):
    """The duty bench's waveforms and schedule. Column i rises at m T + (20 + 15 i) ps in period m; its high time
    is its duty in the case that holds the rise (mirror: 100% less that duty, so that every change of duty across
    a block turns its sign). highs: {(column, m): high time} for runts; stop: (column, t), no rise after t; stuck:
    a column held at 0; shift: (column, m, dt), that rise moved by dt."""
    starts = [(DUTY_TS + k * DUTY_C) * T for k in range(len(cases))]
    tend = starts[-1] + (DUTY_C + 2) * T
    sigs = []
    for i, col in enumerate(DUTY_COLS):
        off = (20 + 15 * i) * 1e-12
        rises, hs = [], []
        for m in range(int(tend / T) - 1):
            r = m * T + off
            k = max([j for j, st in enumerate(starts) if st <= r and r < st + DUTY_C * T] or [-1])
            if col.startswith("ph") and col != "ph0":
                duty = 49.6 - 0.2 * int(col[2:])
            elif col == "ph0":
                duty = 49.6
            else:
                duty = cases[k][2].get(col, 50.0) if k >= 0 else 50.0
            if mirror:
                duty = 100 - duty
            h = (highs or {}).get((col, m), duty / 100 * T)
            if shift and shift[0] == col and shift[1] == m:
                r += shift[2]
            if stop and stop[0] == col and r > stop[1]:
                break
            rises.append(r)
            hs.append(h)
        sigs.append((col, Sig(0.0) if col == stuck else clock(rises, hs)))
    write(os.path.join(d, name + ".txt"), tend, sigs)
    if sched:
        with open(os.path.join(d, name + "_cases.txt"), "w") as f:
            for (state, dsk, _), st in zip(cases, starts):
                f.write("%.6e %.6e %d %d\n" % (st, st + DUTY_C * T, state, dsk))


def gen_duties(d):
    # a: runts of 20 ps at ck before the first case and at clk_smp after the last (outside the run's pulses), and
    # one of 60 ps at pa in case 1's settling; b: the cases in the other order with every duty mirrored about 50%,
    # and a 45 ps low pulse at pg in its case 1's settling
    m1 = DUTY_TS + DUTY_C + 1
    gen_duty(d, "duty_a", highs={("ck", 3): 20e-12, ("clk_smp", DUTY_TS + 4 * DUTY_C): 20e-12, ("pa", m1): 60e-12})
    gen_duty(d, "duty_b", cases=DUTY_CASES[::-1], mirror=True, highs={("pg", m1): T - 45e-12})
    garble(os.path.join(d, "duty_a.txt"), os.path.join(d, "duty"))
    garble(os.path.join(d, "duty_a.txt"), os.path.join(d, "duty_tap"), drop="ph5")
    # clk_smp stops in case 2's measured periods; pd never switches; a rise of ph0 10 ps late in case 1's
    # measured periods (a period 3.2% long)
    gen_duty(d, "duty_stopped", stop=("clk_smp", (DUTY_TS + 2 * DUTY_C + 4) * T), sched=False)
    gen_duty(d, "duty_stuck", stuck="pd", sched=False)
    gen_duty(d, "duty_unsettled", shift=("ph0", DUTY_TS + DUTY_C + 4, 10e-12), sched=False)
    lines = open(os.path.join(d, "duty_a_cases.txt")).read().splitlines()
    variants = {
        "garbled": lines[:2] + [" ".join(lines[2].split()[:2] + ["abc", "31"])] + lines[3:],
        "state8": lines[:3] + [" ".join(lines[3].split()[:2] + ["8", "31"])],
        "short_line": lines[:1] + [" ".join(lines[1].split()[:3])] + lines[2:],
        "empty": [],
    }
    for k, v in variants.items():
        with open(os.path.join(d, "duty_cases_%s.txt" % k), "w") as f:
            f.writelines(l + "\n" for l in v)


# ---- mismatch.cpp, mode stats ---------------------------------------------------------------------------------

MM_HEADER = ("# seed rx_offset_mv rx_idle_max_v rx_idle_crossings spacing_err_ps spacing_k line_delay_ps "
             "spacing_spread_ps aperture_flip_ps")
# Three seeds, each extreme at the first or the last seed: the worst spacing error at seed 3, the worst spread at
# 1, the line delays 311.0 / 312.0 / 313.5 ps, the flips -2.0 / -0.5 / 1.0 ps (mean -0.5, sigma 1.5), the offsets
# 40 / 50 / 30 mV (mean 40, sigma 10); seed 2's idle output reaches 0.08 V and seed 3's crosses vdd/2 once.
MM_SEEDS = [
    "1 40.0000 0.001000 0 2.5000 3 311.0000 2.0000 -2.0000",
    "2 50.0000 0.080000 0 1.0000 5 312.0000 1.5000 -0.5000",
    "3 30.0000 0.010000 1 3.5000 0 313.5000 1.0000 1.0000",
]


def gen_mm_stats(d):
    def put(name, rows):
        with open(os.path.join(d, name + ".txt"), "w") as f:
            f.writelines(r + "\n" for r in rows)
    a = MM_SEEDS
    put("mm_stats_a", [MM_HEADER] + a)
    put("mm_stats_b", [MM_HEADER] + a[::-1])
    put("mm_stats_missing", [MM_HEADER, a[0], a[2]])
    put("mm_stats_twice", [MM_HEADER, a[0], a[1], a[1]])
    put("mm_stats_seed4", [MM_HEADER, a[0], a[1], "4" + a[2][1:]])
    put("mm_stats_nonnum", [MM_HEADER, a[0], a[1].replace("1.5000", "abc"), a[2]])
    put("mm_stats_trailing", [MM_HEADER, a[0], a[1].replace("1.5000", "1.5000x"), a[2]])
    put("mm_stats_nan", [MM_HEADER, a[0], a[1].replace("-0.5000", "nan"), a[2]])
    put("mm_stats_short", [MM_HEADER, a[0], a[1].rsplit(" ", 1)[0], a[2]])
    put("mm_stats_long", [MM_HEADER, a[0], a[1] + " 0.1", a[2]])
    put("mm_stats_fraction_seed", [MM_HEADER, a[0], "2.5" + a[1][1:], a[2]])
    put("mm_stats_header", [MM_HEADER])
    put("mm_stats_empty", [])


# ---- events.cpp -----------------------------------------------------------------------------------------------

EV_LSB = 3.5e-12
EV_CODE = "0111000"        # lc2 lc1 lc0 lf3 lf2 lf1 lf0: the preset (3, 8)


def gen_events(d, name, b1_pulse=130e-12, b1_early=7.5e-12, b2_pulse=145e-12, b2_early=2.5e-12, dphi=1e-12,
               t_ret=150e-9, long2=T / 8, lock_fall=100e-9, code_b2=EV_CODE, first_high=T / 2, stop_b1=True,
               e1=110e-9, b1_code_moves=False):
    """B1 and B2 of the events deck (NAME_b1.txt, NAME_b2.txt). B1: refp rises at 0.1 ns + k T until the stop
    (gs at 60.05 ns); clk_dll every 2.5 ns from 1 ns until then; lock 10 ns to lock_fall, out_en 15 ns to
    lock_fall + 0.5 ns, gate_clr up at lock_fall + 1 ns, e2 high from 15 ns to lock_fall + 1.1 ns, end e1. clk_smp from 20 ns, 100 ps after
    refp, high T/2; the shift: two long periods, T + T/8 at rise 20 and T + long2 at rise 40 (s0 -> s1 -> s2 with
    them); before the shift one high phase b1_pulse (rise 5) and one rise b1_early early (rise 10); after it one
    high phase 154 ps (rise 60). B2: refp from 1 ns to its stop (gs at 40.05 ns), back at t_ret (gr 110 ps before),
    clk_dll again from t_ret + 1 ns; gate_clr high until t_ret + 26 ns, lock up at t_ret + 20, out_en at
    t_ret + 25; clk_smp from t_ret + 25.2 ns at the phase after the shift + dphi, rise 1 b2_early early, rise 3 high
    b2_pulse, the first high first_high; end t_ret + 70 ns."""
    ts1 = 60.05e-9 if stop_b1 else None
    tstop = ts1 if stop_b1 else e1
    refp1 = clock([0.1e-9 + k * T for k in range(int((tstop - 0.1e-9 - T / 2 - 20e-12) / T) + 1)], T / 2)
    rises, ph = [], 100e-12
    k = int((20e-9 - 0.1e-9) / T) + 1
    i = 0
    while True:
        if i == 20:
            ph += T / 8
        if i == 40:
            ph += long2
        r = 0.1e-9 + k * T + ph
        if r + T / 2 > tstop - 0.5e-9:
            break
        rises.append(r)
        k += 1
        i += 1
    hs = [T / 2] * len(rises)
    hs[5], hs[60] = b1_pulse, 154e-12
    rs = list(rises)
    rs[10] -= b1_early
    smp1 = clock(rs, hs)
    dll1 = clock([1e-9 + j * 2.5e-9 for j in range(int((tstop - 1e-9 - 1.25e-9 - 0.1e-9) / 2.5e-9) + 1)], 1.25e-9)
    sel = [steps(VDD if j == 0 else 0.0, []) for j in range(8)]
    sel[0] = steps(VDD, [(rises[20] + 50e-12, 0.0)])
    sel[1] = steps(0.0, [(rises[20] + 40e-12, VDD), (rises[40] + 50e-12, 0.0)])
    sel[2] = steps(0.0, [(rises[40] + 40e-12, VDD)])
    code = lambda w: [(n, steps(VDD if b == "1" else 0.0, [])) for n, b in
                      zip(["lc2", "lc1", "lc0", "lf3", "lf2", "lf1", "lf0"], w)]
    flat = lambda v=0.0: steps(v, [])
    b1 = [("refp", refp1), ("clk_smp", smp1), ("lock", steps(0.0, [(10e-9, VDD), (lock_fall, 0.0)])),
          ("out_en", steps(0.0, [(15e-9, VDD), (lock_fall + 0.5e-9, 0.0)])),
          ("gate_clr", steps(0.0, [(lock_fall + 1e-9, VDD)])),
          ("gs", steps(0.0, [(ts1, 1.0)] if stop_b1 else [])), ("gr", flat()), ("clk_dll", dll1), ("pa", flat()),
          ("q", flat()), ("step_req", flat())] + [("s%d" % j, sel[j]) for j in range(8)] + \
        [(n, steps(0.0, [(80e-9, VDD)]) if b1_code_moves and n == "lf0" else sg) for n, sg in sorted(code(EV_CODE))] + \
        [("e2", steps(0.0, [(15e-9, VDD), (lock_fall + 1.1e-9, 0.0)]))]
    write(os.path.join(d, name + "_b1.txt"), e1, b1)

    ts2, e2 = 40.05e-9, t_ret + 70e-9
    refp2 = clock([1e-9 + k * T for k in range(int((ts2 - 1e-9 - T / 2 - 20e-12) / T) + 1)] +
                  [t_ret + k * T for k in range(int((e2 - t_ret - T) / T))], T / 2)
    dll2 = clock([1e-9 + j * 2.5e-9 for j in range(int((ts2 - 1e-9 - 1.35e-9) / 2.5e-9) + 1)] +
                 [t_ret + 1e-9 + j * 2.5e-9 for j in range(int((e2 - t_ret - 4e-9) / 2.5e-9))], 1.25e-9)
    ph2 = 100e-12 + T / 8 + long2 + dphi
    r2 = [t_ret + k * T + ph2 for k in range(int(25.2e-9 / T) + 1, int((e2 - t_ret - T) / T))]
    hs2 = [T / 2] * len(r2)
    hs2[0], hs2[3] = first_high, b2_pulse
    r2[1] -= b2_early
    b2 = [("refp", refp2), ("clk_smp", clock(r2, hs2)), ("lock", steps(0.0, [(t_ret + 20e-9, VDD)])),
          ("out_en", steps(0.0, [(t_ret + 25e-9, VDD)])), ("gate_clr", steps(VDD, [(t_ret + 26e-9, 0.0)])),
          ("gs", steps(0.0, [(ts2, 1.0)])), ("gr", steps(0.0, [(t_ret - 110e-12, 1.0)])), ("clk_dll", dll2),
          ("pa", flat()), ("q", flat()), ("step_req", flat())] + \
        [("s%d" % j, flat(VDD if j == 2 else 0.0)) for j in range(8)] + [(n, sg) for n, sg in sorted(code(code_b2))] + \
        [("e2", flat())]
    write(os.path.join(d, name + "_b2.txt"), e2, b2)


def gen_eventss(d):
    gen_events(d, "ev_ok")
    gen_events(d, "ev_b2_worst", b1_pulse=150e-12, b1_early=1.5e-12, b2_pulse=140e-12, b2_early=3e-12)
    gen_events(d, "ev_phase_off", dphi=4e-12)
    gen_events(d, "ev_phase_back", dphi=-4e-12)
    gen_events(d, "ev_step_of_two", long2=T / 4)
    gen_events(d, "ev_runt_first", first_high=100e-12)
    gen_events(d, "ev_short_stop", t_ret=139.95e-9)
    gen_events(d, "ev_late_loss", lock_fall=141e-9, e1=150e-9)
    gen_events(d, "ev_code_moved", code_b2="0111001")
    gen_events(d, "ev_no_stop", stop_b1=False)
    gen_events(d, "ev_b1_code_moves", b1_code_moves=True)
    garble(os.path.join(d, "ev_ok_b1.txt"), os.path.join(d, "ev_b1"), drop="gs")
    garble(os.path.join(d, "ev_ok_b2.txt"), os.path.join(d, "ev_b2"), drop="gr")


# The events bench's line fit at ss on the 21 nm cell (run ev_ss of 2026-12-25): every band at fine 0 and 8, then
# band 1 at every fine code; the stop-code prediction (meas/settle) reads them.
SETTLE_COARSE = [273.006, 295.146, 307.598, 329.785, 342.351, 364.611, 377.101, 399.261, 411.728, 433.892, 446.357,
                 468.509, 480.813, 502.86, 515.172, 537.327]
SETTLE_FIT = [307.636, 310.37, 313.147, 315.916, 318.686, 321.461, 324.238, 327.023, 329.813, 332.602, 335.393,
              338.187, 340.981, 343.77, 346.559, 349.347]


def gen_settle(d):
    with open(os.path.join(d, "settle_coarse.txt"), "w") as fh:
        for i, v in enumerate(SETTLE_COARSE):
            fh.write("%d %d %.3f\n" % (i // 2, 8 * (i % 2), v))
    with open(os.path.join(d, "settle_fit.txt"), "w") as fh:
        for f, v in enumerate(SETTLE_FIT):
            fh.write("1 %d %.3f\n" % (f, v))
    with open(os.path.join(d, "settle_fit_bad.txt"), "w") as fh:
        fh.write("1 0 abc\n")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen.py OUTDIR")
    d = sys.argv[1]
    os.makedirs(d, exist_ok=True)
    gen_wave(d)
    gen_loops(d)
    gen_samplers(d)
    gen_rxs(d)
    gen_div8s(d)
    gen_lines(d)
    gen_selects(d)
    gen_ogates(d)
    gen_stophighs(d)
    gen_cuts(d)
    gen_obufs(d)
    gen_stblocks(d)
    gen_selftest(d)
    gen_deskews(d)
    gen_codesteps(d)
    gen_ripples(d)
    gen_duties(d)
    gen_mm_stats(d)
    gen_eventss(d)
    gen_settle(d)


if __name__ == "__main__":
    main()
