"""Smallest deviation that decodes the pattern without error, from separate decode runs."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from discrim import decode
from discrim.decode import MeasureError

# the two limits (2% and the 1% stretch) and two points below them, the lower of which was
# clean at tt in single runs, so a clean circuit costs one round of four
COARSE = (0.3, 0.5, 1.0, 2.0)
COARSE_HIGH = (3.0, 3.5, 4.0, 4.5)
FINE_STEP = 0.1
# no finer round once the smallest clean point is this close to a point with errors
TOLERANCE = 0.2
WORKERS = 4
FREQUENCY = 10e6


def smallest_clean(errors):
    """Smallest deviation whose run and every run above it decoded without error."""
    best = None
    for alpha in sorted(errors, reverse=True):
        if errors[alpha] != 0:
            break
        best = alpha
    return best


def refinement(errors, best):
    """Up to four points on the fine grid between best and the highest failing point below it."""
    failing = [alpha for alpha in errors if alpha < best and errors[alpha] != 0]
    if not failing or best - max(failing) <= TOLERANCE + FINE_STEP / 2:
        return []
    low = max(failing)
    grid = [round(low + FINE_STEP * step, 1) for step in range(1, round((best - low) / FINE_STEP))]
    if len(grid) > WORKERS:
        grid = [grid[round(share * (len(grid) + 1) / (WORKERS + 1)) - 1] for share in range(1, WORKERS + 1)]
    return grid


def search(run):
    """One round at the coarse points, then a finer round only where a point has errors.

    run takes a list of deviations and returns their error counts."""
    errors = dict(run(list(COARSE)))
    if smallest_clean(errors) is None:
        errors.update(run(list(COARSE_HIGH)))
    best = smallest_clean(errors)
    if best is None:
        raise MeasureError(f"no deviation up to {max(errors)}% decodes without error")
    fine = refinement(errors, best)
    if fine:
        errors.update(run(fine))
    return smallest_clean(errors), errors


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
        best, errors = search(parallel(point))
    except MeasureError as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1
    for alpha in sorted(errors):
        print(f"deviation {alpha:.1f}% gives {errors[alpha]} bit errors")
    print(f"min_deviation_pct = {best:.1f}")
    print(f"resolution_wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
