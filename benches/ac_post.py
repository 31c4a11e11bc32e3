import math
import os
import sys
from pathlib import Path

import prediction
import sizing_record
from benchlog import VALUE, BenchError, read_points

POINT = "ac_point"
HALF_POWER_DB = 10.0 * math.log10(2.0)
NEEDED = ("rec_fc",)


# LOG
def read_log(text):
    """The response as (frequency, magnitude) pairs, and the last value printed under each name."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = match[2]
    return read_points(text, POINT), values


def number(values, name):
    if name not in values:
        raise BenchError(f"{name} is missing from the bench's log")
    try:
        value = float(values[name])
    except ValueError:
        raise BenchError(f"{name} = {values[name]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {values[name]} is not finite")
    return value


# RESPONSE
def decibels(magnitude):
    return 20.0 * math.log10(magnitude) if magnitude > 0 else -math.inf


def peak(points):
    """Frequency and level of the largest magnitude, refined by a parabola in ln f and dB."""
    index = max(range(len(points)), key=lambda k: points[k][1])
    if index in (0, len(points) - 1):
        raise BenchError(f"the response peaks at the end of the sweep, at {points[index][0]:.6g} Hz")
    if points[index][1] <= 0:
        raise BenchError("the response is zero everywhere")
    (f0, m0), (f1, m1), (f2, m2) = points[index - 1:index + 2]
    x0, x2 = math.log(f0 / f1), math.log(f2 / f1)
    y0, y1, y2 = decibels(m0), decibels(m1), decibels(m2)
    if not (math.isfinite(y0) and math.isfinite(y2)):
        return index, f1, y1

    # Parabola through the three points, with ln f measured from the largest sample
    curvature = ((y0 - y1) / x0 - (y2 - y1) / x2) / (x0 - x2)
    slope = (y0 - y1) / x0 - curvature * x0
    if curvature >= 0:
        return index, f1, y1
    vertex = min(max(-slope / (2.0 * curvature), x0), x2)
    return index, f1 * math.exp(vertex), y1 + slope * vertex + curvature * vertex * vertex


def edge(points, index, level, step):
    """The frequency where the response first falls to level, walking from index by step."""
    k = index
    while 0 <= k + step < len(points):
        inner, outer = points[k], points[k + step]
        if decibels(outer[1]) < level:
            y_inner, y_outer = decibels(inner[1]), decibels(outer[1])
            share = (y_inner - level) / (y_inner - y_outer) if math.isfinite(y_outer) else 0.0
            return math.exp(math.log(inner[0]) + share * (math.log(outer[0]) - math.log(inner[0])))
        k += step
    side = "below" if step < 0 else "above"
    raise BenchError(f"the response never falls 3 dB below its peak {side} it")


def figures(points):
    index, fc, gain_db = peak(points)
    level = gain_db - HALF_POWER_DB
    low = edge(points, index, level, -1)
    high = edge(points, index, level, 1)
    return {"fc_hz": fc, "q": fc / (high - low), "gain_db": gain_db, "f_low_hz": low, "f_high_hz": high}


# COMPARISONS
def error_pct(measured, reference, what):
    if not reference > 0:
        raise BenchError(f"{what} must be positive, not {reference}")
    return 100.0 * (measured / reference - 1.0)


def compared(found, row, request_hz):
    return {"fc_error_pct": error_pct(found["fc_hz"], row["fc_hz"], "the predicted fc"),
            "fc_request_error_pct": error_pct(found["fc_hz"], request_hz, "the requested fc"),
            "fc_predicted_hz": row["fc_hz"], "q_predicted": row["q"],
            "q_error_pct": error_pct(found["q"], row["q"], "the predicted Q"),
            "gain_predicted_db": row["gain_db"], "gain_error_db": found["gain_db"] - row["gain_db"]}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = folder / "run.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path} ({error.strerror})") from None
        points, values = read_log(text)
        found = figures(points)
        row = prediction.from_environment(sizing_record.predictions_path())
        found.update(compared(found, row, number(values, "rec_fc")))
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"ac_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, prediction.PredictionError, sizing_record.RecordError) as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
