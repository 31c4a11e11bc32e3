import subprocess
import tomllib

from conftest import ROOT

PLAN_CELLS = ["wl_quad", "wl_mirror", "wl_cap", "wl_lpf1", "wl_section_q4", "wl_section_q1", "wl_channel", "wl_bias", "wl_top"]
PLAN_FAULTS = ["cap_halved", "q_mirror", "input_bias_5x", "loop_widened_spread", "loop_widened_band",
               "guard_ring_removed", "dummy_removed", "log_truncated"]


def pending_keys():
    lines = (ROOT / "signoff/pending").read_text().splitlines()
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def config():
    return tomllib.loads((ROOT / "signoff/channel.toml").read_text())


def pending_reasons():
    lines = (ROOT / "signoff/pending").read_text().splitlines()
    return {line.split()[0]: line.split(None, 1)[1] for line in lines if line.strip() and not line.startswith("#")}


def schematic_only():
    """Cells that signoff lists with an empty layout: drawn in xschem, not yet in Magic."""
    return {cell["name"] for cell in config().get("cell", []) if cell.get("layout") == ""}


def test_every_plan_cell_is_built_or_pending():
    built = config()["library"]["cells"]
    reasons = pending_reasons()
    for cell in PLAN_CELLS:
        key = f"plan:cell:{cell}"
        if cell in schematic_only():
            assert cell in built, cell
            assert key in reasons and "layout" in reasons[key], cell
            assert (ROOT / f"xschem/{cell}.sch").is_file() and (ROOT / f"xschem/{cell}.sym").is_file(), cell
            assert not (ROOT / f"layout/{cell}.tcl").is_file(), cell
            continue
        assert (cell in built) != (key in reasons), cell
        if cell in built:
            assert (ROOT / f"xschem/{cell}.sch").is_file(), cell
            assert (ROOT / f"xschem/{cell}.sym").is_file(), cell


def test_schematic_only_cells_are_plan_cells():
    assert set(schematic_only()) <= set(PLAN_CELLS)


def test_schematic_only_cells_are_netlisted():
    makefile = (ROOT / "Makefile").read_text()
    for cell in schematic_only():
        assert cell in makefile, cell


def test_every_plan_fault_is_entered_or_pending():
    entered = [fault.get("name", "") for fault in config().get("fault", [])]
    for fault in PLAN_FAULTS:
        assert (fault in entered) != (f"plan:fault:{fault}" in pending_keys()), fault


def test_keys_are_unique_and_have_reasons():
    keys = pending_keys()
    assert len(keys) == len(set(keys))
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            assert len(line.split()) >= 4, line


def test_every_crossing_the_record_lists_is_pending():
    script = ("lappend auto_path tcl; package require weakloop; "
              "puts [dict keys [dict get [weakloop::record::load sizing/fc1k_q4_1u.tcl] listed]]")
    names = subprocess.run(["tclsh"], input=script, text=True, capture_output=True, check=True, cwd=ROOT).stdout.split()
    pending = [key.split(":")[2] for key in pending_keys() if key.startswith("plan:crossing:")]
    assert names and sorted(names) == sorted(pending)
