"""Per-instance threshold mismatch for a HESPER bench deck.

    python3 benches/mismatch/delvt.py SEED SIGMA_V DECK_IN DECK_OUT CELLS_OUT TABLE_OUT

DECK_IN is a deck made by hesper_deck. Every .include whose file defines a subcircuit (the signoff netlist, the
parents, the bench's load cells) is read in; the others (models, wire parameters) stay as includes. Each subcircuit
instance that the deck reaches, at any depth, gets its own copy of its subcircuit, named after its instance path,
and every BSIM-CMG device (an N card) in it, and on the deck's top level, gets

    delvtrand = gauss(0, SIGMA_V), from Python's random.Random (Mersenne Twister) seeded with "SEED:PATH",

PATH being the device's instance path in lower case (e.g. "xline.x3.nn1"). So each device instance has its own
draw, and a device at the same path in two decks of one seed (the receiver in the offset deck and in the chatter
deck) has the same draw. Node and instance names are kept: v(xline.ph4) names the same net as before.
CELLS_OUT gets the copies (the netlist copy with the draws), DECK_OUT the deck that includes it, TABLE_OUT one
line a device: path and draw in mV.
"""
import random
import re
import sys


def logical_lines(path):
    """The file's lines with '+' continuations joined, comments kept as they are."""
    out = []
    with open(path) as fh:
        for raw in fh:
            line = raw.rstrip("\n")
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def include_target(line):
    m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
    return m.group(1).strip("\"'") if m else None


class Deck:
    def __init__(self, seed, sigma):
        self.seed, self.sigma = seed, sigma
        self.subckts = {}          # name -> (header tokens, body lines)
        self.copies = []           # lines of the per-instance copies
        self.table = []

    def read_cells(self, path):
        lines = logical_lines(path)
        name = None
        for line in lines:
            tok = line.split()
            if tok and tok[0].lower() == ".subckt":
                if name:
                    raise SystemExit(f"delvt: nested .subckt in {path}")
                name, header, body = tok[1].lower(), tok, []
            elif tok and tok[0].lower() == ".ends":
                if not name:
                    raise SystemExit(f"delvt: .ends without .subckt in {path}")
                if name in self.subckts:
                    raise SystemExit(f"delvt: subcircuit {name} defined twice")
                self.subckts[name] = (header, body)
                name = None
            elif name:
                body.append(line)
        if name:
            raise SystemExit(f"delvt: {name} has no .ends in {path}")

    def draw(self, path):
        g = random.Random(f"{self.seed}:{path}").gauss(0.0, self.sigma)
        self.table.append(f"{path} {g * 1e3:.4f}")
        return g

    def device(self, line, prefix):
        """A card of a subcircuit body or of the top level, with its draw or its instance's copy."""
        tok = line.split()
        if not tok or tok[0][0] in "*$.":
            return line
        kind = tok[0][0].lower()
        path = prefix + tok[0].lower()
        if kind == "n":
            if re.search(r"delvtrand", line, re.I):
                raise SystemExit(f"delvt: {path} already has a delvtrand")
            return f"{line} delvtrand={self.draw(path):.6e}"
        if kind == "x":
            pos = [i for i, t in enumerate(tok) if "=" not in t]
            sub = tok[pos[-1]].lower()
            if sub not in self.subckts:
                raise SystemExit(f"delvt: {path} instantiates {sub}, which no included file defines")
            tok[pos[-1]] = self.copy(sub, path)
            return " ".join(tok)
        return line

    def copy(self, sub, path):
        header, body = self.subckts[sub]
        name = f"{sub}__{path.replace('.', '_')}"
        lines = [" ".join([header[0], name] + header[2:])]
        lines += [self.device(b, path + ".") for b in body]
        lines.append(f".ends {name}")
        self.copies.extend(lines)
        return name


def main():
    if len(sys.argv) != 7:
        raise SystemExit("usage: delvt.py SEED SIGMA_V DECK_IN DECK_OUT CELLS_OUT TABLE_OUT")
    seed, sigma = int(sys.argv[1]), float(sys.argv[2])
    deck_in, deck_out, cells_out, table_out = sys.argv[3:7]
    d = Deck(seed, sigma)
    lines = logical_lines(deck_in)
    kept = []
    for line in lines:
        inc = include_target(line)
        if inc is not None:
            with open(inc) as fh:
                if re.search(r"^\s*\.subckt\b", fh.read(), re.I | re.M):
                    d.read_cells(inc)
                    continue
        kept.append(line)
    top = []
    in_control = False
    for line in kept:
        tok = line.split()
        first = tok[0].lower() if tok else ""
        if first == ".control":
            in_control = True
        if in_control or first.startswith("."):
            top.append(line)
        else:
            top.append(d.device(line, ""))
        if first == ".endc":
            in_control = False
    if not d.table:
        raise SystemExit("delvt: no device instance found in the deck")
    with open(cells_out, "w") as fh:
        fh.write(f"* per-instance copies of the cells, DELVTRAND N(0, {sigma * 1e3:g} mV), seed {seed}\n")
        fh.write("\n".join(d.copies) + "\n")
    # the copies go in after the kept includes (models, parameters) and before the deck's own cards
    n_inc = 0
    while n_inc < len(top) and (top[n_inc].startswith("*") or include_target(top[n_inc]) is not None):
        n_inc += 1
    with open(deck_out, "w") as fh:
        fh.write("\n".join(top[:n_inc] + [f".include {cells_out}"] + top[n_inc:]) + "\n")
    with open(table_out, "w") as fh:
        fh.write(f"# seed {seed}: device path, delvtrand in mV\n" + "\n".join(d.table) + "\n")


if __name__ == "__main__":
    main()
