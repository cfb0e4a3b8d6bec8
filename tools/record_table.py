#!/usr/bin/env python3
"""Prints an RST table of chosen figures from every run of one bench in a signoff sim folder.

usage: record_table.py FOLDER BENCH FIGURE [FIGURE ...]

Each run's printed figures ("name = number") come from its command.log (command benches) or
run.log (decks). A run that printed none of a figure, or whose log is missing, fails the table.
"""
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)


class RecordError(Exception):
    pass


def run_figures(folder):
    """Every figure a run printed, the last value of each."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.is_file():
            return {key: float(value) for key, value in FIGURE.findall(log.read_text(errors="replace"))}
    raise RecordError(f"{folder}: no command.log or run.log")


def table(folder, bench, figures):
    runs = sorted(p for p in (pathlib.Path(folder) / "spec" / bench).glob("*") if p.is_dir())
    if not runs:
        raise RecordError(f"{folder}: no runs of {bench}")
    rows = []
    for run in runs:
        values = run_figures(run)
        missing = [f for f in figures if f not in values]
        if missing:
            raise RecordError(f"{run}: no {', '.join(missing)}")
        rows.append([run.name] + [f"{values[f]:.4g}" for f in figures])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - run"]
    lines += [f"     - {f}" for f in figures]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(argv[1], argv[2], argv[3:]))
    except RecordError as error:
        print(f"record_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
