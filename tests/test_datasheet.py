import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


class Values:
    def __init__(self, values):
        self.values = {"row": values}


TAIL = {"name": "row", "min": 306, "max": 414}


# figures keep the precision of their row
@pytest.mark.parametrize("value, text", [
    (1.805, "1.805"), (0.16994, "0.1699"), (61.509, "61.51"), (338.46, "338.5"), (3271.4, "3271"), (2.0, "2")])
def test_number(value, text):
    assert datasheet.number(value) == text


# a two-sided row is judged by its least margin, whichever order the corners come in
@pytest.mark.parametrize("values", [
    [("ss_85C_1v08", 339.01), ("ff_0C_1v32", 362.6)],
    [("ff_0C_1v32", 362.6), ("ss_85C_1v08", 339.01)],
])
def test_two_sided_worst_by_margin(values):
    assert datasheet.worst(Values(values), TAIL) == ("ss_85C_1v08", 339.01)


@pytest.mark.parametrize("values", [
    [("low", 320.0), ("high", 410.0)],
    [("high", 410.0), ("low", 320.0)],
])
def test_two_sided_worst_near_the_upper_limit(values):
    assert datasheet.worst(Values(values), TAIL) == ("high", 410.0)


@pytest.mark.parametrize("values", [[("a", 60.5), ("b", 62.0)], [("b", 62.0), ("a", 60.5)]])
def test_one_sided_worst(values):
    assert datasheet.worst(Values(values), {"name": "row", "min": 60}) == ("a", 60.5)
    assert datasheet.worst(Values(values), {"name": "row", "max": 61}) == ("b", 62.0)


def test_margin_is_negative_outside():
    assert datasheet.margin({"max": 0.6}, 1.383) == pytest.approx(-0.783)
    assert datasheet.margin({"min": 306, "max": 414}, 254) == pytest.approx(-52)
    assert datasheet.margin({}, 1.0) is None


def test_blocks_of_a_bench():
    rows, benches, drawn = datasheet.configuration("hubcap")
    assert datasheet.blocks(benches["th"], drawn) == "T/H schematic"
    assert datasheet.blocks(benches["chain"], drawn) == "OTA and CMFB extracted; bias, CDS, T/H schematic"
    assert datasheet.blocks(benches["ota_ac"], drawn) == "OTA extracted; bias schematic"
    assert datasheet.blocks(benches["model"], drawn).startswith("model against OTA and CMFB extracted")
    assert datasheet.blocks(benches["seq_flow"], drawn) == "routed block, OpenROAD"


# the offset's mean keeps its sign, and its 3 sigma is the range of both ends
def test_offset_sentence(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value\n"
        "offset_mean,\"tt_27C_1v20, mean of 30 samples\",-0.17453\n"
        "offset,\"tt_27C_1v20, sigma of 30 samples\",0.66381\n"
        "offset_3sigma,\"tt_27C_1v20, 3sigma of 30 samples\",-2.1660\n"
        "offset_3sigma,\"tt_27C_1v20, 3sigma of 30 samples\",1.8170\n")
    run = datasheet.Run(tmp_path)
    template = "{{level offset_mean}}, {{level offset}}, {{span offset_3sigma}}"
    assert datasheet.fill(template, run, {}, None, "run") == "-0.1745 mV, 0.6638 mV, -2.166 to 1.817 mV"
    with pytest.raises(datasheet.DataError):
        datasheet.fill("{{span offset_missing}}", run, {}, None, "run")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# HUBCAP\n\nno tables here\n")
    with pytest.raises(datasheet.DataError, match="markers"):
        datasheet.write_readme(readme, "block")


def test_readme_block_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{datasheet.README_START}\nold\n{datasheet.README_END}\nafter\n")
    datasheet.write_readme(readme, f"{datasheet.README_START}\nnew\n{datasheet.README_END}")
    assert readme.read_text() == f"before\n{datasheet.README_START}\nnew\n{datasheet.README_END}\nafter\n"


TIME_REPORT = """\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 5012.31
\tSystem time (seconds): 120.50
\tPercent of CPU this job got: 512%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:16:42.08
\tExit status: 0
"""


def test_ci_time(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text(TIME_REPORT)
    cpu, wall = datasheet.ci_time(path)
    assert cpu == pytest.approx(5132.81)
    assert wall == pytest.approx(1002.08)


def test_ci_time_without_cpu_fails(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text(TIME_REPORT.replace("User time", "Usr time"))
    with pytest.raises(datasheet.DataError):
        datasheet.ci_time(path)


def test_run_seconds(tmp_path):
    import os
    for bench, run, start, end in (("slew", "tt_27C_1v20", 100, 148), ("slew", "ss_0C_1v08", 200, 262),
                                   ("model", "tt_27C_1v20", 300, 700)):
        place = tmp_path / "spec" / bench / run
        place.mkdir(parents=True)
        deck, log = place / "run.sp", place / ("command.log" if bench == "model" else "run.log")
        deck.write_text("* deck\n")
        log.write_text("figure = 1\n")
        os.utime(deck, (start, start))
        os.utime(log, (end, end))
    seconds = datasheet.run_seconds(tmp_path)
    assert sorted(seconds["slew"]) == [48, 62]
    assert seconds["model"] == [400]
    table = datasheet.time_table(seconds)
    assert table.splitlines()[2] == "| model | 1 | 400 | 400 |"
    assert table.splitlines()[3] == "| slew | 2 | 48 to 62 | 110 |"


def test_run_seconds_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.run_seconds(tmp_path)
