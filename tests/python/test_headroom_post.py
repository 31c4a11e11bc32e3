import tomllib

import pytest

import headroom_post
from conftest import ROOT, TT

CASES = ROOT / "tests/cases/headroom"
LOG = (CASES / "three_points.log").read_text()
NETLIST = (CASES / "cells.spice").read_text()


def row(name):
    rows = tomllib.loads((ROOT / "signoff/channel.toml").read_text())["spec"]
    return next(spec for spec in rows if spec["name"] == name)


def post(monkeypatch, capsys, tmp_path, log=LOG, netlist=NETLIST, table=None, ended="headroom_end\n", **changed):
    """main() at tt on the case as the run's dump, or on a changed dump, log, netlist, table or setting:
    its status, the figures it printed, its other lines and its errors."""
    if log is not None:
        (tmp_path / "headroom.txt").write_text(log)
        (tmp_path / "run.log").write_text(ended)
    (tmp_path / "cells.spice").write_text(netlist)
    if table is not None:
        (tmp_path / "table.toml").write_text(table)
    settings = TT | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                     "WL_HEADROOM_TABLE": str(tmp_path / "table.toml" if table is not None else CASES / "table.toml")}
    for name, value in (settings | changed).items():
        monkeypatch.setenv(name, value)
    status = headroom_post.main()
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return status, figures, [line for line in lines if " = " not in line], captured.err


def edit(log, point, device, field, value):
    """The log with one field of one device's block at one point set to value."""
    lines, current, inside, done = log.splitlines(), None, None, False
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["headroom_point"]:
            current = words[1]
        elif len(words) == 1 and words[0].endswith(":"):
            inside = words[0][:-1]
        elif current == point and inside == device and words[:1] == [field]:
            lines[number] = f"{field:>11} {value:>21}"
            done = True
    assert done, (point, device, field)
    return "\n".join(lines) + "\n"


def drop_block(log, point, device):
    lines, current, keep = [], None, True
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["headroom_point"]:
            current = words[1]
        if len(words) == 1 and words[0].endswith(":"):
            keep = not (current == point and words[0][:-1] == device)
        elif words and words[0] not in ("model", *headroom_post.FIELDS):
            keep = True
        if keep:
            lines.append(line)
    return "\n".join(lines) + "\n"


# HAND CALCULATION
# Each margin is sdint times vds less vdss. At span_lo the least is x1's MN, 0.3 - 0.105 = 0.195 V, at
# the tap x2's MP, 0.45 - 0.1 = 0.35 V, and at span_hi x1's cascode MPc, 0.15 - 0.1 = 0.05 V, which
# is the least of all. The diodes MR carry smaller margins than some of these but are not held.
def test_figures_match_hand_calculation(monkeypatch, capsys, tmp_path):
    status, printed, _, _ = post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert float(printed["margin_lo_v"]) == pytest.approx(0.195)
    assert float(printed["margin_tap_v"]) == pytest.approx(0.35)
    assert float(printed["margin_hi_v"]) == pytest.approx(0.05)
    assert float(printed["margin_v"]) == pytest.approx(0.05)
    assert printed["margin_point"] == "2"


def test_the_least_is_named_with_its_class_and_point(monkeypatch, capsys, tmp_path):
    status, _, lines, _ = post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert "least margin: MPc of wl_leg (cascode) at xdut.x1, span_hi: 50.0 mV" in lines
    assert "least at span_lo: MN of wl_leg (source) at xdut.x1, span_lo: 195.0 mV" in lines
    assert "least at the sized fc's tap: MP of wl_leg (source) at xdut.x2, the sized fc's tap: 350.0 mV" in lines
    assert len(lines) == 4 and not any("=" in line for line in lines)


