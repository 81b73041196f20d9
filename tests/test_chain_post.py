import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("chain_post", ROOT / "tb" / "chain_post.py")
chain_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_post)

CYCLE = 25e-9
VDD = 1.2
CF = 1.0e-12
ENABLE = 200e-9
FIRST_FRAME = 855e-9


def synthetic(positions, held, ready_from=2, rotor_step=1.2, shifts=None):
    """Waves of a chain run whose T/H output holds the given values, one per frame."""
    frames = len(positions)
    time = np.arange(0, FIRST_FRAME + 16 * CYCLE * frames + 50e-9, 0.5e-9)
    vout = np.zeros_like(time)
    trk = np.zeros_like(time)
    rdy = np.zeros_like(time)
    rotor = np.zeros_like(time)
    pos = np.full_like(time, float(positions[0]))
    scm = np.full_like(time, VDD / 4)
    for frame, (position, value) in enumerate(zip(positions, held)):
        start = FIRST_FRAME + 16 * CYCLE * frame
        pos[time >= start + 35e-9] = position
        tracking = (time >= start + 8 * CYCLE) & (time < start + 14 * CYCLE)
        trk[tracking] = VDD
        rotor[(time >= start + 8 * CYCLE) & (time < start + 16 * CYCLE)] = rotor_step
        vout[time >= start + 8 * CYCLE] = value
        if shifts:
            scm[(time >= start + 8 * CYCLE) & (time < start + 16 * CYCLE)] = VDD / 4 + shifts[frame]
        if frame >= ready_from:
            rdy[(time >= start + 14 * CYCLE) & (time < start + 15 * CYCLE)] = VDD
    en = np.where(time >= ENABLE, VDD, 0.0)
    return {"time": time, "vout": vout, "v(rdy)": rdy, "v(trk)": trk, "v(en)": en,
            "rotor": rotor, "v(pos)": pos, "cf_column": np.full_like(time, CF), "scm": scm}


def ideal(position, rotor_step=1.2):
    return 2 * 0.125e-12 * (position - 2) * rotor_step / CF


def write(path, waves):
    names = list(chain_post.COLUMNS)
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table)


def test_ideal_transfer_and_errors():
    positions = [4, 4, 4, 4, 0, 2, 3, 4]
    held = [ideal(p) for p in positions]
    held[4] = ideal(0) + 0.003     # 0.5% FS at -FS
    held[6] = ideal(3) - 0.0012    # 0.2% FS at +FS/2
    result, samples = chain_post.figures(synthetic(positions, held))
    assert samples[0]["ideal"] == pytest.approx(0.6, rel=1e-6)
    assert samples[4]["ideal"] == pytest.approx(-0.6, rel=1e-6)
    assert result["transfer_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["function_error_pct"] == pytest.approx(0.5, rel=1e-3)


def test_worst_in_both_orders():
    positions = [4, 4, 4, 4, 0, 2, 3, 4]
    first = [ideal(p) for p in positions]
    first[3] += 0.0018             # 0.3% at +FS
    first[4] -= 0.0006             # 0.1% at -FS
    second = [ideal(p) for p in positions]
    second[3] += 0.0006
    second[4] -= 0.0018
    for held in (first, second):
        result, _ = chain_post.figures(synthetic(positions, held))
        assert result["transfer_error_pct"] == pytest.approx(0.3, rel=1e-3)
    third = [ideal(p) for p in positions]
    third[5] += 0.0024             # 0.4% at zero, outside the full-scale row
    result, _ = chain_post.figures(synthetic(positions, third))
    assert result["transfer_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["function_error_pct"] == pytest.approx(0.4, rel=1e-3)


def test_half_rotor_step_or_swapped_sign_is_seen():
    positions = [4, 4, 4, 4, 0, 2, 3, 4]
    held = [ideal(p) for p in positions]
    result, _ = chain_post.figures(synthetic(positions, held, rotor_step=0.6))
    assert result["transfer_error_pct"] == pytest.approx(50.0, rel=1e-3)
    swapped = [-value for value in held]
    result, _ = chain_post.figures(synthetic(positions, swapped))
    assert result["transfer_error_pct"] == pytest.approx(200.0, rel=1e-3)


def test_settling_from_first_ready_sample():
    positions = [4, 4, 4, 4, 4, 0]
    settled = ideal(4)
    held = [settled - 0.1, settled - 0.01, settled - 0.002, settled - 0.0003, settled, ideal(0)]
    result, _ = chain_post.figures(synthetic(positions, held))
    # the third frame is the first ready one; it is 2 mV out, the fourth is within 0.6 mV
    fourth_hold = FIRST_FRAME + 16 * CYCLE * 3 + 14 * CYCLE
    assert result["settle_us"] == pytest.approx((fourth_hold - ENABLE) * 1e6, abs=1e-3)
    assert result["ready_unsettled"] == 1
    early = [settled] * 5 + [ideal(0)]
    result, _ = chain_post.figures(synthetic(positions, early))
    third_hold = FIRST_FRAME + 16 * CYCLE * 2 + 14 * CYCLE
    assert result["settle_us"] == pytest.approx((third_hold - ENABLE) * 1e6, abs=1e-3)
    assert result["ready_unsettled"] == 0


def test_summing_shift_worst_in_both_orders():
    positions = [4, 4, 4, 4, 0, 2, 3, 4]
    held = [ideal(p) for p in positions]
    # frames 0 and 1 are not ready, so their large shift is not counted
    first = [5e-3, 5e-3, 0.2e-3, -0.8e-3, 0.1e-3, 0.0, 0.3e-3, 0.0]
    second = [5e-3, 5e-3, 0.8e-3, -0.2e-3, 0.1e-3, 0.0, 0.3e-3, 0.0]
    for shifts in (first, second):
        result, _ = chain_post.figures(synthetic(positions, held, shifts=shifts))
        assert result["summing_shift_mv"] == pytest.approx(0.8, rel=1e-3)
    result, _ = chain_post.figures(synthetic(positions, held))
    assert result["summing_shift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_file_round_trip(tmp_path):
    positions = [4, 4, 4, 4, 0, 2, 3, 4]
    waves = synthetic(positions, [ideal(p) for p in positions])
    write(tmp_path / "chain.dat", waves)
    result, _ = chain_post.figures(chain_post.read_waves(tmp_path / "chain.dat"))
    assert result["function_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(chain_post.ChainDataError):
        chain_post.read_waves(tmp_path / "absent.dat")
    positions = [4, 4, 4, 4, 0, 2, 3, 4]
    waves = synthetic(positions, [ideal(p) for p in positions])
    write(tmp_path / "chain.dat", waves)
    lines = (tmp_path / "chain.dat").read_text().splitlines()
    lines[20] = lines[20].replace(" ", " x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(chain_post.ChainDataError):
        chain_post.read_waves(tmp_path / "garbled.dat")
    (tmp_path / "short.dat").write_text(lines[0].replace("v(trk)", "v(track)") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(chain_post.ChainDataError):
        chain_post.read_waves(tmp_path / "short.dat")


def test_no_ready_sample_fails():
    positions = [4, 4, 4, 4]
    waves = synthetic(positions, [ideal(p) for p in positions], ready_from=99)
    with pytest.raises(chain_post.ChainDataError):
        chain_post.figures(waves)
