#!/usr/bin/env python3
"""Prints the CPU time of every bench run that the last sign-off run left in build/signoff/NAME,
the planted faults' reruns included.

Command benches print bench_cpu_s themselves (their own and their simulations' CPU time).
Deck benches end with ngspice's `rusage all`, whose elapsed time stands for CPU time
because every run has one thread. A run that printed neither is listed as unknown.
"""
import pathlib
import re
import sys

COMMAND = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$", re.M)
DECK = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
RUN_LOGS = ("command.log", "run.log")


def run_seconds(folder):
    command = folder / "command.log"
    if command.is_file():
        found = COMMAND.findall(command.read_text(errors="replace"))
        return float(found[-1]) if found else None
    deck = folder / "run.log"
    if deck.is_file():
        found = DECK.findall(deck.read_text(errors="replace"))
        return float(found[-1]) if found else None
    return None


def runs_by_bench(root):
    """{label: [run folders]}. A run folder is spec/BENCH/RUN, at the top of root or inside a
    planted fault's copy; the label is the bench, after the fault's folder for a fault's rerun."""
    root = pathlib.Path(root)
    groups = {}
    folders = sorted({log.parent for name in RUN_LOGS for log in root.rglob(name)})
    for folder in folders:
        parts = folder.relative_to(root).parts
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        prefix = [part for part in parts[:-3] if part != "run"]
        label = "/".join(prefix + [parts[-2]])
        groups.setdefault(label, []).append(folder)
    return groups


def report(root):
    """The report's lines and the total CPU seconds of the runs that printed their time."""
    groups = runs_by_bench(root)
    if not groups:
        raise ValueError(f"no bench run under {root}")
    width = max(12, max(len(label) for label in groups))
    lines = [f"{'bench':<{width}} {'runs':>5} {'CPU s total':>13} {'CPU s largest':>15} {'unknown':>9}"]
    total = 0.0
    for label, runs in sorted(groups.items()):
        seconds = [run_seconds(run) for run in runs]
        known = [s for s in seconds if s is not None]
        total += sum(known)
        lines.append(f"{label:<{width}} {len(runs):>5} {sum(known):>13.0f} {max(known, default=0):>15.0f}"
                     f" {len(seconds) - len(known):>9}")
    lines.append(f"{'all runs':<{width}} {total:>19.0f} s, {total / 60:.1f} CPU-minutes")
    return lines, total


def main(root):
    try:
        lines, _ = report(root)
    except ValueError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram16x16"))
