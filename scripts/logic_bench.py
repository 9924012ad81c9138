"""Self-checking bench around the real-number model and reset test of sar_logic in Icarus, printed as signoff figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/sar_logic.sv"
GATES = "build/logic/sar_logic.v"
MODEL = "model/sar_model.sv"
CASES = "tests/cases"


class BenchError(Exception):
    pass


def kit_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]


def figures(text, names):
    """Counts printed as 'name = N' by a finished run, where a missing, repeated or negative count is an error."""
    if not re.search(r"(?m)^done$", text):
        raise BenchError("the run did not finish")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} is {values[0]!r}, not a count")
        found[name] = int(values[0])
    return found


def simulate(top, sources, work, tag, defines=()):
    """Compile with the kit's functional models, run, and return the log."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing {source}; run make logic")
    image = work / f"{tag}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", *(f"-D{define}" for define in defines),
               "-s", top, "-o", str(image), *map(str, kit_models() + list(sources))]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode:
        raise BenchError(f"iverilog failed on {tag}:\n{built.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp failed on {tag}:\n{done.stderr[-2000:]}")
    return done.stdout


def main(arguments):
    if arguments:
        raise BenchError("usage: logic_bench.py")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs/logic_bench"))
    work.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)

    failures = 0
    for view, netlist in (("rtl", RTL), ("gates", GATES)):
        log = simulate("logic_bench", [netlist, MODEL, f"{CASES}/logic_bench.sv"], work, f"bench_{view}")
        counts = figures(log, ["failures", "codes_checked"])
        print(f"codes_checked_{view} = {counts['codes_checked']}")
        print(f"failures_{view} = {counts['failures']}")
        failures += counts["failures"]

    unknown = 0
    for view, netlist in (("rtl", RTL), ("gates", GATES)):
        log = simulate("reset_test", [netlist, f"{CASES}/reset_test.sv"], work, f"reset_{view}")
        counts = figures(log, ["unknown_at_start", "unknown_outputs"])
        if counts["unknown_at_start"] == 0:
            raise BenchError(f"no output of the {view} view was unknown before pd, so its reset test shows nothing")
        print(f"unknown_outputs_{view} = {counts['unknown_outputs']}")
        unknown += counts["unknown_outputs"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
