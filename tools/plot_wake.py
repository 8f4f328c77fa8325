#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_wrdata(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has no rows or ragged rows")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder")
    parser.add_argument("png")
    args = parser.parse_args()

    found = sorted(pathlib.Path(args.run_folder).rglob("wake.dat"))
    if len(found) != 1:
        sys.exit(f"expected one wake.dat under {args.run_folder}, found {len(found)}")
    wave = read_wrdata(found[0])
    time_us = wave["time"] * 1e6

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    axes[0].plot(time_us, wave["v(en)"], label="EN")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].plot(time_us, wave["v(sense)"], label="SENSE")
    axes[1].plot(time_us, wave["v(out)"], label="OUT")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower right")
    axes[0].set_title(found[0].parent.name)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
