import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from caslock import tomlfile

ROOT = Path(__file__).resolve().parent.parent
PREDICTIONS = ROOT / "design" / "predictions.toml"
LIMITS = ROOT / "signoff" / "array.limits.toml"
PREDICTED = ("f10_ghz", "slope_pct", "r2", "compression", "vr_code20")
# the run's vdd and temp come as text (-40.0 at a crossing, 125 at a corner), so they are matched as numbers
POINT_TOLERANCE = 1e-6

COLUMNS = ("time", "v(xdut.n_0)", "v(xdut.vr)")
# fcode_cell adds the supply and the dump node for the headroom of the DAC units
CODE_COLUMNS = COLUMNS + ("v(xdut.dump)", "v(vdd_c)")
CODES = range(21)
SPREAD_CODE = 10
RUN_END = 10e-9
WINDOW_DELAY = 3e-9
MIN_CROSSINGS = 4
SETTLE_BAND = 0.01
# local slopes at the two ends of the code line, each fitted over this many codes
END_CODES = 5

# recode: trig high for each inference, then low while the code changes
INFERENCE = 20e-9
REST = 20e-9
# each recode run ends at the code of its fresh start
RECODE_RUNS = {"up": 31, "down": 0}
FRESH_CODES = (0, 1, 30, 31)
RECODE_COLUMNS = COLUMNS + ("v(xref.n_0)", "v(xdut.vg)", "v(xref.vg)")
# line runs: fresh starts with the bias line lowered by the source between the wire and vbias
LINE_COLUMNS = RECODE_COLUMNS + ("v(vwire)", "v(vbias)")
# a ring that moves less than this a mV of line (a fraction) is lost in the frequency's resolution,
# and the shift taken through it would be noise; the cell's rings move 0.28 to 1.17% a mV
MIN_SENSITIVITY = 1e-4
# settle runs, with trig low throughout and the code stepped at SETTLE_STEP
SETTLE_STEP = 5e-9
SETTLE_END = 100e-9
RECODE_PREDICTED = ("t_su_up_ns", "t_su_down_ns", "t_su_ns", "tolerance_up_mv", "tolerance_down_mv",
                    "codes_per_mv_code0", "codes_per_mv_code31")
# a parked ring still carries package ringing of a few mV, which must not pass for oscillation
MIN_SWING = 0.2

# levels_cell: dump node, inner bank nodes and f(10) at three coupling codes
LEVEL_COLUMNS = ("time", "v(xdut.n_0)", "v(xdut.vr)", "v(xdut.dump)",
                 "v(xdut.x_0)", "v(xdut.x_1)", "v(xdut.x_2)", "v(vdd_c)")
LEVEL_CODES = (0, 10, 20, 31)
LEVEL_COUPLINGS = (4, 7)
BANK_BITS = 3

# phases_cell: each ic state (bits ic_0 + 2 ic_1 + 4 ic_2) started at code 10, at every coupling code
PHASE_COLUMNS = ("time", "v(xdut.n_0)", "v(xdut.vr)", "v(avg)")
PHASE_END = 8e-9
# the short runs count their edges from 2 ns after trig, when vr must be back within 1%
PHASE_DELAY = 2e-9
STATES = (1, 2, 3, 4, 5, 6)
COUPLINGS = range(8)
# curves_cell: codes 0, 10 and 20 with the bank on; fcode_cell gives coupling code 0
CURVE_CODES = (0, 10, 20)
CURVE_COUPLINGS = range(1, 8)
HARMONICS = 5

# isolation, whose AC runs write each node as its real and imaginary part
AC_NODES = ("v(vbias)", "v(xdut.vg)", "v(vdd_c)")
# a sweep of fewer points a decade around the frequency is refused, to keep the interpolation well inside 0.1 dB
MIN_POINTS_PER_DECADE = 50
ISOLATION_PREDICTED = ("f10_ghz", "f10_bank_ghz", "isolation_db", "isolation_bank_db")

# the stop time comes back rounded to the 9 digits that wrdata prints
END_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


# parsing

