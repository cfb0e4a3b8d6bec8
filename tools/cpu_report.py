#!/usr/bin/env python3
"""Prints the CPU time of every bench run that the last sign-off run left in build/signoff/NAME/spec.

Command benches print bench_cpu_s themselves (their own and their simulations' CPU time).
Deck benches end with ngspice's `rusage all`, whose elapsed time stands for CPU time
because every run has one thread. A run that printed neither is listed as unknown.
"""
import pathlib
import re
import sys

COMMAND = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$", re.M)
DECK = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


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


def main(root):
    spec = pathlib.Path(root) / "spec"
    if not spec.is_dir():
        print(f"cpu report: no {spec}", file=sys.stderr)
        return 1
    print("bench        runs   CPU s total   CPU s largest   unknown")
    total = 0.0
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        seconds = [run_seconds(run) for run in runs]
        known = [s for s in seconds if s is not None]
        total += sum(known)
        print(f"{bench.name:<12} {len(runs):>4} {sum(known):>13.0f} {max(known, default=0):>15.0f} {len(seconds) - len(known):>9}")
    print(f"all benches  {total:>18.0f} s, {total / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram16x16"))
