"""Type out the gate view and the co-simulation view of sar_logic from its synthesised netlist.

python3 scripts/logic_views.py gates build/logic/sar_logic.json build/logic/sar_logic_gates.spice
python3 scripts/logic_views.py cosim build/logic/sar_logic.json build/logic/sar_logic_cosim.spice
"""

import json
import os
import re
import sys
from pathlib import Path

TOP = "sar_logic"
CORE = "sar_core"
KIT = "sky130_fd_sc_hd__"
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}
VVP = "$ROOT/build/logic/sar_logic_cosim.vvp"

# estimated wire load: a short route of metal 1 and 2 per pin on the net
WIRE_PER_PIN = 0.5e-15

# bridges of the co-simulation view
BRIDGE_EDGE = "100p"
BRIDGE_DELAY = "10p"

# d_cosim ends a step a third of this delay past a logic output, and a breakpoint up to that third
# before the output ends it sooner; the ivlng shim calls any step back of over one 1 ps tick an error
COSIM_DELAY = "2p"
WORD = 32


def kit_spice():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subckt_pins(path, types):
    """Pin order and MOSFET count of each kit cell that the netlist uses."""
    pins, mosfets, current = {}, {}, None
    for line in path.read_text().split("\n"):
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in types:
            current = words[1]
            pins[current], mosfets[current] = words[2:], 0
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and words[0][0] in "Xx" and re.search(r"__[np]fet|fet_", words[-1 - sum("=" in word for word in words)]):
            mosfets[current] += 1
    if missing := sorted(set(types) - set(pins)):
        raise SystemExit(f"kit SPICE has no subckt for {', '.join(missing)}")
    return pins, mosfets


def required_ports():
    ports = ["clk", "pd", "cmp", *(f"data_{i}" for i in range(9, -1, -1)), "valid", "latch_clk", "tsmp", "smp", "smp_b"]
    for group in ("up_b_p", "down_p", "up_b_n", "down_n"):
        ports += [f"{group}_{i}" for i in range(17, -1, -1)]
    return ports


def flat_ports(module):
    """[(flat name, bit)] in port order, most significant bit first."""
    found = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            found.append((name, bits[0]))
        else:
            found += [(f"{name}_{i}", bits[i]) for i in range(len(bits) - 1, -1, -1)]
    return found


def clean(name):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name.lstrip("\\")).strip("_")
    return name or "net"


def net_names(module, prefix=""):
    """bit -> name, public names first and the shortest of them."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], len(item[0]))):
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = prefix + clean(name if len(bits) == 1 else f"{name}_{i}")
    return names


class Nets:
    """Union of the bits of both modules, so that ports joined inside the core become one node."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def load(path):
    design = json.loads(Path(path).read_text())
    modules = design["modules"]
    for name in (TOP, CORE):
        if name not in modules:
            raise SystemExit(f"{path}: no module {name}")
    top = modules[TOP]
    ports = [name for name, _ in flat_ports(top)]
    if ports != required_ports():
        raise SystemExit(f"{path}: ports of {TOP} differ from the converter's port order")
    cores = [cell for cell in top["cells"].values() if cell["type"] == CORE]
    if len(cores) != 1:
        raise SystemExit(f"{path}: {TOP} must hold exactly one {CORE}")
    return modules, top, modules[CORE], cores[0]


def constant(bit):
    if bit in ("0", "1"):
        return "dvss" if bit == "0" else "dvdd"
    raise SystemExit(f"unconnected or undefined bit {bit!r} in the netlist")


def instance_line(name, cell, node_of, pins, modules):
    nodes = []
    for pin in pins[cell["type"]]:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
        elif pin in cell["connections"]:
            bit = cell["connections"][pin][0]
            nodes.append(node_of(bit))
        elif modules[cell["type"]]["ports"].get(pin, {}).get("direction") == "output":
            nodes.append(f"{name}_{pin.lower()}_open")
        else:
            raise SystemExit(f"{name}: pin {pin} of {cell['type']} is not connected")
    return f"X{name} {' '.join(nodes)} {cell['type']}"


def input_load(modules, cell, pin):
    net = modules[cell["type"]]["netnames"].get(pin, {})
    return float(net.get("attributes", {}).get("capacitance", 0)) * 1e-12


