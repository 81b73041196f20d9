import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "amp_rc_table.py"


def write_run(root, kind, corner, ugf, pm=59.0, gain=51.0, extra=""):
    folder = root / kind / "spec" / "amp_loop" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"crossover           =  {ugf * 1e6:e}\npm_deg = {pm}\nugf_mhz = {ugf}\nloop_gain_db = {gain}\n{extra}")


def run(root):
    output = root / "amp_rc.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(root), str(output)],
                            capture_output=True, text=True)
    return result, output


def test_shift_within_one_percent_passes(tmp_path):
    write_run(tmp_path, "c", "tt_27C_1v20", 50.0)
    write_run(tmp_path, "rc", "tt_27C_1v20", 49.7, gain=50.9)
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| tt_27C_1v20 | 50.000 | 49.700 | -0.60 | 59.00 | 59.00 | -0.100 | met |" in output.read_text()


def test_shift_over_one_percent_fails(tmp_path):
    write_run(tmp_path, "c", "tt_27C_1v20", 50.0)
    write_run(tmp_path, "c", "ss_85C_1v08", 42.0)
    write_run(tmp_path, "rc", "tt_27C_1v20", 49.7)
    write_run(tmp_path, "rc", "ss_85C_1v08", 41.5)
    result, output = run(tmp_path)
    assert result.returncode != 0
    assert "ss_85C_1v08" in result.stderr and "tt_27C_1v20" not in result.stderr
    assert "| -1.19 |" in output.read_text()


def test_missing_or_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "c", "tt_27C_1v20", 50.0)
    folder = tmp_path / "rc" / "spec" / "amp_loop" / "tt_27C_1v20"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("pm_deg = 59.0\nugf_mhz = nan\nloop_gain_db = 50.9\n")
    result, output = run(tmp_path)
    assert result.returncode != 0
    assert "ugf_mhz" in result.stderr
    assert not output.exists()


def test_missing_rc_run_fails(tmp_path):
    write_run(tmp_path, "c", "tt_27C_1v20", 50.0)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no run log" in result.stderr


def test_no_runs_fail(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no corners" in result.stderr


def test_unreadable_figure_fails(tmp_path):
    write_run(tmp_path, "c", "tt_27C_1v20", 50.0)
    write_run(tmp_path, "rc", "tt_27C_1v20", 49.9, extra="ugf_mhz = 4.99e+01.2\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "unreadable line" in result.stderr


def test_corner_run_only_with_resistance_fails(tmp_path):
    write_run(tmp_path, "c", "tt_27C_1v20", 50.0)
    write_run(tmp_path, "rc", "tt_27C_1v20", 49.9)
    write_run(tmp_path, "rc", "ff_85C_1v32", 41.0)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no run log" in result.stderr and "ff_85C_1v32" in result.stderr