def read_wave(path, columns=COLUMNS):
    path = Path(path)
    lines = tomlfile.text_lines(path, MeasureError)
    lines = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = tuple(name.lower() for name in lines[0][1].split())
    if header != tuple(columns):
        raise MeasureError(f"{path}: header is {' '.join(header)!r}, expected {' '.join(columns)!r}")

    rows = []
    for number, line in lines[1:]:
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a row of {len(columns)} numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    values = tuple(np.array(rows).T)
    time = values[0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        number = lines[backwards[0] + 2][0]
        raise MeasureError(f"{path}:{number}: {columns[0]} does not increase ({time[backwards[0] + 1]:.6e})")
    return values


def read_columns(path, columns):
    return dict(zip(columns, read_wave(path, columns)))


def read_ac(path, nodes=AC_NODES):
    columns = ("frequency",) + tuple(name for node in nodes for name in (node, node))
    values = read_wave(path, columns)
    frequency = values[0]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: the sweep starts at {frequency[0]:g} Hz, not above 0")
    response = {node: values[1 + 2 * index] + 1j * values[2 + 2 * index] for index, node in enumerate(nodes)}
    return frequency, response


# crossings

def rising_crossings(time, value, level):
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(v, t) / (stop - start)


# frequency

def frequency(crossings, start, stop):
    counted = crossings[(crossings >= start) & (crossings <= stop)]
    if counted.size < MIN_CROSSINGS:
        raise MeasureError(
            f"no oscillation: {counted.size} rising crossings between "
            f"{start * 1e9:.3f} ns and {stop * 1e9:.3f} ns, at least {MIN_CROSSINGS} needed")
    return (counted.size - 1) / (counted[-1] - counted[0])


# fit

def line_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slope, intercept = np.polyfit(x, y, 1)
    total = np.sum((y - y.mean()) ** 2)
    if total == 0:
        raise MeasureError("frequency does not change with code, r2 is undefined")
    residual = np.sum((y - (slope * x + intercept)) ** 2)
    return slope, intercept, 1 - residual / total


def compression(codes, freqs):
    # local slope at the top of the code line over the local slope at its bottom
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.size < 2 * END_CODES or codes.shape != freqs.shape:
        raise MeasureError(f"the compression needs {2 * END_CODES} codes or more, one frequency each")
    bottom = np.polyfit(codes[:END_CODES], freqs[:END_CODES], 1)[0]
    top = np.polyfit(codes[-END_CODES:], freqs[-END_CODES:], 1)[0]
    if not bottom > 0:
        raise MeasureError(f"frequency does not rise over codes {codes[0]:g} to "
                           f"{codes[END_CODES - 1]:g}, so no compression can be given")
    return float(top / bottom)


# settle

def settle_time(time, vr, crossings, t_trig, v_park, v_run):
    # stretches run from trig to the first rising edge, then edge to edge
    edges = crossings[(crossings > t_trig) & (crossings <= RUN_END)]
    bounds = np.concatenate(([t_trig], edges))
    deviations = np.array([abs(window_mean(time, vr, first, last) - v_run)
                           for first, last in zip(bounds[:-1], bounds[1:])])

    # the first stretch is judged by the parked level too, because vr can leave it and come back
    # within the stretch and so hide the step in the stretch's mean
    deviations[0] = max(deviations[0], abs(v_park - v_run))

    outside = np.flatnonzero(deviations > SETTLE_BAND * v_run)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == deviations.size - 1:
        raise MeasureError(f"vr never settles within {SETTLE_BAND * 100:g}% of {v_run:.4f} V")
    return bounds[last + 1] - t_trig


# headroom

def headroom(time, vr, dump, vdd, t_trig):
    # least supply margin over the higher of vr and the dump node, from trig to the end of the run
    after = time >= t_trig
    return float(np.min(vdd[after] - np.maximum(vr[after], dump[after])))


def check_cover(path, time, t_trig, stop, span=""):
    if time[0] >= t_trig or time[-1] < stop * (1 - END_TOLERANCE):
        raise MeasureError(
            f"{path}: data from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
            f"does not cover {span}{t_trig * 1e9:g} ns to {stop * 1e9:g} ns")


# one code file

def measure_code(path, t_trig, columns=COLUMNS):
    waves = dict(zip(columns, read_wave(path, columns)))
    time, ring, vr = (waves[name] for name in COLUMNS)
    start = t_trig + WINDOW_DELAY
    if start >= RUN_END:
        raise MeasureError(f"trig at {t_trig * 1e9:g} ns leaves no window before {RUN_END * 1e9:g} ns")
    check_cover(path, time, t_trig, RUN_END)

    level = swing_level(path, time, ring, start, RUN_END)
    crossings = rising_crossings(time, ring, level)
    try:
        freq = frequency(crossings, start, RUN_END)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # the sample at t_trig can already be on the trig edge, so the one before it is taken
    v_park = vr[time < t_trig][-1]
    v_run = window_mean(time, vr, start, RUN_END)
    if v_run <= 0:
        raise MeasureError(f"{path}: vr is {v_run:.4f} V over the window")
    try:
        settle = settle_time(time, vr, crossings, t_trig, v_park, v_run)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    result = {"freq": freq, "v_park": v_park, "v_run": v_run, "settle": settle}
    if "v(vdd_c)" in waves:
        result["headroom"] = headroom(time, vr, waves["v(xdut.dump)"], waves["v(vdd_c)"], t_trig)
    return result


# one inference

def swing_level(where, time, ring, start, stop, node="v(xdut.n_0)"):
    # middle of the ring's swing over the window; a parked ring fails
    window = (time >= start) & (time <= stop)
    swing = np.ptp(ring[window]) if window.any() else 0.0
    if swing < MIN_SWING:
        raise MeasureError(
            f"{where}: no oscillation: {node} swings {swing * 1e3:.1f} mV between "
            f"{start * 1e9:.3f} ns and {stop * 1e9:.3f} ns, at least {MIN_SWING * 1e3:g} mV needed")
    return (ring[window].max() + ring[window].min()) / 2


def inference_frequency(path, time, ring, t_trig, stop, label=None, node="v(xdut.n_0)"):
    # counted from WINDOW_DELAY after trig to stop; label names the inference of a recode run
    where = f"{path}: {label} inference" if label else f"{path}"
    span = f"the {label} inference, " if label else ""
    start = t_trig + WINDOW_DELAY
    check_cover(path, time, t_trig, stop, span)

    level = swing_level(where, time, ring, start, stop, node)
    try:
        return frequency(rising_crossings(time, ring, level), start, stop)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None


def code_step(folder, low, high, freqs):
    step = freqs[high] - freqs[low]
    if step <= 0:
        raise MeasureError(
            f"{folder}: frequency does not rise from code {low} ({freqs[low] / 1e9:.6f} GHz) "
            f"to code {high} ({freqs[high] / 1e9:.6f} GHz), so no error in codes can be given")
    return step


# predictions

def operating_point(environ):
    corner = environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise MeasureError("no corner given (SIGNOFF_CORNER is unset or empty), so no prediction can be chosen")
    process = environ.get("SIGNOFF_PROCESS", "").strip()
    if not process:
        raise MeasureError("SIGNOFF_PROCESS is unset or empty, so the prediction's process cannot be checked")

    point = {"process": process}
    for key in ("vdd", "temp"):
        name = f"SIGNOFF_{key.upper()}"
        text = environ.get(name, "").strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {text!r}, not a number, so the prediction's {key} cannot be checked")
        point[key] = value
    return corner, point


def read_point(table, where):
    process = table.get("process")
    if not isinstance(process, str) or not process.strip():
        raise MeasureError(f"{where} has no process name")
    vdd = tomlfile.positive(table.get("vdd"), f"{where} vdd = {table.get('vdd')!r}", MeasureError)
    temp = table.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise MeasureError(f"{where} temp = {temp!r} is not a finite number")
    return {"process": process.strip(), "vdd": float(vdd), "temp": float(temp)}


def same_point(first, second):
    return (first["process"].lower() == second["process"].lower()
            and math.isclose(first["vdd"], second["vdd"], rel_tol=0, abs_tol=POINT_TOLERANCE)
            and math.isclose(first["temp"], second["temp"], rel_tol=0, abs_tol=POINT_TOLERANCE))


def describe_point(point):
    return f"{point['process']}, {point['vdd']:g} V, {point['temp']:g} C"


def corner_point(limits, corner):
    limits = Path(limits)
    tables = tomlfile.read(limits, MeasureError).get("corner")
    for table in tables if isinstance(tables, list) else []:
        if isinstance(table, dict) and table.get("name") == corner:
            return read_point(table, f"{limits}: [[corner]] {corner}")
    raise MeasureError(f"{limits}: no [[corner]] named {corner!r}")


def crossing_points(path, predictions):
    # every crossing is checked, so that a garbled one fails at the corners too
    crossings = predictions.get("crossing", {})
    if not isinstance(crossings, dict):
        raise MeasureError(f"{path}: crossing is not a set of [crossing.NAME] tables")
    points = {}
    for name, table in crossings.items():
        if not isinstance(table, dict):
            raise MeasureError(f"{path}: [crossing.{name}] is not a table")
        points[name] = read_point(table, f"{path}: [crossing.{name}]")
    return crossings, points


def choose_table(path, predictions, corner, point, limits):
    # the corner's own table where the run is at the corner, else the crossing at the run's point
    crossings, points = crossing_points(path, predictions)
    own = None if point is None else corner_point(limits, corner)
    if point is None or same_point(point, own):
        corners = predictions.get("corner")
        table = corners.get(corner) if isinstance(corners, dict) else None
        if not isinstance(table, dict):
            raise MeasureError(f"{path}: no [corner.{corner}] table")
        return f"[corner.{corner}]", table

    matches = [name for name, crossing in points.items() if same_point(point, crossing)]
    if not matches:
        raise MeasureError(
            f"{path}: no prediction for {describe_point(point)}: [corner.{corner}] is for "
            f"{describe_point(own)} and no [crossing] table matches")
    if len(matches) > 1:
        labels = " and ".join(f"[crossing.{name}]" for name in matches)
        raise MeasureError(f"{path}: {labels} both predict {describe_point(point)}")
    return f"[crossing.{matches[0]}]", crossings[matches[0]]


def read_prediction(path, corner, point=None, limits=LIMITS, keys=PREDICTED, zero_ok=()):
    # point is the process, vdd and temp of the run; without it the corner's own table is taken,
    # and the keys of zero_ok may also be exactly 0
    path = Path(path)
    if not corner:
        raise MeasureError("no corner given (SIGNOFF_CORNER is unset or empty), so no prediction can be chosen")
    predictions = tomlfile.read(path, MeasureError)
    label, table = choose_table(path, predictions, corner, point, limits)

    prediction = {}
    for key in keys:
        if key not in table:
            raise MeasureError(f"{path}: {label} has no key '{key}'")
        value = table[key]
        where = f"{path}: {label} {key} = {value!r}"
        if key in zero_ok and not isinstance(value, bool) and value == 0:
            prediction[key] = 0.0
        elif key in zero_ok and isinstance(value, (int, float)) and value < 0:
            raise MeasureError(f"{where} must not be negative")
        else:
            prediction[key] = float(tomlfile.positive(value, where, MeasureError))
    return prediction


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.9g}")


