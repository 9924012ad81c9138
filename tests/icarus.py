import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RUNS = ROOT / "build/runs/logic_icarus"


def run(top, sources, *plusargs):
    """Compile with the kit's functional models and run; returns the printed figures, and fails on anything short of a finished run."""
    for source in sources:
        assert Path(source).is_file(), f"missing {source}; run make logic"
    RUNS.mkdir(parents=True, exist_ok=True)
    image = RUNS / f"{top}.vvp"
    models = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", top, "-o", str(image), *map(str, models + list(sources))],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    assert re.search(r"(?m)^done$", done.stdout), done.stdout[-2000:]
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", done.stdout)}, done.stdout
