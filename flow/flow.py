"""trim_controller through the stock OpenROAD flow on sky130hd, timed one corner at a time."""
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
SLACK_SCRIPT = FLOW / "slack.tcl"
DESIGN = "trim_controller"
PLATFORM = "sky130hd"

# corner name, the config's Liberty variable, the kit's extraction rules
CORNERS = [("slow", "SLOW_LIB_FILES", "max"), ("fast", "FAST_LIB_FILES", "min")]
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

MAKE_TIMEOUT_S = 45 * 60
SLACK_TIMEOUT_S = 10 * 60


class FlowError(Exception):
    pass


# Report parsing

def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log and its final DRC report.

    The log's last count and the report's entries must agree.
    """
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.M)
    if not counts:
        raise FlowError("the routing log holds no violation count")
    count = int(counts[-1])
    entries = 0
    for line in drc_report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not re.match(r"^\s+(srcs:|bbox = )", line):
            raise FlowError(f"unparsed line in the DRC report: {line.strip()!r}")
    if entries != count:
        raise FlowError(f"the routing log counts {count} violations and the DRC report lists {entries}")
    return count


def antenna_violations(log):
    """Nets that break an antenna rule, from the last check in a log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", log, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations", log, re.M)
    if not nets or not pins:
        raise FlowError("the log holds no antenna check")
    if int(nets[-1]) == 0 and int(pins[-1]) != 0:
        raise FlowError("the antenna check counts pin violations on no net")
    return int(nets[-1])


def slack_figures(output):
    """The FLOW lines that slack.tcl prints, as numbers."""
    if not re.search(r"^FLOW end$", output, re.M):
        raise FlowError("the slack script did not finish")
    figures = {}
    for name in ("period_ns", "setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        found = re.findall(rf"^FLOW {name} (\S+)$", output, re.M)
        if len(found) != 1:
            raise FlowError(f"the slack script printed {len(found)} values of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[0]!r}") from None
        # an unconstrained design reports a slack of about 1e30
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{name} = {found[0]} is no timed figure")
        figures[name] = value
    return figures


def derate_pct(sdc):
    """The on-chip-variation derate, in percent, from an SDC written by the timer.

    The figure is the smallest of the early and late derates on cell and net delays.
    A kind of delay with no derate counts as 0%.
    """
    least = {(side, kind): 0.0 for side in ("early", "late") for kind in ("cell", "net")}
    found = {key: [] for key in least}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        kinds = [flag[1:-6] for flag in flags if flag in ("-cell_delay", "-net_delay")] or ["cell", "net"]
        if len(sides) != 1 or len(values) != 1 or "-cell_check" in flags:
            raise FlowError(f"unparsed derate: {line.strip()!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unparsed derate: {line.strip()!r}") from None
        for kind in kinds:
            found[(sides[0], kind)].append(factor)
    for (side, kind), factors in found.items():
        if factors:
            # the weakest derate of each kind binds
            least[(side, kind)] = min((1 - factor if side == "early" else factor - 1) for factor in factors) * 100
    return round(min(least.values()), 6)


def cell_usage(report_log):
    """Standard cells other than fill and taps, and the design area, from the final report's log."""
    match = re.search(r"^Cell type report:\s+Count\s+Area\n((?:  \S.*\n)+)", report_log, re.M)
    if not match:
        raise FlowError("the final report holds no cell type report")
    rows = {}
    for line in match.group(1).splitlines():
        row = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+([\d.]+)", line)
        if not row:
            raise FlowError(f"unparsed line in the cell type report: {line.strip()!r}")
        rows[row[1]] = int(row[2])
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    count = rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)
    area = re.findall(r"^Design area ([\d.]+) um\^2 [\d.]+% utilization\.$", report_log, re.M)
    if not area:
        raise FlowError("the final report holds no design area")
    return count, float(area[-1])


def corner_library(config, variable):
    """The Liberty file that config.mk gives one corner."""
    found = re.findall(rf"^export {variable} = \$\(SKY130_LIBS\)/(\S+\.lib)\s*$", config, re.M)
    if len(found) != 1:
        raise FlowError(f"config.mk gives no single {variable}")
    return found[0]


# Running

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def tail(path, lines=30):
    text = path.read_text(errors="replace") if path.is_file() else ""
    return "\n".join(text.splitlines()[-lines:])


def environment(folder):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    # Yosys's abc hangs with a long TMPDIR, and the tools keep no settings between runs
    env.update({"TMPDIR": "/tmp", "HOME": str(home), "NUM_CORES": "1", "PROJECT_ROOT": str(ROOT)})
    return env


def run_flow(folder, env):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = folder / "make.log"
    command = ["make", "-f", str(pathlib.Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with log.open("w") as out:
        try:
            result = subprocess.run(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=MAKE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {MAKE_TIMEOUT_S} s; see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow failed (make exit {result.returncode}); see {log}:\n{tail(log)}")
    return {kind: work / kind / PLATFORM / DESIGN / "base" for kind in ("logs", "reports", "results")}


def run_slack(folder, env, corner, library, rules, odb):
    out = folder / "timing" / corner
    out.parent.mkdir(parents=True, exist_ok=True)
    pdk = pathlib.Path(env["PDK_ROOT"])
    corner_env = dict(env, FLOW_LIB=str(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / library),
                      FLOW_ODB=str(odb), FLOW_RULES=str(pdk / RCX_RULES.format(rules)), FLOW_SDC=str(SDC),
                      FLOW_OUT=str(out))
    for name in ("FLOW_LIB", "FLOW_RULES"):
        if not pathlib.Path(corner_env[name]).is_file():
            raise FlowError(f"missing {corner_env[name]}")
    log = out.with_suffix(".log")
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
                                cwd=folder, env=corner_env, capture_output=True, text=True, timeout=SLACK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner ran past {SLACK_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed; see {log}:\n{tail(log)}")
    figures = slack_figures(result.stdout)
    figures["antenna_violations"] = antenna_violations(result.stdout)
    if figures["antenna_violations"] != figures["antenna_nets"]:
        raise FlowError(f"the antenna check at the {corner} corner returned {figures['antenna_nets']:g} "
                        f"and logged {figures['antenna_violations']}")
    problems = read(out.with_name(f"{corner}.check_setup.rpt")).strip()
    if problems:
        raise FlowError(f"check_setup at the {corner} corner is not clean:\n{problems}")
    figures["derate_pct"] = derate_pct(read(out.with_name(f"{corner}.sdc")))
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(folder)
    config = read(CONFIG)
    libraries = {corner: corner_library(config, variable) for corner, variable, _ in CORNERS}

    paths = run_flow(folder, env)
    routed = route_violations(read(paths["logs"] / "5_2_route.log"), read(paths["reports"] / "5_route_drc.rpt"))
    flow_antenna = antenna_violations(read(paths["logs"] / "5_2_route.log"))
    cells, area = cell_usage(read(paths["logs"] / "6_report.log"))

    timing = {}
    for corner, _, rules in CORNERS:
        timing[corner] = run_slack(folder, env, corner, libraries[corner], rules, paths["results"] / "6_final.odb")
    periods = {figures["period_ns"] for figures in timing.values()}
    derates = {figures["derate_pct"] for figures in timing.values()}
    if len(periods) != 1 or len(derates) != 1:
        raise FlowError("the corners read different constraints")

    print(f"route_violations = {routed}")
    print(f"antenna_violations = {max(flow_antenna, *(t['antenna_violations'] for t in timing.values()))}")
    print(f"period_ns = {periods.pop():g}")
    print(f"derate_pct = {derates.pop():g}")
    for corner, _, _ in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