def signed_error(simulated, predicted):
    # prediction less simulation, in % of the simulated value
    if simulated == 0:
        raise MeasureError("the simulated value is 0, so no error in % can be given")
    return (predicted - simulated) / abs(simulated) * 100


def relative_error(simulated, predicted):
    return abs(signed_error(simulated, predicted))


# commands

def fcode_cell(folder, t_trig, prediction):
    results = [measure_code(Path(folder) / f"code_{code}.txt", t_trig, CODE_COLUMNS) for code in CODES]
    codes = np.array(CODES)
    freqs = np.array([result["freq"] for result in results])
    v_park = np.array([result["v_park"] for result in results])
    v_run = np.array([result["v_run"] for result in results])
    settle = np.array([result["settle"] for result in results])
    margins = np.array([result["headroom"] for result in results])

    slope, _, r2 = line_fit(codes, freqs)
    f10 = freqs[10]
    slope_pct = slope / f10 * 100
    steps = np.abs(v_park - v_run) / v_run * 100
    worst = int(np.argmax(steps))
    least = int(np.argmin(margins))

    figures = {f"f_code{code}_ghz": freq / 1e9 for code, freq in zip(codes, freqs)}
    figures.update({
        "r2": r2,
        "r2_predicted": prediction["r2"],
        "slope_mhz": slope / 1e6,
        "slope_pct": slope_pct,
        "slope_predicted_pct": prediction["slope_pct"],
        "slope_error_pct": relative_error(slope_pct, prediction["slope_pct"]),
        "slope_signed_error_pct": signed_error(slope_pct, prediction["slope_pct"]),
        "f10_ghz": f10 / 1e9,
        "f10_predicted_ghz": prediction["f10_ghz"],
        "f10_error_pct": relative_error(f10 / 1e9, prediction["f10_ghz"]),
        "f10_signed_error_pct": signed_error(f10 / 1e9, prediction["f10_ghz"]),
        "compression": compression(codes, freqs),
        "compression_predicted": prediction["compression"],
        "vr20": v_run[20],
        "vr20_predicted": prediction["vr_code20"],
        "vr_step_pct": steps[worst],
        "vr_step_code": int(codes[worst]),
        "vr_settle_ns": settle.max() * 1e9,
        "headroom_v": margins[least],
        "headroom_code": int(codes[least]),
    })
    return figures


