"""Datasheet plots."""

import argparse
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meridian_cal import measure, model, review

CONFIG = Path("signoff/meridian_cal.toml")
PLOTS = Path("doc/plots")
TARGET_HZ = 433.92e6
CODE_COLUMNS = tuple(f"v(code{bit})" for bit in range(model.BITS - 1, -1, -1))
SEARCH_COLUMNS = ("time", "v(ref)", "v(rst_n)", "v(done)") + CODE_COLUMNS + (
    "v(half)", "v(xdut.hold)", "v(xdut.va)", "v(xdut.vb)", "v(xdut.comp_clk)")
TRACE_STEP_S = 2e-9
THRESHOLD_CORNERS = ("ss_cold", "ff_hot")
SEARCH_RECORD = "doc/records/search_tt.csv"
SOURCES = {"threshold": "build/signoff/meridian_cal", "search": SEARCH_RECORD,
           "pins": SEARCH_RECORD,
           "ripple_phases": "doc/records/review_phases.txt",
           "residual": "tests/cases/model_parameters_tt.json"}

Decision = namedtuple("Decision", "time code difference")
Phase = namedtuple("Phase", "code shift failure")


def spec_limits(name, config=CONFIG):
    """Lower and upper limit of a spec row, None where the row sets none."""
    try:
        settings = tomllib.loads(Path(config).read_text())
        specs = list(settings.get("spec", []))
        if "include" in settings:
            specs += tomllib.loads(Path(settings["include"]).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"{config}: unreadable configuration ({error})") from None
    for spec in specs:
        if spec.get("name") == name:
            return spec.get("min"), spec.get("max")
    raise measure.MeasureError(f"{config} has no spec row {name}")


# Search

def require(data, names=SEARCH_COLUMNS):
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasureError(f"the search has no {', '.join(missing)}")


def read_search(folder):
    path = Path(folder) / "search.dat"
    data = measure.read_table(path)
    try:
        require(data)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return data


def release(data):
    """Supply, taken as the top of RST_N, and the time RST_N rises through half of it."""
    require(data, ("time", "v(rst_n)"))
    vdd = float(np.max(data["v(rst_n)"]))
    return vdd, measure.first_crossing(data["time"], data["v(rst_n)"], vdd / 2, "rise")


