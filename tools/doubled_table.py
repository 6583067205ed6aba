#!/usr/bin/env python3
"""The wire-doubling table: each specification row's limit, figure and margin with the base wire loads (0.15 fF)
and with the line's and the selector's wire loads doubled (0.30 fF), at each corner, from two whole signoff runs
of one commit (`signoff run signoff/hesper.toml` and the same with -D wires=doubled). Writes doc/wire-doubling.md.

    python3 tools/doubled_table.py [--base build/signoff/hesper-base] [--doubled build/signoff/hesper-doubled]
                                   [--config signoff/hesper.toml] [--out doc/wire-doubling.md]

Each run folder must hold report.json (with the spec check run) and spec/values.csv (each row's value at each
corner). The two runs must be of one commit: their report.json list the same inputs with the same hashes, each
of them equal to the file at HEAD, the tracked files are unchanged from HEAD, and both reports were written
after HEAD was committed. Otherwise the tool refuses and writes nothing. tools/plot_margins.py reads the same.

A bench that failed or timed out in the whole doubled run may be run again alone, on the same tree, with
`signoff sim signoff/hesper.toml BENCH -D wires=doubled --corner C --out DIR`; each --fill DIR then gives the
values that the whole run lacks (never one that it has). Such a folder records no input hashes, so it is taken
only if it was written after HEAD was committed, with the tracked files unchanged, and each of its benches ran
with the doubled wire set (its command line ends in `doubled`); the table names each folder and what it gave.
"""
import argparse
import csv
import datetime
import hashlib
import json
import os
import subprocess
import sys
import tomllib

GENERATED = ("doc/wire-doubling.md", "doc/img/margins.png")


class Refused(Exception):
    pass


