#!/usr/bin/env python3
"""Model bench: block benches and a short chain at one corner, then the model against the chain."""

import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import chain_post  # noqa: E402
from decks import Corner, DeckError, figures  # noqa: E402
from hubcap import CYCLE, FULL_SCALE, HOLD, ModelError, Timing, error_pct, held  # noqa: E402
import readers  # noqa: E402

UNIT = 0.125e-12
FIRST_FRAME = 855e-9

# Two +FS frames that RDY leaves out, then seven positions from -FS to +FS in sensor units, where
# 0.5 and 3.5 are -3FS/4 and +3FS/4 on the sensor in eighths. O is read in the last one.
NOMINAL_FRAMES = (
    (4, None), (4, None),
    (0, "minus"), (0.5, "minus_three_quarters"), (1, "minus_half"), (2, "zero"),
    (3, "plus_half"), (3.5, "plus_three_quarters"), (4, "plus"),
)

# The stress runs follow at the corners where the OTA's terms are largest. LSH held low leaves
# the estimate alone on Y, in frames after the nominal ones. The fast clock leaves the estimate,
# the level shift and the input common-mode loop short of settling. It runs in a short chain of its
# own from the first frame on, whose two unready frames reach the new clock's steady state, because
# its time step must shrink with the cycle and would cost too much over the nominal frames.
# With --settling the bench runs the fast clock alone, beside a nominal chain cut to +-FS, so that
# neither run takes ten minutes at the stress corners.
STRESS_CORNERS = ("ss_85C_1v08", "ff_85C_1v32")
SETTLING_REFERENCE = ((4, None), (4, None), (4, "plus"), (0, "minus"))
FAST_CYCLE = 10e-9
STRESS = {
    "estimate": (Timing(shift=False), ((4, "plus"), (0, "minus"))),
    "settling": (Timing(cycle=FAST_CYCLE), ((4, None), (4, None), (4, "plus"), (0, "minus"))),
}
LEAST_CHANGE_PCT = 0.3

BUDGET = ("static", "join", "shift_dynamic", "th_lag", "pedestal", "droop", "injection", "summing")


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment_number(name):
    try:
        value = float(os.environ[name])
    except (KeyError, ValueError):
        fail(f"{name} is not set to a number")
    if not math.isfinite(value):
        fail(f"{name} is not finite")
    return value


@dataclasses.dataclass
class Frame:
    position: float
    name: str
    timing: Timing
    start: float

    @property
    def hold(self):
        return self.start + HOLD * self.timing.cycle


def chain_plans(stress, nominal_frames=NOMINAL_FRAMES):
    """Every frame of each short chain with its start, as the sequencer counts from EN at 200 ns: the
    nominal chain with the stress runs at the nominal clock, and a chain of each faster clock."""
    plans = {"chain": [(position, name, Timing()) for position, name in nominal_frames]}
    for kind in stress:
        timing, frames = STRESS[kind]
        plan = [(position, name and f"{kind}_{name}", timing) for position, name in frames]
        if timing.cycle == CYCLE:
            plans["chain"] += plan
        else:
            plans[f"chain_{kind}"] = plan
    chains = {}
    for chain, plan in plans.items():
        frames, start = [], FIRST_FRAME
        for position, name, timing in plan:
            frames.append(Frame(position, name, timing, start))
            start += 16 * timing.cycle
        chains[chain] = frames
    return chains


def line_starting(text, prefix):
    """The one line of a deck that starts with `prefix`, so that an edit survives a change of its values."""
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise DeckError(f"expected one line starting '{prefix}', found {len(lines)}")
    return lines[0]


