"""The controller through the kit's OpenROAD flow, then its violations and its slack at two corners."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from discrim.decode import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "controller.sdc"
DESIGN = "controller"
CORES = 2
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DRC_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# one corner in each session, so that no latency mixes the two
TIMING = """\
read_liberty {liberty}
read_db {results}/6_final.odb
set ::clock_tree_built 1
source {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_antennas
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
puts "timing done"
"""


def single(pattern, text, what):
    """The one number that pattern captures in text; anything else is refused."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{what}: expected one line, found {len(found)}")
    return float(found[0])


def last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{what}: no line found")
    return float(found[-1])


def parse_timing(text):
    """Setup and hold slack in ns and antenna violations from one corner's log."""
    if not re.search(r"^timing done$", text, re.MULTILINE):
        raise MeasureError("timing session did not reach its end")
    setup = single(rf"^setup_slack {NUMBER}$", text, "setup slack")
    hold = single(rf"^hold_slack {NUMBER}$", text, "hold slack")
    # OpenSTA gives about 1e30 when nothing is constrained
    for name, slack in (("setup", setup), ("hold", hold)):
        if abs(slack) > 1e6:
            raise MeasureError(f"{name} slack {slack:g} ns: no constrained path")
    nets = single(rf"Found {NUMBER} net violations", text, "antenna nets")
    pins = single(rf"Found {NUMBER} pin violations", text, "antenna pins")
    return setup, hold, int(nets + pins)


def parse_route(text):
    """Detailed router's violation count after its last iteration."""
    return int(last(rf"Number of violations = {NUMBER}\.", text, "detailed route violations"))


def parse_drc(text):
    """Items in a KLayout report database."""
    if "</report-database>" not in text:
        raise MeasureError("KLayout DRC report is incomplete")
    return len(re.findall(r"<item>", text))


def run(command, log, **options):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options).returncode
    if status != 0:
        raise MeasureError(f"{command[0]} exited {status}, see {log}")
    return log.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if args.run is None:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --run")
    work = args.run.resolve()
    if (work == ROOT or ROOT in work.parents) and ROOT / "build" not in work.parents:
        raise MeasureError(f"the run folder {work} lies in the repository outside build/")
    pdk = Path(os.environ["PDK_ROOT"])
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    orfs = work / "orfs"
    orfs.mkdir(parents=True, exist_ok=True)
    results = orfs / "results" / "sky130hd" / DESIGN / "base"
    logs = orfs / "logs" / "sky130hd" / DESIGN / "base"
    start = time.monotonic()

    # synthesis to final
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
         f"NUM_CORES={CORES}", "finish"], work / "flow.log")
    flow_minutes = (time.monotonic() - start) / 60
    route = parse_route((logs / "5_2_route.log").read_text())

    # GDS against the kit's deck
    run(["klayout", "-b", "-r", str(pdk / DRC_DECK), "-rd", f"input={results / '6_final.gds'}",
         "-rd", f"report={work / 'drc.lyrdb'}", "-rd", f"top_cell={DESIGN}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], work / "drc.log")
    drc = parse_drc((work / "drc.lyrdb").read_text())

    # slack at each corner
    figures = {}
    antenna = None
    for corner, liberty in CORNERS.items():
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=pdk / KIT_LIB / liberty, results=results, sdc=SDC))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                   work / f"timing_{corner}.log")
        setup, hold, antenna = parse_timing(text)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    print(f"route_violations = {route}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + drc + antenna}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {min(figures[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"flow_minutes = {flow_minutes:.2f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
