import os
import sys
from pathlib import Path

import ac_post
import benchlog
import prediction
import sizing_record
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


# The output's IDC does not follow the tuning input, so at either end it stays near its value at the
# sized fc unless the channel sits in another state; the ratios show that.
def figures(values, predicted_ua):
    if not predicted_ua > 0:
        raise BenchError(f"the predicted supply must be positive, not {predicted_ua}")
    currents = {point: 1e6 * supply(values, point) for point in POINTS}
    largest = max(POINTS, key=lambda point: (currents[point], POINTS.index(point)))
    found = {f"idd_{point}_ua": currents[point] for point in POINTS}
    found["idd_ua"] = currents["ref"]
    found["idd_max_ua"] = currents[largest]
    found["idd_max_point"] = POINTS.index(largest)
    found["idd_predicted_ua"] = predicted_ua
    found["idd_error_pct"] = 100.0 * (currents["ref"] / predicted_ua - 1.0)
    if not values["out_ref_a"] > 0:
        raise BenchError(f"the output delivers {values['out_ref_a']:g} A at the sized fc, not a positive current")
    for point in ("lo", "hi"):
        found[f"out_{point}_ratio"] = values[f"out_{point}_a"] / values["out_ref_a"]
    return found


def main():
    try:
        values = read_values((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
        predicted = prediction.from_environment(sizing_record.predictions_path())["supply_ua"]
        for name, value in figures(values, predicted).items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"supply_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, BenchError, prediction.PredictionError, sizing_record.RecordError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