def chain_edits(frames, name="chain"):
    """Edits of tb/chain.spice for the frames: sensor in eighths, positions, clock, LSH, step, stop and
    the name of its waves."""
    text = (ROOT / "tb" / "chain.spice").read_text()

    # positions step in RST, 1.4 cycles into a frame
    points = [f"0 {frames[0].position:g}"]
    for before, frame in zip(frames, frames[1:]):
        if frame.position != before.position:
            at = frame.start + 1.4 * frame.timing.cycle
            points.append(f"{at * 1e9:g}n {before.position:g} {at * 1e9 + 5:g}n {frame.position:g}")
    edits = [
        (line_starting(text, "Vposition pos 0 "), f"Vposition pos 0 pwl({' '.join(points)})"),
        ("x_sensor rot senp senn pos 0 hubcap_sensor",
         "x_sensor rot senp senn pos 0 hubcap_sensor_eighths\n.include tb/sensor_eighths.spice"),
    ]

    # O at the end of the chain's first +FS frame, 5 ns before its hold
    plus = next(frame for frame in frames if frame.name and frame.name.split("_")[-1] == "plus")
    edits.append(("find ota_out at=4u", f"find ota_out at={(plus.hold - 5e-9) * 1e9:g}n"))

    # LSH held low through the frames that ask for it, from the end of the frame before
    low = [frame for frame in frames if not frame.timing.shift]
    if low:
        fall = low[0].start - 15e-9
        rise = low[-1].start + 16 * low[-1].timing.cycle - 5e-9
        core = line_starting(text, "x_core ")
        if core.count(" lsh ") != 1:
            raise DeckError("the chain's core line has no single lsh port")
        edits.append((core, core.replace(" lsh ", " lsh_gated ") + "\n"
                      f"Vshift_gate shift_gate 0 pwl(0 1 {fall * 1e9:g}n 1 {fall * 1e9 + 1:g}n 0"
                      f" {rise * 1e9:g}n 0 {rise * 1e9 + 1:g}n 1)\n"
                      "Bshift_gated lsh_gated 0 v = v(lsh) * v(shift_gate)"))

    # the clock changes period at a frame boundary, between two of its falling edges
    fast = [frame for frame in frames if frame.timing.cycle != CYCLE]
    if fast and fast[-1] is not frames[-1]:
        raise DeckError("the fast clock must run to the end of its chain")
    if fast:
        cycle = fast[0].timing.cycle
        change = fast[0].start
        edits.append((line_starting(text, "Vclock clock_source 0 "),
                      "Vclock_slow clock_slow 0 pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)\n"
                      f"Vclock_fast clock_fast 0 pulse(0 {{vdd}} {change * 1e9:g}n 0.5n 0.5n"
                      f" {(cycle / 2 - 0.5e-9) * 1e9:g}n {cycle * 1e9:g}n)\n"
                      f"Bclock clock_source 0 v = time < {(change - 5e-9) * 1e9:g}n ? v(clock_slow) : v(clock_fast)"))

    # Steps of 2 ns suit the nominal clock. At a 10 ns clock they moved the offset deck's held +FS
    # sample by 0.29 mV at ff_85C_1v32, where 0.8 ns came within 15 uV of 0.4 ns, so the step
    # shrinks with the cycle.
    end = frames[-1].hold + 0.8 * frames[-1].timing.cycle
    step = 2e-9 * min(frame.timing.cycle for frame in frames) / CYCLE
    edits.append((line_starting(text, "tran "), f"tran {step * 1e9:g}n {end * 1e9:g}n"))

    # Cf's copy is read over the chain's own length
    edits.append((line_starting(text, "meas tran cf_current "),
                  f"meas tran cf_current avg i(Vcf_ramp) from=0.5u to={(end - 20e-9) * 1e9:g}n"))
    if name != "chain":
        edits.append((line_starting(text, "wrdata chain.dat "),
                      line_starting(text, "wrdata chain.dat ").replace("chain.dat", f"{name}.dat")))
    return edits


