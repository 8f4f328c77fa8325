import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tools import model_bench  # noqa: E402
from tools.model_fit import SimulationError, require  # noqa: E402

SENSORS = {0: np.geomspace(5e3, 60e3, 9), 1: np.geomspace(500, 6e3, 9)}
CELLS = {0: 10, 1: 100}
I_REFERENCE = 1e-6


def error_pct(out_mv, high, rsensor_ohm):
    """OUT against N times the 1 uA reference times the sensor."""
    ideal_mv = CELLS[high] * I_REFERENCE * rsensor_ohm * 1e3
    if not ideal_mv > 0:
        raise SimulationError(f"no ideal level for {rsensor_ohm} Ohm")
    return (out_mv / ideal_mv - 1) * 100


def fitted_runs(runs):
    """(temperature, range) -> (run folder holding header.spice, fitted parameters)."""
    found = {}
    for path in sorted(Path(runs).glob("*/parameters.json")):
        data = json.loads(path.read_text())
        name = path.parent.name
        if "temp_" not in name:
            raise SimulationError(f"{name}: no temperature in the run name")
        temperature = float(name.split("temp_")[1].split("_")[0])
        found[(temperature, int(data["high_range"]))] = (path.parent, data["parameters"])
    if not found:
        raise SimulationError(f"no fitted parameters under {runs}")
    return found


def main():
    parser = argparse.ArgumentParser(description=(
        "Runs the channel model over sensor resistance at each fitted temperature and writes "
        "the CSV, doc/plots/model_sweep.png and the typical cards models/gs_channel_tt.spice."))
    parser.add_argument("runs", help="the model runs of signoff sim, one folder per point")
    parser.add_argument("out", help="folder for the sweep's own runs and CSV")
    parser.add_argument("--plot", default="doc/plots/model_sweep.png")
    parser.add_argument("--card", default="models/gs_channel_tt.spice")
    parser.add_argument("--commit", default="")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = fitted_runs(arguments.runs)
    wake = model_bench.ROOT / "benches/wake.sp"
    rows = []
    for (temperature, high), (folder, parameters) in sorted(runs.items()):
        card = (out / f"card_{temperature:g}_{high}.spice").resolve()
        model_bench.write_card(card, parameters)
        header = (folder / "header.spice").resolve()
        for resistance in SENSORS[high]:
            sensor = f"{resistance:.0f}"
            row = {"temp_c": temperature, "high_range": high, "rsensor_ohm": float(sensor)}
            try:
                figures = model_bench.simulate(
                    out / f"wake_{temperature:g}_{high}_{sensor}",
                    model_bench.compose(wake, {"rsensor": sensor}, header, card=card), model=True)
                out_mv, t_wake = require(figures, "out_final_mv", "t_wake_us")
                row.update(out_mv=out_mv, error_pct=error_pct(out_mv, high, float(sensor)),
                           t_wake_us=t_wake, status="ok")
            except SimulationError as error:
                row.update(status=f"failed: {str(error).splitlines()[0]}")
            rows.append(row)

    names = ["temp_c", "high_range", "rsensor_ohm", "out_mv", "error_pct",
             "t_wake_us", "status"]
    with open(out / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)

    # PLOT
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    temperatures = sorted({row["temp_c"] for row in rows})
    colours = plt.cm.coolwarm(np.linspace(0, 1, len(temperatures)))
    for temperature, colour in zip(temperatures, colours):
        for high, style in ((0, "-"), (1, "--")):
            points = [row for row in rows if row["temp_c"] == temperature
                      and row["high_range"] == high and row["status"] == "ok"]
            if not points:
                continue
            resistance = [row["rsensor_ohm"] / 1e3 for row in points]
            label = f"{temperature:g} C" if high == 0 else None
            axes[0].plot(resistance, [row["out_mv"] for row in points], style, color=colour,
                         label=label)
            axes[1].plot(resistance, [row["error_pct"] for row in points], style, color=colour)
    for axis in axes:
        axis.set_xscale("log")
        axis.set_xlabel("sensor (kOhm)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("OUT (mV)")
    axes[1].set_ylabel("OUT against N I R (%)")
    axes[0].legend(fontsize=7, title="solid 10 uA, dashed 100 uA", title_fontsize=7)
    source = f", {arguments.commit}" if arguments.commit else ""
    figure.suptitle(f"Model at tt, 1.8 V (make sweep{source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.plot)

    # TYPICAL CARDS
    typical = sorted(key for key in runs if key[0] == 27.0)
    if typical:
        text = [f"* generated by tools/model_sweep.py from the model testbench at tt, 27 C{source}\n",
                "* gs_channel_card is the 10 uA range; for the 100 uA range use gs_channel_card_100u\n",
                "* under the name gs_channel_card\n"]
        for key in typical:
            name = "gs_channel_card" if key[1] == 0 else "gs_channel_card_100u"
            text.append(model_bench.card_text(runs[key][1], name))
        Path(arguments.card).write_text("".join(text))

    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"{row['temp_c']:g} C range {row['high_range']} {row['rsensor_ohm']:g} Ohm: "
              f"{row['status']}")
    print(f"{len(rows) - len(failed)} of {len(rows)} points ran; {out / 'model_sweep.csv'}")
    return 1 if failed or len(typical) != 2 else 0


if __name__ == "__main__":
    sys.exit(main())
