#!/usr/bin/env python3
import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# SWEEP SETTINGS
DEVICES = {
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "polarity": 1,
        "lengths": (0.15, 0.5, 1, 2, 4, 8),
    },
    "pfet_01v8_lvt": {
        "model": "sky130_fd_pr__pfet_01v8_lvt",
        "polarity": -1,
        "lengths": (0.35, 0.5, 1, 2, 4, 8),
    },
}

# The kit names skewed corners PMOS first, so its fs is slow NMOS with fast PMOS.
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 85),
    "fs_hot": ("fs", 85),
    "sf_cold": ("sf", -40),
}

WIDTH_UM = 5.0
VDS_LEVELS = (0.9, 0.3)
VGS_MAX = 1.8
VGS_STEP = 0.01
MAX_JOBS = 3
COLUMNS = ("L_um", "vds", "vgs", "id_a", "id_per_w", "gm_id", "gm_gds", "ft_hz")
QUANTITIES = ("gm", "gds", "id", "cgg")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class GmidError(Exception):
    pass


# ARITHMETIC

def gm_over_id(gm, current):
    gm = np.asarray(gm, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gm.shape != current.shape or gm.size == 0:
        raise GmidError("gm and ID must be non-empty and of equal length")
    if np.any(current <= 0):
        raise GmidError("ID must be non-zero for gm/ID")
    return gm / current


def positive_ratio(numerator, denominator, message):
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if np.any(denominator <= 0):
        raise GmidError(message)
    return numerator / denominator


def intrinsic_gain(gm, gds):
    return positive_ratio(gm, gds, "gds must be positive for gm/gds")


def transit_frequency(gm, cgg):
    return positive_ratio(gm, cgg, "cgg must be positive for fT") / (2 * math.pi)


def numeric_gm(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 3 or vgs.shape != current.shape:
        raise GmidError("need at least three equal-length points to differentiate")
    return np.abs(np.gradient(current, vgs))


def strong_branch(curve):
    # Keep the points above the gm/ID peak only. Below it leakage flattens ID and
    # gm/ID falls again, which would make the lookup ambiguous.
    peak = int(np.argmax(curve["gm_id"]))
    return {name: np.asarray(values)[peak:] for name, values in curve.items()}


def at_gm_id(curve, gm_id, column):
    branch = strong_branch(curve)
    x = branch["gm_id"][::-1]
    y = branch[column][::-1]
    if x.size < 2 or not x[0] <= gm_id <= x[-1]:
        raise GmidError(f"gm/ID {gm_id} is outside {x[0]:.3g} to {x[-1]:.3g}")
    if np.any(np.diff(x) <= 0):
        order = np.argsort(x, kind="stable")
        x, y = x[order], y[order]
    if column in ("id_per_w", "id_a", "ft_hz"):
        return float(np.exp(np.interp(gm_id, x, np.log(y))))
    return float(np.interp(gm_id, x, y))


def width_for_current(curve, gm_id, current):
    if current <= 0:
        raise GmidError("current must be positive")
    return current / at_gm_id(curve, gm_id, "id_per_w")


def corner_extremes(values):
    if not values:
        raise GmidError("no corners to compare")
    low = min(values, key=lambda corner: values[corner])
    high = max(values, key=lambda corner: values[corner])
    return (low, values[low]), (high, values[high])


def build_rows(length, vds, vgs, quantities):
    current = np.abs(quantities["id"])
    gm = quantities["gm"]
    if current.size == 0:
        raise GmidError("empty sweep")
    conducting = current > 0
    rows = []
    gm_id = np.full(current.shape, np.nan)
    gm_id[conducting] = gm_over_id(gm[conducting], current[conducting])
    gain = intrinsic_gain(gm, np.maximum(quantities["gds"], 1e-30))
    ft = transit_frequency(gm, quantities["cgg"])
    for k in range(current.size):
        if not conducting[k]:
            continue
        rows.append((length, vds, abs(vgs[k]), current[k], current[k] / WIDTH_UM,
                     gm_id[k], gain[k], ft[k]))
    return rows


def check_gm(vgs, quantities, length):
    # The model's own gm must agree with dID/dVGS, or the wrong vector was read.
    current = np.abs(quantities["id"])
    numeric = numeric_gm(vgs, current)
    window = (current > 1e-3 * current.max()) & (current < 0.5 * current.max())
    if not np.any(window):
        raise GmidError(f"L={length}: no points to cross-check gm")
    error = np.median(np.abs(quantities["gm"][window] / numeric[window] - 1))
    if error > 0.05:
        raise GmidError(f"L={length}: model gm differs from dID/dVGS by {error:.1%}")


# NGSPICE DECK AND OUTPUT

def vector_name(instance, model, quantity):
    return f"@m.{instance}.m{model}[{quantity}]"


def instances(device):
    spec = DEVICES[device]
    result = []
    for j, vds in enumerate(VDS_LEVELS):
        for k, length in enumerate(spec["lengths"]):
            result.append((f"xm{j}{k}", f"d{j}", length, vds))
    return result


def make_deck(device, corner, pdk_root, data_file):
    spec = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = spec["polarity"]
    area = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [
        f"* gm/ID sweep of {device} at {corner}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        "vg g 0 0",
    ]
    for j, vds in enumerate(VDS_LEVELS):
        lines.append(f"vd{j} d{j} 0 {sign * vds}")
    vectors = []
    for name, drain, length, _ in instances(device):
        lines.append(f"{name} {drain} g 0 0 {spec['model']} l={length} w={WIDTH_UM} nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        vectors += [vector_name(name, spec["model"], q) for q in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_wrdata(text, expected):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError("ngspice wrote no data")
    header, body = lines[0], lines[1:]
    missing = [name for name in expected if name not in header]
    if missing:
        raise GmidError(f"ngspice output lacks {', '.join(missing)}")
    if not body:
        raise GmidError("ngspice output has no sweep points")
    try:
        data = np.array([[float(value) for value in line] for line in body])
    except ValueError as error:
        raise GmidError(f"non-numeric ngspice output: {error}") from None
    if data.shape[1] != len(header):
        raise GmidError("ngspice output rows do not match its header")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    return columns[header[0]], {name: columns[name] for name in expected}


def run_sweep(device, corner, pdk_root):
    spec = DEVICES[device]
    with tempfile.TemporaryDirectory(prefix="gmid-") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "sweep.sp").write_text(make_deck(device, corner, pdk_root, "sweep.txt"))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True,
                                text=True, timeout=300)
        data_file = work / "sweep.txt"
        if result.returncode != 0 or not data_file.exists():
            raise GmidError(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}"
                            f"{result.stderr[-2000:]}")
        text = data_file.read_text()
    expected = [vector_name(name, spec["model"], q)
                for name, _, _, _ in instances(device) for q in QUANTITIES]
    vgs, vectors = parse_wrdata(text, expected)
    rows = []
    for name, _, length, vds in instances(device):
        quantities = {q: vectors[vector_name(name, spec["model"], q)] for q in QUANTITIES}
        check_gm(vgs, quantities, length)
        rows += build_rows(length, vds, vgs, quantities)
    return rows