def decisions(data):
    """Time from reset release, trial code and VA - VB at each rising COMP_CLK edge."""
    require(data)
    time = data["time"]
    vdd, start = release(data)
    rises = measure.crossings(time, data["v(xdut.comp_clk)"], vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise measure.MeasureError("COMP_CLK never rose after reset release")

    # Read VA and VB at the edge itself, because the comparator kicks back onto them
    # within a nanosecond after it
    found = []
    for rise in rises:
        levels = [np.interp(rise, time, data[name]) for name in CODE_COLUMNS]
        code = measure.code_from_bits(levels, vdd)
        difference = np.interp(rise, time, data["v(xdut.va)"]) - np.interp(
            rise, time, data["v(xdut.vb)"])
        found.append(Decision(float(rise - start), code, float(difference)))
    return found


def code_trace(data, step=TRACE_STEP_S):
    """Times from reset release and codes on a regular grid, skipping bits in transit."""
    require(data, ("time", "v(rst_n)") + CODE_COLUMNS)
    time = data["time"]
    vdd, start = release(data)
    grid = np.arange(start, time[-1], step)
    levels = np.array([np.interp(grid, time, data[name]) for name in CODE_COLUMNS])
    times, codes = [], []
    for index, instant in enumerate(grid):
        try:
            codes.append(measure.code_from_bits(levels[:, index], vdd))
        except measure.MeasureError:
            continue
        times.append(instant - start)
    if not codes:
        raise measure.MeasureError("no instant after reset release has every code bit decided")
    return np.array(times), np.array(codes)


def search_setting(folder):
    """Target and ripple of the run's deck, as a phrase; empty when the deck is not there."""
    try:
        deck = (Path(folder) / "run.sp").read_text(errors="replace")
    except OSError:
        return ""
    values = dict(re.findall(r"^\.param\s+(tref|ripple)\s*=\s*(\S+)", deck, re.M))
    try:
        target = model.REF_DIVIDE / float(values["tref"]) / 1e6
        ripple = float(values.get("ripple", 0)) * 1e3
    except (KeyError, ValueError, ZeroDivisionError):
        return ""
    return f"search at {target:.2f} MHz, ripple {ripple:.0f} mV"


def record_search(source, path, commit):
    """Write a search run's events, in microseconds from reset release, into a small table.

    Rows: ref_period (REF's period, first fall), release, code (each change of
    the code in force), decision (trial code and VA - VB at COMP_CLK), done and
    half (their rising edges).
    """
    data = read_search(source)
    vdd, start = release(data)
    time = data["time"]
    found = decisions(data)
    times, codes = code_trace(data)
    ref_falls = measure.crossings(time, data["v(ref)"], vdd / 2, "fall")
    if ref_falls.size < 2:
        raise measure.MeasureError("REF fell fewer than twice")
    rows = [f"ref_period,{(ref_falls[1] - ref_falls[0]) * 1e6:.6f},{(ref_falls[0] - start) * 1e6:.6f}",
            f"release,0,{vdd:.3f}"]
    last = None
    for instant, code in zip(times, codes):
        if code != last:
            rows.append(f"code,{instant * 1e6:.6f},{code}")
            last = code
    rows += [f"decision,{decision.time * 1e6:.6f},{decision.code},{decision.difference * 1e3:.4f}"
             for decision in found]
    for name in ("done", "half"):
        edges = measure.crossings(time, data[f"v({name})"], vdd / 2, "rise")
        edges = edges[edges > start]
        if edges.size == 0:
            raise measure.MeasureError(f"{name.upper()} never rose after reset release")
        rows.append(f"{name},{(edges[0] - start) * 1e6:.6f}")
    setting = search_setting(source)
    header = [f"# Events of one search{f' ({setting})' if setting else ''}, times in us from "
              "reset release.",
              f"# Generated by 'make search-record' (meridian_cal/plots.py) from {source} "
              f"on {commit}; do not edit.",
              "# ref_period,period,first fall | release,0,vdd | code,time,code | "
              "decision,time,code,va_minus_vb_mv | done,time | half,time"]
    Path(path).write_text("\n".join(header + rows) + "\n")
    print(f"plots: wrote {path}")


def read_record(path):
    """The events of a search record, by kind; fails on an unparsed or missing row."""
    events = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        kind, *fields = line.split(",")
        try:
            events.setdefault(kind, []).append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}") from None
    for kind in ("ref_period", "release", "code", "decision", "done", "half"):
        if kind not in events:
            raise measure.MeasureError(f"{path}: no {kind} row")
    return events


def record_note(path):
    for line in Path(path).read_text().splitlines():
        if line.startswith("# Events of one search"):
            return line[2:].rstrip(".")
    return ""


def plot_search(source, path):
    events = read_record(source)
    changes = np.array(events["code"])
    done = events["done"][0][0]
    end = done + 0.3

    # Plot the code
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    times = np.append(changes[:, 0], end)
    codes = np.append(changes[:, 1], changes[-1, 1])
    upper.step(times, codes, where="post", linewidth=1.2)
    upper.set_ylabel("code")
    upper.set_ylim(-4, 131)
    upper.set_yticks([0, 32, 64, 96, 127])
    upper.axvline(done, color="0.4", linestyle=":", linewidth=1)
    upper.annotate(f"DONE, code {int(codes[-1])}", (done, 8), fontsize=7, ha="right",
                   xytext=(-3, 0), textcoords="offset points")
    upper.set_title("SAR search from reset release", fontsize=9)
    upper.grid(alpha=0.3)

    # Mark each decision with its trial code
    found = np.array(events["decision"])
    lower.axhline(0, color="0.5", linewidth=0.8)
    lower.plot(found[:, 0], found[:, 2], "o", markersize=4)
    for instant, code, difference in found:
        lower.annotate(str(int(code)), (instant, difference),
                       xytext=(0, 5 if difference >= 0 else -10),
                       textcoords="offset points", fontsize=7, ha="center")
    # Show the small differences near the final code beside the first trials' large ones
    span = max(np.max(np.abs(found[:, 2])), 1.0) * 2
    lower.set_yscale("symlog", linthresh=10)
    lower.set_ylim(-span, span)
    lower.set_ylabel("VA - VB (mV)")
    lower.set_xlabel("time from reset release (us)")
    lower.set_xlim(0, end)
    lower.grid(alpha=0.3)
    save(figure, path, f"make plots, from {source}: {record_note(source)}")


