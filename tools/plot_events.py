#!/usr/bin/env python3
"""Events plot of an events run (deck B, split at the return into B1 and B2): clk_smp, lock, out_en and gate_clr
around the two-step shift (B1), around the reference's loss (B1) and around its return and the re-enable (B2).
Reads the run folder's deckB1.txt and deckB2.txt (written by benches/events/run.sh); writes one small PNG.

    python3 tools/plot_events.py RUN_FOLDER OUT.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

T = 312.5e-12
T_ON = 5e-9     # clk_smp is read from here on: before it, the supply's ramp passes a power-up glitch (as the measure)


def read(path):
    with open(path) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh)
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(names):
        sys.exit(f"plot_events: {path} holds no waveform")
    return {n: data[:, i] for i, n in enumerate(names)}


def rises(t, y, level):
    i = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    return t[i] + (t[i + 1] - t[i]) * (level - y[i]) / (y[i + 1] - y[i])


def panel(ax, w, t0, t1, vdd, title):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    t = w["time"][m] * 1e9
    names = ["clk_smp", "lock", "out_en", "gate_clr", "refp"]
    for k, name in enumerate(names):
        ax.plot(t, w[name][m] / vdd - 1.2 * k, lw=0.6, color=f"C{k}")
    ax.set_title(title, fontsize=8)
    ax.set_yticks([0.5 - 1.2 * k for k in range(len(names))], names, fontsize=7)
    ax.set_xlabel("time (ns)", fontsize=7)
    ax.tick_params(labelsize=7)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_events.py RUN_FOLDER OUT.png")
    run, out = sys.argv[1], sys.argv[2]
    b1, b2 = read(f"{run}/deckB1.txt"), read(f"{run}/deckB2.txt")
    vdd = max(b1["lock"].max(), 0.5)
    half = vdd / 2
    # The shift: the two long clk_smp periods of B1.
    r = rises(b1["time"], b1["clk_smp"], half)
    r = r[r > T_ON]
    per = np.diff(r)
    long_i = np.nonzero(per > T + T / 16)[0]
    if len(long_i) == 0:
        sys.exit("plot_events: no long period in B1")
    s0, s1 = r[long_i[0]] - 1.5e-9, r[long_i[-1] + 1] + 1.5e-9
    # The loss: from 2 ns before the stop to B1's end.
    gs = b1["time"][np.nonzero(b1["gs"] > 0.5)[0]]
    if len(gs) == 0:
        sys.exit("plot_events: no stop in B1")
    l0, l1 = gs[0] - 2e-9, b1["time"][-1]
    # The return: from 2 ns before it to B2's end.
    gr = b2["time"][np.nonzero(b2["gr"] > 0.5)[0]]
    if len(gr) == 0:
        sys.exit("plot_events: no return in B2")
    g0, g1 = gr[0] - 2e-9, b2["time"][-1]
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4), gridspec_kw={"width_ratios": [1, 1.2, 1.6]})
    panel(ax[0], b1, s0, s1, vdd, "B1: the two-step shift")
    panel(ax[1], b1, l0, l1, vdd, "B1: the reference stops, loss, clear")
    panel(ax[2], b2, g0, g1, vdd, "B2: return, relock, re-enable")
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
