import math
import shutil
import tomllib

import pytest

import startup_post
from conftest import ROOT

CASES = ROOT / "tests/cases/startup"
OPERATING_POINT = {"ib_dc_na": 1.3, "idd_dc_na": 190.0}  # where both cases end


def row(name):
    rows = []
    for path in ("signoff/channel.toml", "signoff/channel.limits.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return next(spec for spec in rows if spec["name"] == name)


def write_wave(path, settle_ms, final=1.3, step_ms=0.01, stop_ms=25.0):
    """Ib outside its band until settle_ms and at its final value from then on; the supply at once."""
    with open(path, "w") as out:
        for k in range(int(round(stop_ms / step_ms)) + 1):
            time = k * step_ms * 1e-3
            ib = final if k * step_ms >= settle_ms - 1e-9 else 0.5 * final
            out.write(f" {time:.8e} {ib:.8e} {time:.8e} {190.0:.8e}\n")


def folder_with(tmp_path, ramp, zero):
    for name, source in (("startup_ramp.txt", ramp), ("startup_zero.txt", zero)):
        shutil.copy(source, tmp_path / name)
    (tmp_path / "run.log").write_text("ib_dc_na = 1.300000e+00\nidd_dc_na = 1.900000e+02\n")
    return tmp_path


# HAND CALCULATION
# In ib_slower.txt Ib sits at 0.5 nA, outside 10% of its final 1.3 nA, until the sample at 3.0 ms, and
# the supply current reaches 190 nA at 1.5 ms; the figure is the later of the two.
def test_settle_time_matches_hand_calculation():
    times, waves = startup_post.read_waves(CASES / "ib_slower.txt")
    assert startup_post.settle_time(times, waves["ib_na"], 1.3, "Ib") == pytest.approx(3.0e-3)
    assert startup_post.settle_time(times, waves["idd_na"], 190.0, "the supply") == pytest.approx(1.5e-3)


def test_band_edges():
    times = [0.0, 1e-3, 2e-3, 3e-3]
    assert startup_post.settle_time(times, [0.901, 0.95, 1.05, 1.0], 1.0, "x") == 0.0
    assert startup_post.settle_time(times, [0.899, 0.95, 1.05, 1.0], 1.0, "x") == pytest.approx(1e-3)
    assert startup_post.settle_time(times, [0.95, 1.101, 1.05, 1.0], 1.0, "x") == pytest.approx(2e-3)


# A run that rests on a plateau 5% above the operating point is settled in the 10% band from the
# plateau's start, although its last sample is not the operating point.
def test_the_band_is_around_the_operating_point():
    times = [0.0, 1e-3, 2e-3, 3e-3]
    assert startup_post.settle_time(times, [0.5, 0.85, 1.05, 1.05], 1.0, "x") == pytest.approx(2e-3)


# BOTH ORDERS
def test_the_slower_signal_is_the_figure_in_both_orders(tmp_path):
    found = startup_post.figures(folder_with(tmp_path, CASES / "ib_slower.txt", CASES / "idd_slower.txt"), OPERATING_POINT)
    assert found["settle_ms"] == pytest.approx(3.0)
    assert found["settle_zero_ms"] == pytest.approx(4.0)
    assert found["settle_ib_ms"] > found["settle_idd_ms"]
    assert found["settle_zero_idd_ms"] > found["settle_zero_ib_ms"]


def test_worst_picks_the_larger_in_both_orders():
    assert startup_post.worst({"ib_na": 3.0, "idd_na": 1.5}) == ("ib_na", 3.0)
    assert startup_post.worst({"idd_na": 1.5, "ib_na": 3.0}) == ("ib_na", 3.0)


# LIMITS, JUST INSIDE AND JUST OUTSIDE
@pytest.mark.parametrize("name", ["startup", "startup_zero"])
@pytest.mark.parametrize("settle_ms, expected", [(19.99, True), (20.01, False)])
def test_rows_just_inside_and_outside(tmp_path, name, settle_ms, expected):
    write_wave(tmp_path / "startup_ramp.txt", settle_ms)
    write_wave(tmp_path / "startup_zero.txt", settle_ms)
    figure = row(name)["figure"].split(".")[1]
    value = startup_post.figures(tmp_path, OPERATING_POINT)[figure]
    assert value == pytest.approx(settle_ms)
    assert (value <= row(name)["max"]) is expected


# MISSING AND GARBLED INPUT
def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "ib_slower.txt", tmp_path / "startup_ramp.txt")
    with pytest.raises(startup_post.BenchError, match="startup_zero.txt"):
        startup_post.figures(tmp_path, OPERATING_POINT)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.30000000e+00", "1.3x0000000e+00", 1), "not a number"),
    (lambda text: text.replace("1.30000000e+00", "nan", 1), "not finite"),
    (lambda text: "\n".join(line.rsplit(" ", 2)[0] for line in text.splitlines()), "columns"),
    (lambda text: "\n".join(reversed(text.splitlines())), "time does not increase"),
    (lambda text: text.splitlines()[0], "holds no waveform"),
    (lambda text: "", "holds no waveform"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "garbled.txt"
    path.write_text(change((CASES / "ib_slower.txt").read_text()))
    with pytest.raises(startup_post.BenchError, match=message):
        startup_post.read_waves(path)


def test_a_reference_that_never_starts_fails(tmp_path):
    write_wave(tmp_path / "startup_ramp.txt", 3.0, final=0.0)
    shutil.copy(CASES / "idd_slower.txt", tmp_path / "startup_zero.txt")
    with pytest.raises(startup_post.BenchError, match="must be positive"):
        startup_post.figures(tmp_path, {"ib_dc_na": 0.0, "idd_dc_na": 190.0})


# END OF EACH RUN
# Both runs must end within the 10% band around the block's operating point.
@pytest.mark.parametrize("final, expected", [(1.3 * 1.099, True), (1.3 * 1.101, False), (1.3 * 0.901, True),
                                             (1.3 * 0.899, False)])
def test_a_run_must_end_in_the_band(tmp_path, final, expected):
    write_wave(tmp_path / "startup_ramp.txt", 3.0, final=final)
    write_wave(tmp_path / "startup_zero.txt", 3.0)
    if expected:
        assert startup_post.figures(tmp_path, OPERATING_POINT)["settle_ms"] == pytest.approx(3.0)
    else:
        with pytest.raises(startup_post.BenchError, match="ib_na in startup_ramp.txt ends at .* before the block settles"):
            startup_post.figures(tmp_path, OPERATING_POINT)


def test_main_without_operating_point_fails(monkeypatch, tmp_path, capsys):
    folder = folder_with(tmp_path, CASES / "ib_slower.txt", CASES / "idd_slower.txt")
    (folder / "run.log").write_text("ib_dc_na = 1.300000e+00\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert startup_post.main() == 1
    assert "idd_dc_na is missing" in capsys.readouterr().err


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder_with(tmp_path, CASES / "ib_slower.txt", CASES / "idd_slower.txt")))
    assert startup_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["settle_ms"]), 3.0)


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup_post.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
