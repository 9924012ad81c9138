"""Generates the datasheet's plots (run by make plots): doc/wake.png from a conversion run's wake.raw,
doc/spectrum.png from a dynamic run's codes.txt and doc/linearity.png from a linearity run's transitions.txt."""

import argparse
import array
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench  # noqa: E402
import spectrum  # noqa: E402
import transfer  # noqa: E402

SAMPLE_RATE = 1e6
FLOOR_DB = -160
WAKE_SIGNALS = ("v(pd)", "v(xadc.tsmp)", "v(valid)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.vcm)")
WAKE_END = 3e-6


class RunError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing and line[:1] in (" ", "\t"):
            words = line.split()
            if len(words) >= 2:
                names.append(words[1])
            continue
        listing = False
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RunError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RunError(f"{path} has no variable or point count") from None
    if len(names) != count:
        raise RunError(f"{path} lists {len(names)} variables, header says {count}")

    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RunError(f"{path} holds {len(body) // (8 * count)} of {points} points")
    values.frombytes(body[:8 * count * points])
    if sys.byteorder != "little":
        values.byteswap()
    return {name: list(values[index::count]) for index, name in enumerate(names)}


def window(vectors, end):
    """The vectors up to time end, with time in microseconds."""
    time = vectors["time"]
    kept = sum(1 for value in time if value <= end)
    if kept < 2:
        raise RunError(f"the run ends before {end * 1e6:g} us")
    shown = {name: values[:kept] for name, values in vectors.items()}
    shown["time"] = [value * 1e6 for value in shown["time"]]
    return shown


def wake_plot(raw, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = read_raw(raw)
    missing = [name for name in ("time",) + WAKE_SIGNALS if name not in vectors]
    if missing:
        raise RunError(f"{raw} lacks {', '.join(missing)}")
    shown = window(vectors, WAKE_END)
    time = shown["time"]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 4.8),
                                gridspec_kw={"height_ratios": [1, 1, 1, 3]})
    for axis, name, label in zip(axes, WAKE_SIGNALS[:3], ("pd", "tsmp", "valid")):
        axis.plot(time, shown[name], color="black", linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_yticks([0, 1.8])
        axis.set_ylim(-0.3, 2.1)

    plates = axes[3]
    plates.plot(time, shown["v(xadc.topp)"], linewidth=0.7, label="topp")
    plates.plot(time, shown["v(xadc.topn)"], linewidth=0.7, label="topn")
    plates.plot(time, shown["v(xadc.vcm)"], linewidth=1.2, color="black", label="vcm")
    plates.set_ylabel("V")
    plates.set_xlabel("time (us)")
    plates.legend(loc="lower right", fontsize=8, frameon=False)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    plates.set_xlim(0, WAKE_END * 1e6)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def spectrum_points(path, cycles=model_bench.CYCLES):
    """Frequencies (kHz) of bins 1 to N/2, their power in dB relative to the signal bin, and the SNDR (dB)."""
    try:
        codes = spectrum.read_codes(path)
        sndr, _, _ = spectrum.figures(codes, cycles)
    except spectrum.RunError as error:
        raise RunError(str(error)) from None
    powers = spectrum.bin_powers(codes)
    signal = powers[cycles]
    frequencies = [index * SAMPLE_RATE / len(codes) / 1e3 for index in range(1, len(powers))]
    relative = [max(10 * math.log10(power / signal), FLOOR_DB) if power > 0 else FLOOR_DB for power in powers[1:]]
    return frequencies, relative, sndr


def linearity_points(path):
    """DNL of codes 1 to 1022 and INL at the lower edges of codes 1 to 1023, in LSB, by code."""
    try:
        dnl, inl, _ = transfer.nonlinearity(transfer.read_levels(path))
    except transfer.RunError as error:
        raise RunError(str(error)) from None
    return dict(zip(range(1, len(dnl) + 1), dnl)), dict(zip(range(1, len(inl) + 1), inl))


def spectrum_plot(codes, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, relative, sndr = spectrum_points(codes)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequencies, relative, color="black", linewidth=0.5)
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB relative to the signal")
    tone = model_bench.CYCLES * SAMPLE_RATE / spectrum.SAMPLES / 1e3
    axis.set_title(f"model at {corner}: {tone:.1f} kHz, {spectrum.SAMPLES:,} samples, SNDR {sndr:.3f} dB",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=8)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def linearity_plot(levels, png, corner, sample):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dnl, inl = linearity_points(levels)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    for axis, values, label in zip(axes, (dnl, inl), ("DNL", "INL")):
        worst = max(abs(value) for value in values.values())
        axis.plot(list(values), list(values.values()), color="black", linewidth=0.5)
        axis.set_ylabel(f"{label} (LSB)")
        axis.set_title(f"{label}, worst {worst:.3f} LSB", fontsize=9, loc="left")
        axis.set_ylim(-max(0.25, 1.2 * worst), max(0.25, 1.2 * worst))
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, 2**transfer.BITS)
    figure.suptitle(f"model at {corner}, mismatch sample {sample}", fontsize=10)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    plots = parser.add_subparsers(dest="plot", required=True)
    wake = plots.add_parser("wake", help="wake-up from a conversion run's wake.raw")
    wake.add_argument("raw")
    wake.add_argument("png")
    dynamic = plots.add_parser("spectrum", help="spectrum from a dynamic run's codes.txt")
    dynamic.add_argument("codes")
    dynamic.add_argument("png")
    dynamic.add_argument("--corner", required=True)
    linearity = plots.add_parser("linearity", help="DNL and INL from a linearity run's transitions.txt")
    linearity.add_argument("levels")
    linearity.add_argument("png")
    linearity.add_argument("--corner", required=True)
    linearity.add_argument("--sample", type=int, required=True)
    options = parser.parse_args(arguments)

    if options.plot == "wake":
        wake_plot(options.raw, options.png)
    elif options.plot == "spectrum":
        spectrum_plot(options.codes, options.png, options.corner)
    else:
        linearity_plot(options.levels, options.png, options.corner, options.sample)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        sys.exit(f"datasheet_plots.py: {error}")