def fspread(folder, t_trig):
    result = measure_code(Path(folder) / f"code_{SPREAD_CODE}.txt", t_trig)
    return {"f10_ghz": result["freq"] / 1e9}


def line_offset(path, waves, start, stop):
    # how far the line source lowers vbias, mV, over the inference
    offset = window_mean(waves["time"], waves["v(vwire)"] - waves["v(vbias)"], start, stop) * 1e3
    if not offset > 0:
        raise MeasureError(
            f"{path}: the line source lowers vbias by {offset:.4f} mV, so no sensitivity can be given")
    return offset


def check_sensitivity(name, value):
    if value is None:
        raise MeasureError(f"the {name} sensitivity to the bias line is missing, "
                           "so the shared shift cannot be taken to the stepped ring")
    if not value >= MIN_SENSITIVITY:
        raise MeasureError(
            f"the {name} sensitivity to the bias line is {value * 100:.4g}% a mV, under the "
            f"{MIN_SENSITIVITY * 100:g}% a mV that a line run resolves, so the shared shift cannot be "
            "taken to the stepped ring")
    return value


def shared_codes(ref_shift, ref_sensitivity, sensitivity, freq, step):
    # the reference cell's fractional shift taken to the line through its own sensitivity (a fraction
    # a mV), then to the stepped ring's codes through that ring's sensitivity at its code
    line_mv = ref_shift / check_sensitivity("reference cell's", ref_sensitivity)
    return line_mv, line_mv * check_sensitivity("stepped ring's", sensitivity) * freq / step


