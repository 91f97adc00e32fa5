#!/usr/bin/env python3
"""Synthesise the controller to sky130_fd_sc_hd cells and write it as a SPICE subcircuit."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = "sky130_fd_sc_hd"
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INPUTS = ["ef", "rst_n"] + [f"{name}{j}" for name in ("cmp", "fw", "fl") for j in range(4)]
ROLES = [f"{role}{j}" for role in "pscr" for j in range(4)] + ["cal"]
CODES = [f"trim{j}_{k}" for j in range(4) for k in range(6)] + ["data", "valid", "err"]
PORTS = INPUTS + ROLES + CODES + ["vdd", "vss"]

INPUT_BUFFER = {name: "buf_1" for name in INPUTS}
INPUT_BUFFER["ef"] = "clkbuf_4"
OUTPUT_BUFFER = {name: "buf_2" for name in ROLES} | {name: "buf_1" for name in CODES}
OUTPUT_WIRE_FF = {name: 10.0 for name in ROLES} | {name: 5.0 for name in CODES}

# wire load estimate for a block of about 2500 um2
WIRE_BASE_FF = 1.0
WIRE_PER_SINK_FF = 0.5

POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
FLIP_FLOP = re.compile(r"__(df|edf|sdf)")


def synthesise(source: Path, json_path: Path) -> None:
    script = "\n".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {source}",
        "synth -top controller -flatten",
        f"dfflibmap -dont_use *lpflow* -liberty {LIBERTY}",
        f"abc -dont_use *lpflow* -liberty {LIBERTY}",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$dlatch t:$_DLATCH*",
        f"write_json {json_path}",
        "",
    ])
    environment = dict(os.environ, TMPDIR="/tmp")
    with tempfile.NamedTemporaryFile("w", suffix=".ys", delete=False) as handle:
        handle.write(script)
        script_path = handle.name
    try:
        result = subprocess.run(["yosys", "-q", "-s", script_path], env=environment,
                                capture_output=True, text=True)
    finally:
        os.unlink(script_path)
    if result.returncode != 0:
        sys.exit(f"yosys failed:\n{result.stdout}\n{result.stderr}")


def spice_port_order(cell_types: set[str]) -> dict[str, list[str]]:
    order = {}
    pending = ""
    for line in CELL_SPICE.read_text().splitlines():
        if line.startswith("+") and pending:
            order[pending] += line[1:].split()
            continue
        pending = ""
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in cell_types:
            pending = fields[1]
            order[pending] = fields[2:]
    missing = cell_types - order.keys()
    if missing:
        sys.exit(f"no SPICE subcircuit for {sorted(missing)} in {CELL_SPICE}")
    return order


def port_bit_names(module: dict) -> dict[int, str]:
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if len(bits) == 1:
                name = port
            elif port.startswith("trim"):
                name = f"{port}_{index}"
            else:
                name = f"{port}{index}"
            if bit in names:
                sys.exit(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
    expected = set(INPUTS + ROLES + CODES)
    if set(names.values()) != expected:
        sys.exit(f"port bits do not match the subcircuit: {sorted(set(names.values()) ^ expected)}")
    return names


def wrap(head: str, words: list[str], width: int = 100) -> list[str]:
    lines = [head]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def build_netlist(module: dict) -> tuple[list[str], set[str], int]:
    ports = port_bit_names(module)
    internal = {}
    for net_name, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in ports and bit not in internal:
                label = re.sub(r"[^A-Za-z0-9_]", "_", net_name)
                internal[bit] = f"{label}_{index}" if len(info["bits"]) > 1 else label

    def net(bit) -> str:
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if isinstance(bit, str):
            sys.exit(f"undriven or unknown bit {bit!r} in the netlist")
        if bit in ports:
            name = ports[bit]
            return f"{name}_in" if name in INPUT_BUFFER else f"{name}_q"
        return internal.get(bit, f"n{bit}")

    cells = module["cells"]
    cell_types = {cell["type"] for cell in cells.values()}
    cell_types |= {f"{LIBRARY}__{kind}" for kind in INPUT_BUFFER.values()}
    cell_types |= {f"{LIBRARY}__{kind}" for kind in OUTPUT_BUFFER.values()}
    order = spice_port_order(cell_types)

    sinks: dict[str, int] = {}
    drivers: dict[str, str] = {}
    core = []
    for index, (name, cell) in enumerate(sorted(cells.items()), start=1):
        kind = cell["type"]
        pins = []
        for pin in order[kind]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                sys.exit(f"{name}: pin {pin} of {kind} is not connected to one bit")
            node = net(bits[0])
            pins.append(node)
            if cell["port_directions"][pin] == "output":
                drivers[node] = kind
            else:
                sinks[node] = sinks.get(node, 0) + 1
        core.append(f"x{index} {' '.join(pins)} {kind}")

    # roles and cal must leave a flip-flop with no gate in between
    for name in ROLES:
        driver = drivers.get(f"{name}_q", "")
        if not FLIP_FLOP.search(driver):
            sys.exit(f"{name} is driven by {driver or 'nothing'}, not by a flip-flop")

    lines = wrap(".subckt controller_cells", PORTS) + [""]
    lines.append("* input buffers")
    for name in INPUTS:
        kind = f"{LIBRARY}__{INPUT_BUFFER[name]}"
        pins = {"A": name, "X": f"{name}_in"} | POWER_PINS
        lines.append(f"xin_{name} {' '.join(pins[pin] for pin in order[kind])} {kind}")
    lines += ["", "* synthesised core"] + core
    lines += ["", "* output buffers"]
    for name in ROLES + CODES:
        kind = f"{LIBRARY}__{OUTPUT_BUFFER[name]}"
        pins = {"A": f"{name}_q", "X": name} | POWER_PINS
        lines.append(f"xout_{name} {' '.join(pins[pin] for pin in order[kind])} {kind}")
        sinks[f"{name}_q"] = sinks.get(f"{name}_q", 0) + 1

    lines += ["", "* wire loads"]
    for node in sorted(sinks):
        load = WIRE_BASE_FF + WIRE_PER_SINK_FF * sinks[node]
        lines.append(f"cw_{node} {node} vss {load:g}f")
    lines += ["", "* route to the quad"]
    for name in ROLES + CODES:
        lines.append(f"cw_{name} {name} vss {OUTPUT_WIRE_FF[name]:g}f")
    lines += ["", ".ends controller_cells", ""]
    return lines, cell_types, len(core)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", type=Path, default=ROOT / "rtl/controller.sv")
    parser.add_argument("--output", type=Path, default=ROOT / "build/rtl/controller_cells.sp")
    parser.add_argument("--cells", type=Path, default=ROOT / "build/rtl/controller_cells.toml",
                        help="[[cell]] entries for the kit cells that the netlist uses")
    arguments = parser.parse_args()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    json_path = arguments.output.with_suffix(".json")
    synthesise(arguments.source, json_path)
    design = json.loads(json_path.read_text())
    module = design["modules"]["controller"]

    lines, cell_types, count = build_netlist(module)
    arguments.output.write_text("\n".join(lines))
    arguments.cells.write_text("".join(f'[[cell]]\nname = "{kind}"\n\n' for kind in sorted(cell_types)))
    buffers = len(INPUT_BUFFER) + len(OUTPUT_BUFFER)
    print(f"{arguments.output}: {count} core cells and {buffers} port buffers, "
          f"{len(cell_types)} cell types")


if __name__ == "__main__":
    main()