def chain_samples(waves, frames):
    """One record per frame: held output 0.6 cycles after TRK falls, and the ideal transfer from the
    rotor step since 6.5 cycles before the hold, RDY and the position."""
    time = waves["time"]
    vdd = np.max(waves["v(en)"])
    holds = chain_post.crossings(time, waves["v(trk)"], vdd / 2, rising=False)
    if len(holds) != len(frames):
        raise ModelError(f"the chain held {len(holds)} samples, expected {len(frames)}")
    samples = []
    for hold, frame in zip(holds, frames):
        cycle = frame.timing.cycle
        if abs(hold - frame.hold) > cycle / 4:
            raise ModelError(f"a sample held at {hold * 1e9:.1f} ns, expected {frame.hold * 1e9:.1f} ns")
        at = lambda name, when: float(np.interp(when, time, waves[name]))
        position = at("v(pos)", hold)
        if abs(position - frame.position) > 0.01:
            raise ModelError(f"the sensor sits at {position:.3f} at {hold * 1e9:.1f} ns, expected {frame.position}")
        rotor_step = at("rotor", hold) - at("rotor", hold - 6.5 * cycle)
        samples.append({
            "name": frame.name,
            "timing": frame.timing,
            "held": at("vout", hold + 0.6 * cycle),
            "ideal": 2 * UNIT * (position - 2) * rotor_step / at("cf_column", hold),
            "ready": at("v(rdy)", hold + 0.5 * cycle) > vdd / 2,
        })
    if [sample["ready"] for sample in samples] != [False, False] + [True] * (len(samples) - 2):
        raise ModelError("RDY does not mark every frame after the first two")
    return samples


def offset_run_name(position, timing):
    name = f"offset_{'zero' if position == 2 else 'full'}"
    if timing != Timing():
        name += "_" + ("shift_low" if not timing.shift else f"cycle_{timing.cycle * 1e9:g}n")
    return name


def offset_runs(corner, timing):
    """The model's offset deck at d = 0 and +FS with this timing, the hold near 1.8 us."""
    frames = max(3, round((1.15e-6 - HOLD * timing.cycle) / (16 * timing.cycle)) + 1)
    found = []
    for position in (2, 4):
        name = offset_run_name(position, timing)
        print(f"running {name}", flush=True)
        parameters = {"cycle": timing.cycle, "frames": frames, "shift": int(timing.shift),
                      "position": position, "step": 2e-9 * timing.cycle / CYCLE}
        found.append(figures(corner.bench("model_offset", parameters=parameters, run_name=name)))
    return found


def block_benches(corner):
    outputs = {}
    for name in ("ota_dc", "th", "join", "loop", "slew"):
        print(f"running {name}", flush=True)
        outputs[name] = corner.bench(name)
    return outputs


def run_chain(corner, name, frames):
    print(f"running the short chain {name}", flush=True)
    output = corner.bench("chain", chain_edits(frames, name), run_name=name)
    level = figures(output).get("ota_level_mv")
    if level is None:
        raise DeckError(f"{name} printed no ota_level_mv")
    try:
        waves = chain_post.read_waves(corner.folder / f"{name}.dat")
    except chain_post.ChainDataError as error:
        raise DeckError(f"{name}: {error}")
    return chain_samples(waves, frames), level * 1e-3


def change(sample, nominal, value, reference):
    """The stress run's move of the held error from the nominal frame, in the chain and the model."""
    chain = (sample["held"] - sample["ideal"]) - (nominal["held"] - nominal["ideal"])
    model = (value - sample["ideal"]) - (reference - nominal["ideal"])
    return chain, model


