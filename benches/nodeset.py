"""usage: python3 benches/nodeset.py [channel|span|top], from the project's root: writes benches/channel.nodeset,
benches/span.nodeset, benches/top.nodeset or all three"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import by_hand

ROOT = by_hand.ROOT
SKIPPED = {"vdd", "vss", "tree", "ref"}
TAPS = {0: "span_lo", 1: "the sized fc's tap", 2: "span_hi"}


def operating_point(deck, control, folder, replaced=()):
    """Every node voltage of the deck's operating point at tt, reached by control instead of the deck's own."""
    corner = by_hand.corners()["tt"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    lines = (ROOT / deck).read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if ".nodeset" not in line).replace("$ROOT", str(ROOT))
    for pattern, replacement in replaced:
        body = re.sub(pattern, replacement, body, flags=re.M)
    body = re.sub(r"\.control.*\.endc", f".control\n{control}\nop\nprint all\n.endc", body, flags=re.S)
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
    return found


def nodeset_lines(found):
    names = sorted(found)
    rows = [names[k:k + 6] for k in range(0, len(names), 6)]
    return [".nodeset " + " ".join(f"v({name})={found[name]:.4f}" for name in row) for row in rows]


# CHANNEL
# The ac deck without its nodeset, brought to its operating point by the supply ramp alone
def channel():
    found = operating_point("benches/ac.sp", "optran 1 0 0 10u 300m 1m", ROOT / "build/nodeset/channel")
    lines = ["* written by python3 benches/nodeset.py from the ac bench's operating point at tt"] + nodeset_lines(found)
    return "benches/channel.nodeset", lines


# SPAN
# The q_span deck at each of its Ib scales, reached like the channel's own. At some scales the
# pseudo-transient stops with too small a step after Newton's first try and at others without it,
# so where one fails the other is run.
SCALES = {0: 0.1, 1: 1, 2: 3, 3: 6, 4: 12.2, 5: 14.4}


def span():
    def at(point):
        replaced = [(r"^\.param scale_point = \d+$", f".param scale_point = {point}")]
        try:
            return operating_point("benches/q_span.sp", "optran 1 0 0 10u 300m 1m", ROOT / f"build/nodeset/span_{point}", replaced)
        except by_hand.HandError:
            return operating_point("benches/q_span.sp", "optran 0 0 0 10u 300m 1m", ROOT / f"build/nodeset/span_{point}", replaced)

    with ThreadPoolExecutor(max_workers=3) as pool:
        points = dict(zip(SCALES, pool.map(at, SCALES)))
    lines = ["* written by python3 benches/nodeset.py from the q_span bench's operating points at tt",
             "* scale_point 0 to 5 scale Ib by " + ", ".join(f"{scale:g}" for scale in SCALES.values())
             + "; any other value sets no node"]
    for point, found in points.items():
        lines.append(f".{'if' if point == 0 else 'elseif'} (scale_point == {point})")
        lines += nodeset_lines(found)
    lines.append(".endif")
    return "benches/span.nodeset", lines


# TOP
# The supply deck at each tap, at the end of a 250 ms pseudo-transient with a 1 ms supply ramp and
# 10 us steps. Newton's method is skipped, because from the kit's initial guess it can land on an
# unstable state in which the lossless followers carry a few percent of Ib and the output a tenth
# of IDC.
def top():
    def at(tap):
        return operating_point("benches/supply.sp", "optran 0 0 0 10u 250m 1m", ROOT / f"build/nodeset/top_{tap}",
                               [(r"^\.param tap_point = \d+$", f".param tap_point = {tap}")])

    with ThreadPoolExecutor(max_workers=3) as pool:
        points = dict(zip(TAPS, pool.map(at, TAPS)))
    lines = ["* written by python3 benches/nodeset.py from the supply bench's operating points at tt",
             "* tap_point 0 is span_lo, 1 the sized fc's tap and 2 span_hi; any other value sets no node"]
    for tap, found in points.items():
        lines.append(f".{'if' if tap == 0 else 'elseif'} (tap_point == {tap})")
        lines += nodeset_lines(found)
    lines.append(".endif")
    return "benches/top.nodeset", lines


def main(arguments):
    targets = {"channel": channel, "span": span, "top": top}
    chosen = arguments or list(targets)
    if len(arguments) > 1 or not set(chosen) <= set(targets):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for name in chosen:
        try:
            path, lines = targets[name]()
        except (by_hand.HandError, OSError, KeyError) as error:
            print(f"nodeset: {error}", file=sys.stderr)
            return 1
        (ROOT / path).write_text("\n".join(lines) + "\n")
        print(f"nodeset: wrote {sum(line.count('v(') for line in lines)} node voltages to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
