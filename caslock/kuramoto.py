import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from caslock import cases, coupling, kit, measure, schematic, size, tomlfile

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "targets" / "kuramoto.toml"
CURVES = ROOT / "design" / "ring_curves.toml"
STUDY = ROOT / "design" / "kuramoto_study.toml"
CASES = ROOT / "tests" / "cases" / "cases.toml"
CACHE = ROOT / "build" / "kuramoto"
DOM_MARK = size.DOM_MARK
RINGS = 26
CORNERS = ("tt", "ss", "ff")
COUPLINGS = tuple(measure.COUPLINGS)
STATES = measure.STATES
TRIG = 1e-9
# k/q, V/K
THERMAL = 8.617333262e-5
# the follower's exponential is clipped here; a step never asks for more than a few Vt
MAX_EXPONENT = 40.0
NEWTON_STEPS = 8


class KuramotoError(Exception):
    pass


# settings

SETTING_KEYS = {
    "model": ("step_ps", "harmonics", "pattern", "antiphase_margin_deg", "lock_code", "lock_coupling",
              "lock_run_ns"),
    "averager": ("external_ff", "tau_ns"),
    "detector": ("hold_pf", "full_ua", "standing_ua", "tdel_ns", "filter_kohm", "filter_pf", "load_pf"),
    "mismatch": ("draws", "seed"),
    "study": ("couplings", "scales", "sample_ns", "span_floor_mv"),
}
LISTS = ("pattern", "couplings", "scales", "sample_ns")
WHOLE = ("harmonics", "lock_code", "lock_coupling", "draws", "seed", "pattern", "couplings")
ZERO_OK = ("seed",)


def read_settings(path=SETTINGS):
    path = Path(path)
    data = tomlfile.read(path, KuramotoError)
    settings = {}
    for section, keys in SETTING_KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise KuramotoError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in table:
                raise KuramotoError(f"{path}: [{section}] has no key '{key}'")
            value = table[key]
            where = f"{path}: [{section}] {key} = {value!r}"
            values = value if key in LISTS else [value]
            if key in LISTS and (not isinstance(value, list) or not value):
                raise KuramotoError(f"{where} must be a list of numbers")
            for item in values:
                if key in WHOLE and not isinstance(item, int):
                    raise KuramotoError(f"{where} must hold whole numbers")
                if key in ZERO_OK and isinstance(item, int) and not isinstance(item, bool) and item == 0:
                    continue
                tomlfile.positive(item, where, KuramotoError)
            settings[key] = value
    if len(settings["pattern"]) != len(STATES) or sum(settings["pattern"]) != RINGS:
        raise KuramotoError(f"{path}: [model] pattern must put {RINGS} rings on {len(STATES)} states")
    if settings["standing_ua"] >= settings["full_ua"]:
        raise KuramotoError(f"{path}: [detector] standing_ua must be below full_ua")
    if settings["lock_coupling"] not in COUPLINGS:
        raise KuramotoError(f"{path}: [model] lock_coupling = {settings['lock_coupling']} is not a coupling code")
    for value in settings["couplings"]:
        if value not in COUPLINGS:
            raise KuramotoError(f"{path}: [study] coupling {value} is not a coupling code")
    return settings


# measured curves

def corner_table(limits=measure.LIMITS):
    try:
        return {corner["name"]: corner for corner in kit.corners(limits)}
    except kit.KitError as error:
        raise KuramotoError(str(error)) from None


def read_spread(path):
    # sigma/mean of f(10) from the values.csv of a signoff run
    path = Path(path)
    lines = tomlfile.text_lines(path, KuramotoError)
    for row in csv.DictReader(lines):
        if row.get("row") == "freq_spread":
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise KuramotoError(f"{path}: freq_spread is not a number ({row.get('value')!r})") from None
            corner = (row.get("where") or "").split(",")[0].strip()
            return tomlfile.positive(value, f"{path}: freq_spread = {value}", KuramotoError), corner
    raise KuramotoError(f"{path}: no freq_spread row")


def bank_admittances(corner, sizes, wiring, freqs, cache):
    # caslock's AC run of the bank at each coupling code, read at that code's f(10)
    jobs = [lambda text=coupling.bank_ac_deck(corner, sizes, wiring, code): kit.cached_run(text, cache, "bank.txt")
            for code in COUPLINGS]
    result = {}
    for code, folder in zip(COUPLINGS, kit.run_all(jobs)):
        freq, transfer, cell = coupling.read_bank_ac(folder / "bank.txt")
        omega = 2 * math.pi * freqs[code]
        result[code] = (coupling.admittance_at(freq, transfer, freqs[code]).imag / omega * 1e15,
                        coupling.admittance_at(freq, cell, freqs[code]).imag / omega * 1e15)
    return result


def wave_entry(path, columns):
    try:
        freq, mean, values = measure.ring_waveform(path, TRIG, columns)
    except measure.MeasureError as error:
        raise KuramotoError(str(error)) from None
    return freq, mean, values