# TABLE FILES

def write_table(path, device, corner, rows):
    process, temp = CORNERS[corner]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid.py: {device}, kit corner {process}, {temp} C, "
                     f"W = {WIDTH_UM:g} um, nf = 1, source and bulk at 0 V, |VGS| and |VDS| in V\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise GmidError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise GmidError(f"{path} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise GmidError(f"{path} lacks columns {', '.join(missing)}")
    values = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(header):
            raise GmidError(f"{path} row {number} has {len(row)} fields")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise GmidError(f"{path} row {number} is not numeric") from None
    if not values:
        raise GmidError(f"{path} has no data rows")
    data = np.array(values)
    return {name: data[:, header.index(name)] for name in COLUMNS}


def select_curve(table, length, vds=VDS_LEVELS[0]):
    mask = np.isclose(table["L_um"], length) & np.isclose(table["vds"], vds)
    if not np.any(mask):
        raise GmidError(f"no curve at L = {length} um and VDS = {vds} V")
    return {name: values[mask] for name, values in table.items()}


# PLOTS

def save_gmid_plot(pyplot, path, curves, title):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for label, curve in curves:
        axes.semilogx(curve["id_per_w"], curve["gm_id"], label=label)
    axes.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", xlim=(1e-11, 1e-3), title=title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "tools/gmid.py"})
    pyplot.close(figure)


def plot_tables(out, tables):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for device, spec in DEVICES.items():
        lengths = [(f"L = {length:g} um", select_curve(tables[device, "tt"], length))
                   for length in spec["lengths"]]
        save_gmid_plot(pyplot, out / f"{device}_tt_gmid.png", lengths,
                       f"{device}, tt, 27 C, |VDS| = {VDS_LEVELS[0]:g} V")
        corners = [(corner, select_curve(tables[device, corner], 1)) for corner in CORNERS]
        save_gmid_plot(pyplot, out / f"{device}_corners_gmid.png", corners,
                       f"{device}, L = 1 um, |VDS| = {VDS_LEVELS[0]:g} V")


# ENTRY POINT

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep gm/ID tables out of ngspice.")
    parser.add_argument("--out", type=Path, default=Path("doc/gmid"))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, MAX_JOBS))) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_sweep(*job, pdk_root), jobs)))

    tables = {}
    for (device, corner), rows in results.items():
        path = args.out / f"{device}_{corner}.csv"
        write_table(path, device, corner, rows)
        tables[device, corner] = read_table(path)
    if not args.no_plots:
        plot_tables(args.out, tables)
    print(f"{len(jobs)} sweeps in {time.monotonic() - start:.0f} s, tables in {args.out}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except GmidError as error:
        sys.exit(f"gmid: {error}")
