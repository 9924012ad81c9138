"""Breakpoints that bound the time step while the comparator decides, for the converter decks,
and at the clock edges on which the gate view's flip-flops switch."""

import argparse
import os
import re
import sys
from pathlib import Path

import codes

ROOT = Path(__file__).resolve().parents[1]
CLOCK_DECK = ROOT / "benches/converter.inc"
LEVELS_DECK = ROOT / "benches/levels.inc"
OUTPUT = ROOT / "benches/decision_steps.inc"
INCLUDE_LINE = ".include $ROOT/benches/decision_steps.inc"
HALF_INCLUDE_LINE = ".include $ROOT/build/step/decision_steps.inc"
EDGE_OUTPUT = ROOT / "benches/clock_steps.inc"
EDGE_INCLUDE_LINE = ".include $ROOT/benches/clock_steps.inc"
EDGE_HALF_INCLUDE_LINE = ".include $ROOT/build/step/clock_steps.inc"

CONVERSIONS = 8
CYCLES = 16
DECISION_CYCLES = range(5, 15)
# two synchroniser flops and a wait of 16 cycles: cycle 0 of the first conversion
# starts on the 18th rising clock edge after the release of pd
FIRST_TRACK_EDGE = 18
WINDOW = 8e-9
SPACING = 0.4e-9
# the gate view's flip-flops switch within about 1.5 ns of the start of a clock edge
EDGE_WINDOW = 2e-9
# the negative-edge flop that sets the sampling instant switches on the falling edge of this cycle
SAMPLING_CYCLE = 4
# a release this close to a rising clock edge could be seen on either side of it
RELEASE_MARGIN = 5e-9

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DeckError(Exception):
    pass


def number(word):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not found:
        raise DeckError(f"not a plain number: {word}")
    return float(found.group(1)) * UNITS[found.group(2)]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None


