import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

import sys
sys.path.insert(0, str(ROOT / "rules"))
import loop_phase  # noqa: E402

CASES = ROOT / "tests/cases/loop_phase"
RECORD = {"c": 5e-12, "ib": 1e-9}
DENSITY = {"p": 1e-15, "n": 2e-15}  # F/um2


def rows_of(nodes, capacitors=None, devices=None, wells=None, well_density=(0.0, 0.0)):
    if capacitors is None:
        capacitors, devices = loop_phase.read_netlist(CASES / "cell.spice", "cell")
    return loop_phase.node_figures(nodes, capacitors, devices, wells or {}, RECORD, DENSITY, well_density)


def nodes_of(text):
    return loop_phase.tomllib.loads(text)


# HAND CALCULATION
# a: 4 fF to b and 3 fF to vss; its piece-to-piece 9 fF is one net. Gates: X1's gate on a over
# its vdd bulk and X2's bulk on a under its gate b, 16 um2 each at 1 fF/um2.
# b follows a, so only 2 fF to vdd and 5.5 fF to c count, and X2's gate sees its bulk on a.
def test_routing_and_gates_by_hand():
    rows = {row["node"]: row for row in rows_of(loop_phase.read_nodes(CASES / "nodes.toml"))}
    assert rows["a"]["routing_f"] == pytest.approx(7e-15)
    assert rows["a"]["gate_f"] == pytest.approx(32e-15)
    assert rows["b"]["routing_f"] == pytest.approx(7.5e-15)
    assert rows["b"]["gate_f"] == pytest.approx(0.0)


# phi = (Cp / C)(Ib / I): a at Ib, 39 fF of 5 pF is 7.8e-3; b at 2 Ib, 7.5 fF gives 7.5e-4.
def test_phi_by_hand():
    rows = {row["node"]: row for row in rows_of(loop_phase.read_nodes(CASES / "nodes.toml"))}
    assert rows["a"]["phi"] == pytest.approx(39e-15 / 5e-12)
    assert rows["b"]["phi"] == pytest.approx(7.5e-15 / 5e-12 / 2)


def test_a_follower_is_not_counted_and_its_loss_is():
    both = nodes_of('[[node]]\nname = "a"\nfollows = ["b", "c"]\ncurrent = "ib"\nrouting_max_f = 1e-14\n')
    none = nodes_of('[[node]]\nname = "a"\nfollows = []\ncurrent = "ib"\nrouting_max_f = 1e-14\n')
    assert rows_of(both)[0]["routing_f"] == pytest.approx(3e-15)
    assert rows_of(none)[0]["routing_f"] == pytest.approx(7e-15)


def test_wells_count_by_area_and_edge():
    nodes = loop_phase.read_nodes(CASES / "nodes.toml")
    rows = {row["node"]: row for row in rows_of(nodes, wells={"a": (100.0, 40.0)}, well_density=(3e-17, 3e-16))}
    assert rows["a"]["well_f"] == pytest.approx(100 * 3e-17 + 40 * 3e-16)
    assert rows["b"]["well_f"] == 0.0


# LIMITS
def one_node(routing):
    nodes = nodes_of('[[node]]\nname = "a"\nfollows = []\ncurrent = "ib"\nrouting_max_f = 10e-15\n')
    return nodes, rows_of(nodes, capacitors=[("a", "vss", routing)], devices=[])


def test_just_inside_the_limit_passes():
    nodes, rows = one_node(9.99e-15)
    assert loop_phase.failures(rows, nodes) == []


def test_just_past_the_limit_fails():
    nodes, rows = one_node(10.01e-15)
    assert loop_phase.failures(rows, nodes) == ["node a carries 10.01 fF of routing, over 10 fF"]


def test_sum_of_phi_past_its_limit_fails():
    nodes, rows = one_node(5e-15)
    nodes["phi_sum_max"] = 0.0009
    assert loop_phase.failures(rows, nodes) == ["the sum of phi is 0.0010, over 0.0009"]


