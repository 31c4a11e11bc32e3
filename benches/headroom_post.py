import math
import os
import re
import sys
import tomllib
from pathlib import Path

from benchlog import BenchError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches/headroom.toml"
POINTS = ("lo", "tap", "hi")
POINT_NAMES = {"lo": "span_lo", "tap": "the sized fc's tap", "hi": "span_hi"}
FIELDS = ("sdint", "vds", "vdss", "tk")
DUT = "xdut"
ZERO_CELSIUS = 273.15
KELVIN_TOLERANCE = 0.01


# CLASS TABLE
def read_table(text):
    """({class: held}, {(cell, device) in lower case: (device, class)}) of the class table."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"the class table is not TOML: {error}") from None
    classes = {}
    for name, entry in table.get("class", {}).items():
        if not isinstance(entry, dict) or not isinstance(entry.get("held"), bool) or not entry.get("about"):
            raise BenchError(f"class {name} needs held = true or false and an about")
        classes[name] = entry["held"]
    if not any(classes.values()):
        raise BenchError("the class table holds no held class")
    devices = {}
    for cell, members in table.get("cell", {}).items():
        for device, kind in members.items():
            if kind not in classes:
                raise BenchError(f"{cell} {device} has the class {kind}, which the table does not define")
            key = (cell.lower(), device.lower())
            if key in devices:
                raise BenchError(f"{cell} names {device} twice")
            devices[key] = (device, kind)
    if not devices:
        raise BenchError("the class table names no device")
    return classes, devices


# NETLIST
def read_cells(text):
    """{cell: [(instance, subcircuit)]} of every subcircuit of a netlist, in lower case."""
    cells, current = {}, None
    for line in re.sub(r"\n\+", " ", text).lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if words[1] in cells:
                raise BenchError(f"the netlist defines {words[1]} twice")
            current = cells[words[1]] = []
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise BenchError(f"the netlist's instance {words[0]} names no subcircuit")
            current.append((words[0], nodes[-1]))
    if not cells:
        raise BenchError("the netlist holds no subcircuit")
    return cells


def instances(cells):
    """{path under the bench's Xdut: cell} for the top cell and every instance of a cell below it."""
    used = {subcircuit for members in cells.values() for _, subcircuit in members}
    tops = [cell for cell in cells if cell not in used]
    if len(tops) != 1:
        raise BenchError(f"the netlist should hold one top cell, not {', '.join(tops) or 'none'}")
    found = {}

    def walk(path, cell):
        found[path] = cell
        for instance, subcircuit in cells[cell]:
            if subcircuit in cells:
                walk(f"{path}.{instance}", subcircuit)

    walk(DUT, tops[0])
    return found


# DUMP
def read_dump(text):
    """{point: {device: {field: text}}} of the blocks that altshow prints after each headroom_point line.
    A line that belongs to no block ends the point's dump."""
    dump, current, point, device, ended = {}, None, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "headroom_point":
            if len(words) != 2 or words[1] not in POINTS:
                raise BenchError(f"line {number} names no point of {', '.join(POINTS)}: {line.strip()}")
            if words[1] in dump:
                raise BenchError(f"line {number}: the point {words[1]} is dumped twice")
            point, device = words[1], None
            current = dump[point] = {}
        elif words[0] == "headroom_end":
            current, device, ended = None, None, True
        elif current is None:
            continue
        elif len(words) == 1 and words[0].endswith(":"):
            device = words[0][:-1].lower()
            if device in current:
                raise BenchError(f"line {number}: {device} is dumped twice at {POINT_NAMES[point]}")
            current[device] = {}
        elif device is not None and words[0] == "model":
            continue
        elif device is not None and words[0] in FIELDS:
            if len(words) != 2 or words[0] in current[device]:
                raise BenchError(f"line {number} is not one value of {device}: {line.strip()}")
            current[device][words[0]] = words[1]
        else:
            current, device = None, None
    if not ended:
        raise BenchError("the log ends before headroom_end, so the run stopped early")
    for point in POINTS:
        if not dump.get(point):
            raise BenchError(f"the log holds no dump at {POINT_NAMES[point]}")
    return dump


def split_name(name):
    """(path, instance) of a dumped device, as n.xdut.x2.x1.x1.xmrail.nsg13_hv_pmos gives
    (xdut.x2.x1.x1, xmrail)."""
    parts = name.split(".")
    if len(parts) < 4 or parts[0] != "n" or parts[1] != DUT:
        raise BenchError(f"{name} is no device of {DUT}")
    return ".".join(parts[1:-2]), parts[-2]


def numbers(fields, name, point):
    values = {}
    for field in FIELDS:
        if field not in fields:
            raise BenchError(f"{name} has no {field} at {POINT_NAMES[point]}")
        try:
            values[field] = float(fields[field])
        except ValueError:
            raise BenchError(f"{name} {field} {fields[field]} at {POINT_NAMES[point]} is not a number") from None
        if not math.isfinite(values[field]):
            raise BenchError(f"{name} {field} {fields[field]} at {POINT_NAMES[point]} is not finite")
    if values["sdint"] not in (1.0, -1.0):
        raise BenchError(f"{name} sdint {fields['sdint']} at {POINT_NAMES[point]} is neither 1 nor -1")
    return values


# MARGINS
# PSP reports vds and vdss with the PMOS signs folded in and, where the drain sits below the source,
# after swapping the two, so vds is never negative. sdint is -1 for a swapped device, whose margin
# then counts its Vds as negative.
def margins(dump, cells, table, kelvin):
    """(margin, point, path, cell, device, class) of every held device at every point."""
    classes, devices = table
    paths = instances(cells)
    held = []
    for point in POINTS:
        seen = set()
        for name, fields in dump[point].items():
            path, instance = split_name(name)
            cell = paths.get(path)
            if cell is None:
                raise BenchError(f"{name}: {path} is no instance of the netlist")
            if instance not in {member for member, _ in cells[cell]}:
                raise BenchError(f"{name}: {cell} has no device {instance} in the netlist")
            key = (cell, instance[1:] if instance.startswith("x") else instance)
            if key not in devices:
                raise BenchError(f"{cell} {key[1]} ({name}) is not in the class table")
            seen.add((path, key))
            device, kind = devices[key]
            if not classes[kind]:
                continue
            values = numbers(fields, name, point)
            if abs(values["tk"] - kelvin) > KELVIN_TOLERANCE:
                raise BenchError(f"{name} ran at {values['tk']:g} K at {POINT_NAMES[point]}, not at the corner's {kelvin:g} K")
            held.append((values["sdint"] * values["vds"] - values["vdss"], point, path, cell, device, kind))
        for key, (device, kind) in devices.items():
            placed = [path for path, cell in paths.items() if cell == key[0]]
            if not placed:
                raise BenchError(f"{key[0]} {device} ({kind}): the run holds no instance of {key[0]}")
            for path in placed:
                if (path, key) not in seen:
                    raise BenchError(f"{key[0]} {device} ({kind}) at {path} is missing from the run at {POINT_NAMES[point]}")
    if not held:
        raise BenchError("the run holds no held device")
    return held


def least(held, point=None):
    chosen = [entry for entry in held if point in (None, entry[1])]
    return min(chosen, key=lambda entry: (entry[0], POINTS.index(entry[1]), entry[2], entry[4].lower()))


def figures(held):
    found = {"margin_v": least(held)[0]}
    for point in POINTS:
        found[f"margin_{point}_v"] = least(held, point)[0]
    found["margin_point"] = POINTS.index(least(held)[1])
    return found


def describe(entry):
    margin, point, path, cell, device, kind = entry
    return f"{device} of {cell} ({kind}) at {path}, {POINT_NAMES[point]}: {1e3 * margin:.1f} mV"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        if "headroom_end" not in (folder / "run.log").read_text().split():
            raise BenchError("the run's log ends before headroom_end, so its dump may be an earlier run's")
        text = (folder / "headroom.txt").read_text()
        cells = read_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        table = read_table(Path(os.environ.get("WL_HEADROOM_TABLE") or TABLE).read_text())
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + ZERO_CELSIUS
        held = margins(read_dump(text), cells, table, kelvin)
        for name, value in figures(held).items():
            print(f"{name} = {value:.6g}")
        print(f"least margin: {describe(least(held))}")
        for point in POINTS:
            print(f"least at {POINT_NAMES[point]}: {describe(least(held, point))}")
    except KeyError as missing:
        print(f"headroom_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, BenchError) as error:
        print(f"headroom_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
