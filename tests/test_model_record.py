# Tests of the model record

import json

import pytest

from hatba import model_record
from hatba.model_record import RecordError


def figures(**values):
    known = {
        "settle_error_pct": 2.5, "t_model_ns": 31.6, "t_transistor_ns": 32.4,
        "transistor_settled": 1, "model_settled": 1,
        "dm_crossover_mhz": 33.2, "dm_pm_deg": 74.5, "cm_crossover_mhz": 11.8, "cm_pm_deg": 77.6,
        "hd3_dbc": -63.5, "hd3_stage_dbc": -64.0, "im3_dbc": -41.7, "noise_nv": 12.0,
        "transistor_hd3_dbc": -62.2, "hd3_error_db": 1.3, "transistor_im3_dbc": -42.9, "im3_error_db": 1.2,
        "miller_ratio": 0.92, "pair_degeneration": 0.41, "pair_gm_ms": 2.14,
        "a0_db": 68.2, "p1_khz": 36.5, "p2_mhz": 996.0, "z_mhz": -270.0, "f0_mhz": 250.0, "q_pair": 1.5, "beta0": 0.355,
        "beta_pole_mhz": 285.0, "beta_zero_mhz": 150.0, "slew_v_per_us": 54.0,
        "pole_pair": 1, "fit_misfit_pct": 9.7, "two_pole_misfit_pct": 21.6, "pair_misfit_pct": 9.7,
    }
    for span, error in zip(model_record.SPANS, (19.5, 21.2, 2.5, 9.54)):
        known.update({f"settle_error_span{span}_pct": error, f"t_model_span{span}_ns": 31.6,
                      f"model_settled_span{span}": 1})
    known.update(values)
    return known


def write_corner(out, corner, logs):
    # lay out a signoff sim folder as the record reads it
    spec = out / corner / "spec"
    (spec / "model" / corner).mkdir(parents=True)
    measured = {"dm_crossover_mhz": 33.2, "dm_pm_deg": 75.7, "cm_crossover_mhz": 11.3, "cm_pm_deg": 78.0,
                "leaf_noise_nv": 12.1}
    record = {"corner": corner, "parameters": {}, "figures": figures(), "transistor": measured}
    (spec / "model" / corner / "model.json").write_text(json.dumps(record))
    for bench, text in logs.items():
        (spec / bench / corner).mkdir(parents=True)
        (spec / bench / corner / "post.log").write_text(text)


LOGS = {"hd3": "hd3_dbc = -73.54\n", "im3": "im3_dbc = -47.31\ntone_v = 0.2\n", "noise": "en_nv = 12.05\n"}


def test_im3_bench_runs_with_the_model():
    print("model record: the im3 bench is run beside the model bench")
    assert "im3" in model_record.BENCHES


def test_corner_carries_both_im3_figures(tmp_path):
    print("model record: a corner's record holds the model's IM3 and the im3 bench's")
    write_corner(tmp_path, "tt" + model_record.FULL, LOGS)
    record = model_record.read_corner("tt", tmp_path, "abc123")
    assert record["figures"]["im3_dbc"] == pytest.approx(-41.7)
    assert record["transistor"]["im3_dbc"] == pytest.approx(-47.31)
    assert record["transistor"]["hd3_dbc"] == pytest.approx(-73.54)


@pytest.mark.parametrize("log", ["", "im3_dbc = nan\n", "tone_v = 0.2\n"])
def test_missing_im3_figure_fails(tmp_path, log):
    print(f"model record: an im3 log of {log!r} fails the corner")
    write_corner(tmp_path, "tt" + model_record.FULL, dict(LOGS, im3=log))
    with pytest.raises(RecordError, match="im3_dbc"):
        model_record.read_corner("tt", tmp_path, "abc123")


def test_missing_im3_run_fails(tmp_path):
    print("model record: a corner without an im3 run fails")
    write_corner(tmp_path, "tt" + model_record.FULL, {name: text for name, text in LOGS.items() if name != "im3"})
    with pytest.raises(RecordError, match="im3"):
        model_record.read_corner("tt", tmp_path, "abc123")


