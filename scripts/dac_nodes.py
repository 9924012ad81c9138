#!/usr/bin/env python3
"""Type out tb/dac_nodes.sp, the capacitor DAC bench with one kit buffer on every control."""

import pathlib

PERIOD = 62.5
SAMPLE = 100.0
SMP_DELAY = 2.0
RESET_DELAY = 4.0
EDGE = 1.0
SETTLE_WINDOW = 60.0
VCM = 0.95
NODES = range(17, -1, -1)

# decisions D9 .. D1 that pick the direction of bit 8 .. bit 1 and the LSB unit
DECISIONS = [1, 0, 1, 0, 1, 0, 1, 0, 1]
STEPS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "lsb"]
WEIGHTS = [256, 128, 64, 32, 16, 8, 4, 2, 1]


def high(index):
    return 10 <= index <= 17 or index == 0


def edges():
    """Times and levels of every control, as lists of (time, level) after the initial level."""
    changes = {}

    def add(name, time, level):
        changes.setdefault(name, []).append((time, level))

    reset = SAMPLE + RESET_DELAY
    for side in "pn":
        for index in NODES:
            if high(index):
                add(f"up_b_{side}_{index}", reset, 0)
            else:
                add(f"down_{side}_{index}", reset, 1)

    for number, (decision, name) in enumerate(zip(DECISIONS, STEPS)):
        time = SAMPLE + PERIOD * (number + 1)
        if name == "lsb":
            side = "p" if decision else "n"
            add(f"down_{side}_1", time, 0)
            add(f"up_b_{side}_1", time, 0)
            continue
        bit = 8 - number
        raised, lowered = ("p", "n") if decision else ("n", "p")
        add(f"down_{raised}_{bit + 1}", time, 0)
        add(f"up_b_{raised}_{bit + 1}", time, 0)
        add(f"up_b_{lowered}_{bit + 9}", time, 1)
        add(f"down_{lowered}_{bit + 9}", time, 1)
    return changes


