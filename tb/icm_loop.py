#!/usr/bin/env python3
"""Input common-mode loop gain: opens the loop at the trim node of hubcap_cds and runs tb/icm_loop.spice."""

import sys

from decks import Corner, DeckError
from decks import figures as deck_figures

POSITIONS = {"plus": 0.25e-12, "minus": -0.25e-12}
MARGINS = ("pm_deg", "pm_smp_deg", "pm_estimate_deg", "pm_shift_deg")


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


def figures(log):
    try:
        found = {name: value for name, value in deck_figures(log).items() if name in MARGINS}
    except DeckError as error:
        fail(str(error))
    if "pm_deg" not in found:
        fail("no phase margin in the ngspice output")
    return found


def worst(runs):
    """The least of each margin over the positions' runs."""
    least = {}
    for key in MARGINS:
        values = [run[key] for run in runs if key in run]
        if len(values) != len(runs) or not values:
            fail(f"{key} missing")
        least[key] = min(values)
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
        try:
            output = corner.run(corner.write(body, f"icm_loop_{name}", cells, {"position_d": position}), 1800)
        except DeckError as error:
            fail(f"{error} at {name}")
        runs.append(figures(output))
        print(f"{name}: " + ", ".join(f"{key} {value:.2f}" for key, value in runs[-1].items()))
    for key, value in worst(runs).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
