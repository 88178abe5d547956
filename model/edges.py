"""Measurements on edge times. Times are in seconds, drift and spacing come back in ps and the spur in dBc."""
import numpy as np


def _samples(name, values, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edges(name, values, minimum):
    array = _samples(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated linearly."""
    time = _edges("time", time, 2)
    value = _samples("value", value, 2)
    if value.size != time.size:
        raise ValueError(f"time has {time.size} samples and value {value.size}")
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    # a sample exactly at the level counts as above it, so edges alternate
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(_edges("edges", edges, 2))


def duty_pct(rises, falls):
    """Mean duty cycle, each rise paired with the next fall and each period taken rise to rise."""
    rises = _edges("rises", rises, 2)
    falls = _edges("falls", falls, 1)

    following = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(following >= falls.size):
        raise ValueError("a rise has no fall after it")
    high = falls[following] - rises[:-1]
    period = np.diff(rises)
    if np.any(high >= period):
        raise ValueError("a period holds no fall")
    return 100.0 * float(np.mean(high / period))


def drift_ps(ref_edges, out_edges, cycles=10):
    """Largest minus smallest delay from each of the last cycles + 1 reference edges to the next output edge."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    cycles = int(cycles)
    ref = _edges("ref_edges", ref_edges, cycles + 1)[-(cycles + 1):]
    out = _edges("out_edges", out_edges, 2)
    if out[0] > ref[0] or out[-1] <= ref[-1]:
        raise ValueError("output edges do not span the last reference cycles")

    following = np.searchsorted(out, ref, side="right")
    first = following[0] - 1
    span = out[first:following[-1] + 1]
    period = (span[-1] - span[0]) / (span.size - 1)

    delay = out[following] - ref
    delay = np.unwrap(delay, period=period)
    return 1e12 * float(np.max(delay) - np.min(delay))


def spur_dbc(edges, fref):
    """The spur at the reference offset of a clock from its rising edges, as a narrowband PM sideband; the sideband at twice the reference offset is not read."""
    edges = _edges("edges", edges, 3)
    if not (np.isfinite(fref) and fref > 0):
        raise ValueError("fref must be positive")

    # whole reference cycles at the end of the record
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    per_cycle = 1.0 / (fref * mean_period)
    cycles = int(np.floor(edges.size / per_cycle + 1e-9))
    if cycles < 2:
        raise ValueError("fewer than two whole reference cycles of edges")
    count = int(round(cycles * per_cycle))
    used = edges[-count:]

    index = np.arange(count, dtype=float)
    slope, offset = np.polyfit(index, used, 1)
    ideal = offset + slope * index
    phase = 2.0 * np.pi * (used - ideal) / slope

    angle = 2.0 * np.pi * fref * (ideal - ideal[0])
    cosine = 2.0 / count * np.sum(phase * np.cos(angle))
    sine = 2.0 / count * np.sum(phase * np.sin(angle))
    amplitude = np.hypot(cosine, sine)

    # floor at 1e-15 rad so that a perfect clock gives a finite level
    return 20.0 * float(np.log10(max(amplitude, 1e-15) / 2.0))


def phase_chains(phases):
    """From each edge of phase 0, the next edges of phases 1, 2, 3 and 0, while all four follow."""
    for start in phases[0]:
        chain = [start]
        for k in (1, 2, 3, 0):
            later = phases[k][phases[k] > chain[-1]]
            if later.size == 0:
                return
            chain.append(later[0])
        yield chain


def spacing_error_ps(edge_sets, period):
    """Worst deviation from period / 4 of the spacing between successive phases' falling edges."""
    if len(edge_sets) != 4:
        raise ValueError(f"four phases needed, {len(edge_sets)} given")
    phases = [_edges(f"phase {k}", edges, 1) for k, edges in enumerate(edge_sets)]
    if not (np.isfinite(period) and period > 0):
        raise ValueError("period must be positive")

    deviations = []
    for chain in phase_chains(phases):
        deviations.extend(np.diff(chain) - period / 4.0)
    if not deviations:
        raise ValueError("no whole cycle of four phases")
    return 1e12 * abs(worst(deviations))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = _samples("values", values, 1)
    return float(values[np.argmax(np.abs(values))])
