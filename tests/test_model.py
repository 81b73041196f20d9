import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import hubcap  # noqa: E402
import readers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def flat_gain(value):
    level = np.linspace(-1.5, 1.5, 301)
    return hubcap.Gain(level, np.full_like(level, value))


def parameters(gain=1000.0, beta=0.15, shift_beta=0.03, pedestal=0.0, summing_shift=0.0, join=0.0,
               pedestal_zero=0.0, droop=0.0, injection=0.0, common_mode=0.0, tau=1.4e-9,
               estimate=None, shift=None, slew=80e6, timing=hubcap.NOMINAL, gain_curve=None):
    level = np.linspace(-0.8, 0.8, 9)
    return hubcap.Parameters(
        corner="tt_27C_1v20", kelvin=300.15, gain=gain_curve or flat_gain(gain),
        estimate=estimate or hubcap.Loop(40e6, 63, beta), shift=shift or hubcap.Loop(19e6, 80, shift_beta),
        slew=slew,
        track_hold=hubcap.TrackHold(level, pedestal * level + pedestal_zero, droop + 0 * level, tau),
        join=hubcap.Join(level, join * level),
        injection=injection, common_mode=common_mode,
        summing=hubcap.Summing(summing_shift, summing_shift, 0.6), vdd=1.2, timing=timing)


def linear_gain(centre, slope):
    """A gain that falls linearly with the output level: A(v) = centre - slope |v|."""
    level = np.linspace(-0.9, 0.9, 1801)
    return hubcap.Gain(level, centre - slope * np.abs(level))


# single-pole loops without slewing, so each phase leaves exp(-2 pi f t) of its step
def fast_single_pole(crossover, beta):
    return hubcap.Loop(crossover, 89.999, beta)


# single pole: a margin of almost 90 degrees leaves one pole at the crossover
def test_single_pole_residue():
    loop = hubcap.Loop(10e6, 89.99, 0.1)
    tau = 1 / (2 * math.pi * 10e6)
    assert loop.residue(0) == pytest.approx(1, abs=1e-9)
    assert loop.residue(tau) == pytest.approx(math.exp(-1), rel=0.01)
    assert loop.residue(5 * tau) == pytest.approx(math.exp(-5), rel=0.02)


def test_second_order_starts_flat():
    loop = hubcap.Loop(20e6, 60, 0.1)
    assert loop.rate(0) == pytest.approx(0, abs=1e-3)
    assert loop.residue(1e-9) > 0.95


# pure slew: far from the end the output moves at the slew rate
def test_pure_slew():
    loop = hubcap.Loop(1e9, 89.99, 0.1)
    assert loop.settle(1.0, 1e8, 2e-9) == pytest.approx(0.8, rel=1e-6)
    assert loop.settle(-1.0, 1e8, 2e-9) == pytest.approx(-0.8, rel=1e-6)
    assert loop.settle_rate(1.0, 1e8, 2e-9) == pytest.approx(-1e8)


def test_ktc_of_one_picofarad():
    assert hubcap.ktc_uv(1e-12, 300) == pytest.approx(64.36, rel=1e-3)
    assert hubcap.ktc_uv(4e-12, 300) == pytest.approx(64.36 / 2, rel=1e-3)


def test_gain_integral_of_a_flat_gain():
    gain = flat_gain(1000.0)
    assert gain.input_for(0.5) == pytest.approx(5e-4, rel=1e-9)
    assert gain.input_for(-0.5) == pytest.approx(-5e-4, rel=1e-9)
    with pytest.raises(hubcap.ModelError):
        gain.at(2.0)


def test_ideal_transfer():
    assert hubcap.ideal(0.25e-12, 1.2, 1e-12) == pytest.approx(0.6)
    assert hubcap.ideal(-0.25e-12, 1.2, 1e-12) == pytest.approx(-0.6)


# finite gain: the estimate falls short by V / (A beta), and the level shift divides that by 1 + A beta_shift
def test_static_error_and_its_sign():
    p = parameters()
    value, terms = hubcap.held(p, 0.6)
    short = 0.6 / (1000 * 0.15)
    assert terms["estimate_static"] == pytest.approx(-short, rel=1e-6)
    assert terms["shift_division"] == pytest.approx(1 + 1000 * 0.03)
    assert terms["static"] == pytest.approx(-short / 31, rel=0.01)
    assert value < 0.6
    negative, _ = hubcap.held(p, -0.6)
    assert negative == pytest.approx(-value, rel=1e-9)


