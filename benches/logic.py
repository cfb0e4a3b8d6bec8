"""Trim controller testbench in Icarus, around the real-number model, at every parameter file of tests/cases/logic."""
import os
import pathlib
import re
import subprocess
import sys

import macro_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
SOURCES = [ROOT / "model" / "sram16x16_model.sv", ROOT / "rtl" / "trim_controller.sv",
           ROOT / "benches" / "logic_tb.sv"]

# made-up parameters for the search's edge cases, each with the first passing code it is made
# for (-1 where no code passes); every other file is a corner's and runs every phase
EDGE_CASES = {
    "edge_pass_at_0": 0,
    "edge_no_pass": -1,
    "edge_pass_at_63": 63,
    "edge_pass_at_62": 62,
}
SUMMARY = ("first_pass", "checks", "reset_unknown", "failures")


class LogicBenchError(Exception):
    pass


def parse_summary(text):
    """The bench's closing figures. Its FAIL and UNKNOWN lines must agree with them."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in SUMMARY:
            continue
        name, value = match.groups()
        if name in figures:
            raise LogicBenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise LogicBenchError(f"unreadable {name}: {value!r}")
        figures[name] = int(value)

    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise LogicBenchError("the bench ended without " + ", ".join(missing))
    if figures["checks"] <= 0:
        raise LogicBenchError("the bench made no check")
    if figures["failures"] < 0 or figures["reset_unknown"] < 0:
        raise LogicBenchError("negative count in the summary")
    if figures["first_pass"] < -1 or figures["first_pass"] > 63:
        raise LogicBenchError(f"first passing code {figures['first_pass']} out of range")

    failed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if failed != figures["failures"]:
        raise LogicBenchError(f"{failed} FAIL lines against failures = {figures['failures']}")
    unknown = sum(1 for line in text.splitlines() if line.startswith("UNKNOWN "))
    if (unknown > 0) != (figures["reset_unknown"] > 0):
        raise LogicBenchError(f"{unknown} UNKNOWN lines against reset_unknown = {figures['reset_unknown']}")
    return figures


def case_files(arguments):
    if arguments:
        files = [pathlib.Path(name) for name in arguments]
    else:
        files = sorted(CASES.glob("*.txt"))
        present = {path.stem for path in files}
        lacking = [name for name in EDGE_CASES if name not in present]
        if lacking:
            raise LogicBenchError("missing edge cases in " + str(CASES) + ": " + ", ".join(lacking))
        if not any(path.stem not in EDGE_CASES for path in files):
            raise LogicBenchError("no corner parameter file in " + str(CASES))
    for path in files:
        if not path.is_file():
            raise LogicBenchError(f"no parameter file {path}")
    return files


def compile_bench(folder):
    binary = folder / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(binary)]
                           + [str(source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise LogicBenchError("the bench does not compile: " + (build.stdout + build.stderr).strip())
    return binary


def run_case(binary, path, folder):
    role = "edge" if path.stem in EDGE_CASES else "corner"
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={path.resolve()}", f"+role={role}"],
                            capture_output=True, text=True)
    (folder / f"{path.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise LogicBenchError(f"{path.name}: the bench stopped: " + (result.stdout + result.stderr).strip()[-500:])
    figures = parse_summary(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line, file=sys.stderr)

    # an edge case whose parameters miss their edge tests something else
    if role == "edge" and figures["first_pass"] != EDGE_CASES[path.stem]:
        print(f"FAIL {path.name}: first passing code {figures['first_pass']}, the case is made for "
              f"{EDGE_CASES[path.stem]}", file=sys.stderr)
        figures["failures"] += 1
    return figures


def main(arguments):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    files = case_files(arguments)
    binary = compile_bench(folder)

    totals = {"checks": 0, "failures": 0, "reset_unknown": 0}
    for path in files:
        figures = run_case(binary, path, folder)
        for name in totals:
            totals[name] += figures[name]

    print(f"cases = {len(files)}")
    print(f"checks = {totals['checks']}")
    print(f"reset_unknown = {totals['reset_unknown']}")
    print(f"failures = {totals['failures']}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
