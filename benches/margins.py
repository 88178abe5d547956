#!/usr/bin/env python3
"""Command benches at the sign-off corners with every wire load doubled (wire_scale = 2)."""
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
import corner  # noqa: E402

CONFIGURATION = os.path.join(ROOT, "signoff", "pll.toml")
KIT = os.path.join(ROOT, "build", "kit", "asap7sc7p5t_28_R.sp")
OUTPUT = os.path.join(ROOT, "build", "margins")
BENCH_NAMES = ("osc", "model", "loop", "duty", "quad")
WIRE_SCALE = 2.0
SEED = 1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def benches(path=CONFIGURATION):
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle).get("bench", [])}


def kit_cells(path=KIT):
    """Subcircuits of the converted kit netlist by upper-case name, each with the kit cells it instantiates."""
    cells, name = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1].upper()
                cells[name] = [line]
            elif name:
                cells[name].append(line)
                if words and words[0].lower() == ".ends":
                    name = None
    return cells


def logical_lines(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def instantiated(lines, known):
    """Kit subcircuits named by the X instances of some netlist lines, in order of first use."""
    found = []
    for line in logical_lines(lines):
        words = line.split()
        if words and words[0][:1] in "Xx":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1].upper() in known and names[-1].upper() not in found:
                found.append(names[-1].upper())
    return found


def with_parts(name, kit, done):
    """A kit cell's text after the kit cells that it uses, each given once."""
    text = []
    for part in instantiated(kit[name], kit):
        if part not in done:
            text += with_parts(part, kit, done)
    if name not in done:
        done.add(name)
        text += kit[name]
    return text


def bare(text):
    """Netlist lines without comment lines, inline comments or blank lines, as sign-off writes them."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if line and not line.startswith("*"):
            lines.append(line + "\n")
    return lines


def cells_file(bench, cells, kit):
    """The bench's listed cells, each after the kit cells that it uses."""
    lines = [f"* The cells of bench {bench}\n"]
    for cell in cells:
        with open(os.path.join(ROOT, "circuits", f"{cell}.sp")) as handle:
            own = bare(handle.read())
        lines.append(f"* {cell}\n")
        done = set()
        for part in instantiated(own, kit):
            lines += with_parts(part, kit, done)
        lines += own
    return "".join(lines)


def header(name):
    """The corner's header with wire_scale doubled."""
    text, count = re.subn(r"(?m)^\.param wire_scale=.*$", f".param wire_scale={WIRE_SCALE:g}",
                          corner.header(name, SEED))
    if count != 1:
        raise ValueError(f"the header of {name} has no single wire_scale line")
    return text


def environment(name, folder):
    setting = corner.corners()[name]
    params = dict(setting["params"], wire_scale=WIRE_SCALE)
    values = os.environ.copy()
    values.update({
        "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
        "SIGNOFF_DIR": folder,
        "SIGNOFF_CORNER": name,
        "SIGNOFF_VDD": str(setting["vdd"]),
        "SIGNOFF_TEMP": str(setting["temp"]),
        "SIGNOFF_PROCESS": setting["process"],
        "SIGNOFF_RES_SCALE": str(params["res_scale"]),
        "SIGNOFF_CAP_SCALE": str(params["cap_scale"]),
        "SIGNOFF_WIRE_SCALE": str(params["wire_scale"]),
        "SIGNOFF_SEED": str(SEED),
    })
    return values


def figures(text):
    """Every printed 'name = value' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(entry, name, output, kit):
    folder = os.path.join(output, entry["name"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(name))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_file(entry["name"], entry.get("cell", []), kit))
    with open(os.path.join(BENCHES, "spiceinit")) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(source.read())

    log = os.path.join(folder, "command.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], cwd=ROOT,
                                   stdout=handle, stderr=subprocess.STDOUT, env=environment(name, folder))
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = handle.read()
    return {"bench": entry["name"], "corner": name, "status": "run", "exit_code": code,
            "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "figures": figures(text),
            "log": os.path.relpath(log, ROOT)}


def commit():
    result = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("no git commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="bench of signoff/pll.toml (repeatable)")
    parser.add_argument("--corner", action="append", help="sign-off corner (repeatable)")
    parser.add_argument("--configuration", default=CONFIGURATION)
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    names = arguments.corner or list(corner.corners())
    unknown = [name for name in names if name not in corner.corners()]
    if unknown:
        parser.error(f"not a sign-off corner: {' '.join(unknown)}")

    entries = benches(arguments.configuration)
    kit = kit_cells()
    results = []
    plan = []
    for bench in arguments.bench or BENCH_NAMES:
        for name in names:
            if bench not in entries:
                results.append({"bench": bench, "corner": name, "status": "not run", "exit_code": None,
                                "cpu_s": None, "figures": {},
                                "reason": f"no [[bench]] named {bench} in {os.path.relpath(arguments.configuration, ROOT)}"})
            else:
                plan.append((entries[bench], name))

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run, entry, name, arguments.output, kit) for entry, name in plan]
        for future in futures:
            result = future.result()
            print(f"margins: {result['bench']} at {result['corner']}: exit {result['exit_code']}, "
                  f"{result['cpu_s']:.0f} s cpu, {len(result['figures'])} figures", flush=True)
            results.append(result)

    summary = {"commit": commit(), "wire_scale": WIRE_SCALE, "seed": SEED, "runs": results}
    os.makedirs(arguments.output, exist_ok=True)
    path = os.path.join(arguments.output, "results.json")
    with open(path, "w") as handle:
        json.dump(summary, handle, indent=1)
    for result in results:
        if result["status"] == "not run":
            print(f"margins: {result['bench']} at {result['corner']}: not run ({result['reason']})")
            continue
        for key, value in result["figures"].items():
            print(f"margins: {result['bench']} {result['corner']}: {key} = {value:.6g}")
    failed = [result for result in results if result["status"] != "run" or result["exit_code"] != 0]
    print(f"margins: {len(results)} bench runs, {len(failed)} not run or failed, results in "
          f"{os.path.relpath(path, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
