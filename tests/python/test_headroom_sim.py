import os
import re
import subprocess
from pathlib import Path

import pytest

import by_hand
import headroom_post
from benchlog import thermal_voltage
from conftest import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DUMP = "show n : sdint vds vdss tk >> headroom.txt"
PROBES = ("v(vdd)", "v(xdut.x1.master)", "v(xdut.x1.t1)", "v(xdut.x1.pb1)")

REPLICA = """* T1 of wl_bias alone, its gate at the bench's master node, drain swept
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
Vg g 0 {gate}
Vd d 0 0
XT1 d g 0 0 sg13_hv_nmos w=16u l=25u ng=1 m=1
.control
dc vd 0 {top} 1m
let current = -i(vd)
let point = 0
while point < length(current)
  let volts = v(d)[point]
  let amperes = current[point]
  echo "sweep_point $&volts $&amperes"
  let point = point + 1
end
.endc
.end
"""


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    init = (Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0 and not re.search(r"^\s*Error", done.stdout, re.M), done.stdout[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def bench_at_tt(tmp_path_factory):
    """The headroom deck on wl_top's schematic at tt, with the node voltages of T1 and P1 printed
    after the dump at the tap: the folder, the log and the node voltages."""
    folder = tmp_path_factory.mktemp("headroom_tt")
    lines = (ROOT / "benches/headroom.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT/build/record/", f"{by_hand.tree()}/record/").replace("$ROOT", str(ROOT))
    assert body.count(DUMP) == 3
    body = body.replace(DUMP, f"{DUMP}\nprint {' '.join(PROBES)}", 1)
    (folder / "cells.spice").write_text(by_hand.cells(body))
    log = ngspice(folder, lines[0] + "\n" + by_hand.header(by_hand.corners()["tt"], PDK_ROOT) + body + "\n")
    nodes = {name: float(value) for name, value in re.findall(r"^(v\([\w.]+\)) = (\S+)", log, re.M)}
    assert set(nodes) == set(PROBES)
    return folder, log, nodes


def margin(log, folder, cell_path, device):
    cells = headroom_post.read_cells((folder / "cells.spice").read_text())
    table = headroom_post.read_table(headroom_post.TABLE.read_text())
    held = headroom_post.margins(headroom_post.read_dump((folder / "headroom.txt").read_text()), cells, table,
                                  27 + headroom_post.ZERO_CELSIUS)
    return next(entry[0] for entry in held if entry[1:3] == ("tap", cell_path) and entry[4] == device)


def test_the_bench_passes_its_post_script_at_tt(bench_at_tt, monkeypatch, capsys):
    folder, _, _ = bench_at_tt
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("WL_HEADROOM_TABLE", raising=False)
    assert headroom_post.main() == 0
    printed = capsys.readouterr().out
    assert re.search(r"^margin_v = \S+$", printed, re.M) and "least margin: " in printed


# HAND CALCULATION
# T1 sinks the PMOS bank's Ib (16/25 um, 2.5 nA at the tap) and P1 sources section 1's Ib (20/20 um),
# both in weak inversion, where the drain term of the channel current falls to 2 % at Vds = Vt ln 50,
# about 4 Vt: 103 mV at 27 C. T1's Vds is V(t1), P1's is V(vdd) - V(pb1). The post script's margin
# must lie within 15 mV of the node voltages less 4 Vt; twice the saturation voltage would miss it by
# some 100 mV, and a sign error by twice the Vds.
@pytest.mark.parametrize("device, drain, source", [("T1", "v(xdut.x1.t1)", None), ("P1", "v(vdd)", "v(xdut.x1.pb1)")])
def test_margin_matches_node_voltages_less_four_vt(bench_at_tt, device, drain, source):
    folder, log, nodes = bench_at_tt
    vds = nodes[drain] - (nodes[source] if source else 0.0)
    expected = vds - 4 * thermal_voltage(27.0)
    assert 0.3 < vds < 1.0
    assert margin(log, folder, "xdut.x1", device) == pytest.approx(expected, abs=0.015)


# A replica of T1 at the same gate voltage, its drain swept: the Vds where its current reaches 98 % of
# the current at the bench's own Vds must agree with the vdss that the model reports, and with 4 Vt,
# within 25 %. The swept knee lies some 12 % below both at tt, so a tighter bound would hold the model's
# weak-inversion slope rather than the bench.
def test_saturation_voltage_matches_a_swept_replica(bench_at_tt):
    folder, log, nodes = bench_at_tt
    deck = REPLICA.format(models=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models", gate=nodes["v(xdut.x1.master)"],
                          top=nodes["v(xdut.x1.t1)"])
    sweep = [tuple(map(float, pair)) for pair in re.findall(r"^sweep_point (\S+) (\S+)$", ngspice(folder / "replica", deck), re.M)]
    assert len(sweep) > 100
    saturated = sweep[-1][1]
    knee = next(volts for volts, amperes in sweep if amperes >= 0.98 * saturated)
    dumped = headroom_post.read_dump((folder / "headroom.txt").read_text())["tap"]["n.xdut.x1.xt1.nsg13_hv_nmos"]
    assert float(dumped["vdss"]) == pytest.approx(knee, rel=0.25)
    assert knee == pytest.approx(4 * thermal_voltage(27.0), rel=0.25)
