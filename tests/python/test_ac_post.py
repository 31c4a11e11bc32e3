import os
import subprocess
import sys

import pytest

import ac_post
import prediction
from conftest import ROOT

CASES = ROOT / "tests/cases/ac"


def response(name):
    return ac_post.read_log((CASES / name).read_text())


def run_post(folder):
    environ = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
                            "SIGNOFF_VDD": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
    return subprocess.run([sys.executable, str(ROOT / "benches/ac_post.py")], cwd=ROOT, env=environ,
                          capture_output=True, text=True)


# HAND CALCULATION
# H = 2 (s/Q) / (1 + s/Q + s^2) with s = j f / 1234.5 Hz and Q = 3.7 peaks at 2 (6.0206 dB) at fc.
# Its half-power points lie at fc (sqrt(1 + 1/(4 Q^2)) -+ 1/(2 Q)) = 1078.90 Hz and 1412.55 Hz.
def test_bandpass_matches_hand_calculation():
    points, values = response("bandpass.log")
    found = ac_post.figures(points)
    assert found["fc_hz"] == pytest.approx(1234.5, rel=1e-3)
    assert found["q"] == pytest.approx(3.7, rel=2e-3)
    assert found["gain_db"] == pytest.approx(6.0206, abs=2e-3)
    assert found["f_low_hz"] == pytest.approx(1078.90, rel=1e-3)
    assert found["f_high_hz"] == pytest.approx(1412.55, rel=1e-3)
    assert float(values["rec_fc"]) == 1000.0


# LARGER PEAK, BOTH ORDERS
@pytest.mark.parametrize("name, expected", [("peaks_larger_first.log", 600.0), ("peaks_larger_second.log", 2000.0)])
def test_larger_peak_wins(name, expected):
    found = ac_post.figures(response(name)[0])
    assert found["fc_hz"] == pytest.approx(expected, rel=2e-3)
    assert found["f_low_hz"] < found["fc_hz"] < found["f_high_hz"]


# MISSING EDGE, MISSING AND GARBLED LOGS
def test_response_that_never_falls_on_one_side_fails():
    with pytest.raises(ac_post.BenchError, match="below"):
        ac_post.figures(response("one_side.log")[0])


def test_garbled_log_fails():
    with pytest.raises(ac_post.BenchError, match="not a frequency and a magnitude"):
        response("garbled.log")


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_log_fails_the_script(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "garbled.log").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "line" in result.stderr


# COMPARISON WITH THE PREDICTION
def test_whole_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "bandpass.log").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["fc_hz"]) == pytest.approx(1234.5, rel=1e-3)
    assert float(printed["fc_request_error_pct"]) == pytest.approx(23.45, abs=0.1)
    row = prediction.lookup(prediction.read_table(ROOT / "sizing/fc1k_q4_1u.predict.tsv"), "tt", 27, 3.3, "typ", "typ")
    assert float(printed["fc_error_pct"]) == pytest.approx(100.0 * (1234.42 / row["fc_hz"] - 1.0), abs=0.01)


def test_error_sense():
    assert ac_post.error_pct(1100.0, 1000.0, "fc") == pytest.approx(10.0)
    assert ac_post.error_pct(900.0, 1000.0, "fc") == pytest.approx(-10.0)
    with pytest.raises(ac_post.BenchError):
        ac_post.error_pct(900.0, 0.0, "fc")
