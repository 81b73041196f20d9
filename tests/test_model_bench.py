import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# logs and thinned waves of the model bench at tt_27C_1v20 and at ss_85C_1v08 with its stress runs,
# written by tests/make_model_case.py
CASE = ROOT / "tests" / "cases" / "model" / "bench"
STRESS_CASE = ROOT / "tests" / "cases" / "model" / "bench_stress"
SETTLING_CASE = ROOT / "tests" / "cases" / "model" / "bench_settling"


def load_bench():
    sys.path.insert(0, str(ROOT / "tb"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "tb" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CannedCorner:
    """Hands the bench the canned output of each run in place of ngspice."""

    def __init__(self, folder, logs, case=CASE, name="tt_27C_1v20"):
        self.folder = folder
        self.name = name
        self.case = case
        self.cpu = {}
        self.logs = logs
        self.edits = {}

    def bench(self, name, edits=(), cells=None, parameters=None, timeout=3600, run_name=None):
        run = run_name or name
        self.edits[run] = list(edits)
        for data in (f"{name}_gain.dat", f"{run}.dat"):
            if (self.case / data).is_file():
                shutil.copy(self.case / data, self.folder / data)
        self.cpu[run] = 1.0
        return self.logs[run]


def run(tmp_path, monkeypatch, capsys, change=None, case=CASE, corner="tt_27C_1v20", vdd="1.2", temp="27",
        least_change=None, options=()):
    """The bench on the canned logs, with `change` = (run, figure, text) giving one figure's line new text."""
    logs = {path.stem: path.read_text() for path in case.glob("*.log")}
    if change:
        name, figure, text = change
        logs[name], count = re.subn(rf"^{figure} = \S+$", text, logs[name], flags=re.M)
        assert count == 1
    bench = load_bench()
    corners = []
    monkeypatch.setattr(bench, "Corner",
                        lambda root: corners.append(CannedCorner(tmp_path, logs, case, corner)) or corners[0])
    if least_change is not None:
        monkeypatch.setattr(bench, "LEAST_CHANGE_PCT", least_change)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    try:
        bench.main(list(options))
        status = 0
    except SystemExit as exit:
        status = exit.code
    out, err = capsys.readouterr()
    found = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return status, found, err, corners[0]


def test_canned_run(tmp_path, monkeypatch, capsys):
    status, found, err, corner = run(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    for name in ("plus", "plus_three_quarters", "plus_half", "zero", "minus_half", "minus_three_quarters", "minus"):
        assert f"held_{name}_mv" in found and f"model_{name}_mv" in found
    assert 0 < found["error_pct_fs"] < 0.1
    assert found["ideal_error_pct_fs"] > found["error_pct_fs"]
    assert found["ota_level_error_mv"] >= 0
    assert not any(name.startswith("stress_") for name in found)
    assert (tmp_path / "model.json").is_file()

    # the chain's sensor counts eighths, and no stress edit reaches a corner without stress runs
    edits = "\n".join(new for _, new in corner.edits["chain"])
    assert "hubcap_sensor_eighths" in edits and "3.5" in edits
    assert "lsh_gated" not in edits and "clock_fast" not in edits


@pytest.mark.parametrize("change", [
    ("slew", "sr_vus", "sr_vus = 6x2.4"),
    ("slew", "sr_vus", "sr_vus = nan"),
    ("offset_zero", "offset_mv", "offset_mv = nan"),
    ("offset_full", "summing_shift_mv", "summing_shift_mv = inf"),
    ("loop", "beta_shift", "beta_shift = -nan"),
    ("chain", "ota_level_mv", "ota_level_mv = nan"),
    ("th", "tau_ns", "tau_ns = 1.4.5"),
    ("loop", "ugf_shift_mhz", "ugf_shift = 19"),
])
def test_bad_figure_fails_in_one_line(tmp_path, monkeypatch, capsys, change):
    status, found, err, _ = run(tmp_path, monkeypatch, capsys, change)
    assert status == 1
    assert "error_pct_fs" not in found
    assert len(err.strip().splitlines()) == 1 and err.startswith("model: ")


def run_stress(tmp_path, monkeypatch, capsys, **options):
    return run(tmp_path, monkeypatch, capsys, case=STRESS_CASE, corner="ss_85C_1v08", vdd="1.08", temp="85",
               **options)


def run_settling(tmp_path, monkeypatch, capsys, **options):
    return run(tmp_path, monkeypatch, capsys, case=SETTLING_CASE, corner="ss_85C_1v08", vdd="1.08", temp="85",
               options=["--settling"], **options)


def test_canned_stress_run(tmp_path, monkeypatch, capsys):
    status, found, err, corner = run_stress(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert found["stress_estimate_change_pct_fs"] >= 0.3
    assert found["stress_estimate_change_error_pct"] >= 0
    assert "stress_settling_change_pct_fs" not in found
    assert 0 < found["error_pct_fs"] < 0.1

    # LSH is gated low in the nominal chain, and the offset deck runs at both conditions
    edits = "\n".join(new for _, new in corner.edits["chain"])
    assert "lsh_gated" in edits and "clock_fast" not in edits and "tran 2n " in edits
    assert {"offset_zero_shift_low", "offset_full_shift_low"} <= set(corner.edits)
    assert "chain_settling" not in corner.edits

    # every stress line says what the whole-core terms give of the model's change
    out = (tmp_path / "model.json").read_text()
    assert "whole_core_change" in out


def test_canned_settling_run(tmp_path, monkeypatch, capsys):
    status, found, err, corner = run_settling(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert found["stress_settling_change_pct_fs"] >= 0.3
    assert found["stress_settling_change_error_pct"] >= 0
    assert "stress_estimate_change_pct_fs" not in found

    # the nominal chain holds only +-FS, and the fast clock has a chain of its own at a finer step
    edits = "\n".join(new for _, new in corner.edits["chain"])
    assert "lsh_gated" not in edits and "clock_fast" not in edits and "tran 2n " in edits
    edits = "\n".join(new for _, new in corner.edits["chain_settling"])
    assert "clock_fast" in edits and "lsh_gated" not in edits and "tran 0.8n " in edits
    assert "chain_settling.dat" in edits
    assert {"offset_zero_cycle_10n", "offset_full_cycle_10n"} <= set(corner.edits)


def test_unknown_option_fails(tmp_path, monkeypatch, capsys):
    status, found, err, _ = run(tmp_path, monkeypatch, capsys, options=["--fast"])
    assert status == 1 and "unknown options" in err


def test_stress_too_small_is_printed(tmp_path, monkeypatch, capsys):
    """A stress that moves the chain too little is printed for its rows to judge, and the locked
    figure still comes out."""
    status, found, err, _ = run_stress(tmp_path, monkeypatch, capsys, least_change=100.0)
    assert status == 0, err
    assert 0 < found["error_pct_fs"] < 0.1
    assert 0 < found["stress_estimate_change_pct_fs"] < 100.0
    assert found["stress_estimate_change_error_pct"] >= 0


@pytest.mark.parametrize("change", [
    ("offset_full_cycle_10n", "summing_shift_mv", "summing_shift_mv = nan"),
    ("offset_zero_shift_low", "offset_mv", "offset_mv = inf"),
])
def test_bad_stress_figure_fails_in_one_line(tmp_path, monkeypatch, capsys, change):
    runner = run_settling if "cycle" in change[0] else run_stress
    status, found, err, _ = runner(tmp_path, monkeypatch, capsys, change=change)
    assert status == 1
    assert "error_pct_fs" not in found
    assert len(err.strip().splitlines()) == 1 and err.startswith("model: ")
