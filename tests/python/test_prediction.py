import re

import pytest

import prediction
from conftest import ROOT

TWO_CORNERS = ROOT / "tests/cases/predict_two_corners.tsv"
REVERSED = ROOT / "tests/cases/predict_two_corners_reversed.tsv"
COLUMNS = ["corner", "process", "temp_c", "vdd_v", "res", "cap", "fc_hz", "q", "gain_db", "supply_ua"]
SLOW = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85.0", "SIGNOFF_VDD": "3.3", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs"}


def edited(tmp_path, change):
    lines = TWO_CORNERS.read_text().splitlines()
    path = tmp_path / "edited.tsv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replaced(tmp_path, old, new):
    return edited(tmp_path, lambda lines: [line.replace(old, new) for line in lines])


def fails(path, message):
    with pytest.raises(prediction.PredictionError, match=message) as caught:
        prediction.read_table(path)
    assert str(path) in str(caught.value)


# READING
def test_rows_are_read():
    rows = prediction.read_table(TWO_CORNERS)
    assert [row["corner"] for row in rows] == ["tt", "slow"]
    slow = rows[1]
    assert slow["process"] == "ss" and slow["res"] == "wcs" and slow["cap"] == "wcs"
    assert slow["temp_c"] == 85.0 and slow["vdd_v"] == 3.3
    assert slow["fc_hz"] == 901.2 and slow["q"] == 3.98 and slow["gain_db"] == -0.05
    assert slow["supply_ua"] == 0.688


def test_tolerates_comments_blank_lines_and_crlf(tmp_path):
    path = tmp_path / "crlf.tsv"
    text = TWO_CORNERS.read_text().replace("\ntt\t", "\n\n# typical\ntt\t")
    path.write_text(text.replace("\n", "\r\n") + "\r\n")
    assert prediction.read_table(path) == prediction.read_table(TWO_CORNERS)


# BOTH ORDERS
@pytest.mark.parametrize("key, corner", [(("tt", 27, 3.3, "typ", "typ"), "tt"), (("ss", 85, 3.3, "wcs", "wcs"), "slow")])
def test_both_orders_give_the_same_answer(key, corner):
    forward = prediction.lookup(prediction.read_table(TWO_CORNERS), *key)
    backward = prediction.lookup(prediction.read_table(REVERSED), *key)
    assert forward == backward
    assert forward["corner"] == corner


@pytest.mark.parametrize("temp, vdd", [(85, 3.3), (85.0, "3.30"), ("85", "3.3"), ("85.000", 3.3), ("8.5e1", "3.3e0")])
def test_numbers_compare_as_numbers(temp, vdd):
    rows = prediction.read_table(TWO_CORNERS)
    assert prediction.lookup(rows, "ss", temp, vdd, "wcs", "wcs")["corner"] == "slow"


def test_names_compare_in_lower_case():
    rows = prediction.read_table(TWO_CORNERS)
    assert prediction.lookup(rows, "SS", 85, 3.3, "WCS", "Wcs")["corner"] == "slow"


# CORNERS NOT CHARACTERISED
def test_uncharacterised_temperature_fails():
    # the slow corner's process and passives at -40 C, when only 85 C was characterised (design review R7)
    rows = prediction.read_table(TWO_CORNERS)
    message = f"no prediction for ss, -40 C, 3.3 V, res wcs, cap wcs in {TWO_CORNERS}"
    with pytest.raises(prediction.PredictionError, match=re.escape(message)):
        prediction.lookup(rows, "ss", -40, 3.3, "wcs", "wcs")


def test_uncharacterised_supply_fails():
    rows = prediction.read_table(TWO_CORNERS)
    with pytest.raises(prediction.PredictionError, match=re.escape("no prediction for ss, 85 C, 3 V, res wcs, cap wcs")):
        prediction.lookup(rows, "ss", 85, 3.0, "wcs", "wcs")


@pytest.mark.parametrize("key", [("ff", 85, 3.3, "wcs", "wcs"), ("ss", 85, 3.3, "typ", "wcs"), ("ss", 85, 3.3, "wcs", "bcs")])
def test_other_process_or_passives_fail(key):
    with pytest.raises(prediction.PredictionError, match="no prediction for"):
        prediction.lookup(prediction.read_table(TWO_CORNERS), *key)


def test_garbled_lookup_temperature_fails():
    with pytest.raises(prediction.PredictionError, match="temperature 'hot' is not a number"):
        prediction.lookup(prediction.read_table(TWO_CORNERS), "ss", "hot", 3.3, "wcs", "wcs")


# TOLERANCE OF 1e-6
@pytest.mark.parametrize("offset, expected", [(0.99e-6, True), (-0.99e-6, True), (1.01e-6, False), (-1.01e-6, False)])
@pytest.mark.parametrize("shifted", ["temp", "vdd"])
def test_just_inside_and_outside_tolerance(shifted, offset, expected):
    rows = prediction.read_table(TWO_CORNERS)
    temp, vdd = 85 + offset * (shifted == "temp"), 3.3 + offset * (shifted == "vdd")
    if expected:
        assert prediction.lookup(rows, "ss", temp, vdd, "wcs", "wcs")["corner"] == "slow"
    else:
        with pytest.raises(prediction.PredictionError, match="no prediction for ss"):
            prediction.lookup(rows, "ss", temp, vdd, "wcs", "wcs")


# MALFORMED TABLES
def test_missing_file_fails(tmp_path):
    fails(tmp_path / "absent.tsv", "cannot read")


