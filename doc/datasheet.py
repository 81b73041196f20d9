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

# benches whose figures do not come from the analog blocks in ngspice
SOURCES = {
    "seq_bench": "RTL and gate netlist, Icarus",
    "seq_reset": "RTL and gate netlist, Icarus",
    "seq_flow": "routed block, OpenROAD",
}
LEAVES = ("bias", "ota", "cmfb", "cds", "th")
LEAF = re.compile(r"\bhubcap_(bias|ota|cmfb|cds|th|core|top)\b")

# the README's copy of the specification tables, between these lines
README_START = "<!-- specification tables: written by doc/datasheet.py -->"
README_END = "<!-- end of specification tables -->"


class DataError(Exception):
    pass


def configuration(name):
    """The rows, benches and drawn cells of a signoff configuration and its locked limits."""
    rows, benches, drawn = {}, {}, set()
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    for part, locked in ((limits, True), (config, False)):
        for row in part.get("spec", []):
            rows[row["name"]] = dict(row, locked=locked)
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
    if config.get("library", {}).get("layout"):
        drawn.update(config["library"]["cells"])
    return rows, benches, drawn


def blocks(bench, drawn):
    """Which leaf blocks a bench simulates, extracted or from their schematics."""
    if bench["name"] in SOURCES:
        return SOURCES[bench["name"]]
    if "deck" in bench:
        found = set(LEAF.findall((ROOT / bench["deck"]).read_text()))
        if found & {"core", "top"}:
            found = set(LEAVES)
    else:
        cells = bench.get("cell", [])
        found = {cell.removeprefix("hubcap_") for cell in ([cells] if isinstance(cells, str) else cells)}
    names = {"bias": "bias", "ota": "OTA", "cmfb": "CMFB", "cds": "CDS", "th": "T/H"}
    extracted = [names[leaf] for leaf in LEAVES if leaf in found and f"hubcap_{leaf}" in drawn]
    schematic = [names[leaf] for leaf in LEAVES if leaf in found and f"hubcap_{leaf}" not in drawn]
    parts = []
    if extracted:
        parts.append(" and ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    prefix = "model against " if bench["name"] in ("model", "model_settling") else ""
    return prefix + "; ".join(parts)


class Run:
    def __init__(self, folder, name="hubcap"):
        self.folder = folder
        self.rows, self.benches, self.drawn = configuration(name)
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
    """Four significant digits, so that a time of 1.805 us keeps its last digit."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def margin(row, value):
    """Distance of a value inside its limits to the nearer one; negative outside. None with no limit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def worst(run, row):
    """The value with the least margin, or the largest magnitude of a row with no limit."""
    values = run.values.get(row["name"])
    if not values:
        return None
    if "min" not in row and "max" not in row:
        return max(values, key=lambda item: abs(item[1]))
    return min(values, key=lambda item: margin(row, item[1]))


def spec_table(run):
    lines = ["| Row | Limit | Worst | Where | Least | Greatest | Margin | Blocks | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in run.rows.items():
        unit = row.get("unit", "")
        limits = []
        if "min" in row:
            limits.append(f"at least {number(row['min'])}")
        if "max" in row:
            limits.append(f"at most {number(row['max'])}")
        limit = " and ".join(limits) + (f" {unit}" if unit and limits else "") or "reported"
        bench = row["figure"].split(".")[0]
        source = blocks(run.benches[bench], run.drawn) if bench in run.benches else ""
        found = worst(run, row)
        if found is None:
            lines.append(f"| {row['about']} | {limit} | not measured | | | | | {source} | open |")
            continue
        where, value = found
        values = [item[1] for item in run.values[name]]
        left = margin(row, value)
        status = "reported" if left is None else ("met" if left >= 0 else "missed")
        if not row["locked"]:
            status += " (project row)"
        elif row.get("stretch"):
            status += " (stretch)"
        spread = f"{number(min(values))} | {number(max(values))}"
        room = "" if left is None else f"{number(left)} {unit}".rstrip()
        lines.append(f"| {row['about']} | {limit} | {number(value)} {unit}".rstrip()
                     + f" | {where} | {spread} | {room} | {source} | {status} |")
    return "\n".join(lines)


def run_seconds(folder):
    """Seconds of each simulation run in a signoff run folder, by bench: from the first to the last
    write of the files in the run's own folder (its deck, its log and what its post script wrote)."""
    found = {}
    for log in sorted(folder.rglob("*.log")):
        if log.name not in LOGS:
            continue
        place = log.parent
        times = [path.stat().st_mtime for path in place.iterdir() if path.is_file()]
        relative = place.relative_to(folder).parts
        if len(relative) < 3:
            continue
        bench = "/".join(relative[:-1]).removeprefix("spec/")
        found.setdefault(bench, {})[place] = max(times) - min(times)
    if not found:
        raise DataError(f"no run logs under {folder}")
    return {bench: list(runs.values()) for bench, runs in found.items()}


def ci_time(path):
    """User plus system CPU seconds and wall seconds from the report of /usr/bin/time -v."""
    fields = {}
    try:
        for line in path.read_text().splitlines():
            key, _, value = line.strip().rpartition(": ")
            fields[key] = value
        cpu = float(fields["User time (seconds)"]) + float(fields["System time (seconds)"])
        clock = [float(part) for part in fields["Elapsed (wall clock) time (h:mm:ss or m:ss)"].split(":")]
    except (OSError, KeyError, ValueError) as error:
        raise DataError(f"cannot read the CI time from {path}: {error}")
    wall = sum(part * 60 ** index for index, part in enumerate(reversed(clock)))
    return cpu, wall


def time_table(runs):
    """Seconds of every bench's runs, the most costly first."""
    lines = ["| Bench | Runs | Each run (s) | All runs (s) |", "|---|---|---|---|"]
    for bench, seconds in sorted(runs.items(), key=lambda item: -sum(item[1])):
        each = f"{min(seconds):.0f} to {max(seconds):.0f}" if len(seconds) > 1 else f"{seconds[0]:.0f}"
        lines.append(f"| {bench} | {len(seconds)} | {each} | {sum(seconds):.0f} |")
    return "\n".join(lines)


def readme_tables(run, amp_run, name, ci=None):
    """The block of the README between its markers: both configurations' tables from these runs,
    and the seconds of their runs with the CPU time of the whole CI run."""
    parts = [README_START, "",
             f"The readout, from {name}:", "", spec_table(run), "",
             "The drawn core alone, extracted:", "", spec_table(amp_run), ""]
    if ci is not None:
        cpu, wall = ci
        runs = run_seconds(run.folder)
        runs.update({f"hubcap_amp {bench}": seconds for bench, seconds in run_seconds(amp_run.folder).items()})
        total = sum(sum(seconds) for seconds in runs.values())
        parts += [f"That whole `.ci/run` took {cpu:.0f} CPU seconds (user and system, from "
                  f"`/usr/bin/time -v`) and {wall / 60:.1f} minutes. The seconds of each bench's runs below run "
                  "from the first to the last write in each run's folder. Every run but seq_flow (OpenROAD on "
                  "two threads) is one single-threaded process at a time (the model and icm_loop benches run "
                  "their decks one after another), so a run's "
                  "seconds bound its CPU seconds from above and equal them where it had a core to itself. "
                  f"They add up to {total:.0f} s, against the {cpu:.0f} CPU seconds of the whole run with its "
                  "builds, layout and tests.", "",
                  time_table(runs), ""]
    return "\n".join(parts + [README_END])


def write_readme(path, block):
    text = path.read_text()
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise DataError(f"{path} has no specification-table markers")
    path.write_text(text[:start] + block + text[end + len(README_END):])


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


def fill(template, run, amp, amp_run, name):
    def replace(match):
        key, argument = match.group(1), match.group(2).strip()
        if key == "run":
            return name
        if key == "spec_table":
            return spec_table(run)
        if key == "amp_table":
            return spec_table(amp_run)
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
            return f"{number(found[1])} {row.get('unit', '')}".rstrip()
        if key == "span":
            values = [item[1] for item in run.values.get(argument, [])]
            if argument not in run.rows or not values:
                raise DataError(f"no value of row {argument}")
            unit = run.rows[argument].get("unit", "")
            return f"{number(min(values))} to {number(max(values))} {unit}".rstrip()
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
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md",
                        help="the README whose specification tables are written from the same runs")
    parser.add_argument("--ci-time", type=Path, required=True,
                        help="the report of /usr/bin/time -v on the whole .ci/run that made both runs")
    options = parser.parse_args(arguments)
    template = (ROOT / "doc" / "datasheet.template.md").read_text()
    try:
        amp = json.loads((options.amp / "report.json").read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: cannot read the drawn core's report: {error}", file=sys.stderr)
        return 1
    try:
        run, amp_run = Run(options.run), Run(options.amp, "hubcap_amp")
        text = fill(template, run, amp, amp_run, options.name)
        block = readme_tables(run, amp_run, options.name, ci_time(options.ci_time))
        write_readme(options.readme, block)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"wrote {options.output} and the tables of {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
