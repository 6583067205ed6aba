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
    with open(os.path.join(d, "wave_one_name.txt"), "w") as f:
        f.write("time\n0 \n1e-9\n")
    with open(os.path.join(d, "wave_one_point.txt"), "w") as f:
        f.write("time v(a)\n0 0.1\n")


# ---- loop.cpp -----------------------------------------------------------------------------------------------

LOOP_WINDOW = 24   # clk_dll cycles in the locked window, starting 8 clk_dll cycles after lock rises
TCLK = 8 * T


def gen_loop(d, name, err_in=1.5e-12, err_out=None, i_in=300e-6, i_out=None, t_lock=3.05e-9, lock_fall=None,
             out_en=True, step_cycles=(3, 15), extra_steps=(), run_cycles=None, ph0_gap=None,
             lock=True, ph8_gap=None, smp_gap=None):
    """The loop deck's waveforms. Times relative to the window: w0 = t_lock + 8 TCLK, w1 = w0 + 24 TCLK.
    err_in: ph8 - (next ph0) inside [w0, w1], err_out outside; i_in, i_out: supply current likewise (ivdd is
    negative: current drawn). step_cycles: clk_dll cycles after w0 at which clk_smp takes a period of T + T/8;
    extra_steps: (absolute time, change of period) of further steps. run_cycles: the run's end in clk_dll cycles after w0."""
    err_out = err_in if err_out is None else err_out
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
        r8.append(t + (err_in if w0 - T / 2 <= t <= w1 + T / 2 else err_out))
    smp, t = [], 0.15e-9
    step_times = [(w0 + c * TCLK + 0.3 * T, T / 8) for c in step_cycles] + list(extra_steps)
    while t < tend:
        smp.append(t)
        t += T + sum(dt for s, dt in step_times if smp[-1] < s <= smp[-1] + T)
    if ph8_gap:
        r8 = [r for r in r8 if not (ph8_gap[0] <= r <= ph8_gap[1])]
    if smp_gap:
        smp = [r for r in smp if not (smp_gap[0] <= r <= smp_gap[1])]
    lock_sig = steps(0.0, ([(t_lock, VDD)] if lock else []) + ([(lock_fall, 0.0)] if lock_fall else []))
    en_sig = steps(0.0, [(t_lock + 1.7 * TCLK, VDD)] if out_en else [])
    # the current changes 0.2 ns outside the window, so the window's mean is i_in alone
    iv = steps(-i_out, [(w0 - 0.2e-9, -i_in), (w1 + 0.2e-9, -i_out)], tr=20e-12)
    sigs = [("ph0", clock(r0, T / 2)), ("ph8", clock(r8, T / 2)), ("clk_smp", clock(smp, T / 2)),
            ("lock", lock_sig), ("out_en", en_sig), ("ivdd", iv)]
    write(os.path.join(d, name + ".txt"), tend, sigs)
    return w0, w1


def gen_loops(d):
    gen_loop(d, "loop_pos")
    gen_loop(d, "loop_neg", err_in=-2.5e-12, i_in=450e-6)
    # the window's bounds: other errors and currents before w0 and after w1, and the run going on past 48 cycles
    gen_loop(d, "loop_window", err_in=1.0e-12, err_out=6.0e-12, i_in=300e-6, i_out=600e-6, run_cycles=50,
             extra_steps=((3.05e-9 + 3 * TCLK, T / 8), (3.05e-9 + 8 * TCLK + 30 * TCLK + 0.3 * T, T / 8)))
    gen_loop(d, "loop_late_fall", lock_fall=3.05e-9 + 8 * TCLK + 25 * TCLK)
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
    garble(os.path.join(d, "loop_pos.txt"), os.path.join(d, "loop"))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen.py OUTDIR")
    d = sys.argv[1]
    os.makedirs(d, exist_ok=True)
    gen_wave(d)
    gen_loops(d)


if __name__ == "__main__":
    main()
