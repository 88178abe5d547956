import random
import re

import spicerun

SIGMA = 0.020


class NetlistError(Exception):
    pass


def subcircuits(text):
    cells, name = {}, None
    for line in spicerun.logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            cells[name] = [line]
        elif name:
            cells[name].append(line)
            if key == ".ends":
                name = None
    return cells


def ports(cells, name):
    if name not in cells:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return [word.lower() for word in cells[name][0].split()[2:] if "=" not in word]


def instance(cells, label, name, nets):
    """An instance line that connects each port of cell name to nets[port]."""
    pins = ports(cells, name)
    missing = [pin for pin in pins if pin not in nets]
    if missing:
        raise NetlistError(f"{label}: no net for the {name} ports {' '.join(missing)}")
    return f"{label} " + " ".join(nets[pin] for pin in pins) + f" {name}"


def instance_cell(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


class Mismatch:
    """Own copies of every cell below the bench's instances, each FinFET with its own threshold draw."""

    def __init__(self, cells, seed):
        self.cells = cells
        self.rng = random.Random(seed)
        self.copies = []
        self.devices = 0
        self.active = {}

    def has_finfets(self, cell):
        if cell not in self.active:
            found = False
            for line in self.cells[cell][1:-1]:
                first = line.split()[0] if line.split() else ""
                if first[:1] in ("N", "n"):
                    found = True
                elif first[:1] in ("X", "x") and instance_cell(line.split()) in self.cells:
                    found = found or self.has_finfets(instance_cell(line.split()))
            self.active[cell] = found
        return self.active[cell]

    def device(self, line):
        # kit cells end their device lines in layout coordinates ($x=... $y=...), which ngspice reads as a
        # comment, so everything from the first $ goes before the draw is appended
        code = line.split("$")[0].rstrip()
        # ngspice works out sigma from nfin, which may be a parameter of the cell
        found = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", code, re.I)
        if not found:
            raise NetlistError(f"no nfin on FinFET line: {line.strip()}")
        self.devices += 1
        draw = self.rng.gauss(0.0, 1.0)
        return f"{code} delvtrand={{{draw:.6f}*{SIGMA}/sqrt({found.group(1).strip('{}')})}}"

    def instance(self, line, path):
        words = line.split()
        cell = instance_cell(words)
        if cell not in self.cells or not self.has_finfets(cell):
            return line
        copy = f"{cell}__{path}".lower()
        body = self.cells[cell]
        out = [f".subckt {copy} " + " ".join(body[0].split()[2:])]
        for inner in body[1:-1]:
            first = inner.split()[0] if inner.split() else ""
            if first[:1] in ("N", "n"):
                out.append(self.device(inner))
            elif first[:1] in ("X", "x"):
                out.append(self.instance(inner, f"{path}_{first}"))
            else:
                out.append(inner)
        out.append(f".ends {copy}")
        self.copies.append("\n".join(out))
        lowered = [word.lower() for word in words]
        index = len(words) - 1 - lowered[::-1].index(cell)
        words[index] = copy
        return " ".join(words)

    def top(self, lines):
        out = []
        for line in lines:
            first = line.split()[0] if line.split() else ""
            if first[:1] in ("N", "n"):
                out.append(self.device(line))
            elif first[:1] in ("X", "x"):
                out.append(self.instance(line, first))
            else:
                out.append(line)
        return out