def test_record_has_the_distortion_table(tmp_path):
    print("model record: runs/model.md gets HD3 and IM3 of the model, the model bench's extracted core and the "
          "benches, with the rows' verdicts")
    for corner in ("tt", "ss_hot"):
        write_corner(tmp_path, corner + model_record.FULL, LOGS)
    records = {corner: model_record.read_corner(corner, tmp_path, "abc123") for corner in ("tt", "ss_hot")}
    records["ss_hot"]["figures"].update(im3_dbc=-38.26, im3_error_db=4.64, hd3_error_db=3.4)
    text = model_record.markdown(records, "abc123")
    assert "signoff sim signoff/hatba.toml model hd3 im3 noise --corner CORNER -j 1 --at lp=0" in text
    assert "18.6 and 19.8 MHz" in text
    table = text.split("## Distortion", 1)[1].split("## ", 1)[0]
    assert "| tt | -63.5 | -62.2 | 1.3 | recorded | -73.5 | -41.7 | -42.9 | 1.2 | met | -47.3 |" in table
    assert "| ss_hot | -63.5 | -62.2 | 3.4 | missed | -73.5 | -38.3 | -42.9 | 4.64 | missed | -47.3 |" in table


def test_missed_rows_of_both_modes(tmp_path):
    print("model record: the missed model rows are named by row and corner, in both modes")
    for corner in ("tt", "ss_cold"):
        write_corner(tmp_path, corner + model_record.FULL, LOGS)
    records = {corner: model_record.read_corner(corner, tmp_path, "abc123") for corner in ("tt", "ss_cold")}
    low = {corner: json.loads(json.dumps(record)) for corner, record in records.items()}
    assert model_record.missed_rows(records, low) == []
    records["tt"]["figures"].update(hd3_error_db=9.0, im3_error_db=2.5)
    records["ss_cold"]["figures"].update(hd3_error_db=3.5)
    low["tt"]["figures"].update(settle_error_pct=30.0, im3_error_db=4.0)
    low["ss_cold"]["figures"].update(hd3_error_db=2.9)
    assert model_record.missed_rows(records, low) == [
        "model_im3 at tt", "model_hd3 at ss_cold", "lp_model_settling at tt"]


def test_low_power_runs_are_read_and_recorded(tmp_path):
    print("model record: the lp runs are read from their own folders and get a section of their own")
    write_corner(tmp_path, "tt" + model_record.FULL, LOGS)
    write_corner(tmp_path, "tt" + model_record.LOW_POWER, LOGS)
    full = model_record.read_corner("tt", tmp_path, "abc123")
    low = model_record.read_corner("tt", tmp_path, "abc123", low_power=True)
    low["figures"]["settle_error_pct"] = 35.7
    text = model_record.markdown({"tt": full}, "abc123", {"tt": low})
    section = text.split("## Low-power mode", 1)[1]
    assert "--at lp=1" in section and "| tt |" in section and "35.7" in section
    assert "## Low-power mode" not in model_record.markdown({"tt": full}, "abc123")

    print("model record: a missing lp run fails")
    with pytest.raises(RecordError, match="ss_hot_lp"):
        model_record.read_corner("ss_hot", tmp_path, "abc123", low_power=True)


# Settling at each fit span

def span_table(text, title="## Settling at each fit span"):
    return text.split(title, 1)[1].split("\n## ", 1)[0]


