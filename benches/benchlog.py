import math
import re

BOLTZMANN_PER_CHARGE = 8.617333262e-5
LEAST_POINTS = 5

# A value as ngspice prints it: name = value, the name maybe prefixed by its plot (const., ac1.)
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def read_values(text, names):
    """The last value printed under each name; a missing or unreadable one is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{name} is missing from the bench's log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {found[name]} is not finite")
    return values


def read_points(text, tag, least=LEAST_POINTS):
    """The (frequency, magnitude) pairs echoed on lines that start with tag, in rising frequency."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            pair = tuple(float(word) for word in words[1:])
        except ValueError:
            pair = ()
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair) or pair[0] <= 0 or pair[1] < 0:
            raise BenchError(f"line {number} is not a frequency and a magnitude: {line.strip()}")
        if points and pair[0] <= points[-1][0]:
            raise BenchError(f"line {number}: the frequency {words[1]} does not rise")
        points.append(pair)
    if len(points) < least:
        raise BenchError(f"the log holds {len(points)} {tag} lines, fewer than {least}")
    return points


def thermal_voltage(celsius):
    return BOLTZMANN_PER_CHARGE * (celsius + 273.15)
