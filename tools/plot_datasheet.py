#!/usr/bin/env python3
"""Writes the datasheet plots in doc/plots from the signoff sim run folders of `make plots`."""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
COMPLIANCE_CORNERS = ["tt", "ss_cold", "fs_hot", "sf_cold"]  # tt and the 1.62 V corners
FIGURE_SIZE = (7, 4.5)
DPI = 100


class RunError(Exception):
    pass


# RUN FOLDERS

def run_folder(root, bench, corner, **conditions):
    base = pathlib.Path(root) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"no runs of {bench} under {root}")
    found = []
    for folder in sorted(base.iterdir()):
        if not folder.is_dir():
            continue
        if folder.name != corner and not folder.name.startswith(corner + "_"):
            continue
        if all(_has_condition(folder.name, name, value) for name, value in conditions.items()):
            found.append(folder)
    if len(found) != 1:
        wanted = " ".join(f"{name}={value}" for name, value in conditions.items())
        raise RunError(f"expected one run of {bench} at {corner} {wanted} under {root}, found {len(found)}")
    return found[0]


def _has_condition(folder_name, name, value):
    spellings = {str(value)}
    try:
        spellings.add(repr(float(value)))
    except ValueError:
        pass
    padded = folder_name + "_"
    return any(f"_{name}_{spelling}_" in padded for spelling in spellings)


def read_wrdata(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise RunError(f"{path} has no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise RunError(f"{path} has ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RunError(f"{path} is garbled: {error}") from None
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path} holds a value that is not finite")
    return {column: data[:, names.index(column)] for column in columns}


# DRAWING

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, out, name):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = pathlib.Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_wake(root, out, commit, label, png):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": [1, 2]})
    for corner, style in (("tt", "-"), ("fs_hot", "--")):
        wave = read_wrdata(run_folder(root, "wake", corner) / "wake.dat",
                           ["time", "v(en)", "v(sense)", "v(out)"])
        time_us = wave["time"] * 1e6
        top.plot(time_us, wave["v(en)"], style, color="C0", label=f"EN, {corner}")
        bottom.plot(time_us, wave["v(sense)"], style, color="C1", label=f"SENSE, {corner}")
        bottom.plot(time_us, wave["v(out)"], style, color="C2", label=f"OUT, {corner}")
    top.set_ylabel("EN (V)")
    top.legend(loc="lower right", fontsize=8)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=8, ncol=2)
    top.set_title(f"Wake-up, {label}, tt and fs_hot")
    caption(figure, f"signoff sim wake, {pathlib.Path(root).name}, extracted gs_buf, commit {commit}")
    save(figure, out, png)


def plot_buffer_error(root, out, commit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        sweep = read_wrdata(run_folder(root, "buferr_sweep", corner) / "buferr_sweep.dat", ["v(in)", "err"])
        axes.plot(sweep["v(in)"], sweep["err"], label=corner)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("OUT minus input (mV)")
    axes.set_title("Buffer error, nominal, 20 pF")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    caption(figure, f"signoff sim buferr_sweep --samples 0, extracted gs_buf, commit {commit}")
    save(figure, out, "buffer_error.png")


def plot_loop_gain(root, out, commit):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for cload in ("5p", "20p", "50p"):
        loop = read_wrdata(run_folder(root, "pm", "tt", cload=cload, vin=0.3) / "pm.dat",
                           ["frequency", "gain_db", "phase_deg"])
        gain_axes.semilogx(loop["frequency"], loop["gain_db"], label=f"{cload}F")
        phase_axes.semilogx(loop["frequency"], loop["phase_deg"], label=f"{cload}F")
    gain_axes.axhline(0, color="0.6", linewidth=0.8)
    phase_axes.axhline(-180, color="0.6", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=8)
    gain_axes.grid(alpha=0.3, which="both")
    phase_axes.grid(alpha=0.3, which="both")
    gain_axes.set_title("Buffer loop gain, tt, input 0.3 V")
    caption(figure, f"signoff sim pm, loop opened at INN, extracted gs_buf, commit {commit}")
    save(figure, out, "loop_gain.png")


def plot_compliance(root, out, commit):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for column, (high_range, label) in enumerate(((0, "10 uA range"), (1, "100 uA range"))):
        for corner in COMPLIANCE_CORNERS:
            sweep = read_wrdata(run_folder(root, "exc_sweep", corner, high_range=high_range) / "exc_sweep.dat",
                                ["v(sense)", "exc_ua"])
            axes[column].plot(sweep["v(sense)"], sweep["exc_ua"], label=corner)
        axes[column].set_title(label)
        axes[column].set_xlabel("SENSE (V)")
        axes[column].grid(alpha=0.3)
    axes[0].set_ylabel("current out of SENSE (uA)")
    axes[1].legend(fontsize=8, loc="lower left")
    figure.suptitle("Excitation current against SENSE voltage")
    caption(figure, f"signoff sim exc_sweep, schematic gs_bias and gs_exc, commit {commit}")
    save(figure, out, "excitation_compliance.png")


def plot_noise(root, out, commit):
    spectrum = read_wrdata(run_folder(root, "noise", "tt", high_range=0, rsensor="60k") / "noise.dat",
                           ["frequency", "onoise_spectrum"])
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.loglog(spectrum["frequency"], spectrum["onoise_spectrum"] * 1e9)
    axes.set_yticks([200, 300, 500, 1000, 2000, 3000, 5000])
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at OUT (nV/rtHz)")
    axes.set_title("Output noise, tt, 10 uA range, 60 kOhm")
    axes.grid(alpha=0.3, which="both")
    caption(figure, f"signoff sim noise, .noise estimate, extracted gs_buf, commit {commit}")
    save(figure, out, "output_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder holding the run folders of make plots")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    runs = pathlib.Path(args.runs)
    out = pathlib.Path(args.out)
    if not out.is_dir():
        raise RunError(f"{out} is not a folder")
    plot_wake(runs / "wake_10u", out, args.commit, "10 uA range, 60 kOhm", "wake_10u_60k.png")
    plot_wake(runs / "wake_100u", out, args.commit, "100 uA range, 6 kOhm", "wake_100u_6k.png")
    plot_buffer_error(runs / "buferr_sweep", out, args.commit)
    plot_loop_gain(runs / "pm", out, args.commit)
    plot_compliance(runs / "exc_sweep", out, args.commit)
    plot_noise(runs / "noise", out, args.commit)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"plot_datasheet: {error}")
