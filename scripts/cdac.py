#!/usr/bin/env python3
"""Type out the capacitor DAC netlist, cells/cdac.spice or the path given."""

import pathlib
import sys

UNIT_SIDE_UM = 1.0
SIDES = "pn"
NODES = range(17, -1, -1)

TOP_WIRE_FF = 25.0
BOTTOM_WIRE_BASE_FF = 2.0
BOTTOM_WIRE_UNIT_FF = 0.2

DECOUPLING_COUNT = 8
DECOUPLING_W = 20.0
DECOUPLING_L = 10.0


def node_units(index):
    if index >= 10:
        return 2 ** (index - 10)
    if index >= 2:
        return 2 ** (index - 2)
    return 1


def pull_up_width(units):
    return max(0.42, units / 16)


def pull_down_width(units):
    return max(0.42, units / 128)


def fingers(width):
    return max(1, int(width // 2))


def mosfet(name, drain, gate, source, body, model, width, length):
    count = fingers(width)
    per = width / count
    drain_strips = (count + 1) // 2
    source_strips = (count + 2) // 2
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} l={length:g} w={width:g} nf={count} "
            f"ad={drain_strips * per * 0.29:.4g} as={source_strips * per * 0.29:.4g} "
            f"pd={2 * drain_strips * (per + 0.29):.4g} ps={2 * source_strips * (per + 0.29):.4g}")


def ports():
    # supplies early: ngspice swaps a node named like a .param (vref) for its value past node 99
    names = ["topp", "topn", "vref", "avdd", "avss"]
    names += [f"botp_{i}" for i in NODES] + [f"botn_{i}" for i in NODES]
    for side in SIDES:
        names += [f"up_b_{side}_{i}" for i in NODES] + [f"down_{side}_{i}" for i in NODES]
    return names


def netlist():
    lines = [".subckt cdac " + " ".join(ports())]

    for side in SIDES:
        lines += ["", f"* unit array, side {side}"]
        for index in NODES:
            for unit in range(node_units(index)):
                lines.append(f"XC{side}{index}_{unit} top{side} bot{side}_{index} sky130_fd_pr__cap_mim_m3_1 "
                             f"w={UNIT_SIDE_UM:g} l={UNIT_SIDE_UM:g} mf=1")

    lines += ["", "* bottom-plate drivers",
              "* pull-ups: w = units/16 um, tau about 1 ns on 128 units with 0.2 V overdrive at ss_cold",
              "* pull-downs: w = units/128 um, full gate drive, so far stronger than the pull-ups",
              "* wells on vref so the pull-ups see no body effect"]
    for side in SIDES:
        for index in NODES:
            units = node_units(index)
            node = f"bot{side}_{index}"
            lines.append(mosfet(f"MU{side}{index}", node, f"up_b_{side}_{index}", "vref", "vref",
                                "pfet_01v8", pull_up_width(units), 0.15))
            lines.append(mosfet(f"MD{side}{index}", node, f"down_{side}_{index}", "avss", "avss",
                                "nfet_01v8", pull_down_width(units), 0.15))

    lines += ["", "* reference decoupling, nmos gate capacitors of about 1.7 pF each",
              "* about 13 pF holds vref within a few mV through the bit-8 charge"]
    for number in range(DECOUPLING_COUNT):
        lines.append(mosfet(f"MREF{number}", "avss", "vref", "avss", "avss", "nfet_01v8",
                            DECOUPLING_W, DECOUPLING_L))

    lines += ["", "* wire loads: top-plate routing per side"]
    for side in SIDES:
        lines.append(f"CWT{side} top{side} avss {TOP_WIRE_FF:g}f")
    lines.append("* wire loads: bottom-plate routing per node, 2 fF and 0.2 fF a unit")
    for side in SIDES:
        for index in NODES:
            value = BOTTOM_WIRE_BASE_FF + BOTTOM_WIRE_UNIT_FF * node_units(index)
            lines.append(f"CWB{side}{index} bot{side}_{index} avss {value:g}f")

    lines += [".ends cdac", ""]
    return "\n".join(lines)


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else root / "cells" / "cdac.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist())


if __name__ == "__main__":
    main()