def recode(folder, t_trig, prediction):
    folder = Path(folder)
    start, stop = t_trig + WINDOW_DELAY, t_trig + INFERENCE
    fresh, fresh_ref = {}, {}
    for code in FRESH_CODES:
        path = folder / f"fresh_{code}.txt"
        waves = read_columns(path, RECODE_COLUMNS)
        fresh[code] = inference_frequency(path, waves["time"], waves["v(xdut.n_0)"], t_trig, stop, "fresh")
        if code in RECODE_RUNS.values():
            fresh_ref[code] = inference_frequency(path, waves["time"], waves["v(xref.n_0)"], t_trig, stop,
                                                  "reference fresh", "v(xref.n_0)")
    steps = {0: code_step(folder, 0, 1, fresh), 31: code_step(folder, 30, 31, fresh)}

    figures = {f"f_fresh{code}_ghz": fresh[code] / 1e9 for code in FRESH_CODES}
    figures.update({f"step{code}_mhz": step / 1e6 for code, step in steps.items()})
    figures.update({f"f_ref_fresh{code}_ghz": freq / 1e9 for code, freq in sorted(fresh_ref.items())})

    # each ring's sensitivity to the bias line at the codes where the recode runs end
    sensitivity, sensitivity_ref = {}, {}
    for code in sorted(fresh_ref):
        path = folder / f"line_{code}.txt"
        waves = read_columns(path, LINE_COLUMNS)
        offset = line_offset(path, waves, start, stop)
        on_line = inference_frequency(path, waves["time"], waves["v(xdut.n_0)"], t_trig, stop, "line")
        on_line_ref = inference_frequency(path, waves["time"], waves["v(xref.n_0)"], t_trig, stop,
                                          "reference line", "v(xref.n_0)")
        try:
            sensitivity[code] = check_sensitivity("stepped ring's", (on_line / fresh[code] - 1) / offset)
            sensitivity_ref[code] = check_sensitivity("reference cell's",
                                                      (on_line_ref / fresh_ref[code] - 1) / offset)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        figures.update({
            f"line_offset{code}_mv": offset,
            f"f_line{code}_ghz": on_line / 1e9,
            f"f_ref_line{code}_ghz": on_line_ref / 1e9,
            f"sensitivity{code}_pct_mv": sensitivity[code] * 100,
            f"sensitivity_ref{code}_pct_mv": sensitivity_ref[code] * 100,
            f"sensitivity_ratio{code}": sensitivity[code] / sensitivity_ref[code],
            f"codes_per_mv{code}": sensitivity[code] * fresh[code] / steps[code],
            f"codes_per_mv{code}_predicted": prediction[f"codes_per_mv_code{code}"],
        })

    errors, shared = [], []
    for run, code in RECODE_RUNS.items():
        path = folder / f"{run}.txt"
        waves = read_columns(path, RECODE_COLUMNS)
        time, ring = waves["time"], waves["v(xdut.n_0)"]
        first = inference_frequency(path, time, ring, t_trig, stop, "first")
        t_second = t_trig + INFERENCE + REST
        second = inference_frequency(path, time, ring, t_second, t_second + INFERENCE, "second")
        second_ref = inference_frequency(path, time, waves["v(xref.n_0)"], t_second, t_second + INFERENCE,
                                         "reference second", "v(xref.n_0)")

        raw = (second - fresh[code]) / steps[code]
        line_mv, common = shared_codes(second_ref / fresh_ref[code] - 1, sensitivity_ref[code],
                                       sensitivity[code], fresh[code], steps[code])
        errors.append(raw - common)
        shared.append(common)
        figures.update({
            f"f_{run}_first_ghz": first / 1e9,
            f"f_{run}_ghz": second / 1e9,
            f"f_ref_{run}_ghz": second_ref / 1e9,
            f"raw_{run}_codes": raw,
            f"line_{run}_mv": line_mv,
            f"shared_{run}_codes": common,
            f"error_{run}_codes": raw - common,
        })

    figures["error_codes"] = max(abs(error) for error in errors)
    figures["shared_shift_codes"] = max(abs(common) for common in shared)
    figures.update(settle(folder, prediction))
    return figures


# settling of the gate after a code step

def gate_error(path, time, vg_dut, vg_ref, step):
    # the reference cell's gate carries what the bias line moves, so the difference is the stepped cell's own part
    difference = vg_dut - vg_ref
    before = time < step
    if not before.any():
        raise MeasureError(f"{path}: no sample before the code step at {step * 1e9:g} ns")
    return difference - difference[before][-1]