def corner_curves(name, folders, predictions, banks, phases, spread):
    fcode, curves = (Path(folders[key].format(corner=name)) for key in ("fcode", "curves"))
    table = {"spread": spread[0], "spread_corner": spread[1]}
    for code in COUPLINGS:
        if code == 0:
            points = [(k, wave_entry(fcode / f"code_{k}.txt", measure.CODE_COLUMNS)) for k in measure.CODES]
            k_w0 = 0.0
        else:
            points = [(k, wave_entry(curves / f"curve_cc{code}_code{k}.txt", measure.CODE_COLUMNS))
                      for k in measure.CURVE_CODES]
            k_w0 = predictions[f"k_w0_code{code}"]
        phase_freq, states = phases[code]
        transfer, port = banks[code]
        table[f"cc{code}"] = {
            "k_w0": k_w0,
            "transfer_ff": transfer,
            "port_ff": port,
            "codes": [k for k, _ in points],
            "f_ghz": [entry[0] / 1e9 for _, entry in points],
            "mean_v": [entry[1] for _, entry in points],
            "harmonic_re": [[value.real for value in entry[2]] for _, entry in points],
            "harmonic_im": [[value.imag for value in entry[2]] for _, entry in points],
            "states": list(STATES),
            "state_phase_deg": [math.degrees(states[state]["phase"]) for state in STATES],
            "state_n0_v": [states[state]["n0_park"] for state in STATES],
            "state_f_ghz": phase_freq / 1e9,
        }
    return table


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def write_table(lines, name, table):
    lines.append(f"[{name}]")
    for key, value in table.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {toml_value(value)}")
    lines.append("")
    for key, value in table.items():
        if isinstance(value, dict):
            write_table(lines, f"{name}.{key}", value)


def write_curves(args):
    folders = {"fcode": args.fcode, "curves": args.curves}
    spread = read_spread(args.spread)
    limits = corner_table(args.limits)
    sizes = schematic.load_sizes(args.sizes, array=False)
    try:
        wiring = size.load_wiring(args.wiring)
    except size.SizeError as error:
        raise KuramotoError(str(error)) from None
    lines = [f"# Written by `{args.command_line}` from the runs of `signoff sim`; do not edit by hand, rerun",
             "# the benches and the command. Frequencies and n_0 harmonics of fcode_cell (coupling code 0)",
             "# and curves_cell, start phases of phases_cell, the bank's capacitances from caslock's AC run",
             "# at each code's f(10), and K/w0 from design/predictions.toml.", ""]
    for name in args.corners:
        if name not in limits:
            raise KuramotoError(f"{args.limits}: no corner {name}")
        try:
            predictions = measure.read_prediction(args.predictions, name, keys=tuple(
                f"k_w0_code{code}" for code in COUPLINGS if code))
        except measure.MeasureError as error:
            raise KuramotoError(str(error)) from None
        folder = Path(args.phases.format(corner=name))
        try:
            phases = {code: measure.state_phases(folder, code, TRIG) for code in COUPLINGS}
        except measure.MeasureError as error:
            raise KuramotoError(str(error)) from None
        banks = bank_admittances(limits[name], sizes, wiring, {code: phases[code][0] for code in COUPLINGS},
                                 args.cache)
        write_table(lines, f"corner.{name}", corner_curves(name, folders, predictions, banks, phases, spread))
    Path(args.output).write_text("\n".join(lines).rstrip() + "\n")
    return Path(args.output)


CURVE_KEYS = ("k_w0", "transfer_ff", "port_ff", "codes", "f_ghz", "mean_v", "harmonic_re", "harmonic_im",
              "states", "state_phase_deg", "state_n0_v", "state_f_ghz")


