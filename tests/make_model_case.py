"""Writes tests/cases/model/bench/ (or bench_stress/ from a stress corner, or bench_settling/ from a
corner's folder of the model_settling bench) from one corner's folder, thinned to what the bench reads."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases" / "model"
LOGS = ("ota_dc", "th", "join", "loop", "slew", "offset_zero", "offset_full", "chain")

READ = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = \S+$")

# rows of the chain's waves kept either side of each instant the bench reads
MARGIN = 3


def thin_log(source, target):
    """Keeps the figure lines and the per-level lines that the bench reads."""
    lines = [line for line in source.read_text().splitlines()
             if READ.match(line.strip()) or line.startswith("level ")]
    target.write_text("\n".join(lines) + "\n")


def thin_gain(source, target):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(lines[:1] + lines[1::20]) + "\n")


def thin_chain(source, target, cycles):
    """Keeps the rows about each hold, its read and its rotor reference, and a row in fifty."""
    lines = source.read_text().splitlines()
    header = lines[0].split()
    table = np.array([line.split() for line in lines[1:]], dtype=float)
    time, track = table[:, header.index("time")], table[:, header.index("v(trk)")]
    high = track.max() / 2
    falls = np.nonzero((track[:-1] > high) & (track[1:] <= high))[0]
    if len(falls) != len(cycles):
        raise SystemExit(f"{len(falls)} holds in {source}, expected {len(cycles)}")
    keep = set(range(0, len(table), 50)) | {len(table) - 1}
    for index, cycle in zip(falls, cycles):
        hold = time[index]
        for when in (hold, hold + 0.5 * cycle, hold + 0.6 * cycle, hold - 6.5 * cycle):
            row = int(np.searchsorted(time, when))
            keep |= set(range(max(0, row - MARGIN), min(len(table), row + MARGIN + 1)))
        keep |= set(range(max(0, index - MARGIN), min(len(table), index + MARGIN + 2)))
    target.write_text("\n".join([lines[0]] + [lines[row + 1] for row in sorted(keep)]) + "\n")


def main(folder):
    folder = Path(folder)
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "tb"))
    spec = importlib.util.spec_from_file_location("model_bench", root / "tb" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    # the folder is named after its corner, under the bench's name
    if folder.parent.name == "model_settling":
        stress, frames, case = ("settling",), bench.SETTLING_REFERENCE, CASES / "bench_settling"
    elif folder.name in bench.STRESS_CORNERS:
        stress, frames, case = ("estimate",), bench.NOMINAL_FRAMES, CASES / "bench_stress"
    else:
        stress, frames, case = (), bench.NOMINAL_FRAMES, CASES / "bench"
    case.mkdir(parents=True, exist_ok=True)
    logs = LOGS + tuple(bench.offset_run_name(position, bench.STRESS[kind][0])
                        for kind in stress for position in (2, 4))
    for name in logs:
        thin_log(folder / f"{name}.log", case / f"{name}.log")
    thin_gain(folder / "ota_dc_gain.dat", case / "ota_dc_gain.dat")
    for chain, frames in bench.chain_plans(stress, frames).items():
        if chain != "chain":
            thin_log(folder / f"{chain}.log", case / f"{chain}.log")
        thin_chain(folder / f"{chain}.dat", case / f"{chain}.dat", [frame.timing.cycle for frame in frames])


if __name__ == "__main__":
    main(sys.argv[1])
