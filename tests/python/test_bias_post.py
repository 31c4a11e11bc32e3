import math
import tomllib

import pytest

import bias_post
from conftest import ROOT

FIXTURE = ROOT / "tests/fixtures/bias_tt_schematic.txt"
RESISTORS = ROOT / "tests/cases/bias_rppd.tsv"
PREDICTIONS = ROOT / "tests/cases/lpf1_predictions.tsv"
R_TT, R_SLOW = 1.04116e6, 1.15808e6


def row(name):
    config = tomllib.loads((ROOT / "signoff/channel.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == name)


def inside(value, spec):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def fixture_figures(**changed):
    values = bias_post.read_values(FIXTURE.read_text())
    values.update(changed)
    return bias_post.figures(values, 27.0, R_TT, R_TT, 1000.0)


# HAND CALCULATION
# Vt at 27 C is 25.8649 mV, so the reference should carry 25.8649 mV x ln 8 / 1.04116 Mohm = 51.658 nA;
# the fixture's 52.366 nA is 1.370% above it. Ib at the tap is 1.30225 nA against the record's
# 1.27048 nA, 2.501% above. The span is 2.48047 - 2.29365 = 186.82 mV and the tap sits 85.92 mV up it,
# at 0.4599. The master moves by 15.8323 / 1.30225 = 12.158 to span_hi and 0.149876 / 1.30225 = 0.11509
# to span_lo, so the predicted 1000 Hz becomes 12462 Hz and 118.0 Hz.
def test_figures_match_hand_calculation():
    found = fixture_figures()
    assert found["iref_expected_na"] == pytest.approx(51.658, abs=1e-3)
    assert found["ref_error_pct"] == pytest.approx(1.370, abs=1e-3)
    assert found["master_error_pct"] == pytest.approx(2.501, abs=1e-3)
    assert found["span_mv"] == pytest.approx(186.82, abs=0.01)
    assert found["tap_place"] == pytest.approx(0.4599, abs=1e-4)
    assert found["high_factor"] == pytest.approx(12.158, abs=1e-3)
    assert found["low_factor"] == pytest.approx(0.11509, abs=1e-5)
    assert found["fc_high_est_hz"] == pytest.approx(12462, abs=1)
    assert found["fc_low_est_hz"] == pytest.approx(117.97, abs=0.01)


# The tuning pair multiplies Ib by exp((V(tune) - V(tap)) / (n Vt)). With the tap 100 mV below
# span_hi and n = 1.55, the master rises by exp(0.1 / (1.55 x 25.8649 mV)) = 12.114, and the
# slope read back from the span and the two currents is n again.
def test_tuning_figures_match_the_span_and_n():
    vt = 25.864926e-3
    high = math.exp(0.100 / (1.55 * vt))
    found = fixture_figures(span_lo_v=2.2, tap_v=2.3, span_hi_v=2.4, master_ref_na=1.27048, master_hi_na=1.27048 * high)
    assert high == pytest.approx(12.114, abs=1e-3)
    assert found["n_tune"] == pytest.approx(1.55, rel=1e-6)
    assert found["fc_high_est_hz"] == pytest.approx(1000.0 * high, rel=1e-5)


# At 85 C the tree runs (358.15 / 300.15) x (1.04116 / 1.15808) = 1.07277 times its tt current.
def test_corner_scales_the_expected_currents():
    values = bias_post.read_values(FIXTURE.read_text())
    found = bias_post.figures(values, 85.0, R_SLOW, R_TT, 777.5)
    assert found["master_expected_na"] == pytest.approx(1.27048 * 1.07277, rel=1e-4)
    assert found["iref_expected_na"] == pytest.approx(8.617333262e-5 * 358.15 * math.log(8) / R_SLOW * 1e9, rel=1e-9)


# LIMITS, JUST INSIDE AND JUST OUTSIDE
@pytest.mark.parametrize("ratio, expected", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_reference_row(ratio, expected):
    error = fixture_figures(iref_na=51.658344 * ratio)["ref_error_pct"]
    assert inside(error, row("bias_reference")) is expected


@pytest.mark.parametrize("ratio, expected", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_master_row(ratio, expected):
    error = fixture_figures(master_ref_na=1.27048 * ratio)["master_error_pct"]
    assert inside(error, row("bias_master")) is expected


@pytest.mark.parametrize("hertz, expected", [(199.9, True), (200.1, False)])
def test_tune_low_row(hertz, expected):
    found = fixture_figures(master_lo_na=1.27048 * hertz / 1000.0)
    assert inside(found["fc_low_est_hz"], row("bias_tune_low")) is expected


@pytest.mark.parametrize("hertz, expected", [(8000.1, True), (7999.9, False)])
def test_tune_high_row(hertz, expected):
    found = fixture_figures(master_hi_na=1.27048 * hertz / 1000.0)
    assert inside(found["fc_high_est_hz"], row("bias_tune_high")) is expected


@pytest.mark.parametrize("current, expected", [(4.999, True), (5.001, False)])
def test_startup_row(current, expected):
    assert inside(current, row("bias_startup_current")) is expected


# MISSING AND GARBLED INPUT
def test_missing_value_fails():
    text = "\n".join(line for line in FIXTURE.read_text().splitlines() if not line.startswith("master_lo_na"))
    with pytest.raises(bias_post.BenchError, match="master_lo_na is missing"):
        bias_post.read_values(text)


@pytest.mark.parametrize("printed, replaced, message", [
    ("5.2365964041e+01", "5.23x5964041e+01", "not a number"),
    ("1.4987585086e-01", "nan", "not finite"),
])
def test_unreadable_value_fails(printed, replaced, message):
    with pytest.raises(bias_post.BenchError, match=message):
        bias_post.read_values(FIXTURE.read_text().replace(printed, replaced))


def test_tap_outside_the_span_fails():
    with pytest.raises(bias_post.BenchError, match="outside the span"):
        fixture_figures(tap_v=2.5)


def test_master_that_does_not_rise_fails():
    with pytest.raises(bias_post.BenchError, match="does not rise"):
        fixture_figures(master_hi_na=1.2)


def test_zero_current_fails():
    with pytest.raises(bias_post.BenchError, match="must be positive"):
        fixture_figures(master_lo_na=0.0)


TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def run_main(monkeypatch, tmp_path, log, **changed):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("WL_PREDICTIONS", str(PREDICTIONS))
    monkeypatch.setenv("WL_RESISTOR", str(RESISTORS))
    for name, value in dict(TT, **changed).items():
        monkeypatch.setenv(name, value)
    return bias_post.main()


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text()) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fc_high_est_hz"]) == pytest.approx(12462, abs=1)


def test_main_without_log_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, None) == 1


def test_main_at_an_uncharacterised_corner_fails(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text(), SIGNOFF_PROCESS="ff") == 1
    assert "no prediction for ff" in capsys.readouterr().err


def test_main_with_garbled_temperature_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, FIXTURE.read_text(), SIGNOFF_TEMP="warm") == 1
