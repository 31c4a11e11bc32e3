import os
import sys
from pathlib import Path

import ac_post
import benchlog
import prediction
import sizing_record
from benchlog import BenchError

ENDS = {"low": "rec_span_low_factor", "high": "rec_span_high_factor"}  # end of the span: its factor on fc
NEEDED = tuple(ENDS.values())


def read_log(text):
    """The response at each end of the span, and the record's span factors."""
    responses = {end: benchlog.read_points(text, f"{end}_point") for end in ENDS}
    return responses, benchlog.read_values(text, NEEDED)


# Each end is held against the corner's predicted fc scaled by the span's factor for that end.
def figures(responses, factors, fc_predicted):
    if not fc_predicted > 0:
        raise BenchError(f"the predicted fc must be positive, not {fc_predicted}")
    found = {}
    for end, factor in ENDS.items():
        measured = ac_post.figures(responses[end])
        predicted = fc_predicted * factors[factor]
        found[f"fc_{end}_hz"] = measured["fc_hz"]
        found[f"q_{end}"] = measured["q"]
        found[f"gain_{end}_db"] = measured["gain_db"]
        found[f"fc_{end}_predicted_hz"] = predicted
        found[f"fc_{end}_error_pct"] = ac_post.error_pct(measured["fc_hz"], predicted, f"the predicted fc at the {end} end")
    return found


def main():
    try:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path} ({error.strerror})") from None
        responses, factors = read_log(text)
        row = prediction.from_environment(sizing_record.predictions_path())
        for name, value in figures(responses, factors, row["fc_hz"]).items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"tune_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, prediction.PredictionError, sizing_record.RecordError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
