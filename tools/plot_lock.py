#!/usr/bin/env python3
"""Lock-transient plot of a loop run (deck A): the line code X = C*coarse + fine and the lock flag against time,
and the line end's error against the reference edge by edge. Reads the run folder's loopA_codes.txt and
loopA.txt (written by benches/loop/run.sh); writes one small PNG.

    python3 tools/plot_lock.py RUN_FOLDER OUT.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

C = 12          # coarse unit in fine LSBs (the CUNIT register's reset value, which deck A keeps)
T = 312.5e-12


def read(path):
    with open(path) as fh:
        fh.readline()
        data = np.loadtxt(fh)
    if data.ndim != 2 or len(data) < 10:
        sys.exit(f"plot_lock: {path} holds no waveform")
    return data


def crossings(t, y, level):
    s = y >= level
    i = np.nonzero(~s[:-1] & s[1:])[0]
    return t[i] + (t[i + 1] - t[i]) * (level - y[i]) / (y[i + 1] - y[i])


def main():
    run, out = sys.argv[1], sys.argv[2]
    codes = read(f"{run}/loopA_codes.txt")
    waves = read(f"{run}/loopA.txt")
    t = codes[:, 0]
    vdd = max(codes[:, 1:8].max(), 0.6)
    bits = codes[:, 1:8] > vdd / 2
    coarse = bits[:, 0] * 1 + bits[:, 1] * 2 + bits[:, 2] * 4
    fine = bits[:, 3] * 1 + bits[:, 4] * 2 + bits[:, 5] * 4 + bits[:, 6] * 8
    lock = codes[:, 8] > vdd / 2
    # A code counts once all its bits have held for 200 ps: the bits' own edges, a few ps apart, pass through
    # other codes for an instant while they change together.
    x = C * coarse + fine
    held = x.copy()
    start = 0
    for i in range(1, len(x)):
        if x[i] != x[i - 1]:
            start = i
        held[i] = x[i] if t[i] - t[start] >= 200e-12 else held[i - 1]

    tw = waves[:, 0]
    r0 = crossings(tw, waves[:, 1], vdd / 2)
    r8 = crossings(tw, waves[:, 2], vdd / 2)
    err = np.array([t8 - r0[np.argmin(np.abs(r0 - t8))] for t8 in r8])

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    a1.step(t * 1e9, held, where="post", label="X = C*coarse + fine")
    a1.set_ylabel("line code (LSB)")
    ax = a1.twinx()
    ax.plot(t * 1e9, lock, color="tab:red", lw=0.8, label="lock")
    ax.set_ylabel("lock")
    ax.set_ylim(-0.1, 1.5)
    a1.set_title("HESPER deck A at tt: 15 ps long start, slew, lock and the locked dither")
    a2.plot(r8 * 1e9, err * 1e12, ".", ms=1.5)
    a2.axhline(0, color="k", lw=0.5)
    a2.set_ylim(-25, 25)
    a2.set_ylabel("ph8 - next ph0 (ps)")
    a2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
