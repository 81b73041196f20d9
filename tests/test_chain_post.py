import importlib.util
import math
from pathlib import Path

import pytest

from chain_synthetic import (CASES, CYCLE, ENABLE, FULL_SCALE, SWEEP, hold_time, ideal,
                             sweep, synthetic, thinned, write)

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("chain_post", ROOT / "tb" / "chain_post.py")
chain_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_post)


def since_enable(frame):
    # the enable edge crosses half the supply half a grid step before ENABLE
    return (hold_time(frame) - ENABLE + 0.25e-9) * 1e6


# transfer and function errors

def test_ideal_transfer_and_errors():
    result, samples = chain_post.figures(sweep({4: 0.003, 6: -0.0012}))
    assert samples[0]["ideal"] == pytest.approx(0.6, rel=1e-6)
    assert samples[4]["ideal"] == pytest.approx(-0.6, rel=1e-6)
    assert samples[5]["ideal"] == pytest.approx(0.0, abs=1e-12)
    assert samples[6]["ideal"] == pytest.approx(0.3, rel=1e-6)
    assert [sample["held"] for sample in samples] == pytest.approx(
        [ideal(4)] * 4 + [ideal(0) + 0.003, ideal(2), ideal(3) - 0.0012, ideal(4)], abs=1e-9)
    assert result["transfer_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["function_error_pct"] == pytest.approx(0.5, rel=1e-3)


def test_worst_in_both_orders():
    for errors in ({3: 0.0018, 4: -0.0006}, {3: 0.0006, 4: -0.0018}):
        result, _ = chain_post.figures(sweep(errors))
        assert result["transfer_error_pct"] == pytest.approx(0.3, rel=1e-3)
    for errors in ({5: 0.0024, 6: 0.0012}, {5: 0.0012, 6: 0.0024}):
        result, _ = chain_post.figures(sweep(errors))
        assert result["transfer_error_pct"] == pytest.approx(0.0, abs=1e-6)
        assert result["function_error_pct"] == pytest.approx(0.4, rel=1e-3)


def test_frames_before_ready_are_not_judged():
    result, _ = chain_post.figures(sweep({0: 0.1, 1: 0.05}))
    assert result["function_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_half_rotor_step_or_swapped_sign_is_seen():
    held = [ideal(position) for position in SWEEP]
    result, _ = chain_post.figures(synthetic(SWEEP, held, rotor_step=0.6))
    assert result["transfer_error_pct"] == pytest.approx(50.0, rel=1e-3)
    result, _ = chain_post.figures(synthetic(SWEEP, [-value for value in held]))
    assert result["transfer_error_pct"] == pytest.approx(200.0, rel=1e-3)


# read instant and reference

def shifted_sweep():
    shifts = [0.0, 0.0, 0.2e-3, 0.5e-3, 0.0, 0.0, 0.0, 0.0]
    return synthetic(SWEEP, [ideal(position) for position in SWEEP], shifts=shifts)


def test_read_and_reference_as_placed():
    result, _ = chain_post.figures(shifted_sweep())
    assert result["function_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["summing_shift_mv"] == pytest.approx(0.5, rel=1e-6)


# The rotor is low from RST to XFER, so only a rotor reference moved into XFER changes its step.
@pytest.mark.parametrize("read, reference, seal", [
    (chain_post.READ_DELAY - CYCLE, chain_post.REFERENCE_LEAD, chain_post.SEAL_LEAD),
    (chain_post.READ_DELAY + CYCLE, chain_post.REFERENCE_LEAD, chain_post.SEAL_LEAD),
    (chain_post.READ_DELAY, chain_post.REFERENCE_LEAD - CYCLE, chain_post.SEAL_LEAD),
    (chain_post.READ_DELAY, chain_post.REFERENCE_LEAD, chain_post.SEAL_LEAD - CYCLE),
    (chain_post.READ_DELAY, chain_post.REFERENCE_LEAD, chain_post.SEAL_LEAD + CYCLE),
])
def test_moved_read_or_reference_is_seen(monkeypatch, read, reference, seal):
    monkeypatch.setattr(chain_post, "READ_DELAY", read)
    monkeypatch.setattr(chain_post, "REFERENCE_LEAD", reference)
    monkeypatch.setattr(chain_post, "SEAL_LEAD", seal)
    result, _ = chain_post.figures(shifted_sweep())
    assert result["function_error_pct"] > 0.4 or abs(result["summing_shift_mv"] - 0.5) > 0.1


# a known move at each instant: only what is left at the hold of the level sealed at SMP counts
def test_summing_steps_before_the_seal_and_at_cfv_are_not_counted():
    samples = chain_post.held_samples(shifted_sweep())
    assert [round(sample["shift"] * 1e3, 6) for sample in samples] == [0, 0, 0.2, 0.5, 0, 0, 0, 0]


def test_hold_on_rising_edge_is_seen(monkeypatch):
    crossings = chain_post.crossings
    tracks = []

    def swapped(time, signal, level, rising):
        if any(signal is track for track in tracks):
            rising = not rising
        return crossings(time, signal, level, rising)

    monkeypatch.setattr(chain_post, "crossings", swapped)
    waves = sweep()
    frame = synthetic((4,), [ideal(4)], ready_from=99)
    tracks += [waves["v(trk)"], frame["v(trk)"]]
    with pytest.raises(chain_post.ChainDataError, match="ready"):
        chain_post.figures(waves)
    result, _ = chain_post.first_frame(frame)
    assert result["held_error_pct"] > 1


# settling

def test_slow_tail_fails_the_settling_row():
    # 0.4% FS low at the first ready sample, decaying with 2 us
    first = hold_time(2)
    held = [ideal(position) for position in SWEEP]
    for frame, position in enumerate(SWEEP):
        if position == 4:
            held[frame] -= 0.004 * FULL_SCALE * math.exp(-(hold_time(frame) - first) / 2e-6)
    result, _ = chain_post.figures(synthetic(SWEEP, held))
    assert result["settle_us"] == pytest.approx(since_enable(7), abs=1e-3)
    assert result["settle_us"] > 2.0
    assert result["ready_unsettled"] == 5


def test_settling_from_the_second_ready_sample():
    result, _ = chain_post.figures(sweep({2: -0.0009, 3: -0.0003}))
    assert result["settle_us"] == pytest.approx(since_enable(3), abs=1e-3)
    assert result["ready_unsettled"] == 1


def test_settling_needs_every_later_sample():
    # the first ready sample is inside the band, the next one is not
    result, _ = chain_post.figures(sweep({2: -0.0003, 3: -0.0009}))
    assert result["settle_us"] == pytest.approx(since_enable(7), abs=1e-3)
    assert result["ready_unsettled"] == 5


def test_settled_at_first_ready_sample():
    result, _ = chain_post.figures(sweep({0: -0.1, 1: -0.01, 2: -0.0005}))
    assert result["settle_us"] == pytest.approx(since_enable(2), abs=1e-3)
    assert result["settle_us"] == pytest.approx(1.805, abs=1e-3)
    assert result["ready_unsettled"] == 0


# summing-node shift

def test_summing_shift_worst_in_both_orders():
    # frames 0 and 1 are not ready, so their large shift is not counted
    first = [5e-3, 5e-3, 0.2e-3, -0.8e-3, 0.1e-3, 0.0, 0.3e-3, 0.0]
    second = [5e-3, 5e-3, 0.8e-3, -0.2e-3, 0.1e-3, 0.0, 0.3e-3, 0.0]
    held = [ideal(position) for position in SWEEP]
    for shifts in (first, second):
        result, _ = chain_post.figures(synthetic(SWEEP, held, shifts=shifts))
        assert result["summing_shift_mv"] == pytest.approx(0.8, rel=1e-3)
    result, _ = chain_post.figures(synthetic(SWEEP, held))
    assert result["summing_shift_mv"] == pytest.approx(0.0, abs=1e-9)


# whole sweep required

def test_cut_file_fails():
    with pytest.raises(chain_post.ChainDataError, match="positions"):
        chain_post.figures(chain_post.read_waves(CASES / "chain_cut_2u7.dat"))


def test_sweep_in_other_order_fails():
    positions = (4, 4, 4, 4, 2, 0, 3, 4)
    with pytest.raises(chain_post.ChainDataError, match="positions"):
        chain_post.figures(synthetic(positions, [ideal(position) for position in positions]))


def test_missing_frame_fails():
    waves = sweep()
    gap = (waves["time"] > hold_time(5) - 8 * CYCLE) & (waves["time"] < hold_time(5) + CYCLE)
    waves["v(trk)"][gap] = 0.0
    with pytest.raises(chain_post.ChainDataError):
        chain_post.figures(waves)


def test_no_ready_sample_fails():
    waves = synthetic(SWEEP, [ideal(position) for position in SWEEP], ready_from=99)
    with pytest.raises(chain_post.ChainDataError):
        chain_post.figures(waves)


# files

def test_sweep_file():
    result, samples = chain_post.figures(chain_post.read_waves(CASES / "chain_sweep.dat"))
    assert len(samples) == len(SWEEP)
    assert result["transfer_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["function_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["settle_us"] == pytest.approx(since_enable(2), abs=1e-3)


def test_case_files_match_their_writer(tmp_path):
    from chain_synthetic import write_cases
    write_cases(tmp_path)
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_missing_or_garbled_input_fails():
    for name in ("absent.dat", "chain_garbled.dat", "chain_renamed.dat"):
        with pytest.raises(chain_post.ChainDataError):
            chain_post.read_waves(CASES / name)


def test_main_fails_on_a_cut_file(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert chain_post.main(["chain_cut_2u7.dat"]) == 1
    assert chain_post.main(["chain_sweep.dat"]) == 0
    assert "transfer_error_pct = 0.5" in capsys.readouterr().out


# first frame of the power bench

def test_first_frame_error(monkeypatch, capsys):
    waves = chain_post.read_waves(CASES / "power_frame.dat", chain_post.POWER_NAMES)
    result, samples = chain_post.first_frame(waves)
    assert len(samples) == 1
    assert result["held_error_pct"] == pytest.approx(0.3, rel=1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert chain_post.main(["--first-frame", "power_frame.dat"]) == 0
    assert "held_error_pct = 0.3" in capsys.readouterr().out
    with pytest.raises(chain_post.ChainDataError):
        chain_post.read_waves(CASES / "power_frame.dat")


def test_first_frame_needs_one_full_scale_frame(tmp_path):
    with pytest.raises(chain_post.ChainDataError):
        chain_post.first_frame(chain_post.read_waves(CASES / "chain_sweep.dat"))
    frame = synthetic((4,), [ideal(4)], ready_from=99)
    write(tmp_path / "before_hold.dat", thinned(frame, until=hold_time(0) - CYCLE))
    with pytest.raises(chain_post.ChainDataError):
        chain_post.first_frame(chain_post.read_waves(tmp_path / "before_hold.dat"))
    zero = synthetic((2,), [ideal(2)], ready_from=99)
    with pytest.raises(chain_post.ChainDataError):
        chain_post.first_frame(zero)
