# Tests of the crossings run

import tomllib

import pytest

from hatba import crossings
from hatba.crossings import Crossing, CrossingError, Row

KNOWN = """# HATBA crossings, written by make crossings
include = "signoff/hatba.toml"

[[corner]]
name = "ff_low_supply_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40
"""

LIMITS = """kind = "models"
[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 25
unit = "MHz"
[[spec]]
name = "function_typ"
figure = "function.gain"
min = 1.98
max = 2.02
corners = ["tt"]
[[spec]]
name = "function"
figure = "function.gain"
min = 1.98
max = 2.02
[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -50
corners = ["ss_cold", "ss_hot"]
[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 15
"""

OWN = """include = "limits.toml"
[[spec]]
name = "startup_common_mode"
figure = "startup.cm_error_mv"
max = 20
"""

BANDWIDTH = Row("bandwidth", "ac.bw_mhz", 25, None, "MHz", (), False)
SETTLING = Row("settling", "settle.t_settle_ns", None, 60, "ns", (), False)
GAIN = Row("function", "function.gain", 1.98, 2.02, "V/V", (), False)


def write_project(root):
    (root / "limits.toml").write_text(LIMITS)
    (root / "own.toml").write_text(OWN)
    (root / "crossings.toml").write_text('include = "own.toml"\n')


def test_known_configuration():
    print("crossings: two crossings give the known text, passives only where they are not typical")
    chosen = [crossings.CROSSINGS[0], crossings.CROSSINGS[4]]
    assert crossings.configuration_text(chosen) == KNOWN
    corners = tomllib.loads(crossings.configuration_text())["corner"]
    assert [corner["name"] for corner in corners] == [crossing.name for crossing in crossings.CROSSINGS]
    assert corners[1] == {"name": "ss_high_supply_cold", "process": "ss", "vdd": 1.98, "temp": -40,
                          "res": "high", "cap": "high"}
    assert "res" not in corners[5] and corners[5]["process"] == "fs"


def test_rows_follow_includes(tmp_path):
    print("crossings: rows come from every included file, locked first, a tt-only twin left out")
    write_project(tmp_path)
    tables = crossings.configuration("crossings.toml", tmp_path)
    found = crossings.rows(tables)
    assert [row.name for row in found] == ["bandwidth", "function_typ", "function", "hd3", "noise",
                                           "startup_common_mode"]
    chosen = crossings.bench_rows(found)
    assert [row.name for row in chosen] == ["bandwidth", "function", "hd3", "startup_common_mode"]
    assert chosen[2].corners == ("ss_cold", "ss_hot")
    assert crossings.netlist_kind(tables) == "schematic with its estimated wire loads"


def test_layout_key_means_extracted(tmp_path):
    print("crossings: a layout key makes the figures extracted")
    write_project(tmp_path)
    (tmp_path / "crossings.toml").write_text(
        'include = "own.toml"\n[[cell]]\nname = "hatba_core"\nlayout = "build/layout/hatba_core.gds"\n')
    assert crossings.netlist_kind(crossings.configuration("crossings.toml", tmp_path)) == "extracted layout"


def test_broken_configuration_fails(tmp_path):
    print("crossings: a missing include, garbled TOML and a file with no rows fail")
    (tmp_path / "missing.toml").write_text('include = "nowhere.toml"\n')
    with pytest.raises(CrossingError):
        crossings.configuration("missing.toml", tmp_path)
    (tmp_path / "garbled.toml").write_text('include = "own.toml\n')
    with pytest.raises(CrossingError):
        crossings.configuration("garbled.toml", tmp_path)
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(CrossingError):
        crossings.rows(crossings.configuration("empty.toml", tmp_path))


def test_reads_deck_and_post_logs(tmp_path):
    print("crossings: figures from run.log and post.log, in ngspice's spacing too")
    (tmp_path / "run.log").write_text("Circuit: bench\nbw_mhz              =  4.2316e+01\nnoise\n")
    (tmp_path / "post.log").write_text("t_settle_ns = 33.55\nout_cm_v = 0.692\n")
    figures = crossings.read_figures(tmp_path)
    assert crossings.values(figures, "bw_mhz") == [42.316]
    assert crossings.values(figures, "t_settle_ns") == [33.55]


def test_missing_or_garbled_output_fails(tmp_path):
    print("crossings: no log, a missing figure, text and nan in place of a number all fail")
    with pytest.raises(CrossingError):
        crossings.read_figures(tmp_path)
    (tmp_path / "run.log").write_text("bw_mhz = garbled\nphase = nan\nclosed_1k = 5.18\n")
    figures = crossings.read_figures(tmp_path)
    for name in ("dc_gain_db", "bw_mhz", "phase"):
        with pytest.raises(CrossingError):
            crossings.values(figures, name)


