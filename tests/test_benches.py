import re
import shutil
from pathlib import Path

import pytest

from discrim import resolution
from scripts import calibration_controller

ROOT = Path(__file__).resolve().parent.parent
BENCH_NETS = {"vss": "0"}


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def expand(path, root=ROOT):
    """A deck with the project's own includes inlined; built files are left out."""
    out = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)\s*$", line)
        if match and not match.group(1).startswith("build/"):
            out.extend(expand(root / match.group(1), root).splitlines())
        elif not match:
            out.append(line)
    return "\n".join(out)


def instance(line):
    tokens = line.split()
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = sorted(token for token in tokens[1:] if "=" in token)
    return tokens[0].lower(), {"cell": nodes[-1], "nets": nodes[:-1], "params": params}


def top_instances(text):
    """Subcircuit instances outside .subckt and .control blocks."""
    found = {}
    depth = 0
    control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and word.startswith("x"):
            name, entry = instance(line)
            assert name not in found, f"{name} is instantiated twice"
            found[name] = entry
    return found


def decoder_blocks():
    """The decoder's instances with its ports renamed to the benches' nets."""
    lines = logical_lines((ROOT / "circuits" / "decoder.sp").read_text())
    header = lines[0].split()
    assert header[:2] == [".subckt", "decoder"]
    ports = [token for token in header[2:] if "=" not in token]
    nets = {port: BENCH_NETS.get(port, port) for port in ports}
    blocks = {}
    for line in lines[1:]:
        if line.lower().startswith(".ends"):
            break
        name, entry = instance(line)
        entry["nets"] = [nets.get(net, net) for net in entry["nets"]]
        blocks[name] = entry
    return blocks


def check_against_decoder(found):
    blocks = decoder_blocks()
    cells = {entry["cell"] for entry in blocks.values()}
    assert "decoder" not in {entry["cell"] for entry in found.values()}
    for name, entry in blocks.items():
        assert name in found, f"{name} of the decoder is missing from the bench"
        assert found[name] == entry, f"{name} differs from the decoder's"
    extra = sorted(name for name, entry in found.items() if entry["cell"] in cells and name not in blocks)
    assert not extra, f"instances {extra} are not the decoder's"


def test_decoder_has_every_block():
    assert set(decoder_blocks()) == {"xinput", "xbias", "xquad", "xdac0", "xdac1", "xdac2", "xdac3", "xcontrol", "xstrobe"}


@pytest.mark.parametrize("deck", ["decode.sp", "power.sp", "calibration.sp"])
def test_bench_instantiates_the_decoder_blocks(deck):
    check_against_decoder(top_instances(expand(ROOT / "benches" / deck)))


def test_resolution_deck_instantiates_the_decoder_blocks(tmp_path):
    for folder in ("benches", "circuits"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "build" / "stim").mkdir(parents=True)
    (tmp_path / "build" / "stim" / "decode_input.sp").write_text("vdin src 0 0\n")
    template = (tmp_path / "benches" / "decode.sp").read_text()
    text = resolution.deck_text(template, tmp_path, "/h.spice", "/n.spice", 1.0, 10e6)
    check_against_decoder(top_instances(text))


def test_a_changed_net_is_caught():
    found = top_instances(expand(ROOT / "benches" / "decode.sp"))
    found["xdac2"]["nets"][6] = "trimp3"
    with pytest.raises(AssertionError, match="xdac2"):
        check_against_decoder(found)


def test_a_leftover_decoder_instance_is_caught():
    found = top_instances(expand(ROOT / "benches" / "decode.sp"))
    found["xdut"] = {"cell": "decoder", "nets": [], "params": []}
    with pytest.raises(AssertionError):
        check_against_decoder(found)


# controller views

CONTROLLER_PORTS = (
    ["ef", "rst_n"]
    + [f"{name}{j}" for name in ("cmp", "fw", "fl") for j in range(4)]
    + [f"{role}{j}" for role in "pscr" for j in range(4)]
    + ["cal"]
    + [f"trim{j}_{k}" for j in range(4) for k in range(6)]
    + ["data", "valid", "err", "vdd", "vss"]
)


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name}")


