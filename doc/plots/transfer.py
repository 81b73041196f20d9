# Held-sample error of the chain bench against sensor position, five corners

import csv
import importlib.util
import os
import re
import sys

import numpy as np

from plotting import (COLORS, CORNERS, NUMBER, ROOT, PlotDataError, arguments, bench_file, figure,
                      main, read_lines, save)

FULL_SCALE = 0.6
HOLD = re.compile(rf"^# hold ({NUMBER}) us\s+held\s+({NUMBER}) mV\s+ideal\s+({NUMBER}) mV"
                  rf"\s+ready ([01])\b")


def chain_sweep():
    """Sensor positions of the chain bench's held samples, 0 to 4 for -FS to +FS."""
    spec = importlib.util.spec_from_file_location("chain_post",
                                                  os.path.join(ROOT, "tb", "chain_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.SWEEP


def held_errors(lines, sweep):
    """Position in % FS and held error in % FS of every ready sample."""
    samples = []
    for line in lines:
        if line.startswith("# hold"):
            match = HOLD.match(line)
            if not match:
                raise PlotDataError(f"garbled hold line: {line.strip()}")
            samples.append([float(value) for value in match.groups()])
    if len(samples) != len(sweep):
        raise PlotDataError(f"{len(samples)} held samples, the chain bench drives {len(sweep)}")
    points = []
    for (_, held_mv, ideal_mv, ready), units in zip(samples, sweep):
        if ready:
            position = (units - 2) / 2 * 100
            points.append((position, (held_mv - ideal_mv) / 1e3 / FULL_SCALE * 100))
    if not points:
        raise PlotDataError("no ready sample")
    return np.array(points)


def read_model(path):
    """A model curve in a CSV file with columns position and error_pct, both in % FS."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}")
    print(f"read {path}")
    try:
        curve = np.array([[float(row["position"]), float(row["error_pct"])] for row in rows])
    except (KeyError, TypeError, ValueError):
        raise PlotDataError(f"{path} needs numbers in columns position and error_pct")
    if len(curve) < 2 or not np.all(np.isfinite(curve)) or np.any(np.diff(curve[:, 0]) <= 0):
        raise PlotDataError(f"{path} is short, not finite or not sorted by position")
    return curve


def read(options):
    sweep = chain_sweep()
    data = {}
    for corner in CORNERS:
        try:
            chain = held_errors(read_lines(bench_file(options.run, "chain", corner, "post.log")),
                                sweep)
            model = read_model(options.model.format(corner=corner)) if options.model else None
        except PlotDataError as error:
            raise PlotDataError(f"{corner}: {error}")
        data[corner] = {"chain": chain, "model": model}
    return data


def draw(data, options):
    figure_handle, axes = figure()
    for index, (corner, color) in enumerate(zip(CORNERS, COLORS)):
        chain = data[corner]["chain"]

        # corners side by side at each position, so that equal points stay visible
        shift = (index - (len(CORNERS) - 1) / 2) * 2.5
        axes.plot(chain[:, 0] + shift, chain[:, 1], "o", color=color, markersize=4,
                  label=f"{corner}, chain")
        model = data[corner]["model"]
        if model is not None:
            axes.plot(model[:, 0], model[:, 1], color=color, linewidth=1, label=f"{corner}, model")
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xticks([-100, -50, 0, 50, 100])
    axes.set_xlabel("sensor position (% FS), corners drawn 2.5 % apart")
    axes.set_ylabel("held minus ideal (% FS)")
    axes.set_title("Held-sample error against position, ready samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2 if any(item["model"] is not None for item in data.values()) else 1)
    save(figure_handle, options.output)


def parser():
    result = arguments("Held-sample error against position", "transfer.png")
    result.add_argument("--model", help="model curve per corner, a CSV path with {corner} in it")
    return result


if __name__ == "__main__":
    sys.exit(main(read, draw, parser()))
