#!/usr/bin/env python3
"""Records too long for CI, from the model at each corner of one signoff run: tables and plots."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from decks import DeckError  # noqa: E402
from decks import figures as deck_figures  # noqa: E402
import hubcap  # noqa: E402
import readers  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")
POSITIONS = 33
RATES = np.array([1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0]) * 1e6


def figures(path):
    try:
        return deck_figures(path.read_text())
    except OSError as error:
        raise hubcap.ModelError(f"cannot read {path}: {error}")
    except DeckError as error:
        raise hubcap.ModelError(f"{path}: {error}")


def corner_model(run, corner):
    """The parameters and the full-scale target of one corner, from the model bench's folder."""
    folder = run / "spec" / "model" / corner
    try:
        record = json.loads((folder / "model.json").read_text())
        th_log = (folder / "th.log").read_text()
    except (OSError, ValueError) as error:
        raise hubcap.ModelError(f"{folder}: {error}")
    found = {name: figures(folder / f"{name}.log") for name in ("th", "loop", "slew", "offset_zero", "offset_full")}
    try:
        join_log = (folder / "join.log").read_text()
    except OSError as error:
        raise hubcap.ModelError(f"{folder}: {error}")
    setting = record["parameters"]
    parameters = readers.parameters(corner, setting["kelvin"], setting["vdd"], folder / "ota_dc_gain.dat",
                                    th_log, found["th"], join_log, found["loop"], found["slew"],
                                    found["offset_zero"], found["offset_full"])
    return parameters, record["positions"]["plus"]["ideal"]


def transfer(models):
    """Held error against position, 33 positions from -FS to +FS, % of FS."""
    fractions = np.linspace(-1, 1, POSITIONS)
    rows = []
    for fraction in fractions:
        row = [fraction]
        for parameters, full in models.values():
            value, _ = hubcap.held(parameters, fraction * full)
            row.append((value - fraction * full) / hubcap.FULL_SCALE * 100)
        rows.append(row)
    return np.array(rows)


def noise(run):
    fractions = np.linspace(-1, 1, POSITIONS)
    rows = [[fraction] for fraction in fractions]
    events = {}
    for corner in CORNERS:
        path = run / "spec" / "noise" / corner / "run.log"
        try:
            zero, full = readers.noise(path.read_text())
        except OSError as error:
            raise hubcap.ModelError(f"cannot read {path}: {error}")
        model = hubcap.Noise(zero, full)
        events[corner] = model
        for row, fraction in zip(rows, fractions):
            row.append(model.total(fraction))
    return np.array(rows), events


def settling(models):
    rows = []
    for rate in RATES:
        row = [rate / 1e6]
        for parameters, full in models.values():
            row.append(abs(hubcap.settling_error(parameters, full, rate)) / hubcap.FULL_SCALE * 100)
        rows.append(row)
    return np.array(rows)


def start(run):
    rows = []
    for corner in CORNERS:
        bias = figures(run / "spec" / "startup" / corner / "run.log").get("bias_start_us")
        if bias is None:
            raise hubcap.ModelError(f"startup at {corner} printed no bias_start_us")
        rows.append((corner, bias, hubcap.start_time(bias * 1e-6) * 1e6))
    return rows


def write_table(path, header, rows, note):
    lines = [f"# {note}", ",".join(header)]
    lines += [",".join(f"{value:.5g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# the T/H output node a side, hold capacitor and next stage, at the hot corners
OUTPUT_NODE = 0.5e-12 + 1.5e-12
HOT = 358.15


def plot(path, x, columns, labels, xlabel, ylabel, title, logy=False, reference=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for column, label in zip(columns, labels):
        axes.plot(x, column, marker=".", label=label)
    if reference:
        level, label = reference
        axes.axhline(level, color="gray", linestyle="--", linewidth=1, label=label)
    if logy:
        axes.set_yscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/hubcap")
    parser.add_argument("out", type=Path, help="folder for the tables and plots")
    parser.add_argument("--name", required=True, help="the run that made the records, for their notes")
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    note = f"model records from {options.name}, made by model/records.py"
    try:
        models = {corner: corner_model(options.run, corner) for corner in CORNERS}
        curve = transfer(models)
        noise_rows, events = noise(options.run)
        rates = settling(models)
        starts = start(options.run)
    except hubcap.ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # one table a corner, position and error both in % of FS, for doc/plots/transfer.py
    for index, corner in enumerate(CORNERS):
        (options.out / f"transfer_{corner}.csv").write_text(
            f"# {note}; held error at {corner}\nposition,error_pct\n" + "".join(f"{row[0] * 100:.4g},{row[index + 1]:.5g}\n" for row in curve))
    header = ["position_fs"] + list(CORNERS)
    write_table(options.out / "noise.csv", header, noise_rows, note + "; output noise per sample, uV rms")
    names = list(next(iter(events.values())).zero)
    (options.out / "noise_events.csv").write_text(
        f"# {note}; noise per event at d = 0 and the worse of +-FS, uV rms\ncorner,position,{','.join(names)},total\n"
        + "".join(f"{corner},{label},{','.join(f'{table[name]:.5g}' for name in names)},"
                  f"{model.total(fraction):.5g}\n"
                  for corner, model in events.items()
                  for label, table, fraction in (("zero", model.zero, 0.0), ("full", model.full, 1.0))))
    write_table(options.out / "settling.csv", ["rate_msps"] + list(CORNERS), rates,
                note + "; settling error at +FS, % of FS")
    (options.out / "start.csv").write_text(
        f"# {note}; first sample that RDY marks, from EN\ncorner,bias_start_us,first_ready_us\n"
        + "".join(f"{corner},{bias:.4g},{first:.4g}\n" for corner, bias, first in starts))

    plot(options.out / "noise.png", noise_rows[:, 0], noise_rows[:, 1:].T, CORNERS, "position (share of FS)",
         "output noise (uV rms)", f"Model noise per sample against position ({options.name})",
         reference=(math.sqrt(2) * hubcap.ktc_uv(OUTPUT_NODE, HOT), "kT/C of the 2 pF output nodes, 85 C"))
    plot(options.out / "settling.png", rates[:, 0], np.maximum(rates[:, 1:], 1e-9).T, CORNERS,
         "sample rate (MS/s)", "settling error at +FS (% of FS)",
         f"Model settling against sample rate ({options.name})", logy=True)
    print(f"records written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
