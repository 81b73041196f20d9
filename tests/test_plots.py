import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"
sys.path.insert(0, str(PLOTS))

import plotting  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


frame = load("frame")
gain = load("gain")
noise = load("noise")
transfer = load("transfer")
CORNERS = plotting.CORNERS
PlotDataError = plotting.PlotDataError


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def fails_without_picture(module, run, tmp_path, *extra):
    picture = tmp_path / "picture.png"
    status = module.main(module.read, module.draw, module.parser(),
                         [str(run), "--output", str(picture), *extra])
    assert status != 0
    assert not picture.exists()


# frame: phases by cycle as the sequencer drives them

CYCLE = 25e-9
VDD = 1.2
FIRST_FRAME = 855e-9
PHASE_CYCLES = {"rst": range(0, 3), "smp": range(3, 6), "cfv": range(0, 7),
                "xfer": range(8, 15), "lsh": range(11, 15), "trk": range(8, 14)}
FRAME_POSITIONS = (4, 0, 3, 4)


def chain_waves():
    time = np.arange(0, FIRST_FRAME + len(FRAME_POSITIONS) * 16 * CYCLE + 5 * CYCLE, 0.5e-9)
    frame_index = np.floor((time - FIRST_FRAME) / (16 * CYCLE)).astype(int)
    cycle = np.floor((time - FIRST_FRAME) / CYCLE).astype(int) % 16
    started = time >= FIRST_FRAME
    waves = {"time": time, "v(en)": np.where(time > 200e-9, VDD, 0.0)}
    for phase, cycles in PHASE_CYCLES.items():
        waves[f"v({phase})"] = np.where(started & np.isin(cycle, list(cycles)), VDD, 0.0)

    # one frame after the last, RST rises again
    waves["v(rst)"][time >= FIRST_FRAME + len(FRAME_POSITIONS) * 16 * CYCLE] = VDD
    positions = np.array(FRAME_POSITIONS)[np.clip(frame_index, 0, len(FRAME_POSITIONS) - 1)]
    waves["v(pos)"] = positions.astype(float)
    waves["vout"] = (positions - 2) * 0.15
    return waves


def write_chain(run, waves):
    write_table(bench_folder(run, "chain", "tt_27C_1v20") / "chain.dat", waves)


