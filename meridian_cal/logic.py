"""Logic bench and reset test in Icarus."""

import os
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meridian_cal import measure, model

PARAMETERS = Path("tests/cases/model_parameters_tt.json")
RTL = ("rtl/sar.sv", "rtl/counter.sv", "rtl/meridian_logic.sv")
BENCH = "benches/logic_tb.sv"
TOP = "logic_tb"
DEFAULT_FOLDER = Path("build/logic")
SEED = 4392
SPREAD_CASES = 128
ROUNDING_CODES = 48
LOWEST_CODE = 8
HIGHEST_CODE = 119
ROUNDING_FRACTION = 0.1
SIMULATION_SECONDS = 300


@dataclass
class Case:
    kind: str
    target_hz: float
    table: list
    code: int


def log(text):
    print(f"logic: {text}", flush=True)


def frequency_at(params, position, half):
    """DCO frequency at a fractional code, linear between the two codes around it."""
    lower = int(np.floor(position))
    fraction = position - lower
    f_lower = model.frequency(params, lower, half)
    if fraction == 0:
        return f_lower
    return f_lower + fraction * (model.frequency(params, lower + 1, half) - f_lower)


def targets(params, rng):
    """Targets spread over the codes, then 0.1 code either side of the centres and rounding points.

    The centre of code k is f(k) with HALF on. The rounding point between
    codes k - 1 and k is f(k) with HALF off, where the trial at code k turns,
    so a target just above it ends on k - 1 and one just below on k.
    """
    chosen = [("spread", frequency_at(params, position, True))
              for position in rng.uniform(LOWEST_CODE, HIGHEST_CODE, SPREAD_CASES)]
    codes = rng.choice(np.arange(LOWEST_CODE + 1, HIGHEST_CODE + 1), ROUNDING_CODES, replace=False)
    for code in sorted(int(code) for code in codes):
        for kind, half in (("centre", True), ("rounding", False)):
            for side in (-ROUNDING_FRACTION, ROUNDING_FRACTION):
                chosen.append((kind, frequency_at(params, code + side, half)))
    return chosen


def make_cases(params, seed=SEED):
    """Cases with a drawn decision table each, and the model's final code for that table."""
    rng = np.random.default_rng(seed)
    cases = []
    for kind, target_hz in targets(params, rng):
        table = model.decision_table(params, target_hz, rng)
        code = model.sar(lambda trial: table[trial])
        cases.append(Case(kind, target_hz, table, code))
    return cases


def table_bits(table):
    """The table as 128 binary digits, code 127 first."""
    return "".join("1" if table[code] else "0" for code in reversed(range(len(table))))


def write_cases(folder, params, cases):
    """Files that the bench reads, and a list of the cases by index."""
    lines = [str(len(cases))] + [f"{case.code} {table_bits(case.table)}" for case in cases]
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    periods = [str(round(1e12 / model.frequency(params, code))) for code in range(1 << model.BITS)]
    (folder / "dco_periods_ps.txt").write_text("\n".join(periods) + "\n")
    rows = ["index,kind,target_mhz,code"]
    rows += [f"{index},{case.kind},{case.target_hz / 1e6:.6f},{case.code}"
             for index, case in enumerate(cases)]
    (folder / "cases.csv").write_text("\n".join(rows) + "\n")


def read_figure(text, name):
    """The one non-negative whole figure of this name in a bench's output."""
    values = measure.parse_figures(text).get(name, [])
    if len(values) != 1:
        raise measure.MeasureError(f"{len(values)} values of {name} where one was expected")
    value = values[0]
    if value < 0 or value != int(value):
        raise measure.MeasureError(f"{name} = {value:g} is not a count")
    return int(value)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise measure.MeasureError(f"{name} is not on PATH")
    return path


def compile_bench(folder):
    executable = folder / "logic_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(executable), BENCH, *RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        for line in (result.stdout + result.stderr).splitlines()[:20]:
            log(line)
        raise measure.MeasureError(f"iverilog exited with {result.returncode}")
    return executable


def simulate(folder, executable, name, options=()):
    """Run vvp, echoing its lines as they come, and return its output."""
    command = [tool("vvp"), "-n", str(executable), f"+cases={folder / 'cases.txt'}",
               f"+periods={folder / 'dco_periods_ps.txt'}", *options]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(SIMULATION_SECONDS, stop)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if not is_figure(line):
                log(f"{name}: {line.rstrip()}")
        process.wait()
    finally:
        timer.cancel()
    text = "".join(lines)
    (folder / f"{name}.log").write_text(text)
    if expired.is_set():
        raise measure.MeasureError(f"vvp ({name}) had not finished after {SIMULATION_SECONDS} s")
    if process.returncode != 0:
        raise measure.MeasureError(f"vvp ({name}) exited with {process.returncode}")
    return text


def is_figure(line):
    try:
        return bool(measure.parse_figures(line))
    except measure.MeasureError:
        return True


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meridian_cal.logic", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
        folder.mkdir(parents=True, exist_ok=True)

        # Write the cases
        params = model.Parameters.load(PARAMETERS)
        cases = make_cases(params)
        write_cases(folder, params, cases)
        log(f"{len(cases)} cases from {PARAMETERS}, written to {folder}")

        # Compile, then run the bench and the reset test
        executable = compile_bench(folder)
        log("compiled the bench and the RTL")

        bench_output = simulate(folder, executable, "bench")
        failures = read_figure(bench_output, "failures")
        reset_output = simulate(folder, executable, "reset", ["+reset"])
        unknown = read_figure(reset_output, "unknown_outputs")
    except measure.MeasureError as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
