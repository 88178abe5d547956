#!/usr/bin/env python3
"""Corner headers of signoff/pll.limits.toml and of the crossings, and the run folders of the plain block benches."""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

KIT = os.path.join(ROOT, "build", "kit", "asap7sc7p5t_28_R.sp")
CROSSINGS = os.path.join(ROOT, "benches", "crossings.toml")
FIELDS = {"name", "process", "vdd", "temp", "params", "about"}
PARAMETERS = {"res_scale", "cap_scale", "wire_scale"}


def corners():
    with open(os.path.join(ROOT, "signoff", "pll.limits.toml"), "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def crossings(path=CROSSINGS):
    """Crossing corners by name; a missing field, an unknown key or a sign-off corner's name fails."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("crossing", [])
    if not entries:
        raise ValueError(f"{path}: no [[crossing]] entries")
    found = {}
    signoff = corners()
    for entry in entries:
        name = entry.get("name", "?")
        if set(entry) != FIELDS:
            raise ValueError(f"{path}: crossing {name} has fields {sorted(entry)}, not {sorted(FIELDS)}")
        if set(entry["params"]) != PARAMETERS:
            raise ValueError(f"{path}: crossing {name} sets {sorted(entry['params'])}, not {sorted(PARAMETERS)}")
        if entry["process"] not in ("tt", "ss", "ff"):
            raise ValueError(f"{path}: crossing {name} has process {entry['process']}")
        if name in signoff or name in found:
            raise ValueError(f"{path}: crossing {name} is named twice")
        found[name] = entry
    return found


def setting(name):
    """A sign-off corner or a crossing by name."""
    known = corners()
    if name in known:
        return known[name]
    try:
        return crossings()[name]
    except KeyError:
        raise SystemExit(f"unknown corner or crossing {name}") from None


def header(name, seed=1):
    corner = setting(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* {name}",
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def prepare(rundir, name, cells, seed=1):
    """Fill a run folder with header.spice, netlist.spice (kit cells and the listed blocks) and .spiceinit."""
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, "header.spice"), "w") as handle:
        handle.write(header(name, seed))
    with open(os.path.join(rundir, "netlist.spice"), "w") as handle:
        for part in [KIT] + [os.path.join(ROOT, "circuits", f"{cell}.sp") for cell in cells]:
            with open(part) as source:
                handle.write(source.read() + "\n")
    with open(os.path.join(ROOT, "benches", "spiceinit")) as source, \
            open(os.path.join(rundir, ".spiceinit"), "w") as target:
        target.write(source.read())


def run(rundir, deck, may_fail=()):
    """Run a plain deck in its run folder and return its measures; any error or failed measure stops."""
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(rundir, f"{name}.log")
    returncode, _ = spicerun.ngspice(deck, rundir, log)
    with open(log) as handle:
        text = handle.read()
    try:
        values = spicerun.measures(name, text, returncode, log, may_fail)
    except spicerun.RunError as error:
        raise SystemExit(str(error)) from None
    return values


def cells_of(deck):
    """The blocks a plain deck names on its line '* cells: a b c'."""
    with open(deck) as handle:
        for line in handle:
            if line.lower().startswith("* cells:"):
                return line.split(":", 1)[1].split()
    raise SystemExit(f"{deck}: no '* cells:' line")


def bench(deck, names, may_fail=()):
    """Run a plain block deck at each named corner, each in build/runs/DECK/CORNER, and print its measures."""
    deck = os.path.abspath(deck)
    stem = os.path.splitext(os.path.basename(deck))[0]
    results = {}
    for name in names:
        rundir = os.path.join(ROOT, "build", "runs", stem, name)
        prepare(rundir, name, cells_of(deck))
        results[name] = run(rundir, deck, may_fail)
        for key, value in results[name].items():
            print(f"{stem} {name}: {key} = {value:.6g}")
    return results


if __name__ == "__main__":
    names = list(corners()) + list(crossings())
    if len(sys.argv) == 2 and sys.argv[1] in names:
        sys.stdout.write(header(sys.argv[1]))
    elif len(sys.argv) >= 2 and sys.argv[1].endswith(".sp"):
        unknown = [name for name in sys.argv[2:] if name not in names]
        if unknown:
            sys.exit(f"unknown corner or crossing {' '.join(unknown)}")
        bench(sys.argv[1], sys.argv[2:] or list(corners()))
    else:
        sys.exit(f"usage: corner.py {{{'|'.join(names)}}} | corner.py DECK.sp [CORNER ...]")