def test_frame_is_found_by_position(tmp_path):
    write_chain(tmp_path, chain_waves())
    data = frame.read(frame.parser().parse_args([str(tmp_path), "--position", "half"]))
    assert data["start"] == pytest.approx(FIRST_FRAME + 2 * 16 * CYCLE, abs=1e-9)
    assert data["hold"] == pytest.approx(14 * CYCLE, abs=1e-9)
    assert data["waves"]["vout"][len(data["waves"]["vout"]) // 2] == pytest.approx(0.15)

    data = frame.read(frame.parser().parse_args([str(tmp_path), "--position", "minus"]))
    assert data["start"] == pytest.approx(FIRST_FRAME + 16 * CYCLE, abs=1e-9)


def test_frame_without_a_phase_column_fails(tmp_path):
    waves = chain_waves()
    del waves["v(lsh)"]
    write_chain(tmp_path, waves)
    with pytest.raises(PlotDataError, match="lacks columns"):
        frame.read(frame.parser().parse_args([str(tmp_path)]))
    fails_without_picture(frame, tmp_path, tmp_path)


def test_frame_with_a_dead_phase_fails(tmp_path):
    waves = chain_waves()
    waves["v(smp)"][:] = 0
    write_chain(tmp_path, waves)
    with pytest.raises(PlotDataError, match="SMP is never asserted"):
        frame.read(frame.parser().parse_args([str(tmp_path)]))


def test_frame_missing_or_garbled_fails(tmp_path):
    fails_without_picture(frame, tmp_path, tmp_path)
    write_chain(tmp_path, chain_waves())
    path = tmp_path / "spec" / "chain" / "tt_27C_1v20" / "chain.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotDataError, match="not numbers"):
        frame.read(frame.parser().parse_args([str(tmp_path)]))
    fails_without_picture(frame, tmp_path, tmp_path)


def test_frame_that_no_sample_holds_fails(tmp_path):
    waves = chain_waves()
    waves["v(pos)"][:] = 4
    write_chain(tmp_path, waves)
    with pytest.raises(PlotDataError, match="no whole frame"):
        frame.read(frame.parser().parse_args([str(tmp_path), "--position", "zero"]))


# gain: a gain curve falling away from the centre

def gain_table(peak, center_db=60.0):
    difference = np.linspace(-40e-3, 40e-3, 401)
    output = 1.2 * np.tanh(difference / 20e-3)
    return {"v-sweep": difference, "output": output,
            "gain_db": center_db - 20 * np.log10(1 + (output / 0.5) ** 2),
            "peak_column": np.full_like(difference, peak)}


def write_gains(run, skip=None):
    for index, corner in enumerate(CORNERS):
        if corner != skip:
            write_table(bench_folder(run, "ota_dc", corner) / "ota_dc_gain.dat",
                        gain_table(0.6 + 0.01 * index))


def test_gain_at_the_peak(tmp_path):
    write_gains(tmp_path)
    curves = gain.read(gain.parser().parse_args([str(tmp_path)]))
    assert curves["ss_0C_1v08"]["peak"] == pytest.approx(0.61)
    expected = 60.0 - 20 * np.log10(1 + (0.61 / 0.5) ** 2)
    assert curves["ss_0C_1v08"]["at_peak"] == pytest.approx([expected, expected], abs=0.01)


def test_gain_missing_corner_fails(tmp_path):
    write_gains(tmp_path, skip="ff_85C_1v32")
    with pytest.raises(PlotDataError, match="ff_85C_1v32"):
        gain.read(gain.parser().parse_args([str(tmp_path)]))
    fails_without_picture(gain, tmp_path, tmp_path)


def test_gain_garbled_or_without_peak_fails(tmp_path):
    write_gains(tmp_path)
    path = tmp_path / "spec" / "ota_dc" / "ss_85C_1v08" / "ota_dc_gain.dat"
    path.write_text(path.read_text().replace("\n", "\n1.0 2.0\n", 1))
    with pytest.raises(PlotDataError, match="ss_85C_1v08"):
        gain.read(gain.parser().parse_args([str(tmp_path)]))

    table = gain_table(0.6)
    del table["peak_column"]
    write_table(path, table)
    with pytest.raises(PlotDataError, match="lacks columns"):
        gain.read(gain.parser().parse_args([str(tmp_path)]))

    write_table(path, gain_table(1.5))
    with pytest.raises(PlotDataError, match="inside the sweep"):
        gain.read(gain.parser().parse_args([str(tmp_path)]))


# noise: terms as the noise bench prints them

NOISE_FIGURES = {"out_noise_uv": 302.2, "ota_smp_uv": 175.6, "ota_shift_uv": 195.2,
                 "ls_switch_uv": 3.0, "cf_switch_uv": 4.0, "level_switch_uv": 12.0,
                 "th_switch_uv": 46.6, "icm_loop_uv": 40.5, "other_uv": 120.7}


def write_noise(run, figures=NOISE_FIGURES, skip=None):
    for corner in CORNERS:
        if corner != skip:
            lines = ["No. of Data Rows : 211", "worst position: minus"]
            lines += [f"{name} = {value}" for name, value in figures.items()]
            (bench_folder(run, "noise", corner) / "run.log").write_text("\n".join(lines) + "\n")


def test_noise_terms(tmp_path):
    write_noise(tmp_path)
    table = noise.read(noise.parser().parse_args([str(tmp_path)]))
    terms = table["ff_0C_1v32"]
    assert terms["switches\nC_LS, Cf, C_CLS"] == pytest.approx(13.0)
    assert terms["OTA in LSH"] == pytest.approx(195.2)
    assert terms["OTA in SMP"] == pytest.approx(175.6)
    assert terms["total"] == pytest.approx(302.2)


def test_noise_missing_log_or_figure_fails(tmp_path):
    write_noise(tmp_path, skip="ss_0C_1v08")
    with pytest.raises(PlotDataError, match="ss_0C_1v08"):
        noise.read(noise.parser().parse_args([str(tmp_path)]))
    fails_without_picture(noise, tmp_path, tmp_path)

    figures = dict(NOISE_FIGURES)
    del figures["icm_loop_uv"]
    write_noise(tmp_path, figures)
    with pytest.raises(PlotDataError, match="icm_loop_uv"):
        noise.read(noise.parser().parse_args([str(tmp_path)]))


def test_noise_garbled_figure_fails(tmp_path):
    figures = dict(NOISE_FIGURES)
    figures["th_switch_uv"] = "4x.6"
    write_noise(tmp_path, figures)
    with pytest.raises(PlotDataError, match="th_switch_uv"):
        noise.read(noise.parser().parse_args([str(tmp_path)]))
    fails_without_picture(noise, tmp_path, tmp_path)


# transfer: post logs of the chain bench

SWEEP = (4, 4, 4, 4, 0, 2, 3, 4)
READY = (0, 0, 1, 1, 1, 1, 1, 1)


def post_lines(held_errors_mv, ready=READY):
    lines = []
    for index, (units, flag) in enumerate(zip(SWEEP, ready)):
        ideal = (units - 2) * 299.05
        held = ideal + held_errors_mv[index]
        lines.append(f"# hold {1.205 + 0.4 * index:.3f} us  held {held:8.2f} mV  ideal {ideal:8.2f} mV"
                     f"  ready {flag}  summing shift -1.100 mV")
    return lines + ["settle_us = 1.805", "transfer_error_pct = 0.1"]


def write_posts(run, lines, skip=None):
    for corner in CORNERS:
        if corner != skip:
            (bench_folder(run, "chain", corner) / "post.log").write_text("\n".join(lines) + "\n")


def test_transfer_errors_of_ready_samples():
    errors = [9.0, 9.0, 0.6, -0.3, -1.2, 0.0, 0.3, 0.9]
    points = transfer.held_errors(post_lines(errors), SWEEP)
    assert points[:, 0].tolist() == [100, 100, -100, 0, 50, 100]
    assert points[:, 1] == pytest.approx([0.1, -0.05, -0.2, 0.0, 0.05, 0.15], abs=1e-6)


def test_transfer_sweep_matches_the_chain_bench():
    assert tuple(transfer.chain_sweep()) == SWEEP


def test_transfer_missing_or_short_log_fails(tmp_path):
    write_posts(tmp_path, post_lines([0.0] * 8), skip="ss_85C_1v08")
    with pytest.raises(PlotDataError, match="ss_85C_1v08"):
        transfer.read(transfer.parser().parse_args([str(tmp_path)]))
    fails_without_picture(transfer, tmp_path, tmp_path)

    write_posts(tmp_path, post_lines([0.0] * 8)[:7])
    with pytest.raises(PlotDataError, match="7 held samples"):
        transfer.read(transfer.parser().parse_args([str(tmp_path)]))


def test_transfer_garbled_or_unready_log_fails(tmp_path):
    lines = post_lines([0.0] * 8)
    lines[3] = lines[3].replace("ideal", "ideel")
    write_posts(tmp_path, lines)
    with pytest.raises(PlotDataError, match="garbled"):
        transfer.read(transfer.parser().parse_args([str(tmp_path)]))
    fails_without_picture(transfer, tmp_path, tmp_path)

    write_posts(tmp_path, post_lines([0.0] * 8, ready=(0,) * 8))
    with pytest.raises(PlotDataError, match="no ready sample"):
        transfer.read(transfer.parser().parse_args([str(tmp_path)]))


def test_transfer_model_curve(tmp_path):
    write_posts(tmp_path, post_lines([0.0] * 8))
    for corner in CORNERS:
        (tmp_path / f"model_{corner}.csv").write_text("position,error_pct\n-100,-0.1\n0,0\n100,0.1\n")
    pattern = str(tmp_path / "model_{corner}.csv")
    data = transfer.read(transfer.parser().parse_args([str(tmp_path), "--model", pattern]))
    assert data["tt_27C_1v20"]["model"].tolist() == [[-100, -0.1], [0, 0], [100, 0.1]]

    (tmp_path / "model_ff_0C_1v32.csv").write_text("position,error\n-100,-0.1\n100,0.1\n")
    with pytest.raises(PlotDataError, match="ff_0C_1v32"):
        transfer.read(transfer.parser().parse_args([str(tmp_path), "--model", pattern]))
    fails_without_picture(transfer, tmp_path, tmp_path, "--model", pattern)


# pictures from good data

def test_pictures_are_written(tmp_path):
    write_chain(tmp_path, chain_waves())
    write_gains(tmp_path)
    write_noise(tmp_path)
    write_posts(tmp_path, post_lines([0.0] * 8))
    for module in (frame, gain, noise, transfer):
        picture = tmp_path / f"{module.__name__}.png"
        assert module.main(module.read, module.draw, module.parser(),
                           [str(tmp_path), "--output", str(picture)]) == 0
        assert picture.stat().st_size > 5000
