import tomllib

import pytest

import supply_post
from conftest import ROOT, run_post

CASE = ROOT / "tests/cases/supply_three_taps.log"
PREDICTED_UA = 0.6


def limit(name):
    rows = []
    for path in ("signoff/channel.toml", "signoff/channel.limits.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return next(spec for spec in rows if spec["name"] == name)["max"]


# HAND CALCULATION
# The supply delivers 0.75 uA at the sized fc, 0.70 uA at span_lo and 1.05 uA at span_hi, where the
# block also draws 20 nA from the output's load: 1.07 uA is the largest, at span_hi. Against a
# predicted 0.6 uA the sized fc's 0.75 uA is 25% high. The output delivers 100 nA at the sized fc and
# at span_lo, and draws 20 nA at span_hi, so the ratios are 1 and -0.2.
def test_figures_match_hand_calculation():
    found = supply_post.figures(supply_post.read_values(CASE.read_text()), PREDICTED_UA)
    assert found["idd_ua"] == pytest.approx(0.75)
    assert found["idd_lo_ua"] == pytest.approx(0.70)
    assert found["idd_hi_ua"] == pytest.approx(1.07)
    assert found["idd_max_ua"] == pytest.approx(1.07)
    assert found["idd_max_point"] == 2
    assert found["idd_predicted_ua"] == pytest.approx(0.6)
    assert found["idd_error_pct"] == pytest.approx(25.0)
    assert found["out_lo_ratio"] == pytest.approx(1.0)
    assert found["out_hi_ratio"] == pytest.approx(-0.2)


# BOTH ORDERS
@pytest.mark.parametrize("low, high, point", [(-1.2e-6, -0.9e-6, 0), (-0.9e-6, -1.2e-6, 2)])
def test_the_largest_is_picked_in_both_orders(low, high, point):
    values = supply_post.read_values(CASE.read_text())
    values.update(vdd_lo_a=low, vdd_hi_a=high, out_hi_a=0.0)
    found = supply_post.figures(values, PREDICTED_UA)
    assert found["idd_max_ua"] == pytest.approx(1.2)
    assert found["idd_max_point"] == point


# LIMITS, JUST INSIDE AND JUST OUTSIDE
@pytest.mark.parametrize("row, figure", [("supply", "idd_ua"), ("supply_span_hi", "idd_max_ua")])
@pytest.mark.parametrize("current, expected", [(0.999e-6, True), (1.001e-6, False)])
def test_rows_just_inside_and_outside(row, figure, current, expected):
    values = {name: 0.0 for name in supply_post.NEEDED}
    values.update(vdd_lo_a=-0.5e-6, vdd_ref_a=-current, vdd_hi_a=-current, out_ref_a=1e-8)
    assert (supply_post.figures(values, PREDICTED_UA)[figure] <= limit(row)) is expected


@pytest.mark.parametrize("current, expected", [(0.6599e-6, True), (0.6601e-6, False), (0.5401e-6, True),
                                               (0.5399e-6, False)])
def test_prediction_row_just_inside_and_outside(current, expected):
    values = supply_post.read_values(CASE.read_text())
    values.update(vdd_ref_a=-current, out_ref_a=1e-8)
    spec = next(spec for spec in tomllib.loads((ROOT / "signoff/channel.toml").read_text())["spec"]
                if spec["name"] == "supply_prediction")
    error = supply_post.figures(values, PREDICTED_UA)["idd_error_pct"]
    assert (spec["min"] <= error <= spec["max"]) is expected


# MISSING AND GARBLED INPUT
def test_missing_value_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("vdd_hi_a"))
    with pytest.raises(supply_post.BenchError, match="vdd_hi_a is missing"):
        supply_post.read_values(text)


@pytest.mark.parametrize("printed, replaced, message", [
    ("-7.500000e-07", "-7.5x0000e-07", "not a number"),
    ("-7.500000e-07", "inf", "not finite"),
])
def test_unreadable_value_fails(printed, replaced, message):
    with pytest.raises(supply_post.BenchError, match=message):
        supply_post.read_values(CASE.read_text().replace(printed, replaced))


def test_a_supply_that_delivers_nothing_fails():
    values = supply_post.read_values(CASE.read_text())
    values["vdd_lo_a"] = 1e-9
    with pytest.raises(supply_post.BenchError, match="not a positive current"):
        supply_post.figures(values, PREDICTED_UA)


def test_an_output_that_delivers_nothing_at_the_sized_fc_fails():
    values = supply_post.read_values(CASE.read_text())
    values["out_ref_a"] = 0.0
    with pytest.raises(supply_post.BenchError, match="output delivers 0 A"):
        supply_post.figures(values, PREDICTED_UA)


def test_a_prediction_that_is_not_positive_fails():
    with pytest.raises(supply_post.BenchError, match="predicted supply must be positive"):
        supply_post.figures(supply_post.read_values(CASE.read_text()), 0.0)


PREDICTIONS = ROOT / "tests/cases/predict_two_corners.tsv"


def test_main_without_log_fails(monkeypatch, tmp_path, capsys):
    status, _, _ = run_post(supply_post, monkeypatch, capsys, tmp_path, None, PREDICTIONS)
    assert status == 1


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    status, printed, _ = run_post(supply_post, monkeypatch, capsys, tmp_path, CASE.read_text(), PREDICTIONS)
    assert status == 0
    assert float(printed["idd_max_ua"]) == pytest.approx(1.07)
    assert float(printed["idd_predicted_ua"]) == pytest.approx(0.642)


def test_main_at_an_unpredicted_corner_fails(monkeypatch, tmp_path, capsys):
    status, _, error = run_post(supply_post, monkeypatch, capsys, tmp_path, CASE.read_text(), PREDICTIONS,
                                SIGNOFF_TEMP="0")
    assert status == 1 and "no prediction for tt, 0 C" in error
