#!/usr/bin/env python3
"""Every transistor at the kit's one gate length.

ASAP7 draws one gate length (DRC rule GATE.W.1: a drawn gate of exactly 20 nm) and its BSIM-CMG cards are one
point at l = 21 nm, not binned in length; the model takes any other l without a word. This reads every device
line (an instance named N*, continuation lines joined) of the netlists and bench decks given, finds its model
among the kit's cards, and takes its l: the value on the line, or the card's own default where the line gives
none. Any l other than 21 nm, an l that is not a plain number (a parameter, an expression), a device whose model
is not one of the kit's cards, or a kit card that can't be read fails, with the file and line.

usage: gate_length.py [--listed FILE] PATH...   (files, or folders searched for *.sp, *.inc, *.sh, *.cir)
       gate_length.py --self-test
A file named in the listed file (one path a line, then its reason) is a listed miss: its devices not at 21 nm are
printed as MISS and counted apart, and do not fail the check; a listed file with no such device fails it (the
line must then go), and so does a listed path that does not exist.
"""
import os
import re
import sys
import tempfile

NM21 = 21e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number (21n, 2.1e-8, 0.021u) in SI units, or None for anything else."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum])?", text.strip().lower())
    if not m:
        return None
    unit = m.group(2) or ""
    return float(m.group(1)) * (1e6 if unit == "meg" else SUFFIX[unit])


def kit_cards():
    """The default l of each model card in the kit's three corner files; None if they can't be read."""
    root = os.environ.get("PDK_ROOT", "")
    cards = {}
    for corner in ("TT", "SS", "FF"):
        path = os.path.join(root, "asap7", "models", "ngspice", f"7nm_{corner}.pm")
        try:
            text = open(path).read()
        except OSError:
            print(f"gate_length: cannot read the kit's model file {path}")
            return None
        for m in re.finditer(r"^\.model\s+(\S+)(.*?)(?=^\.model|\Z)", text, re.M | re.S):
            lm = re.search(r"[\s+]l\s*=\s*(\S+)", m.group(2))
            value = number(lm.group(1)) if lm else None
            if value is None:
                print(f"gate_length: {path}: the card {m.group(1)} states no plain default l")
                return None
            if cards.setdefault(m.group(1).lower(), value) != value:
                print(f"gate_length: the card {m.group(1)} has another default l in {path}")
                return None
    if not cards:
        print("gate_length: no model card found in the kit")
        return None
    return cards


def devices(path):
    """(line number, joined device line) for every N* instance of a netlist or a bench script."""
    lines = open(path, errors="replace").read().splitlines()
    out = []
    i = 0
    while i < len(lines):
        line = lines[i]
        start = i + 1
        i += 1
        if not re.match(r"\s*[Nn][^\s=]*\s", line):
            continue
        while i < len(lines) and lines[i].lstrip().startswith("+"):
            line += " " + lines[i].lstrip()[1:]
            i += 1
        out.append((start, line.split("$")[0] if " $ " in line else line))
    return out


