"""Plots for the datasheet"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def transfer(codes_file, picture, title):
    """Output code against input voltage from a ramp run."""
    levels, codes = np.loadtxt(codes_file, unpack=True)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.step(1e3 * levels, codes, where="post", linewidth=1)
    axes.set_xlabel("vin (mV)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(0, 16, 3))
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m hulmux.plot CODES_FILE PICTURE TITLE", file=sys.stderr)
        sys.exit(2)
    transfer(*sys.argv[1:])
