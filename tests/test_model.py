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


def parameters(gain=1000.0, beta=0.15, shift_beta=0.03, pedestal=0.0, summing_shift=0.0, join=0.0):
    level = np.linspace(-0.8, 0.8, 9)
    return hubcap.Parameters(
        corner="tt_27C_1v20", kelvin=300.15, gain=flat_gain(gain),
        estimate=hubcap.Loop(40e6, 63, beta), shift=hubcap.Loop(19e6, 80, shift_beta),
        slew=80e6, track_hold=hubcap.TrackHold(level, pedestal * level, 0 * level, 1.4e-9),
        join=hubcap.Join(level, join * level),
        injection=0.0, common_mode=0.0, summing=hubcap.Summing(summing_shift, summing_shift, 0.6), vdd=1.2)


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
