#!/usr/bin/env python3
"""Delay-line figures from the table that benches/delay.sp writes in its run folder."""

import math
import os
import sys

CODES = 64
SEGMENT = 16
TABLE = "delays.txt"
HEADER = ["code", "delay_ps", "wler_ps"]
NO_PULSE = "-"


class TableError(Exception):
    pass


def read_table(path):
    """Return (delays, wordline) as two lists indexed by code, in ps.

    wordline is None at a code where wler never rose before sae."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {' '.join(HEADER)}")

    rows = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise TableError(f"{path}: row {' '.join(fields)} has {len(fields)} fields")
        try:
            code = int(fields[0])
            delay = float(fields[1])
            wordline = None if fields[2] == NO_PULSE else float(fields[2])
        except ValueError as error:
            raise TableError(f"{path}: row {' '.join(fields)}: {error}") from error
        if code in rows:
            raise TableError(f"{path}: code {code} appears twice")
        if not 0 <= code < CODES:
            raise TableError(f"{path}: code {code} out of range")
        for value in (delay, wordline):
            if value is not None and (not math.isfinite(value) or value <= 0):
                raise TableError(f"{path}: code {code} has a failed measure ({value})")
        rows[code] = (delay, wordline)

    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise TableError(f"{path}: codes missing: {missing}")
    delays = [rows[code][0] for code in range(CODES)]
    wordline = [rows[code][1] for code in range(CODES)]
    return delays, wordline


def steps(delays):
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def fine_lsb(delays):
    """Mean of the 60 steps inside the fine segments."""
    inside = [step for code, step in enumerate(steps(delays)) if code % SEGMENT != SEGMENT - 1]
    lsb = sum(inside) / len(inside)
    if lsb <= 0:
        raise TableError(f"mean fine step {lsb} ps is not positive")
    return lsb


def boundaries(delays):
    """Coarse-boundary steps (15 to 16, 31 to 32, 47 to 48) in fine LSB."""
    lsb = fine_lsb(delays)
    return {code: (delays[code + 1] - delays[code]) / lsb
            for code in range(SEGMENT - 1, CODES - 1, SEGMENT)}


def wordline_codes(wordline):
    """Codes at which wler rose. Since D grows with the code and the replica
    does not, they must run without a gap from the first one up to 63."""
    present = [code for code, value in enumerate(wordline) if value is not None]
    if not present or present[-1] != CODES - 1:
        raise TableError("wler never rose at code 63")
    if present != list(range(present[0], CODES)):
        raise TableError(f"wler rose at codes {present}, with a gap")
    return present


def figures(delays, wordline):
    if len(delays) != CODES or len(wordline) != CODES:
        raise TableError(f"need {CODES} codes")
    if delays[0] <= 0:
        raise TableError("D(0) is not positive")
    bounds = boundaries(delays)
    present = wordline_codes(wordline)
    replica = [wordline[code] for code in present]
    result = {
        "min_step_ps": min(steps(delays)),
        "boundary_min_lsb": min(bounds.values()),
        "boundary_max_lsb": max(bounds.values()),
        "range_ratio": delays[-1] / delays[0],
        "lsb_ps": fine_lsb(delays),
        "step_fine_ps": (delays[15] - delays[0]) / 15,
        "step_coarse0_ps": (delays[16] - delays[0]) / 16,
        "step_coarse1_ps": (delays[32] - delays[0]) / 32,
        "d0_ps": delays[0],
        "d63_ps": delays[-1],
        "wler_ps": sum(replica) / len(replica),
        "wler_spread_ps": max(replica) - min(replica),
        "wler_first_code": present[0],
    }
    for code, value in bounds.items():
        result[f"boundary_{code}_{code + 1}_lsb"] = value
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("delay_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        delays, wordline = read_table(os.path.join(folder, TABLE))
        result = figures(delays, wordline)
    except TableError as error:
        print(f"delay_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
