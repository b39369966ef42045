"""Stock OpenROAD flow of the logic and its sign-off figures."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from meridian_cal.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SCRIPT = ROOT / "flow" / "signoff.tcl"
WORK = ROOT / "build" / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
MAX_CORES = 4

_SECTION = re.compile(r"^slack (\S+) (\S+)\s*$")
_GROUP = re.compile(r"^(\S.*?)\s+(\S+)\s*$")
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.", re.MULTILINE)
_CELLS = re.compile(r"^cells (\d+)\s*$", re.MULTILINE)


def log(text):
    print(f"flow: {text}", flush=True)


def corner_slacks(text):
    """Slack of each path group, by corner and check, from the sign-off log.

    Each table follows a line 'slack CORNER CHECK' and is OpenSTA's
    report_checks -format slack_only, ended by a blank line.
    """
    slacks = {}
    lines = iter(text.splitlines())
    for line in lines:
        match = _SECTION.match(line)
        if not match:
            continue
        key = match.groups()
        if key in slacks:
            raise MeasureError(f"slack of {key[0]} {key[1]} reported twice")
        slacks[key] = _slack_table(lines, *key)
    return slacks


def _slack_table(lines, corner, check):
    groups = {}
    for line in lines:
        stripped = line.strip()
        if stripped == "No paths found.":
            raise MeasureError(f"no {check} paths at the {corner} corner")
        if not stripped:
            if groups:
                break
            continue
        if stripped.split() == ["Group", "Slack"] or set(stripped) == {"-"}:
            continue
        match = _GROUP.match(stripped)
        try:
            group, value = match.groups()
            slack = float(value)
        except (AttributeError, ValueError):
            raise MeasureError(f"unreadable {check} slack at {corner}: {stripped!r}") from None
        if not math.isfinite(slack):
            raise MeasureError(f"{check} slack of {group} at {corner} is not finite")
        groups[group] = slack
    if not groups:
        raise MeasureError(f"empty {check} table at the {corner} corner")
    return groups


def worst_slack(slacks, check, corners=CORNERS):
    """Least slack of a check over every path group of the given corners."""
    values = []
    for corner in corners:
        groups = slacks.get((corner, check))
        if not groups:
            raise MeasureError(f"no {check} slack at the {corner} corner")
        values.extend(groups.values())
    return min(values)


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = _VIOLATIONS.findall(text)
    if not counts:
        raise MeasureError("the detailed router reported no violation count")
    return int(counts[-1])


def unannotated_nets(text):
    """Drivers whose nets the SPEF covers only in part."""
    match = _PARTIAL.search(text)
    if not match:
        raise MeasureError("no parasitic annotation report")
    return int(match.group(1))


def cell_count(text):
    """Cells of the routed design, without fillers and taps."""
    match = _CELLS.search(text)
    if not match:
        raise MeasureError("no cell count in the sign-off log")
    return int(match.group(1))


def cores():
    return max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))


def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasureError(f"not on the path: {', '.join(missing)}")


def make_command(*targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={cores()}", *targets]


def flow_environment():
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    return environment


def run_stage(stage, log_file):
    started = time.monotonic()
    with open(log_file, "a") as handle:
        handle.write(f"\n==== {stage}\n")
        handle.flush()
        status = subprocess.run(make_command(stage), cwd=WORK, env=flow_environment(),
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_file.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise MeasureError(f"make {stage} failed with status {status}, see {log_file}")
    log(f"{stage} done in {time.monotonic() - started:.0f} s")


def flow_variables(*names):
    """Values of the flow's variables, as the design's configuration sets them."""
    result = subprocess.run(make_command(*[f"print-{name}" for name in names]), cwd=WORK,
                            env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasureError(f"the flow does not set {', '.join(missing)}")
    return values


def run_signoff(variables, log_file):
    environment = flow_environment()
    environment.update(variables)
    with open(log_file, "w") as handle:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                cwd=WORK, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log_file.read_text(errors="replace")
    if status != 0:
        print("\n".join(text.splitlines()[-20:]), file=sys.stderr)
        raise MeasureError(f"the sign-off script failed with status {status}, see {log_file}")
    return text


def main():
    check_tools()

    # Clear the build folders, because the flow's make rules do not follow a
    # change to config.mk or post_cts.tcl
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    make_log = WORK / "make.log"
    make_log.write_text("")

    # Run the flow
    log(f"ORFS in {os.environ['FLOW_HOME']}, {cores()} cores, build in {WORK}")
    for stage in STAGES:
        run_stage(stage, make_log)

    # Time the routed design
    variables = flow_variables("RESULTS_DIR", "LOG_DIR", "SDC_FILE", "PLATFORM_DIR",
                               "SLOW_LIB_FILES", "FAST_LIB_FILES")
    signoff_log = WORK / "signoff.log"
    text = run_signoff(variables, signoff_log)
    log(f"timing of the routed design in {signoff_log}")

    # Read the figures
    if "parasitics from" in text:
        gaps = unannotated_nets(text)
        if gaps:
            raise MeasureError(f"the SPEF leaves {gaps} nets in part without parasitics")
    else:
        log("no SPEF from the flow, so parasitics are estimated from placement")
    slacks = corner_slacks(text)
    setup = worst_slack(slacks, "setup")
    hold = worst_slack(slacks, "hold")
    route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
    try:
        violations = route_violations(route_log.read_text(errors="replace"))
    except FileNotFoundError:
        raise MeasureError(f"{route_log} is missing") from None
    log(f"{cell_count(text)} cells without fillers and taps")
    for corner in CORNERS:
        log(f"{corner}: setup {worst_slack(slacks, 'setup', [corner]):.3f} ns, "
            f"hold {worst_slack(slacks, 'hold', [corner]):.3f} ns")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
