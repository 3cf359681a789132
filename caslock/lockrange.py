import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from caslock import kit, measure, tomlfile
from caslock.measure import (
    END_TOLERANCE, LIMITS, MIN_CROSSINGS, PREDICTIONS, ROOT, MeasureError, operating_point, read_wave,
    relative_error, rising_crossings, signed_error, swing_level)

BENCH = ROOT / "benches" / "lockrange.sp"
WAVE = "lockrange.txt"
COLUMNS = ("time", "v(xdut.n_0)", "v(drv)")
RUN_PARAMETERS = ("fdrive", "amp", "rth", "cth")
PREDICTION_KEYS = ("lock_f0_ghz", "lockrange_mhz", "drive_amp_v", "drive_r_ohm", "drive_c_ff")
# the source resistance may be zero, the other keys must be positive
MAY_BE_ZERO = ("drive_r_ohm",)

# locked: over the window, the ring's mean period (rising crossings of n_0 at the middle of its
# swing in the window) lies within PERIOD_TOLERANCE of the drive's period, and the phase of each ring
# edge against the drive (edge time times fd, modulo one cycle, unwrapped) spreads by less than
# DRIFT_LIMIT degrees, greatest less least. A ring that swings less than MIN_SWING or gives fewer
# than MIN_CROSSINGS edges in the window fails the bench and never counts as unlocked.
WINDOW = (20e-9, 30e-9)
PERIOD_TOLERANCE = 1e-3
DRIFT_LIMIT = 20.0

# the drive's own crossings must match fd, so that a deck whose fdrive was not set fails
DRIVE_TOLERANCE = 1e-4
# a free-running deck must leave the drive flat
FLAT_DRIVE = 1e-3

# bracket search about lock_f0: the outer bracket starts at OUTER half widths of the predicted range
OUTER = 2.5
WIDENINGS = 2
BISECTIONS = 5


# one run