def plot_pins(source, path):
    """Timing diagram of one calibration at the pins, from a search record."""
    events = read_record(source)
    period, first_fall = events["ref_period"][0]
    done, half = events["done"][0][0], events["half"][0][0]
    changes = events["code"]
    start, end = -0.4, done + 0.6
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    rows = {"RST_N": 4, "REF": 3, "CODE": 2, "HALF": 1, "DONE": 0}

    def wave(name, times, levels):
        base = rows[name]
        axis.step(times, base + 0.6 * np.array(levels), where="post", color="C0", linewidth=1)

    # REF: a square wave of the recorded period, falling first at first_fall
    edges = np.arange(first_fall - period * np.ceil((first_fall - start) / period), end, period / 2)
    ref_levels = [(index % 2) for index in range(edges.size)]
    wave("REF", np.concatenate(([start], edges, [end])), [1] + ref_levels + [ref_levels[-1]])
    wave("RST_N", [start, 0, end], [0, 1, 1])
    wave("HALF", [start, half, end], [0, 1, 1])
    wave("DONE", [start, done, end], [0, 1, 1])

    # CODE as a bus, with each trial code written in its slot
    times = [start] + [time for time, _ in changes] + [end]
    base = rows["CODE"]
    for left, right in zip(times[:-1], times[1:]):
        axis.fill([left + 0.02, right - 0.02, right - 0.02, left + 0.02],
                  [base, base, base + 0.6, base + 0.6], color="C0", alpha=0.15)
    for (time, code), right in zip(changes, times[2:]):
        if right - time > 0.4:
            axis.text((time + right) / 2, base + 0.3, str(int(code)), ha="center",
                      va="center", fontsize=6)
    axis.text(done + 0.05, base - 0.2, f"final code {int(changes[-1][1])}", fontsize=6)
    axis.set_yticks([value + 0.3 for value in rows.values()])
    axis.set_yticklabels(list(rows))
    axis.set_xlim(start, end)
    axis.set_xlabel("time from reset release (us)")
    axis.set_title("One calibration at the pins", fontsize=9)
    axis.grid(axis="x", alpha=0.3)
    save(figure, path, f"make plots, from {source}: {record_note(source)}")


# Threshold

def spread(values):
    """Mean and the mean minus and plus three sample sigmas."""
    mean = float(np.mean(values))
    sigma = review.sigma(values)
    return mean, mean - 3 * sigma, mean + 3 * sigma


def plot_threshold(source, path):
    samples = {corner: review.sample_values(source, "threshold", corner, "t_threshold_ps")
               for corner in THRESHOLD_CORNERS}
    low, high = spec_limits("threshold")
    tight_low, tight_high = spec_limits("threshold_ff_hot")

    # Plot each corner's samples, mean and 3 sigma bounds
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for position, corner in enumerate(THRESHOLD_CORNERS):
        values = samples[corner]

        # Spread the points sideways by a fixed pattern, so that each run draws the same picture
        offsets = (np.arange(len(values)) % 7 - 3) * 0.03
        axis.plot(position + offsets, values, "o", markersize=3, alpha=0.7)
        mean, bottom, top = spread(values)
        axis.hlines(mean, position - 0.25, position + 0.25, color="k", linewidth=1.5)
        axis.hlines([bottom, top], position - 0.2, position + 0.2, color="k", linewidth=1,
                    linestyle="--")
        label = f"mean {mean:.1f} ps\n3 sigma {bottom:+.1f} to {top:+.1f} ps"
        axis.text(position, top + 3, label, fontsize=7, ha="center", va="bottom")
    # Draw the limits
    axis.axhline(high, color="tab:red", linewidth=1)
    axis.axhline(low, color="tab:red", linewidth=1)
    axis.text(-0.45, high - 3, f"limit {high:g} ps", color="tab:red", fontsize=7, va="top")
    ff_hot = THRESHOLD_CORNERS.index("ff_hot")
    axis.hlines([tight_low, tight_high], ff_hot - 0.45, ff_hot + 0.45, color="tab:red",
                linewidth=1, linestyle=":")
    axis.text(ff_hot + 0.45, tight_high - 3, f"ff_hot limit {tight_high:g} ps", color="tab:red",
              fontsize=7, va="top", ha="right")
    axis.set_xticks(range(len(THRESHOLD_CORNERS)), THRESHOLD_CORNERS)
    axis.set_xlim(-0.5, len(THRESHOLD_CORNERS) - 0.5)
    axis.set_ylim(low - 15, high + 15)
    axis.set_ylabel("threshold (ps)")
    counts = " and ".join(str(len(samples[corner])) for corner in THRESHOLD_CORNERS)
    axis.set_title(f"Untrimmed threshold over mismatch, {counts} samples", fontsize=9)
    axis.grid(alpha=0.3, axis="y")
    save(figure, path, f"make plots, from {source} (threshold row of the sign-off run)")


