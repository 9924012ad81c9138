"""DNL, INL and missing codes of a 10-bit transfer curve from its transition levels."""

import math
import os
import sys

BITS = 10
TRANSITIONS = 2**BITS - 1


class RunError(Exception):
    pass


def read_levels(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    levels = []
    for number, line in enumerate(lines, start=1):
        try:
            level = float(line)
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(level):
            raise RunError(f"{path}:{number}: level not finite")
        levels.append(level)
    if len(levels) != TRANSITIONS:
        raise RunError(f"{path} holds {len(levels)} levels, not {TRANSITIONS}")
    return levels


def nonlinearity(levels):
    """Signed DNL of codes 1 to 1022 and end-point INL at transitions 1 to 1023, both in LSB.

    The LSB is the mean width between the first and last transitions, so a gain error shows in
    neither figure. levels[0] is the transition from code 0 to code 1.
    """
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise RunError("the last transition does not lie above the first")
    widths = [upper - lower for lower, upper in zip(levels, levels[1:])]
    dnl = [width / lsb - 1 for width in widths]
    inl = [(level - levels[0]) / lsb - index for index, level in enumerate(levels)]
    return dnl, inl, widths


def summary(levels):
    """(worst |DNL|, worst |INL|, missing codes); a code of no width or a reversed pair is missing."""
    dnl, inl, widths = nonlinearity(levels)
    missing = sum(1 for width in widths if width <= 0)
    return max(abs(value) for value in dnl), max(abs(value) for value in inl), missing


def main(arguments):
    if len(arguments) != 1:
        raise RunError("usage: transfer.py LEVELS (one transition level a line in LSB, in SIGNOFF_DIR)")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments[0])
    dnl, inl, missing = summary(read_levels(path))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"missing_codes = {missing}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"transfer.py: {error}", file=sys.stderr)
        sys.exit(1)
