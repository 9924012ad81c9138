"""Command benches of the real-number model: agreement, dynamic and linearity."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import codes  # noqa: E402
from model import blocks  # noqa: E402

LEVELS = (42, 149, 259, 426, 597, 764, 874, 981)
SAMPLES = 4096
CYCLES = 2039
SHARE_OF_FULL_SCALE = 0.99


def seed():
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value.strip() else 1


def script(name, *arguments):
    done = subprocess.run([sys.executable, str(blocks.ROOT / "scripts" / name), *arguments],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise blocks.RunError(f"{name} failed: {done.stderr.strip()}")
    return done.stdout


def converter_parameters(folder):
    ron, ron_seconds = blocks.sampler_ron(folder)
    *preamp, preamp_seconds = blocks.preamp(folder)
    *offset, offset_seconds = blocks.comparator_offset(folder)
    dac, dac_seconds = blocks.dac(folder)
    blocks.parameters(Path(folder) / "model.txt", ron=ron, preamp_figures=preamp, offset_figures=offset,
                      dac_rows=dac, noisy=True, seed=seed())
    print(f"model_cin_ff = {preamp[0] * 1e15:.2f}")
    print(f"model_noise_uv = {preamp[1] * 1e6:.2f}")
    print(f"model_offset_mv = {offset[0] * 1e3:.4f}")
    print(f"model_attenuation = {offset[1]:.4f}")
    print(f"model_top_p_ff = {dac['topp'][0] * 1e15:.2f}")
    print(f"model_top_n_ff = {dac['topn'][0] * 1e15:.2f}")
    return ron_seconds + preamp_seconds + offset_seconds + dac_seconds


def dynamic(folder):
    spice_seconds = converter_parameters(folder)
    vref = float(blocks.environment("SIGNOFF_VREF"))
    model_seconds = blocks.run_model(folder, "+mode=sine", f"+vref={vref!r}", f"+samples={SAMPLES}",
                                     f"+cycles={CYCLES}", f"+amplitude={SHARE_OF_FULL_SCALE * vref!r}",
                                     "+out=codes.txt")
    print(script("spectrum.py", "codes.txt", "--cycles", str(CYCLES)), end="")
    print("note: the noise part is an estimate from .noise (comparator) and kT/C, not a transient noise run")
    print(f"spice_cpu_s = {spice_seconds:.1f}")
    print(f"model_cpu_s = {model_seconds:.1f}")


def agreement(folder):
    spice_seconds = converter_parameters(folder)
    vref = float(blocks.environment("SIGNOFF_VREF"))
    lsb = 2 * vref / 1024
    (Path(folder) / "levels.txt").write_text("".join(f"{(code + 0.5 - 512) * lsb!r}\n" for code in LEVELS))
    model_seconds = blocks.run_model(folder, "+mode=levels", f"+vref={vref!r}", "+inputs=levels.txt",
                                     "+out=codes.txt")
    model_codes = [int(line) for line in (Path(folder) / "codes.txt").read_text().split()]

    body = (blocks.ROOT / "benches/conversion.sp").read_text().split("\n", 1)[1]
    log, conversion_seconds = blocks.simulate("conversion", blocks.deck("conversion for the model", body), folder)
    try:
        transistor_codes = [code for _, code in codes.conversions(codes.read_table(Path(folder) / "conversion.txt"))]
    except codes.RunError as error:
        raise blocks.RunError(f"conversion: {error}") from None
    if len(transistor_codes) != len(LEVELS) or len(model_codes) != len(LEVELS):
        raise blocks.RunError(f"{len(transistor_codes)} transistor and {len(model_codes)} model codes")

    for number, (model_code, transistor_code) in enumerate(zip(model_codes, transistor_codes), start=1):
        print(f"model_code_{number} = {model_code}")
        print(f"transistor_code_{number} = {transistor_code}")
    print(f"max_diff_lsb = {max(abs(a - b) for a, b in zip(model_codes, transistor_codes))}")
    print(f"spice_cpu_s = {spice_seconds + conversion_seconds:.1f}")
    print(f"model_cpu_s = {model_seconds:.1f}")


def linearity(folder):
    dac, spice_seconds = blocks.dac(folder)
    blocks.parameters(Path(folder) / "model.txt", dac_rows=dac, noisy=False, seed=seed())
    vref = float(blocks.environment("SIGNOFF_VREF"))
    model_seconds = blocks.run_model(folder, "+mode=transitions", f"+vref={vref!r}", "+out=transitions.txt")
    print(script("transfer.py", "transitions.txt"), end="")
    print(f"spice_cpu_s = {spice_seconds:.1f}")
    print(f"model_cpu_s = {model_seconds:.1f}")


BENCHES = {"agreement": agreement, "dynamic": dynamic, "linearity": linearity}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise blocks.RunError(f"usage: model_bench.py {'|'.join(BENCHES)}")
    folder = Path(blocks.environment("SIGNOFF_DIR"))
    BENCHES[arguments[0]](folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except blocks.RunError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