def cosim_vectors(text):
    """Signal of every bit of each wrapper vector, most significant bit first."""
    widths = {name: int(high) + 1 for high, name in re.findall(r"logic\s*\[(\d+):0\]\s*(\w+)", text)}
    bits = {name: [None] * width for name, width in widths.items()}
    for port, vector, high, low in re.findall(r"\.(\w+)\s*\((\w+)\[(\d+)(?::(\d+))?\]\)", text):
        low = low or high
        for offset, bit in enumerate(range(int(low), int(high) + 1)):
            if high == low:
                signal = port
            elif port.startswith("trim"):
                signal = f"{port}_{offset}"
            else:
                signal = f"{port}{offset}"
            assert bit < len(bits[vector]), f"{vector}[{bit}] lies outside the vector"
            assert bits[vector][bit] is None, f"{vector}[{bit}] is mapped twice"
            bits[vector][bit] = signal
    for vector, signals in bits.items():
        assert None not in signals, f"{vector} has unmapped bits"
        assert len(signals) <= 32, f"{vector} is wider than one word"
    return {vector: signals[::-1] for vector, signals in bits.items()}


def check_cosim_lists(circuit, wrapper):
    vectors = cosim_vectors(wrapper)
    lines = [line for line in logical_lines(circuit) if line.startswith("alogic")]
    assert len(lines) == 1, "one d_cosim instance"
    inputs, outputs = re.findall(r"\[([^\]]*)\]", lines[0])
    assert inputs.split() == [f"{signal}_d" for signal in vectors["in_bits"]]
    assert outputs.split() == [f"{signal}_q" for signal in vectors["out_roles"] + vectors["out_codes"]]


def test_controller_views_share_one_port_order():
    from scripts import controller_cells

    assert subckt_ports((ROOT / "circuits" / "controller.sp").read_text(), "controller") == CONTROLLER_PORTS
    power = (ROOT / "benches" / "power.sp").read_text()
    assert subckt_ports(power, "controller") == CONTROLLER_PORTS
    wrapper = [line for line in logical_lines(power) if line.startswith("xcells")]
    assert len(wrapper) == 1 and wrapper[0].split()[1:-1] == CONTROLLER_PORTS
    assert controller_cells.PORTS == CONTROLLER_PORTS


def test_cosim_lists_follow_the_wrapper():
    check_cosim_lists((ROOT / "circuits" / "controller.sp").read_text(),
                      (ROOT / "rtl" / "controller_cosim.sv").read_text())


def test_swapped_cosim_bits_are_caught():
    circuit = (ROOT / "circuits" / "controller.sp").read_text().replace("fw0_d cmp3_d", "cmp3_d fw0_d")
    with pytest.raises(AssertionError):
        check_cosim_lists(circuit, (ROOT / "rtl" / "controller_cosim.sv").read_text())
    wrapper = (ROOT / "rtl" / "controller_cosim.sv").read_text().replace("out_codes[26]", "out_codes[27]")
    with pytest.raises(AssertionError):
        check_cosim_lists((ROOT / "circuits" / "controller.sp").read_text(), wrapper)


def test_calibration_view_changes_only_the_cosimulation():
    product = (ROOT / "circuits" / "controller.sp").read_text()
    view = calibration_controller.calibration_view(product)
    added = [line for line in view.splitlines() if line not in product.splitlines()]
    removed = [line for line in product.splitlines() if line not in view.splitlines()]
    assert len(removed) == 3
    assert any("calibration_cosim.vvp" in line for line in added)
    assert any(line.startswith("alogic [tick_d fl3_d ") for line in added)
    assert any(" p0_q src_q err_q" in line for line in added)
    assert any(line.startswith("asrc [src_q] [src] ") for line in added)
    assert view.rstrip().endswith(".ends controller")


def test_calibration_view_refuses_a_changed_controller():
    product = (ROOT / "circuits" / "controller.sp").read_text()
    with pytest.raises(ValueError, match="p0_q err_q"):
        calibration_controller.calibration_view(product.replace(" p0_q err_q", " p0_q  err_q"))