# charge left on Y at LSH goes through the level shift's division like the estimate's shortfall
def test_join_divided():
    value, terms = hubcap.held(parameters(join=0.01), 0.6)
    plain, _ = hubcap.held(parameters(), 0.6)
    assert terms["join"] == pytest.approx(0.006, rel=0.01)
    assert value - plain == pytest.approx(0.006 / 31, rel=0.01)


def test_join_log_short():
    log = "\n".join(f"level {x}: estimate {x * 0.6} left {x * 0.01}" for x in (-1, 0, 1)) + "\n"
    with pytest.raises(hubcap.ModelError):
        readers.join(log)


# Y follows the level shift's return of O through k = beta_shift / beta
def test_shift_settling_reaches_y_through_k():
    p = parameters()
    _, terms = hubcap.held(p, 0.6)
    estimate = 0.6 + terms["estimate_static"] + terms["estimate_dynamic"]
    residue = p.shift.settle(estimate, p.slew, 3 * hubcap.CYCLE)
    assert p.share() == pytest.approx(0.2)
    assert terms["shift_dynamic"] == pytest.approx(0.2 * residue, rel=1e-9)


def test_pedestal_adds():
    value, terms = hubcap.held(parameters(pedestal=1e-3), 0.6)
    plain, _ = hubcap.held(parameters(), 0.6)
    assert terms["pedestal"] == pytest.approx(0.6e-3, rel=0.01)
    assert value - plain == pytest.approx(0.6e-3, rel=0.01)


# a common-mode fall of the summing nodes raises the gain by its share of the rotor step
def test_summing_shift_gain():
    value, terms = hubcap.held(parameters(summing_shift=-1.2e-3), 0.6)
    plain, _ = hubcap.held(parameters(), 0.6)
    assert terms["summing"] == pytest.approx(0.6e-3, rel=1e-9)
    assert value - plain == pytest.approx(0.6e-3, rel=1e-6)


def test_summing_shift_even_in_position():
    summing = hubcap.Summing(-1e-3, 1e-3, 0.6)
    assert summing.at(0.0) == pytest.approx(-1e-3)
    assert summing.at(0.6) == pytest.approx(1e-3)
    assert summing.at(-0.3) == pytest.approx(-0.5e-3)


def test_noise_even_law():
    noise = hubcap.Noise({"ota": 100.0, "switch": 30.0}, {"ota": 120.0, "switch": 30.0})
    assert noise.event("ota", 0) == pytest.approx(100)
    assert noise.event("ota", 1) == pytest.approx(120)
    assert noise.event("ota", -0.5) == pytest.approx(math.sqrt(100 ** 2 + (120 ** 2 - 100 ** 2) / 4))
    assert noise.total(0) == pytest.approx(math.hypot(100, 30))


def test_start_time():
    assert hubcap.start_time(0.3e-6) == pytest.approx(1.80e-6)
    assert hubcap.start_time(0.9e-6) == pytest.approx(2.20e-6)


def test_settling_error_shrinks_with_time():
    p = parameters()
    slow = abs(hubcap.settling_error(p, 0.6, 1e6))
    fast = abs(hubcap.settling_error(p, 0.6, 10e6))
    assert slow < fast


# readers: a missing or garbled bench file must fail
def test_gain_file_missing(tmp_path):
    with pytest.raises(hubcap.ModelError):
        readers.gain_curve(tmp_path / "ota_dc_gain.dat")


def test_gain_file_garbled():
    with pytest.raises(hubcap.ModelError):
        readers.gain_curve(CASES / "gain_garbled.dat")


def test_gain_file_good():
    gain = readers.gain_curve(CASES / "gain_good.dat")
    assert gain.at(0.0) == pytest.approx(1400, rel=0.01)


def test_th_log_short():
    log = (CASES / "th_short.log").read_text()
    with pytest.raises(hubcap.ModelError):
        readers.track_hold(log, 1.2, 1.4)


