import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class RecordError(Exception):
    pass


def json_path(environ=os.environ):
    """The JSON copy that tcl/write_record.tcl writes into the build tree's record/ folder."""
    tree = Path(environ.get("WL_TREE") or "build")
    if not tree.is_absolute():
        tree = ROOT / tree
    return tree / "record/record.json"


def read(path=None, environ=os.environ):
    """The sizing record as the tool loaded it: source, predictions and record, whose values are
    numbers, names, or the listed crossings with their reasons."""
    path = Path(path) if path else json_path(environ)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read the sizing record's copy {path} ({error.strerror}); make record writes it") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON ({error})") from None
    if not isinstance(found, dict) or not isinstance(found.get("record"), dict):
        raise RecordError(f"{path} holds no record")
    for key in ("source", "predictions"):
        if not isinstance(found.get(key), str):
            raise RecordError(f"{path} names no {key}")
    return found


def project_path(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def predictions_path(environ=os.environ):
    """The tool's predictions for the record, or WL_PREDICTIONS where a test names its own."""
    if environ.get("WL_PREDICTIONS"):
        return Path(environ["WL_PREDICTIONS"])
    return project_path(read(environ=environ)["predictions"])


def geometries(record):
    """The chosen geometry of each role, from the record's geometry_ROLE names."""
    return {key[len("geometry_"):]: value for key, value in record.items() if key.startswith("geometry_")}
