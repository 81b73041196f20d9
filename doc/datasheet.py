#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet.template.md and the figures of one signoff run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "schematic"))

import sizes  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")
PLACEHOLDER = re.compile(r"\{\{(\w+)((?: [^}]+)?)\}\}")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOGS = ("run.log", "command.log", "post.log")

# where each bench's figures come from
SOURCES = {
    "model": "model against transistors",
    "seq_bench": "RTL and gate netlist, Icarus",
    "seq_reset": "RTL and gate netlist, Icarus",
    "seq_flow": "routed block, OpenROAD",
}
TRANSISTORS = "transistors, OTA and CMFB extracted"


class DataError(Exception):
    pass


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.rows = {}
        for path in (ROOT / "signoff" / "hubcap.limits.toml", ROOT / "signoff" / "hubcap.toml"):
            with open(path, "rb") as handle:
                for row in tomllib.load(handle).get("spec", []):
                    self.rows[row["name"]] = dict(row, locked=path.name == "hubcap.limits.toml")
        self.values = {}
        path = folder / "spec" / "values.csv"
        try:
            with open(path, newline="") as handle:
                for record in csv.DictReader(handle):
                    self.values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
        except (OSError, KeyError, ValueError) as error:
            raise DataError(f"cannot read {path}: {error}")
        self.logs = {}

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            found = {}
            for name in LOGS:
                path = self.folder / "spec" / bench / corner / name
                if path.is_file():
                    for line in path.read_text(errors="replace").splitlines():
                        match = FIGURE.match(line.strip())
                        if match:
                            try:
                                found[match.group(1)] = float(match.group(2))
                            except ValueError:
                                pass
            self.logs[key] = found
        return self.logs[key]

    def value(self, bench, name, corner):
        found = self.figures(bench, corner)
        if name not in found:
            raise DataError(f"{bench} printed no {name} at {corner}")
        return found[name]


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}" if abs(value) < 1 else f"{value:.3g}"


def worst(run, row):
    values = run.values.get(row["name"])
    if not values:
        return None
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


def spec_table(run):
    lines = ["| Row | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for name, row in run.rows.items():
        unit = row.get("unit", "")
        limits = []
        if "min" in row:
            limits.append(f"at least {number(row['min'])}")
        if "max" in row:
            limits.append(f"at most {number(row['max'])}")
        limit = " and ".join(limits) + (f" {unit}" if unit and limits else "") or "reported"
        found = worst(run, row)
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, TRANSISTORS)
        if found is None:
            lines.append(f"| {row['about']} | {limit} | not measured | | {source} | open |")
            continue
        where, value = found
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        status = ("met" if met else "missed") if limits else "reported"
        if not row["locked"]:
            status += " (project row)"
        elif row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['about']} | {limit} | {number(value)} {unit}".rstrip() + f" | {where} | {source} | {status} |")
    return "\n".join(lines)


def device_table():
    lines = ["| Block | Device | W/L (um), fingers | Reason |", "|---|---|---|---|"]
    for table in (sizes.OTA, sizes.BIAS):
        for key, size in table.items():
            if key.startswith("c_") or key == "title":
                continue
            reason = table.get(f"c_{key}")
            if reason is None:
                continue
            if isinstance(size, tuple) and len(size) == 3:
                text = f"{size[0]:g}/{size[1]:g}, {size[2]}"
            elif isinstance(size, tuple):
                text = f"{size[0]:g}/{size[1]:g} (resistor)"
            else:
                text = f"{size:g} um square (MIM)"
            lines.append(f"| {table['title']} | {key.upper()} | {text} | {reason} |")
    return "\n".join(lines)


def per_corner(run, arguments):
    """A table of figures at each corner: BENCH.NAME:heading ..., with + for a space in a heading."""
    columns = []
    for item in arguments.split():
        figure, _, heading = item.partition(":")
        bench, _, name = figure.partition(".")
        columns.append((bench, name, heading.replace("+", " ") or name))
    lines = ["| Corner | " + " | ".join(heading for _, _, heading in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner in CORNERS:
        cells = [number(run.value(bench, name, corner)) for bench, name, _ in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def output_range(run):
    """Held +FS and -FS against the supply at each corner: the ratiometric range."""
    lines = ["| Corner | VDD (V) | Cf (pF) | held +FS (mV) | held -FS (mV) | +FS / VDD |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        vdd = float(corner.rsplit("_", 1)[1].replace("v", "."))
        plus = run.value("model", "held_plus_mv", corner)
        minus = run.value("model", "held_minus_mv", corner)
        cf = run.value("chain", "cf_pf", corner)
        lines.append(f"| {corner} | {vdd:.2f} | {number(cf)} | {number(plus)} | {number(minus)} | {plus / 1e3 / vdd:.4f} |")
    return "\n".join(lines)


def fill(template, run, amp, name):
    def replace(match):
        key, argument = match.group(1), match.group(2).strip()
        if key == "run":
            return name
        if key == "spec_table":
            return spec_table(run)
        if key == "range":
            return output_range(run)
        if key == "devices":
            return device_table()
        if key == "corners":
            return per_corner(run, argument)
        if key == "value":
            figure, corner = argument.split()
            bench, _, figure_name = figure.partition(".")
            return number(run.value(bench, figure_name, corner))
        if key == "amp":
            if argument not in amp:
                raise DataError(f"the drawn core's run has no figure {argument}")
            return number(amp[argument])
        if key == "level":
            row = run.rows.get(argument)
            found = worst(run, row) if row else None
            if found is None:
                raise DataError(f"no value of row {argument}")
            return f"{number(abs(found[1]))} {row.get('unit', '')}".rstrip()
        if key == "row":
            row = run.rows.get(argument)
            found = worst(run, row) if row else None
            if found is None:
                raise DataError(f"no value of row {argument}")
            return f"{number(found[1])} {row.get('unit', '')} at {found[0]}"
        raise DataError(f"unknown placeholder {key}")
    return PLACEHOLDER.sub(replace, template)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/hubcap")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--amp", type=Path, default=ROOT / "build" / "signoff" / "hubcap_amp",
                        help="the drawn core's run folder, for its area")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args(arguments)
    template = (ROOT / "doc" / "datasheet.template.md").read_text()
    try:
        amp = json.loads((options.amp / "report.json").read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: cannot read the drawn core's report: {error}", file=sys.stderr)
        return 1
    try:
        text = fill(template, Run(options.run), amp, options.name)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
