"""Comparator offset before and after the trim search, one point a mismatch sample, as a small PNG."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(untrimmed_signed_mv|trimmed_mv|code)\s*=\s*(\S+)\s*$", re.M)


def sample_figures(folder):
    found = {name: float(value) for name, value in FIGURE.findall((folder / "run.log").read_text())}
    if len(found) != 3:
        raise SystemExit(f"{folder}: the run log lacks untrimmed_signed_mv, trimmed_mv or code")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding one offset bench folder per sample, such as tt_sample_1")
    parser.add_argument("--out", required=True)
    parser.add_argument("--caption", required=True, help="the run named under the plot")
    args = parser.parse_args()

    folders = sorted(Path(args.runs).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"no sample folders in {args.runs}")
    samples = [int(path.name.rsplit("_", 1)[1]) for path in folders]
    figures = [sample_figures(path) for path in folders]

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot(samples, [item["untrimmed_signed_mv"] for item in figures], "o", markersize=4, label="before trim")
    # the bench prints the trimmed offset as a magnitude
    axes.plot(samples, [item["trimmed_mv"] for item in figures], "s", markersize=4, label="after trim, magnitude")
    for limit in (-3, 3):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset at the preamp input (mV)")
    axes.set_xticks(samples)
    axes.tick_params(axis="x", labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(args.caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
