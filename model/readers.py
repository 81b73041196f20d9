"""Block-bench outputs read into the model's parameters."""

import math
import re

import numpy as np

from hubcap import Gain, Join, Loop, ModelError, Parameters, Summing, TrackHold

# per-side swing of the T/H bench's level 1, as a share of VDD
TH_SWING = 0.2778
JOIN_LINE = re.compile(r"^level (\S+): estimate (\S+) left (\S+)$")
TH_LINE = re.compile(r"^level (\S+): tau (\S+) pedestal (\S+) droop (\S+)$")
NOISE_LINE = re.compile(r"^(zero|plus|minus): total (\S+) uV, SMP \S+ \(OTA (\S+), C_LS switch (\S+), "
                        r"Cf switch (\S+)\), LSH \S+ \(OTA (\S+), T/H (\S+), C_CLS switch (\S+), "
                        r"input CM loop (\S+)\)$")
NOISE_EVENTS = ("ota_smp", "ls_switch", "cf_switch", "ota_shift", "th_switch", "level_switch", "icm_loop")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: '{text}' is not a number")
    if not np.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def need(figures, name, bench):
    if name not in figures:
        raise ModelError(f"{bench} printed no {name}")
    return figures[name]


def gain_curve(path):
    """ota_dc_gain.dat: differential output and its derivative, by column name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    if "output" not in header or "gain" not in header:
        raise ModelError(f"{path} has columns {header}, without output and gain")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path} has a line that is not numbers")
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ModelError(f"{path} is ragged")
    return Gain(table[:, header.index("output")], table[:, header.index("gain")])


def track_hold(log, vdd, tau_ns):
    levels = []
    for line in log.splitlines():
        match = TH_LINE.match(line.strip())
        if match:
            level, _, pedestal, droop = (number(text, "th") for text in match.groups())
            levels.append((2 * TH_SWING * vdd * level, pedestal, droop))
    if len(levels) != 9:
        raise ModelError(f"th printed {len(levels)} levels, expected 9")
    table = np.array(levels)
    return TrackHold(table[:, 0], table[:, 1], table[:, 2], tau_ns * 1e-9)


def join(log):
    levels = []
    for line in log.splitlines():
        match = JOIN_LINE.match(line.strip())
        if match:
            levels.append([number(text, "join") for text in match.groups()[1:]])
    if len(levels) != 9:
        raise ModelError(f"join printed {len(levels)} levels, expected 9")
    table = np.array(levels)
    return Join(table[:, 0], table[:, 1])


def loops(figures):
    estimate = Loop(need(figures, "ugf_mhz", "loop") * 1e6, need(figures, "pm_estimate_deg", "loop"),
                    need(figures, "beta_estimate", "loop"))
    shift = Loop(need(figures, "ugf_shift_mhz", "loop") * 1e6, need(figures, "pm_shift_deg", "loop"),
                 need(figures, "beta_shift", "loop"))
    for loop in (estimate, shift):
        if loop.crossover_hz <= 0 or not 0 < loop.margin_deg < 90 or not 0 < loop.beta < 1:
            raise ModelError(f"loop figures out of range: {loop}")
    return estimate, shift


def offset_terms(zero_figures, full_figures):
    """Injection, CMFB residue and summing-node move from the model's offset deck at d = 0 and +FS."""
    return {
        "injection": need(zero_figures, "offset_mv", "offset") * 1e-3,
        "common_mode": need(zero_figures, "cm_residual_mv", "offset") * 1e-3,
        "summing": Summing(need(zero_figures, "summing_shift_mv", "offset") * 1e-3,
                           need(full_figures, "summing_shift_mv", "offset at +FS") * 1e-3,
                           need(full_figures, "offset_mv", "offset at +FS") * 1e-3),
    }


def parameters(corner, kelvin, vdd, gain_path, th_log, th_figures, join_log, loop_figures, slew_figures,
               offset_figures, full_figures):
    estimate, shift = loops(loop_figures)
    slew = need(slew_figures, "sr_vus", "slew") * 1e6
    if not slew > 0:
        raise ModelError("slew rate is not positive")
    return Parameters(
        corner=corner,
        kelvin=kelvin,
        gain=gain_curve(gain_path),
        estimate=estimate,
        shift=shift,
        slew=slew,
        track_hold=track_hold(th_log, vdd, need(th_figures, "tau_ns", "th")),
        join=join(join_log),
        vdd=vdd,
        **offset_terms(offset_figures, full_figures),
    )


def noise(log):
    """Each event's noise at d = 0 and the worse of +-FS, in uV, from the noise bench's log.

    The bench lists its largest events; the rest of its total (the bias and the devices it does not
    list) is carried as the event "other", as the bench's other_uv is."""
    runs = {}
    for line in log.splitlines():
        match = NOISE_LINE.match(line.strip())
        if match:
            total, *events = [number(text, "noise") for text in match.groups()[1:]]
            rest = total ** 2 - sum(event ** 2 for event in events)
            if rest < -1e-6 * total ** 2:
                raise ModelError(f"noise at {match.group(1)}: the listed events exceed the total")
            runs[match.group(1)] = events + [math.sqrt(max(rest, 0.0))]
    if set(runs) != {"zero", "plus", "minus"}:
        raise ModelError(f"noise printed positions {sorted(runs)}, expected zero, plus and minus")
    names = NOISE_EVENTS + ("other",)
    zero = dict(zip(names, runs["zero"]))
    full = {name: max(plus, minus) for name, plus, minus in zip(names, runs["plus"], runs["minus"])}
    return zero, full
