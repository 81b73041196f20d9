#!/usr/bin/env python3
"""Held samples of the chain bench, against the ideal charge transfer."""

import os
import sys

import numpy as np

FULL_SCALE = 0.6
CYCLE = 25e-9
UNIT_PF = 0.125
SETTLE_FRACTION = 1e-3
COLUMNS = ("time", "vout", "v(rdy)", "v(trk)", "v(en)", "rotor", "v(pos)", "cf_column", "scm")


class ChainDataError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ChainDataError(f"cannot read {path}: {error}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ChainDataError(f"{path} lacks columns {missing}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ChainDataError(f"{path} has a line that is not numbers")
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 10:
        raise ChainDataError(f"{path} is short or ragged")
    if not np.all(np.isfinite(table)):
        raise ChainDataError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in COLUMNS}


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_samples(waves):
    """One record per falling edge of TRK: hold time, held and ideal outputs, RDY, position and
    the move of the summing nodes' common mode from before XFER to the hold."""
    time = waves["time"]
    vdd = np.max(waves["v(en)"])
    samples = []
    for hold in crossings(time, waves["v(trk)"], vdd / 2, rising=False):
        read = hold + 0.6 * CYCLE
        before = hold - 6.5 * CYCLE
        if read > time[-1] or before < time[0]:
            continue
        at = lambda name, when: float(np.interp(when, time, waves[name]))
        rotor_step = at("rotor", hold) - at("rotor", before)
        difference_pf = 2 * UNIT_PF * (at("v(pos)", hold) - 2)
        ideal = difference_pf * rotor_step / (at("cf_column", hold) * 1e12)
        samples.append({
            "hold": hold,
            "held": at("vout", read),
            "ideal": ideal,
            "ready": at("v(rdy)", hold + 0.5 * CYCLE) > vdd / 2,
            "position": round(at("v(pos)", hold)),
            "shift": at("scm", hold) - at("scm", before),
        })
    return samples


def figures(waves):
    samples = held_samples(waves)
    enable = crossings(waves["time"], waves["v(en)"], np.max(waves["v(en)"]) / 2, rising=True)
    ready = [index for index, sample in enumerate(samples) if sample["ready"]]
    if len(enable) == 0 or not ready:
        raise ChainDataError("no enable edge or no ready sample")

    # settling on the first run of equal positions that holds a ready sample
    first = ready[0]
    group = [first]
    while group[-1] + 1 < len(samples) and samples[group[-1] + 1]["position"] == samples[first]["position"]:
        group.append(group[-1] + 1)
    if len(group) < 2:
        raise ChainDataError("the first ready sample has no later sample at the same position")
    final = samples[group[-1]]["held"]
    settled = [index for index in group
               if all(abs(samples[later]["held"] - final) <= SETTLE_FRACTION * abs(final)
                      for later in group if later >= index)]
    settle_us = (samples[settled[0]]["hold"] - enable[0]) * 1e6
    ready_unsettled = settled[0] - group[0]

    errors = [abs(samples[index]["held"] - samples[index]["ideal"]) / FULL_SCALE * 100 for index in ready]
    full = [error for index, error in zip(ready, errors) if samples[index]["position"] in (0, 4)]
    if not full:
        raise ChainDataError("no ready sample at full scale")
    return {
        "settle_us": settle_us,
        "transfer_error_pct": max(full),
        "function_error_pct": max(errors),
        "ready_unsettled": ready_unsettled,
        "summing_shift_mv": max(abs(samples[index]["shift"]) for index in ready) * 1e3,
    }, samples


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result, samples = figures(read_waves(os.path.join(folder, "chain.dat")))
    except ChainDataError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    for sample in samples:
        print(f"# hold {sample['hold'] * 1e6:.3f} us  held {sample['held'] * 1e3:8.2f} mV"
              f"  ideal {sample['ideal'] * 1e3:8.2f} mV  ready {int(sample['ready'])}"
              f"  summing shift {sample['shift'] * 1e3:6.3f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
