#!/usr/bin/env python3
"""Input common-mode loop gain: opens the loop at the trim node of hubcap_cds and runs tb/icm_loop.spice."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

POSITIONS = {"plus": 0.25e-12, "minus": -0.25e-12}
MARGINS = ("pm_deg", "pm_smp_deg", "pm_estimate_deg", "pm_shift_deg")
FIGURE = re.compile(r"^(%s) = (\S+)$" % "|".join(MARGINS))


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
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"unreadable figure: {line.strip()}")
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
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set")
    root = Path.cwd()
    body = (root / "tb/icm_loop.spice").read_text().splitlines()
    cells = folder / "cells_open.spice"
    cells.write_text(open_loop(netlist.read_text()))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")

    runs = []
    for name, position in POSITIONS.items():
        deck = [body[0], f".include {header}", f".include {cells}", f".param position_d = {position:g}"]
        deck += [line.replace(".include ", f".include {root}/", 1) if line.startswith(".include ") else line
                 for line in body[1:]]
        path = folder / f"icm_loop_{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=1800)
        (folder / f"icm_loop_{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            fail(f"ngspice failed at {name}, see {folder}/icm_loop_{name}.log")
        runs.append(figures(run.stdout))
        print(f"{name}: " + ", ".join(f"{key} {value:.2f}" for key, value in runs[-1].items()))
    for key, value in worst(runs).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
