import argparse
import ast
import math
import operator
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rules"))
import gds  # noqa: E402
import prediction  # noqa: E402
import sizing_record  # noqa: E402

# IHP SG13G2 GDS layers that join a well to its net: drawing layers, then text layers
WELL = (31, 0)
ACTIVE = (1, 0)
PSD = (14, 0)
POLY = (5, 0)
CONDUCTORS = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
TEXTS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25), (67, 0): (67, 25)}

DEVICE_MODELS = {"sg13_hv_pmos": "p", "sg13_hv_nmos": "n"}
CHAR_KEYS = ("corner", "process", "temp_c", "vdd_v", "res", "cap")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class CheckError(Exception):
    pass


# NUMBERS
def spice_number(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise CheckError(f"{where}: '{text}' is not a number")
    value = float(match[1]) * SCALES.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise CheckError(f"{where}: '{text}' is not finite")
    return value


def current_of(expression, record, where):
    """A node's current as a small expression of record keys, such as 'ib' or '2 * iin'."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in record:
                raise CheckError(f"{where}: the record has no {node.id}")
            return record[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise CheckError(f"{where}: '{expression}' is not a sum or product of record values")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise CheckError(f"{where}: '{expression}' does not parse") from None
    found = value(tree)
    if not found > 0:
        raise CheckError(f"{where}: '{expression}' gives {found}, not a positive current")
    return found


# INPUTS
def read_record(path=None):
    """The record's values, and its chosen geometries by role under 'geometry'."""
    try:
        values = sizing_record.read(path)["record"]
    except sizing_record.RecordError as error:
        raise CheckError(str(error)) from None
    return dict(values, geometry=sizing_record.geometries(values))


def device_area(devices, name):
    """Gate area in um2 of a characterised geometry, from the characteriser's device list."""
    try:
        lines = Path(devices).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the device list {devices} ({error.strerror})") from None
    for line in lines:
        words = line.split()
        if words and words[0] == name:
            try:
                width, length, units = float(words[2]), float(words[3]), float(words[5])
            except (IndexError, ValueError):
                raise CheckError(f"{devices}: the line of {name} cannot be read") from None
            return width * length * units
    raise CheckError(f"{devices} has no geometry {name}")


def read_nodes(path, limits=True):
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read the node table {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path} does not parse: {error}") from None
    nodes = table.get("node", [])
    if not nodes:
        raise CheckError(f"{path} lists no [[node]]")
    for node in nodes:
        for key in ("name", "follows", "current"):
            if key not in node:
                raise CheckError(f"{path}: a node has no {key}")
    if limits and not any("routing_max_f" in node for node in nodes):
        raise CheckError(f"{path} holds no node to a routing_max_f")
    return table


def read_netlist(path, cell):
    """Wiring capacitors and transistors of one subcircuit, with every net piece merged into its net."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the extracted netlist {path} ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found_cell = False
    capacitors = []
    devices = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found_cell = found_cell or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        where = f"{path} line {number}"
        if head.startswith("c"):
            if len(words) < 4:
                raise CheckError(f"{where}: a capacitor line cannot be read: {line}")
            capacitors.append((net_of(words[1]), net_of(words[2]), spice_number(words[3], where)))
        elif head.startswith("x") and len(words) >= 6 and words[5] in DEVICE_MODELS:
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            for key in ("w", "l"):
                if key not in parameters:
                    raise CheckError(f"{where}: the transistor gives no {key}")
            devices.append({"drain": net_of(words[1]), "gate": net_of(words[2]), "source": net_of(words[3]),
                            "bulk": net_of(words[4]), "type": DEVICE_MODELS[words[5]],
                            "area_um2": spice_number(parameters["w"], where) * spice_number(parameters["l"], where) * 1e12
                            * spice_number(parameters.get("m", "1"), where)})
    if not found_cell:
        raise CheckError(f"{path} holds no subcircuit {cell}")
    if not devices:
        raise CheckError(f"{path}: subcircuit {cell} holds no transistor")
    return capacitors, devices


def net_of(piece):
    return piece.split("__")[0]


def read_wells(path):
    """n-well area (um2) and perimeter (um) of every labelled net of a GDS, through its taps and metals."""
    import klayout.db as db
    try:
        layout = gds.read(path)
    except gds.LayoutError as error:
        raise CheckError(str(error)) from None
    top = layout.top_cell()
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer):
        return extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")

    well, active, implant, poly = drawn(WELL), drawn(ACTIVE), drawn(PSD), drawn(POLY)
    conductors = [drawn(layer) for layer in CONDUCTORS]
    tap = (active & well) - implant
    diffusion = active - poly
    extractor.register(tap, "tap")
    extractor.register(diffusion, "diffusion")
    for layer in [well, tap, diffusion, poly] + conductors:
        extractor.connect(layer)
    extractor.connect(well, tap)
    for layer in (tap, diffusion, poly):
        extractor.connect(layer, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower, upper)
    for metal, text in TEXTS.items():
        extractor.connect(conductors[CONDUCTORS.index(metal)],
                          extractor.make_text_layer(layout.layer(*text), f"t{text[0]}_{text[1]}"))
    extractor.extract_netlist()

    wells = {}
    circuit = extractor.netlist().circuit_by_name(top.name)
    unit = layout.dbu
    for net in circuit.each_net():
        shapes = extractor.shapes_of_net(net, well, True).merged()
        if shapes.is_empty():
            continue
        for name in net.expanded_name().split(","):
            wells[name] = (shapes.area() * unit * unit, shapes.perimeter() * unit)
    return wells


def char_row(char, name, key):
    path = Path(char) / f"{name}.tsv"
    try:
        return prediction.lookup(prediction.read_table(path, CHAR_KEYS), *key)
    except prediction.PredictionError as error:
        raise CheckError(f"characterisation: {error}") from None


def figure(row, column, name):
    value = row.get(column)
    if not isinstance(value, float):
        raise CheckError(f"characterisation {name}: {column} is '{value}', not a number")
    return value


# CHECK
def gate_density(char, key, geometry, devices):
    """Gate capacitance per um2 at the Ib level, by channel type, from the record's loop device
    and NMOS cascode."""
    densities = {}
    for kind, role in (("p", "loop"), ("n", "ncascode")):
        if role not in geometry:
            raise CheckError(f"the sizing record names no geometry_{role}")
        name = geometry[role]
        densities[kind] = figure(char_row(char, name, key), "cgg_ib_f", name) / device_area(devices, name)
    return densities


def node_figures(nodes, capacitors, devices, wells, record, densities, well_density, leakage=None):
    """Each loop node's capacitance to nets that do not follow it, split by kind, and its phi. A
    capacitor node also gets the leakage of its wells to the substrate and of every drain junction
    of a device whose well sits on it; leakage gives the densities per um2 and per um and the
    drain junction's current per um2 of gate."""
    c = record["c"]
    ib = record["ib"]
    rows = []
    for node in nodes["node"]:
        name = node["name"]
        quiet = set(node["follows"]) | {name}
        where = f"node {name}"
        routing = 0.0
        coupling = {}
        for first, second, value in capacitors:
            if first == second:
                continue
            if first == name and second not in quiet:
                coupling[second] = coupling.get(second, 0.0) + value
            elif second == name and first not in quiet:
                coupling[first] = coupling.get(first, 0.0) + value
        routing = sum(coupling.values())
        gate_area = {"p": 0.0, "n": 0.0}
        for device in devices:
            if device["gate"] == name and device["bulk"] not in quiet:
                gate_area[device["type"]] += device["area_um2"]
            elif device["bulk"] == name and device["gate"] not in quiet:
                gate_area[device["type"]] += device["area_um2"]
        gate = sum(area * densities[kind] for kind, area in gate_area.items())

        # Extraction names either diffusion the drain, so the junction away from the node is the one that leaks.
        drain_area = 0.0
        for device in devices:
            away = {device["drain"], device["source"]} - {name}
            if device["bulk"] == name and away and device["type"] == "p":
                drain_area += device["area_um2"]
        plate = sum(value for (first, second, value) in capacitors
                    if {first, second} == {name, node.get("plate", "")})
        area, edge = wells.get(name, (0.0, 0.0))
        well = area * well_density[0] + edge * well_density[1]
        current = current_of(str(node["current"]), record, where)
        total = routing + gate + well
        leak = None
        if node.get("capacitor") and leakage is not None:
            leak = area * leakage["area"] + edge * leakage["edge"] + drain_area * leakage["drain"]
        rows.append({"node": name, "phase": node.get("phase", True), "current_a": current, "routing_f": routing, "gate_f": gate,
                     "routing_max_f": node.get("routing_max_f"), "current": str(node["current"]),
                     "capacitor": bool(node.get("capacitor")), "plate_f": plate, "gate_p_um2": gate_area["p"],
                     "gate_n_um2": gate_area["n"], "drain_p_um2": drain_area if node.get("capacitor") else 0.0,
                     "well_f": well, "well_um2": area, "well_um": edge, "total_f": total,
                     "phi": (total / c) * (ib / current), "coupling": coupling, "leak_a": leak})
    return rows


def phase_sum(rows):
    """The sum of phi over the nodes in the loop; a node marked phase = false is only reported."""
    return sum(row["phi"] for row in rows if row["phase"])


def worst(rows, column):
    """The row with the largest value of a column; the first of equal values wins."""
    found = None
    for row in rows:
        if found is None or row[column] > found[column]:
            found = row
    return found


def report(rows, out=sys.stdout):
    print(f"{'node':6} {'current':>10} {'routing':>9} {'gate':>9} {'well':>9} {'total':>9} {'phi':>8}  coupling to nets that do not follow", file=out)
    for row in rows:
        coupling = ", ".join(f"{net} {value * 1e15:.1f}" for net, value in sorted(row["coupling"].items(), key=lambda item: -item[1]))
        print(f"{row['node']:6} {row['current_a'] * 1e9:8.2f}nA {row['routing_f'] * 1e15:7.1f}fF {row['gate_f'] * 1e15:7.1f}fF "
              f"{row['well_f'] * 1e15:7.1f}fF {row['total_f'] * 1e15:7.1f}fF {row['phi']:8.4f}  {coupling}", file=out)
    print(f"sum of phi {phase_sum(rows):.4f}", file=out)
    for row in rows:
        if row["leak_a"] is not None:
            print(f"leakage into {row['node']} {row['leak_a'] * 1e12:.2f} pA", file=out)


def figures(rows):
    lines = []
    for row in rows:
        lines.append(f"routing_{row['node']}_ff = {row['routing_f'] * 1e15:.6g}")
        lines.append(f"phi_{row['node']} = {row['phi']:.6g}")
    held = [row for row in rows if row["routing_max_f"] is not None]
    if held:
        lines.append(f"routing_max_ff = {worst(held, 'routing_f')['routing_f'] * 1e15:.6g}")
    lines.append(f"phi_sum = {phase_sum(rows):.6g}")
    for row in rows:
        if row["leak_a"] is not None:
            lines.append(f"leak_{row['node']}_pa = {row['leak_a'] * 1e12:.6g}")
    return lines


def failures(rows, nodes):
    found = []
    for row in rows:
        if row["routing_max_f"] is not None and row["routing_f"] > row["routing_max_f"]:
            found.append(f"node {row['node']} carries {row['routing_f'] * 1e15:.2f} fF of routing, over {row['routing_max_f'] * 1e15:g} fF")
    if "phi_sum_max" in nodes:
        total = phase_sum(rows)
        if total > nodes["phi_sum_max"]:
            found.append(f"the sum of phi is {total:.4f}, over {nodes['phi_sum_max']:g}")
    return found


# The geometry of each node, free of any corner, for the sizing to weigh at every corner
TABLE_COLUMNS = ("node", "current", "capacitor", "routing_f", "plate_f", "well_um2", "well_um",
                 "gate_p_um2", "gate_n_um2", "drain_p_um2")


def write_table(rows, path, command):
    lines = [f"# written by {command}", "\t".join(TABLE_COLUMNS)]
    for row in rows:
        if not row["phase"]:
            continue
        cells = []
        for column in TABLE_COLUMNS:
            value = row[column]
            if isinstance(value, bool):
                cells.append("1" if value else "0")
            elif isinstance(value, float):
                cells.append(f"{value:.6g}")
            else:
                cells.append(str(value))
        lines.append("\t".join(cells))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def corner_key(name, limits, crossings):
    for path in (limits, crossings):
        table = tomllib.loads(Path(path).read_text())
        for corner in table.get("corner", []) + table.get("crossing", []):
            if corner["name"] == name:
                return (corner["process"], float(corner["temp"]), float(corner["vdd"]),
                        corner.get("res", "typ"), corner.get("cap", "typ"))
    raise CheckError(f"corner {name} is in neither {limits} nor {crossings}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="rules/loop_phase.py")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nodes", required=True, help="the cell's node table")
    drawn = parser.add_mutually_exclusive_group(required=True)
    drawn.add_argument("--gds", help="the cell's layout, for the wells of each net")
    drawn.add_argument("--schematic", action="store_true",
                       help="the netlist is the schematic's: no routing and no wells, devices only")
    parser.add_argument("--netlist", help="extracted netlist; default $SIGNOFF_NETLIST")
    parser.add_argument("--record", help="the record's JSON copy; default the build tree's, from make record")
    parser.add_argument("--char", default=ROOT / "char")
    parser.add_argument("--devices", default=ROOT / "char/devices.txt")
    parser.add_argument("--corner", help="a corner's name; default the run's keys from signoff")
    parser.add_argument("--limits", default=ROOT / "signoff/channel.limits.toml")
    parser.add_argument("--crossings", default=ROOT / "char/crossings.toml")
    parser.add_argument("--enforce", action="store_true", help="exit 1 when a node is over its limit")
    parser.add_argument("--table", help="write each node's geometry here, for the sizing")
    options = parser.parse_args(arguments)
    try:
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise CheckError("no extracted netlist: give --netlist or set SIGNOFF_NETLIST")
        if options.corner:
            key = corner_key(options.corner, options.limits, options.crossings)
        else:
            key = prediction.environment_key()
        nodes = read_nodes(options.nodes, limits=not options.schematic)
        capacitors, devices = read_netlist(netlist, options.cell)
        wells = {} if options.schematic else read_wells(options.gds)
        record = read_record(options.record)
        for needed in ("c", "ib"):
            if needed not in record:
                raise CheckError(f"the sizing record has no {needed}")
        well_row = char_row(options.char, "nwell", key)
        well_density = (figure(well_row, "c_area_f_um2", "nwell"), figure(well_row, "c_edge_f_um", "nwell"))
        if "cap" not in record["geometry"]:
            raise CheckError("the sizing record names no geometry_cap")
        cap = record["geometry"]["cap"]
        record = dict(record, c=figure(char_row(options.char, cap, key), "c_f", cap))
        # A schematic has no wells, so its leakage would be a part only.
        leakage = None
        if not options.schematic and any(node.get("capacitor") for node in nodes["node"]):
            name = nodes.get("drain_leakage", "")
            drain_row = char_row(options.char, name, key)
            leakage = {"area": figure(well_row, "i_area_a_um2", "nwell"), "edge": figure(well_row, "i_edge_a_um", "nwell"),
                       "drain": figure(drain_row, "i_junction_a", name) / device_area(options.devices, name)}
        densities = gate_density(options.char, key, record["geometry"], options.devices)
        rows = node_figures(nodes, capacitors, devices, wells, record, densities, well_density, leakage)
    except (CheckError, prediction.PredictionError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"loop_phase: {error}", file=sys.stderr)
        return 2

    if options.table:
        view = " --schematic" if options.schematic else ""
        write_table(rows, options.table, f"rules/loop_phase.py --cell {options.cell} --nodes {options.nodes}{view}")
    report(rows)
    for line in figures(rows):
        print(line)
    missed = failures(rows, nodes)
    for line in missed:
        print(f"loop_phase: {line}", file=sys.stderr)
    return 1 if missed and options.enforce else 0


if __name__ == "__main__":
    sys.exit(main())
