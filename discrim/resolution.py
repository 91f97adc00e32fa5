"""Smallest deviation that decodes the pattern without error, from separate decode runs."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from discrim import decode
from discrim.decode import MeasureError

# the model's error-rate sweep at tt has its last errors at 0.2%, so a circuit near it
# closes its bracket in this round, and 2.0% is the specification's limit
FIRST = (0.1, 0.2, 0.3, 2.0)
UPPER = (3.0, 3.5, 4.0, 4.5)
# equal pulses cannot carry both bit values, so this point must have errors
ZERO = 0.0
STEP = 0.1
ROUNDS = 4
WORKERS = 4
FREQUENCY = 10e6


class Search:
    """Error counts of every point run, and the bracket that they give."""

    def __init__(self, errors, rounds):
        self.errors = dict(errors)
        self.rounds = rounds
        self.clean = smallest_clean(self.errors)
        below = [alpha for alpha in self.errors if self.clean is not None and alpha < self.clean]
        self.failing = max(below) if below else None

    @property
    def closed(self):
        return self.failing is not None and self.clean - self.failing < STEP * 1.5

    def lines(self, suffix=""):
        lines = [f"deviation {alpha:.1f}% gives {self.errors[alpha]:.0f} bit errors{suffix}" for alpha in sorted(self.errors)]
        if self.closed:
            lines.append(f"min_deviation_pct = {self.clean:.1f}")
            lines.append(f"boundary_fail_pct = {self.failing:.1f}")
        return lines

    def unclosed(self):
        return f"{self.failing:.1f}% has errors and {self.clean:.1f}% is clean after {self.rounds} rounds, so no boundary is printed"


def smallest_clean(errors):
    """Smallest deviation whose run and every run above it decoded without error."""
    best = None
    for alpha in sorted(errors, reverse=True):
        if errors[alpha] != 0:
            break
        best = alpha
    return best


def next_round(found):
    """The point at 0.0% when nothing below the clean points failed, else up to four grid points in the bracket."""
    if found.failing is None:
        return [ZERO] if ZERO not in found.errors else []
    steps = round((found.clean - found.failing) / STEP)
    grid = [round(found.failing + STEP * step, 1) for step in range(1, steps)]
    if len(grid) > WORKERS:
        grid = [grid[round(share * steps / (WORKERS + 1)) - 1] for share in range(1, WORKERS + 1)]
    return grid


def checked(alphas, counts):
    """Error counts of one round, refused unless every point has a whole, non-negative count."""
    if not isinstance(counts, dict) or sorted(counts) != sorted(alphas):
        raise MeasureError(f"a round of {alphas} returned counts for {sorted(counts) if isinstance(counts, dict) else counts}")
    for alpha, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, (int, float)) or not math.isfinite(count) or count < 0 or count != int(count):
            raise MeasureError(f"the run at {alpha}% gave {count!r} bit errors")
    return counts


def search(run):
    """The first round, the upper round if 2.0% has errors, then rounds inside the bracket.

    run takes a list of deviations and returns their error counts."""
    errors = {}
    rounds = 0

    def run_round(alphas):
        nonlocal rounds
        errors.update(checked(alphas, run(list(alphas))))
        rounds += 1

    run_round(FIRST)
    if smallest_clean(errors) is None:
        run_round(UPPER)
    if smallest_clean(errors) is None:
        raise MeasureError(f"no deviation up to {max(errors)}% decodes without error")

    found = Search(errors, rounds)
    while not found.closed and rounds < ROUNDS:
        alphas = next_round(found)
        if not alphas:
            break
        run_round(alphas)
        found = Search(errors, rounds)

    if errors.get(ZERO) == 0:
        raise MeasureError("0.0% decoded without error, which a pattern of both bit values cannot")
    return found


def parallel(point):
    """A run for search(): point(alpha) for every deviation of a round at once, a thread each."""

    def run(alphas):
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = {alpha: pool.submit(point, alpha) for alpha in alphas}
            return {alpha: future.result() for alpha, future in futures.items()}

    return run


def command_env():
    """The run folder, header and netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None


SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


def inline(text, root, depth=0):
    """Expand project includes and $ROOT, as signoff does for its own decks."""
    if depth > 4:
        raise MeasureError("includes nest too deep")
    out = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)\s*$", line)
        if match:
            path = Path(root) / match.group(1)
            if not path.is_file():
                raise MeasureError(f"included file {path} is missing")
            out.extend(inline(path.read_text(), root, depth + 1).splitlines())
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out)


def flat_probes(text, netlist_text):
    """Probes renamed for an extracted top-level cell, where the netlist holds the flat names."""
    nodes = set(re.findall(r"\S+", netlist_text.lower()))

    def rename(match):
        flat = decode.flat_name(match.group(1))
        if flat and flat.partition(".")[2].lower() in nodes:
            return f"v({flat})"
        return match.group(0)

    return re.sub(r"v\(([A-Za-z0-9_.]+)\)", rename, text)


def deck_text(template, root, header, netlist, alpha, frequency, netlist_text=""):
    lines = flat_probes(inline(template, root), netlist_text).splitlines()
    found = {"alpha": False, "freq": False}
    body = []
    for line in lines[1:]:
        match = re.match(r"\.param\s+(alpha|freq)\s*=", line)
        if match:
            name = match.group(1)
            found[name] = True
            line = f".param {name}={alpha if name == 'alpha' else frequency}"
        body.append(line)
    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise MeasureError(f"decode deck has no .param line for {', '.join(missing)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_point(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decode.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise MeasureError(f"ngspice failed in {folder}, see run.log")
    params = decode.read_params(folder / "decode_params.txt")
    waves = decode.read_waves(folder / "decode_waves.txt")
    return decode.pattern_errors(waves, params)["errors"]


def main():
    root = Path.cwd()
    try:
        folder, header, netlist = command_env()
    except MeasureError as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1
    template = (root / "benches" / "decode.sp").read_text()
    netlist_text = Path(netlist).read_text()
    started = time.time()

    def point(alpha):
        deck = deck_text(template, root, header, netlist, alpha, FREQUENCY, netlist_text)
        return run_point(folder / f"alpha_{alpha:.1f}", deck)

    try:
        found = search(parallel(point))
    except MeasureError as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1
    print("\n".join(found.lines()))
    print(f"resolution_wall_s = {time.time() - started:.0f}")
    if not found.closed:
        print(f"resolution: {found.unclosed()}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
