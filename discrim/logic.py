"""Controller bench and reset test around the real-number model, in Icarus Verilog."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic" / "logic.toml"
SOURCES = ("rtl/controller.sv", "model/schmitt_edge.sv", "model/slice.sv", "model/decoder.sv", "model/tb/pwm_source.sv")
BENCHES = {"logic_tb": "model/tb/logic_tb.sv", "reset_tb": "model/tb/reset_tb.sv"}
MODEL_KEYS = ("slope_v_per_us", "ratio_shift_pct", "flag_shift_pct", "width_error_ns", "lsb_mv", "noise_mv", "seed")
CASE_KEYS = {"frequencies_hz", "alpha_pct", "reset_offsets", "model", "offsets"}
LOGIC_FIGURES = ("bits_checked", "flagged_bits", "checks", "failures")
RESET_FIGURES = ("releases", "reset_samples", "unknown_outputs")
# guards against a hung simulation; a clean run of either bench takes well under a second
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 120
SUMMARY = re.compile(r"^(\w+) = (.*)$")


class LogicError(Exception):
    pass


def parse_summary(text, names):
    """Counts printed by a bench as name = N, each exactly once and a whole number."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    return found


def load_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no case file")
    try:
        cases = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: {error}") from None
    unknown = set(cases) - CASE_KEYS
    missing = CASE_KEYS - set(cases)
    if unknown or missing:
        raise LogicError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    if sorted(cases["model"]) != sorted(MODEL_KEYS):
        raise LogicError(f"{path}: [model] must hold exactly {', '.join(MODEL_KEYS)}")
    if not cases["frequencies_hz"] or not cases["offsets"]:
        raise LogicError(f"{path}: needs at least one frequency and one offset set")
    names = [entry.get("name") for entry in cases["offsets"]]
    for entry in cases["offsets"]:
        if set(entry) != {"name", "mv"} or len(entry["mv"]) != 4:
            raise LogicError(f"{path}: every offset set needs a name and four offsets in mV, got {entry}")
    if len(set(names)) != len(names):
        raise LogicError(f"{path}: offset set names repeat")
    if cases["reset_offsets"] not in names:
        raise LogicError(f"{path}: reset_offsets names no offset set")
    return cases


def plusargs(cases, offsets, frequency):
    args = [f"+{name}={cases['model'][name]}" for name in MODEL_KEYS]
    args.append(f"+offset_mv={offsets[0]}")
    args += [f"+offset{index}_mv={value}" for index, value in enumerate(offsets)]
    args += [f"+freq_hz={frequency}", f"+alpha_pct={cases['alpha_pct']}"]
    return args


def compile_bench(name, folder):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), *SOURCES, BENCHES[name]]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("iverilog is not on the path") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: compile timed out after {COMPILE_TIMEOUT_S} s") from None
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"{name}: compile failed\n{result.stdout}{result.stderr}")
    return image


def run_bench(image, args, log):
    command = ["vvp", "-n", str(image), *args]
    try:
        result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("vvp is not on the path") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{log.stem}: timed out after {RUN_TIMEOUT_S} s") from None
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{log.stem}: vvp exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m discrim.logic", description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--cases", default=str(CASES), help="offset sets and model parameters")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    totals = {name: 0 for name in LOGIC_FIGURES + RESET_FIGURES}
    try:
        cases = load_cases(args.cases)
        images = {name: compile_bench(name, folder) for name in BENCHES}

        # logic bench: every offset set at every frequency
        for entry in cases["offsets"]:
            for frequency in cases["frequencies_hz"]:
                label = f"logic_{entry['name']}_{frequency / 1e6:g}mhz"
                text = run_bench(images["logic_tb"], plusargs(cases, entry["mv"], frequency), folder / f"{label}.log")
                figures = parse_summary(text, LOGIC_FIGURES)
                if figures["checks"] == 0 or figures["bits_checked"] == 0 or figures["flagged_bits"] == 0:
                    raise LogicError(f"{label}: the bench ran no check, decoded no bit or saw no err")
                for name in LOGIC_FIGURES:
                    totals[name] += figures[name]
                print(f"{label}: {figures['checks']} checks, {figures['failures']} failed, "
                      f"{figures['bits_checked']} bits, {figures['flagged_bits']} flagged")
                for line in text.splitlines():
                    if line.startswith("FAIL"):
                        print(f"  {line}")

        # reset test at every frequency
        offsets = next(entry["mv"] for entry in cases["offsets"] if entry["name"] == cases["reset_offsets"])
        for frequency in cases["frequencies_hz"]:
            label = f"reset_{frequency / 1e6:g}mhz"
            text = run_bench(images["reset_tb"], plusargs(cases, offsets, frequency), folder / f"{label}.log")
            figures = parse_summary(text, RESET_FIGURES)
            if figures["reset_samples"] == 0 or figures["releases"] == 0:
                raise LogicError(f"{label}: the test took no sample after a release")
            for name in RESET_FIGURES:
                totals[name] += figures[name]
            print(f"{label}: {figures['releases']} releases, {figures['reset_samples']} samples, "
                  f"{figures['unknown_outputs']} unknown")
            for line in text.splitlines():
                if line.startswith("unknown "):
                    print(f"  {line}")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    print(f"reset_samples = {totals['reset_samples']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