def ring_edges(path, time, ring, start=WINDOW[0], stop=WINDOW[1]):
    level = swing_level(path, time, ring, start, stop, "n_0")
    edges = rising_crossings(time, ring, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CROSSINGS:
        raise MeasureError(
            f"{path}: no oscillation: {edges.size} rising edges of n_0 between {start * 1e9:g} ns and "
            f"{stop * 1e9:g} ns, at least {MIN_CROSSINGS} needed")
    return edges


def mean_period(edges):
    return (edges[-1] - edges[0]) / (edges.size - 1)


def phase_drift(edges, fdrive):
    # spread of the unwrapped edge phases against the drive, in degrees
    phase = np.unwrap(np.mod(edges * fdrive, 1.0), period=1.0)
    return float((phase.max() - phase.min()) * 360)


def lock_state(edges, fdrive):
    period_error = mean_period(edges) * fdrive - 1
    drift = phase_drift(edges, fdrive)
    return {
        "freq": 1 / mean_period(edges),
        "period_error": period_error,
        "drift_deg": drift,
        "locked": bool(abs(period_error) <= PERIOD_TOLERANCE and drift < DRIFT_LIMIT),
    }


def check_drive(path, time, drive, fdrive, amp, start=WINDOW[0], stop=WINDOW[1]):
    window = (time >= start) & (time <= stop)
    swing = drive[window].max() - drive[window].min()
    if amp == 0:
        if swing > FLAT_DRIVE:
            raise MeasureError(f"{path}: the drive swings {swing * 1e3:.1f} mV in a free-running run")
        return
    level = (drive[window].max() + drive[window].min()) / 2
    edges = rising_crossings(time, drive, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 or abs(mean_period(edges) * fdrive - 1) > DRIVE_TOLERANCE:
        found = f"{1 / mean_period(edges) / 1e9:.6f} GHz" if edges.size >= 2 else "no period"
        raise MeasureError(f"{path}: the drive runs at {found}, not {fdrive / 1e9:.6f} GHz")


def measure_run(path, fdrive, amp):
    time, ring, drive = read_wave(path, COLUMNS)
    start, stop = WINDOW
    if time[0] > start or time[-1] < stop * (1 - END_TOLERANCE):
        raise MeasureError(
            f"{path}: data from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
            f"does not cover {start * 1e9:g} ns to {stop * 1e9:g} ns")
    check_drive(path, time, drive, fdrive, amp)
    edges = ring_edges(path, time, ring)
    if amp == 0:
        return {"freq": 1 / mean_period(edges)}
    return lock_state(edges, fdrive)


# bracket search

def edge_search(f0, side, offset):
    # yields drive frequencies and is sent back whether each locked; returns the edge and its bracket
    inner = f0
    for widening in range(WIDENINGS + 1):
        outer = f0 + side * offset * 2 ** widening
        if outer <= 0:
            raise MeasureError(
                f"the lower outer bracket would be {outer / 1e6:.1f} MHz, so no edge below "
                f"{inner / 1e9:.6f} GHz can be bracketed")
        if not (yield outer):
            break
        inner = outer
    else:
        raise MeasureError(
            f"the ring still locks at {outer / 1e9:.6f} GHz, {abs(outer - f0) / 1e6:.1f} MHz from lock_f0 "
            f"after {WIDENINGS} widenings of the bracket, so its edge cannot be bracketed")

    for _ in range(BISECTIONS):
        middle = (inner + outer) / 2
        if (yield middle):
            inner = middle
        else:
            outer = middle
    return (inner + outer) / 2


def search(f0, half_width, trial):
    # trial takes a list of drive frequencies and returns whether each locked; the two edges are
    # searched in step so that their runs can share a batch
    if not trial([f0])[0]:
        raise MeasureError(f"the ring does not lock at lock_f0 ({f0 / 1e9:.6f} GHz), so no range can be bracketed")

    searches = [edge_search(f0, side, OUTER * half_width) for side in (-1, 1)]
    pending = [next(edge) for edge in searches]
    edges = [None, None]
    while any(frequency is not None for frequency in pending):
        active = [index for index, frequency in enumerate(pending) if frequency is not None]
        results = trial([pending[index] for index in active])
        for index, locked in zip(active, results):
            try:
                pending[index] = searches[index].send(bool(locked))
            except StopIteration as done:
                edges[index] = done.value
                pending[index] = None
    return tuple(edges)


# figures

def figures(f0, lower, upper, f0_sim, prediction):
    half_width = (upper - lower) / 2 / 1e6
    predicted = prediction["lockrange_mhz"]
    return {
        "lockrange_mhz": half_width,
        "lockrange_low_mhz": (lower - f0) / 1e6,
        "lockrange_high_mhz": (upper - f0) / 1e6,
        "center_shift_mhz": ((lower + upper) / 2 - f0) / 1e6,
        "f0_sim_ghz": f0_sim / 1e9,
        "f0_predicted_ghz": prediction["lock_f0_ghz"],
        "lockrange_predicted_mhz": predicted,
        "error_pct": relative_error(half_width, predicted),
        "signed_error_pct": signed_error(half_width, predicted),
        "drive_amp_v": prediction["drive_amp_v"],
        "drive_r_ohm": prediction["drive_r_ohm"],
        "drive_c_ff": prediction["drive_c_ff"],
    }


# inputs

def read_prediction(path, corner, point, limits=LIMITS):
    return measure.read_prediction(path, corner, point, limits, PREDICTION_KEYS, zero_ok=MAY_BE_ZERO)


def workers(environ):
    # signoff gives a command the cores that OMP_NUM_THREADS names, one unless set
    text = environ.get("OMP_NUM_THREADS", "1").strip()
    if not text.isdigit() or int(text) < 1:
        raise MeasureError(f"OMP_NUM_THREADS is {text!r}, not a positive whole number")
    return int(text)


def signoff_inputs(environ):
    inputs = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        text = environ.get(key, "").strip()
        if not text:
            raise MeasureError(f"{key} is unset or empty")
        path = Path(text)
        if key == "SIGNOFF_DIR" and not path.is_dir():
            raise MeasureError(f"{key} is {text}, not a folder")
        if key != "SIGNOFF_DIR" and not path.is_file():
            raise MeasureError(f"{key} is {text}, not a file")
        inputs[key] = path.resolve()
    return inputs


# decks

def deck(body, header, netlist, values, title):
    # the body's own title line is replaced, and its .param line of each run parameter set to the run's value
    lines = body.splitlines()[1:]
    for name in RUN_PARAMETERS:
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise MeasureError(f"the lockrange deck has {len(found)} .param lines of {name}, exactly 1 needed")
        lines[found[0]] = f".param {name} = {values[name]:.12g}"
    text = "\n".join(lines).replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{text}\n"


def run_values(prediction, fdrive, amp):
    return {"fdrive": fdrive, "amp": amp, "rth": prediction["drive_r_ohm"], "cth": prediction["drive_c_ff"] * 1e-15}


class Runner:
    def __init__(self, inputs, prediction, count, body):
        self.folder = inputs["SIGNOFF_DIR"]
        self.header = inputs["SIGNOFF_HEADER"]
        self.netlist = inputs["SIGNOFF_NETLIST"]
        self.prediction = prediction
        self.count = count
        self.body = body
        self.results = []

    def job(self, name, fdrive, amp):
        def run():
            folder = self.folder / name
            title = f"* lockrange: drive of {amp:g} V at {fdrive / 1e9:.6f} GHz"
            text = deck(self.body, self.header, self.netlist, run_values(self.prediction, fdrive, amp), title)
            (folder / WAVE).unlink(missing_ok=True)
            kit.run_deck(text, folder, timeout=None)
            return measure_run(folder / WAVE, fdrive, amp)
        return run

    def trial(self, frequencies):
        amp = self.prediction["drive_amp_v"]
        jobs = [self.job(f"drive_{frequency / 1e6:.4f}mhz", frequency, amp) for frequency in frequencies]
        states = kit.run_all(jobs, self.count)
        for frequency, state in zip(frequencies, states):
            self.results.append((frequency, state))
            print(f"lockrange: {frequency / 1e9:.6f} GHz {'locked' if state['locked'] else 'unlocked'}, "
                  f"period {state['period_error'] * 100:+.4f}%, drift {state['drift_deg']:.2f} deg",
                  file=sys.stderr)
        return [state["locked"] for state in states]

    def free_running(self, f0):
        return kit.run_all([self.job("free", f0, 0.0)], 1)[0]["freq"]


def lockrange(inputs, prediction, count, body):
    runner = Runner(inputs, prediction, count, body)
    f0 = prediction["lock_f0_ghz"] * 1e9
    lower, upper = search(f0, prediction["lockrange_mhz"] * 1e6, runner.trial)
    f0_sim = runner.free_running(f0)
    result = figures(f0, lower, upper, f0_sim, prediction)
    result["runs"] = len(runner.results) + 1
    return result


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(prog="python3 -m caslock.lockrange")
    parser.add_argument("--predictions", default=PREDICTIONS, help="predictions file (design/predictions.toml)")
    parser.add_argument("--limits", default=LIMITS, help="corners of the specification (signoff/array.limits.toml)")
    parser.add_argument("--bench", default=BENCH, help="deck body (benches/lockrange.sp)")
    args = parser.parse_args(argv)

    try:
        corner, point = operating_point(environ)
        prediction = read_prediction(args.predictions, corner, point, args.limits)
        inputs = signoff_inputs(environ)
        count = workers(environ)
        body = "\n".join(tomlfile.text_lines(args.bench, MeasureError))
        result = lockrange(inputs, prediction, count, body)
    except (MeasureError, kit.KitError) as error:
        print(f"lockrange: {error}", file=sys.stderr)
        return 1

    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
