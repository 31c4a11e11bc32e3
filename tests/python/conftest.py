import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

# The environment that signoff gives a post script at tt
TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def run_post(module, monkeypatch, capsys, tmp_path, log, predictions, **changed):
    """A post script's main() at tt, or with changed settings, on log (None: no run.log): its status, the
    figures it printed and its errors."""
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (TT | changed).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("WL_PREDICTIONS", str(predictions))
    status = module.main()
    captured = capsys.readouterr()
    return status, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err
