"""SNDR, ENOB and SFDR of a coherent sine record of 10-bit codes."""

import argparse
import cmath
import math
import os
import sys

BITS = 10
SAMPLES = 4096


class RunError(Exception):
    pass


def read_codes(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    codes = []
    for number, line in enumerate(lines, start=1):
        try:
            code = int(line)
        except ValueError:
            raise RunError(f"{path}:{number}: not a whole code: {line!r}") from None
        if not 0 <= code < 2**BITS:
            raise RunError(f"{path}:{number}: code {code} lies outside 0 to {2**BITS - 1}")
        codes.append(code)
    if len(codes) != SAMPLES:
        raise RunError(f"{path} holds {len(codes)} codes, not {SAMPLES}")
    return codes


def fft(values):
    count = len(values)
    if count == 1:
        return [complex(values[0])]
    even = fft(values[0::2])
    odd = fft(values[1::2])
    turned = [cmath.exp(-2j * math.pi * index / count) * odd[index] for index in range(count // 2)]
    return [low + high for low, high in zip(even, turned)] + [low - high for low, high in zip(even, turned)]


def bin_powers(codes):
    """Power of bins 0 to N/2, each negative-frequency bin folded onto its positive twin."""
    count = len(codes)
    power = [abs(value) ** 2 for value in fft(codes)]
    folded = [power[0]]
    folded += [power[index] + power[count - index] for index in range(1, count // 2)]
    folded.append(power[count // 2])
    return folded


def figures(codes, cycles):
    """(SNDR, ENOB, SFDR) in dB, bits and dB, without window because the record is coherent."""
    powers = bin_powers(codes)
    if not 0 < cycles < len(powers) - 1:
        raise RunError(f"{cycles} cycles do not fit a record of {len(codes)} samples")

    # signal and the rest, dc left out
    signal = powers[cycles]
    others = powers[1:cycles] + powers[cycles + 1:]
    largest = max(range(1, len(powers)), key=lambda index: powers[index])
    if largest != cycles:
        raise RunError(f"bin {largest} is larger than the signal bin {cycles}")

    noise = sum(others)
    spur = max(others)
    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    enob = (sndr - 1.76) / 6.02
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    return sndr, enob, sfdr


def main(arguments):
    parser = argparse.ArgumentParser(prog="spectrum.py", description=__doc__)
    parser.add_argument("codes", help="one code a line, in SIGNOFF_DIR")
    parser.add_argument("--cycles", type=int, default=2039, help="sine cycles in the record")
    options = parser.parse_args(arguments)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.codes)
    sndr, enob, sfdr = figures(read_codes(path), options.cycles)
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {enob:.4f}")
    print(f"sfdr_db = {sfdr:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        sys.exit(1)