def test_th_log_good():
    log = (CASES / "th_good.log").read_text()
    table = readers.track_hold(log, 1.2, 1.45)
    assert table.at(table.pedestal, 0.6667) == pytest.approx(0.6687e-3, rel=1e-3)
    assert table.tau == pytest.approx(1.45e-9)


def test_missing_figure():
    with pytest.raises(hubcap.ModelError):
        readers.loops({"ugf_mhz": 40, "pm_estimate_deg": 63})


def test_noise_log_missing_position():
    log = (CASES / "noise_two.log").read_text()
    with pytest.raises(hubcap.ModelError):
        readers.noise(log)


def test_noise_log_good():
    zero, full = readers.noise((CASES / "noise_good.log").read_text())
    assert zero["ota_shift"] == pytest.approx(191.957)
    assert full["icm_loop"] == pytest.approx(40.5368)


# records: a run folder without the model bench's files must fail, and write no plot
def test_records_without_a_run(tmp_path):
    import records
    status = records.main([str(tmp_path / "run"), str(tmp_path / "out"), "--name", "nothing"])
    assert status == 1
    assert not list((tmp_path / "out").glob("*.png"))


# A two-pole loop with 45 degrees of margin has its second pole at the crossover, and its loop gain
# of one there needs a gain-bandwidth of sqrt(2) times the crossover: s^2 + wc s + sqrt(2) wc^2.
def test_two_pole_loop_at_45_degrees():
    crossover = 2 * math.pi * 20e6
    first, second = hubcap.Loop(20e6, 45, 0.1).roots()
    assert (first + second).real == pytest.approx(-crossover, rel=1e-9)
    assert (first * second).real == pytest.approx(math.sqrt(2) * crossover ** 2, rel=1e-9)
    assert abs(first.imag) == pytest.approx(math.sqrt(math.sqrt(2) - 0.25) * crossover, rel=1e-9)


# A gain falling linearly with level has the closed form (1 / b) ln((a - 2 b s) / (a - b (V + 2 s)))
# for the input that holds V with a common-mode error s.
def test_common_mode_shift_in_the_gain_integral():
    gain = linear_gain(1000.0, 1000.0)
    shift, level = 0.05, 0.6
    exact = math.log((1000 - 2000 * shift) / (1000 - 1000 * (level + 2 * shift))) / 1000
    assert gain.input_for(level, shift) == pytest.approx(exact, rel=1e-4)
    assert gain.input_for(-level, -shift) == pytest.approx(-exact, rel=1e-4)
    assert gain.input_for(level) == pytest.approx(math.log(1000 / 400) / 1000, rel=1e-4)


def test_common_mode_shift_in_the_model():
    p = parameters(gain_curve=linear_gain(1000.0, 1000.0), common_mode=0.05)
    _, terms = hubcap.held(p, 0.6)
    exact = math.log(900 / 300) / 1000
    assert terms["estimate_static"] == pytest.approx(-exact / 0.15, rel=1e-4)
    assert terms["shift_division"] == pytest.approx(1 + 900 * 0.03, rel=1e-9)


# the slew ends where the linear response asks for the slew rate, slew / (2 pi fc) from the end
def test_slew_hand_over():
    loop = hubcap.Loop(10e6, 89.999, 0.1)
    linear = 2e7 / (2 * math.pi * 10e6)
    slewing = (1.0 - linear) / 2e7
    assert loop.settle(1.0, 2e7, slewing) == pytest.approx(linear, rel=1e-6)
    assert loop.settle(1.0, 2e7, 50e-9) == pytest.approx(linear * math.exp(-2 * math.pi * 10e6 * (50e-9 - slewing)),
                                                         rel=1e-3)
    before = loop.settle_rate(1.0, 2e7, slewing * 0.999)
    after = loop.settle_rate(1.0, 2e7, slewing * 1.001)
    assert after == pytest.approx(before, rel=0.01)


