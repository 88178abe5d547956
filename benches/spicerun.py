"""Running ngspice and reading what it writes, shared by the benches.

The CPU time of a run comes from wait4 on the child, so that runs made at the same time by other threads
of the same bench are not counted in.
"""
import os
import re
import subprocess

import numpy as np

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")
FAILED = re.compile(r"^\s*\.?meas\S*\s+\S+\s+(\S+).*failed", re.IGNORECASE)
STOPS = ("imestep too small", "aborted", "Transient solution failed")


class RunError(Exception):
    pass


def ngspice(deck, workdir, log_path, environment=None):
    """Run ngspice -b deck in workdir with its output in log_path; returns the exit code and CPU seconds."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def measures(name, output, returncode, log_path, may_fail=()):
    """The .meas values of a finished run; an exit code, an error line, a stop or a failed measure raises."""
    lines = output.splitlines()
    failed = [found.group(1).lower() for found in map(FAILED.match, lines) if found]
    failed = [measure for measure in failed if measure not in may_fail]
    errors = [line for line in lines if re.search(r"\berror\b", line, re.IGNORECASE)
              and not line.startswith("Error: measure")]
    if returncode != 0 or errors or failed or any(stop in output for stop in STOPS):
        detail = f", measures {' '.join(failed)}" if failed else ""
        raise RunError(f"{name}: ngspice failed (exit {returncode}{detail}), see {log_path}")
    values = {}
    for line in lines:
        found = MEASURE.match(line)
        if found and not line.rstrip().endswith("bytes."):
            values[found.group(1).lower()] = float(found.group(2))
    return values


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, keyed by lower-case name without v()."""
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.index(b"Binary:\n")
    header = content[:marker].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = []
    for line in header[start:]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            break
        names.append(fields[1].lower().removeprefix("v(").removesuffix(")"))
    data = np.frombuffer(content, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * len(names):
        raise ValueError(f"{path}: {data.size} values for {count} points of {len(names)} vectors")
    return dict(zip(names, data.reshape(count, len(names)).T))


def read_columns(datafile, probes, stop):
    """Time and the probes' columns of a wrdata file (a time column before each probe).

    Raises ValueError when the file does not hold the probes or stops short of stop, since ngspice can
    abort a transient and still exit with 0.
    """
    data = np.loadtxt(datafile)
    if data.ndim != 2 or data.shape[1] != 2 * len(probes):
        raise ValueError(f"{datafile} does not hold the {len(probes)} probes written")
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run stopped at {time[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
    return time, {probe: data[:, 2 * k + 1] for k, probe in enumerate(probes)}
