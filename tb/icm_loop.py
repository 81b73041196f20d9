#!/usr/bin/env python3
"""Input common-mode loop gain and trim level: opens the loop at the trim node of hubcap_cds and runs tb/icm_loop.spice."""

import math
import sys

from decks import Corner, DeckError
from decks import figures as deck_figures

POSITIONS = {"plus": 0.25e-12, "minus": -0.25e-12}
FRAME = "plus"
MARGINS = ("pm_deg", "pm_smp_deg", "pm_estimate_deg", "pm_shift_deg")
LEVELS = ("trim_rst_v", "trim_smp_v", "trim_estimate_v", "trim_shift_v")
SUPPLY = "supply_v"

# The trim node's range, from its driver's headroom: 0.24 V above VSS and 0.28 V below VDD
TRIM_FLOOR = 0.24
TRIM_CEILING = 0.28


def fail(message):
    print(f"icm_loop: {message}", file=sys.stderr)
    sys.exit(1)


def open_loop(netlist):
    """The cells with the trim capacitors of hubcap_cds moved onto trim_load, and the break between."""
    lines = netlist.splitlines()
    inside = False
    moved = 0
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "hubcap_cds"
        elif fields and fields[0].lower() == ".ends":
            if inside:
                if moved != 2:
                    fail(f"expected two trim capacitors in hubcap_cds, found {moved}")
                out.append("Vicm_break trim_load trim dc 0 ac 0")
                out.append("Iicm_break 0 trim dc 0 ac 0")
            inside = False
        elif inside and len(fields) >= 4 and fields[0].upper().startswith("X"):
            nodes = fields[1:3]
            if "trim" in nodes and ("SP" in nodes or "SN" in nodes) and "cap_cmim" in fields:
                fields[fields.index("trim")] = "trim_load"
                line = " ".join(fields)
                moved += 1
        out.append(line)
    if moved == 0:
        fail("no subcircuit hubcap_cds with trim capacitors in the netlist")
    return "\n".join(out) + "\n"


def figures(log, frame=True):
    try:
        found = {name: value for name, value in deck_figures(log).items() if name in MARGINS + LEVELS + (SUPPLY,)}
    except DeckError as error:
        fail(str(error))
    for name in ("pm_deg",) + (LEVELS + (SUPPLY,) if frame else ()):
        if name not in found:
            fail(f"no {name} in the ngspice output")
    for name, value in found.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
    return found


def worst(runs, frame):
    """The least of each margin over the positions' runs, and the trim node's lowest and highest level in the frame run."""
    least = {}
    for key in MARGINS:
        values = [run[key] for run in runs if key in run]
        if len(values) != len(runs) or not values:
            fail(f"{key} missing")
        least[key] = min(values)
    for key in LEVELS + (SUPPLY,):
        if key not in frame:
            fail(f"{key} missing")
    levels = [frame[key] for key in LEVELS]
    least["trim_low_v"] = min(levels)
    least["trim_high_v"] = max(levels)
    room = min(least["trim_low_v"] - TRIM_FLOOR, frame[SUPPLY] - TRIM_CEILING - least["trim_high_v"])
    least["trim_margin_mv"] = room * 1e3
    return least


def main():
    try:
        corner = Corner()
    except DeckError as error:
        fail(str(error))
    body = (corner.root / "tb/icm_loop.spice").read_text().splitlines()
    cells = corner.folder / "cells_open.spice"
    cells.write_text(open_loop(corner.netlist.read_text()))

    runs = []
    for name, position in POSITIONS.items():
        parameters = {"position_d": position, "frame": 1 if name == FRAME else 0}
        try:
            output = corner.run(corner.write(body, f"icm_loop_{name}", cells, parameters), 1800)
        except DeckError as error:
            fail(f"{error} at {name}")
        runs.append(figures(output, name == FRAME))
        print(f"{name}: " + ", ".join(f"{key} {value:.3f}" for key, value in runs[-1].items()))
    frame = runs[list(POSITIONS).index(FRAME)]
    for key, value in worst(runs, frame).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
