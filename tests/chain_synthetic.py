"""Synthetic chain runs with known held samples, and the case files written from them."""

import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ("time", "vout", "v(rdy)", "v(trk)", "v(en)", "rotor", "v(pos)", "cf_column", "scm")

CYCLE = 25e-9
FRAME = 16 * CYCLE
VDD = 1.2
CF = 1.0e-12
ENABLE = 200e-9
FIRST_FRAME = 855e-9
FULL_SCALE = 0.6
SWEEP = (4, 4, 4, 4, 0, 2, 3, 4)
STEP = 0.5e-9

# Tracking approaches the held value at 3 mV a cycle, the hold adds a 6 mV step, and releasing Cf
# at cycle 15 kicks the output by another 6 mV. A read moved by a cycle either way, or taken on
# the wrong edge of TRK, is then off by 0.5% FS or more.
TRACK_SLOPE = 3e-3 / CYCLE
HOLD_STEP = 6e-3
RELEASE_KICK = -6e-3

# The summing nodes sit 1 mV above VICM in SMP and take a -1 mV step as SMP opens at cycle 6,
# before the charge is sealed. CFV opening at cycle 7 kicks them by 2 mV, which the input
# common-mode loop removes by cycle 8. None of these is part of the move to the hold, so a
# reference read a cycle early or late is off by 1 or 1.8 mV.
SAMPLE_LEVEL = 1e-3
SEAL_STEP = -1e-3
CFV_STEP = 2e-3


def ideal(position, rotor_step=VDD):
    return 2 * 0.125e-12 * (position - 2) * rotor_step / CF


def hold_time(frame):
    return FIRST_FRAME + FRAME * frame + 14 * CYCLE


def synthetic(positions, held, ready_from=2, rotor_step=VDD, shifts=None):
    """Waves of a chain run whose T/H holds the given values, one per frame."""
    frames = len(positions)
    time = np.arange(0, FIRST_FRAME + FRAME * frames + 50e-9, STEP)
    vout = np.zeros_like(time)
    trk = np.zeros_like(time)
    rdy = np.zeros_like(time)
    rotor = np.zeros_like(time)
    pos = np.full_like(time, float(positions[0]))
    scm = np.full_like(time, VDD / 4)
    for frame, (position, value) in enumerate(zip(positions, held)):
        start = FIRST_FRAME + FRAME * frame
        hold = start + 14 * CYCLE
        pos[time >= start + 35e-9] = position
        tracking = (time >= start + 8 * CYCLE) & (time < hold)
        trk[tracking] = VDD
        rotor[(time >= start + 8 * CYCLE) & (time < start + 16 * CYCLE)] = rotor_step
        vout[tracking] = value - HOLD_STEP - TRACK_SLOPE * (hold - time[tracking])
        vout[time >= hold] = value
        vout[time >= start + 15 * CYCLE] = value + RELEASE_KICK
        sealed = VDD / 4 + SAMPLE_LEVEL + SEAL_STEP
        scm[(time >= start + 3 * CYCLE) & (time < start + 6 * CYCLE)] = VDD / 4 + SAMPLE_LEVEL
        scm[(time >= start + 6 * CYCLE) & (time < start + 16 * CYCLE)] = sealed
        kick = (time >= start + 7 * CYCLE) & (time < start + 8 * CYCLE)
        scm[kick] = sealed + CFV_STEP * (1 - (time[kick] - start - 7 * CYCLE) / CYCLE)
        if shifts:
            transfer = (time >= start + 8 * CYCLE) & (time < start + 16 * CYCLE)
            scm[transfer] = sealed + shifts[frame]
        if frame >= ready_from:
            rdy[(time >= hold) & (time < start + 15 * CYCLE)] = VDD
    en = np.where(time >= ENABLE, VDD, 0.0)
    return {"time": time, "vout": vout, "v(rdy)": rdy, "v(trk)": trk, "v(en)": en,
            "rotor": rotor, "v(pos)": pos, "cf_column": np.full_like(time, CF), "scm": scm}


def sweep(errors=None):
    """The chain bench's sweep with held samples off by the given volts, by frame."""
    held = [ideal(position) for position in SWEEP]
    for frame, error in (errors or {}).items():
        held[frame] += error
    return synthetic(SWEEP, held)


def thinned(waves, until=None):
    """The corners of the piecewise-linear waves, which rebuild them exactly by interpolation."""
    table = np.column_stack([waves[name] for name in COLUMNS])
    bend = np.any(np.abs(np.diff(table[:, 1:], n=2, axis=0)) > 1e-15, axis=1)
    keep = np.concatenate(([True], bend, [True]))
    keep |= np.concatenate((bend, [False, False])) | np.concatenate(([False, False], bend))
    table = table[keep]
    if until is not None:
        table = table[table[:, 0] <= until]
    return table


def write(path, table, columns=COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def write_cases(folder=CASES):
    folder.mkdir(exist_ok=True)
    errors = {4: 0.003, 6: -0.0012}
    write(folder / "chain_sweep.dat", thinned(sweep(errors)))
    write(folder / "chain_cut_2u7.dat", thinned(sweep(errors), until=2.7e-6))

    lines = (folder / "chain_sweep.dat").read_text().splitlines()
    garbled = list(lines)
    garbled[40] = garbled[40].replace(" ", " x", 1)
    (folder / "chain_garbled.dat").write_text("\n".join(garbled) + "\n")
    renamed = [lines[0].replace("v(trk)", "v(track)")] + lines[1:]
    (folder / "chain_renamed.dat").write_text("\n".join(renamed) + "\n")

    # the power bench names TRK by its node inside hubcap_top
    frame = synthetic((4,), [ideal(4) - 0.0018], ready_from=99)
    power_columns = [name.replace("v(trk)", "v(x_top.trk)") for name in COLUMNS]
    write(folder / "power_frame.dat", thinned(frame), power_columns)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else CASES)