def finite_array(value, where, shape=None):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise KuramotoError(f"{where} is not an array of numbers") from None
    if shape is not None and array.shape != shape:
        raise KuramotoError(f"{where} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise KuramotoError(f"{where} holds a value that is not finite")
    return array


def read_curves(path=CURVES, corners=CORNERS):
    path = Path(path)
    data = tomlfile.read(path, KuramotoError).get("corner")
    if not isinstance(data, dict):
        raise KuramotoError(f"{path}: no [corner] tables")
    result = {}
    for name in corners:
        table = data.get(name)
        if not isinstance(table, dict):
            raise KuramotoError(f"{path}: no curves for corner {name}")
        entry = {"spread": tomlfile.positive(table.get("spread"), f"{path}: [corner.{name}] spread", KuramotoError)}
        for code in COUPLINGS:
            block = table.get(f"cc{code}")
            where = f"{path}: [corner.{name}.cc{code}]"
            if not isinstance(block, dict):
                raise KuramotoError(f"{where} is missing")
            for key in CURVE_KEYS:
                if key not in block:
                    raise KuramotoError(f"{where} has no key '{key}'")
            codes = finite_array(block["codes"], f"{where} codes")
            count = codes.size
            if count < 2 or np.any(np.diff(codes) <= 0):
                raise KuramotoError(f"{where} codes must rise, at least two")
            f = finite_array(block["f_ghz"], f"{where} f_ghz", (count,))
            if np.any(f <= 0):
                raise KuramotoError(f"{where} f_ghz must be positive")
            real = finite_array(block["harmonic_re"], f"{where} harmonic_re")
            imaginary = finite_array(block["harmonic_im"], f"{where} harmonic_im", real.shape)
            if real.ndim != 2 or real.shape[0] != count:
                raise KuramotoError(f"{where} harmonics must hold one row a code")
            states = [int(state) for state in block["states"]]
            if sorted(states) != sorted(STATES):
                raise KuramotoError(f"{where} states must be {list(STATES)}")
            k_w0 = block["k_w0"]
            if isinstance(k_w0, bool) or not isinstance(k_w0, (int, float)) or not math.isfinite(k_w0) or k_w0 < 0:
                raise KuramotoError(f"{where} k_w0 = {k_w0!r} must be a number, zero or above")
            entry[code] = {
                "k_w0": float(k_w0),
                "transfer_ff": float(finite_array(block["transfer_ff"], f"{where} transfer_ff")),
                "port_ff": tomlfile.positive(block["port_ff"], f"{where} port_ff", KuramotoError),
                "codes": codes, "f": f * 1e9,
                "mean": finite_array(block["mean_v"], f"{where} mean_v", (count,)),
                "harmonics": real + 1j * imaginary,
                "states": states,
                "phase": np.radians(finite_array(block["state_phase_deg"], f"{where} state_phase_deg", (len(STATES),))),
                "park": finite_array(block["state_n0_v"], f"{where} state_n0_v", (len(STATES),)),
                "state_f": tomlfile.positive(block["state_f_ghz"], f"{where} state_f_ghz", KuramotoError) * 1e9,
            }
        if entry[0]["codes"].size != len(measure.CODES):
            raise KuramotoError(f"{path}: [corner.{name}.cc0] must hold every code of fcode_cell")
        result[name] = entry
    return result


# ring model at one corner and coupling code

def ring_frequency(curves, coupling_code, codes):
    # the code line of coupling code 0 (every code measured), scaled by the coupling code's own
    # measured points, taken linearly between them
    base = curves[0]
    codes = np.asarray(codes, dtype=float)
    f = np.interp(codes, base["codes"], base["f"])
    if coupling_code == 0:
        return f
    own = curves[coupling_code]
    ratio = own["f"] / np.interp(own["codes"], base["codes"], base["f"])
    return f * np.interp(codes, own["codes"], ratio)


def ring_wave(curves, coupling_code, codes, count):
    # mean and harmonics of n_0 at each code, taken linearly between the measured codes
    own = curves[coupling_code]
    codes = np.asarray(codes, dtype=float)
    if own["harmonics"].shape[1] < count:
        raise KuramotoError(f"the curves hold {own['harmonics'].shape[1]} harmonics, {count} wanted")
    mean = np.interp(codes, own["codes"], own["mean"])
    harmonics = np.stack([np.interp(codes, own["codes"], own["harmonics"][:, order].real)
                          + 1j * np.interp(codes, own["codes"], own["harmonics"][:, order].imag)
                          for order in range(count)], axis=-1)
    return mean, harmonics


def averager_gain(entry, external_ff, rings=RINGS):
    # the share of one ring's n_0 that reaches the averager, with every ring's avg port on it
    return entry["transfer_ff"] / (rings * entry["port_ff"] + external_ff)


def coupling_strength(curves, coupling_code):
    # K of the mean field in rad/s: Adler's half width against the locked averager
    entry = curves[coupling_code]
    return 2 * math.pi * entry["k_w0"] * float(ring_frequency(curves, coupling_code, [10])[0])


# starting pattern

def wrap(angle):
    return (np.asarray(angle) + math.pi) % (2 * math.pi) - math.pi


def antiphase_distance(phases, counts):
    # the least angle between an occupied state and the antiphase axis of the starting mean field
    phases = np.asarray(phases, dtype=float)
    counts = np.asarray(counts, dtype=float)
    field = np.sum(counts * np.exp(1j * phases))
    if abs(field) < 1e-9 * counts.sum():
        raise KuramotoError("the pattern starts with no mean field, so its antiphase axis is undefined")
    axis = np.angle(field) + math.pi
    return float(np.min(np.abs(wrap(phases[counts > 0] - axis))))


def placements(phases, pattern):
    # the pattern turned round the states in the order of their phases: counts a state, one list a turn
    order = np.argsort(np.asarray(phases) % (2 * math.pi), kind="stable")
    result = []
    for turn in range(len(order)):
        counts = np.zeros(len(order), dtype=int)
        for position, count in enumerate(pattern):
            counts[order[(position + turn) % len(order)]] = count
        result.append(counts)
    return result


def check_pattern(phases, counts, margin):
    distance = antiphase_distance(phases, counts)
    if distance < margin:
        raise KuramotoError(f"the pattern puts a cluster {math.degrees(distance):.1f} degrees from the antiphase "
                            f"axis, at least {math.degrees(margin):.1f} needed")
    return distance


def choose_placement(phases, pattern, margin):
    # the turn that keeps every cluster furthest from the antiphase axis
    options = placements(phases, pattern)
    distances = [antiphase_distance(phases, counts) for counts in options]
    best = int(np.argmax(distances))
    check_pattern(phases, options[best], margin)
    return options[best], distances


def ring_states(phases, counts, rings=RINGS):
    # ring k takes the states in phase order, cyclically from the placement's first state, so the
    # two 5-ring states take the last two rings
    order = np.argsort(np.asarray(phases) % (2 * math.pi), kind="stable")
    start = next(position for position in range(len(order))
                 if counts[order[position]] == max(counts) and counts[order[position - 1]] != max(counts))
    cycle = [order[(start + position) % len(order)] for position in range(len(order))]
    assigned, left = [], np.array(counts)
    while len(assigned) < rings:
        for state in cycle:
            if left[state] > 0 and len(assigned) < rings:
                assigned.append(state)
                left[state] -= 1
    return np.array(assigned)


def order_parameter(theta):
    return np.abs(np.mean(np.exp(1j * np.asarray(theta)), axis=-1))


# behavioural detector

def thermal_voltage(temp):
    return THERMAL * (temp + 273.15)


def follower_step(previous, base, sink, load, capacitance, full, vt, dt):
    # implicit Euler on the hold node: C dv/dt = I_full exp((base - v)/Vt) - sink - load, with the
    # node measured from its level at the full current; the load into the filter is the last step's
    slope = capacitance / dt
    value = previous.copy()
    for _ in range(NEWTON_STEPS):
        current = full * np.exp(np.minimum((base - value) / vt, MAX_EXPONENT))
        error = slope * (value - previous) - current + sink + load
        value = value - error / (slope + current / vt)
    return value


class Detector:
    # signal and replica followers with their hold nodes and two-section output filters; every
    # node is held from its level at the full sink current, so the outputs' difference is DOM
    def __init__(self, settings, temp, shape, dt):
        self.c = settings["hold_pf"] * 1e-12
        self.full = settings["full_ua"] * 1e-6
        self.standing = settings["standing_ua"] * 1e-6
        self.tdel = settings["tdel_ns"] * 1e-9
        self.r = settings["filter_kohm"] * 1e3
        self.cf = settings["filter_pf"] * 1e-12
        self.cl = self.cf + settings["load_pf"] * 1e-12
        self.vt = thermal_voltage(temp)
        self.dt = dt
        self.nodes = {side: (np.zeros(shape), np.zeros(shape), np.zeros(shape)) for side in ("p", "n")}

    def sink(self, time):
        return self.standing if 0 <= time < self.tdel else self.full

    def step(self, time, avg):
        sink = self.sink(time)
        for side, base in (("p", avg), ("n", 0.0)):
            hold, first, out = self.nodes[side]
            into_first = (hold - first) / self.r
            into_out = (first - out) / self.r
            self.nodes[side] = (
                follower_step(hold, base, sink, into_first, self.c, self.full, self.vt, self.dt),
                first + self.dt * (into_first - into_out) / self.cf,
                out + self.dt * into_out / self.cl,
            )

    def dom(self):
        return self.nodes["p"][2] - self.nodes["n"][2]

    def held(self):
        return self.nodes["p"][0] - self.nodes["n"][0]


# phase model

def simulate(omega, theta, strength, mean, harmonics, gain, park, tau, detector, dt, steps, samples=(),
             record=False):
    # omega, theta: (batch, rings); strength, gain, park: (batch,); mean: (batch, rings);
    # harmonics: (batch, rings, count). Returns r, DOM and the held difference at the sample steps,
    # and every step's phases when record is set.
    theta = np.array(theta, dtype=float)
    omega = np.asarray(omega, dtype=float)
    strength = np.asarray(strength, dtype=float)[..., None]
    gain = np.asarray(gain, dtype=float)
    orders = np.arange(1, harmonics.shape[-1] + 1)
    total = np.sum(mean, axis=-1)
    previous = np.asarray(park, dtype=float)
    avg = np.zeros(theta.shape[:-1])
    decay = math.exp(-dt / tau)
    samples = sorted(samples)
    wanted = set(samples)
    found = {"r": [], "dom": [], "held": [], "avg": []}
    history = [] if record else None
    for step in range(steps + 1):
        time = step * dt
        phasor = np.exp(1j * theta)
        field = np.mean(phasor, axis=-1)
        level = total + np.sum(np.real(harmonics * phasor[..., None] ** orders), axis=(-1, -2))
        avg = avg * decay + gain * (level - previous)
        previous = level
        if detector is not None:
            detector.step(time, avg)
        if step in wanted:
            found["r"].append(np.abs(field))
            found["avg"].append(avg.copy())
            if detector is not None:
                found["dom"].append(detector.dom())
                found["held"].append(detector.held())
        if record:
            history.append(theta.copy())
        theta = theta + dt * (omega + strength * np.imag(field[..., None] * np.conj(phasor)))
    result = {key: np.array(value) for key, value in found.items() if value}
    if record:
        result["theta"] = np.array(history)
    return result


# lock

def averager_edges(time, theta):
    # times at which the mean field's phase passes a whole cycle, and its unwrapped phase there
    psi = np.unwrap(np.angle(np.mean(np.exp(1j * theta), axis=-1)))
    # a mean field that wanders back is counted once, at its first pass of each cycle
    cycles = np.floor(np.maximum.accumulate(psi) / (2 * math.pi))
    index = np.flatnonzero(np.diff(cycles) > 0)
    targets = (cycles[index] + 1) * 2 * math.pi
    fraction = (targets - psi[index]) / (psi[index + 1] - psi[index])
    return time[index] + fraction * (time[index + 1] - time[index]), targets


def lock_time(time, theta, run_end, floor=measure.LOCK_ORDER):
    # the latest lock start over the rings by the lock bench's criterion, or the run's length when
    # a ring never locks
    time = np.asarray(time, dtype=float)
    theta = np.asarray(theta, dtype=float)
    edges, psi = averager_edges(time, theta)
    rings = np.stack([np.interp(edges, time, theta[:, ring]) for ring in range(theta.shape[1])], axis=1)
    start = measure.lock_start(edges, psi, rings, floor)
    return run_end if start is None else start


# scoring

def fit(dom, dots):
    dom = np.asarray(dom, dtype=float)
    dots = np.asarray(dots, dtype=float)
    if dom.shape != dots.shape or dom.size < 3:
        raise KuramotoError("a fit needs one DOM a case and at least three cases")
    if not np.all(np.isfinite(dom)):
        raise KuramotoError("a DOM is not finite")
    total = np.sum((dom - dom.mean()) ** 2)
    slope, intercept = np.polyfit(dots, dom, 1)
    r2 = 1 - np.sum((dom - (slope * dots + intercept)) ** 2) / total if total > 0 else math.nan
    return {"r2": float(r2), "slope": float(slope),
            "span": float(dom[np.argmax(dots)] - dom[np.argmin(dots)])}


def worst(values):
    # the least finite value and its index; nan counts as the worst of all
    try:
        return measure.worst_ring(values)
    except measure.MeasureError as error:
        raise KuramotoError(str(error)) from None


# runs

class Corner:
    # one corner's curves, settings and temperature, and the batches that the model runs there
    def __init__(self, name, curves, settings, temp):
        self.name, self.curves, self.settings, self.temp = name, curves, settings, temp
        self.dt = settings["step_ps"] * 1e-12
        self.count = settings["harmonics"]
        self.margin = math.radians(settings["antiphase_margin_deg"])
        self.tau = settings["tau_ns"] * 1e-9

    def start(self, coupling_code, in_phase=False):
        entry = self.curves[coupling_code]
        if in_phase:
            first = int(np.argmin(entry["phase"] % (2 * math.pi)))
            states = np.full(RINGS, first)
        else:
            counts, _ = choose_placement(entry["phase"], self.settings["pattern"], self.margin)
            states = ring_states(entry["phase"], counts)
        return entry["phase"][states], float(np.sum(entry["park"][states]))

    def mismatch(self, draws):
        # fixed-seed draws of every ring's relative frequency error; draw 0 is the nominal ring
        rng = np.random.default_rng(self.settings["seed"])
        spread = self.curves["spread"]
        values = rng.standard_normal((draws, RINGS)) * spread
        return np.vstack([np.zeros((1, RINGS)), values])

    def batch(self, items):
        # items: (coupling code, codes of the 26 rings, relative frequency errors, in_phase, coupled)
        omega, theta, strength, mean, harmonics, gain, park = [], [], [], [], [], [], []
        for coupling_code, codes, errors, in_phase, coupled in items:
            f = ring_frequency(self.curves, coupling_code, codes) * (1 + np.asarray(errors))
            start, parked = self.start(coupling_code, in_phase)
            level, waves = ring_wave(self.curves, coupling_code, codes, self.count)
            omega.append(2 * math.pi * f)
            theta.append(start)
            strength.append(coupling_strength(self.curves, coupling_code) if coupled else 0.0)
            mean.append(level)
            harmonics.append(waves)
            gain.append(averager_gain(self.curves[coupling_code], self.settings["external_ff"]))
            park.append(parked)
        return (np.array(omega), np.array(theta), np.array(strength), np.array(mean), np.array(harmonics),
                np.array(gain), np.array(park))

    def run(self, items, end, samples, record=False, detector=True):
        omega, theta, strength, mean, harmonics, gain, park = self.batch(items)
        steps = int(round(end / self.dt))
        indices = [int(round(sample / self.dt)) for sample in samples]
        unit = Detector(self.settings, self.temp, (len(items),), self.dt) if detector else None
        result = simulate(omega, theta, strength, mean, harmonics, gain, park, self.tau, unit, self.dt, steps,
                          indices, record)
        result["time"] = np.arange(steps + 1) * self.dt
        return result

    def lock(self, draws=0):
        # equal codes at mid coupling, nominal and with each mismatch draw
        code = self.settings["lock_coupling"]
        end = self.settings["lock_run_ns"] * 1e-9
        errors = self.mismatch(draws)
        items = [(code, np.full(RINGS, self.settings["lock_code"]), error, False, True) for error in errors]
        samples = [index * 1e-9 for index in range(int(self.settings["lock_run_ns"]) + 1)]
        result = self.run(items, end, samples, record=True, detector=False)
        times = [lock_time(result["time"], result["theta"][:, item], end) for item in range(len(items))]
        return {"samples": samples, "r": result["r"], "lock_ns": [value * 1e9 for value in times],
                "r_end": order_parameter(result["theta"][-1])}


def case_codes(case_list, scale=None):
    # the file's own codes, or the pixel map at another scale
    return [np.asarray(case["codes"] if scale is None else cases.codes_for(case["x"], case["w"], scale), dtype=float)
            for case in case_list]


def score_cases(corner, coupling_code, codes, samples, draws=0, in_phase=False, coupled=True):
    # DOM of every case at each sample time: shape (draws + 1, samples, cases)
    errors = corner.mismatch(draws)
    items = [(coupling_code, row, error, in_phase, coupled) for error in errors for row in codes]
    result = corner.run(items, max(samples), samples)
    shape = (len(errors), len(codes))
    return {key: result[key].reshape((len(samples),) + shape).transpose(1, 0, 2) for key in ("dom", "r", "held")}


# commands

def load_corners(settings, curves_path, limits_path, names=CORNERS):
    curves = read_curves(curves_path, names)
    limits = corner_table(limits_path)
    return [Corner(name, curves[name], settings, limits[name]["temp"]) for name in names]


def chosen(path=schematic.SIZES):
    table = tomlfile.read(path, KuramotoError).get("dom")
    if not isinstance(table, dict):
        raise KuramotoError(f"{path}: no [dom] table; run `python3 -m caslock kuramoto study`")
    for key in ("coupling", "scale", "sample_ns"):
        if key not in table:
            raise KuramotoError(f"{path}: [dom] has no key '{key}'")
    return table


def read_case_file(path):
    try:
        return cases.read_cases(path)
    except cases.CasesError as error:
        raise KuramotoError(str(error)) from None


def run_score(args):
    settings = read_settings(args.settings)
    case_list, _ = read_case_file(args.cases)
    choice = chosen(args.sizes) if None in (args.coupling, args.sample_ns) else {}
    coupling_code = args.coupling if args.coupling is not None else int(choice["coupling"])
    sample = (args.sample_ns if args.sample_ns is not None else float(choice["sample_ns"])) * 1e-9
    dots = np.array([case["dot"] for case in case_list])
    for corner in load_corners(settings, args.curves, args.limits, args.corners):
        lock = corner.lock()
        print(f"[{corner.name}]")
        for time, value in zip(lock["samples"], lock["r"][:, 0]):
            print(f"r_{time * 1e9:.0f}ns = {value:.4f}")
        print(f"lock_ns = {lock['lock_ns'][0]:.3f}")
        result = score_cases(corner, coupling_code, case_codes(case_list), [sample],
                             args.draws, coupled=True)
        for draw in range(args.draws + 1):
            dom = result["dom"][draw, 0]
            figures = fit(dom, dots)
            label = "" if draw == 0 else f"_draw{draw}"
            if draw == 0:
                for case, value, order in zip(case_list, dom, result["r"][0, 0]):
                    print(f"dom_{case['name']}_mv = {value * 1e3:.3f}  (dot {case['dot']:+.3f}, r {order:.3f})")
            print(f"r2{label} = {figures['r2']:.4f}")
            print(f"span{label}_mv = {figures['span'] * 1e3:.3f}")
        print()


def study_grid(corner, case_list, settings, draws):
    samples = [value * 1e-9 for value in settings["sample_ns"]]
    dots = np.array([case["dot"] for case in case_list])
    grid = {}
    for coupling_code in settings["couplings"]:
        for scale in settings["scales"]:
            codes = case_codes(case_list, scale)
            dom = score_cases(corner, coupling_code, codes, samples, draws)["dom"]
            grid[(coupling_code, scale)] = [[fit(dom[draw, index], dots) for index in range(len(samples))]
                                            for draw in range(draws + 1)]
    return grid


def choose(grids, settings):
    # the point whose least R2 over the corners (nominal, and the mean over the draws) is greatest,
    # with a rising DOM whose span clears the floor at every corner
    floor = settings["span_floor_mv"] * 1e-3
    best = None
    for (coupling_code, scale) in next(iter(grids.values())):
        for index, sample in enumerate(settings["sample_ns"]):
            scores, usable = [], True
            for grid in grids.values():
                fits = grid[(coupling_code, scale)]
                nominal = fits[0][index]
                if not (nominal["slope"] > 0 and nominal["span"] >= floor and math.isfinite(nominal["r2"])):
                    usable = False
                    break
                drawn = [fits[draw][index]["r2"] for draw in range(1, len(fits))] or [nominal["r2"]]
                scores += [nominal["r2"], float(np.mean(drawn))]
            if not usable:
                continue
            score, _ = worst(scores)
            if best is None or score > best[0] + 1e-12:
                best = (score, coupling_code, scale, sample)
    if best is None:
        raise KuramotoError(f"no point of the study has a rising DOM with a span of {settings['span_floor_mv']} mV "
                            "at every corner")
    return best


def corner_study(corner, case_list, settings):
    # every point of the grid at one corner, nominal and over the draws
    draws = settings["draws"]
    grid = study_grid(corner, case_list, settings, draws)
    lock = corner.lock(draws)
    return corner.name, grid, lock


def summary(fits):
    nominal = fits[0]
    drawn = [entry["r2"] for entry in fits[1:]]
    least, index = worst(drawn) if drawn else (nominal["r2"], -1)
    return {"r2": nominal["r2"], "span_mv": nominal["span"] * 1e3, "slope_mv": nominal["slope"] * 1e3,
            "r2_mean": float(np.mean(drawn)) if drawn else nominal["r2"], "r2_worst": least,
            "worst_draw": index + 1}


def starts(corner, case_list, settings, coupling_code, scale, sample):
    # the spread start against every ring in one state, with the bank's coupling and without it
    dots = np.array([case["dot"] for case in case_list])
    codes = case_codes(case_list, scale)
    figures = {}
    for label, in_phase, coupled in (("in_phase", True, True), ("in_phase_uncoupled", True, False),
                                     ("spread_uncoupled", False, False)):
        dom = score_cases(corner, coupling_code, codes, [sample], settings["draws"], in_phase, coupled)
        figures[label] = summary([fit(dom["dom"][draw, 0], dots) for draw in range(dom["dom"].shape[0])])
    return figures


def run_study(args):
    settings = read_settings(args.settings)
    case_list, _ = read_case_file(args.cases)
    corners = load_corners(settings, args.curves, args.limits, args.corners)
    with ProcessPoolExecutor(max_workers=len(corners)) as pool:
        found = list(pool.map(corner_study, corners, [case_list] * len(corners), [settings] * len(corners)))
    grids = {name: grid for name, grid, _ in found}
    locks = {name: lock for name, _, lock in found}
    score, coupling_code, scale, sample = choose(grids, settings)

    lines = [f"# Written by `{args.command_line}`; do not edit by hand, rerun the command.",
             f"# The phase model over {len(case_list)} cases of {schematic.describe(args.cases)} at every point",
             f"# of the grid of {schematic.describe(args.settings)}, with the curves of "
             f"{schematic.describe(args.curves)}.", ""]
    choice = {"coupling": coupling_code, "scale": scale, "sample_ns": sample, "score": score,
              "span_floor_mv": settings["span_floor_mv"], "draws": settings["draws"]}
    write_table(lines, "choice", choice)
    chosen_table = {}
    index = settings["sample_ns"].index(sample)
    for name in grids:
        corner = next(item for item in corners if item.name == name)
        point = summary([draw[index] for draw in grids[name][(coupling_code, scale)]])
        point.update({f"{label}_{key}": value for label, figures in
                      starts(corner, case_list, settings, coupling_code, scale, sample * 1e-9).items()
                      for key, value in figures.items() if key in ("r2", "r2_worst", "r2_mean", "span_mv")})
        lock = locks[name]
        point["lock_ns"] = lock["lock_ns"][0]
        point["lock_worst_ns"] = max(lock["lock_ns"][1:]) if len(lock["lock_ns"]) > 1 else lock["lock_ns"][0]
        point["lock_r_end"] = [float(value) for value in lock["r_end"]]
        point["lock_draws_ns"] = [float(value) for value in lock["lock_ns"]]
        point["lock_r"] = [float(value) for value in lock["r"][:, 0]]
        chosen_table[name] = point
        table = {"sample_ns": settings["sample_ns"]}
        for code in settings["couplings"]:
            for value in settings["scales"]:
                fits = grids[name][(code, value)]
                key = f"cc{code}_s{value:g}".replace(".", "p")
                table[key] = {
                    "r2": [entry["r2"] for entry in fits[0]],
                    "r2_mean": [float(np.mean([fits[draw][item]["r2"] for draw in range(1, len(fits))]))
                                for item in range(len(settings["sample_ns"]))],
                    "r2_worst": [worst([fits[draw][item]["r2"] for draw in range(1, len(fits))])[0]
                                 for item in range(len(settings["sample_ns"]))],
                    "span_mv": [entry["span"] * 1e3 for entry in fits[0]],
                }
        write_table(lines, f"grid.{name}", table)
    for name, point in chosen_table.items():
        write_table(lines, f"chosen.{name}", point)
    Path(args.output).write_text("\n".join(line for line in lines).rstrip() + "\n")
    write_dom(args.sizes, choice, chosen_table, args.command_line)
    print(f"chose coupling code {coupling_code}, scale {scale:g}, sample at {sample:g} ns (least R2 {score:.3f})")
    for name, point in chosen_table.items():
        print(f"{name}: R2 {point['r2']:.3f}, mean over draws {point['r2_mean']:.3f}, worst draw "
              f"{point['r2_worst']:.3f}, span {point['span_mv']:.1f} mV, lock {point['lock_ns']:.2f} ns")
    print(f"wrote {args.output} and [dom] of {args.sizes}")


def write_dom(path, choice, chosen_table, command):
    # the [dom] table of design/sizes.toml, with one R2 figure set a corner; the rest of the file stays
    path = Path(path)
    lines = [DOM_MARK + f" `{command}`; do not edit by hand, rerun it.", "[dom]",
             f"coupling = {choice['coupling']}", f"scale = {choice['scale']!r}", f"sample_ns = {choice['sample_ns']!r}",
             ""]
    for name, point in chosen_table.items():
        lines += [f"[dom.{name}]"] + [f"{key} = {toml_value(point[key])}" for key in
                                      ("r2", "r2_mean", "r2_worst", "worst_draw", "span_mv", "lock_ns")] + [""]
    path.write_text(tomlfile.with_block(path.read_text(), "dom", "\n".join(lines)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caslock kuramoto")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("curves", help="write the measured ring curves from signoff sim runs")
    writer.add_argument("--fcode", required=True, help="fcode_cell run folder, with {corner}")
    writer.add_argument("--phases", required=True, help="phases_cell run folder, with {corner}")
    writer.add_argument("--curves", required=True, help="curves_cell run folder, with {corner}")
    writer.add_argument("--spread", required=True, help="values.csv of a signoff run with fspread")
    writer.add_argument("--corners", nargs="+", default=list(CORNERS))
    writer.add_argument("--predictions", default=str(measure.PREDICTIONS))
    writer.add_argument("--sizes", default=str(schematic.SIZES))
    writer.add_argument("--wiring", default=str(size.WIRING))
    writer.add_argument("--limits", default=str(measure.LIMITS))
    writer.add_argument("--cache", default=str(CACHE))
    writer.add_argument("--output", default=str(CURVES))

    score = commands.add_parser("score", help="score a case file at each corner")
    score.add_argument("--cases", default=str(CASES))
    score.add_argument("--coupling", type=int, default=None, help="coupling code ([dom] of design/sizes.toml)")
    score.add_argument("--sample-ns", type=float, default=None, help="sample time ([dom] of design/sizes.toml)")
    score.add_argument("--draws", type=int, default=0, help="mismatch draws besides the nominal rings")
    score.add_argument("--corners", nargs="+", default=list(CORNERS))
    score.add_argument("--settings", default=str(SETTINGS))
    score.add_argument("--curves", default=str(CURVES))
    score.add_argument("--sizes", default=str(schematic.SIZES))
    score.add_argument("--limits", default=str(measure.LIMITS))

    study = commands.add_parser("study", help="choose the DOM coupling code, code scale and sample time")
    study.add_argument("--cases", default=str(CASES))
    study.add_argument("--corners", nargs="+", default=list(CORNERS))
    study.add_argument("--settings", default=str(SETTINGS))
    study.add_argument("--curves", default=str(CURVES))
    study.add_argument("--sizes", default=str(schematic.SIZES))
    study.add_argument("--limits", default=str(measure.LIMITS))
    study.add_argument("--output", default=str(STUDY))

    args = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    args.command_line = "python3 -m caslock kuramoto " + " ".join(words)
    try:
        if args.command == "curves":
            print(f"wrote {write_curves(args)}")
        elif args.command == "study":
            run_study(args)
        else:
            run_score(args)
    except (KuramotoError, kit.KitError, schematic.SchematicError) as error:
        sys.exit(f"caslock kuramoto: {error}")


if __name__ == "__main__":
    main()
