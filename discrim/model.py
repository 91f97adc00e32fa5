"""Model parameters from the block benches at one corner, then the model's resolution search."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from discrim import resolution
from discrim.decode import MeasureError

BLOCKS = {
    "ratio": ("benches/ratio.sp", ("v1_mv", "threshold_shift_signed_pct")),
    "schmitt": ("benches/schmitt.sp", ("width_error_pct",)),
    "offset": ("benches/offset.sp", ("untrimmed_signed_mv", "lsb_mv")),
    "noise": ("benches/noise.sp", ("noise_mv",)),
}
MODEL_SOURCES = ("rtl/controller.sv", "model/*.sv", "model/tb/pwm_source.sv", "model/tb/decode_tb.sv")
MODEL_SEED = 1
VVP_MINUTES = 5
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line; a line of that form whose value is not a number is refused."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MeasureError(f"figure {name} has no number: {value}") from error
        if not math.isfinite(number):
            raise MeasureError(f"figure {name} is {value}")
        found[name] = number
    return found


def deck_param(text, name):
    """Value of a '.param name=value' line, with n, u and p suffixes."""
    match = re.search(rf"^\.param\b.*\b{name}\s*=\s*([0-9.eE+-]+)([a-z]?)\b", text, re.M)
    if not match:
        raise MeasureError(f"no .param {name} in the deck")
    scale = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12, "m": 1e-3, "k": 1e3}
    if match.group(2) not in scale:
        raise MeasureError(f".param {name} has an unknown suffix {match.group(2)}")
    return float(match.group(1)) * scale[match.group(2)]


def block_deck(template, root, header, netlist, overrides=None):
    """The deck with signoff's header and cells in place of its own, and some .param lines set."""
    overrides = dict(overrides or {})
    lines = resolution.inline(template, root).splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in overrides:
            line = f".param {match.group(1)}={overrides.pop(match.group(1))}"
        body.append(line)
    if overrides:
        raise MeasureError(f"deck has no .param line for {', '.join(overrides)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_block(folder, name, deck, expected):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(resolution.SPICEINIT)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise MeasureError(f"ngspice failed on the {name} bench, see {folder / 'run.log'}")
    found = figures(text)
    missing = [figure for figure in expected if figure not in found]
    if missing:
        raise MeasureError(f"the {name} bench printed no {', '.join(missing)}")
    return found


def parameters(blocks, ratio_period, schmitt_period):
    """The model's plusargs from the block figures."""
    ratio, schmitt, offset, noise = (blocks[name] for name in ("ratio", "schmitt", "offset", "noise"))
    # the offset bench's threshold is the c2 - c1 difference at which the latch flips,
    # and the model adds its offset to v2 - v1, so the signs are opposite
    return {
        "slope_v_per_us": 1e-3 * ratio["v1_mv"] / (ratio_period * 1e6),
        "ratio_shift_pct": ratio["threshold_shift_signed_pct"],
        # no block bench measures the flag thresholds yet, so they sit at their unit counts
        "flag_shift_pct": 0.0,
        "width_error_ns": 1e9 * schmitt["width_error_pct"] / 100 * schmitt_period,
        "offset_mv": -offset["untrimmed_signed_mv"],
        "lsb_mv": offset["lsb_mv"],
        "noise_mv": noise["noise_mv"],
        "seed": MODEL_SEED,
    }


def plusargs(params):
    return [f"+{name}={value}" if isinstance(value, int) else f"+{name}={value:.6g}" for name, value in params.items()]


def compile_model(folder, root):
    sources = []
    for pattern in MODEL_SOURCES:
        matched = sorted(root.glob(pattern))
        if not matched:
            raise MeasureError(f"no model source matches {pattern}")
        sources.extend(str(path) for path in matched)
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the model does not compile: {result.stderr.strip()}")
    return target


def run_model(vvp, folder, params, alpha, frequency, extra=()):
    """One decode run of the model; returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(Path(vvp).resolve()), *plusargs(params), f"+freq_hz={frequency:.6g}", f"+alpha_pct={alpha}", *extra]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * VVP_MINUTES)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"the model run at {alpha}% timed out") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", result.stdout + result.stderr, re.M):
        raise MeasureError(f"the model run at {alpha}% failed, see {folder / 'run.log'}")
    found = figures(result.stdout)
    missing = [name for name in ("bit_errors", "bits_checked", "err_bits") if name not in found]
    if missing:
        raise MeasureError(f"the model run at {alpha}% printed no {', '.join(missing)}")
    if found["bits_checked"] <= 0:
        raise MeasureError(f"the model run at {alpha}% checked no bits")
    # every width of these runs lies inside 25 to 75% of the period
    if found["err_bits"] != 0:
        raise MeasureError(f"the model run at {alpha}% flagged {found['err_bits']:.0f} bits as out of range")
    return found


def block_parameters(root, folder, header, netlist):
    texts = {name: (root / path).read_text() for name, (path, _) in BLOCKS.items()}
    ratio_period = deck_param(texts["ratio"], "per")
    schmitt_period = 1 / deck_param(texts["schmitt"], "freq")

    def run(name, overrides=None):
        deck = block_deck(texts[name], root, header, netlist, overrides)
        return run_block(folder / name, name, deck, BLOCKS[name][1])

    # the noise bench sits at the common mode that c1 reaches in the ratio bench
    with ThreadPoolExecutor(3) as pool:
        pending = {name: pool.submit(run, name) for name in ("ratio", "schmitt", "offset")}
        blocks = {name: future.result() for name, future in pending.items()}
    blocks["noise"] = run("noise", {"vcm": f"{1e-3 * blocks['ratio']['v1_mv']:.4f}"})
    return parameters(blocks, ratio_period, schmitt_period)


def write_params(path, params):
    path.write_text("\n".join(plusargs(params)) + "\n")


def read_params(path):
    params = {}
    for line in Path(path).read_text().split():
        match = re.match(r"\+(\w+)=(\S+)$", line)
        if not match:
            raise MeasureError(f"unreadable model parameter {line}")
        name, value = match.groups()
        params[name] = int(value) if name == "seed" else float(value)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        folder, header, netlist = resolution.command_env()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    try:
        params = block_parameters(root, folder, header, netlist)
        write_params(folder / "model_params.txt", params)
        vvp = compile_model(folder, root)

        def point(alpha):
            return run_model(vvp, folder / f"alpha_{alpha:.1f}", params, alpha, resolution.FREQUENCY)["bit_errors"]

        found = resolution.search(resolution.parallel(point))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner}, parameters from the ratio, schmitt, offset and noise benches of this run")
    print("the comparator noise is an estimate from .noise of the preamp, referred to its input")
    for name, value in params.items():
        if name != "seed":
            print(f"{name} = {value:.6g}")
    print("\n".join(found.lines(" in the model")))
    if not found.closed:
        print(f"model: {found.unclosed()}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
