#!/usr/bin/env python3
"""The wire-doubling margins as one small PNG: each row's margin at its worst corner, divided by its limit's
magnitude (in the row's unit where the limit is 0), with the base wire loads (0.15 fF) and with the line's and the
selector's wire loads doubled (0.30 fF). Reads the same two runs as tools/doubled_table.py, with the same checks.

    python3 tools/plot_margins.py [--base ...] [--doubled ...] [--config ...] [--out doc/img/margins.png]
"""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from doubled_table import cli


def worst(entries, key):
    values = [e[key] / e["scale"] for e in entries if e[key] is not None]
    return min(values) if values else None


def main():
    args, commit, _, _, entries = cli("plot_margins", __doc__.splitlines()[0], "doc/img/margins.png")
    names = list(dict.fromkeys(e["row"] for e in entries if not e["spec"].get("stretch")))
    per_row = {name: [e for e in entries if e["row"] == name] for name in names}
    base = [worst(per_row[n], "m_base") for n in names]
    doubled = [worst(per_row[n], "m_doubled") for n in names]
    clip = 2.0   # margins past twice the limit are drawn at the edge, with their value
    fig, ax = plt.subplots(figsize=(6.4, 0.16 * len(names) + 1.0), dpi=90)
    ys = range(len(names))
    for offset, data, label, colour in ((-0.2, base, "0.15 fF", "tab:blue"), (0.2, doubled, "0.30 fF", "tab:orange")):
        shown = [min(max(v, -clip), clip) if v is not None else 0 for v in data]
        ax.barh([y + offset for y in ys], shown, height=0.4, label=label, color=colour)
        for y, v in zip(ys, data):
            if v is None:
                ax.text(0, y + offset, " no value", va="center", fontsize=5)
            elif abs(v) > clip:
                ax.text(min(max(v, -clip), clip), y + offset, f" {v:.3g}", va="center", fontsize=5)
    ax.axvline(0, color="black", linewidth=0.8)
    ax.set_yticks(list(ys))
    ax.set_yticklabels(names, fontsize=5)
    ax.invert_yaxis()
    ax.set_xlim(-clip * 1.05, clip * 1.3)
    ax.set_xlabel("worst margin over the corners / limit (left of 0: missed)", fontsize=7)
    ax.tick_params(axis="x", labelsize=6)
    ax.set_title(f"Wire doubling: margins at 0.15 and 0.30 fF (commit {commit[:10]})", fontsize=8)
    ax.legend(fontsize=6, loc="best")
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"plot_margins: {args.out}: {len(names)} rows")


if __name__ == "__main__":
    main()
