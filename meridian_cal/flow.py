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

# hold (in[0]) and rst_n (in[4]) are asynchronous to both clocks, so the SDC
# bounds them with set_max_delay instead of an input delay. check_setup reports
# both as missing set_input_delay, and no other input may be.
ASYNCHRONOUS_INPUTS = ("in[0]", "in[4]")

_SECTION = re.compile(r"^slack (\S+) (\S+)\s*$")
_GROUP = re.compile(r"^(\S.*?)\s+(\S+)\s*$")
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_CELLS = re.compile(r"^cells (\d+)\s*$", re.MULTILINE)
_SPEF = re.compile(r"^parasitics from (\S+)\s*$", re.MULTILINE)
_ANNOTATION = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
_NO_NET = re.compile(r"^no net (\S+)\s*$", re.MULTILINE)
_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.\s*$")
_NO_INPUT_DELAY = "input port missing set_input_delay"
CHECK_START = "constraint check"
CHECK_END = "end of constraint check"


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


def annotation(text):
    """Unannotated and partially unannotated drivers, each listed by name.

    The report is report_parasitic_annotation -report_unannotated, in which a
    partially unannotated driver is followed by its unannotated loads.
    """
    found = {}
    names = None
    for line in text.splitlines():
        match = _ANNOTATION.match(line)
        if match:
            kind = "partial" if match.group(2) else "whole"
            if kind in found:
                raise MeasureError(f"the annotation report shows {kind} gaps twice")
            names = []
            found[kind] = (int(match.group(1)), names)
        elif names is None or not line.strip() or not line.startswith(" "):
            names = None
        elif not (kind == "partial" and line.startswith("  ")):
            names.append(line.strip())
    if set(found) != {"whole", "partial"}:
        raise MeasureError("no complete parasitic annotation report")
    for kind, (count, names) in found.items():
        if len(names) != count:
            raise MeasureError(f"the annotation report counts {count} {kind} gaps "
                               f"but lists {len(names)}")
    return found["whole"][1], found["partial"][1]


def annotation_gaps(text):
    """Drivers on a net that the routed SPEF leaves without parasitics, in whole or in part.

    OpenSTA also counts an output with no net at all, such as a CTS dummy
    load's or a tie cell's unused pin. The sign-off script lists those from
    the database, and only they are let through.
    """
    match = _SPEF.search(text)
    if not match:
        raise MeasureError("the timing did not read a routed SPEF")
    unannotated, partial = annotation(text)
    unconnected = {name.replace("\\", "") for name in _NO_NET.findall(text)}
    gaps = [name for name in unannotated if name.replace("\\", "") not in unconnected]
    return gaps + partial


def constraint_gaps(text):
    """What check_setup finds wrong with the constraints, less the asynchronous inputs."""
    lines = text.splitlines()
    try:
        start = lines.index(CHECK_START)
        end = lines.index(CHECK_END, start)
    except ValueError:
        raise MeasureError("no complete check_setup report in the sign-off log") from None
    findings = []
    for line in lines[start + 1:end]:
        match = _WARNING.match(line)
        if match:
            findings.append((int(match.group(1)), match.group(2), []))
        elif line.startswith(" ") and line.strip() and findings:
            findings[-1][2].append(line.strip())
        elif line.strip():
            raise MeasureError(f"unreadable check_setup line {line.strip()!r}")
    gaps = []
    for count, what, names in findings:
        if len(names) != count:
            raise MeasureError(f"check_setup counts {count} {what} but lists {len(names)}")
        if what.replace("ports", "port") == _NO_INPUT_DELAY:
            names = [name for name in names if name not in ASYNCHRONOUS_INPUTS]
        gaps += [f"{what}: {name}" for name in names]
    return gaps


def cell_count(text):
    """Cells of the routed design, without fillers and taps."""
    match = _CELLS.search(text)
    if not match:
        raise MeasureError("no cell count in the sign-off log")
    return int(match.group(1))


def cores():
    """Cores for the flow, NUM_CORES if the environment sets it."""
    available = len(os.sched_getaffinity(0))
    requested = os.environ.get("NUM_CORES")
    if requested:
        try:
            count = int(requested)
        except ValueError:
            raise MeasureError(f"NUM_CORES is not a number: {requested!r}") from None
        return max(1, min(count, available))
    return max(1, min(MAX_CORES, available))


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


def build():
    """Run every stage of the flow from a clean build folder."""
    # Clear the build folders, because the flow's make rules do not follow a
    # change to config.mk or post_cts.tcl
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    make_log = WORK / "make.log"
    make_log.write_text("")

    log(f"ORFS in {os.environ['FLOW_HOME']}, {cores()} cores, build in {WORK}")
    for stage in STAGES:
        run_stage(stage, make_log)


def figures():
    """Setup slack, hold slack and route violations of the routed design."""
    variables = flow_variables("RESULTS_DIR", "LOG_DIR", "SDC_FILE",
                               "SLOW_LIB_FILES", "FAST_LIB_FILES")

    # Refuse to time without the routed parasitics
    spef = Path(variables["RESULTS_DIR"]) / "6_final.spef"
    if not spef.is_file():
        raise MeasureError(f"{spef} is missing, so the timing would rest on parasitics "
                           "estimated after placement")

    # Time the routed design
    signoff_log = WORK / "signoff.log"
    text = run_signoff(variables, signoff_log)
    log(f"timing of the routed design in {signoff_log}")

    # Check the annotation and the constraints
    gaps = annotation_gaps(text)
    if gaps:
        raise MeasureError(f"the SPEF leaves {len(gaps)} drivers without parasitics: "
                           f"{', '.join(gaps[:5])}")
    gaps = constraint_gaps(text)
    if gaps:
        raise MeasureError(f"check_setup finds {len(gaps)} gaps: {'; '.join(gaps[:5])}")

    # Read the slack and the violations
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
    return setup, hold, violations


def main():
    try:
        check_tools()
        build()
        setup, hold, violations = figures()
    except MeasureError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