def test_record_has_the_span_table(tmp_path):
    print("model record: runs/model.md gets the settling agreement at 3 to 6 crossovers, with the form, at every "
          "corner")
    for corner in ("tt", "ff_hot"):
        write_corner(tmp_path, corner + model_record.FULL, LOGS)
    records = {corner: model_record.read_corner(corner, tmp_path, "abc123") for corner in ("tt", "ff_hot")}
    records["tt"]["figures"].update(pole_pair=0, fit_misfit_pct=4.2, two_pole_misfit_pct=4.2, pair_misfit_pct=3.9,
                                    settle_error_span3_pct=6.04, settle_error_span6_pct=12.0)
    text = model_record.markdown(records, "abc123")
    table = span_table(text)
    assert "up to 5 crossovers for the row" in table and "3, 4 and 6 crossovers" in table
    assert "more than 10% of its DC gain" in table
    assert ("| Corner | Form of A(s) (closed-loop misfit, two poles / with the pair, % of DC gain) | 3 crossovers (%) "
            "| 4 crossovers (%) | 5 crossovers, the row (%) | 6 crossovers (%) | Worst (%) |") in table
    assert "| tt | two poles and a zero (4.2 / 3.9) | 6.04 | 21.2 | 2.5 | 12 | 21.2, beyond 15% |" in table
    assert "| ff_hot | with the pole pair (21.6 / 9.7) | 19.5 | 21.2 | 2.5 | 9.54 | 21.2, beyond 15% |" in table

    print("model record: the parameters give no pole pair where the form has none")
    parameters = text.split("## Parameters", 1)[1]
    assert "| tt | 68.2 | 36.5 | 996 | -270 | none | none | 0.355 | 285 | 150 | 54 | 0.92 | 0.41 | 2.14 |" in parameters
    assert "| ff_hot | 68.2 | 36.5 | 996 | -270 | 250 | 1.5 | 0.355 | 285 | 150 | 54 | 0.92 | 0.41 | 2.14 |" in parameters


def test_span_cells_of_bounds_and_failed_fits():
    print("model record: a span against the window is a lower bound, a failed fit and an unsettled pair are said")
    record = {"figures": figures(settle_error_span3_pct=1.2, settle_error_span4_pct=3.0, model_settled_span4=0)}
    del record["figures"]["t_model_span6_ns"], record["figures"]["settle_error_span6_pct"]
    cells = model_record.span_cells(record)
    assert cells == ["with the pole pair (21.6 / 9.7)", "1.2", "3 or more (window)", "2.5", "no fit",
                     "3, within 15%"]
    unsettled = figures(transistor_settled=0, model_settled_span5=0)
    del unsettled["settle_error_span5_pct"]
    assert model_record.span_cells({"figures": unsettled})[3] == "not given, neither step settles"


GARBLED = [
    ("no form", {"pole_pair": None}, "pole_pair"),
    ("a form of 2", {"pole_pair": 2}, "pole_pair"),
    ("a misfit of nan", {"two_pole_misfit_pct": float("nan")}, "two_pole_misfit_pct"),
    ("a negative difference", {"settle_error_span4_pct": -1.0}, "settle_error_span4_pct"),
    ("a difference in words", {"settle_error_span3_pct": "12"}, "settle_error_span3_pct"),
    ("no difference though both settled", {"settle_error_span6_pct": None}, "settle_error_span6_pct"),
    ("no settled flag", {"model_settled_span5": None}, "model_settled_span5"),
]


@pytest.mark.parametrize("name, change, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_span_figures_fail_the_corner(tmp_path, name, change, message):
    print(f"model record: a model record with {name} fails the corner")
    write_corner(tmp_path, "tt" + model_record.FULL, LOGS)
    path = tmp_path / "tt_lp_0.0" / "spec" / "model" / "tt_lp_0.0" / "model.json"
    record = json.loads(path.read_text())
    for key, value in change.items():
        if value is None:
            del record["figures"][key]
        else:
            record["figures"][key] = value
    path.write_text(json.dumps(record))
    with pytest.raises(RecordError, match=message):
        model_record.read_corner("tt", tmp_path, "abc123")


def test_low_power_section_has_its_span_table(tmp_path):
    print("model record: the lp section gets its own span table")
    write_corner(tmp_path, "tt" + model_record.FULL, LOGS)
    write_corner(tmp_path, "tt" + model_record.LOW_POWER, LOGS)
    full = model_record.read_corner("tt", tmp_path, "abc123")
    low = model_record.read_corner("tt", tmp_path, "abc123", low_power=True)
    low["figures"]["settle_error_span6_pct"] = 31.0
    text = model_record.markdown({"tt": full}, "abc123", {"tt": low})
    table = span_table(text, "### Settling at each fit span, lp high")
    assert "| tt | with the pole pair (21.6 / 9.7) | 19.5 | 21.2 | 2.5 | 31 | 31, beyond 15% |" in table
