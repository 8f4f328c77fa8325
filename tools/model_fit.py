import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Settling levels of the excitation turn-on, as a share of the final current. The wake-up
# rows end at 0.6 mV on 50 mV to 0.6 V, so 1.2e-2 and 1e-3 lie inside.
LEVELS_LOW = (0.9, 0.7, 0.5, 0.3, 0.1, 0.03, 0.01, 0.003, 0.001, 0.0005)
LEVELS_HIGH = (0.97, 0.95, 0.93) + LEVELS_LOW

STEP_WIDTH = 0.02  # us, the smooth steps of the model
# V, the exponential slope of the comparator coupling below its trip. Left free, the ramp
# alone picks the steepest slope and mispredicts the 60 kOhm wake-up by up to 19 %.
COMP_WIDTH = 0.1
GRID_US = 0.01
OFFSET_KNOTS = 24  # as many as models/goldcrest_sense.va has
# V, OUT minus SENSE from its final value, inside which the buffer is taken to follow SENSE
FOLLOW_BAND = 5e-3
LEAD_SMOOTHING_US = 0.05
# Loop speed table: knots in us after EN, as many as models/goldcrest_sense.va has, each
# read from a SENSE step half a window earlier
SPEED_KNOTS_US = tuple(0.75 + 0.5 * k for k in range(20))
SPEED_STEP_V = 0.01
SPEED_LIMITS = (0.5, 10.0)
SPEED_SETTLED = 4  # last knots whose mean speed is the settled one


class SimulationError(RuntimeError):
    pass


# SIMULATOR OUTPUT