def wire_loads(pin_count, node_of):
    lines = ["* wire loads, estimated"]
    for number, (key, count) in enumerate(sorted(pin_count.items(), key=lambda item: node_of(item[0]))):
        lines.append(f"Cwire{number} {node_of(key)} dvss {count * WIRE_PER_PIN:.3g}")
    return lines


def gates(path):
    modules, top, core, core_cell = load(path)
    nets = Nets()
    for pin, bits in core_cell["connections"].items():
        for inner, outer in zip(core["ports"][pin]["bits"], bits):
            if isinstance(inner, int) and isinstance(outer, int):
                nets.join(("core", inner), ("top", outer))

    names = {}
    for name, bit in flat_ports(top):
        names.setdefault(nets.find(("top", bit)), name)
    for scope, module, prefix in (("top", top, ""), ("core", core, "core_")):
        for bit, name in net_names(module, prefix).items():
            names.setdefault(nets.find((scope, bit)), name)
    taken = {}
    for key, name in list(names.items()):
        if name in taken and taken[name] != key:
            names[key] = f"{name}_{len(taken)}"
        taken[names[key]] = key

    def node(scope):
        def of(bit):
            if not isinstance(bit, int):
                return constant(bit)
            key = nets.find((scope, bit))
            return names.setdefault(key, f"n{len(names)}")
        return of

    cells = [(clean(name), "top", cell) for name, cell in top["cells"].items() if cell["type"] != CORE]
    cells += [(f"core_{number}", "core", cell) for number, cell in enumerate(core["cells"].values())]
    pins, mosfets = subckt_pins(kit_spice(), {cell["type"] for _, _, cell in cells})

    lines = [f".subckt {TOP} {' '.join(required_ports())} dvdd dvss"]
    pin_count = {}
    for name, scope, cell in cells:
        lines.append(instance_line(name, cell, node(scope), pins, modules))
        for bits in cell["connections"].values():
            if isinstance(bits[0], int):
                key = nets.find((scope, bits[0]))
                pin_count[key] = pin_count.get(key, 0) + 1
    lines += wire_loads(pin_count, lambda key: names[key])
    lines.append(f".ends {TOP}")
    count = sum(mosfets[cell["type"]] for _, _, cell in cells)
    return lines, f"{TOP} gate view: {len(cells)} kit cells, {count} MOSFETs"


