"""Codes of a conversion run, read from an ngspice wrdata table."""

import math
import os
import sys

BITS = 10


class RunError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise RunError(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RunError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RunError(f"{path}: time does not increase")
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise RunError(f"the table has no column {name}")


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold(t) in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - threshold[index - 1]
        after = values[index] - threshold[index]
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise RunError(f"time {when:g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def half_supply(table):
    return [level / 2 for level in column(table, "v(dvdd)")]


def conversions(table):
    """(time valid rose, code) for each valid pulse, data read as valid falls."""
    time = column(table, "time")
    half = half_supply(table)
    valid = column(table, "v(valid)")
    data = [column(table, f"v(data_{bit})") for bit in range(BITS)]
    rises = crossings(time, valid, half, rising=True)
    falls = crossings(time, valid, half, rising=False)
    found = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        if fall is None:
            break
        threshold = value_at(time, half, fall)
        code = sum(1 << bit for bit, levels in enumerate(data) if value_at(time, levels, fall) > threshold)
        found.append((rise, code))
    return found


def release(table):
    time = column(table, "time")
    falls = crossings(time, column(table, "v(pd)"), half_supply(table), rising=False)
    if not falls:
        raise RunError("pd is never released")
    return falls[0]


def judge(found, expected, released, limit=2):
    """Worst error over the levels, and the time from release to the first code within limit."""
    if len(found) != len(expected):
        raise RunError(f"{len(found)} conversions, {len(expected)} levels")
    errors = [abs(code - level) for (_, code), level in zip(found, expected)]
    good = [when for (when, _), error in zip(found, errors) if error <= limit]
    wake = good[0] - released if good else math.inf
    return max(errors), wake


def parse_levels(text):
    try:
        levels = [int(word) for word in text.split(",")]
    except ValueError:
        raise RunError(f"levels must be whole codes, not {text!r}") from None
    if not levels or not all(0 <= level < 2**BITS for level in levels):
        raise RunError(f"levels must lie in 0 to {2**BITS - 1}")
    return levels


def main(arguments):
    if len(arguments) != 2:
        raise RunError("usage: codes.py TABLE LEVELS (comma-separated codes)")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments[0])
    levels = parse_levels(arguments[1])
    table = read_table(path)
    found = conversions(table)
    for number, (when, code) in enumerate(found, start=1):
        print(f"code_{number} = {code}")
    error, wake = judge(found, levels, release(table))
    print(f"error_lsb = {error}")
    print(f"wake_us = {wake * 1e6:.4f}" if math.isfinite(wake) else "wake_us = 1e9")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"codes.py: {error}", file=sys.stderr)
        sys.exit(1)