# Ripple phases

_PHASE_LINE = re.compile(r"^(clean|\d+ deg|worst phase):\s*(.*)$")
_CLEAN = re.compile(r"final code (\d+)$")
_RIPPLED = re.compile(r"final code (\d+)(?:, code shift (\d+))?, t_search_us = \S+$")
_WORST = re.compile(r"(\d+) deg$")


def parse_phases(text):
    """Clean code, a Phase for each ripple phase in degrees, and the worst phase, from a record.

    A phase whose search failed has its reason in failure. The shift is None
    there, and also where the clean search failed.
    """
    clean, clean_seen, worst, phases = None, False, None, {}
    for line in text.splitlines():
        match = _PHASE_LINE.match(line.strip())
        if not match:
            continue
        key, rest = match.groups()
        if key == "worst phase":
            found = _WORST.fullmatch(rest)
            if not found:
                raise measure.MeasureError(f"unreadable line {line.strip()!r}")
            worst = int(found.group(1))
            continue
        if rest.startswith("failed"):
            failure = rest.removeprefix("failed").lstrip(", ") or "no reason given"
            code = shift = None
        else:
            found = (_CLEAN if key == "clean" else _RIPPLED).fullmatch(rest)
            if not found:
                raise measure.MeasureError(f"unreadable line {line.strip()!r}")
            failure = ""
            code = int(found.group(1))
            shift = None if key == "clean" or found.group(2) is None else int(found.group(2))
        if key == "clean":
            if clean_seen:
                raise measure.MeasureError("the record holds two clean searches")
            clean, clean_seen = code, True
            continue
        phase = int(key.split()[0])
        if phase not in review.PHASES_DEG or phase in phases:
            raise measure.MeasureError(f"unexpected or repeated phase in {line.strip()!r}")
        phases[phase] = Phase(code, shift, failure)

    missing = [phase for phase in review.PHASES_DEG if phase not in phases]
    if not clean_seen or missing:
        absent = (["clean"] if not clean_seen else []) + [f"{phase} deg" for phase in missing]
        raise measure.MeasureError(f"the record has no line for {', '.join(absent)}")

    # Check each stated shift against the codes, to catch a record edited by hand
    for phase, result in phases.items():
        expected = None if clean is None or result.code is None else abs(result.code - clean)
        if result.shift != expected:
            raise measure.MeasureError(f"the code shift at {phase} deg reads {result.shift}, "
                                       f"but its codes give {expected}")
    if worst is not None and worst not in phases:
        raise measure.MeasureError(f"the worst phase {worst} deg is not among the phases")
    return clean, phases, worst


