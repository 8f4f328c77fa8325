import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools import model_fit
from tools.model_fit import SimulationError, require

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("gs_bias", "gs_exc", "gs_buf", "gs_comp")
SENSORS = {0: ("5k", "60k"), 1: ("500", "6k")}

OSDI = ROOT / "build/models/goldcrest_sense.osdi"
VIEW = ROOT / "models/goldcrest_sense.spice"
TIMEOUT_S = 1800
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


# DECKS

def compose(deck, params, header, netlist=None, card=None):
    """A testbench deck with the corner's header, its parameters, and either the
    transistor cells or the model card in place of the channel's own netlists."""
    lines = Path(deck).read_text().splitlines()
    text = [lines[0], f".include {header}"]
    text += [f".param {name}={value}" for name, value in params.items()]
    if netlist:
        text.append(f".include {netlist}")
    if card:
        text.append(f".include {card}")
    dropped = {f"spice/{cell}.spice" for cell in CELLS}
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = match.group(1)
            if target in dropped:
                continue
            if card and target == "spice/goldcrest_sense.spice":
                line = f".include {VIEW}"
            else:
                line = f".include {ROOT / target}"
        text.append(line)
    return "\n".join(text) + "\n"


def simulate(folder, text, model=False):
    """Run one deck in its own folder and return its figures; any failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    init = ["set num_threads=1"]
    if model:
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI} is missing: run make")
        init.append(f"osdi {OSDI}")
        # the model's wake-up timer has no DC solution with EN high (benches/wake.sp)
        init.append("set no_enabled_op")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder.name}: ngspice timed out") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if done.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-5:])
        raise SimulationError(f"{folder.name}: ngspice failed ({done.returncode})\n{tail}")
    return model_fit.parse_figures(done.stdout)


def card_text(parameters, name="gs_channel_card"):
    values = "\n".join(f"+ {item}={value:.6g}" for item, value in parameters.items())
    return f".model {name} gs_channel\n{values}\n"


def write_card(path, parameters):
    path.write_text(card_text(parameters))


# PARAMETERS FROM BLOCK RUNS

def fit_parameters(work, header, netlist, high):
    """Every model parameter of one corner and range, from the block testbenches."""
    bench = ROOT / "benches"
    figures = {}

    bias = simulate(work / "bias", compose(bench / "bias.sp", {}, header, netlist))
    t_ready, v_threshold, v_ibias, i_ref = require(bias, "t_en_d_us", "vth_v", "ibias_pin_v",
                                                   "i_ref_ua")

    # SENSE starts every wake-up at 0 V, so the turn-on is taken there with SENSE held,
    # and SENSE is then ramped to find its coupling into the bias line
    folder = work / "turn_on"
    params = {"vsense": 0, "vsense_to": 0.6}
    run = simulate(folder, compose(bench / "turn_on.sp", params, header, netlist))
    t_en, t_ramp, error_low, error_high = require(run, "t_en_us", "t_ramp_us", "err_pct",
                                                  "err_to_pct")
    time, current, sense = model_fit.read_waveform(folder / "turn_on.dat", 2)
    exc_slope = (error_high - error_low) / 100 / 0.6
    held = time < t_ramp * 1e-6
    turn_on = model_fit.fit_turn_on([(time[held], current[held], t_en * 1e-6)], high=high,
                                    t_ready=t_ready)
    coupling = model_fit.fit_coupling([(time, current, sense, t_ramp * 1e-6)], exc_slope,
                                      v_threshold, high=high, tau_on=turn_on["tau_on"],
                                      tau_range=turn_on["tau_range"])

    slew = simulate(work / "slew", compose(bench / "slew.sp", {}, header, netlist))
    sr_rise, sr_fall = require(slew, "sr_rise_v_us", "sr_fall_v_us")

    bandwidth = {}
    for vin in (0.05, 0.3):
        loop = simulate(work / f"pm_{vin:g}", compose(bench / "pm.sp", {"cload": "20p", "vin": vin},
                                                       header, netlist))
        ugf, loop_gain = require(loop, "ugf_mhz", "loop_gain_db")
        bandwidth[vin] = model_fit.closed_loop_bandwidth(ugf * 1e6, loop_gain)

    error_mv = {}
    for vin in (0.05, 0.6):
        run = simulate(work / f"buferr_{vin:g}", compose(bench / "buferr.sp", {"vin": vin},
                                                         header, netlist))
        (error_mv[vin],) = require(run, "err_mv")
    gain_error = (error_mv[0.6] - error_mv[0.05]) * 1e-3 / 0.55

    # the loop speed while the floating source of gs_buf settles, as a table over time
    speed = {}
    for vin in (0.05, 0.6):
        folder = work / f"buf_speed_{vin:g}"
        run = simulate(folder, compose(bench / "buf_speed.sp", {"vin": vin}, header, netlist))
        (t_en,) = require(run, "t_en_us")
        time, sense, out = model_fit.read_waveform(folder / "buf_speed.dat", 2)
        speed[vin], _ = model_fit.loop_speed(time, sense, out, t_en * 1e-6)

    # the offset while the floating source of gs_buf settles, as a table over time
    deviations = []
    for vin in (0.05, 0.6):
        folder = work / f"buf_wake_{vin:g}"
        run = simulate(folder, compose(bench / "buf_wake.sp", {"vin": vin}, header, netlist))
        (t_en,) = require(run, "t_en_us")
        time, sense, out = model_fit.read_waveform(folder / "buf_wake.dat", 2)
        since_us = (time - t_en * 1e-6) * 1e6
        if deviations and (since_us.shape != deviations[0][0].shape
                           or np.max(np.abs(since_us - deviations[0][0])) > 1e-6):
            raise SimulationError("the buf_wake runs do not share a time axis")
        deviation = model_fit.offset_deviation(time, sense, out)
        # the model's bandwidth is gbw_low at 0.05 V and gbw from 0.3 V up, times its speed
        lead = model_fit.loop_lead(since_us, deviation, bandwidth[min(vin, 0.3)] * np.interp(
            since_us, model_fit.SPEED_KNOTS_US, speed[vin]))
        deviations.append((since_us, deviation, lead))
    band_start = model_fit.follow_start([curve for run in deviations for curve in run[1:]])
    knots, (low, high_level), table_error = model_fit.offset_knots(
        deviations[0][0], [deviations[0][2], deviations[1][2]], start=band_start)

    parameters = {
        "v_ibias": v_ibias,
        "exc_error": error_low / 100,
        "exc_slope": exc_slope,
        "k_comp": coupling["k_comp"],
        "v_comp": v_threshold,
        "v_comp_width": coupling["v_comp_width"],
        "c_sense": coupling["c_sense"],
        "t_on": turn_on["t_on"],
        "tau_on": turn_on["tau_on"],
        "sr_on": turn_on["sr_on"],
        "t_ready": t_ready,
        "gbw": bandwidth[0.3],
        "gbw_low": bandwidth[0.05],
        "sr_rise": sr_rise * 1e6,
        "sr_fall": sr_fall * 1e6,
        "v_offset": error_mv[0.05] * 1e-3 - gain_error * 0.05,
        "gain_error": gain_error,
        "v_threshold": v_threshold,
    }
    if high:
        parameters["tau_range"] = turn_on["tau_range"]
    for number, (time_us, value_low, value_high) in enumerate(zip(knots, low, high_level), 1):
        parameters[f"off_t{number}"] = time_us
        parameters[f"off_low{number}"] = value_low
        parameters[f"off_high{number}"] = value_high
    for number, (value_low, value_high) in enumerate(zip(speed[0.05], speed[0.6]), 1):
        parameters[f"spd_low{number}"] = value_low
        parameters[f"spd_high{number}"] = value_high
    figures["offset_table_err_mv"] = table_error * 1e3
    figures["speed_peak"] = float(max(np.max(speed[0.05]), np.max(speed[0.6])))
    figures["turn_on_fit_rms_us"] = turn_on["fit_rms_us"]
    figures["coupling_fit_rms"] = coupling["coupling_rms"]
    figures["i_ref_ua"] = i_ref
    return parameters, figures


# WAKE-UP, TRANSISTORS AGAINST THE MODEL

def compare_wake(work, header, netlist, high, parameters):
    card = work / "gs_channel_card.spice"
    write_card(card, parameters)
    wake = ROOT / "benches/wake.sp"
    figures = {}
    differences = {}
    for sensor in SENSORS[high]:
        params = {"rsensor": sensor}
        transistor = simulate(work / f"wake_{sensor}", compose(wake, params, header, netlist))
        model = simulate(work / f"model_wake_{sensor}", compose(wake, params, header, card=card),
                         model=True)
        (t_transistor,) = require(transistor, "t_wake_us")
        (t_model,) = require(model, "t_wake_us")
        differences[sensor] = model_fit.difference_pct(t_model, t_transistor)
        figures[f"t_wake_{sensor}_us"] = t_transistor
        figures[f"t_model_{sensor}_us"] = t_model
    # the model through the whole sequence of the function testbench
    function = simulate(work / "model_function", compose(ROOT / "benches/function.sp", {}, header,
                                                         card=card), model=True)
    (figures["model_func_ok"],) = require(function, "func_ok")

    worst_sensor, worst_pct = model_fit.worst(differences)
    figures["wake_err_pct"] = worst_pct
    figures["worst_rsensor_ohm"] = model_fit.ohms(worst_sensor)
    return figures


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HIGH_RANGE")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        high = int(float(os.environ["SIGNOFF_HIGH_RANGE"]))
        if high not in SENSORS:
            raise SimulationError(f"high_range {high} is neither 0 nor 1")

        parameters, figures = fit_parameters(work, header, netlist, high)
        figures.update(compare_wake(work, header, netlist, high, parameters))
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (work / "parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "high_range": high,
         "parameters": parameters, "figures": figures}, indent=1))
    # the offset and speed tables stay in parameters.json and the card
    for name, value in parameters.items():
        if not name.startswith(("off_", "spd_")):
            print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
