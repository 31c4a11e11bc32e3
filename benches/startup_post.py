import math
import os
import sys
from pathlib import Path

from benchlog import BenchError

BAND = 0.10
FILES = {"settle_ms": "startup_ramp.txt", "settle_zero_ms": "startup_zero.txt"}
SIGNALS = ("ib_na", "idd_na")  # the columns that the deck writes, in order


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


def settle_time(times, values, band=BAND):
    """The time of the first sample from which the values stay within band of the last one."""
    final = values[-1]
    if final <= 0:
        raise BenchError(f"the final value {final:g} must be positive")
    settled = times[0]
    for index, value in enumerate(values[:-1]):
        if abs(value - final) > band * final:
            settled = times[index + 1]
    return settled


# The slower of the two signals is the figure; the other is printed beside it.
def worst(times_by_signal):
    name = max(times_by_signal, key=lambda key: (times_by_signal[key], key))
    return name, times_by_signal[name]


def figures(folder):
    found = {}
    for figure, file in FILES.items():
        times, waves = read_waves(Path(folder) / file)
        settles = {name: settle_time(times, waves[name]) for name in SIGNALS}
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
        for name, value in figures(os.environ["SIGNOFF_DIR"]).items():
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