def main(options=None):
    try:
        corner = Corner(ROOT)
    except DeckError as error:
        fail(str(error))
    vdd = environment_number("SIGNOFF_VDD")
    kelvin = environment_number("SIGNOFF_TEMP") + 273.15
    options = sys.argv[1:] if options is None else options
    if options not in ([], ["--settling"]):
        fail(f"unknown options {' '.join(options)}")
    if options:
        stress, nominal_frames = ("settling",), SETTLING_REFERENCE
    else:
        stress = ("estimate",) if corner.name in STRESS_CORNERS else ()
        nominal_frames = NOMINAL_FRAMES
    chains = chain_plans(stress, nominal_frames)

    try:
        outputs = block_benches(corner)
        found = {name: figures(text) for name, text in outputs.items()}
        offsets = {Timing(): offset_runs(corner, Timing())}
        for kind in stress:
            offsets[STRESS[kind][0]] = offset_runs(corner, STRESS[kind][0])
        samples, ota_levels = [], {}
        for name, frames in chains.items():
            held_samples, ota_levels[name] = run_chain(corner, name, frames)
            samples += held_samples
    except (DeckError, ModelError) as error:
        fail(str(error))

    try:
        nominal = readers.parameters(corner.name, kelvin, vdd, corner.folder / "ota_dc_gain.dat",
                                     outputs["th"], found["th"], outputs["join"], found["loop"],
                                     found["slew"], *offsets[Timing()])
        conditions = {timing: dataclasses.replace(nominal, timing=timing, **readers.offset_terms(*pair))
                      for timing, pair in offsets.items()}

        # The whole-core terms at the nominal clock give the part of a stress run's change that the
        # block benches alone predict.
        models, block_only = {}, {}
        for sample in samples:
            if sample["name"]:
                models[sample["name"]] = held(conditions[sample["timing"]], sample["ideal"])
                blocks = dataclasses.replace(nominal, timing=sample["timing"])
                block_only[sample["name"]] = held(blocks, sample["ideal"])[0]
    except ModelError as error:
        fail(str(error))

    # nominal frames against the model, and against the ideal transfer alone
    record = {"corner": corner.name, "positions": {}, "stress": {}}
    worst = ideal_worst = 0.0
    judged = {sample["name"]: sample for sample in samples if sample["name"]}
    for name in (name for _, name in nominal_frames if name):
        sample, (value, terms) = judged[name], models[name]
        error = error_pct(value, sample["held"])
        ideal_error = error_pct(sample["ideal"], sample["held"])
        if not (math.isfinite(error) and math.isfinite(ideal_error)):
            fail(f"{name}: the model or the chain is not finite")
        worst, ideal_worst = max(worst, error), max(ideal_worst, ideal_error)
        record["positions"][name] = {"ideal": sample["ideal"], "held": sample["held"], "model": value,
                                     "terms": terms}
        print(f"# {name:21s} ideal {sample['ideal'] * 1e3:9.3f} mV  transistors {sample['held'] * 1e3:9.3f} mV"
              f"  model {value * 1e3:9.3f} mV  difference {error:.4f} % FS")
        print("#   " + "  ".join(f"{key} {terms[key] * 1e3:.4f}" for key in BUDGET) + " (mV)")

    # O at the end of LSH at +FS
    ota_level = ota_levels["chain"]
    ota_model = models["plus"][1]["ota_level"]
    ota_error = abs(ota_model - ota_level) * 1e3
    if not math.isfinite(ota_error):
        fail("O's level is not finite")
    print(f"# O at the end of LSH, +FS: transistors {ota_level * 1e3:.3f} mV  model {ota_model * 1e3:.3f} mV")
    for name in ota_levels:
        if name != "chain":
            kind = name.removeprefix("chain_")
            level, predicted = ota_levels[name], models[f"{kind}_plus"][1]["ota_level"]
            if not math.isfinite(predicted):
                fail(f"O's level in the {kind} stress is not finite")
            print(f"# O at the end of LSH, +FS, {kind} stress: transistors {level * 1e3:.3f} mV"
                  f"  model {predicted * 1e3:.3f} mV")

    # stress runs: the chain's move from the nominal frame against the model's
    stress_figures = {}
    for kind in stress:
        errors, moves = [], []
        for position in ("plus", "minus"):
            sample, nominal_sample = judged[f"{kind}_{position}"], judged[position]
            value, terms = models[f"{kind}_{position}"]
            chain, model = change(sample, nominal_sample, value, models[position][0])
            _, blocks = change(sample, nominal_sample, block_only[f"{kind}_{position}"], models[position][0])
            if not all(math.isfinite(number) for number in (chain, model, blocks)):
                fail(f"{kind} at {position}: the change is not finite")
            chain_pct, model_pct = chain / FULL_SCALE * 100, model / FULL_SCALE * 100
            whole_core_pct = (model - blocks) / FULL_SCALE * 100
            off = abs(model - chain) / abs(chain) * 100 if chain else math.inf
            print(f"# {kind} {position:5s}: chain moves {chain_pct:+.4f} % FS, model {model_pct:+.4f} % FS,"
                  f" of which {whole_core_pct:+.4f} % FS from the whole-core terms, {off:.1f} % off")
            if abs(chain_pct) < LEAST_CHANGE_PCT:
                print(f"# {kind} {position:5s}: the chain moves by less than {LEAST_CHANGE_PCT} % FS, too little"
                      " to judge the model")
            if not math.isfinite(off):
                fail(f"{kind} stress at {position} leaves the chain where it was, so it cannot judge the model")
            errors.append(off)
            moves.append(abs(chain_pct))
            record["stress"][f"{kind}_{position}"] = {"ideal": sample["ideal"], "held": sample["held"],
                                                      "model": value, "chain_change": chain,
                                                      "model_change": model, "whole_core_change": model - blocks,
                                                      "terms": terms}
        stress_figures[f"stress_{kind}_change_pct_fs"] = min(moves)
        stress_figures[f"stress_{kind}_change_error_pct"] = max(errors)

    record["parameters"] = {
        "kelvin": kelvin,
        "vdd": vdd,
        "slew_vus": nominal.slew / 1e6,
        "estimate": vars(nominal.estimate),
        "shift": vars(nominal.shift),
        "th_tau_ns": nominal.track_hold.tau * 1e9,
        "gain_centre": nominal.gain.at(0.0),
        "conditions": [{"cycle_ns": timing.cycle * 1e9, "shift": timing.shift,
                        "injection_mv": condition.injection * 1e3,
                        "cm_residual_mv": condition.common_mode * 1e3,
                        "summing_shift_mv": condition.summing.zero * 1e3,
                        "summing_shift_full_mv": condition.summing.full * 1e3}
                       for timing, condition in conditions.items()],
    }
    record["ota_level"] = {"chain": ota_level, "model": ota_model,
                           "stress": {name: level for name, level in ota_levels.items() if name != "chain"}}
    record["cpu_s"] = corner.cpu
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))

    for name, seconds in corner.cpu.items():
        print(f"# cpu {name} {seconds:.1f} s")

    for name, position in record["positions"].items():
        print(f"held_{name}_mv = {position['held'] * 1e3:.5g}")
        print(f"model_{name}_mv = {position['model'] * 1e3:.5g}")

    # error budget at +FS, each term in % of FS
    terms = record["positions"]["plus"]["terms"]
    for key in BUDGET:
        print(f"budget_{key}_pct = {terms[key] / FULL_SCALE * 100:.4g}")
    print(f"shift_division = {terms['shift_division']:.4g}")
    print(f"ota_level_mv = {ota_level * 1e3:.5g}")
    print(f"ota_level_model_mv = {ota_model * 1e3:.5g}")
    print(f"ota_level_error_mv = {ota_error:.4g}")
    for name, value in stress_figures.items():
        print(f"{name} = {value:.4g}")
    print(f"ideal_error_pct_fs = {ideal_worst:.4g}")
    print(f"error_pct_fs = {worst:.4g}")
    print(f"cpu_s = {sum(corner.cpu.values()):.4g}")


if __name__ == "__main__":
    main()