def crossing_time(time, error, step, tolerance):
    # last time that |error| leaves the tolerance after the step, counted from the step
    after = time >= step
    time, error = time[after], error[after]
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise MeasureError(
            f"the gate error is still {error[-1] * 1e3:+.4f} mV at {time[-1] * 1e9:.3f} ns, outside "
            f"{tolerance * 1e3:.4f} mV, so the gate has not settled within the run")
    level = math.copysign(tolerance, error[last])
    fraction = (level - error[last]) / (error[last + 1] - error[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - step)


def settle_run(path, tolerance):
    waves = read_columns(path, RECODE_COLUMNS)
    time = waves["time"]
    if time[0] >= SETTLE_STEP or time[-1] < SETTLE_END * (1 - END_TOLERANCE):
        raise MeasureError(
            f"{path}: data from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
            f"does not cover {SETTLE_STEP * 1e9:g} ns to {SETTLE_END * 1e9:g} ns")
    error = gate_error(path, time, waves["v(xdut.vg)"], waves["v(xref.vg)"], SETTLE_STEP)
    try:
        t_su = crossing_time(time, error, SETTLE_STEP, tolerance)
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None
    return t_su, float(np.max(np.abs(error[time >= SETTLE_STEP])))


def settle(folder, prediction):
    figures, times = {}, {}
    for run in RECODE_RUNS:
        t_su, kick = settle_run(Path(folder) / f"settle_{run}.txt", prediction[f"tolerance_{run}_mv"] * 1e-3)
        times[run] = t_su * 1e9
        predicted = prediction[f"t_su_{run}_ns"]
        figures.update({
            f"kick_{run}_mv": kick * 1e3,
            f"t_su_{run}_ns": times[run],
            f"t_su_{run}_predicted_ns": predicted,
            f"t_su_{run}_error_pct": settle_error(f"t_su_{run}", times[run], predicted),
        })
    t_su = max(times.values())
    figures.update({
        "t_su_ns": t_su,
        "t_su_predicted_ns": prediction["t_su_ns"],
        "t_su_error_pct": settle_error("t_su", t_su, prediction["t_su_ns"]),
    })
    return figures


def settle_error(name, simulated, predicted):
    try:
        return signed_error(simulated, predicted)
    except MeasureError:
        raise MeasureError(f"{name} is 0 ns, so the error of its prediction in % cannot be given") from None


# isolation

def attenuation(frequency, source, target, at):
    # 20 log10 |source / target| at `at`, interpolated in dB over log frequency
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at / 1e9:.6g} GHz lies outside the sweep, {frequency[0] / 1e9:.6g} GHz "
                           f"to {frequency[-1] / 1e9:.6g} GHz")
    upper = min(int(np.searchsorted(frequency, at)), frequency.size - 1)
    around = [max(upper - 1, 0), upper]
    spacing = np.log10(frequency[around[1]] / frequency[around[0]])
    if spacing * MIN_POINTS_PER_DECADE > 1 + 1e-9:
        raise MeasureError(f"the sweep has {1 / spacing:.4g} points a decade at {at / 1e9:.6g} GHz, "
                           f"at least {MIN_POINTS_PER_DECADE} needed")
    if not np.all(np.abs(target[around]) > 0) or not np.all(np.abs(source[around]) > 0):
        raise MeasureError(f"the response near {at / 1e9:.6g} GHz is zero, so no attenuation can be given")
    ratio = 20 * np.log10(np.abs(source[around] / target[around]))
    return float(np.interp(np.log10(at), np.log10(frequency[around]), ratio))


def response_attenuation(path, frequency, source, target, at):
    try:
        return attenuation(frequency, source, target, at)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def isolation(folder, prediction):
    folder = Path(folder)
    line_path, supply_path = folder / "line.txt", folder / "supply.txt"
    frequency, line = read_ac(line_path)
    supply_frequency, supply = read_ac(supply_path)
    f10 = prediction["f10_ghz"] * 1e9
    f10_bank = prediction["f10_bank_ghz"] * 1e9

    figures = {}
    for label, at, key in (("", f10, "isolation_db"), ("_bank", f10_bank, "isolation_bank_db")):
        simulated = response_attenuation(line_path, frequency, line["v(vbias)"], line["v(xdut.vg)"], at)
        predicted = prediction[key]
        figures.update({
            f"f10{label}_predicted_ghz": at / 1e9,
            f"attenuation{label}_db": simulated,
            f"isolation{label}_predicted_db": predicted,
            f"error{label}_db": abs(simulated - predicted),
            f"error{label}_signed_db": predicted - simulated,
        })

    # the DAC's gate-source voltage against a ripple on the cell's own supply
    gate_source = supply["v(xdut.vg)"] - supply["v(vdd_c)"]
    figures["vdd_rejection_db"] = response_attenuation(
        supply_path, supply_frequency, supply["v(vdd_c)"], gate_source, f10)
    return figures


def measure_levels(path, t_trig):
    time, ring, vr, dump, *inner, vdd = read_wave(path, LEVEL_COLUMNS)
    freq = inference_frequency(path, time, ring, t_trig, RUN_END)
    start = t_trig + WINDOW_DELAY
    window = (time >= start) & (time <= RUN_END)

    before = time < t_trig
    return {
        "freq": freq,
        "vr": window_mean(time, vr, start, RUN_END),
        "dump": window_mean(time, dump, start, RUN_END),
        "vdd": window_mean(time, vdd, start, RUN_END),
        "x_park": [node[before][-1] for node in inner],
        "x_run": [window_mean(time, node, start, RUN_END) for node in inner],
        "x_peak": max(node[window].max() for node in inner),
    }


def levels_cell(folder, t_trig):
    folder = Path(folder)
    runs = {code: measure_levels(folder / f"levels_code_{code}.txt", t_trig) for code in LEVEL_CODES}
    coupled = {cc: measure_levels(folder / f"levels_cc_{cc}.txt", t_trig) for cc in LEVEL_COUPLINGS}

    figures = {}
    for code, run in runs.items():
        figures[f"vr_code{code}"] = run["vr"]
        figures[f"dump_code{code}"] = run["dump"]
        figures[f"dump_gap_code{code}"] = run["vr"] - run["dump"]

    figures["f10_cc0_ghz"] = runs[10]["freq"] / 1e9
    for cc, run in coupled.items():
        figures[f"f10_cc{cc}_ghz"] = run["freq"] / 1e9

    # inner nodes of the off bank units, coupling code 0
    base = runs[10]
    for bit in range(BANK_BITS):
        figures[f"x{bit}_park"] = base["x_park"][bit]
        figures[f"x{bit}_run"] = base["x_run"][bit]
    figures["x_peak_over_vdd"] = base["x_peak"] - base["vdd"]
    return figures


