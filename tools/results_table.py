#!/usr/bin/env python3
"""Results table of a sign-off run, for the datasheet and the README.

Reads the figures that a run of `signoff run signoff/hesper.toml` wrote (its spec/values.csv) and the rows'
limits from signoff/hesper.limits.toml and signoff/hesper.toml, and prints one markdown table: each row's limit
and its figure at tt, ss and ff (both temperature ends where the row has them), met or missed, and whether the
row stands on signoff/pending. With --pending it prints every row of signoff/pending instead, key and reason,
for the datasheet's known limits.

A figure is printed with as many decimals as its comparison with the limit needs: at least the limit's own
decimals and three significant digits, and more until the printed figure falls on the same side of the limit as
the figure itself (a coarse ratio of 13.004 against at most 13 prints as 13.004, never as 13.00).

    python3 tools/results_table.py RUN_DIR RUN_NAME        table of the run in RUN_DIR (build/signoff/hesper-base)
    python3 tools/results_table.py --pending               rows of signoff/pending
    python3 tools/results_table.py --write FILE RUN_DIR RUN_NAME
        rewrites FILE's generated blocks, each between a line "<!-- results_table: KIND -->" and a line
        "<!-- results_table: end -->": KIND table (every row), binding (the locked file's rows) or pending
    --bench BENCH=DIR (before the other arguments, repeatable)
        takes the rows of bench BENCH (those whose figure is BENCH.something) from DIR's spec/values.csv, a
        `signoff sim ... BENCH --corner C --out DIR` folder, instead of from the run, for a bench rerun alone on
        the same netlists; give one folder a corner, and name them in the text beside the table
A missing file, an unknown row, an unparsed value or a row without a figure at any corner is an error (exit 1).
"""
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff"]


def die(msg):
    print(f"results_table: {msg}", file=sys.stderr)
    sys.exit(1)


def load_rows(files=("hesper.limits.toml", "hesper.toml")):
    """Every [[spec]] row of the locked file and the project's configuration, in their order."""
    rows = []
    for name in files:
        path = os.path.join(ROOT, "signoff", name)
        try:
            with open(path, "rb") as fh:
                data = tomllib.load(fh)
        except (OSError, tomllib.TOMLDecodeError) as err:
            die(f"cannot read {path}: {err}")
        rows += data.get("spec", [])
    return rows


def load_pending():
    path = os.path.join(ROOT, "signoff", "pending")
    out = []
    try:
        with open(path) as fh:
            for line in fh:
                line = line.rstrip("\n")
                if not line.strip() or line.lstrip().startswith("#"):
                    continue
                key, _, reason = line.partition(" ")
                if not reason.strip():
                    die(f"pending row without a reason: {key}")
                out.append((key, reason.strip()))
    except OSError as err:
        die(f"cannot read {path}: {err}")
    return out


def decimals(x):
    s = repr(float(x))
    if "e" in s or "E" in s:
        return 6
    return len(s.split(".")[1].rstrip("0")) if "." in s else 0


def side(v, lim):
    return (v > lim) - (v < lim)


def fmt(v, lim):
    """v with the decimals its comparison with lim needs."""
    if v == int(v) and (lim is None or lim == int(lim)):
        d = 0
    elif v == 0:
        d = decimals(lim) if lim is not None else 0
    else:
        d = max(0, 2 - int(math.floor(math.log10(abs(v)))))
    if lim is not None:
        d = max(d, decimals(lim))
        while d < 9 and side(round(v, d), lim) != side(v, lim):
            d += 1
    return f"{v:.{d}f}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    if "min" in row:
        return f">= {row['min']}"
    if "max" in row:
        return f"<= {row['max']}"
    die(f"row {row.get('name')} has no min or max")


