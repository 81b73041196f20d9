#!/usr/bin/env python3
"""Model bench: block benches and a short chain at one corner, then the model against the chain."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import chain_post  # noqa: E402
from decks import Corner, DeckError, figures  # noqa: E402
from hubcap import FULL_SCALE, ModelError, error_pct, held  # noqa: E402
import readers  # noqa: E402

# +FS for the two frames that RDY leaves out, then +FS, +FS/2, 0 and -FS, a step in RST of each frame
POSITIONS = (4, 4, 4, 3, 2, 0)
CHAIN_EDITS = (
    ("Vposition pos 0 pwl(0 4 2490n 4 2495n 0 2890n 0 2895n 2 3290n 2 3295n 3 3690n 3 3695n 4)",
     "Vposition pos 0 pwl(0 4 2090n 4 2095n 3 2490n 3 2495n 2 2890n 2 2895n 0)"),
    ("tran 2n 4.03u", "tran 2n 3.23u"),
    ("find ota_out at=4u", "find ota_out at=3.2u"),
)
NAMES = {4: "plus", 3: "half", 2: "zero", 0: "minus"}
BUDGET = ("static", "join", "shift_dynamic", "th_lag", "pedestal", "droop", "injection", "summing")


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        fail(f"{name} is not set to a number")


def block_benches(corner):
    """Each block bench at this corner, in the run folder."""
    outputs = {}
    for name in ("ota_dc", "th", "join", "loop", "slew", "offset"):
        print(f"running {name}", flush=True)
        outputs[name] = corner.bench(name)

    # The summing nodes' common-mode move depends on the position, so the offset bench runs at +FS
    # too. Only that move and the held level that places it are read from this run.
    print("running offset at +FS", flush=True)
    outputs["offset_full"] = corner.bench("offset", [("Vposition position 0 2", "Vposition position 0 4")],
                                          run_name="offset_full")
    return outputs


def chain_samples(corner):
    print("running the short chain", flush=True)
    corner.bench("chain", CHAIN_EDITS)
    try:
        samples = chain_post.held_samples(chain_post.read_waves(corner.folder / "chain.dat"))
        chain_post.check_frames(samples, POSITIONS)
    except chain_post.ChainDataError as error:
        fail(f"short chain: {error}")
    ready = [sample for sample in samples[2:] if sample["ready"]]
    if [sample["position"] for sample in ready] != [4, 3, 2, 0]:
        fail("short chain: RDY does not mark the last four frames")
    return ready


def main():
    try:
        corner = Corner(ROOT)
        outputs = block_benches(corner)
    except DeckError as error:
        fail(str(error))
    vdd = environment_number("SIGNOFF_VDD")
    kelvin = environment_number("SIGNOFF_TEMP") + 273.15
    try:
        found = {name: figures(text) for name, text in outputs.items()}
    except DeckError as error:
        fail(str(error))
    try:
        parameters = readers.parameters(corner.name, kelvin, vdd, corner.folder / "ota_dc_gain.dat",
                                        outputs["th"], found["th"], outputs["join"], found["loop"],
                                        found["slew"], found["offset"], found["offset_full"])
    except ModelError as error:
        fail(str(error))

    try:
        samples = chain_samples(corner)
    except DeckError as error:
        fail(str(error))

    # The target is the ideal transfer of the sensor's step at this corner, as the chain bench
    # defines it from the rotor step of the run and a copy of Cf.
    worst = 0.0
    record = {"corner": corner.name, "positions": {}}
    for sample in samples:
        name = NAMES[sample["position"]]
        try:
            value, terms = held(parameters, sample["ideal"])
        except ModelError as error:
            fail(f"{name}: {error}")
        error = error_pct(value, sample["held"])
        worst = max(worst, error)
        record["positions"][name] = {"ideal": sample["ideal"], "held": sample["held"], "model": value,
                                     "terms": terms}
        print(f"# {name:5s} ideal {sample['ideal'] * 1e3:9.3f} mV  transistors {sample['held'] * 1e3:9.3f} mV"
              f"  model {value * 1e3:9.3f} mV  difference {error:.4f} % FS")
        print("#       " + "  ".join(f"{key} {terms[key] * 1e3:.4f}" for key in BUDGET) + " (mV)")

    record["parameters"] = {
        "kelvin": kelvin,
        "vdd": vdd,
        "slew_vus": parameters.slew / 1e6,
        "estimate": vars(parameters.estimate),
        "shift": vars(parameters.shift),
        "th_tau_ns": parameters.track_hold.tau * 1e9,
        "injection_mv": parameters.injection * 1e3,
        "cm_residual_mv": parameters.common_mode * 1e3,
        "summing_shift_mv": parameters.summing.zero * 1e3,
        "summing_shift_full_mv": parameters.summing.full * 1e3,
        "gain_centre": parameters.gain.at(0.0),
    }
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))

    for name, position in record["positions"].items():
        print(f"held_{name}_mv = {position['held'] * 1e3:.5g}")
        print(f"model_{name}_mv = {position['model'] * 1e3:.5g}")

    # error budget at +FS, each term in % of FS
    terms = record["positions"]["plus"]["terms"]
    for key in BUDGET:
        print(f"budget_{key}_pct = {terms[key] / FULL_SCALE * 100:.4g}")
    print(f"shift_division = {terms['shift_division']:.4g}")
    print(f"error_pct_fs = {worst:.4g}")


if __name__ == "__main__":
    main()
