"""Generates the datasheet's plots: doc/wake.png from a conversion run's wake.raw (run by make plots)."""

import array
import sys
from pathlib import Path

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


def main(arguments):
    if len(arguments) != 2:
        raise RunError("usage: datasheet_plots.py WAKE_RAW PNG")
    wake_plot(*arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        sys.exit(f"datasheet_plots.py: {error}")