def source_arguments(path, name, shape):
    """Arguments of the pulse or pwl of the source called name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", read(path))
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+{shape}\s*\(([^)]*)\)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise DeckError(f"{Path(path).name} has no {shape} source {name}")
    return found.group(1).split()


def clock(path=CLOCK_DECK):
    """(delay, rise, width, period) of the clock pulse."""
    words = source_arguments(path, "vclk", "pulse")
    if len(words) != 7:
        raise DeckError(f"clock pulse has {len(words)} arguments, not 7")
    delay, rise, fall, width, period = (number(word) for word in words[2:])
    if min(rise, fall, width) <= 0 or period <= rise + fall + width:
        raise DeckError("clock pulse is not a clock")
    return delay, rise, width, period


def release(path=LEVELS_DECK):
    """Midpoint of the falling edge of pd, the last step of its pwl."""
    words = source_arguments(path, "vpd", "pwl")
    if len(words) < 4 or len(words) % 2:
        raise DeckError("pd pwl is not a list of time and value pairs")
    times = [number(word) for word in words[0::2]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DeckError("pd pwl times do not increase")
    return (times[-2] + times[-1]) / 2


def first_edge(delay, rise, period, released):
    """Index of the first rising clock edge after the release of pd."""
    midpoint = delay + rise / 2
    edge = 0
    while midpoint + edge * period <= released:
        edge += 1
    if midpoint + edge * period - released < RELEASE_MARGIN:
        raise DeckError("pd is released too close to a rising clock edge")
    return edge


def windows(delay, rise, width, period, released, conversions=CONVERSIONS):
    """Start of each window: the falling clock edge of every decision cycle."""
    first = first_edge(delay, rise, period, released) + FIRST_TRACK_EDGE - 1
    starts = []
    for conversion in range(conversions):
        for cycle in DECISION_CYCLES:
            rising = first + conversion * CYCLES + cycle
            starts.append(delay + rising * period + rise + width)
    return starts


def bench_windows():
    return windows(*clock(), release())


def edges(delay, rise, width, period, released, conversions=CONVERSIONS):
    """Start of each clock edge on which a flip-flop of the logic switches: every rising edge from
    the first after the release to the one that ends the last conversion, and the falling edge of
    the sampling cycle of each conversion."""
    edge = first_edge(delay, rise, period, released)
    first = edge + FIRST_TRACK_EDGE - 1
    starts = [delay + rising * period for rising in range(edge, first + conversions * CYCLES + 1)]
    starts += [delay + (first + conversion * CYCLES + SAMPLING_CYCLE) * period + rise + width
               for conversion in range(conversions)]
    return sorted(starts)


def bench_edges():
    return edges(*clock(), release())


def points(starts, window=WINDOW, spacing=SPACING):
    steps = round(window / spacing)
    if steps < 1 or abs(steps * spacing - window) > 1e-15:
        raise DeckError("the window must be a whole number of spacings")
    found = []
    for start in starts:
        found.extend(start + step * spacing for step in range(steps + 1))
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise DeckError("windows overlap")
    return found


def include(times, spacing):
    lines = [
        "* generated by scripts/decision_steps.py from benches/converter.inc and benches/levels.inc, do not edit",
        f"* breakpoints every {spacing * 1e9:g} ns for {WINDOW * 1e9:g} ns from the falling clock edge of every decision cycle",
        "* each step after a breakpoint starts at a tenth of the spacing, which holds every step in a window",
        "* to about half of the spacing while the latch resolves; nothing else is on the node",
    ]
    return "\n".join(lines + source("vdecision_steps decision_steps", times)) + "\n"


def edge_include(times, spacing):
    lines = [
        "* generated by scripts/decision_steps.py from benches/converter.inc and benches/levels.inc, do not edit",
        f"* breakpoints every {spacing * 1e9:g} ns for {EDGE_WINDOW * 1e9:g} ns from the start of every rising clock edge after the",
        "* release and of the falling edge of each sampling cycle, so that no flip-flop of the gate view switches",
        "* under a step of more than about half of the spacing; nothing else is on the node",
    ]
    return "\n".join(lines + source("vclock_steps clock_steps", times)) + "\n"


def source(name, times):
    words = ["0 0"] + [f"{time * 1e9:.4f}n 0" for time in times]
    body = []
    for index in range(0, len(words), 8):
        body.append((f"{name} 0 pwl(" if index == 0 else "+ ") + " ".join(words[index:index + 8]))
    body[-1] += ")"
    return body


def halve(text):
    """The deck at half its time step and half the breakpoint spacing, saving the latch clock."""
    lines = text.split("\n")
    trans = [index for index, line in enumerate(lines) if re.fullmatch(r"tran(\s+\S+){2,4}", line.strip())]
    includes = [index for index, line in enumerate(lines) if line.strip() == INCLUDE_LINE]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(trans) != 1 or len(includes) != 1 or len(ends) != 1:
        raise DeckError("the deck needs exactly one tran line, one breakpoint include and one .endc")
    words = lines[trans[0]].split()
    words[1] = f"{number(words[1]) / 2 * 1e9:g}n"
    if len(words) == 5:
        words[4] = f"{number(words[4]) / 2 * 1e9:g}n"
    lines[0] += ", half time step"
    lines[includes[0]] = HALF_INCLUDE_LINE
    lines = [EDGE_HALF_INCLUDE_LINE if line.strip() == EDGE_INCLUDE_LINE else line for line in lines]
    lines[trans[0]] = "save v(clk) v(xadc.latch_clk) v(xadc.cmp)\n" + " ".join(words)
    lines[ends[0]] = ("set wr_singlescale\nset wr_vecnames\n"
                      "wrdata timing.txt v(dvdd) v(clk) v(xadc.latch_clk) v(xadc.cmp)\n.endc")
    return "\n".join(lines)


def check(table, starts, window=WINDOW):
    """Figures of the latch clock and the decisions against the windows."""
    time = codes.column(table, "time")
    half = codes.half_supply(table)
    latch = codes.column(table, "v(xadc.latch_clk)")
    decision = codes.column(table, "v(xadc.cmp)")
    rises = codes.crossings(time, latch, half, rising=True)
    if not rises:
        raise codes.RunError("the latch clock never rises")
    # the set-reset latch may settle once at power-up, before any decision
    flips = [when for when in codes.crossings(time, decision, half, rising=True)
             + codes.crossings(time, decision, half, rising=False) if when > rises[0]]

    def window_of(when):
        return next((start for start in starts if start <= when <= start + window), None)

    inside = [when - window_of(when) for when in rises if window_of(when) is not None]
    decided = [when - window_of(when) for when in flips if window_of(when) is not None]
    steps = [later - earlier for earlier, later in zip(time, time[1:])
             if window_of(earlier) is not None and window_of(later) == window_of(earlier)]
    return {
        "latch_pulses": len(rises),
        "latch_outside": len(rises) - len(inside),
        "windows_missed": sum(1 for start in starts if not any(start <= when <= start + window for when in rises)),
        "latch_delay_ns": max(inside, default=window) * 1e9,
        "decisions_outside": len(flips) - len(decided),
        "decision_delay_ns": max(decided, default=0) * 1e9,
        "window_step_ns": max(steps, default=window) * 1e9,
    }


def main(arguments):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("include", help="write the breakpoint source")
    make.add_argument("output", nargs="?", type=Path, default=OUTPUT)
    make.add_argument("--half", action="store_true", help="half the breakpoint spacing")
    clock_edges = commands.add_parser("edges", help="write the clock-edge breakpoint source of the gate view")
    clock_edges.add_argument("output", nargs="?", type=Path, default=EDGE_OUTPUT)
    clock_edges.add_argument("--half", action="store_true", help="half the breakpoint spacing")
    deck = commands.add_parser("deck", help="write a converter deck at half its time step")
    deck.add_argument("input", type=Path)
    deck.add_argument("output", type=Path)
    timing = commands.add_parser("check", help="print the latch clock against the windows")
    timing.add_argument("table")
    options = parser.parse_args(arguments)

    if options.command == "include":
        spacing = SPACING / 2 if options.half else SPACING
        options.output.write_text(include(points(bench_windows(), spacing=spacing), spacing))
    elif options.command == "edges":
        spacing = SPACING / 2 if options.half else SPACING
        options.output.write_text(edge_include(points(bench_edges(), window=EDGE_WINDOW, spacing=spacing), spacing))
    elif options.command == "deck":
        options.output.write_text(halve(read(options.input)))
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.table
        for name, value in check(codes.read_table(path), bench_windows()).items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DeckError, codes.RunError) as error:
        print(f"decision_steps.py: {error}", file=sys.stderr)
        sys.exit(1)
