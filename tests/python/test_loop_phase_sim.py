import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

import sys
sys.path.insert(0, str(ROOT / "rules"))
import loop_phase  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
ADDED = 100e-15

DECK = """* wl_lpf1 at tt, phase of the output at 1 kHz
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.include params.spice
.include cell.spice
Vdd vdd 0 3.3
Xdut iin ia ib iout vdd 0 wl_lpf1
Iin iin 0 dc {{rec_iin}} ac 1
Iia ia 0 dc {{rec_ia}}
Iib vdd ib dc {{rec_ib}}
Vout iout 0 dc {{rec_vout}}
.control
ac dec 400 100 1e4
let gain = db(mag(i(vout)))
meas ac gain_low find gain at=100
let corner_gain = gain_low - 3
meas ac f3db_hz when gain=corner_gain fall=1
let phase_deg = 180 / pi * cph(i(vout))
meas ac phase_1k find phase_deg at=1e3
.endc
.end
"""


def response(folder, netlist):
    folder.mkdir()
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    shutil.copy(ROOT / "build/record/params.spice", folder / "params.spice")
    (folder / "cell.spice").write_text(netlist)
    (folder / "deck.sp").write_text(DECK.format(models=MODELS))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)).stdout
    values = dict(re.findall(r"^(f3db_hz|phase_1k)\s*=\s*(\S+)", log, re.M))
    assert len(values) == 2, log[-2000:]
    return float(values["f3db_hz"]), math.radians(float(values["phase_1k"]))


# 100 fF from g3 to the rail, at the Ib level, counts (Cp / C)(Ib / I) = 0.02. In the first-order
# cell that moves the -3 dB frequency down by about that fraction; the simulation must agree
# within a factor of 1.5, which a lost or doubled term would break. The phase at 1 kHz moves too,
# by the extra pole's lag and by the corner's shift together.
def test_added_capacitor_moves_the_corner_as_the_check_counts(tmp_path):
    netlist = (ROOT / "build/netlist/wl_lpf1.spice").read_text()
    added = re.sub(r"(\.subckt wl_lpf1 [^\n]*\n)", rf"\1Cadded g3 r {ADDED:g}\n", netlist, count=1)
    assert added != netlist
    plain_f3db, plain_phase = response(tmp_path / "plain", netlist)
    added_f3db, added_phase = response(tmp_path / "added", added)
    shift = 1.0 - added_f3db / plain_f3db
    lag = plain_phase - added_phase

    record = loop_phase.read_record()
    nodes = loop_phase.tomllib.loads('[[node]]\nname = "g3"\nfollows = ["z"]\ncurrent = "ib"\nrouting_max_f = 1e-14\n')
    counted = loop_phase.node_figures(nodes, [("g3", "r", ADDED)], [], {}, record, {"p": 0.0, "n": 0.0}, (0.0, 0.0))
    assert counted[0]["phi"] == pytest.approx(ADDED / record["c"])
    phi = counted[0]["phi"]
    assert phi / 1.5 < shift < phi * 1.5, (shift, phi)
    assert phi < lag < 2.0 * phi, (lag, phi)
