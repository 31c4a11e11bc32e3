import math
import os
import sys
from pathlib import Path

import benchlog
from benchlog import BenchError

BAND = 0.10
FILES = {"settle_ms": "startup_ramp.txt", "settle_zero_ms": "startup_zero.txt"}
SIGNALS = ("ib_na", "idd_na")  # the columns that the deck writes, in order
OPERATING_POINT = tuple(signal.replace("_na", "_dc_na") for signal in SIGNALS)


def read_waves(path):
    """Time and one list of values for each signal, from ngspice's wrdata columns (time value time value)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path} ({error})") from None
    times, waves = [], {name: [] for name in SIGNALS}
    for number, line in enumerate(text.splitlines(), 1):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != 2 * len(SIGNALS):
            raise BenchError(f"{path} line {number} has {len(cells)} columns, not {2 * len(SIGNALS)}")
        try:
            numbers = [float(cell) for cell in cells]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        if any(numbers[0] != numbers[2 * k] for k in range(len(SIGNALS))):
            raise BenchError(f"{path} line {number}: the signals are not on one time axis")
        if times and numbers[0] <= times[-1]:
            raise BenchError(f"{path} line {number}: time does not increase")
        times.append(numbers[0])
        for k, name in enumerate(SIGNALS):
            waves[name].append(numbers[2 * k + 1])
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    return times, waves


# The final value is the block's operating point, not the run's last sample: on its way up the channel
# can rest for tens of milliseconds in a state that is nearly flat but is not the operating point.
def settle_time(times, values, final, what, band=BAND):
    """The time of the first sample from which the values stay within band of final."""
    if final <= 0:
        raise BenchError(f"the final value {final:g} of {what} must be positive")
    if abs(values[-1] - final) > band * final:
        raise BenchError(f"{what} ends at {values[-1]:.4g}, {100.0 * (values[-1] / final - 1.0):+.1f}% from its "
                         f"operating point of {final:.4g}: the run ends before the block settles")
    settled = times[0]
    for index, value in enumerate(values[:-1]):
        if abs(value - final) > band * final:
            settled = times[index + 1]
    return settled


# The slower of the two signals is the figure; the other is printed beside it.
def worst(times_by_signal):
    name = max(times_by_signal, key=lambda key: (times_by_signal[key], key))
    return name, times_by_signal[name]


def figures(folder, operating_point):
    found = {}
    for figure, file in FILES.items():
        times, waves = read_waves(Path(folder) / file)
        settles = {signal: settle_time(times, waves[signal], operating_point[name], f"{signal} in {file}")
                   for signal, name in zip(SIGNALS, OPERATING_POINT)}
        name, value = worst(settles)
        found[figure] = 1e3 * value
        stem = figure.removesuffix("_ms")
        for signal in SIGNALS:
            found[f"{stem}_{signal.removesuffix('_na')}_ms"] = 1e3 * settles[signal]
        found[f"{stem}_ib_final_na"] = waves["ib_na"][-1]
        found[f"{stem}_idd_final_na"] = waves["idd_na"][-1]
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        try:
            text = (folder / "run.log").read_text()
        except OSError as error:
            raise BenchError(f"cannot read {folder / 'run.log'} ({error.strerror})") from None
        operating_point = benchlog.read_values(text, OPERATING_POINT)
        for name, value in figures(folder, operating_point).items():
            print(f"{name} = {value:.6g}")
    except KeyError as missing:
        print(f"startup_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
