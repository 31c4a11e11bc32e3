import os
import re
import shutil
import subprocess

from conftest import ROOT

# The README's shell lines for a request of one's own, run as typed from the project's root
RUNNABLE = re.compile(r"^(make (REQUEST|sim)|bin/weakloop|WL_RECORD=)")


def readme_lines():
    lines = []
    for line in (ROOT / "README.md").read_text().splitlines():
        if line.startswith("    ") and RUNNABLE.match(line[4:]):
            lines.append(line[4:])
    return lines


def test_readme_request_runs_as_typed():
    lines = readme_lines()
    assert any(line.startswith("make REQUEST=") for line in lines) and any(line.startswith("make sim") for line in lines)
    for folder in ("build/mine", "build/requests/fc500_q4_1u"):
        shutil.rmtree(ROOT / folder, ignore_errors=True)
    environ = {key: value for key, value in os.environ.items() if not key.startswith(("WL_", "MAKE"))}
    environ |= {"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    printed = {}
    for line in lines:
        result = subprocess.run(["bash", "-c", line], cwd=ROOT, env=environ, capture_output=True, text=True)
        assert result.returncode == 0, (line, result.stdout[-2000:], result.stderr[-2000:])
        printed[line] = result.stdout
    tree = ROOT / "build/requests/fc500_q4_1u"
    for path in ("fc500_q4_1u.tcl", "fc500_q4_1u.predict.tsv", "record/record.json", "netlist/wl_top.spice",
                 "mag/wl_lpf1.mag", "gds/wl_lpf1.gds"):
        assert (tree / path).is_file(), path
    for path in ("fc500_q4_1u.tcl", "fc500_q4_1u.predict.tsv", "mag/wl_quad.mag"):
        assert (ROOT / "build/mine" / path).is_file(), path
    simulated = next(text for line, text in printed.items() if line.startswith("make sim"))
    assert re.search(r"^rec_fc = 5\.0+e\+02$", simulated, re.M)
    assert re.search(r"^fc_hz = \d", simulated, re.M)
