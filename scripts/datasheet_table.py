"""Electrical characteristics table of the datasheet, from a signoff run's values.csv.

Reads the [[spec]] rows of each configuration (with its included limits) for their
descriptions, limits and units, and the figures that signoff wrote to
build/signoff/NAME/spec/values.csv. Prints one Markdown row per spec row: the least and
greatest figure over every corner, point and sample, the figure at tt, and the view that
was simulated, read from the cell netlists in the bench's run folders (a quad "extracted by
Magic" there makes it the extracted quad). The datasheet's table is this script's output.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
# benches that simulate no transistors, by what they run instead
OTHER_VIEWS = {
    "model": "model, parameters from schematic benches",
    "logic": "controller RTL and model in Icarus",
    "flow": "routed controller, static timing",
}
# what stands for the corners where a bench runs none of them
NO_CORNERS = {"logic": "none (Icarus)", "flow": "the flow's slow and fast Liberty corners"}


def spec_rows(config):
    """[[spec]] rows of a configuration and of the files that it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows.extend(spec_rows(Path(name)))
    rows.extend(data.get("spec", []))
    return rows


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    raise SystemExit(f"values.csv: no corner in '{where}'")


def read_values(path):
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError as error:
                raise SystemExit(f"{path}: row {record['row']} has no number: {record['value']}") from error
            figures.setdefault(record["row"], []).append((corner_of(record["where"]), value, record["netlist"]))
    return figures


def view_of(run, bench):
    if bench in OTHER_VIEWS:
        return OTHER_VIEWS[bench]
    netlists = sorted((run / bench).glob("**/*.spice"))
    if not netlists:
        raise SystemExit(f"{run / bench}: no cell netlist, so the view is unknown")
    if any("extracted by" in path.read_text() for path in netlists):
        return "extracted quad"
    return "schematic"


def limit_of(row):
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}"
    if "max" in row:
        return f"at most {row['max']}"
    if "min" in row:
        return f"at least {row['min']}"
    return "printed"


def number(value):
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", nargs="+", default=["signoff/discriminator.toml", "signoff/quad.toml"])
    parser.add_argument("--build", default="build/signoff")
    args = parser.parse_args()

    print("| parameter | row | limit | min | typ (tt) | max | unit | corners | view |")
    print("|---|---|---|---|---|---|---|---|---|")
    for config in args.config:
        config = Path(config)
        name = tomllib.loads(config.read_text()).get("name", config.stem)
        run = Path(args.build) / name / "spec"
        figures = read_values(run / "values.csv")
        for row in spec_rows(config):
            found = figures.get(row["name"])
            if not found:
                raise SystemExit(f"{config}: row {row['name']} has no figure in that run")
            values = [value for _, value, _ in found]
            typical = [value for corner, value, _ in found if corner == "tt"]
            bench = row["figure"].split(".")[0]
            corners = NO_CORNERS.get(bench) or ", ".join(corner for corner in CORNERS if any(c == corner for c, _, _ in found))
            about = row.get("about", row["name"])
            cells = [
                about + (" (stretch)" if row.get("stretch") and "stretch" not in about else ""),
                f"`{row['name']}`",
                limit_of(row),
                number(min(values)),
                span(typical) if typical and bench not in NO_CORNERS else "",
                number(max(values)),
                row.get("unit", ""),
                corners,
                view_of(run, bench),
            ]
            print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
