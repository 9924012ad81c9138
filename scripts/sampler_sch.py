#!/usr/bin/env python3
"""Type out xschem/sampler.sch, the sampler's transmission gates and top-plate switches."""

import pathlib

from cdac import node_units

UNIT_LEG_N = 2.0
UNIT_LEG_P = 4.0
UNITS_PER_LEG = 16


def legs(index):
    return max(1, node_units(index) // UNITS_PER_LEG)


def fet_areas(width, fingers):
    per = width / fingers
    drain = (fingers + 1) // 2
    source = (fingers + 2) // 2
    return (f'ad="{drain * per * 0.29:.4g}" as="{source * per * 0.29:.4g}" '
            f'pd="{2 * drain * (per + 0.29):.4g}" ps="{2 * source * (per + 0.29):.4g}"')


def fet(symbol, name, x, y, model, width, length, fingers, nets, pmos):
    drain_y, source_y = (30, -30) if pmos else (-30, 30)
    lines = [
        f'C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\n'
        f'L={length}\nW={width:g}\nnf={fingers}\nmult=1\n{fet_areas(width, fingers)}\n'
        f'nrd="{0.29 / width:.4g}" nrs="{0.29 / width:.4g}"\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}'
    ]
    pins = {"D": (x + 20, y + drain_y), "G": (x - 20, y), "S": (x + 20, y + source_y), "B": (x + 20, y)}
    for pin, (px, py) in pins.items():
        lines.append(label(px, py, nets[pin], pin == "G"))
    return lines


label_count = 0


def label(x, y, net, left):
    global label_count
    label_count += 1
    rotation, flip = (0, 0) if left else (0, 1)
    return f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {flip} {{name=l{label_count} lab={net}}}"


def text(x, y, words):
    return f"T {{{words}}} {x} {y} 0 0 0.3 0.3 {{}}"


def schematic():
    global label_count
    label_count = 0
    ports = (["vinp", "vinn", "vcm", "topp", "topn", "smp", "smp_b", "tsmp"]
             + [f"botp_{i}" for i in range(17, -1, -1)]
             + [f"botn_{i}" for i in range(17, -1, -1)]
             + ["avdd", "avss"])
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    for number, port in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} -400 {number * 20} 0 0 {{name=p{number} lab={port}}}")

    out.append(text(0, -300, "input transmission gates, one 2/4 um leg per 16 unit capacitors"))
    out.append(text(0, -260, "unit leg: even part of ron 149 ohm on the 128-unit node at ss_cold"))
    for row, side in enumerate("pn"):
        y = row * 400
        for column, index in enumerate(range(17, -1, -1)):
            x = column * 200
            count = legs(index)
            nets = {"D": f"vin{side}", "S": f"bot{side}_{index}"}
            out += fet("nfet_01v8_lvt", f"MN{side}{index}", x, y, "nfet_01v8_lvt",
                       UNIT_LEG_N * count, 0.5, count, {**nets, "G": "smp", "B": "avss"}, False)
            out += fet("pfet_01v8_lvt", f"MP{side}{index}", x, y + 150, "pfet_01v8_lvt",
                       UNIT_LEG_P * count, 0.35, count, {**nets, "G": "smp_b", "B": "avdd"}, True)

    y = 900
    out.append(text(0, y - 100, "top-plate switches, standard vt to keep the plates from leaking"))
    out += fet("nfet_01v8", "MTP", 0, y, "nfet_01v8", 2, 0.15, 1,
               {"D": "topp", "G": "tsmp", "S": "vcm", "B": "avss"}, False)
    out += fet("nfet_01v8", "MTN", 200, y, "nfet_01v8", 2, 0.15, 1,
               {"D": "topn", "G": "tsmp", "S": "vcm", "B": "avss"}, False)
    out.append(text(400, y - 60, "short carries the differential sampling current"))
    out += fet("nfet_01v8", "MTS", 400, y, "nfet_01v8", 4, 0.15, 2,
               {"D": "topp", "G": "tsmp", "S": "topn", "B": "avss"}, False)

    y = 1200
    out.append(text(0, y - 100, "wire loads"))
    for column, (net, value) in enumerate([("vinp", "20f"), ("vinn", "20f"), ("vcm", "5f")]):
        x = column * 200
        out.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=CW{net} m=1 value={value} footprint=1206 device=wire}}")
        out.append(label(x, y - 30, net, True))
        out.append(label(x, y + 30, "avss", True))
    out.append(text(0, y + 60, "wire loads: input routing past 18 gates per side, vcm to the top switches"))

    return "\n".join(out) + "\n"


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    (root / "xschem" / "sampler.sch").write_text(schematic())


if __name__ == "__main__":
    main()