def git(*args):
    done = subprocess.run(["git", *args], capture_output=True)
    if done.returncode != 0:
        raise Refused(f"git {' '.join(args)} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def load_rows(config):
    """name -> row (figure, min, max, unit, about, stretch) over the configuration and the files it includes."""
    rows, todo, seen = {}, [config], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        for inc in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            todo.append(inc)
        for entry in data.get("spec", []):
            if entry["name"] in rows:
                raise Refused(f"row {entry['name']} is defined twice")
            rows[entry["name"]] = entry
    if not rows:
        raise Refused(f"{config} holds no [[spec]] row")
    return rows


def read_values(values_path):
    """A run's spec/values.csv as {(row, where): figure}, or Refused at a line without a number."""
    values = {}
    with open(values_path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise Refused(f"{values_path}: row {line.get('row')} at {line.get('where')} has no number")
    return values


def load_run(folder, expected_name):
    """(report, values) of one run: values maps (row, where) to the figure."""
    report_path = os.path.join(folder, "report.json")
    values_path = os.path.join(folder, "spec", "values.csv")
    for path in (report_path, values_path):
        if not os.path.isfile(path):
            raise Refused(f"{path} does not exist: run the whole sign-off first")
    with open(report_path) as stream:
        report = json.load(stream)
    if report.get("name") != expected_name:
        raise Refused(f"{report_path} is of the run {report.get('name')!r}, not {expected_name!r}")
    if "spec" not in report.get("checks", {}) or "spec" in report.get("not_run", []):
        raise Refused(f"{report_path}: the spec check was not run")
    if not report.get("inputs"):
        raise Refused(f"{report_path} lists no inputs, so its sources can't be matched to a commit")
    return report, read_values(values_path), report_path


def same_commit(base, doubled):
    """The commit that both runs are of, or Refused."""
    head = git("rev-parse", "HEAD").decode().strip()
    head_time = int(git("show", "-s", "--format=%ct", "HEAD").decode().strip())
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").decode().splitlines()]
    changed = [path for path in changed if path not in GENERATED]
    if changed:
        raise Refused(f"tracked files differ from HEAD ({', '.join(changed[:5])}): commit, then run both again")
    (b_report, _, b_path), (d_report, _, d_path) = base, doubled
    if b_report["inputs"] != d_report["inputs"]:
        differ = sorted(set(b_report["inputs"].items()) ^ set(d_report["inputs"].items()))
        raise Refused(f"the two runs read different inputs ({', '.join(sorted({p for p, _ in differ})[:5])})")
    for path, digest in b_report["inputs"].items():
        if os.path.isabs(path):
            raise Refused(f"input {path} lies outside the project")
        blob = git("show", f"HEAD:{path}")
        if hashlib.sha256(blob).hexdigest() != digest:
            raise Refused(f"{path} at HEAD differs from the file that the runs read")
    for path in (b_path, d_path):
        if os.path.getmtime(path) < head_time:
            raise Refused(f"{path} is older than HEAD ({head[:10]}): run it again on this commit")
    return head


def margin(row, value):
    """The row's margin: how far the value lies inside its limit (negative: missed), in the row's unit."""
    parts = [value - row["min"]] if "min" in row else []
    parts += [row["max"] - value] if "max" in row else []
    return min(parts) if parts else None


def limit_text(row):
    parts = [f">= {row['min']:g}"] if "min" in row else []
    parts += [f"<= {row['max']:g}"] if "max" in row else []
    return " and ".join(parts) or "none"


def limit_scale(row):
    """The value a margin is divided by to compare rows: the limit's magnitude (the nearer one when a row has two),
    or 1 for a limit of 0 (then the normalised margin is in the row's own unit)."""
    bars = [abs(row[key]) for key in ("min", "max") if key in row]
    bars = [bar for bar in bars if bar > 0]
    return min(bars) if bars else 1.0


def where_order(where):
    corner, _, rest = where.partition(" ")
    return ({"tt": 0, "ss": 1, "ff": 2}.get(corner, 3), corner, rest)


def collect(rows, base_values, doubled_values):
    """One entry a (row, where) measured in either run, in the configuration's row order; a row that neither run
    measured gets one entry with no values."""
    entries = []
    for name, row in rows.items():
        wheres = sorted({w for (r, w) in base_values if r == name} | {w for (r, w) in doubled_values if r == name},
                        key=where_order) or ["(no run)"]
        for where in wheres:
            b, d = base_values.get((name, where)), doubled_values.get((name, where))
            mb = margin(row, b) if b is not None else None
            md = margin(row, d) if d is not None else None
            entries.append({"row": name, "where": where, "spec": row, "base": b, "doubled": d, "m_base": mb,
                            "m_doubled": md, "scale": limit_scale(row)})
    unknown = sorted(({r for (r, _) in base_values} | {r for (r, _) in doubled_values}) - set(rows))
    if unknown:
        raise Refused(f"values.csv names rows that the configuration lacks: {', '.join(unknown[:5])}")
    return entries


def load_fill(folder, head_time):
    """The values of one `signoff sim` folder of the doubled wire set, or Refused."""
    values_path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(values_path):
        raise Refused(f"{values_path} does not exist")
    if os.path.getmtime(values_path) < head_time:
        raise Refused(f"{values_path} is older than HEAD: run it again on this commit")
    commands = [os.path.join(d, f) for d, _, files in os.walk(os.path.join(folder, "spec"))
                for f in files if f == "command.log.cmd"]
    if not commands:
        raise Refused(f"{folder} holds no bench command line")
    for path in commands:
        with open(path) as stream:
            words = stream.read().split()
        # the command line is recorded as `cd ROOT && bash -e -o pipefail -c 'COMMAND'`: its last word ends in a quote
        if not words or words[-1].strip("'\"") != "doubled":
            raise Refused(f"{path}: the bench did not run with the doubled wire set")
    return read_values(values_path)


def load(args):
    rows = load_rows(args.config)
    base = load_run(args.base, "hesper-base")
    doubled = load_run(args.doubled, "hesper-doubled")
    commit = same_commit(base, doubled)
    head_time = int(git("show", "-s", "--format=%ct", "HEAD").decode().strip())
    args.filled = []
    for folder in args.fill:
        extra = {key: value for key, value in load_fill(folder, head_time).items() if key not in doubled[1]}
        doubled[1].update(extra)
        args.filled.append((folder, sorted(extra)))
    return commit, base, doubled, collect(rows, base[1], doubled[1])


def cli(tool, description, default_out):
    """(args, commit, base, doubled, entries) from the command line, or exits with the tool's refusal."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--base", default="build/signoff/hesper-base")
    parser.add_argument("--doubled", default="build/signoff/hesper-doubled")
    parser.add_argument("--config", default="signoff/hesper.toml")
    parser.add_argument("--out", default=default_out)
    parser.add_argument("--fill", action="append", default=[],
                        help="a signoff sim folder (doubled wires, same tree) for values the whole run lacks")
    args = parser.parse_args()
    try:
        return (args, *load(args))
    except Refused as why:
        sys.exit(f"{tool}: refused: {why}")


def fmt(x):
    return "-" if x is None else f"{x:.4g}"


def write_table(path, commit, base, doubled, entries, filled=()):
    stamp = {p: datetime.datetime.fromtimestamp(os.path.getmtime(p), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
             for p in (base[2], doubled[2])}
    missed = [e for e in entries if e["m_doubled"] is not None and e["m_doubled"] < 0 and not e["spec"].get("stretch")]
    unmeasured = [e for e in entries if e["doubled"] is None]
    lines = [
        "# Wire doubling: every row with the line's and the selector's wire loads doubled",
        "",
        "Generated by tools/doubled_table.py (`make doubled`); not edited by hand.",
        "",
        f"- Commit: {commit}",
        f"- Base run (wline = wsel = 0.15 fF): {base[2]}, verdict {base[0].get('verdict')}, written {stamp[base[2]]}",
        f"- Doubled run (wline = wsel = 0.30 fF, every other wire 0.15 fF): {doubled[2]}, verdict "
        f"{doubled[0].get('verdict')}, written {stamp[doubled[2]]}",
    ]
    for folder, keys in filled:
        lines.append(f"- Filled from the bench run alone (`signoff sim ... -D wires=doubled`, same tree): {folder}, "
                     f"written {datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(folder, 'spec', 'values.csv')), datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}: "
                     + (", ".join(f"{r} at {w}" for r, w in keys) or "nothing that the whole run lacked"))
    lines += [
        "",
        "Margin: how far the figure lies inside its limit, in the row's unit (negative: missed); move: the doubled",
        "figure less the base one. Rows marked stretch gate nothing. Each corner as signoff names it (with the",
        "temperature where a row sets one).",
        "",
    ]
    if missed or unmeasured:
        lines.append("Rows that miss with doubled wires:")
        lines.append("")
        for e in missed:
            lines.append(f"- {e['row']} at {e['where']}: {fmt(e['doubled'])} {e['spec'].get('unit', '')} against "
                         f"{limit_text(e['spec'])} (base {fmt(e['base'])})")
        for e in unmeasured:
            lines.append(f"- {e['row']} at {e['where']}: no value with doubled wires (base {fmt(e['base'])})")
    else:
        lines.append("No row misses with doubled wires.")
    lines += ["", "| Row | Corner | Limit | Unit | Figure 0.15 fF | Margin 0.15 fF | Figure 0.30 fF | Margin 0.30 fF | Move |",
              "|---|---|---|---|---|---|---|---|---|"]
    for e in entries:
        move = e["doubled"] - e["base"] if e["base"] is not None and e["doubled"] is not None else None
        name = e["row"] + " (stretch)" * bool(e["spec"].get("stretch"))
        lines.append(f"| {name} | {e['where']} | {limit_text(e['spec'])} | {e['spec'].get('unit', '')} | "
                     f"{fmt(e['base'])} | {fmt(e['m_base'])} | {fmt(e['doubled'])} | {fmt(e['m_doubled'])} | {fmt(move)} |")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return missed, unmeasured


def main():
    args, commit, base, doubled, entries = cli("doubled_table", __doc__.splitlines()[0], "doc/wire-doubling.md")
    missed, unmeasured = write_table(args.out, commit, base, doubled, entries, args.filled)
    print(f"doubled_table: {args.out}: {len(entries)} row-corners, {len(missed)} missed and {len(unmeasured)} "
          f"unmeasured with doubled wires")


if __name__ == "__main__":
    main()