# A drain below its source (sdint -1) counts its Vds as negative, for PMOS as for NMOS.
@pytest.mark.parametrize("device", ["n.xdut.x2.xmpc.nsg13_hv_pmos", "n.xdut.x2.xmn.nsg13_hv_nmos"])
def test_a_swapped_device_counts_its_vds_as_negative(monkeypatch, capsys, tmp_path, device):
    log = edit(LOG, "tap", device, "sdint", "-1")
    status, printed, _, _ = post(monkeypatch, capsys, tmp_path, log)
    expected = {"n.xdut.x2.xmpc.nsg13_hv_pmos": -1.0 - 0.1, "n.xdut.x2.xmn.nsg13_hv_nmos": -0.7 - 0.105}[device]
    assert status == 0
    assert float(printed["margin_tap_v"]) == pytest.approx(expected)
    assert float(printed["margin_v"]) == pytest.approx(expected)
    assert printed["margin_point"] == "1"


# LIMIT, JUST INSIDE AND JUST OUTSIDE
# x1's MPc at span_hi with 0.099 and 0.101 V against its 0.1 V of vdss
@pytest.mark.parametrize("case, margin, expected", [("just_past.log", -0.001, False), ("just_inside.log", 0.001, True)])
def test_row_just_inside_and_outside(monkeypatch, capsys, tmp_path, case, margin, expected):
    status, printed, _, _ = post(monkeypatch, capsys, tmp_path, (CASES / case).read_text())
    assert status == 0
    assert float(printed["margin_v"]) == pytest.approx(margin, abs=1e-12)
    assert (float(printed["margin_v"]) >= row("headroom")["min"]) is expected


# BOTH ORDERS
# The two legs' MPc at span_hi with 0.16 and 0.17 V, one way and the other
@pytest.mark.parametrize("case, named", [("least_first.log", "xdut.x1"), ("least_second.log", "xdut.x2")])
def test_the_least_is_picked_in_both_orders(monkeypatch, capsys, tmp_path, case, named):
    status, printed, lines, _ = post(monkeypatch, capsys, tmp_path, (CASES / case).read_text())
    assert status == 0
    assert float(printed["margin_v"]) == pytest.approx(0.06)
    assert f"least margin: MPc of wl_leg (cascode) at {named}, span_hi: 60.0 mV" in lines


# MISSING AND GARBLED INPUT
def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, None)
    assert status == 1 and not printed and "run.log" in error


def test_missing_dump_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text("headroom_end\n")
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, None)
    assert status == 1 and not printed and "headroom.txt" in error


# A run that stops early leaves the last run's dump in a folder used again.
def test_a_log_that_ends_early_fails_with_an_old_dump(monkeypatch, capsys, tmp_path):
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, ended="Error: Transient op failed, timestep too small\n")
    assert status == 1 and not printed and "headroom_end" in error


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    status, _, _, error = post(monkeypatch, capsys, tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert status == 1 and "none.spice" in error


@pytest.mark.parametrize("log, message", [
    ((CASES / "garbled.log").read_text(), "vds 0.3x at span_lo is not a number"),
    (edit(LOG, "lo", "n.xdut.x1.xmn.nsg13_hv_nmos", "vdss", "?????????"), "vdss ????????? at span_lo is not a number"),
    (edit(LOG, "tap", "n.xdut.x2.xmp.nsg13_hv_pmos", "vds", "nan"), "is not finite"),
    (edit(LOG, "tap", "n.xdut.x2.xmp.nsg13_hv_pmos", "sdint", "0"), "neither 1 nor -1"),
    (edit(LOG, "tap", "n.xdut.x1.xmp.nsg13_hv_pmos", "vdss", "gone").replace("       vdss                  gone\n", ""),
     "n.xdut.x1.xmp.nsg13_hv_pmos has no vdss at the sized fc's tap"),
    (LOG.split("headroom_point lo")[0], "ends before headroom_end"),
    (LOG.replace("headroom_point hi", "headroom_point middle"), "names no point"),
    (LOG.replace("headroom_point hi", "headroom_point tap"), "the point tap is dumped twice"),
    (LOG.replace("headroom_point hi", "Error: no convergence"), "no dump at span_hi"),
    ("", "ends before headroom_end"),
])
def test_garbled_log_fails(monkeypatch, capsys, tmp_path, log, message):
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, log)
    assert status == 1 and not printed
    assert message in error


