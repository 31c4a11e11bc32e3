import math
import tomllib

import pytest

import tune_post
from conftest import ROOT, run_post

CASE = ROOT / "tests/cases/tune/two_ends.log"
PREDICTIONS = ROOT / "tests/cases/predict_two_corners.tsv"


def row(name):
    rows = []
    for path in ("signoff/channel.toml", "signoff/channel.limits.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return next(spec for spec in rows if spec["name"] == name)


def inside(value, spec):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def case_figures(fc_predicted=1000.0, text=None):
    responses, factors = tune_post.read_log(CASE.read_text() if text is None else text)
    return tune_post.figures(responses, factors, fc_predicted)


def response(fc, q, tag):
    """A bandpass response at 30 points a decade over two decades around fc, peaking at 1."""
    lines = []
    for k in range(61):
        f = fc / 10 * 10 ** (k / 30)
        x = f / fc
        lines.append(f"{tag} {f:.6g} {(x / q) / math.hypot(1 - x * x, x / q):.6e}")
    return lines


def log(low, high):
    lines = response(*low, "low_point") + response(*high, "high_point")
    return "\n".join(lines + ["rec_span_low_factor = 0.1", "rec_span_high_factor = 14.4"]) + "\n"


# HAND CALCULATION
# The case holds fc 120 Hz, Q 3.5 at span_lo and fc 12 kHz, Q 4.5 at span_hi, each peaking at 0 dB.
# Against a predicted 1 kHz the ends should sit at 0.1 x 1 kHz = 100 Hz and 14.4 x 1 kHz = 14.4 kHz,
# so the low end is 20% high and the high end 16.67% low.
def test_figures_match_hand_calculation():
    found = case_figures()
    assert found["fc_low_hz"] == pytest.approx(120.0, rel=1e-4)
    assert found["q_low"] == pytest.approx(3.5, rel=5e-3)
    assert found["gain_low_db"] == pytest.approx(0.0, abs=1e-3)
    assert found["fc_high_hz"] == pytest.approx(12000.0, rel=1e-4)
    assert found["q_high"] == pytest.approx(4.5, rel=5e-3)
    assert found["fc_low_predicted_hz"] == pytest.approx(100.0)
    assert found["fc_high_predicted_hz"] == pytest.approx(14400.0)
    assert found["fc_low_error_pct"] == pytest.approx(20.0, abs=0.02)
    assert found["fc_high_error_pct"] == pytest.approx(-16.667, abs=0.02)


# LIMITS, JUST INSIDE AND JUST OUTSIDE
@pytest.mark.parametrize("name, low, high, figure, expected", [
    ("tune_low", (199.0, 4.0), (12000.0, 4.0), "fc_low_hz", True),
    ("tune_low", (201.0, 4.0), (12000.0, 4.0), "fc_low_hz", False),
    ("tune_high", (120.0, 4.0), (8050.0, 4.0), "fc_high_hz", True),
    ("tune_high", (120.0, 4.0), (7950.0, 4.0), "fc_high_hz", False),
    ("tune_q_low", (120.0, 3.05), (12000.0, 4.0), "q_low", True),
    ("tune_q_low", (120.0, 2.95), (12000.0, 4.0), "q_low", False),
    ("tune_q_high", (120.0, 4.0), (12000.0, 4.95), "q_high", True),
    ("tune_q_high", (120.0, 4.0), (12000.0, 5.05), "q_high", False),
])
def test_rows_just_inside_and_outside(name, low, high, figure, expected):
    assert row(name)["figure"] == f"tune.{figure}"
    assert inside(case_figures(text=log(low, high))[figure], row(name)) is expected


@pytest.mark.parametrize("name, figure", [("tune_low_prediction", "fc_low_error_pct"),
                                          ("tune_high_prediction", "fc_high_error_pct")])
@pytest.mark.parametrize("ratio, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_prediction_rows_just_inside_and_outside(name, figure, ratio, expected):
    # The case's ends sit at 1.2 and 0.8333 times their predictions at 1 kHz, so a predicted fc of
    # 1200 / ratio Hz or 833.3 / ratio Hz puts the end at ratio times its prediction.
    base = 1200.0 if "low" in figure else 12000.0 / 14.4
    assert row(name)["figure"] == f"tune.{figure}"
    assert inside(case_figures(base / ratio)[figure], row(name)) is expected


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("dropped, message", [("high_point", "holds 0 high_point lines"),
                                              ("rec_span_low_factor", "rec_span_low_factor is missing")])
def test_missing_lines_fail(dropped, message):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(dropped))
    with pytest.raises(tune_post.BenchError, match=message):
        case_figures(text=text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("low_point 12 ", "low_point 1x2 ", 1), "not a frequency and a magnitude"),
    (lambda text: text.replace("high_point 1200 ", "high_point 90000 ", 1), "does not rise"),
    (lambda text: text.replace("rec_span_high_factor = 1.440000e+01", "rec_span_high_factor = nan"), "not finite"),
])
def test_garbled_log_fails(change, message):
    with pytest.raises(tune_post.BenchError, match=message):
        case_figures(text=change(CASE.read_text()))


def test_an_end_without_a_peak_fails():
    text = log((120.0, 4.0), (12000.0, 4.0)).replace("high_point", "falling_point")
    text += "".join(f"high_point {f} {1.0 / f}\n" for f in (100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0))
    with pytest.raises(tune_post.BenchError, match="peaks at the end of the sweep"):
        case_figures(text=text)


def test_a_prediction_that_is_not_positive_fails():
    with pytest.raises(tune_post.BenchError, match="predicted fc must be positive"):
        case_figures(0.0)


def test_main_without_log_fails(monkeypatch, tmp_path, capsys):
    status, _, error = run_post(tune_post, monkeypatch, capsys, tmp_path, None, PREDICTIONS)
    assert status == 1 and "cannot read" in error


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    status, printed, _ = run_post(tune_post, monkeypatch, capsys, tmp_path, CASE.read_text(), PREDICTIONS)
    assert status == 0
    assert float(printed["fc_low_hz"]) == pytest.approx(120.0, rel=1e-4)
    assert float(printed["fc_high_error_pct"]) == pytest.approx(-16.667, abs=0.02)