def read_phases(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: unreadable record ({error.strerror})") from None
    return parse_phases(text)


def plot_ripple_phases(source, path):
    clean, phases, worst = read_phases(source)
    _, limit = spec_limits("ripple_code_shift")

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    top = max([limit + 1] + [result.shift + 1 for result in phases.values()
                             if result.shift is not None])

    # Draw a bar for each phase, or a hatched gap where it has no shift
    labels = []
    for position, phase in enumerate(review.PHASES_DEG):
        result = phases[phase]
        labels.append(f"{phase} deg" if result.code is None
                      else f"{phase} deg\ncode {result.code}")
        if result.shift is None:
            axis.bar(position, top, width=0.6, fill=False, hatch="//", edgecolor="0.6")
            word = "failed" if result.failure else "no clean code"
            axis.text(position, top / 2, word, ha="center", va="center", fontsize=8,
                      backgroundcolor="white")
            continue
        color = "tab:orange" if phase == worst else "tab:blue"
        axis.bar(position, result.shift, width=0.6, color=color)
        axis.text(position, result.shift + 0.05, str(result.shift), ha="center", va="bottom",
                  fontsize=8)
    # Draw the limit
    axis.axhline(limit, color="tab:red", linewidth=1, linestyle="--")
    axis.text(-0.45, limit + 0.05, f"limit {limit:g} code", color="tab:red", fontsize=7,
              va="bottom")
    axis.set_xticks(range(len(review.PHASES_DEG)), labels, fontsize=8)
    axis.set_xlim(-0.5, len(review.PHASES_DEG) - 0.5)
    axis.set_ylim(0, top + 0.2)
    axis.set_yticks(range(int(top) + 1))
    axis.set_ylabel("code shift (codes)")
    reference = "clean search failed" if clean is None else f"clean search code {clean}"
    axis.set_title(f"Code shift under 50 mV supply ripple by phase against REF, {reference}",
                   fontsize=9)
    axis.grid(alpha=0.3, axis="y")
    save(figure, path, f"make plots, from {source} (review phases at tt, 433.92 MHz)")


# Residual

def plot_residual(source, path):
    params = model.Parameters.load(source)
    residuals = model.residuals(params, TARGET_HZ) / 1e3
    percentile = model.percentile_99(residuals)
    _, limit = spec_limits("model_residual")

    # Plot the histogram and mark the percentile and limit
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.hist(residuals, bins=np.arange(-1.1 * limit, 1.1 * limit + 1, 5), color="tab:blue")
    axis.axvline(percentile, color="k", linestyle="--", linewidth=1,
                 label=f"99th percentile of |residual|, {percentile:.0f} kHz")
    axis.axvline(-percentile, color="k", linestyle="--", linewidth=1)
    axis.axvline(limit, color="tab:red", linewidth=1, label=f"limit {limit:g} kHz")
    axis.axvline(-limit, color="tab:red", linewidth=1)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_xlim(-1.1 * limit, 1.1 * limit)
    axis.set_xlabel("frequency residual after calibration (kHz, 5 kHz bins)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model residual at {params.corner}, {TARGET_HZ / 1e6:.2f} MHz, "
                   f"{residuals.size:,} draws", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, path, f"make plots, from {source} (model.residuals, seed {model.SEED})")


# Output

def save(figure, path, footer):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.35")

    # Leave out the Software tag, so that a matplotlib upgrade alone does not change the file
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: wrote {path}")


PLOTTERS = {"search": plot_search, "pins": plot_pins, "threshold": plot_threshold,
            "ripple_phases": plot_ripple_phases, "residual": plot_residual}


def main(argv):
    if len(argv) == 3 and argv[1] == "record":
        try:
            record_search(argv[2], SEARCH_RECORD, model.commit_name())
        except measure.MeasureError as error:
            print(f"plots: failed: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m meridian_cal.plots")
    parser.add_argument("name", choices=PLOTTERS)
    parser.add_argument("source", nargs="?")
    parser.add_argument("--out", default=str(PLOTS), help="folder of the PNG")
    arguments = parser.parse_args(argv[1:])
    source = arguments.source or SOURCES.get(arguments.name)
    if source is None:
        parser.error(f"{arguments.name} needs a SOURCE")

    path = Path(arguments.out) / f"{arguments.name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    print(f"plots: {arguments.name} from {source}", flush=True)
    try:
        PLOTTERS[arguments.name](source, path)
    except measure.MeasureError as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
