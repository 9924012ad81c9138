"""Stock OpenROAD flow on the gate netlist of sar_logic, printed as signoff figures.

python3 scripts/logic_flow.py
"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/logic/sar_logic.v"
PORT_BUFFER = "sky130_fd_sc_hd__buf_2"
SLACKS = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"]


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def net_name(text):
    return re.sub(r"\s+", "", text.strip().lstrip("\\"))


def top_module(text, name):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"(?ms)^\s*module\s+{name}\s*\(.*?^\s*endmodule", text)
    if not match:
        raise FlowError(f"no module {name} in the netlist")
    return match.group(0)


def ports(module):
    """Port bits, each with its direction."""
    found = {}
    for direction, msb, lsb, names in re.findall(r"(?m)^\s*(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", module):
        for name in (net_name(word) for word in names.split(",")):
            if msb:
                step = 1 if int(lsb) >= int(msb) else -1
                for bit in range(int(msb), int(lsb) + step, step):
                    found[f"{name}[{bit}]"] = direction
            else:
                found[name] = direction
    if not found:
        raise FlowError("the netlist's top has no ports")
    return found


def pins_by_net(module):
    """net -> {(instance, pin, cell)} from the named connections of every instance."""
    nets = {}
    body = module.split(";", 1)[1]
    for cell, instance, connections in re.findall(r"(?s)(\w+)\s+(\\\S+\s|\w+)\s*\(\s*(\..*?)\)\s*;", body):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            if net.strip():
                nets.setdefault(net_name(net), set()).add((net_name(instance), pin, cell))
    return nets


def port_buffers(synthesised, routed, top="sar_logic"):
    """Ports whose net differs from the synthesised netlist or has no buf_2 of its own, none when every port keeps it."""
    before, after = top_module(synthesised, top), top_module(routed, top)
    expected_ports, found_ports = ports(before), ports(after)
    expected_pins, found_pins = pins_by_net(before), pins_by_net(after)
    wrong = []
    for port, direction in expected_ports.items():
        pins = expected_pins.get(port, set())
        own = "A" if direction == "input" else "X"
        if not any(cell == PORT_BUFFER and pin == own for _, pin, cell in pins):
            wrong.append(f"{port} has no {PORT_BUFFER} in the synthesised netlist")
        elif found_ports.get(port) != direction:
            wrong.append(f"{port} is missing from the routed netlist")
        elif found_pins.get(port, set()) != pins:
            wrong.append(f"{port} meets {sorted(found_pins.get(port, set()))}, not {sorted(pins)}")
    wrong += [f"{port} is new in the routed netlist" for port in found_ports if port not in expected_ports]
    return wrong


def slacks(text):
    found = {}
    for name in SLACKS:
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise FlowError(f"{name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{name} is {values[0]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} is {values[0]}, so no path was timed")
        found[name] = value
    return found


def route_violations(metrics_path, report_path):
    """Violations of the detailed router, from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics_path} gives no count of route violations")
    listed = len(re.findall(r"(?m)^\s*violation type:", read_text(report_path)))
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {count}")
    return count


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    if not NETLIST.is_file():
        raise FlowError(f"missing {NETLIST}; run make logic")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    variables = {"DESIGN_CONFIG": str(ROOT / "flow/config.mk"), "WORK_HOME": str(work), "PROJECT_ROOT": str(ROOT),
                 "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "NUM_CORES": "1"}

    with open(work / "make.log", "w") as log:
        done = subprocess.run(["make", "-C", str(flow_home), *(f"{key}={value}" for key, value in variables.items())],
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow failed, see {work / 'make.log'}")

    results = work / "results/sky130hd/sar_logic/base"
    timed = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/slack.tcl")], capture_output=True,
                           text=True, env={**os.environ, "RESULTS": str(results), "PDK_ROOT": variables["PDK_ROOT"]})
    (work / "slack.log").write_text(timed.stdout + timed.stderr)
    if timed.returncode:
        raise FlowError(f"timing failed, see {work / 'slack.log'}")
    figures = slacks(timed.stdout)

    violations = route_violations(work / "logs/sky130hd/sar_logic/base/5_2_route.json",
                                  work / "reports/sky130hd/sar_logic/base/5_route_drc.rpt")
    wrong = port_buffers(read_text(NETLIST), read_text(results / "6_final.v"))
    if wrong:
        raise FlowError("the routed netlist lost port buffers:\n" + "\n".join(wrong))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow.py: {error}", file=sys.stderr)
        sys.exit(1)
