# Shared pieces of the datasheet plots

import argparse
import math
import os
import re
import sys

import numpy as np

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")
COLORS = ("black", "tab:blue", "tab:purple", "tab:orange", "tab:red")
DEFAULT_RUN = os.path.join("build", "signoff", "hubcap")
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotDataError(Exception):
    pass


def arguments(description, picture):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="run folder of signoff")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", picture))
    return parser


def each_corner(read_one):
    """read_one(corner) at each corner, its failures named by corner."""
    found = {}
    for corner in CORNERS:
        try:
            found[corner] = read_one(corner)
        except PlotDataError as error:
            raise PlotDataError(f"{corner}: {error}")
    return found


def bench_file(run, bench, corner, name):
    return os.path.join(run, "spec", bench, corner, name)


def read_lines(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotDataError(f"cannot read {path}: {error}")
    print(f"read {path}")
    return lines


def read_table(path, columns, least_rows=10):
    """Columns of a wrdata file, with names in its first line."""
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines:
        raise PlotDataError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotDataError(f"{path} lacks columns {missing}")
    try:
        table = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError:
        raise PlotDataError(f"{path} has a line that is not numbers, or a ragged line")
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < least_rows:
        raise PlotDataError(f"{path} is short or ragged")
    if not np.all(np.isfinite(table)):
        raise PlotDataError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def read_figures(path, names):
    """Figures printed as `name = number`; the last line of a name counts."""
    pattern = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
    found = {}
    for line in read_lines(path):
        match = pattern.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotDataError(f"{path} lacks figures {missing}")
    if not all(math.isfinite(found[name]) for name in names):
        raise PlotDataError(f"{path} holds a figure that is not finite")
    return {name: found[name] for name in names}


def figure(rows=1, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    return plt.subplots(rows, 1, figsize=(7, 4.2), dpi=100, sharex=rows > 1,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def save(figure_handle, path):
    figure_handle.tight_layout()
    figure_handle.savefig(path)
    print(f"wrote {path}")


def main(read, draw, parser, arguments_list=None):
    options = parser.parse_args(arguments_list)
    try:
        data = read(options)
    except PlotDataError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    draw(data, options)
    return 0
