import subprocess
import sys

from conftest import ROOT


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches/by_hand.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_unknown_corner_is_refused():
    result = run("ac", "slow_warm")
    assert result.returncode == 1
    assert "slow_warm is neither a corner nor a crossing" in result.stderr


def test_bench_without_a_deck_is_refused():
    result = run("lpf1_loop", "tt")
    assert result.returncode == 1
    assert "no deck bench lpf1_loop" in result.stderr


def test_crossings_are_known():
    import by_hand
    known = by_hand.corners()
    assert {"tt", "slow", "fast", "slow_bcs", "fast_wcs"} <= set(known)
    assert known["slow_bcs"]["cap"] == "bcs" and known["slow_bcs"]["process"] == "ss"
