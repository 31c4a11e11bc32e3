import math
import os
import sys
from pathlib import Path

import benchlog
from benchlog import BenchError, thermal_voltage
import prediction
import sizing_record

NEEDED = ("iref_na", "startup_na", "master_ref_na", "master_lo_na", "master_hi_na",
          "span_lo_v", "span_hi_v", "tap_v", "rec_ib", "rec_ref_k")
RESISTOR_COLUMNS = ("corner", "process", "temp_c", "vdd_v", "res", "cap", "r_ohm")
TYPICAL = ("tt", 27.0, 3.3, "typ", "typ")


def read_values(text, names=NEEDED):
    return benchlog.read_values(text, names)


def positive(values, names):
    for name in names:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]:g} must be positive")


# The tree is PTAT: every current moves with Vt / R from tt, R taken where the characteriser
# measured it at the corner's temperature.
def figures(values, celsius, resistor, resistor_tt, fc_predicted):
    positive(values, ("iref_na", "master_ref_na", "master_lo_na", "master_hi_na", "rec_ib", "rec_ref_k"))
    if not values["span_lo_v"] < values["tap_v"] < values["span_hi_v"]:
        raise BenchError(f"the tap at {values['tap_v']:g} V lies outside the span "
                         f"{values['span_lo_v']:g} V to {values['span_hi_v']:g} V")
    if resistor <= 0 or resistor_tt <= 0 or fc_predicted <= 0:
        raise BenchError("the resistor and the predicted fc must be positive")
    vt = thermal_voltage(celsius)
    reference = 1e9 * vt * math.log(values["rec_ref_k"]) / resistor
    scale = (vt / thermal_voltage(TYPICAL[1])) * (resistor_tt / resistor)
    master = 1e9 * values["rec_ib"] * scale
    low = values["master_lo_na"] / values["master_ref_na"]
    high = values["master_hi_na"] / values["master_ref_na"]
    span = values["span_hi_v"] - values["span_lo_v"]
    if high <= 1:
        raise BenchError(f"the master current does not rise towards span_hi ({high:g} of the sized fc's)")
    return {
        "iref_expected_na": reference,
        "ref_error_pct": 100.0 * (values["iref_na"] / reference - 1.0),
        "master_expected_na": master,
        "master_error_pct": 100.0 * (values["master_ref_na"] / master - 1.0),
        "span_mv": 1e3 * span,
        "tap_place": (values["tap_v"] - values["span_lo_v"]) / span,
        "low_factor": low,
        "high_factor": high,
        "n_tune": (values["span_hi_v"] - values["tap_v"]) / (vt * math.log(high)),
        "fc_low_est_hz": fc_predicted * values["master_lo_na"] / master,
        "fc_high_est_hz": fc_predicted * values["master_hi_na"] / master,
    }


def resistor_path(environ=os.environ):
    return Path(environ.get("WL_RESISTOR") or sizing_record.ROOT / "char/ref_rppd.tsv")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        key = prediction.environment_key()
        values = read_values((folder / "run.log").read_text())
        resistors = prediction.read_table(resistor_path(), required=RESISTOR_COLUMNS)
        resistor = prediction.lookup(resistors, *key)["r_ohm"]
        resistor_tt = prediction.lookup(resistors, *TYPICAL)["r_ohm"]
        fc_predicted = prediction.lookup(prediction.read_table(sizing_record.predictions_path()), *key)["fc_hz"]
        for name, value in figures(values, key[1], resistor, resistor_tt, fc_predicted).items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"bias_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, BenchError, prediction.PredictionError, sizing_record.RecordError) as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
