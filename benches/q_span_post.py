import os
import sys
from pathlib import Path

import ac_post
import prediction
import sizing_record
from benchlog import BenchError, read_points

# Ib scales of the deck, each with the prediction table's column of the tool's Q at that scale
SCALES = ((0.1, "q_x0_1"), (1.0, "q"), (3.0, "q_x3"), (6.0, "q_x6"), (12.2, "q_x12_2"), (14.4, "q_x14_4"))
END = "q_span_end"


def label(scale):
    return f"{scale:g}".replace(".", "_")


def simulated(text):
    """Q of the channel at each scale, from its echoed response."""
    if END not in text.split():
        raise BenchError(f"the log ends before {END}, so the run stopped early")
    return [ac_post.figures(read_points(text, f"span{point}_point"))["q"] for point in range(len(SCALES))]


def figures(found, row):
    """Each scale's Q and its error against the tool's, and the largest error with its scale."""
    results = {}
    worst = None
    for (scale, column), q in zip(SCALES, found):
        if column not in row:
            raise BenchError(f"the prediction table has no {column}")
        predicted = row[column]
        if not predicted > 0:
            raise BenchError(f"the tool's Q at {scale:g} times Ib is {predicted}, not a positive number")
        error = 100.0 * (q / predicted - 1.0)
        results[f"q_x{label(scale)}"] = q
        results[f"q_x{label(scale)}_predicted"] = predicted
        results[f"q_x{label(scale)}_error_pct"] = error
        if worst is None or abs(error) > abs(worst[1]):
            worst = (scale, error)
    results["q_error_max_pct"] = abs(worst[1])
    results["q_error_max_scale"] = worst[0]
    return results


def main():
    try:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path} ({error.strerror})") from None
        row = prediction.from_environment(sizing_record.predictions_path())
        for name, value in figures(simulated(text), row).items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"q_span_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, prediction.PredictionError, sizing_record.RecordError) as error:
        print(f"q_span_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
