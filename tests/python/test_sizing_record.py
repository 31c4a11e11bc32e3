import json

import pytest

import sizing_record
from conftest import ROOT


def write(folder, text):
    (folder / "record").mkdir(parents=True, exist_ok=True)
    (folder / "record/record.json").write_text(text)


def copy(**changed):
    return json.dumps({"source": "sizing/fc2k_q4_1u.tcl", "predictions": "sizing/fc2k_q4_1u.predict.tsv",
                       "record": {"ib": 5.08e-9, "geometry_loop": "loop_p32x2m2"}} | changed)


def test_the_tree_copy_is_read(monkeypatch, tmp_path):
    write(tmp_path, copy())
    monkeypatch.setenv("WL_TREE", str(tmp_path))
    found = sizing_record.read()
    assert found["record"]["ib"] == 5.08e-9 and found["source"] == "sizing/fc2k_q4_1u.tcl"


def test_predictions_lie_beside_the_record(monkeypatch, tmp_path):
    write(tmp_path, copy())
    monkeypatch.setenv("WL_TREE", str(tmp_path))
    monkeypatch.delenv("WL_PREDICTIONS", raising=False)
    assert sizing_record.predictions_path() == ROOT / "sizing/fc2k_q4_1u.predict.tsv"


def test_predictions_outside_the_project_keep_their_path(monkeypatch, tmp_path):
    write(tmp_path, copy(predictions=str(tmp_path / "mine.predict.tsv")))
    monkeypatch.setenv("WL_TREE", str(tmp_path))
    monkeypatch.delenv("WL_PREDICTIONS", raising=False)
    assert sizing_record.predictions_path() == tmp_path / "mine.predict.tsv"


def test_a_named_table_wins(monkeypatch, tmp_path):
    monkeypatch.setenv("WL_PREDICTIONS", str(tmp_path / "named.tsv"))
    assert sizing_record.predictions_path() == tmp_path / "named.tsv"


def test_geometries_by_role():
    assert sizing_record.geometries({"geometry_loop": "loop_p32x2m2", "ib": 1e-9}) == {"loop": "loop_p32x2m2"}


def test_a_missing_copy_fails(tmp_path):
    with pytest.raises(sizing_record.RecordError, match="make record writes it"):
        sizing_record.read(tmp_path / "record.json")


@pytest.mark.parametrize("text, message", [
    ('{"source": "a.tcl", "predictions": "a.predict.tsv", "record": ', "is not JSON"),
    ('["a.tcl"]', "holds no record"),
    ('{"source": "a.tcl", "record": {}}', "names no predictions"),
    ('{"predictions": "a.predict.tsv", "record": {}}', "names no source")])
def test_a_garbled_copy_fails(tmp_path, text, message):
    (tmp_path / "record.json").write_text(text)
    with pytest.raises(sizing_record.RecordError, match=message):
        sizing_record.read(tmp_path / "record.json")
