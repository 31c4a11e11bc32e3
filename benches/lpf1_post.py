import math
import os
import sys
from pathlib import Path

import benchlog
from benchlog import BenchError, thermal_voltage
import prediction
import sizing_record

NEEDED = ("f3db_hz", "vsg_span_v", "c_hand_f", "rec_ib", "rec_a", "ia_headroom_v", "follower_vsd_v")
CURRENT_SPAN = 4.0  # the deck reads Vsg at a Ib / 2 and 2 a Ib
HEADROOM_VT = 8
HEADROOM_EXTRA_V = 0.1
FOLLOWER_VSD_VT = 4  # the follower stays saturated behind its cascode


def read_values(text, names=NEEDED):
    return benchlog.read_values(text, names)


def slope_factor(vsg_span, vt):
    return vsg_span / (vt * math.log(CURRENT_SPAN))


def hand_corner_hz(a, ib, n, vt, c):
    return a * ib / (2 * math.pi * n * vt * c)


def error_pct(measured, predicted):
    if predicted <= 0 or measured <= 0:
        raise BenchError(f"frequencies must be positive, not {measured} and {predicted}")
    return 100.0 * (measured / predicted - 1.0)


def figures(values, celsius):
    vt = thermal_voltage(celsius)
    n = slope_factor(values["vsg_span_v"], vt)
    hand = hand_corner_hz(values["rec_a"], values["rec_ib"], n, vt, values["c_hand_f"])
    need = HEADROOM_VT * vt + HEADROOM_EXTRA_V
    follower_need = FOLLOWER_VSD_VT * vt
    return {"n_ib": n, "f3db_hand_hz": hand, "f3db_error_pct": error_pct(values["f3db_hz"], hand),
            "ia_headroom_need_v": need, "ia_headroom_margin_v": values["ia_headroom_v"] - need,
            "follower_vsd_v": values["follower_vsd_v"], "follower_vsd_need_v": follower_need,
            "follower_vsd_margin_v": values["follower_vsd_v"] - follower_need}


# The tool's prediction for the run's process, temperature, supply and passives
def predicted(measured_hz, row):
    return {"f3db_predicted_hz": row["lpf1_f3db_hz"],
            "f3db_prediction_error_pct": error_pct(measured_hz, row["lpf1_f3db_hz"])}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
        values = read_values((folder / "run.log").read_text())
        found = figures(values, celsius)
        row = prediction.from_environment(sizing_record.predictions_path())
        if "lpf1_f3db_hz" not in row:
            raise BenchError(f"{sizing_record.predictions_path()} has no lpf1_f3db_hz column")
        found.update(predicted(values["f3db_hz"], row))
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"lpf1_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, BenchError, prediction.PredictionError, sizing_record.RecordError) as error:
        print(f"lpf1_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
