#!/usr/bin/env python3
"""Held samples of the chain bench, against the ideal charge transfer."""

import argparse
import os
import sys

import numpy as np

FULL_SCALE = 0.6
CYCLE = 25e-9
FRAME = 16 * CYCLE
UNIT_PF = 0.125
SETTLE_FRACTION = 1e-3
COLUMNS = ("time", "vout", "v(rdy)", "v(trk)", "v(en)", "rotor", "v(pos)", "cf_column", "scm")

# position of every held sample that the chain bench drives, in sensor units (4 is +FS)
SWEEP = (4, 4, 4, 4, 0, 2, 3, 4)

# The output is read in the hold before XFER falls at cycle 15 and releases Cf. The reference for
# the rotor step is cycle 7.5, after CFV opens and before XFER and EXC rise.
READ_DELAY = 0.6 * CYCLE
REFERENCE_LEAD = 6.5 * CYCLE

# The summing nodes' charge is sealed when SMP opens at cycle 6, so their common-mode move is read
# from cycle 6.1 to the hold. The far plates' step at cycle 7 counts only as far as it is left at the hold.
SEAL_LEAD = 7.9 * CYCLE

# the power bench probes TRK inside hubcap_top
POWER_NAMES = {"v(x_top.trk)": "v(trk)"}


class ChainDataError(Exception):
    pass


def read_waves(path, names=None):
    try:
        with open(path) as handle:
            header = [(names or {}).get(name, name) for name in handle.readline().split()]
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
    if np.any(np.diff(table[:, header.index("time")]) < 0):
        raise ChainDataError(f"{path} has time running backwards")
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
    the move of the summing nodes' common mode from the fall of SMP to the hold."""
    time = waves["time"]
    vdd = np.max(waves["v(en)"])
    samples = []
    for hold in crossings(time, waves["v(trk)"], vdd / 2, rising=False):
        read = hold + READ_DELAY
        before = hold - REFERENCE_LEAD
        sealed = hold - SEAL_LEAD
        if read > time[-1] or sealed < time[0]:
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
            "shift": at("scm", hold) - at("scm", sealed),
        })
    return samples


def error_pct(sample):
    return abs(sample["held"] - sample["ideal"]) / FULL_SCALE * 100


def check_frames(samples, positions):
    found = tuple(sample["position"] for sample in samples)
    if found != tuple(positions):
        raise ChainDataError(f"held samples at positions {found}, expected {tuple(positions)}")
    holds = np.array([sample["hold"] for sample in samples])
    if np.any(np.abs(np.diff(holds) - FRAME) > CYCLE / 4):
        raise ChainDataError("held samples are not one frame apart")


def enable_edge(waves, first_hold):
    rising = crossings(waves["time"], waves["v(en)"], np.max(waves["v(en)"]) / 2, rising=True)
    rising = rising[rising < first_hold]
    if len(rising) == 0:
        raise ChainDataError("no enable edge before the first held sample")
    return rising[-1]


def figures(waves):
    samples = held_samples(waves)
    check_frames(samples, SWEEP)
    enable = enable_edge(waves, samples[0]["hold"])
    ready = [index for index, sample in enumerate(samples) if sample["ready"]]
    if not ready:
        raise ChainDataError("no ready sample")

    # settling from the first ready sample, against the last +FS sample of the run
    full = [index for index in range(ready[0], len(samples)) if samples[index]["position"] == 4]
    if not full or full[0] != ready[0]:
        raise ChainDataError("the first ready sample is not at +FS")
    final = samples[full[-1]]["held"]
    band = SETTLE_FRACTION * abs(final)
    settled = next(index for index in full
                   if all(abs(samples[later]["held"] - final) <= band for later in full if later >= index))
    settle_us = (samples[settled]["hold"] - enable) * 1e6
    ready_unsettled = sum(1 for index in ready if index < settled)

    errors = [error_pct(samples[index]) for index in ready]
    at_full_scale = [error for index, error in zip(ready, errors) if samples[index]["position"] in (0, 4)]
    return {
        "settle_us": settle_us,
        "transfer_error_pct": max(at_full_scale),
        "function_error_pct": max(errors),
        "ready_unsettled": ready_unsettled,
        "summing_shift_mv": max(abs(samples[index]["shift"]) for index in ready) * 1e3,
    }, samples


def first_frame(waves):
    """Held-sample error of a run that converts one frame at +FS."""
    samples = held_samples(waves)
    check_frames(samples, (4,))
    return {"held_error_pct": error_pct(samples[0])}, samples


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", default="chain.dat")
    parser.add_argument("--first-frame", action="store_true",
                        help="judge the single +FS frame of the power bench")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    judge, names = (first_frame, POWER_NAMES) if options.first_frame else (figures, None)
    try:
        result, samples = judge(read_waves(os.path.join(folder, options.waves), names))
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
