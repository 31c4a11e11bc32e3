import math
import tomllib

import pytest

import lpf1_post
from conftest import ROOT

FIXTURE = ROOT / "tests/fixtures/lpf1_ac_tt_schematic.txt"


def row(name):
    config = tomllib.loads((ROOT / "signoff/channel.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == name)


def inside(value, spec):
    return spec["min"] <= value <= spec["max"]


def inside_min(value, spec):
    return spec["min"] <= value


# HAND CALCULATION
# From the fixture: Vsg span 55.6668 mV over a 4:1 current step, 27 C.
# Vt = 25.8649 mV, n = 55.6668 / (25.8649 x ln 4) = 1.5525,
# f = 2.54198 nA / (2 pi x 1.5525 x 25.8649 mV x 9.99925 pF) = 1007.6 Hz,
# error = 938.056 / 1007.6 - 1 = -6.90 %.
def test_figures_match_hand_calculation():
    values = lpf1_post.read_values(FIXTURE.read_text())
    found = lpf1_post.figures(values, 27.0)
    assert found["n_ib"] == pytest.approx(1.5525, abs=2e-4)
    assert found["f3db_hand_hz"] == pytest.approx(1007.6, abs=0.2)
    assert found["f3db_error_pct"] == pytest.approx(-6.90, abs=0.01)


# Vdd - V(z) = 710.48 mV; 8 x 25.8649 mV + 100 mV = 306.92 mV; margin 403.56 mV
def test_headroom_matches_hand_calculation():
    found = lpf1_post.figures(lpf1_post.read_values(FIXTURE.read_text()), 27.0)
    assert found["ia_headroom_need_v"] == pytest.approx(0.30692, abs=1e-5)
    assert found["ia_headroom_margin_v"] == pytest.approx(0.40356, abs=1e-4)


# V(z) - V(yf) = 123.29 mV; 4 x 25.8649 mV = 103.46 mV; margin 19.83 mV
def test_follower_vsd_matches_hand_calculation():
    found = lpf1_post.figures(lpf1_post.read_values(FIXTURE.read_text()), 27.0)
    assert found["follower_vsd_v"] == pytest.approx(0.12329, abs=1e-5)
    assert found["follower_vsd_need_v"] == pytest.approx(0.10346, abs=1e-5)
    assert found["follower_vsd_margin_v"] == pytest.approx(0.01983, abs=1e-5)


@pytest.mark.parametrize("excess, expected", [(0.001, True), (-0.001, False)])
def test_headroom_just_inside_and_outside(excess, expected):
    values = lpf1_post.read_values(FIXTURE.read_text())
    values["ia_headroom_v"] = 8 * lpf1_post.thermal_voltage(85.0) + 0.1 + excess
    margin = lpf1_post.figures(values, 85.0)["ia_headroom_margin_v"]
    assert inside_min(margin, row("lpf1_headroom")) is expected


# 4 Vt is 123.45 mV at 85 C and 80.37 mV at -40 C.
@pytest.mark.parametrize("celsius, vsd, expected", [
    (85.0, 0.12445, True), (85.0, 0.12245, False), (-40.0, 0.08137, True), (-40.0, 0.07937, False),
])
def test_follower_saturation_just_inside_and_outside(celsius, vsd, expected):
    values = lpf1_post.read_values(FIXTURE.read_text())
    values["follower_vsd_v"] = vsd
    margin = lpf1_post.figures(values, celsius)["follower_vsd_margin_v"]
    assert inside_min(margin, row("lpf1_follower_saturation")) is expected


@pytest.mark.parametrize("vsd, expected", [(0.499, True), (0.501, False)])
def test_follower_vsd_just_inside_and_outside(vsd, expected):
    text = FIXTURE.read_text().replace("follower_vsd_v = 1.2328876773e-01", f"follower_vsd_v = {vsd:.10e}")
    found = lpf1_post.figures(lpf1_post.read_values(text), 27.0)
    assert (found["follower_vsd_v"] <= row("lpf1_follower_vsd")["max"]) is expected


def test_temperature_sense():
    # n comes from the span over Vt, so n falls as the corner warms and n Vt, hence f, stays put
    values = lpf1_post.read_values(FIXTURE.read_text())
    cold, hot = lpf1_post.figures(values, -40.0), lpf1_post.figures(values, 85.0)
    assert cold["n_ib"] / hot["n_ib"] == pytest.approx(358.15 / 233.15, rel=1e-9)
    assert cold["f3db_hand_hz"] == pytest.approx(hot["f3db_hand_hz"], rel=1e-12)


# LIMIT OF THE ROW, BOTH SIGNS
@pytest.mark.parametrize("ratio, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_error_just_inside_and_outside(ratio, expected):
    error = lpf1_post.error_pct(ratio * 1000.0, 1000.0)
    assert inside(error, row("lpf1_f3db_error")) is expected


def test_error_sense():
    assert lpf1_post.error_pct(1100.0, 1000.0) == pytest.approx(10.0)
    assert lpf1_post.error_pct(900.0, 1000.0) == pytest.approx(-10.0)


def test_error_needs_positive_frequencies():
    with pytest.raises(lpf1_post.BenchError):
        lpf1_post.error_pct(1000.0, 0.0)


# MISSING AND GARBLED INPUT
def test_missing_value_fails():
    text = "\n".join(line for line in FIXTURE.read_text().splitlines() if "f3db_hz" not in line)
    with pytest.raises(lpf1_post.BenchError, match="f3db_hz is missing"):
        lpf1_post.read_values(text)


@pytest.mark.parametrize("printed, replaced, message", [
    ("9.380558e+02", "9.38x558e+02", "not a number"),
    ("9.380558e+02", "failed", "f3db_hz = failed"),
    ("9.9992498913e-12", "nan", "not finite"),
    ("1.2328876773e-01", "nan", "not finite"),
])
def test_unreadable_value_fails(printed, replaced, message):
    text = FIXTURE.read_text().replace(printed, replaced)
    with pytest.raises(lpf1_post.BenchError, match=message):
        lpf1_post.read_values(text)


TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
PREDICTIONS = ROOT / "tests/cases/lpf1_predictions.tsv"


def run_main(monkeypatch, tmp_path, log=None, temp="27", predictions=PREDICTIONS, process="tt"):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in dict(TT, SIGNOFF_PROCESS=process).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("WL_PREDICTIONS", str(predictions))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    return lpf1_post.main()


# The case predicts 940 Hz at tt, so the fixture's 938.056 Hz is -0.207 % from it.
def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text()) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["f3db_error_pct"]), -6.90, abs_tol=0.01)
    assert math.isclose(float(printed["f3db_prediction_error_pct"]), -0.207, abs_tol=0.001)
    assert math.isclose(float(printed["follower_vsd_margin_v"]), 0.01983, abs_tol=1e-5)