# lock

# a ring is locked from an averager edge on when, for the rest of the run, its period stays
# within LOCK_PERIOD of the averager's, its phase to the averager moves by less than LOCK_PHASE,
# and the order parameter of all the rings stays at or above the floor (LOCK_ORDER, or a mismatch
# sample's own); the rest must hold LOCK_CYCLES_LEFT averager cycles or more
LOCK_PERIOD = 0.01
LOCK_PHASE = math.radians(20)
LOCK_ORDER = 0.9
LOCK_CYCLES_LEFT = 2


def lock_start(edges, psi, rings, floor=LOCK_ORDER):
    # edges: averager edge times (n,); psi: the averager's unwrapped phase there (n,); rings: each
    # ring's unwrapped phase there (n, rings). Returns the latest lock start over the rings, or
    # None when a ring never locks.
    edges = np.asarray(edges, dtype=float)
    psi = np.asarray(psi, dtype=float)
    rings = np.asarray(rings, dtype=float)
    if rings.ndim != 2 or rings.shape[0] != edges.size or psi.shape != edges.shape:
        raise MeasureError("the lock criterion needs one phase a ring at every averager edge")
    if not (np.all(np.isfinite(rings)) and np.all(np.isfinite(psi)) and np.all(np.isfinite(edges))):
        raise MeasureError("a phase or an edge time is not finite")
    if edges.size < LOCK_CYCLES_LEFT + 2:
        return None
    order = np.abs(np.mean(np.exp(1j * rings), axis=1))
    ratio = np.diff(rings, axis=0) / np.diff(psi)[:, None]
    with np.errstate(divide="ignore"):
        period_ok = np.abs(1 / ratio - 1) <= LOCK_PERIOD
    offset = rings - psi[:, None]
    latest = None
    for ring in range(rings.shape[1]):
        start = None
        for index in range(edges.size - 1 - LOCK_CYCLES_LEFT, -1, -1):
            rest = offset[index:, ring]
            if (np.ptp(rest) < LOCK_PHASE and np.all(period_ok[index:, ring])
                    and np.all(order[index:] >= floor)):
                start = edges[index]
            else:
                break
        if start is None:
            return None
        latest = start if latest is None else max(latest, start)
    return latest


# ring phases and waveforms

def late_edges(path, time, ring, t_trig, stop, delay=WINDOW_DELAY):
    start = t_trig + delay
    check_cover(path, time, t_trig, stop)
    level = swing_level(path, time, ring, start, stop)
    edges = rising_crossings(time, ring, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CROSSINGS:
        raise MeasureError(f"{path}: no oscillation: {edges.size} rising crossings between "
                           f"{start * 1e9:.3f} ns and {stop * 1e9:.3f} ns, at least {MIN_CROSSINGS} needed")
    return edges


def start_phase(edges, freq, t_trig):
    # the phase at trig of a ring whose rising edges of n_0 fall at phase 0, in [0, 2 pi)
    mean = np.mean(np.exp(-2j * math.pi * freq * (np.asarray(edges) - t_trig)))
    return float(np.angle(mean)) % (2 * math.pi)


def state_phases(folder, coupling, t_trig):
    # each state's starting phase taken at the mean frequency of the six runs, so that a start
    # transient common to all of them drops out of the differences
    folder = Path(folder)
    runs = {}
    for state in STATES:
        path = folder / f"phase_cc{coupling}_state{state}.txt"
        time, ring, _, _ = read_wave(path, PHASE_COLUMNS)
        edges = late_edges(path, time, ring, t_trig, PHASE_END, PHASE_DELAY)
        runs[state] = (edges, (edges.size - 1) / (edges[-1] - edges[0]), ring[time < t_trig][-1])
    freq = float(np.mean([run[1] for run in runs.values()]))
    return freq, {state: {"phase": start_phase(edges, freq, t_trig), "n0_park": float(park)}
                  for state, (edges, _, park) in runs.items()}


def harmonics(path, time, ring, edges, count=HARMONICS):
    # mean and complex harmonics of n_0 over the whole cycles between the first and last edge, with
    # phase 0 at the rising edge: v = mean + sum Re(c_h exp(j h theta))
    cycles = edges.size - 1
    start, stop = edges[0], edges[-1]
    freq = cycles / (stop - start)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, ring)], ring[inside], [np.interp(stop, time, ring)]))
    theta = 2 * math.pi * freq * (t - start)
    span = stop - start
    mean = float(np.trapezoid(v, t) / span)
    values = [complex(2 * np.trapezoid(v * np.exp(-1j * order * theta), t) / span) for order in range(1, count + 1)]
    if not abs(values[0]) > 0:
        raise MeasureError(f"{path}: n_0 has no fundamental")
    return freq, mean, values