def cosim_wrapper(core):
    inputs = [name for name, port in core["ports"].items() if port["direction"] == "input"]
    outputs = [name for name, port in core["ports"].items() if port["direction"] == "output"]
    if inputs != ["clk", "pd", "cmp"]:
        raise SystemExit(f"{CORE} inputs are {inputs}, not clk pd cmp")

    widths = {name: len(core["ports"][name]["bits"]) for name in outputs}

    def vector(name):
        return f"[{widths[name] - 1}:0] " if widths[name] > 1 else ""

    # ivlng walks a changed port value bit by bit from its own width up, and spins for ever
    # on stale bits that Icarus leaves above a narrow port's width, so every port is 32 bits
    used = 1 + sum(widths.values())
    words = -(-used // WORD)
    padding = words * WORD - used
    packed = ", ".join(["unknowns", *outputs] + ([f"{padding}'b0"] if padding else []))
    text = [
        "`timescale 1ns / 1ps",
        "",
        "module sar_logic_cosim (",
        "  input  wire [2:0] inputs,",
        ",\n".join(f"  output wire [{WORD - 1}:0] word_{number}" for number in range(words)),
        ");",
        "",
        *(f"  wire {vector(name)}{name};" for name in outputs),
        "  reg unknowns;",
        f"  wire [{sum(widths.values()) - 1}:0] core_outputs = {{{', '.join(outputs)}}};",
        f"  wire [{words * WORD - 1}:0] bundle = {{{packed}}};",
        *(f"  assign word_{number} = bundle[{(words - number) * WORD - 1}:{(words - number - 1) * WORD}];"
          for number in range(words)),
        "",
        f"  {CORE} core (.clk(inputs[2]), .pd(inputs[1]), .cmp(inputs[0]), {', '.join(f'.{name}({name})' for name in outputs)});",
        "",
        "  // unknown flag",
        "  // armed 1 ns after pd is first seen high, once the clear has reached every flop",
        "  reg armed = 1'b0;",
        "  initial unknowns = 1'b0;",
        "",
        "  initial begin",
        "    wait (inputs[1] === 1'b1);",
        "    #1 armed = 1'b1;",
        "  end",
        "",
        "  always @(core_outputs or armed)",
        "    if (armed && ^core_outputs === 1'bx) unknowns <= 1'b1;",
        "",
        "endmodule",
    ]
    return text, outputs, padding


def cosim(path):
    modules, top, core, core_cell = load(path)
    names = dict((bit, name) for name, bit in reversed(flat_ports(top)))
    for bit, name in net_names(top).items():
        names.setdefault(bit, name)

    def node(bit):
        return names[bit] if isinstance(bit, int) else constant(bit)

    cells = [(clean(name), cell) for name, cell in top["cells"].items() if cell["type"] != CORE]
    pins, mosfets = subckt_pins(kit_spice(), {cell["type"] for _, cell in cells})
    wrapper, outputs, padding = cosim_wrapper(core)

    lines = [f".subckt {TOP} {' '.join(required_ports())} dvdd dvss", "", "* port buffers"]
    pin_count = {}
    for name, cell in cells:
        lines.append(instance_line(name, cell, node, pins, modules))
        for bits in cell["connections"].values():
            if isinstance(bits[0], int):
                pin_count[bits[0]] = pin_count.get(bits[0], 0) + 1

    # the co-simulated cells' own input capacitance, from the Liberty that synthesis read
    core_inputs = [core_cell["connections"][name][0] for name in ("clk", "pd", "cmp")]
    lines += ["", "* input pins of the co-simulated cells"]
    for number, name in enumerate(("clk", "pd", "cmp")):
        inner = core["ports"][name]["bits"][0]
        capacitance = sum(input_load(modules, cell, pin) for cell in core["cells"].values()
                   for pin, bits in cell["connections"].items()
                   if bits == [inner] and cell["port_directions"].get(pin) == "input")
        sinks = sum(bits == [inner] for cell in core["cells"].values() for bits in cell["connections"].values())
        lines.append(f"Cpin{number} {node(core_inputs[number])} dvss {capacitance:.3g}")
        pin_count[core_inputs[number]] = pin_count.get(core_inputs[number], 0) + sinks

    driven, output_nodes = set(), []
    for name in outputs:
        for bit in reversed(core_cell["connections"][name]):
            # a net that two core ports share is driven by the first
            output_nodes.append(node(bit) if bit not in driven else f"{name}_spare_{len(output_nodes)}")
            driven.add(bit)
            pin_count[bit] = pin_count.get(bit, 0) + 1
    lines += [""] + wire_loads(pin_count, node)

    digital_in = [f"{node(bit)}_d" for bit in core_inputs]
    digital_out = ["unknowns_d"] + [f"{name}_d" for name in output_nodes]
    padding_out = [f"padding_{number}_d" for number in range(padding)]
    lines += [
        "",
        "* bridges to the co-simulated netlist",
        f"Ainputs [{' '.join(node(bit) for bit in core_inputs)}] [{' '.join(digital_in)}] {TOP}_input",
        f"Acore [{' '.join(digital_in)}] [{' '.join(digital_out + padding_out)}] null {TOP}_core",
        f"Aoutputs [{' '.join(digital_out)}] [unknowns {' '.join(output_nodes)}] {TOP}_output",
        f".model {TOP}_input adc_bridge in_low={{dvdd/2}} in_high={{dvdd/2}} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        f".model {TOP}_output dac_bridge out_low=0 out_high={{dvdd}} out_undef={{dvdd/2}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
        f'.model {TOP}_core d_cosim simulation="ivlng" sim_args=["{VVP}"] delay={COSIM_DELAY}',
        f".ends {TOP}",
    ]
    count = sum(mosfets[cell["type"]] for _, cell in cells)
    return lines, wrapper, f"{TOP} co-simulation view: {len(cells)} kit cells, {count} MOSFETs"


def main(argv):
    if len(argv) != 4 or argv[1] not in ("gates", "cosim"):
        raise SystemExit(__doc__)
    view, netlist, out = argv[1:]
    out = Path(out)
    if view == "gates":
        lines, summary = gates(netlist)
    else:
        lines, wrapper, summary = cosim(netlist)
        out.with_name("sar_logic_cosim.v").write_text("\n".join(wrapper) + "\n")
    title = f"* {TOP}, {'gate' if view == 'gates' else 'co-simulation'} view typed out by scripts/logic_views.py from {netlist}"
    out.write_text("\n".join([title, *lines]) + "\n")
    print(summary)


if __name__ == "__main__":
    main(sys.argv)