def pwl(initial, changes):
    if not changes:
        return f"dc {{{initial}}}"
    points = [f"0 {{{initial}}}"]
    level = initial
    for time, new in changes:
        points.append(f"{time:g}n {{{level}}}")
        points.append(f"{time + EDGE:g}n {{{new}}}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck():
    dvdd, zero = "dvdd", "0"
    level = {0: zero, 1: dvdd}
    lines = ["capacitor DAC steps, settling and reference charge per node", "",
             ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             "* the sampler drives the bottom plates; a configuration that lists it simulates its own",
             ".include ../build/cells/sampler.spice", ""]

    # never call the reference node vref: ngspice replaces a node named like a .param
    # from the 100th position of a subcircuit line on, and it is the 111th on cdac's
    lines += ["* supplies and reference",
              "vavdd avdd_src 0 {vdd}", "ravdd avdd_src avdd 1",
              "vdvdd dvdd_src 0 {dvdd}", "rdvdd dvdd_src dvdd 1",
              "vavss avss 0 0", "vdvss dvss 0 0",
              "vvref vref_src 0 {vref}", "rvref vref_src reference 10", ""]

    lines += ["* inputs at mid-scale, vcm standing in for the bias output at its 0.9 to 1.0 V",
              "vinp vinp_src 0 {vref/2}", "rinp vinp_src vinp 100",
              "vinn vinn_src 0 {vref/2}", "rinn vinn_src vinn 100",
              f"vvcm vcm_src 0 {VCM:g}", "rvcm vcm_src vcm 100", ""]

    lines += ["* preamplifier input, estimated", "cloadp topp avss 20f", "cloadn topn avss 20f", ""]

    controls = edges()
    sampler = {
        "tsmp": (1, [(SAMPLE, 0)]),
        "smp": (1, [(SAMPLE + SMP_DELAY, 0)]),
        "smp_b": (0, [(SAMPLE + SMP_DELAY, 1)]),
    }
    names = list(sampler)
    for side in "pn":
        names += [f"up_b_{side}_{i}" for i in NODES] + [f"down_{side}_{i}" for i in NODES]

    lines.append("* controls through kit buffers, as the logic drives them")
    for name in names:
        if name in sampler:
            initial, changes = sampler[name]
        else:
            initial = 1 if name.startswith("up_b") else 0
            changes = controls.get(name, [])
        drive = pwl(level[initial], [(t, level[v]) for t, v in changes])
        lines += [f"v{name} {name}_src 0 {drive}",
                  f"r{name} {name}_src {name}_in 50",
                  f"xbuf_{name} {name}_in dvss dvss dvdd dvdd {name} sky130_fd_sc_hd__buf_2"]
    lines.append("")

    bottoms = [f"bot{side}_{i}" for side in "pn" for i in NODES]
    lines += ["xsampler vinp vinn vcm topp topn smp smp_b tsmp " + " ".join(bottoms) + " avdd avss sampler"]
    gates = []
    for side in "pn":
        gates += [f"up_b_{side}_{i}" for i in NODES] + [f"down_{side}_{i}" for i in NODES]
    lines += ["xcdac topp topn reference avdd avss " + " ".join(bottoms) + " " + " ".join(gates) + " cdac", ""]

    end = SAMPLE + PERIOD * (len(STEPS) + 1)
    lines += [".control", "save v(topp) v(topn) v(vref_src) i(vvref)", f"tran 1n {end:g}n",
              "let vd = v(topp) - v(topn)",
              "meas tran reference find v(vref_src) at=1n",
              "let lsb = reference / 512", ""]

    lines += ["* reset charge, from sampling to the bit-8 edge",
              f"meas tran qreset integ i(vvref) from={SAMPLE:g}n to={SAMPLE + PERIOD:g}n",
              "let charge_reset_fc = -qreset * 1e15",
              'echo "charge_reset_fc = $&charge_reset_fc"', ""]

    for number, (decision, name, weight) in enumerate(zip(DECISIONS, STEPS, WEIGHTS)):
        start = SAMPLE + PERIOD * (number + 1)
        sign = 1 if decision else -1
        lines += [f"* {name}",
                  f"meas tran before_{name} find vd at={start - 0.5:g}n",
                  f"meas tran final_{name} find vd at={start + SETTLE_WINDOW:g}n",
                  f"let step_{name}_mv = (final_{name} - before_{name}) * 1e3",
                  f"let gain_{name} = step_{name}_mv / ({sign * weight} * lsb * 1e3)",
                  f"let error_{name} = abs(vd - final_{name})",
                  f"meas tran crossing_{name} when error_{name} = {{0.25 * lsb}} cross=last "
                  f"from={start:g}n to={start + SETTLE_WINDOW:g}n",
                  f"let settle_{name}_ns = (crossing_{name} - {start:g}n) * 1e9",
                  f"meas tran q_{name} integ i(vvref) from={start:g}n to={start + PERIOD:g}n",
                  f"let charge_{name}_fc = -q_{name} * 1e15"]
        for figure in ("step", "gain", "settle", "charge"):
            unit = {"step": "_mv", "gain": "", "settle": "_ns", "charge": "_fc"}[figure]
            lines.append(f'echo "{figure}_{name}{unit} = $&{figure}_{name}{unit}"')
        lines.append("")

    start = SAMPLE + PERIOD
    lines += ["* bit-8 halves per side, half of the band each"]
    for side in "pn":
        lines += [f"meas tran final_b8_{side} find v(top{side}) at={start + SETTLE_WINDOW:g}n",
                  f"let error_b8_{side} = abs(v(top{side}) - final_b8_{side})",
                  f"meas tran crossing_b8_{side} when error_b8_{side} = {{0.125 * lsb}} cross=last "
                  f"from={start:g}n to={start + SETTLE_WINDOW:g}n",
                  f"let settle_b8_{side}_ns = (crossing_b8_{side} - {start:g}n) * 1e9",
                  f'echo "settle_b8_{side}_ns = $&settle_b8_{side}_ns"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    (root / "tb" / "dac_nodes.sp").write_text(deck())


if __name__ == "__main__":
    main()