# Node b carries more routing than a, whichever comes first in the table.
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_node_in_both_orders(order):
    table = loop_phase.read_nodes(CASES / "nodes.toml")
    table["node"] = sorted(table["node"], key=lambda node: order.index(node["name"]))
    figures = dict(line.split(" = ") for line in loop_phase.figures(rows_of(table)))
    assert float(figures["routing_max_ff"]) == pytest.approx(7.5)


# BAD INPUTS
def run(*words, env=None):
    return subprocess.run([sys.executable, str(ROOT / "rules/loop_phase.py"), *words], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def arguments(netlist, gds):
    return ["--cell", "cell", "--nodes", str(CASES / "nodes.toml"), "--netlist", str(netlist), "--gds", str(gds),
            "--record", str(CASES / "record.tcl"), "--corner", "tt"]


def test_missing_netlist_fails(tmp_path):
    result = run(*arguments(tmp_path / "none.spice", tmp_path / "none.gds"))
    assert result.returncode == 2 and "cannot read the extracted netlist" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((CASES / "cell.spice").read_text().replace("3e-15", "3x-15"))
    with pytest.raises(loop_phase.CheckError, match=r"garbled.spice line \d+: '3x-15' is not a number"):
        loop_phase.read_netlist(netlist, "cell")
    result = run(*arguments(netlist, tmp_path / "none.gds"))
    assert result.returncode == 2 and "is not a number" in result.stderr


def test_netlist_without_the_cell_fails():
    with pytest.raises(loop_phase.CheckError, match="holds no subcircuit other"):
        loop_phase.read_netlist(CASES / "cell.spice", "other")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(loop_phase.CheckError, match="cannot read the layout"):
        loop_phase.read_wells(tmp_path / "none.gds")


def test_garbled_current_fails():
    nodes = nodes_of('[[node]]\nname = "a"\nfollows = []\ncurrent = "ib +"\nrouting_max_f = 1e-14\n')
    with pytest.raises(loop_phase.CheckError, match="does not parse"):
        rows_of(nodes)


def test_node_table_without_limits_fails(tmp_path):
    path = tmp_path / "nodes.toml"
    path.write_text('[[node]]\nname = "a"\nfollows = []\ncurrent = "ib"\n')
    with pytest.raises(loop_phase.CheckError, match="holds no node to a routing_max_f"):
        loop_phase.read_nodes(path)


# WELLS FROM A DRAWN LAYOUT
# Two wells: one of 10 x 20 um tapped to a metal1 label z, one of 5 x 5 um left floating.
def test_wells_by_net_from_a_gds(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box((31, 0), 0, 0, 10, 20)
    box((1, 0), 4, 9, 6, 11)
    box((6, 0), 4.9, 9.9, 5.1, 10.1)
    box((8, 0), 4, 9, 6, 11)
    top.shapes(layout.layer(8, 25)).insert(db.DText("z", db.DTrans(db.DVector(5, 10))))
    box((31, 0), 30, 0, 35, 5)
    path = tmp_path / "wells.gds"
    layout.write(str(path))
    wells = loop_phase.read_wells(path)
    assert wells["z"] == (pytest.approx(200.0), pytest.approx(60.0))
    assert sorted(area for area, _ in wells.values()) == [pytest.approx(25.0), pytest.approx(200.0)]


# LEAKAGE INTO A CAPACITOR NODE
# a holds a well of 100 um2 and 40 um; X2 has its bulk on a and its other diffusion on vss, so
# its 16 um2 count at the drain density. X1's bulk is on vdd and does not count.
def test_leakage_by_hand():
    nodes = loop_phase.read_nodes(CASES / "nodes.toml")
    nodes["node"][0]["capacitor"] = True
    leakage = {"area": 1e-17, "edge": 5e-17, "drain": 2e-14}
    rows = loop_phase.node_figures(nodes, *loop_phase.read_netlist(CASES / "cell.spice", "cell"), {"a": (100.0, 40.0)},
                                   RECORD, DENSITY, (0.0, 0.0), leakage)
    assert rows[0]["leak_a"] == pytest.approx(100 * 1e-17 + 40 * 5e-17 + 16 * 2e-14)
    assert rows[1]["leak_a"] is None


def test_a_device_with_both_diffusions_on_the_node_does_not_leak():
    nodes = nodes_of('[[node]]\nname = "a"\nfollows = []\ncurrent = "ib"\nrouting_max_f = 1e-14\ncapacitor = true\n')
    device = {"drain": "a", "gate": "g", "source": "a", "bulk": "a", "type": "p", "area_um2": 16.0}
    rows = loop_phase.node_figures(nodes, [], [device], {}, RECORD, DENSITY, (0.0, 0.0),
                                   {"area": 0.0, "edge": 0.0, "drain": 1e-14})
    assert rows[0]["leak_a"] == 0.0


def test_record_numbers_and_geometries():
    record = loop_phase.read_record(CASES / "record.json")
    assert record["c"] == 5e-12 and record["ib"] == 1e-9
    assert record["geometry"] == {"cap": "integ_cmim_10", "loop": "loop_p32x2m2"}


def test_gate_density_needs_the_record_geometry():
    with pytest.raises(loop_phase.CheckError, match="names no geometry_ncascode"):
        loop_phase.gate_density(ROOT / "char", ("tt", 27.0, 3.3, "typ", "typ"), {"loop": "loop_p32x2m2"},
                                ROOT / "char/devices.txt")


# The loop device's density is its table's gate capacitance over its area from the device list.
def test_gate_density_by_the_device_list():
    densities = loop_phase.gate_density(ROOT / "char", ("tt", 27.0, 3.3, "typ", "typ"),
                                        {"loop": "loop_p32x2m2", "ncascode": "ncascode_n64x1"}, ROOT / "char/devices.txt")
    row = loop_phase.char_row(ROOT / "char", "loop_p32x2m2", ("tt", 27.0, 3.3, "typ", "typ"))
    assert densities["p"] == pytest.approx(row["cgg_ib_f"] / (32 * 2 * 2))


def test_unknown_geometry_fails():
    with pytest.raises(loop_phase.CheckError, match="has no geometry loop_p99"):
        loop_phase.device_area(ROOT / "char/devices.txt", "loop_p99")


# SCHEMATIC AND REPORTED NODES
# A node marked phase = false is printed with its phi but left out of the sum and the table: a at Ib
# gives 39 fF of 5 pF, b at 2 Ib 7.5 fF, so the sum is 7.8e-3 with b left out and 8.55e-3 with it.
def test_a_reported_node_stays_out_of_the_sum_and_the_table(tmp_path):
    nodes = loop_phase.read_nodes(CASES / "nodes.toml")
    nodes["node"][1]["phase"] = False
    rows = rows_of(nodes)
    assert loop_phase.phase_sum(rows) == pytest.approx(39e-15 / 5e-12)
    nodes["node"][1]["phase"] = True
    assert loop_phase.phase_sum(rows_of(nodes)) == pytest.approx(39e-15 / 5e-12 + 7.5e-15 / 5e-12 / 2)
    loop_phase.write_table(rows, tmp_path / "nodes.tsv", "test")
    assert [line.split("\t")[0] for line in (tmp_path / "nodes.tsv").read_text().splitlines()[2:]] == ["a"]


def test_a_schematic_table_needs_no_routing_limit(tmp_path):
    path = tmp_path / "nodes.toml"
    path.write_text('[[node]]\nname = "a"\nfollows = []\ncurrent = "ib"\n')
    assert loop_phase.read_nodes(path, limits=False)["node"][0]["name"] == "a"
    with pytest.raises(loop_phase.CheckError, match="holds no node to a routing_max_f"):
        loop_phase.read_nodes(path)


def test_gds_and_schematic_exclude_each_other(capsys):
    with pytest.raises(SystemExit):
        loop_phase.main(["--cell", "cell", "--nodes", str(CASES / "nodes.toml"), "--gds", "x.gds", "--schematic"])
    with pytest.raises(SystemExit):
        loop_phase.main(["--cell", "cell", "--nodes", str(CASES / "nodes.toml")])
