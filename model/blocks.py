"""Block runs that give the real-number model its parameters, at the corner that signoff sets."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIDES = ("p", "n")
NODES = 18
CORNER_PARAMETERS = ("vdd", "dvdd", "vref")
OPEN = 1e9


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this through signoff")
    return value


def inline(text):
    """Deck text with $ROOT includes read in, $ROOT and $PDK_ROOT spelt out, and no copy of the corner's parameters."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = ROOT / words[1][len("$ROOT/"):]
            if not path.is_file():
                raise RunError(f"missing {path}")
            lines.append(inline(path.read_text()))
            continue
        if words and words[0].lower() == ".param":
            kept = [word for word in words[1:] if word.split("=")[0].lower() not in CORNER_PARAMETERS]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        lines.append(line)
    text = "\n".join(lines)
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", environment("PDK_ROOT"))


def deck(title, body):
    body = inline(body)
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")]

    # the logic's port buffers are the kit's own cells, which a deck run by signoff gets without asking
    if "sky130_fd_sc_hd__" in body and "sky130_fd_sc_hd.spice" not in body:
        includes.append(f"{environment('PDK_ROOT')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return title + "\n" + "".join(f".include {path}\n" for path in includes) + body + "\n"


def simulate(name, text, folder):
    """Run one deck in batch; returns its log and the CPU seconds of ngspice."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted", log):
        raise RunError(f"{name}: ngspice failed, see {name}.log")
    return log, after.children_user + after.children_system - before.children_user - before.children_system


def figure(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise RunError(f"no figure {name} in the log")
    value = float(found[-1])
    if not math.isfinite(value):
        raise RunError(f"{name} is not finite")
    return value


def read_ron(path):
    """(volts, ohm, ohm) rows of the 128-unit node and of one leg, from the deck's wrdata table."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4:
            raise RunError(f"{path}: bad line {line!r}")
        try:
            volts, group, _, leg = map(float, words)
        except ValueError:
            raise RunError(f"{path}: not a number in {line!r}") from None

        # a gate that passes no current, or only leakage against the drive, is taken as open
        group, leg = (value if math.isfinite(value) and 0 < value < OPEN else OPEN for value in (group, leg))
        rows.append((volts, group, leg))
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RunError(f"{path} holds no rising sweep")
    return rows


def sampler_ron(folder):
    """On-resistance of the 128-unit node and of one leg from 0 to 1.2 V."""
    body = (ROOT / "tb/sampler_ron.sp").read_text().split("\n", 1)[1]
    log, seconds = simulate("sampler_ron", deck("sampler on-resistance for the model", body), folder)
    return read_ron(Path(folder) / "ron.txt"), seconds


def preamp(folder):
    """Input capacitance (F) and input-referred noise (V rms) of the preamplifier."""
    body = (ROOT / "tb/preamp.sp").read_text().split("\n", 1)[1]
    log, seconds = simulate("preamp", deck("preamplifier for the model", body), folder)
    return figure(log, "cin_ff") * 1e-15, figure(log, "noise_uv") * 1e-6, seconds


def comparator_offset(folder):
    """Offset at the converter input (V) and the top-plate attenuation."""
    body = (ROOT / "tb/comparator_offset.sp").read_text().split("\n", 1)[1]
    log, seconds = simulate("comparator_offset", deck("comparator offset for the model", body), folder)
    if figure(log, "sign_ok") != 1:
        raise RunError("the comparator offset lies outside its search")
    return figure(log, "offset_mv") * 1e-3, figure(log, "attenuation"), seconds


def node_name(side, index):
    return f"bot{side}_{index}"


def dac_deck():
    """AC run at 1 MHz, one node driven at a time, with every driver off and the sampler open."""
    bottoms = [node_name(side, index) for side in SIDES for index in reversed(range(NODES))]
    drivers = (["off_b"] * NODES + ["off"] * NODES) * len(SIDES)
    lines = [
        "* supplies, every driver off, sampler open as after the sampling instant",
        "vavdd avdd 0 {vdd}",
        "vvref vref 0 {vref}",
        "voff_b off_b 0 {dvdd}",
        "voff off 0 0",
        "* vcm at its nominal level, standing in for the bias output",
        "vvcm vcm 0 0.95",
        "vinp vinp 0 {vref/2}",
        "vinn vinn 0 {vref/2}",
        "xsampler vinp vinn vcm topp topn off off_b off " + " ".join(bottoms) + " avdd 0 sampler",
        "xdac topp topn vref avdd 0 " + " ".join(bottoms) + " " + " ".join(drivers) + " cdac",
        "",
        "* every node on its own source at mid-scale, the top plates at vcm",
        "vtopp topp 0 dc 0.95 ac 0",
        "vtopn topn 0 dc 0.95 ac 0",
    ]
    lines += [f"v{name} {name} 0 dc {{vref/2}} ac 0" for name in bottoms]
    lines += [".control", "let omega = 2 * 3.141592653589793 * 1e6"]
    for name in bottoms + ["topp", "topn"]:
        lines += [
            f"alter @v{name}[acmag] = 1",
            "ac lin 1 1e6 1e6",
            f"let c_self = abs(imag(i(v{name}))) / omega",
            "let c_p = abs(imag(i(vtopp))) / omega",
            "let c_n = abs(imag(i(vtopn))) / omega",
            f"echo \"cap {name} $&c_self $&c_p $&c_n\"",
            f"alter @v{name}[acmag] = 0",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def dac(folder):
    """Capacitances of the top plates to every node and to each other, and of every node, in F."""
    log, seconds = simulate("dac_caps", deck("capacitor DAC charge per volt for the model", dac_deck()), folder)
    rows = {}
    for name, own, top_p, top_n in re.findall(r"(?m)^cap (\S+) (\S+) (\S+) (\S+)$", log):
        rows[name] = tuple(float(value) for value in (own, top_p, top_n))
    expected = [node_name(side, index) for side in SIDES for index in range(NODES)] + ["topp", "topn"]
    missing = [name for name in expected if name not in rows]
    if missing:
        raise RunError(f"dac_caps: no charge for {', '.join(missing)}")
    for name, values in rows.items():
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"dac_caps: {name} not finite")
    return rows, seconds


def parameters(path, ron=None, preamp_figures=None, offset_figures=None, dac_rows=None, noisy=False, seed=1):
    """Write the model's parameter file: name, index, value a line."""
    lines = [f"vref 0 {float(environment('SIGNOFF_VREF'))!r}",
             f"kelvin 0 {float(environment('SIGNOFF_TEMP')) + 273.15!r}",
             f"seed {seed} 0", f"noisy {int(noisy)} 0"]
    for side in SIDES:
        for index in range(NODES):
            own, top_p, top_n = dac_rows[node_name(side, index)]
            number = index + (NODES if side == "n" else 0)
            lines += [f"c_top_p {number} {top_p!r}", f"c_top_n {number} {top_n!r}", f"c_node {number} {own!r}"]
    total_p, _, between = dac_rows["topp"]
    total_n = dac_rows["topn"][0]
    lines += [f"c_total_p 0 {total_p!r}", f"c_total_n 0 {total_n!r}", f"c_between 0 {between!r}"]
    lines.append(f"c_input 0 {preamp_figures[0] if preamp_figures else 0.0!r}")
    if preamp_figures:
        lines.append(f"noise_rms 0 {preamp_figures[1]!r}")
    if offset_figures:
        lines += [f"offset 0 {offset_figures[0]!r}", f"attenuation 0 {offset_figures[1]!r}"]
    for volts, group, leg in ron or [(0.0, 1.0, 1.0), (1.2, 1.0, 1.0)]:
        lines.append(f"ron 0 {volts!r} {group!r} {leg!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, *plusargs):
    """Compile the model around sar_core and run it in the folder; returns the CPU seconds."""
    image = Path(folder) / "sar_model.vvp"
    sources = [ROOT / "rtl/sar_logic.sv", ROOT / "model/sar_model.sv", ROOT / "model/sar_bench.sv"]
    before = os.times()
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sar_bench", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"iverilog failed: {compiled.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    after = os.times()
    (Path(folder) / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not re.search(r"(?m)^done$", done.stdout):
        raise RunError(f"the model did not finish, see model.log: {(done.stdout + done.stderr)[-1000:]}")
    return after.children_user + after.children_system - before.children_user - before.children_system
