"""Table of the figures that each run of a signoff sim printed, with the spread of one of them."""
import argparse
import math
import pathlib
import re
import sys

# name = value, as echo and print write it, or with the from, at, targ and trig fields of a measure
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+=.*)?\s*$")
LOGS = ("command.log", "run.log")


class FigureError(Exception):
    pass


def read_figures(path):
    """The last value printed under each name in one run's log; a run that failed has none."""
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            continue
    return figures


def runs(folder):
    """(run name, log path) of every run under `folder`, in order of process, condition and sample."""
    found = []
    for log in sorted(pathlib.Path(folder).glob("**/spec/*/*/*")):
        if log.name in LOGS:
            found.append((f"{log.parent.parent.parent.parent.name}/{log.parent.name}", log))
    if not found:
        raise FigureError(f"no run logs under {folder}")
    return sorted(found, key=lambda run: sample_order(run[0]))


def sample_order(name):
    """Sorts sample 10 after sample 9."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)$", name)]


def spread(values):
    """Mean, sample standard deviation and their ratio; needs two values or more."""
    if len(values) < 2:
        raise FigureError(f"a spread needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if mean == 0:
        raise FigureError("the mean is zero")
    return mean, sigma, sigma / mean


def table(folder, names, spread_of=None):
    rows = [("run",) + tuple(names)]
    collected = []
    for run, log in runs(folder):
        figures = read_figures(log)
        rows.append((run,) + tuple(f"{figures[name]:g}" if name in figures else "failed" for name in names))
        if spread_of is not None and spread_of in figures:
            collected.append(figures[spread_of])
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    if spread_of is not None:
        mean, sigma, ratio = spread(collected)
        lines.append(f"{spread_of}: {len(collected)} runs, mean {mean:.2f}, sigma {sigma:.2f}, "
                     f"sigma/mean {ratio * 100:.2f}%")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--spread", help="print mean, sigma and sigma/mean of this figure")
    arguments = parser.parse_args()
    try:
        print(table(arguments.folder, arguments.names, arguments.spread))
    except (FigureError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