def parse_figures(text):
    """Every "name = number" line of an ngspice log; a garbled number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"garbled figure {name} = {value}") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is {value}")
        figures[name] = number
    return figures


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


def read_waveform(path, signals=1):
    """Time and the signals of an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled waveform {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 1 + signals:
        raise SimulationError(f"waveform {path} has {data.shape[0]} rows of {data.shape[1]}")
    data = data[:, :1 + signals]
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise SimulationError(f"waveform {path} is not a clean time series")
    return (time,) + tuple(data[:, k] for k in range(1, 1 + signals))


# SETTLING

def rising_edge(time, signal, level):
    """First time the signal rises through level, interpolated."""
    above = np.nonzero(signal > level)[0]
    if above.size == 0 or above[0] == 0:
        raise SimulationError(f"no rising edge through {level}")
    k = above[0]
    share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def settling_times(time, signal, start, final, levels):
    """Time after start at which signal last leaves each band |signal/final - 1| <= level."""
    error = np.abs(signal / final - 1)
    after = time >= start
    times = []
    for level in levels:
        outside = np.nonzero(after & (error > level))[0]
        if outside.size == 0:
            raise SimulationError(f"never outside the {level} band after the start")
        last = outside[-1]
        if last == time.size - 1:
            raise SimulationError(f"not settled to the {level} band by the end")
        # interpolate on the logarithm of the error, which is near linear in an exponential tail
        e0, e1 = math.log(error[last]), math.log(max(error[last + 1], 1e-30))
        share = (e0 - math.log(level)) / (e0 - e1) if e0 != e1 else 0.0
        times.append(time[last] + share * (time[last + 1] - time[last]) - start)
    return np.array(times)


# TURN-ON

def step(x, width=STEP_WIDTH):
    return 0.5 * (1 + np.tanh(x / width))


def cells_share(bias, cells, high, n_base=10, n_range=100):
    """Share of the final excitation from the always-on and the range cells."""
    return (n_base * bias + (n_range - n_base) * cells) / n_range if high else bias


def turn_on(time_us, t_on, tau_on, sr_on, high=False, t_ready=0.0, tau_range=1.0,
            n_base=10, n_range=100):
    """Share of the final excitation after EN, from the model's own turn-on equations."""
    end = float(np.max(time_us))
    grid = np.arange(0.0, end + GRID_US, GRID_US)
    bias = np.zeros_like(grid)
    cells = np.zeros_like(grid)
    on_target = step(grid - t_on)
    range_target = step(grid - t_ready)
    b = c = 0.0
    for k in range(1, grid.size):
        b += GRID_US * sr_on * math.tanh((on_target[k - 1] - b) / (sr_on * tau_on))
        c += GRID_US * sr_on * math.tanh((range_target[k - 1] - c) / (sr_on * tau_range))
        bias[k], cells[k] = b, c
    return np.interp(time_us, grid, cells_share(bias, cells, high, n_base, n_range))


def fit_turn_on(runs, high=False, t_ready=0.0):
    """Fit t_on, tau_on, sr_on, and tau_range in the 100 uA range, to held-SENSE turn-ons.

    Each run is (time, current, t_en) in seconds; the result is in microseconds. The fit
    matches the settling times at every level, which is what the wake-up rows read.
    """
    levels = LEVELS_HIGH if high else LEVELS_LOW
    measured = []
    end = None
    for time, current, t_en in runs:
        last = time >= time[-1] - 1e-6
        final = float(np.mean(current[last]))
        if final <= 0:
            raise SimulationError("no excitation current at the end of the run")
        measured.append(settling_times(time, current, t_en, final, levels) * 1e6)
        span = (time[-1] - t_en) * 1e6
        end = span if end is None else min(end, span)
    if not measured:
        raise SimulationError("no turn-on run to fit")
    measured = np.array(measured)
    grid = np.arange(0.0, end, GRID_US)
    names = ["t_on", "tau_on", "sr_on"] + (["tau_range"] if high else [])

    def unpack(x):
        values = {"tau_range": 1.0}
        values.update(zip(names, x))
        return values

    def residual(x):
        share = turn_on(grid, high=high, t_ready=t_ready, **unpack(x))
        try:
            model = settling_times(grid, share, 0.0, 1.0, levels)
        except SimulationError:
            return np.full(measured.size, 100.0)
        return (model - measured).ravel()

    # start from the plain exponential through the 10 % and 1 % levels
    mean = measured.mean(axis=0)
    tenth, hundredth = mean[levels.index(0.1)], mean[levels.index(0.01)]
    tau = max((hundredth - tenth) / math.log(10), 0.05)
    if high:
        x0 = [mean[levels.index(0.95)] * 0.8, 0.5, 5.0, tau]
    else:
        x0 = [tenth - tau * math.log(10), tau, 5.0]
    lower = [0.0, 0.01, 0.05, 0.01][:len(names)]
    upper = [30.0, 20.0, 1e3, 20.0][:len(names)]
    x0 = np.clip(x0, lower, upper)
    result = least_squares(residual, x0, bounds=(lower, upper), diff_step=1e-3)
    if not result.success:
        raise SimulationError(f"turn-on fit failed: {result.message}")
    fitted = unpack(result.x)
    fitted["fit_rms_us"] = float(np.sqrt(np.mean(result.fun**2)))
    return fitted


def softplus(x, width):
    return width * np.logaddexp(0.0, x / width)


def coupling_response(time_us, drive, high=False, tau_on=0.5, tau_range=1.0, n_base=10,
                      n_range=100):
    """Share of the settled excitation that a unit coupling adds while drive moves."""
    grid = np.arange(time_us[0], time_us[-1] + GRID_US, GRID_US)
    slope = np.gradient(np.interp(grid, time_us, drive), grid)
    bias = np.zeros_like(grid)
    cells = np.zeros_like(grid)
    b = c = 0.0
    for k in range(1, grid.size):
        b += GRID_US * (slope[k - 1] - b / tau_on)
        c += GRID_US * (slope[k - 1] - c / tau_range)
        bias[k], cells[k] = b, c
    return np.interp(time_us, grid, cells_share(bias, cells, high, n_base, n_range))


def fit_coupling(runs, exc_slope, v_comp, high=False, tau_on=0.5, tau_range=1.0,
                 widths=(COMP_WIDTH,)):
    """Comparator coupling into the bias line and the SENSE pin capacitance, from SENSE
    ramps after the excitation has settled.

    Each run is (time, current, sense, t_ramp) in seconds. The pin current is the excitation,
    raised by the coupling and by the output slope, less the charge of the pin capacitance.
    The coupling follows the channel charge of the comparator's SENSE-side input, which grows
    exponentially below its trip v_comp and linearly above it. Its width is searched over
    widths, and the gain (k_comp, 1/V) and c_sense (F) come from least squares at each width.
    """
    pieces = []
    for time, current, sense, t_ramp in runs:
        before = (time >= t_ramp - 2e-6) & (time < t_ramp)
        window = time >= t_ramp - 1e-6
        if not before.any() or window.sum() < 10:
            raise SimulationError("the run does not cover its SENSE ramp")
        i_settled = float(np.mean(current[before]))
        v_settled = float(np.mean(sense[before]))
        if i_settled <= 0:
            raise SimulationError("no excitation current before the ramp")
        v = sense[window]
        if np.ptp(v) < 0.1:
            raise SimulationError("SENSE does not ramp")
        # in pF, so that both columns of the least squares are near unity
        charge = -np.gradient(v, time[window]) / i_settled * 1e-12
        target = current[window] / i_settled - 1 - exc_slope * (v - v_settled)
        pieces.append((time[window] * 1e6, v, charge, target))

    best = None
    for width in widths:
        # one scale for every run, so that a single gain serves them all
        drives = [softplus(v - v_comp, width) for _, v, _, _ in pieces]
        scale = max(max(np.ptp(drive) for drive in drives), 1e-30)
        rows, targets = [], []
        for (t_us, _, charge, target), drive in zip(pieces, drives):
            response = coupling_response(t_us, drive / scale, high, tau_on, tau_range)
            rows.append(np.column_stack([response, charge]))
            targets.append(target)
        matrix, target = np.vstack(rows), np.concatenate(targets)
        gains, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        rms = float(np.sqrt(np.mean((target - matrix @ gains) ** 2)))
        if best is None or rms < best["coupling_rms"]:
            best = {"k_comp": float(gains[0]) / scale, "v_comp_width": float(width),
                    "c_sense": float(gains[1]) * 1e-12, "coupling_rms": rms}
    return best


# BUFFER

def closed_loop_bandwidth(ugf, loop_gain_db):
    """Bandwidth of the unity-gain buffer from its open loop, taken as one pole.

    With a low loop gain A the closed-loop pole sits at ugf sqrt((A + 1)/(A - 1)), above
    the crossing.
    """
    gain = 10 ** (loop_gain_db / 20)
    if not (math.isfinite(ugf) and ugf > 0) or gain <= 1:
        raise SimulationError(f"no unity-gain crossing to take a bandwidth from ({ugf}, {loop_gain_db} dB)")
    return ugf * math.sqrt((gain + 1) / (gain - 1))


# BUFFER OFFSET DURING THE WAKE

def offset_deviation(time, sense, out, tail=1e-6):
    """OUT minus SENSE, less its mean over the last tail seconds."""
    offset = out - sense
    last = time >= time[-1] - tail
    if last.sum() < 2:
        raise SimulationError("the run is too short for a final offset")
    return offset - float(np.mean(offset[last]))


def loop_lead(time_us, deviation, bandwidth_hz):
    """The offset that the model's one-pole buffer must be given for its OUT to follow
    deviation, which was read on OUT and so already carries the loop's own lag. The
    bandwidth is one value or one for each sample."""
    bandwidth_hz = np.asarray(bandwidth_hz, dtype=float)
    if not (np.all(np.isfinite(bandwidth_hz)) and np.all(bandwidth_hz > 0)):
        raise SimulationError(f"no bandwidth to lead the offset with ({bandwidth_hz})")
    tau_us = 1e6 / (2 * math.pi * bandwidth_hz)
    lead = deviation + tau_us * np.gradient(deviation, time_us)
    # a 50 ns mean, because the step of the interpolated waveform makes the slope jagged
    width = max(int(round(LEAD_SMOOTHING_US / np.median(np.diff(time_us)))), 1)
    if width > 1:
        padded = np.pad(lead, (width // 2, width - 1 - width // 2), mode="edge")
        lead = np.convolve(padded, np.ones(width) / width, mode="valid")
    return lead


def interpolate_knots(time_us, knots, values):
    """The piecewise-linear table of the model, held at its end values outside the knots."""
    return np.interp(time_us, knots, values)


def follow_start(deviations, band=FOLLOW_BAND):
    """First sample from which every deviation curve stays inside the band.

    Before it OUT is still slewing, which the model's own slew and bandwidth describe.
    """
    start = 0
    for curve in deviations:
        outside = np.nonzero(np.abs(np.asarray(curve)) > band)[0]
        if outside.size and outside[-1] == len(curve) - 1:
            raise SimulationError("OUT never comes within the band of its final offset")
        if outside.size:
            start = max(start, int(outside[-1]) + 1)
    return start


def offset_knots(time_us, deviations, start=0, count=OFFSET_KNOTS):
    """Knot times (us after EN) and values of a table shared by every curve, from sample start.

    Knots are added one at a time where the table is furthest from any curve. Returns the
    times, the values of each curve and the largest difference between table and curves.
    """
    time_us = np.asarray(time_us, dtype=float)
    curves = [np.asarray(curve, dtype=float) for curve in deviations]
    if not curves or any(curve.shape != time_us.shape for curve in curves):
        raise SimulationError("deviation curves do not match their time axis")
    if count < 2 or time_us.size - start < count:
        raise SimulationError(f"cannot place {count} knots on {time_us.size - start} samples")

    chosen = [start, time_us.size - 1]
    span = slice(start, time_us.size)

    def misfit(chosen):
        knots = time_us[chosen]
        return np.max([np.abs(interpolate_knots(time_us[span], knots, curve[chosen])
                              - curve[span]) for curve in curves], axis=0)

    while len(chosen) < count:
        errors = misfit(chosen)
        worst_index = start + int(np.argmax(errors))
        if worst_index in chosen:
            # the table is exact already, so the spare knots go where they do no harm
            spare = [k for k in range(start, time_us.size) if k not in chosen]
            worst_index = spare[len(spare) // 2]
        chosen = sorted(chosen + [worst_index])
    errors = misfit(chosen)
    return time_us[chosen], [curve[chosen] for curve in curves], float(np.max(errors))


# BUFFER SPEED DURING THE WAKE

def step_response(time, error, start, end):
    """Time constant, amplitude and rms misfit of error = c + a exp(-(t - start)/tau) over
    the window from start to end (seconds)."""
    window = (time > start + 10e-9) & (time < end - 5e-9)
    if window.sum() < 10:
        raise SimulationError(f"too few samples after the step at {start * 1e6:.3f} us")
    x = time[window] - start
    y = error[window]

    def misfit(p):
        return p[0] + p[1] * np.exp(-x / p[2]) - y

    guess = [y[-1], y[0] - y[-1], 0.1e-6]
    fit = least_squares(misfit, guess, x_scale=[1e-3, 1e-3, 1e-7],
                        bounds=([-1, -1, 2e-9], [1, 1, 5e-6]))
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    return float(fit.x[2]), float(fit.x[1]), rms


def loop_speed(time, sense, out, t_en, knots_us=SPEED_KNOTS_US, step=SPEED_STEP_V):
    """Speed of the loop at each knot as a multiple of its settled speed.

    SENSE steps by step every 0.5 us from 0.5 us after EN. Each step is fitted with one pole.
    A window that rings or slews fits badly and takes a value interpolated from the good
    knots around it, or the first good knot's value if it comes before that knot.
    """
    time = np.asarray(time, dtype=float)
    sense = np.asarray(sense, dtype=float)
    error = np.asarray(out, dtype=float) - sense
    jumps = np.nonzero(np.abs(np.diff(sense)) > step / 2)[0]
    edges = []
    for index in jumps:
        if not edges or time[index + 1] - edges[-1] > 0.1e-6:
            edges.append(time[index + 1])
    expected = [t_en + (knot - 0.25) * 1e-6 for knot in knots_us]
    if len(edges) < len(expected) or any(abs(edge - want) > 20e-9 for edge, want
                                         in zip(edges, expected)):
        raise SimulationError(f"SENSE steps at {len(edges)} times, not at the "
                              f"{len(expected)} that the speed table expects")
    speeds = []
    for number, edge in enumerate(edges[:len(expected)]):
        end = min(edges[number + 1] if number + 1 < len(edges) else time[-1], edge + 0.5e-6)
        tau, amplitude, rms = step_response(time, error, edge, end)
        good = 0.5 * step < abs(amplitude) < 2 * step and rms < 0.1 * abs(amplitude)
        speeds.append(1 / (2 * math.pi * tau) if good else math.nan)
    speeds = np.array(speeds)
    if np.isnan(speeds[-SPEED_SETTLED:]).any():
        raise SimulationError("the buffer does not settle to a one-pole step response")
    settled = float(np.mean(speeds[-SPEED_SETTLED:]))
    good = ~np.isnan(speeds)
    index = np.arange(speeds.size)
    # early windows before the first good one take its value
    filled = np.interp(index, index[good], speeds[good])
    return np.clip(filled / settled, *SPEED_LIMITS), settled


# AGREEMENT

def difference_pct(model, transistor):
    """Absolute difference of the model figure from the transistor figure, in percent."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise SimulationError(f"cannot compare {model} with {transistor}")
    return abs(model - transistor) / transistor * 100


def ohms(text):
    """A SPICE resistance such as 500, 5k or 60k, in Ohm."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(k|meg)?", text.strip().lower())
    if not match:
        raise SimulationError(f"not a resistance: {text}")
    scale = {None: 1.0, "k": 1e3, "meg": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def worst(values):
    """The label and value of the largest figure."""
    if not values:
        raise SimulationError("nothing to compare")
    label = max(values, key=lambda key: values[key])
    return label, values[label]
