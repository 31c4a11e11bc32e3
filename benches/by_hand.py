"""usage: python3 benches/by_hand.py BENCH CORNER, with CORNER a corner of the specification or a crossing of
char/crossings.toml; the netlists and the record's parameters come from the build tree WL_TREE (default build)"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


def tree():
    path = Path(os.environ.get("WL_TREE") or "build")
    return path if path.is_absolute() else ROOT / path


class HandError(Exception):
    pass


def corners():
    found = {}
    for path, key in ((ROOT / "signoff/channel.limits.toml", "corner"), (ROOT / "char/crossings.toml", "crossing")):
        for corner in tomllib.loads(path.read_text()).get(key, []):
            found[corner["name"]] = corner
    return found


def bench(name):
    config = tomllib.loads((ROOT / "signoff/channel.toml").read_text())
    for entry in config.get("bench", []):
        if entry["name"] == name and "deck" in entry:
            return entry
    raise HandError(f"signoff/channel.toml has no deck bench {name}")


def header(corner, pdk_root):
    passive_res, passive_cap = corner.get("res", "typ"), corner.get("cap", "typ")
    models = Path(pdk_root) / MODELS
    return "\n".join([
        f"* run by hand at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{passive_res}",
        f".lib {models}/cornerCAP.lib cap_{passive_cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".include cells.spice", ""])


# The deck's cells are those of the configuration that it instantiates, from the schematic netlists.
def cells(deck):
    config = tomllib.loads((ROOT / "signoff/channel.toml").read_text())
    used = [cell for cell in config["library"]["cells"] if re.search(rf"\s{cell}\s*$", deck, re.M)]
    if not used:
        raise HandError("the deck instantiates no cell of signoff/channel.toml")
    return "".join((tree() / f"netlist/{cell}.spice").read_text() for cell in used)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name, corner_name = arguments
    try:
        entry = bench(name)
        known = corners()
        if corner_name not in known:
            raise HandError(f"{corner_name} is neither a corner nor a crossing ({', '.join(known)})")
        corner = known[corner_name]
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

        # RUN FOLDER
        folder = tree() / "hand" / name / corner_name
        folder.mkdir(parents=True, exist_ok=True)
        init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        lines = (ROOT / entry["deck"]).read_text().splitlines()
        body = "\n".join(lines[1:]).replace("$ROOT/build/record/", f"{tree()}/record/").replace("$ROOT", str(ROOT))
        (folder / "cells.spice").write_text(cells(body))
        (folder / "run.sp").write_text(lines[0] + "\n" + header(corner, pdk_root) + body + "\n")

        # SIMULATION AND POST SCRIPT
        # ngspice's notes go to stderr; line buffering keeps them off the lines that a post script reads.
        environ = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": pdk_root}
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environ).returncode
        text = (folder / "run.log").read_text()
        if status != 0 or re.search(r"^\s*Error", text, re.M):
            raise HandError(f"ngspice failed at {corner_name}; see {folder / 'run.log'}")
        for line in text.splitlines():
            if re.match(r"\s*[A-Za-z_]\w*\s*=\s*([-+.\d]|failed)", line) and not line.startswith("ac_point"):
                print(line.strip())
        if "post" in entry:
            environ |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_CORNER": corner_name, "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_TEMP": str(corner["temp"]),
                        "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_RES": corner.get("res", "typ"),
                        "SIGNOFF_CAP": corner.get("cap", "typ")}
            post = subprocess.run(entry["post"], shell=True, cwd=ROOT, env=environ, capture_output=True, text=True)
            print(post.stdout, end="")
            if post.returncode != 0:
                raise HandError(post.stderr.strip())
    except (HandError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"by_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
