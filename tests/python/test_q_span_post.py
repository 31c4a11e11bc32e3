import math
import tomllib

import pytest

import q_span_post
from benchlog import BenchError
from conftest import ROOT, run_post

PREDICTIONS = ROOT / "tests/cases/q_span/predictions.tsv"
ROW = next(spec for spec in tomllib.loads((ROOT / "signoff/channel.toml").read_text())["spec"]
           if spec["name"] == "q_span_model")


def bandpass(q, centre):
    """The deck's echoed sweep of H = (s/Q) / (1 + s/Q + s^2), s = j f / centre, over the deck's range."""
    lines = []
    start, stop = centre / 20, centre * 20
    count = int(round(100 * math.log10(stop / start)))
    for index in range(count + 1):
        hertz = start * 10 ** (index / 100)
        s = 1j * hertz / centre
        lines.append((hertz, abs((s / q) / (1 + s / q + s * s))))
    return lines


def log(qs, end=True):
    text = []
    for point, (q, (scale, _)) in enumerate(zip(qs, q_span_post.SCALES)):
        text += [f"span{point}_point {hertz:.6g} {magnitude:.6g}" for hertz, magnitude in bandpass(q, 1000 * scale)]
    if end:
        text.append("q_span_end")
    return "\n".join(text) + "\n"


# HAND CALCULATION
# A second-order bandpass has its half-power points fc/Q apart, so each echoed sweep gives back its Q.
# Against a predicted 4 at every scale, Q of 3.9, 3.8, 3.6, 3.5, 3.4 and 3.3 are -2.5 % to -17.5 %
# off, the largest at 14.4 times Ib.
def test_figures_match_hand_calculation(monkeypatch, capsys, tmp_path):
    qs = [3.9, 3.8, 3.6, 3.5, 3.4, 3.3]
    status, printed, _ = run_post(q_span_post, monkeypatch, capsys, tmp_path, log(qs), PREDICTIONS)
    assert status == 0
    for q, (scale, _) in zip(qs, q_span_post.SCALES):
        name = f"q_x{q_span_post.label(scale)}"
        assert float(printed[name]) == pytest.approx(q, rel=2e-3)
        assert float(printed[name + "_error_pct"]) == pytest.approx(100 * (q / 4 - 1), abs=0.2)
    assert float(printed["q_error_max_pct"]) == pytest.approx(17.5, abs=0.2)
    assert float(printed["q_error_max_scale"]) == 14.4


# BOTH ORDERS
@pytest.mark.parametrize("first, last, scale", [(4.48, 3.56, 0.1), (3.56, 4.48, 14.4)])
def test_the_largest_error_is_picked_in_both_orders(first, last, scale):
    found = q_span_post.figures([first, 4, 4, 4, 4, last], {column: 4.0 for _, column in q_span_post.SCALES})
    assert found["q_error_max_pct"] == pytest.approx(12.0)
    assert found["q_error_max_scale"] == scale


# ROW, JUST INSIDE AND JUST OUTSIDE
@pytest.mark.parametrize("q, expected", [(4.396, True), (4.404, False), (3.604, True), (3.596, False)])
def test_row_just_inside_and_outside(q, expected):
    found = q_span_post.figures([4, 4, q, 4, 4, 4], {column: 4.0 for _, column in q_span_post.SCALES})
    assert (found["q_error_max_pct"] <= ROW["max"]) is expected


# MISSING AND GARBLED INPUT
def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    status, printed, error = run_post(q_span_post, monkeypatch, capsys, tmp_path, None, PREDICTIONS)
    assert status == 1 and not printed and "run.log" in error


def test_a_run_that_stops_early_fails(monkeypatch, capsys, tmp_path):
    status, _, error = run_post(q_span_post, monkeypatch, capsys, tmp_path, log([4] * 6, end=False), PREDICTIONS)
    assert status == 1 and "q_span_end" in error


def test_a_missing_scale_fails(monkeypatch, capsys, tmp_path):
    text = "\n".join(line for line in log([4] * 6).splitlines() if not line.startswith("span3_point")) + "\n"
    status, _, error = run_post(q_span_post, monkeypatch, capsys, tmp_path, text, PREDICTIONS)
    assert status == 1 and "span3_point" in error


def test_a_garbled_magnitude_fails(monkeypatch, capsys, tmp_path):
    lines = log([4] * 6).splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0] + " 1.2.3"
    status, _, error = run_post(q_span_post, monkeypatch, capsys, tmp_path, "\n".join(lines) + "\n", PREDICTIONS)
    assert status == 1 and error


def test_a_prediction_table_without_the_scales_fails():
    with pytest.raises(BenchError, match="q_x0_1"):
        q_span_post.figures([4] * 6, {"q": 4.0})


def test_an_unpredicted_corner_fails(monkeypatch, capsys, tmp_path):
    status, _, error = run_post(q_span_post, monkeypatch, capsys, tmp_path, log([4] * 6), PREDICTIONS, SIGNOFF_TEMP="0")
    assert status == 1 and "no prediction for tt, 0 C" in error