def met(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def read_values(run_dir):
    path = os.path.join(run_dir, "spec", "values.csv")
    vals = {}
    try:
        with open(path, newline="") as fh:
            for rec in csv.DictReader(fh):
                try:
                    v = float(rec["value"])
                except (TypeError, ValueError):
                    die(f"{path}: unparsed value {rec.get('value')!r} of row {rec.get('row')}")
                where = rec["where"].split()
                if not where:
                    die(f"{path}: row {rec['row']} without a corner")
                corner, extra = where[0], " ".join(where[1:])
                vals.setdefault(rec["row"], {}).setdefault(corner, []).append((extra, v))
    except OSError as err:
        die(f"cannot read {path}: {err}")
    except KeyError as err:
        die(f"{path}: no column {err}")
    return vals


def temp_key(extra):
    if extra.startswith("temp="):
        try:
            return float(extra[5:])
        except ValueError:
            die(f"unparsed temperature {extra!r}")
    return extra


BENCH_RUNS = []      # (bench, folder) from --bench


def run_values(run_dir, every):
    """The run's values, with each --bench bench's rows taken from its own folders."""
    vals = read_values(run_dir)
    for bench in {b for b, _ in BENCH_RUNS}:
        names = {r["name"] for r in every if str(r.get("figure", "")).split(".")[0] == bench}
        if not names:
            die(f"--bench {bench}: no row's figure is of bench {bench}")
        for name in names:
            vals.pop(name, None)
        for b, folder in BENCH_RUNS:
            if b != bench:
                continue
            for name, corners in read_values(folder).items():
                if name not in names:
                    continue
                for corner, got in corners.items():
                    have = vals.setdefault(name, {})
                    if corner in have:
                        die(f"--bench {bench}: row {name} at {corner} is in more than one folder")
                    have[corner] = got
    return vals


def table(run_dir, run_name, binding=False, out=None):
    out = out if out is not None else []
    every = load_rows()
    rows = load_rows(("hesper.limits.toml",)) if binding else every
    vals = run_values(run_dir, every)
    pend = {k for k, _ in load_pending()}
    known = {r["name"] for r in every}
    for name in vals:
        if name not in known:
            die(f"row {name} of the run is in no configuration")
    print = out.append
    print(f"| row | limit | unit | tt | ss | ff | status (run {run_name}) |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        lim_lo, lim_hi = row.get("min"), row.get("max")
        if name not in vals:
            status = "no figure in this run"
            if any(k.endswith(":" + name) for k in pend):
                status += " (on signoff/pending)"
            print(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | | | | {status} |")
            continue
        cells, ok = [], True
        for c in CORNERS:
            got = sorted(vals[name].get(c, []), key=lambda e: (str(type(temp_key(e[0]))), temp_key(e[0])))
            parts = []
            for _, v in got:
                bounds = [b for b in (lim_lo, lim_hi) if b is not None]
                lim = min(bounds, key=lambda b: abs(v - b))
                parts.append(fmt(v, lim))
                ok = ok and met(row, v)
            cells.append(" / ".join(parts))
        extras = {e[0] for c in vals[name].values() for e in c if e[0]}
        if extras and all(t.startswith("temp=") for t in extras):
            temps = sorted({temp_key(t) for t in extras})
            label = f"{name} ({' / '.join(f'{t:g}' for t in temps)} C)"
        elif extras:
            label = f"{name} ({' / '.join(sorted(extras))})"
        else:
            label = name
        status = "met" if ok else "missed"
        if any(k.endswith(":" + name) for k in pend):
            status += ", on signoff/pending"
        print(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | {cells[0]} | {cells[1]} | {cells[2]} | {status} |")
    return out


def pending():
    return [f"- `{key}`: {reason}" for key, reason in load_pending()]


def write(path, run_dir, run_name):
    try:
        lines = open(path).read().split("\n")
    except OSError as err:
        die(f"cannot read {path}: {err}")
    out, i, done = [], 0, 0
    while i < len(lines):
        line = lines[i]
        out.append(line)
        if line.startswith("<!-- results_table: ") and line != "<!-- results_table: end -->":
            kind = line[len("<!-- results_table: "):].rstrip(" ->")
            j = i + 1
            while j < len(lines) and lines[j] != "<!-- results_table: end -->":
                j += 1
            if j == len(lines):
                die(f"{path}: block '{kind}' has no end line")
            if kind == "table":
                out += table(run_dir, run_name)
            elif kind == "binding":
                out += table(run_dir, run_name, binding=True)
            elif kind == "pending":
                out += pending()
            else:
                die(f"{path}: unknown block '{kind}'")
            out.append(lines[j])
            i, done = j + 1, done + 1
            continue
        i += 1
    if not done:
        die(f"{path}: no generated block")
    open(path, "w").write("\n".join(out))
    print(f"results_table: {done} blocks of {path} rewritten from run {run_name}")


def self_test():
    cases = [(13.004, 13, "13.004"), (12.74, 13, "12.7"), (279.08, 277.8, "279.1"), (0.493, 0.4, "0.493"),
             (277.84, 277.8, "277.84"), (49.005, 46, "49.0"), (0.0, 1, "0"), (150.81, 125, "151")]
    bad = 0
    for v, lim, want in cases:
        got = fmt(v, lim)
        if got != want:
            print(f"results_table self-test: fmt({v}, {lim}) = {got}, want {want}", file=sys.stderr)
            bad += 1
    if bad:
        sys.exit(1)
    print("results_table self-test: 8 cases passed")


if __name__ == "__main__":
    while len(sys.argv) > 2 and sys.argv[1] == "--bench":
        bench, eq, folder = sys.argv[2].partition("=")
        if not eq or not bench or not folder:
            die(f"--bench wants BENCH=DIR, not {sys.argv[2]!r}")
        BENCH_RUNS.append((bench, folder))
        del sys.argv[1:3]
    if sys.argv[1:] == ["--pending"]:
        print("\n".join(pending()))
    elif len(sys.argv) == 5 and sys.argv[1] == "--write":
        write(sys.argv[2], sys.argv[3], sys.argv[4])
    elif sys.argv[1:] == ["--self-test"]:
        self_test()
    elif len(sys.argv) == 3:
        print("\n".join(table(sys.argv[1], sys.argv[2])))
    else:
        die(__doc__.strip().splitlines()[-3])
