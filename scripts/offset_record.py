#!/usr/bin/env python3
"""Write the comparator's mismatch record from the sample runs of make offset.

python3 scripts/offset_record.py RUNS OUTPUT

RUNS holds one folder per sample, named CORNER_sample_N, each with the deck (run.sp) and its log (run.log).
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("offset_mv", "latch_offset_mv", "attenuation")


class RecordError(Exception):
    pass


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise RecordError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{name} = {found[0]} is not finite")
    return value


def sample(folder):
    """Seed and figures of one sample, which must have kept its offset inside the search."""
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise RecordError(f"{folder}: {error.strerror}") from None
    seeds = re.findall(r"(?m)^\.option seed=(\d+)", deck)
    if len(seeds) != 1:
        raise RecordError(f"{folder}: no single seed in the deck")
    try:
        values = {name: figure(log, name) for name in FIGURES}
        if figure(log, "sign_ok") != 1:
            raise RecordError("the offset lies outside the search")
    except RecordError as error:
        raise RecordError(f"{folder}: {error}") from None
    return int(seeds[0]), values


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise RecordError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def collect(runs):
    record = {}
    for folder in sorted(Path(runs).glob("*_sample_*")):
        corner = folder.name.rsplit("_sample_", 1)[0]
        seed, values = sample(folder)
        record.setdefault(corner, []).append((seed, values))
    missing = [corner for corner in CORNERS if corner not in record]
    if missing:
        raise RecordError(f"{runs}: no samples at {', '.join(missing)}")
    return {corner: sorted(record[corner]) for corner in CORNERS}


def table(record):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Seed"]
    lines += [f"     - {corner}, converter input (mV)" for corner in CORNERS]
    lines += [f"     - {corner}, latch alone (mV)" for corner in CORNERS]
    seeds = sorted({seed for samples in record.values() for seed, _ in samples})
    for seed in seeds:
        row = {corner: dict(record[corner]).get(seed) for corner in CORNERS}
        lines.append(f"   * - {seed}")
        for name in ("offset_mv", "latch_offset_mv"):
            for corner in CORNERS:
                lines.append(f"     - {row[corner][name]:.3f}" if row[corner] else "     -")
    return lines


def summary(record):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"] + [f"     - {corner}" for corner in CORNERS]
    rows = [("samples", lambda values: f"{len(values)}", "offset_mv")]

    for name, label in (("offset_mv", "offset at the converter input"), ("latch_offset_mv", "latch alone, at its input")):
        rows.append((f"{label}, mean (mV)", lambda values: f"{statistics(values)[0]:.3f}", name))
        rows.append((f"{label}, sigma (mV)", lambda values: f"{statistics(values)[1]:.3f}", name))
        rows.append((f"{label}, largest magnitude (mV)", lambda values: f"{max(map(abs, values)):.3f}", name))
    rows.append(("top-plate attenuation, mean", lambda values: f"{statistics(values)[0]:.4f}", "attenuation"))
    for label, form, name in rows:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            lines.append(f"     - {form([values[name] for _, values in record[corner]])}")
    return lines


def document(record):
    lines = [".. typed out by scripts/offset_record.py from the sample runs of make offset", "",
             "Comparator mismatch record", "==========================", "",
             "Every figure comes from ``comparator_offset`` with ``cdac`` extracted from its layout and the other blocks as schematics, one fixed-seed mismatch sample a run.",
             "The offset is the input ``vinp - vinn`` at which the first decision after sampling changes, so it is referred to",
             "the converter input through the DAC's top plates. The latch alone is a second ``latch`` in the same run, driven",
             "through 100 kohm at the preamplifier's output common mode, with its own mismatch draw. Sigma is the sample",
             "standard deviation.", "", "Summary", "-------", ""]
    lines += summary(record) + ["", "Samples", "-------", ""] + table(record)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        text = document(collect(argv[1]))
    except RecordError as error:
        raise SystemExit(f"offset record: {error}")
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