def test_settling_error_known_answer():
    estimate, shift = fast_single_pole(10e6, 0.15), fast_single_pole(5e6, 0.03)
    p = parameters(estimate=estimate, shift=shift, slew=1e12, gain=1000.0)
    rate = 5e6
    scale = (1 / rate) / hubcap.FRAME
    left = 0.6 * math.exp(-2 * math.pi * 10e6 * (3 * hubcap.CYCLE - hubcap.BREAK) * scale)
    returning = (0.6 - left) * math.exp(-2 * math.pi * 5e6 * 3 * hubcap.CYCLE * scale)
    exact = -left / (1 + 1000 * 0.03) + 0.2 * returning
    assert hubcap.settling_error(p, 0.6, rate) == pytest.approx(exact, rel=1e-3)


# The T/H output trails Y by tau times Y's rate: above Y while Y falls back to its level.
def test_th_lag_follows_y():
    shift = fast_single_pole(3e6, 0.03)
    p = parameters(shift=shift, tau=2e-9)
    _, terms = hubcap.held(p, 0.6)
    estimate = 0.6 + terms["estimate_static"] + terms["estimate_dynamic"]
    time = 3 * hubcap.CYCLE
    rate = 0.2 * (shift.settle(estimate, p.slew, time + 1e-12) - shift.settle(estimate, p.slew, time - 1e-12)) / 2e-12
    assert rate < 0
    assert terms["th_lag"] == pytest.approx(-2e-9 * rate, rel=1e-4)
    assert terms["th_lag"] > 0


# The T/H bench reads 19.25 ns after the hold and the chain 0.6 cycles after, so a falling
# output has drooped less in the chain.
def test_droop_known_answer():
    _, terms = hubcap.held(parameters(droop=-1e3), 0.6)
    assert terms["droop"] == pytest.approx(-1e3 * (15e-9 - 19.25e-9), rel=1e-9)
    assert terms["droop"] > 0


# The offset bench's held output at zero input already holds the T/H's pedestal there.
def test_zero_input_pedestal_counted_once():
    p = parameters(pedestal_zero=0.5e-3, injection=0.5e-3, gain=1e9)
    value, terms = hubcap.held(p, 0.0)
    assert terms["pedestal"] == pytest.approx(0.5e-3)
    assert terms["injection"] == pytest.approx(0.0, abs=1e-12)
    assert value == pytest.approx(0.5e-3, abs=1e-9)


# With LSH held low the estimate runs six cycles to the hold and its residue reaches the output whole.
def test_shift_held_low():
    p = parameters(timing=hubcap.Timing(shift=False))
    value, terms = hubcap.held(p, 0.6)
    assert terms["estimate_static"] == pytest.approx(-0.6 / 150, rel=1e-6)
    assert terms["estimate_dynamic"] == pytest.approx(-p.estimate.settle(0.6, p.slew, 6 * hubcap.CYCLE), rel=1e-9)
    assert "join" not in terms and "shift_division" not in terms
    assert value == pytest.approx(0.6 - 0.6 / 150, rel=1e-4)


# a faster clock shortens every phase in proportion
def test_fast_clock_shortens_the_phases():
    cycle = 10e-9
    p = parameters(timing=hubcap.Timing(cycle=cycle), droop=-1e3)
    _, terms = hubcap.held(p, 0.6)
    estimate = 0.6 + terms["estimate_static"] + terms["estimate_dynamic"]
    assert terms["estimate_dynamic"] == pytest.approx(-p.estimate.settle(0.6, p.slew, 3 * cycle - hubcap.BREAK))
    assert terms["shift_dynamic"] == pytest.approx(0.2 * p.shift.settle(estimate, p.slew, 3 * cycle))
    assert terms["droop"] == pytest.approx(-1e3 * (6e-9 - 19.25e-9))


# O ends where Y = Y_start + k O puts Y at its level: the estimate's shortfall over k, less the division
def test_ota_level_known_answer():
    p = parameters(gain=1000.0, beta=0.15, shift_beta=0.03, estimate=fast_single_pole(1e9, 0.15),
                   shift=fast_single_pole(1e9, 0.03), slew=1e12)
    _, terms = hubcap.held(p, 0.6)
    short = 0.6 / 150
    assert terms["ota_level"] == pytest.approx(short * (1 - 1 / 31) / 0.2, rel=1e-4)
    _, terms = hubcap.held(parameters(timing=hubcap.Timing(shift=False), estimate=fast_single_pole(1e9, 0.15),
                                      slew=1e12), 0.6)
    assert terms["ota_level"] == pytest.approx(0.6 - short, rel=1e-6)


