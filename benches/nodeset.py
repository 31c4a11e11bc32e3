"""usage: python3 benches/nodeset.py, from the project's root: writes benches/channel.nodeset"""
import os
import re
import subprocess
import sys
from pathlib import Path

import by_hand

ROOT = by_hand.ROOT
OUT = ROOT / "benches/channel.nodeset"
SKIPPED = {"vdd", "vss", "tree", "ref"}


# The ac deck at tt without its nodeset, brought to its operating point by the supply ramp alone,
# and every node voltage of that point written as a .nodeset for the channel's benches.
def main():
    try:
        entry = by_hand.bench("ac")
        corner = by_hand.corners()["tt"]
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        folder = ROOT / "build/nodeset"
        folder.mkdir(parents=True, exist_ok=True)
        init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        lines = (ROOT / entry["deck"]).read_text().splitlines()
        body = "\n".join(line for line in lines[1:] if "channel.nodeset" not in line).replace("$ROOT", str(ROOT))
        body = re.sub(r"\.control.*\.endc", ".control\noptran 1 0 0 10u 300m 1m\nop\nprint all\n.endc", body, flags=re.S)
        (folder / "cells.spice").write_text(by_hand.cells(body))
        (folder / "run.sp").write_text(lines[0] + "\n" + by_hand.header(corner, pdk_root) + body + "\n")
        environ = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": pdk_root}
        text = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=environ).stdout
        (folder / "run.log").write_text(text)
        if re.search(r"^\s*Error", text, re.M):
            raise by_hand.HandError(f"ngspice failed; see {folder / 'run.log'}")
        found = {}
        for name, value in re.findall(r"^([a-z][\w.#]*)\s*=\s*([-+0-9.e]+)\s*$", text, re.M):
            if "#" in name or name in SKIPPED or name.startswith("rec_"):
                continue
            found[name] = float(value)
        if len(found) < 10:
            raise by_hand.HandError(f"the operating point printed {len(found)} node voltages; see {folder / 'run.log'}")
    except (by_hand.HandError, OSError, KeyError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    names = sorted(found)
    rows = [names[k:k + 6] for k in range(0, len(names), 6)]
    text = "* written by python3 benches/nodeset.py from the ac bench's operating point at tt\n"
    text += "".join(".nodeset " + " ".join(f"v({name})={found[name]:.4f}" for name in row) + "\n" for row in rows)
    OUT.write_text(text)
    print(f"nodeset: wrote {len(names)} node voltages to {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
