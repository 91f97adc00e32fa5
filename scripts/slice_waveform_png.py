"""C1, C2 and the decision of one slice from a quad bench run, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from discrim.decode import read_waves  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one quad bench run, holding quad_waves.txt")
    parser.add_argument("--slice", type=int, default=0)
    parser.add_argument("--out", required=True)
    parser.add_argument("--caption", required=True, help="the run named under the plot")
    args = parser.parse_args()

    index = args.slice
    names = ("src", f"s{index}", f"c{index}", f"cmp{index}", f"xquad.xslice{index}.c1", f"xquad.xslice{index}.c2")
    waves = read_waves(Path(args.run) / "quad_waves.txt", names)
    time = [1e9 * value for value in waves["time"]]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.8), dpi=110, sharex=True, height_ratios=(3, 2))
    top.plot(time, [1e3 * value for value in waves[names[4]]], label="C1", linewidth=1)
    top.plot(time, [1e3 * value for value in waves[names[5]]], label="C2", linewidth=1)
    top.set_ylabel("mV")
    top.legend(fontsize=8, loc="upper left")
    top.grid(True, linewidth=0.3)
    bottom.plot(time, waves["src"], label="input", linewidth=0.8, color="grey")
    bottom.plot(time, waves[f"s{index}"], label="s", linewidth=0.8)
    bottom.plot(time, waves[f"c{index}"], label="c", linewidth=0.8)
    bottom.plot(time, waves[f"cmp{index}"], label="decision", linewidth=1.2)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, ncol=4, loc="upper left")
    bottom.grid(True, linewidth=0.3)
    top.set_title(args.caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