# noise: the events the bench does not list are carried, so the model's total is the bench's
def test_noise_carries_other():
    zero, full = readers.noise((CASES / "noise_good.log").read_text())
    assert zero["other"] == pytest.approx(118.52, rel=1e-4)
    assert hubcap.Noise(zero, full).total(0) == pytest.approx(295.757, rel=1e-6)
    assert hubcap.Noise(zero, full).total(1) >= 302.22


def test_noise_events_above_total():
    log = (CASES / "noise_good.log").read_text().replace("total 295.757", "total 95.757")
    with pytest.raises(hubcap.ModelError):
        readers.noise(log)


def test_noise_nan():
    log = (CASES / "noise_good.log").read_text().replace("T/H 43.4446", "T/H nan")
    with pytest.raises(hubcap.ModelError):
        readers.noise(log)


# deck figures: nan and garbled numbers stop the bench
def test_figures_not_finite():
    sys.path.insert(0, str(ROOT / "tb"))
    import decks
    assert decks.figures("sr_vus = 62.5\n") == {"sr_vus": 62.5}
    for text in ("sr_vus = nan\n", "sr_vus = inf\n", "sr_vus = -nan\n"):
        with pytest.raises(decks.DeckError):
            decks.figures(text)
    with pytest.raises(decks.DeckError):
        decks.figures("sr_vus = 6x2\n")


def test_slew_not_a_number():
    with pytest.raises(hubcap.ModelError):
        readers.number("nan", "slew")


# an underdamped loop overshoots: the error left changes sign before it dies away
def test_overshoot_keeps_its_sign():
    loop = hubcap.Loop(20e6, 45, 0.1)
    times = np.linspace(0, 100e-9, 2001)
    residues = np.array([loop.residue(time) for time in times])
    assert residues.min() < -0.05
    low = times[residues.argmin()]
    assert loop.settle(0.1, 1e12, low) == pytest.approx(0.1 * residues.min(), rel=1e-6)
    assert loop.settle(-0.1, 1e12, low) == pytest.approx(-0.1 * residues.min(), rel=1e-6)


def test_settle_rate_is_the_derivative():
    loop = hubcap.Loop(10e6, 63, 0.1)
    for time in (10e-9, 30e-9, 50e-9, 80e-9):
        slope = (loop.settle(1.0, 2e7, time + 1e-12) - loop.settle(1.0, 2e7, time - 1e-12)) / 2e-12
        assert loop.settle_rate(1.0, 2e7, time) == pytest.approx(slope, rel=1e-4)


# With LSH held low Y is O, still rising to its level at the hold, and the T/H output trails below it.
def test_th_lag_with_shift_held_low():
    estimate = fast_single_pole(4e6, 0.15)
    p = parameters(estimate=estimate, tau=2e-9, timing=hubcap.Timing(shift=False))
    _, terms = hubcap.held(p, 0.6)
    time = 6 * hubcap.CYCLE
    rising = -(estimate.settle(0.6, p.slew, time + 1e-12) - estimate.settle(0.6, p.slew, time - 1e-12)) / 2e-12
    assert rising > 0
    assert terms["th_lag"] == pytest.approx(-2e-9 * rising, rel=1e-4)


# O is read 5 ns before the hold, while a slow level shift still returns it to the centre
def test_ota_level_read_before_the_hold():
    estimate_loop, shift_loop = fast_single_pole(1e9, 0.15), fast_single_pole(5e6, 0.03)
    p = parameters(gain=1000.0, estimate=estimate_loop, shift=shift_loop, slew=1e12)
    _, terms = hubcap.held(p, 0.6)
    estimate = 0.6 - 0.6 / 150
    returning = estimate * math.exp(-2 * math.pi * 5e6 * (3 * hubcap.CYCLE - 5e-9))
    settled = (terms["static"] + 0.6 / 150) / 0.2
    assert terms["ota_level"] == pytest.approx(settled + returning, rel=1e-3)
