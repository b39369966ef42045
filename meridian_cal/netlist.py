"""Transistor count of the search, from the cells' SPICE.

    python3 -m meridian_cal.netlist
"""

import os
import re
import sys
from pathlib import Path

from meridian_cal.measure import MeasureError

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")
PRIMITIVE = re.compile(r"^sky130_fd_pr__")


def read_subcircuits(text):
    """Subcircuit name to its list of (instance, master) pairs."""
    subcircuits, current, lines = {}, None, []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            master = [word for word in words[1:] if "=" not in word][-1]
            subcircuits[current].append((words[0], master))
    return subcircuits


def count_transistors(subcircuits, top):
    """MOSFET instances under top; an instance with m= counts once, as ngspice evaluates it once."""
    if top not in subcircuits:
        raise MeasureError(f"subcircuit {top} is not defined")
    total = 0
    for _, master in subcircuits[top]:
        if MOSFET.match(master):
            total += 1
        elif master in subcircuits:
            total += count_transistors(subcircuits, master)
        elif PRIMITIVE.match(master):
            continue
        else:
            raise MeasureError(f"{top} uses {master}, which is not defined")
    return total


def search_subcircuits(root):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    kit = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise MeasureError(f"{kit} is missing")
    text = kit.read_text()
    for path in sorted((root / "cells").glob("*.spice")):
        text += "\n" + path.read_text()
    return read_subcircuits(text)


def main():
    try:
        subcircuits = search_subcircuits(Path.cwd())
        print(f"meridian: the search holds {count_transistors(subcircuits, 'meridian_cal')} "
              "transistors")
        for name in ("bias", "dco", "div4", "retime", "refbuf", "launch", "pd", "cp", "comp"):
            print(f"meridian:   {name} {count_transistors(subcircuits, name)}")
    except MeasureError as error:
        print(f"meridian: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
