"""Waveform measurements shared by the macro benches.

Every function raises MeasureError rather than return a guess: a missing
trace, an edge that never comes or a level between the rails is a failed
measurement, never a zero.
"""
import math


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Traces from ngspice `wrdata` with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no time column in the header")
    traces = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: '{text}' is not a number") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {text}")
            traces[name].append(value)
    if len(traces["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return traces


def trace(traces, name):
    if name not in traces:
        raise MeasureError(f"no trace {name}")
    return traces[name]


def value_at(time, values, when):
    """Linear interpolation of values at time `when`."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} outside the run ({time[0]:g} to {time[-1]:g})")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, edge, after=None, before=None):
    """First time after `after` that values cross `level` on a 'rise' or 'fall' edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    start = time[0] if after is None else after
    stop = time[-1] if before is None else before
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index - 1] > stop:
            break
        first, second = values[index - 1], values[index]
        if edge == "rise" and not (first < level <= second):
            continue
        if edge == "fall" and not (first > level >= second):
            continue
        share = (level - first) / (second - first)
        when = time[index - 1] + share * (time[index] - time[index - 1])
        if start <= when <= stop:
            return when
    raise MeasureError(f"no {edge} through {level:g} between {start:g} and {stop:g}")


def logic_level(value, vdd):
    """1 or 0 within 10% of a rail, else None (unknown)."""
    if value >= 0.9 * vdd:
        return 1
    if value <= 0.1 * vdd:
        return 0
    return None


def read_word(traces, names, when, vdd):
    """Bits of a bus at `when`, bit 0 first in `names`; None where a bit is unknown."""
    time = trace(traces, "time")
    word = 0
    for bit, name in enumerate(names):
        level = logic_level(value_at(time, trace(traces, name), when), vdd)
        if level is None:
            return None
        word |= level << bit
    return word


def bit_errors(expected, read, width=16):
    """Bits that differ; an unknown word counts every bit."""
    if read is None:
        return width
    return bin((expected ^ read) & ((1 << width) - 1)).count("1")


def signed_differential(traces, bl, blb, when, stored):
    """Bitline differential at `when`, positive when it points at the stored bit."""
    time = trace(traces, "time")
    difference = value_at(time, trace(traces, bl), when) - value_at(time, trace(traces, blb), when)
    if stored not in (0, 1):
        raise MeasureError(f"stored bit must be 0 or 1, not {stored}")
    return difference if stored == 1 else -difference


def supply_energy(traces, current, vdd, start, stop):
    """Energy drawn from a supply of voltage vdd between start and stop.

    ngspice gives a source's current flowing into its + terminal, so the
    supply delivers -i.
    """
    if stop <= start:
        raise MeasureError("energy window is empty or reversed")
    time = trace(traces, "time")
    values = trace(traces, current)
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    charge = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        charge += 0.5 * (i0 + i1) * (t1 - t0)
    return -charge * vdd