def test_judge_picks_worst_in_both_orders():
    print("crossings: the worst of two values decides, whichever comes first")
    for numbers in ([24.0, 30.0], [30.0, 24.0]):
        assert crossings.judge(BANDWIDTH, numbers) == (24.0, "missed")
    for numbers in ([45.0, 61.0], [61.0, 45.0]):
        assert crossings.judge(SETTLING, numbers) == (61.0, "missed")
    for numbers in ([2.0, 2.019], [2.019, 2.0]):
        assert crossings.judge(GAIN, numbers) == (2.019, "met")
    assert crossings.judge(GAIN, [1.97, 2.0]) == (1.97, "missed")
    assert crossings.judge(SETTLING, [59.9]).status == "met"
    assert crossings.judge(SETTLING, [59.9], "met on the schematic").status == "met"
    assert crossings.judge(SETTLING, [59.9], "missed").status == "missed"
    with pytest.raises(CrossingError):
        crossings.judge(SETTLING, [])


def test_reads_signoff_values(tmp_path):
    print("crossings: values.csv is read for one crossing, table.md by about text or name")
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\nbandwidth,sf_cold,48.57,MHz,schematic\n"
        "bandwidth,fs_cold,51.2,MHz,schematic\nsettling,sf_cold,33.5,ns,schematic\n")
    assert crossings.read_row_values(tmp_path / "values.csv", "sf_cold") == {"bandwidth": [48.57],
                                                                           "settling": [33.5]}
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| Closed-loop bandwidth | at least 25 | 48.57 | MHz | sf_cold | 48.57 | 48.57 | met on the schematic |\n"
        "| settling | at most 60 |  |  |  |  |  | not measured |\n")
    assert crossings.read_statuses(tmp_path / "table.md") == {"Closed-loop bandwidth": "met on the schematic",
                                                             "settling": "not measured"}
    with pytest.raises(CrossingError):
        crossings.read_row_values(tmp_path / "absent.csv", "sf_cold")


def write_run(root, values, logs):
    spec = root / "build" / "sf_cold" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (spec / "table.md").write_text("| Row | Status |\n|---|---|\n| bandwidth | met on the schematic |\n")
    for bench, text in logs.items():
        (spec / bench / "sf_cold").mkdir(parents=True)
        (spec / bench / "sf_cold" / "run.log").write_text(text)


def test_failed_run_is_recorded_as_failed(tmp_path):
    print("crossings: a voided settle run fails its row and figures, though its log printed them")
    crossing = Crossing("sf_cold", "sf", 1.62, -40, None)
    write_run(tmp_path, "bandwidth,sf_cold,20.5,MHz,schematic\n",
              {"ac": "bw_mhz = 20.5\n", "settle": "t_settle_ns = 30\nout_cm_v = 0.7\nError: no such vector\n"})
    (tmp_path / "build" / "sf_cold.log").write_text(
        "row settling, not measured: 1 of 1 runs gave no value: at sf_cold, ngspice: Error\n")
    chosen = [BANDWIDTH, SETTLING]
    diagnostics = (("settle.out_cm_v", "V"),)
    judged = {"sf_cold": crossings.collect("build", crossing, chosen, diagnostics, tmp_path)}
    assert judged["sf_cold"]["bandwidth"] == (20.5, "missed")
    assert judged["sf_cold"]["settling"].startswith("not measured: 1 of 1 runs")
    assert "settling" in judged["sf_cold"]["settle.out_cm_v"]
    text, missed, absent = crossings.record([crossing], chosen, judged, "schematic", "0123abcd",
                                            "build/crossings.toml", "build", 3, ["noise"], diagnostics)
    assert [(name, row.name) for name, row in missed] == [("sf_cold", "bandwidth")]
    assert absent == [("sf_cold", "settling"), ("sf_cold", "settle.out_cm_v")]
    assert "| bandwidth | ac.bw_mhz | 25 MHz or more | 20.5 missed |" in text
    assert "| settling | settle.t_settle_ns | 60 ns or less | failed, no figure |" in text
    assert "schematic, on commit 0123abcd" in text and "The noise bench was not run." in text
    assert "Every row was met" not in text


def test_run_with_no_output_fails_everything(tmp_path):
    print("crossings: a crossing whose signoff sim wrote nothing fails every row and figure")
    crossing = Crossing("fs_cold", "fs", 1.62, -40, None)
    judged = crossings.collect("build", crossing, [BANDWIDTH], (("settle.out_cm_v", "V"),), tmp_path)
    assert all(isinstance(result, str) and "values.csv" in result for result in judged.values())
    assert set(judged) == {"bandwidth", "settle.out_cm_v"}


def test_rows_at_parameters_are_left_out():
    print("crossings: a row set at parameters is not judged, as the crossings run benches at their defaults")
    plain = crossings.Row("dm_phase_margin", "loop.dm_pm_deg", 50, None, "deg", (), False, "")
    set_at = crossings.Row("lp_dm_phase_margin", "loop.dm_pm_deg", 50, None, "deg", (), False, "", True)
    assert crossings.bench_rows([plain, set_at]) == [plain]
