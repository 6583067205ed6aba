#!/usr/bin/env python3
"""Lock plot of the HESPER model's demo run (cold start, lock, a two-step shift, a 100 ns loss and the return):
the line-end error (line delay at the code the logic puts out, less the period) at each clk_dll cycle.

    python3 tools/plot_model.py DEMO_DATA OUT.png

DEMO_DATA is written by `hesper_model demo` (make model-run)."""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model.py DEMO_DATA OUT.png")
    head = ""
    t, err, lock = [], [], []
    with open(sys.argv[1]) as fh:
        for line in fh:
            if line.startswith("#"):
                head += line
                continue
            f = line.split()
            t.append(float(f[0]))
            err.append(float(f[3]))
            lock.append(int(f[4]))
    if not t:
        sys.exit("no cycles in " + sys.argv[1])
    m = re.search(r"stop ([0-9.]+) return ([0-9.]+)", head)
    corner = re.search(r"fit corner (\w+)", head)
    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [1, 1]})
    title = ("HESPER model, cold start, two-step shift, loss and return (fit %s)"
             % (corner.group(1) if corner else "?"))
    for ax, (lo, hi) in zip(axes, [(min(err) - 5, max(err) + 5), (-6, 6)]):
        ax.step(t, err, where="post", lw=0.8, color="C0", label="line delay - T at the code put out")
        ax.fill_between(t, lo, hi, where=[x == 1 for x in lock], step="post", color="C2", alpha=0.15,
                        label="lock")
        if m:
            ax.axvspan(float(m.group(1)), float(m.group(2)), color="C3", alpha=0.15, label="reference stopped")
        ax.set_ylim(lo, hi)
        ax.set_ylabel("line-end error (ps)")
        ax.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
