import math
import os
import re
from pathlib import Path

COLUMNS = ("corner", "process", "temp_c", "vdd_v", "res", "cap", "fc_hz", "q", "gain_db", "supply_ua")
NAMES = ("corner", "process", "res", "cap")  # every other column is a number
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
TOLERANCE = 1e-6  # on temperature in C and supply in V
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
VARIABLES = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_RES", "SIGNOFF_CAP")


class PredictionError(Exception):
    pass


class Table(list):
    def __init__(self, rows, path):
        super().__init__(rows)
        self.path = path


def number(text, what):
    # float() alone would also take nan, inf, 1_000 and non-ASCII digits
    try:
        value = float(text)
    except ValueError:
        raise PredictionError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PredictionError(f"{what} '{text}' is not finite")
    if not NUMBER.fullmatch(text):
        raise PredictionError(f"{what} '{text}' is not a number")
    return value


def describe(process, temp, vdd, res, cap):
    return f"{process}, {temp:.10g} C, {vdd:.10g} V, res {res}, cap {cap}"


def key_of(row):
    return row["process"], row["temp_c"], row["vdd_v"], row["res"], row["cap"]


def same_key(first, second):
    return (first[0] == second[0] and first[3:] == second[3:]
            and abs(first[1] - second[1]) <= TOLERANCE and abs(first[2] - second[2]) <= TOLERANCE)


def read_table(path, required=COLUMNS):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PredictionError(f"{path}: cannot read the prediction table ({error})") from None

    # HEADER
    lines = [(index, line) for index, line in enumerate(text.splitlines(), 1)
             if line.strip(" ") and not line.lstrip().startswith("#")]
    if not lines:
        raise PredictionError(f"{path}: no header line")
    header_line, header = lines[0]
    columns = [cell.strip() for cell in header.split("\t")]
    missing = [column for column in required if column not in columns]
    if missing:
        raise PredictionError(f"{path} line {header_line}: the header lacks {', '.join(missing)}")
    doubled = sorted({column for column in columns if columns.count(column) > 1})
    if doubled:
        raise PredictionError(f"{path} line {header_line}: the header repeats {', '.join(doubled)}")

    # ROWS
    rows, origins = [], []
    for index, line in lines[1:]:
        cells = [cell.strip() for cell in line.split("\t")]
        if len(cells) != len(columns):
            raise PredictionError(f"{path} line {index}: {len(cells)} cells where the header has {len(columns)}")
        row = {}
        for column, cell in zip(columns, cells):
            if column == "corner":
                row[column] = cell
            elif column in NAMES:
                row[column] = cell.lower()
            else:
                try:
                    row[column] = number(cell, column)
                except PredictionError as error:
                    raise PredictionError(f"{path} line {index}: {error}") from None
        if row["process"] not in PROCESSES:
            raise PredictionError(f"{path} line {index}: process '{row['process']}' is not one of {' '.join(PROCESSES)}")
        for passive in ("res", "cap"):
            if row[passive] not in PASSIVES:
                raise PredictionError(f"{path} line {index}: {passive} '{row[passive]}' is not one of {' '.join(PASSIVES)}")

        # Keys compare within the lookup's tolerance to avoid two rows answering one lookup.
        for earlier, origin in zip(rows, origins):
            if same_key(key_of(earlier), key_of(row)):
                raise PredictionError(f"{path} lines {origin} and {index}: both predict {describe(*key_of(row))}")
        rows.append(row)
        origins.append(index)
    return Table(rows, path)


def lookup(rows, process, temp, vdd, res, cap):
    wanted = (str(process).strip().lower(), number(str(temp).strip(), "temperature"),
              number(str(vdd).strip(), "supply"), str(res).strip().lower(), str(cap).strip().lower())
    found = [row for row in rows if same_key(key_of(row), wanted)]
    if len(found) == 1:
        return found[0]
    where = f" in {rows.path}" if getattr(rows, "path", None) else ""
    if not found:
        raise PredictionError(f"no prediction for {describe(*wanted)}{where}")
    raise PredictionError(f"{len(found)} predictions for {describe(*wanted)}{where}")


def environment_key(environ=os.environ):
    """The run's process, temperature, supply and passives, as signoff sets them."""
    told = {}
    for variable in VARIABLES:
        told[variable] = environ.get(variable, "").strip()
        if not told[variable]:
            raise PredictionError(f"{variable} is not set")

    # GARBLED VARIABLES
    process, res, cap = (told[name].lower() for name in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP"))
    if process not in PROCESSES:
        raise PredictionError(f"SIGNOFF_PROCESS '{told['SIGNOFF_PROCESS']}' is not one of {' '.join(PROCESSES)}")
    for variable, value in (("SIGNOFF_RES", res), ("SIGNOFF_CAP", cap)):
        if value not in PASSIVES:
            raise PredictionError(f"{variable} '{told[variable]}' is not one of {' '.join(PASSIVES)}")
    temp = number(told["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    vdd = number(told["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return process, temp, vdd, res, cap


def from_environment(path, environ=os.environ):
    return lookup(read_table(path), *environment_key(environ))
