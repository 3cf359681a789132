"""The lock bench's measurement: lock time, order parameter, the phase model's lock time with the
same frequencies, coupling and starting phases, and the averager's level and amplitude.

The bench runs two transients of osc_array at equal codes and mid coupling: lock.txt, with trig
high from TRIG for LOCK_RUN and low again for TAIL, and free.txt, the same start with the averager
held stiff, which gives every ring's own frequency and starting phase in that sample."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from caslock import kuramoto, measure, tomlfile
from caslock.measure import MeasureError

RINGS = kuramoto.RINGS
N0 = tuple(f"v(xdut.x{ring}.n_0)" for ring in range(RINGS))
VR = tuple(f"v(xdut.x{ring}.vr)" for ring in range(RINGS))
LOCK_COLUMNS = ("time", "v(avg)", "v(avg_bias)") + N0 + VR
FREE_COLUMNS = ("time",) + N0
LOCK_FILE = "lock.txt"
FREE_FILE = "free.txt"

# after trig: the rings run LOCK_RUN, then trig falls and the run ends TAIL later; the free run
# ends FREE_RUN after trig; the averager's level is read SAMPLE after trig, over SAMPLE_CYCLES of it
LOCK_RUN = 30e-9
TAIL = 1e-9
FREE_RUN = 7e-9
SAMPLE = 18e-9
SAMPLE_CYCLES = 2
# the averager's edges: rising through its running mean over one ring period, with a hysteresis of
# HYSTERESIS of its late half swing, and never less than HYSTERESIS_MIN
HYSTERESIS = 0.2
HYSTERESIS_MIN = 1e-3
RESAMPLE = 1e-12
# the averager's amplitude and r at the end are read over the last AMPLITUDE_SPAN of the run
AMPLITUDE_SPAN = 5e-9
# a mismatch sample's floor is the model's locked r less FLOOR_MARGIN, where that is below LOCK_ORDER
FLOOR_MARGIN = 0.05
# the ring's swing middle and its edges are taken from EDGE_DELAY after trig
EDGE_DELAY = 0.5e-9
PREDICTED = ("avg_level_mv",)


# waveforms

def ring_edges(path, time, wave, start, stop, node):
    level = measure.swing_level(path, time, wave, start, stop, node)
    edges = measure.rising_crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < measure.MIN_CROSSINGS:
        raise MeasureError(f"{path}: no oscillation: {edges.size} rising edges of {node} between "
                           f"{start * 1e9:.3f} ns and {stop * 1e9:.3f} ns, at least {measure.MIN_CROSSINGS} needed")
    return edges


def phase_at(edges, times):
    # a ring's unwrapped phase, 2 pi a cycle from its first edge, linear between its edges
    return 2 * math.pi * np.interp(times, edges, np.arange(edges.size, dtype=float))


def averager_edges(time, avg, start, stop, period):
    # rising crossings of the averager through its running mean over one period; an edge counts
    # only after the averager has been below the mean by the hysteresis since the last one
    grid = np.arange(start, stop, RESAMPLE)
    values = np.interp(grid, time, avg)
    width = max(1, int(round(period / RESAMPLE)))
    if grid.size <= 2 * width:
        raise MeasureError(f"the averager's window of {(stop - start) * 1e9:.3f} ns is shorter than two ring periods")
    kernel = np.ones(width) / width
    mean = np.convolve(values, kernel, mode="same")
    keep = slice(width, grid.size - width)
    grid, wave = grid[keep], (values - mean)[keep]
    late = wave[grid >= grid[-1] - AMPLITUDE_SPAN]
    band = max(HYSTERESIS_MIN, HYSTERESIS * np.ptp(late) / 2)
    edges = []
    armed = False
    for index in range(1, wave.size):
        if wave[index] < -band:
            armed = True
        elif armed and wave[index - 1] < 0 <= wave[index]:
            fraction = -wave[index - 1] / (wave[index] - wave[index - 1])
            edges.append(grid[index - 1] + fraction * RESAMPLE)
            armed = False
    return np.array(edges), band


def cycle_mean(time, value, centre, period, cycles=SAMPLE_CYCLES):
    half = cycles * period / 2
    return float(measure.window_mean(time, value, centre - half, centre + half))


# the circuit's lock

def circuit_lock(path, waves, t_trig, floor):
    time, avg = waves["time"], waves["v(avg)"]
    stop = t_trig + LOCK_RUN
    start = t_trig + EDGE_DELAY
    rings = [ring_edges(path, time, waves[node], start, stop, node) for node in N0]
    period = float(np.median([np.mean(np.diff(edges)) for edges in rings]))
    edges, band = averager_edges(time, avg, start, stop, period)
    # only the averager edges at which every ring has a phase
    inside = (edges >= max(ring[0] for ring in rings)) & (edges <= min(ring[-1] for ring in rings))
    edges = edges[inside]
    phases = np.stack([phase_at(ring, edges) for ring in rings], axis=1) if edges.size else np.zeros((0, RINGS))
    psi = 2 * math.pi * np.arange(edges.size, dtype=float)
    began = measure.lock_start(edges, psi, phases, floor)
    locked = [measure.lock_start(edges, psi, phases[:, [ring]], 0.0) is not None for ring in range(RINGS)]
    end = np.abs(np.mean(np.exp(1j * phases[-1]))) if edges.size else 0.0
    return {"start": began, "r_end": float(end), "period": period, "edges": edges, "band": band,
            "locked": int(sum(locked)),
            "f_avg": late_frequency(edges, stop)}


def late_frequency(edges, stop):
    # the averager's frequency over the last AMPLITUDE_SPAN of the run; 0 where it has no cycle there
    late = edges[edges >= stop - AMPLITUDE_SPAN]
    return (late.size - 1) / (late[-1] - late[0]) if late.size > 1 else 0.0


def free_rings(path, waves, t_trig):
    # each ring's own frequency and its phase at trig, with the averager held stiff
    time = waves["time"]
    stop = t_trig + FREE_RUN
    start = t_trig + measure.PHASE_DELAY
    freqs, phases = [], []
    for node in N0:
        edges = ring_edges(path, time, waves[node], start, stop, node)
        freq = (edges.size - 1) / (edges[-1] - edges[0])
        freqs.append(freq)
        phases.append(measure.start_phase(edges, freq, t_trig))
    return np.array(freqs), np.array(phases)


def vr_settle(path, waves, t_trig):
    # the latest time after trig at which a ring's vr, averaged over its own cycles, lies outside
    # SETTLE_BAND of its mean over the last AMPLITUDE_SPAN of the run
    time = waves["time"]
    stop = t_trig + LOCK_RUN
    worst = 0.0
    for node, rail in zip(N0, VR):
        edges = ring_edges(path, time, waves[node], t_trig + EDGE_DELAY, stop, node)
        final = measure.window_mean(time, waves[rail], stop - AMPLITUDE_SPAN, stop)
        bounds = np.concatenate(([t_trig], edges))
        means = np.array([measure.window_mean(time, waves[rail], a, b) for a, b in zip(bounds[:-1], bounds[1:])])
        outside = np.flatnonzero(np.abs(means - final) > measure.SETTLE_BAND * final)
        if outside.size:
            worst = max(worst, bounds[outside[-1] + 1] - t_trig)
    return worst


# the phase model

def model_lock(corner, freqs, phases, settings):
    # the Kuramoto model with the sample's own frequencies and starting phases and caslock's K/w0
    # at mid coupling, taken at the rings' mean frequency: its lock time and its locked r at the
    # end of the run
    code = settings["lock_coupling"]
    strength = 2 * math.pi * corner.curves[code]["k_w0"] * float(np.mean(freqs))
    dt = settings["step_ps"] * 1e-12
    end = LOCK_RUN
    steps = int(round(end / dt))
    zeros = np.zeros((1, RINGS))
    result = kuramoto.simulate(2 * math.pi * freqs[None, :], phases[None, :], [strength], zeros,
                               np.zeros((1, RINGS, 1)), [0.0], [0.0], 1.0, None, dt, steps, record=True)
    theta = result["theta"][:, 0, :]
    time = np.arange(steps + 1) * dt
    return kuramoto.lock_time(time, theta, end), float(kuramoto.order_parameter(theta[-1]))


# predictions

def read_prediction(path, corner):
    path = Path(path)
    table = tomlfile.read(path, MeasureError).get("array")
    entry = table.get(corner) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise MeasureError(f"{path}: no [array.{corner}] table; run `python3 -m caslock array`")
    prediction = {}
    for key in PREDICTED:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: [array.{corner}] {key} = {value!r} is not a number")
        prediction[key] = float(value)
    return prediction


def order_floor(model_r):
    # the floor of the order parameter: LOCK_ORDER, or the model's locked r of this sample less
    # FLOOR_MARGIN where that is lower
    if not math.isfinite(model_r):
        raise MeasureError(f"the phase model's locked r is {model_r}")
    return min(measure.LOCK_ORDER, model_r - FLOOR_MARGIN)


# the bench

def lock(folder, t_trig, corner, settings, prediction):
    folder = Path(folder)
    path = folder / FREE_FILE
    free = measure.read_columns(path, FREE_COLUMNS)
    measure.check_cover(path, free["time"], t_trig, t_trig + FREE_RUN)
    freqs, phases = free_rings(path, free, t_trig)
    model_time, model_r = model_lock(corner, freqs, phases, settings)
    floor = order_floor(model_r)

    path = folder / LOCK_FILE
    waves = measure.read_columns(path, LOCK_COLUMNS)
    fall = t_trig + LOCK_RUN
    measure.check_cover(path, waves["time"], t_trig, fall + TAIL)
    found = circuit_lock(path, waves, t_trig, floor)
    t_lock = LOCK_RUN if found["start"] is None else found["start"] - t_trig
    if not model_time > 0:
        raise MeasureError("the phase model locks at trig, so no ratio can be given")

    time, avg, bias = waves["time"], waves["v(avg)"], waves["v(avg_bias)"]
    level = cycle_mean(time, avg - bias, t_trig + SAMPLE, found["period"]) * 1e3
    late = (time >= fall - AMPLITUDE_SPAN) & (time <= fall)
    return {
        "t_lock_ns": t_lock * 1e9,
        "locked_rings": found["locked"],
        "r_end": found["r_end"],
        "r_floor": floor,
        "model_lock_ns": model_time * 1e9,
        "model_r_end": model_r,
        "model_ratio": t_lock / model_time,
        "f_free_mean_ghz": float(np.mean(freqs)) / 1e9,
        "f_free_spread_pct": float(np.std(freqs, ddof=1) / np.mean(freqs) * 100),
        "f_avg_ghz": found["f_avg"] / 1e9,
        "start_r": float(kuramoto.order_parameter(phases)),
        "avg_amplitude_mv": float(np.ptp(avg[late])) / 2 * 1e3,
        "avg_level_mv": level,
        "avg_level_predicted_mv": prediction["avg_level_mv"],
        "avg_level_error_mv": prediction["avg_level_mv"] - level,
        "vr_settle_ns": vr_settle(path, waves, t_trig) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caslock.lock")
    parser.add_argument("--trig-ns", type=float, required=True, help="time of the trig edge")
    parser.add_argument("--dir", default=None, help="run folder ($SIGNOFF_DIR)")
    parser.add_argument("--predictions", default=str(measure.PREDICTIONS))
    parser.add_argument("--curves", default=str(kuramoto.CURVES))
    parser.add_argument("--settings", default=str(kuramoto.SETTINGS))
    parser.add_argument("--limits", default=str(measure.LIMITS))
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if not math.isfinite(args.trig_ns) or args.trig_ns <= 0:
            raise MeasureError(f"--trig-ns must be a positive number, got {args.trig_ns}")
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run folder")
        name = os.environ.get("SIGNOFF_CORNER", "").strip()
        if not name:
            raise MeasureError("no corner given (SIGNOFF_CORNER is unset or empty)")
        settings = kuramoto.read_settings(args.settings)
        corner = kuramoto.load_corners(settings, args.curves, args.limits, (name,))[0]
        figures = lock(folder, args.trig_ns * 1e-9, corner, settings, read_prediction(args.predictions, name))
    except (MeasureError, kuramoto.KuramotoError) as error:
        print(f"measure lock: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
