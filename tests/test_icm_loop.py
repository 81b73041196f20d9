import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
spec = importlib.util.spec_from_file_location("icm_loop", ROOT / "tb" / "icm_loop.py")
icm_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(icm_loop)

CELLS = (ROOT / "tests" / "cases" / "icm_cells.spice").read_text()


def subckt(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


def test_trim_capacitors_move_to_the_load_side():
    cds = subckt(icm_loop.open_loop(CELLS), "hubcap_cds")
    assert "XC32 SP trim_load cap_cmim w=18.26e-6 l=18.26e-6 m=1" in cds
    assert "XC33 SN trim_load cap_cmim w=18.26e-6 l=18.26e-6 m=1" in cds
    assert "Vicm_break trim_load trim dc 0 ac 0" in cds
    assert "Iicm_break 0 trim dc 0 ac 0" in cds


def test_driver_side_keeps_the_amplifier_park_and_miller_capacitor():
    cds = subckt(icm_loop.open_loop(CELLS), "hubcap_cds")
    assert any(line.startswith("XM60 trim_drive ") for line in cds)
    assert any(line.startswith("XM120 trim_drive reset_b trim ") for line in cds)
    assert any(line.startswith("XM122 trim reset VOCM ") for line in cds)
    assert any(line.startswith("XC30 loop_first trim ") for line in cds)
    assert any(line.startswith("XC34 trim ") for line in cds)


def test_other_cells_untouched():
    assert subckt(icm_loop.open_loop(CELLS), "hubcap_th") == subckt(CELLS, "hubcap_th")


def test_one_trim_capacitor_missing_fails():
    cut = CELLS.replace("XC33 SN trim cap_cmim w=18.26e-6 l=18.26e-6 m=1\n", "")
    with pytest.raises(SystemExit):
        icm_loop.open_loop(cut)


def test_no_cds_fails():
    with pytest.raises(SystemExit):
        icm_loop.open_loop("\n".join(subckt(CELLS, "hubcap_th")))


LEVELS = "trim_rst_v = 0.6\ntrim_smp_v = 0.59\ntrim_estimate_v = 0.41\ntrim_shift_v = 0.4\nsupply_v = 1.2\n"
MARGINS = "pm_deg = 71.5\npm_smp_deg = 80\npm_estimate_deg = 71.5\npm_shift_deg = 75\n"


def run(margins, levels, supply=1.2):
    names = icm_loop.MARGINS + icm_loop.LEVELS
    found = dict(zip(names, margins + levels))
    if levels:
        found["supply_v"] = supply
    return found


def test_figures_read_and_worst_taken():
    log = "smp: loop gain\nx_cds.trim  0.6\n" + MARGINS + LEVELS
    assert icm_loop.figures(log) == {"pm_deg": 71.5, "pm_smp_deg": 80.0, "pm_estimate_deg": 71.5, "pm_shift_deg": 75.0,
                                     "trim_rst_v": 0.6, "trim_smp_v": 0.59, "trim_estimate_v": 0.41, "trim_shift_v": 0.4,
                                     "supply_v": 1.2}


def test_missing_trim_level_fails():
    with pytest.raises(SystemExit):
        icm_loop.figures(MARGINS + LEVELS.replace("trim_estimate_v = 0.41\n", ""))


def test_trim_level_not_a_number_fails():
    with pytest.raises(SystemExit):
        icm_loop.figures(MARGINS + LEVELS.replace("trim_smp_v = 0.59", "trim_smp_v = nan"))
    with pytest.raises(SystemExit):
        icm_loop.figures(MARGINS + LEVELS.replace("trim_smp_v = 0.59", "trim_smp_v = 0.59V"))


def test_garbled_output_fails():
    with pytest.raises(SystemExit):
        icm_loop.figures("pm_deg = nothing\n")
    with pytest.raises(SystemExit):
        icm_loop.figures("icm_loop: no crossover in smp\n")


def test_run_without_the_frame_needs_no_trim_level():
    assert icm_loop.figures(MARGINS, frame=False) == {"pm_deg": 71.5, "pm_smp_deg": 80.0, "pm_estimate_deg": 71.5,
                                                      "pm_shift_deg": 75.0}
    with pytest.raises(SystemExit):
        icm_loop.figures(MARGINS)


def test_worst_is_the_least_in_either_order():
    low = run([60.0, 70.0, 60.0, 65.0], [0.50, 0.49, 0.30, 0.31])
    high = run([62.0, 66.0, 72.0, 62.0], [])
    expected = {"pm_deg": 60.0, "pm_smp_deg": 66.0, "pm_estimate_deg": 60.0, "pm_shift_deg": 62.0,
                "trim_low_v": 0.30, "trim_high_v": 0.50}
    for runs in ([low, high], [high, low]):
        least = icm_loop.worst(runs, low)
        assert least.pop("trim_margin_mv") == pytest.approx(60.0)
        assert least == expected


def test_trim_extremes_from_any_phase():
    frame = run([60.0] * 4, [0.45, 0.20, 0.81, 0.40])
    least = icm_loop.worst([frame], frame)
    assert least["trim_low_v"] == 0.20
    assert least["trim_high_v"] == 0.81
    assert least["trim_margin_mv"] == pytest.approx(-40.0)


def test_trim_margin_follows_the_supply():
    frame = run([60.0] * 4, [0.54, 0.53, 0.74, 0.76], supply=1.08)
    assert icm_loop.worst([frame], frame)["trim_margin_mv"] == pytest.approx(40.0)
    high = run([60.0] * 4, [0.66, 0.65, 1.0, 1.0], supply=1.32)
    assert icm_loop.worst([high], high)["trim_margin_mv"] == pytest.approx(40.0)


def test_frame_without_the_supply_fails():
    with pytest.raises(SystemExit):
        icm_loop.figures(MARGINS + LEVELS.replace("supply_v = 1.2\n", ""))
    frame = run([60.0] * 4, [0.5, 0.5, 0.5, 0.5])
    del frame["supply_v"]
    with pytest.raises(SystemExit):
        icm_loop.worst([frame], frame)


def test_a_run_without_a_margin_fails():
    full = run([62.0, 66.0, 72.0, 62.0], [0.5, 0.5, 0.4, 0.4])
    partial = dict(full)
    del partial["pm_shift_deg"]
    with pytest.raises(SystemExit):
        icm_loop.worst([full, partial], full)


def test_a_frame_without_a_trim_level_fails():
    full = run([62.0, 66.0, 72.0, 62.0], [0.5, 0.5, 0.4, 0.4])
    partial = dict(full)
    del partial["trim_shift_v"]
    with pytest.raises(SystemExit):
        icm_loop.worst([partial, full], partial)