@pytest.mark.parametrize("text", ["", "# written by bin/weakloop predict sizing/fc1k_q4_1u.tcl\n"])
def test_missing_header_fails(tmp_path, text):
    path = tmp_path / "empty.tsv"
    path.write_text(text)
    fails(path, "no header line")


@pytest.mark.parametrize("column", COLUMNS)
def test_missing_column_fails(tmp_path, column):
    index = COLUMNS.index(column)

    def drop(lines):
        kept = [line.split("\t") for line in lines]
        return [line[0] if line[0].startswith("#") else "\t".join(line[:index] + line[index + 1:]) for line in kept]

    fails(edited(tmp_path, drop), f"the header lacks {column}$")


def test_repeated_column_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line + ("\tq" if line.startswith("corner") else "\t4") for line in lines])
    fails(path, "the header repeats q")


@pytest.mark.parametrize("change, cells", [(lambda line: line.rsplit("\t", 1)[0], 9), (lambda line: line + "\t1", 11)])
def test_wrong_cell_count_fails(tmp_path, change, cells):
    path = edited(tmp_path, lambda lines: lines[:3] + [change(lines[3])])
    fails(path, f"line 4: {cells} cells where the header has 10")


@pytest.mark.parametrize("old, new, column", [
    ("901.2", "9o1.2", "fc_hz"),
    ("3.98", "", "q"),
    ("0.642", "0,642", "supply_ua"),
    ("\t85\t", "\t85C\t", "temp_c"),
    ("1000", "1_000", "fc_hz"),
    ("-0.05", "-", "gain_db"),
])
def test_unreadable_number_fails(tmp_path, old, new, column):
    fails(replaced(tmp_path, old, new), re.escape(f"{column} '{new.strip()}' is not a number"))


@pytest.mark.parametrize("new", ["nan", "inf", "-Infinity", "1e999"])
def test_non_finite_number_fails(tmp_path, new):
    fails(replaced(tmp_path, "901.2", new), f"fc_hz '{new}' is not finite")


@pytest.mark.parametrize("old, new, message", [
    ("\tss\t", "\tslow\t", "process 'slow' is not one of"),
    ("\twcs\twcs\t", "\thigh\twcs\t", "res 'high' is not one of"),
    ("\twcs\twcs\t", "\twcs\tmax\t", "cap 'max' is not one of"),
])
def test_unknown_name_fails(tmp_path, old, new, message):
    fails(replaced(tmp_path, old, new), message)


@pytest.mark.parametrize("copy", [
    "slow_copy\tss\t85\t3.3\twcs\twcs\t905\t4\t0\t0.7",
    "slow_copy\tSS\t85.0\t3.30\tWCS\twcs\t905\t4\t0\t0.7",
    "slow_copy\tss\t85.0000005\t3.3\twcs\twcs\t905\t4\t0\t0.7",
])
def test_repeated_key_fails(tmp_path, copy):
    path = edited(tmp_path, lambda lines: lines + [copy])
    fails(path, re.escape("lines 4 and 5: both predict ss, 85"))


def test_distinct_keys_pass(tmp_path):
    path = edited(tmp_path, lambda lines: lines + ["slow_cold\tss\t-40\t3.3\twcs\twcs\t912\t4\t0\t0.6"])
    assert prediction.lookup(prediction.read_table(path), "ss", -40, 3.3, "wcs", "wcs")["corner"] == "slow_cold"


# ENVIRONMENT
def test_environment_picks_its_corner():
    assert prediction.from_environment(TWO_CORNERS, SLOW)["corner"] == "slow"
    assert prediction.from_environment(REVERSED, SLOW)["corner"] == "slow"


def test_environment_defaults_to_process_environment(monkeypatch):
    for variable, value in SLOW.items():
        monkeypatch.setenv(variable, value)
    assert prediction.from_environment(TWO_CORNERS)["corner"] == "slow"


@pytest.mark.parametrize("variable", list(SLOW))
@pytest.mark.parametrize("value", [None, "", " "])
def test_environment_without_variable_fails(variable, value):
    environ = {name: text for name, text in SLOW.items() if name != variable}
    if value is not None:
        environ[variable] = value
    with pytest.raises(prediction.PredictionError, match=f"{variable} is not set"):
        prediction.from_environment(TWO_CORNERS, environ)


@pytest.mark.parametrize("variable, value", [
    ("SIGNOFF_TEMP", "warm"),
    ("SIGNOFF_TEMP", "nan"),
    ("SIGNOFF_VDD", "3,3"),
    ("SIGNOFF_PROCESS", "slow"),
    ("SIGNOFF_RES", "high"),
    ("SIGNOFF_CAP", "max"),
])
def test_environment_with_garbled_variable_fails(variable, value):
    with pytest.raises(prediction.PredictionError, match=f"^{variable} '{value}' is not"):
        prediction.from_environment(TWO_CORNERS, SLOW | {variable: value})


def test_environment_at_uncharacterised_temperature_fails():
    message = f"no prediction for ss, -40 C, 3.3 V, res wcs, cap wcs in {TWO_CORNERS}"
    with pytest.raises(prediction.PredictionError, match=re.escape(message)):
        prediction.from_environment(TWO_CORNERS, SLOW | {"SIGNOFF_TEMP": "-40.0"})


def test_environment_with_missing_table_fails(tmp_path):
    with pytest.raises(prediction.PredictionError, match="cannot read"):
        prediction.from_environment(tmp_path / "absent.tsv", SLOW)