def check(paths, cards, listed=None):
    listed = listed or {}
    bad = 0
    count = 0
    missed = {}
    files = []
    for p in paths:
        if os.path.isdir(p):
            for d, _, names in os.walk(p):
                files += [os.path.join(d, n) for n in sorted(names)
                          if n.endswith((".sp", ".inc", ".sh", ".cir"))]
        elif os.path.isfile(p):
            files.append(p)
        else:
            print(f"gate_length: {p} does not exist")
            bad += 1
    for f in sorted(files):
        for no, line in devices(f):
            tokens = line.split()
            models = [t for t in tokens[1:] if t.lower() in cards]
            if not models:
                # a bench script's line that starts with N but is no device (shell text) names no kit card and
                # has no nfin: only a line with nfin= is taken for a device whose model is missing
                if re.search(r"\bnfin\s*=", line, re.I):
                    print(f"{f}:{no}: a device whose model is not one of the kit's cards: {line.strip()}")
                    bad += 1
                continue
            count += 1
            lm = re.search(r"(?<![\w.])l\s*=\s*(\S+)", line, re.I)
            if lm:
                value = number(lm.group(1))
                if value is None:
                    print(f"{f}:{no}: l is not a plain number ({lm.group(1)}): {line.strip()}")
                    bad += 1
                    continue
            else:
                value = cards[models[0].lower()]
            if abs(value - NM21) > 1e-12:
                rel = os.path.relpath(f)
                if rel in listed:
                    print(f"MISS {f}:{no}: l = {value * 1e9:g} nm (listed: {listed[rel]}): {line.strip()}")
                    missed[rel] = missed.get(rel, 0) + 1
                    continue
                print(f"{f}:{no}: l = {value * 1e9:g} nm, the kit draws 21 nm only: {line.strip()}")
                bad += 1
    for rel in listed:
        if not os.path.exists(rel):
            print(f"gate_length: the listed file {rel} does not exist")
            bad += 1
        elif rel not in missed:
            print(f"gate_length: {rel} is listed but has no device off 21 nm: remove it from the list")
            bad += 1
    if missed:
        print(f"gate_length: {sum(missed.values())} listed misses in {len(missed)} files: " +
              ", ".join(f"{k} ({v})" for k, v in sorted(missed.items())))
    return count, bad


def self_test(cards):
    """The check must fail a longer device, an unparsed l and an unknown model, and pass 21 nm devices."""
    cases = {
        "long.sp": ("Nn1 a in vss vss nmos_slvt nfin=4 l=30n\n", 1),
        "param.sp": ("Nn1 a in vss vss nmos_slvt nfin=4 l={lg}\n", 1),
        "nomodel.sp": ("Nn1 a in vss vss nmos_fast nfin=4 l=21n\n", 1),
        "cont.sp": ("Nn1 a in vss vss nmos_slvt\n+ nfin=4 l=0.042u\n", 1),
        "good.sp": ("Nn1 a in vss vss nmos_slvt nfin=4 l=21n\nNp1 a in vdd vdd pmos_lvt nfin=2\n"
                    "Np2 a in vdd vdd pmos_lvt nfin=2 l=2.1e-8 $ l=42n in a comment\n", 0),
    }
    failed = 0
    with tempfile.TemporaryDirectory() as d:
        for name, (text, want) in cases.items():
            path = os.path.join(d, name)
            with open(path, "w") as fh:
                fh.write(text)
            _, bad = check([path], cards)
            ok = (bad > 0) == (want > 0)
            print(f"gate_length self-test {name}: {'pass' if ok else 'FAIL'} ({bad} flagged, {want} wanted)")
            failed += not ok
        # a listed file's long device is a miss, not a failure; a listed file with none fails
        cwd = os.getcwd()
        os.chdir(d)
        try:
            for name, want in (("long.sp", 0), ("good.sp", 1)):
                _, bad = check([name], cards, {name: "self-test"})
                ok = (bad > 0) == (want > 0)
                print(f"gate_length self-test listed {name}: {'pass' if ok else 'FAIL'} ({bad} flagged, {want} wanted)")
                failed += not ok
        finally:
            os.chdir(cwd)
    return failed


def main(argv):
    cards = kit_cards()
    if cards is None:
        return 1
    if argv[1:] == ["--self-test"]:
        return 1 if self_test(cards) else 0
    listed = {}
    args = argv[1:]
    if args[:1] == ["--listed"]:
        if len(args) < 2:
            print(__doc__)
            return 2
        try:
            for raw in open(args[1]):
                raw = raw.strip()
                if raw and not raw.startswith("#"):
                    path, _, why = raw.partition(" ")
                    listed[os.path.normpath(path)] = why.strip() or "no reason given"
        except OSError:
            print(f"gate_length: cannot read the listed file {args[1]}")
            return 1
        args = args[2:]
    if not args:
        print(__doc__)
        return 2
    count, bad = check(args, cards, listed)
    if count == 0:
        print("gate_length: no device found: nothing was checked")
        return 1
    print(f"gate_length: {count} devices read, {bad} not at 21 nm or not read")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