def ring_waveform(path, t_trig, columns=COLUMNS, stop=RUN_END):
    waves = read_wave(path, columns)
    time, ring = waves[0], waves[1]
    edges = late_edges(path, time, ring, t_trig, stop)
    return harmonics(path, time, ring, edges)


def phases_cell(folder, t_trig):
    figures = {}
    for coupling in COUPLINGS:
        freq, states = state_phases(folder, coupling, t_trig)
        figures[f"f10_cc{coupling}_ghz"] = freq / 1e9
        for state, entry in states.items():
            figures[f"phase_cc{coupling}_state{state}_deg"] = math.degrees(entry["phase"])
    return figures


def curves_cell(folder, t_trig):
    figures = {}
    for coupling in CURVE_COUPLINGS:
        for code in CURVE_CODES:
            freq, _, values = ring_waveform(Path(folder) / f"curve_cc{coupling}_code{code}.txt", t_trig,
                                            CODE_COLUMNS)
            figures[f"f_cc{coupling}_code{code}_ghz"] = freq / 1e9
            figures[f"h2_cc{coupling}_code{code}_pct"] = abs(values[1]) / abs(values[0]) * 100
            figures[f"h3_cc{coupling}_code{code}_pct"] = abs(values[2]) / abs(values[0]) * 100
    return figures


# the array's code line

ARRAY_RINGS = 26
ARRAY_COLUMNS = ("time",) + tuple(f"v(xdut.x{ring}.n_0)" for ring in range(ARRAY_RINGS))
# the fcode bench ends earlier than fcode_cell, for its time in CI; the window still holds four
# cycles at code 0 at ss
ARRAY_RUN_END = 8e-9


def worst_ring(values):
    # the least value and its index (a ring, a draw); a value that is not finite is the worst of all
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    bad = np.flatnonzero(~np.isfinite(values))
    index = int(bad[0]) if bad.size else int(np.argmin(values))
    return float(values[index]), index


def fcode(folder, t_trig):
    # every ring's frequency at every code, over the window of fcode_cell, and each ring's fit
    freqs = np.zeros((len(CODES), ARRAY_RINGS))
    for code in CODES:
        path = Path(folder) / f"code_{code}.txt"
        waves = read_columns(path, ARRAY_COLUMNS)
        time = waves["time"]
        for ring, node in enumerate(ARRAY_COLUMNS[1:]):
            freqs[code, ring] = inference_frequency(path, time, waves[node], t_trig, ARRAY_RUN_END, node=node)
    codes = np.array(CODES)
    fits = [line_fit(codes, freqs[:, ring]) for ring in range(ARRAY_RINGS)]
    r2 = [fit[2] for fit in fits]
    least, ring = worst_ring(r2)
    f10 = freqs[SPREAD_CODE]
    figures = {"r2": least, "r2_worst_ring": ring}
    figures.update({f"r2_ring{index}": value for index, value in enumerate(r2)})
    figures.update({
        "f10_mean_ghz": float(np.mean(f10)) / 1e9,
        "f10_ring_spread_pct": float(np.std(f10, ddof=1) / np.mean(f10) * 100),
        "slope_mean_pct": float(np.mean([fit[0] / f for fit, f in zip(fits, f10)]) * 100),
        "f_code0_ghz": float(np.mean(freqs[0])) / 1e9,
        "f_code20_ghz": float(np.mean(freqs[-1])) / 1e9,
    })
    return figures


COMMANDS = {"fcode_cell": fcode_cell, "fspread": fspread, "recode": recode, "levels_cell": levels_cell,
            "isolation": isolation, "phases_cell": phases_cell, "curves_cell": curves_cell, "fcode": fcode}
# predictions that each bench holds its figures against
PREDICTION_KEYS = {"fcode_cell": PREDICTED, "recode": RECODE_PREDICTED, "isolation": ISOLATION_PREDICTED}
# benches without a transient
NO_TRIG = ("isolation",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caslock.measure")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--trig-ns", type=float, default=None, help="time of the first trig edge (transient benches)")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--predictions", default=PREDICTIONS, help="predictions file (design/predictions.toml)")
    parser.add_argument("--limits", default=LIMITS, help="corners of the specification (signoff/array.limits.toml)")
    args = parser.parse_args(argv)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        timing = []
        if args.bench in NO_TRIG:
            if args.trig_ns is not None:
                raise MeasureError(f"{args.bench} runs no transient, so --trig-ns has no meaning")
        elif args.trig_ns is None:
            raise MeasureError(f"{args.bench} needs --trig-ns")
        elif not math.isfinite(args.trig_ns) or args.trig_ns <= 0:
            raise MeasureError(f"--trig-ns must be a positive number, got {args.trig_ns}")
        else:
            timing = [args.trig_ns * 1e-9]
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run folder")
        extra = {}
        if args.bench in PREDICTION_KEYS:
            corner, point = operating_point(os.environ)
            extra["prediction"] = read_prediction(args.predictions, corner, point, args.limits,
                                                  PREDICTION_KEYS[args.bench])
        figures = COMMANDS[args.bench](folder, *timing, **extra)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
