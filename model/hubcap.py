"""HUBCAP readout model: held output, noise and start of one conversion, from block-bench parameters."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.6
CYCLE = 25e-9
FRAME = 16 * CYCLE

# frame plan, in cycles
SYNC_CYCLES = 2
START_CYCLES = 24
UNREADY_FRAMES = 2
ESTIMATE_START = 8
SHIFT_START = 11
HOLD = 14

# The estimate ends a gate delay before LSH, when the join opens break before make.
BREAK = 1e-9

# The chain reads the held output 0.6 cycles after TRK falls, the T/H bench 19.25 ns after.
READ_CYCLES = 0.6
TH_READ_DELAY = 19.25e-9

# The chain reads O 5 ns before the hold.
OTA_READ_LEAD = 5e-9


# numpy before 2.0 names the trapezoid rule trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


class ModelError(Exception):
    pass


def sorted_table(level, *columns):
    """The columns of a bench table, as float arrays in the order of rising level."""
    order = np.argsort(level)
    return [np.asarray(column, dtype=float)[order] for column in (level, *columns)]


@dataclass
class Loop:
    """One feedback phase: crossover, phase margin and feedback factor, as the loop bench gives them."""
    crossover_hz: float
    margin_deg: float
    beta: float

    def roots(self):
        """Closed-loop poles of a two-pole loop gain with this crossover and margin."""
        crossover = 2 * math.pi * self.crossover_hz
        second = crossover * math.tan(math.radians(self.margin_deg))
        bandwidth = crossover * math.hypot(1, crossover / second)
        return np.roots([1, second, bandwidth * second]).astype(complex)

    def residue(self, time):
        """Share of a small step still to go after `time`."""
        first, second = self.roots()
        value = (second * np.exp(first * time) - first * np.exp(second * time)) / (second - first)
        return float(np.real(value))

    def rate(self, time):
        """Rate of change of the residue, per second."""
        first, second = self.roots()
        value = first * second * (np.exp(first * time) - np.exp(second * time)) / (second - first)
        return float(np.real(value))

    def settle(self, step, slew, time):
        """Error left of `step` after `time`, slewing at `slew` until the linear part takes over.

        Slewing ends where the linear response would ask for less than the slew rate, a step of
        slew / crossover, and the two poles settle the rest."""
        size = abs(step)
        linear = slew / (2 * math.pi * self.crossover_hz)
        slewing = max(0.0, (size - linear) / slew)
        if time <= slewing:
            return math.copysign(size - slew * time, step)
        return math.copysign(min(size, linear), step) * self.residue(time - slewing)

    def settle_rate(self, step, slew, time):
        size = abs(step)
        linear = slew / (2 * math.pi * self.crossover_hz)
        slewing = max(0.0, (size - linear) / slew)
        if time <= slewing:
            return -math.copysign(slew, step)
        return math.copysign(min(size, linear), step) * self.rate(time - slewing)


@dataclass
class Gain:
    """OTA differential gain against differential output level (ota_dc)."""
    level: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        self.level, self.gain = sorted_table(self.level, self.gain)
        if len(self.level) < 10 or np.any(self.gain <= 0) or not np.all(np.isfinite(self.gain)):
            raise ModelError("the gain curve is short, or holds a gain that is not positive")

    def at(self, level):
        if level < self.level[0] or level > self.level[-1]:
            raise ModelError(f"output level {level:.3f} V is outside the gain curve")
        return float(np.interp(level, self.level, self.gain))

    def input_for(self, level, shift=0.0):
        """Differential input that holds the output at `level`: the integral of dv / A(v).

        A common-mode error `shift` at the outputs brings one stack nearer its limit, as a
        differential level 2 |shift| further out would."""
        steps = np.linspace(0.0, level, 201)
        inverse = [1 / self.at(math.copysign(abs(v) + 2 * abs(shift), level) if v else 2 * abs(shift))
                   for v in steps]
        return float(trapezoid(inverse, steps))


@dataclass
class TrackHold:
    """Pedestal and droop of the T/H against its differential input (th)."""
    level: np.ndarray
    pedestal: np.ndarray
    droop: np.ndarray
    tau: float

    def __post_init__(self):
        self.level, self.pedestal, self.droop = sorted_table(self.level, self.pedestal, self.droop)
        if len(self.level) < 3:
            raise ModelError("the T/H table has fewer than three levels")

    def at(self, table, level):
        if level < self.level[0] - 0.05 or level > self.level[-1] + 0.05:
            raise ModelError(f"held level {level:.3f} V is outside the T/H table")
        return float(np.interp(level, self.level, table))


@dataclass
class Join:
    """What the Y-O join and the C_CLS plate switches leave on Y at the start of LSH (join), against
    the differential level of the estimate."""
    level: np.ndarray
    left: np.ndarray

    def __post_init__(self):
        self.level, self.left = sorted_table(self.level, self.left)
        if len(self.level) < 3:
            raise ModelError("the join table has fewer than three levels")

    def at(self, level):
        if level < self.level[0] - 0.05 or level > self.level[-1] + 0.05:
            raise ModelError(f"estimate level {level:.3f} V is outside the join table")
        return float(np.interp(level, self.level, self.left))


@dataclass
class Summing:
    """Common-mode move of the summing nodes from the offset sample to the hold (offset bench), at
    d = 0 and at the held level of +FS. The move is even in d: zero + (full - zero) (V / level)^2."""
    zero: float
    full: float
    level: float

    def __post_init__(self):
        if self.level <= 0:
            raise ModelError("the offset bench's +FS run held no positive level")

    def at(self, held):
        return self.zero + (self.full - self.zero) * (held / self.level) ** 2


@dataclass(frozen=True)
class Timing:
    """How a run clocks its frame: the clock period, and whether LSH runs or is held low."""
    cycle: float = CYCLE
    shift: bool = True


NOMINAL = Timing()


@dataclass
class Parameters:
    """One corner's parameters, each from a block bench at that corner and at the run's timing.

    injection, common_mode and summing are whole-core figures: the model bench takes them from
    the analog core with the sensor at d = 0 and +FS (tb/model_offset.spice), at the nominal timing
    and at each stress run's, and those are positions where the model is judged. The others come
    from block benches (ota_dc, loop, slew, th, join), which no clock or LSH setting changes."""
    corner: str
    kelvin: float
    gain: Gain
    estimate: Loop
    shift: Loop
    slew: float
    track_hold: TrackHold
    join: Join
    injection: float
    common_mode: float
    summing: Summing
    vdd: float
    timing: Timing = NOMINAL

    def share(self):
        """k = C_CLS / (C_CLS + C_Y), the share of a step of O that reaches Y in LSH: the feedback
        factor from O through C_CLS over the one from Y."""
        return self.shift.beta / self.estimate.beta


def ideal(difference, rotor_step, feedback):
    """Charge transfer: C1 - C2 = 2 d moves rotor_step x 2 d onto Cf."""
    return 2 * difference * rotor_step / feedback


def held(parameters, target):
    """Held differential output for an ideal transfer `target`, with each term of the budget."""
    p = parameters
    cycle = p.timing.cycle
    estimate_static = p.gain.input_for(target, p.common_mode) / p.estimate.beta
    if p.timing.shift:
        level, terms = shifted(p, target, estimate_static)
    else:
        level, terms = estimated(p, target, estimate_static)

    pedestal = p.track_hold.at(p.track_hold.pedestal, level)
    droop = p.track_hold.at(p.track_hold.droop, level) * (READ_CYCLES * cycle - TH_READ_DELAY)
    injection = p.injection - p.track_hold.at(p.track_hold.pedestal, 0.0)

    # The summing nodes' charge is fixed from the offset sample on. A common-mode move of S by then
    # takes C1 dS and C2 dS from the two sides, which the rotor's step of VDD turns into a gain error.
    summing = -target * p.summing.at(target) / p.vdd

    terms.update(pedestal=pedestal, droop=droop, injection=injection, summing=summing)
    value = level + terms["th_lag"] + pedestal + droop + injection + summing
    return value, terms


def shifted(p, target, estimate_static):
    """Y before the T/H when LSH runs: the estimate, then the level shift."""
    cycle = p.timing.cycle
    centre_gain = p.gain.at(2 * abs(p.common_mode))

    # estimate: static residue of the gain curve, and what its settling leaves after three cycles
    estimate_time = (SHIFT_START - ESTIMATE_START) * cycle - BREAK
    estimate_dynamic = p.estimate.settle(target, p.slew, estimate_time)

    # The level shift starts from the estimate's shortfall, less the charge that the join and plate
    # switches leave on Y as they change over. Its loop divides the sum by 1 + A beta_shift at the
    # centre, and the OTA's input residue that holds O there reaches Y through 1 / beta.
    estimate = target - estimate_static - estimate_dynamic
    division = 1 + centre_gain * p.shift.beta
    join = p.join.at(estimate)
    static = (join - estimate_static - estimate_dynamic) / division

    # O returns from the estimate to the centre, and Y follows it through k until the hold
    shift_time = (HOLD - SHIFT_START) * cycle
    dynamic = p.share() * p.shift.settle(estimate, p.slew, shift_time)
    lag = -p.track_hold.tau * p.share() * p.shift.settle_rate(estimate, p.slew, shift_time)

    # Y = Y_start + k O, so O ends where it moves Y from the estimate and the join's charge to its level
    ota_level = ((target + static - estimate - join) / p.share()
                 + p.shift.settle(estimate, p.slew, shift_time - OTA_READ_LEAD))

    level = target + static + dynamic
    return level, {
        "estimate_static": -estimate_static,
        "estimate_dynamic": -estimate_dynamic,
        "join": join,
        "shift_division": division,
        "static": static,
        "shift_dynamic": dynamic,
        "th_lag": lag,
        "ota_level": ota_level,
    }


def estimated(p, target, estimate_static):
    """Y before the T/H with LSH held low: the join stays closed and the estimate runs to the hold."""
    estimate_time = (HOLD - ESTIMATE_START) * p.timing.cycle
    estimate_dynamic = p.estimate.settle(target, p.slew, estimate_time)
    lag = p.track_hold.tau * p.estimate.settle_rate(target, p.slew, estimate_time)
    ota_level = target - estimate_static - p.estimate.settle(target, p.slew, estimate_time - OTA_READ_LEAD)
    level = target - estimate_static - estimate_dynamic
    return level, {
        "estimate_static": -estimate_static,
        "estimate_dynamic": -estimate_dynamic,
        "static": -estimate_static - estimate_dynamic,
        "th_lag": lag,
        "ota_level": ota_level,
    }


def error_pct(model, transistors):
    return abs(model - transistors) / FULL_SCALE * 100


def ktc_uv(capacitance, kelvin):
    """Sampled noise of one capacitor, kT/C, in uV rms."""
    return math.sqrt(BOLTZMANN * kelvin / capacitance) / 1e-6


@dataclass
class Noise:
    """Noise per event at d = 0 and at full scale (noise bench), in uV rms.

    The differential circuit is symmetric in d, so each event's power goes as a0 + a2 d^2: a0 is the
    power at d = 0 and a2 follows from the power at full scale."""
    zero: dict
    full: dict

    def event(self, name, fraction):
        low, high = self.zero[name] ** 2, self.full[name] ** 2
        return math.sqrt(max(0.0, low + (high - low) * fraction ** 2))

    def total(self, fraction):
        return math.sqrt(sum(self.event(name, fraction) ** 2 for name in self.zero))


def start_time(bias_start, frames=UNREADY_FRAMES):
    """Time from EN to the first held sample that RDY marks.

    The sequencer gives the first frame after the synchroniser and the start count, and RDY waits
    `frames` frames. The bias must have settled by the end of the count, or the first frames
    start from a moving bias and the wait grows by whole frames."""
    count = (SYNC_CYCLES + START_CYCLES) * CYCLE
    late = max(0.0, bias_start - count)
    frames += math.ceil(late / FRAME)
    return count + frames * FRAME + HOLD * CYCLE


def settling_error(parameters, target, rate):
    """Held error when the frame runs at `rate` samples per second, the phases kept in proportion."""
    scale = (1 / rate) / FRAME
    p = parameters
    estimate_time = ((SHIFT_START - ESTIMATE_START) * CYCLE - BREAK) * scale
    shift_time = (HOLD - SHIFT_START) * CYCLE * scale
    estimate = p.estimate.settle(target, p.slew, estimate_time)
    division = 1 + p.gain.at(2 * abs(p.common_mode)) * p.shift.beta
    return -estimate / division + p.share() * p.shift.settle(target - estimate, p.slew, shift_time)