def test_a_run_at_another_temperature_fails(monkeypatch, capsys, tmp_path):
    status, _, _, error = post(monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="85")
    assert status == 1 and "not at the corner's 358.15 K" in error


# COMPLETENESS AGAINST THE CLASS TABLE
def test_an_unclassified_device_fails(monkeypatch, capsys, tmp_path):
    log, netlist = (CASES / "unclassified.log").read_text(), (CASES / "unclassified.spice").read_text()
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, log, netlist)
    assert status == 1 and not printed
    assert "wl_leg mx (n.xdut.x2.xmx.nsg13_hv_nmos) is not in the class table" in error


def test_a_device_outside_the_netlist_fails(monkeypatch, capsys, tmp_path):
    log = LOG.replace("n.xdut.x2.xmn.nsg13_hv_nmos:", "n.xdut.x2.xmq.nsg13_hv_nmos:", 1)
    status, _, _, error = post(monkeypatch, capsys, tmp_path, log)
    assert status == 1 and "wl_leg has no device xmq in the netlist" in error


def test_a_missing_held_device_fails(monkeypatch, capsys, tmp_path):
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, (CASES / "missing_held.log").read_text())
    assert status == 1 and not printed
    assert "wl_leg MPc (cascode) at xdut.x2 is missing from the run at the sized fc's tap" in error


@pytest.mark.parametrize("point, device, message", [
    ("lo", "n.xdut.x1.xmn.nsg13_hv_nmos", "wl_leg MN (source) at xdut.x1 is missing from the run at span_lo"),
    ("hi", "n.xdut.x1.xmr.nsg13_hv_pmos", "wl_leg MR (diode) at xdut.x1 is missing from the run at span_hi"),
])
def test_a_device_missing_at_one_point_fails(monkeypatch, capsys, tmp_path, point, device, message):
    status, printed, _, error = post(monkeypatch, capsys, tmp_path, drop_block(LOG, point, device))
    assert status == 1 and not printed
    assert message in error


def test_a_table_device_that_the_run_lacks_fails(monkeypatch, capsys, tmp_path):
    table = (CASES / "table.toml").read_text() + 'MG = "source"\n'
    status, _, _, error = post(monkeypatch, capsys, tmp_path, table=table)
    assert status == 1 and "wl_leg MG (source) at xdut.x1 is missing from the run" in error


@pytest.mark.parametrize("table, message", [
    ('[class.source]\nheld = true\nabout = "a"\n[cell.wl_leg]\nMP = "sink"\n', "the class sink, which the table does not define"),
    ('[class.source]\nheld = "yes"\nabout = "a"\n', "class source needs held = true or false"),
    ('[class.diode]\nheld = false\nabout = "a"\n[cell.wl_leg]\nMR = "diode"\n', "no held class"),
    ('[class.source]\nheld = true\nabout = "a"\n[cell.wl_leg]\nMP = "source"\nmp = "source"\n', "wl_leg names mp twice"),
    ('[class.source\n', "not TOML"),
])
def test_a_broken_table_fails(monkeypatch, capsys, tmp_path, table, message):
    status, _, _, error = post(monkeypatch, capsys, tmp_path, table=table)
    assert status == 1 and message in error


def test_a_netlist_with_two_top_cells_fails(monkeypatch, capsys, tmp_path):
    netlist = NETLIST + "\n.subckt wl_spare a vss\nXMZ a a vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"
    status, _, _, error = post(monkeypatch, capsys, tmp_path, netlist=netlist)
    assert status == 1 and "one top cell, not wl_pair, wl_spare" in error


# THE PROJECT'S TABLE AGAINST THE SCHEMATICS
# Every MOS and the rppd of wl_top's cells, as netlisted from the schematics, has exactly one class.
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")


def test_the_table_names_every_device_of_the_schematics():
    cells = headroom_post.read_cells((ROOT / "build/netlist/wl_top.spice").read_text())
    _, devices = headroom_post.read_table(headroom_post.TABLE.read_text())
    used = set(headroom_post.instances(cells).values())
    drawn = {(cell, instance[1:]) for cell in used for instance, kind in cells[cell] if kind in KIT_DEVICES}
    assert drawn == set(devices)