def test_main_without_a_prediction_for_the_corner_fails(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text(), process="ff") == 1
    assert "no prediction for ff" in capsys.readouterr().err


def test_main_without_the_lpf1_column_fails(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text(),
                    predictions=ROOT / "tests/cases/predict_two_corners.tsv") == 1
    assert "no lpf1_f3db_hz column" in capsys.readouterr().err


@pytest.mark.parametrize("ratio, expected", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_prediction_error_just_inside_and_outside(ratio, expected):
    error = lpf1_post.predicted(940.0 * ratio, {"lpf1_f3db_hz": 940.0})["f3db_prediction_error_pct"]
    assert inside(error, row("lpf1_f3db_prediction")) == expected


def test_predictions_follow_the_record(monkeypatch, tmp_path):
    (tmp_path / "record").mkdir()
    (tmp_path / "record/record.json").write_text(
        '{"source": "sizing/fc2k_q4_1u.tcl", "predictions": "sizing/fc2k_q4_1u.predict.tsv", "record": {}}')
    monkeypatch.delenv("WL_PREDICTIONS", raising=False)
    monkeypatch.setenv("WL_TREE", str(tmp_path))
    assert lpf1_post.sizing_record.predictions_path() == ROOT / "sizing/fc2k_q4_1u.predict.tsv"


def test_main_without_log_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, None) == 1


def test_main_without_temperature_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text(), temp=None) == 1


def test_main_with_garbled_temperature_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text(), temp="warm") == 1
