#!/usr/bin/env python3
"""Tuning curves of the delay line: line delay against the code X = C*coarse + fine, one curve a band, for each
line_fit.txt given (written by the line bench in its run folder). Writes one small PNG.

    python3 tools/plot_line.py OUT.png LABEL=RUN_FOLDER/line_fit.txt ...
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

C = 12


def main():
    out, runs = sys.argv[1], sys.argv[2:]
    if not runs:
        sys.exit("plot_line: no line_fit.txt given")
    fig, ax = plt.subplots(figsize=(7, 4))
    for k, arg in enumerate(runs):
        label, path = arg.split("=", 1)
        d = np.loadtxt(path, comments="#")
        if d.ndim != 2 or len(d) != 128:
            sys.exit(f"plot_line: {path} does not hold the 128 codes")
        color = f"C{k}"
        for band in range(8):
            m = d[:, 0] == band
            ax.plot(C * band + d[m, 1], d[m, 2], color=color, lw=1,
                    label=label if band == 0 else None)
    for y, text in ((277.8, "2.8 GHz"), (312.5, "3.2 GHz"), (357.1, "3.6 GHz")):
        ax.axhline(y, color="k", lw=0.4, ls="--")
        ax.text(1, y + 3, text, fontsize=7)
    ax.set_xlabel("code X = 12*coarse + fine (fine LSBs)")
    ax.set_ylabel("line delay ph0 -> ph8 (ps)")
    ax.set_title("HESPER delay line: one curve a coarse band (overlapping)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
