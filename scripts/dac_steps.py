"""Worst signed step error of the DAC bits, from the gains that tb/dac_nodes.sp prints."""

import math
import os
import re
import sys

WEIGHTS = {"b8": 256, "b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "lsb": 1}


class RunError(Exception):
    pass


def read_gains(text):
    """Each bit's signed gain, step / (expected sign x weight x LSB), as printed by the deck."""
    found = {}
    for name, value in re.findall(r"^gain_(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if name not in WEIGHTS:
            continue
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"gain_{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise RunError(f"gain_{name} is not finite")
        if name in found:
            raise RunError(f"gain_{name} is printed twice")
        found[name] = number
    missing = [name for name in WEIGHTS if name not in found]
    if missing:
        raise RunError("no gain for " + ", ".join(missing))
    return found


def step_errors(gains):
    """Each bit's error in LSB against its weight times the full-scale gain.

    The full-scale gain is the weighted mean of the bit gains, the attenuation that the input sees
    too, so it cancels. A DAC whose full-scale step is not positive gets the whole range as error.
    """
    total = sum(WEIGHTS.values())
    full_scale = sum(WEIGHTS[name] * gain for name, gain in gains.items()) / total
    if full_scale <= 0:
        return {name: -float(total) for name in gains}
    return {name: WEIGHTS[name] * (gain / full_scale - 1) for name, gain in gains.items()}


def worst(errors):
    """The error of largest magnitude, with its sign; the first one on a tie."""
    return max(errors.values(), key=abs)


def main(arguments):
    if len(arguments) != 1:
        raise RunError("usage: dac_steps.py LOG (the deck's output, in SIGNOFF_DIR)")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments[0])
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    errors = step_errors(read_gains(text))
    for name, error in errors.items():
        print(f"step_error_{name}_lsb = {error:.5f}")
    print(f"step_error_lsb = {worst(errors):.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"dac_steps.py: {error}", file=sys.stderr)
        sys.exit(1)
