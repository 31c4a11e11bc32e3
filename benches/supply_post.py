import os
import sys
from pathlib import Path

import benchlog
from benchlog import BenchError

POINTS = ("lo", "ref", "hi")  # span_lo, the sized fc's tap, span_hi
NEEDED = tuple(f"{kind}_{point}_a" for point in POINTS for kind in ("vdd", "out"))


def read_values(text, names=NEEDED):
    return benchlog.read_values(text, names)


# ngspice gives a source's current flowing into its positive node, so the supply delivers -i(vdd),
# and the block draws -i(vout) from the output's load where that is positive.
def supply(values, point):
    delivered = -values[f"vdd_{point}_a"]
    if delivered <= 0:
        raise BenchError(f"the supply delivers {delivered:g} A at {point}, not a positive current")
    return delivered + max(0.0, -values[f"out_{point}_a"])


def figures(values):
    currents = {point: 1e6 * supply(values, point) for point in POINTS}
    largest = max(POINTS, key=lambda point: (currents[point], POINTS.index(point)))
    found = {f"idd_{point}_ua": currents[point] for point in POINTS}
    found["idd_ua"] = currents["ref"]
    found["idd_max_ua"] = currents[largest]
    found["idd_max_point"] = POINTS.index(largest)
    return found


def main():
    try:
        values = read_values((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
        for name, value in figures(values).items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"supply_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, BenchError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
