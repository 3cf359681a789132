import math

import numpy as np

from caslock import characterise, kit
from caslock.bias_filter import FilterError, rppd_resistance
from caslock.measure import MeasureError, read_wave, rising_crossings, swing_level

RINGS = 26
MID_CODE = 4
CODES = range(1, 8)
LOCK_CYCLES = 1.13

# phase response of n_0: charge impulses spread over one cycle of the settled ring
IMPULSE_START = 7e-9
IMPULSE_WIDTH = 10e-12
IMPULSE_STOP = 16e-9
IMPULSE_STEP = 2e-12
# edges compared between the reference run and each impulse run
COMPARE_FROM = 10e-9
SETTLED_FROM = 5e-9
MIN_EDGES = 4

AC_SPAN = (3e8, 3e9)
BANK_NETS = {"avg", "x_0", "x_1", "x_2"}
AC_POINTS = 200


class CouplingError(Exception):
    pass


# phase response

def phase_harmonic(phases, shifts):
    # g(x) = g0 + Re(c1 exp(jx)) by least squares over the impulse phases; returns c1 in rad/C
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.size < 4:
        raise CouplingError("the phase response needs at least four impulses of phase and shift")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise CouplingError("the phase response holds a value that is not finite")
    spread = np.ptp(np.mod(phases, 2 * math.pi))
    if spread < math.pi:
        raise CouplingError(f"the impulses span {math.degrees(spread):.0f} degrees of the cycle, at least 180 needed")
    basis = np.column_stack([np.ones_like(phases), np.cos(phases), np.sin(phases)])
    (_, real, imaginary), *_ = np.linalg.lstsq(basis, shifts, rcond=None)
    return complex(real, -imaginary)


def half_width_hz(harmonic, current):
    # Adler's half width of the locking range for a sine current of amplitude |current| into n_0
    return abs(harmonic) * abs(current) / (4 * math.pi)


def fundamental(time, value, period):
    # amplitude of the first harmonic over the whole cycles at the end of the record
    cycles = math.floor((time[-1] - time[0]) / period)
    if cycles < 2:
        raise CouplingError("fewer than two cycles to take the fundamental from")
    start = time[-1] - cycles * period
    inside = time >= start
    t, v = time[inside], value[inside]
    return float(abs(2 * np.trapezoid(v * np.exp(-2j * math.pi * t / period), t) / (t[-1] - t[0])))


# the averager of the array

def bench_source(transfer, cell, external, amplitude, rings=RINGS):
    # Thevenin of the other rings' banks and the averager's own capacitance, seen from one cell's
    # avg port, with every ring locked in phase at a fundamental of amplitude on n_0; the bias
    # resistor stays outside, as in the bench
    others = rings - 1
    admittance = others * cell + external
    if abs(admittance) == 0:
        raise CouplingError("the averager has no admittance")
    return others * transfer * amplitude / admittance, 1 / admittance


def injected_current(transfer, cell, source, impedance, bias_ohm):
    # short-circuit current into n_0 from the source behind its impedance, with the cell's own
    # avg port and the bias resistor on the averager
    grip = 1 / impedance
    return transfer * source * grip / (grip + cell + 1 / bias_ohm)


def series_rc(impedance, freq):
    # the series resistor and capacitor that give the impedance at freq
    if impedance.imag >= 0:
        raise CouplingError(f"the averager's source impedance {impedance:.4g} ohm is not capacitive")
    return impedance.real, -1 / (2 * math.pi * freq * impedance.imag)


def coupling_figures(harmonic, freq, amplitude, transfer, cell, external, bias_ohm, rings=RINGS):
    source, impedance = bench_source(transfer, cell, external, amplitude, rings)
    current = injected_current(transfer, cell, source, impedance, bias_ohm)
    width = half_width_hz(harmonic, current)
    resistance, capacitance = series_rc(impedance, freq)
    k = width / freq
    return {"k_w0": k, "lockrange_mhz": width / 1e6, "drive_amp_v": abs(source),
            "drive_r_ohm": resistance, "drive_c_ff": capacitance * 1e15,
            "injected_ua": abs(current) * 1e6, "lock_cycles": lock_cycles(k), "lock_ns": lock_ns(k, freq)}


def lock_cycles(k):
    if not k > 0:
        raise CouplingError("no coupling: K/w0 is not positive")
    return LOCK_CYCLES / k


def lock_ns(k, freq):
    return lock_cycles(k) / freq * 1e9


# decks

def bank_ac_deck(corner, sizes, wiring, code):
    # two copies of the bank at the coupling code: one driven from n_0 with avg held, for the
    # transfer admittance, and one driven from avg with n_0 held, for the cell's own avg port
    vdd = corner["vdd"]
    lines = [f"* coupling bank of osc_cell at code {code}, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    level = vdd - 0.1
    for mark, (ring_ac, avg_ac) in (("t", (1, 0)), ("c", (0, 1))):
        lines += [f"Vn{mark} n_0{mark} 0 dc {vdd / 2:.6g} ac {ring_ac}",
                  f"Va{mark} avg{mark} 0 dc {level:.6g} ac {avg_ac}"]
        lines += characterise.bank_lines(sizes, code, ring=f"n_0{mark}", avg=f"avg{mark}", mark=mark)
        # the extracted wiring of the averager and the inner nodes, everything else held
        for index, ((first, second), value) in enumerate(sorted(wiring.items())):
            if not {first, second} & BANK_NETS:
                continue
            ends = [f"{net}{mark}" if net in BANK_NETS or net == "n_0" else "vss" for net in (first, second)]
            if ends[0] != ends[1]:
                lines.append(f"Cw{mark}{index} {ends[0]} {ends[1]} {value * 1e-15:.6g}")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {AC_POINTS} {AC_SPAN[0]:.6g} {AC_SPAN[1]:.6g}",
        "wrdata bank.txt i(vat) i(vac)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_bank_ac(path):
    # the transfer admittance n_0 to avg and the cell's avg-port admittance, against frequency
    try:
        values = read_wave(path, ("frequency", "i(vat)", "i(vat)", "i(vac)", "i(vac)"))
    except MeasureError as error:
        raise CouplingError(str(error)) from None
    freq = values[0]
    # a source current flows into its plus node: the bank delivers i(vat), and vac delivers -i(vac)
    transfer = values[1] + 1j * values[2]
    cell = -(values[3] + 1j * values[4])
    return freq, transfer, cell


def admittance_at(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise CouplingError(f"{at / 1e9:.3f} GHz lies outside the bank's AC sweep")
    return complex(np.interp(at, freq, values.real), np.interp(at, freq, values.imag))


def ring_drive_deck(corner, sizes, wiring, current, code, resistance, capacitance, bias_ohm, impulse=None):
    # the ring of osc_cell with its avg port on the averager's source impedance held at its DC
    # level, and optionally a charge impulse (time, charge) into n_0
    vdd = corner["vdd"]
    level = vdd - 0.1
    lines = [f"* ring of osc_cell on {current * 1e6:.4g} uA at coupling code {code}, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Iring vdd vr {current:.6g}",
        f"Vsrc src 0 {level:.6g}",
        f"Rsrc src srcm {max(resistance, 1e-3):.6g}",
        f"Csrc srcm avg {capacitance:.6g}",
        f"Rbias src avg {bias_ohm:.6g}",
        f"Vtrig trig 0 pwl(0 0 {characterise.RING_TRIG:.6g} 0 {characterise.RING_TRIG + 20e-12:.6g} {vdd})",
        f"Vtrigb trigb 0 pwl(0 {vdd} {characterise.RING_TRIG:.6g} {vdd} {characterise.RING_TRIG + 20e-12:.6g} 0)",
    ]
    lines += [f"Vicb{stage} icb_{stage} 0 {0 if bit else vdd}" for stage, bit in enumerate(characterise.IC_PATTERN)]
    lines += characterise.ring_core(sizes, code)
    lines += characterise.wiring_lines(wiring)
    if impulse:
        start, charge = impulse
        lines.append(f"Iimp 0 n_0 pulse(0 {charge / IMPULSE_WIDTH:.6g} {start:.6g} 1p 1p "
                     f"{IMPULSE_WIDTH - 1e-12:.6g} 1)")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {IMPULSE_STEP:.6g} {IMPULSE_STOP:.6g}",
        "wrdata ring.txt v(n_0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_edges(path):
    try:
        time, ring = read_wave(path, ("time", "v(n_0)"))
    except MeasureError as error:
        raise CouplingError(str(error)) from None
    try:
        level = swing_level(path, time, ring, SETTLED_FROM, time[-1], "v(n_0)")
    except MeasureError as error:
        raise CouplingError(str(error)) from None
    edges = rising_crossings(time, ring, level)
    if np.count_nonzero(edges >= COMPARE_FROM) < MIN_EDGES:
        raise CouplingError(f"{path}: fewer than {MIN_EDGES} rising edges after {COMPARE_FROM * 1e9:g} ns")
    return time, ring, edges


def impulse_times(edges, points):
    # one cycle of the settled ring from its edge nearest IMPULSE_START
    settled = edges[edges >= SETTLED_FROM]
    period = float(np.mean(np.diff(settled)))
    base = float(settled[np.argmin(np.abs(settled - IMPULSE_START))])
    return period, base, [base + index * period / points for index in range(points)]


def phase_shifts(reference, perturbed, period, charge):
    # rad/C: the lasting shift of the late edges, an earlier edge being a phase advance
    late = reference[reference >= COMPARE_FROM]
    shifted = perturbed[perturbed >= COMPARE_FROM - period / 2]
    count = min(late.size, shifted.size)
    if count < MIN_EDGES:
        raise CouplingError("too few late edges to compare")
    offsets = shifted[:count] - late[:count]
    if np.ptp(offsets) > period / 4:
        raise CouplingError("the impulse run's late edges do not pair with the reference run's")
    return -2 * math.pi * float(np.mean(offsets)) / period / charge


def characterise_coupling(corner_list, sizes, wiring, operating, codes, spec, cache):
    # for each corner and coupling code: the bank's admittances, the ring on the averager's
    # source impedance and its phase response at n_0
    points, charge = spec["impulse_points"], spec["impulse_fc"] * 1e-15
    bias = spec["avg_bias_kohm"] * 1e3
    keys, jobs = [], []
    for corner in corner_list:
        for code in codes:
            keys.append((corner["name"], code))
            jobs.append(lambda text=bank_ac_deck(corner, sizes, wiring, code): kit.cached_run(text, cache, "bank.txt"))
    banks = {key: read_bank_ac(folder / "bank.txt") for key, folder in zip(keys, kit.run_all(jobs))}

    # the ring on the averager's source impedance, taken at the frequency with the bank off, which
    # moves its capacitance little
    sources, jobs, keys = {}, [], []
    for corner in corner_list:
        name = corner["name"]
        current, guess = operating[name]
        for code in codes:
            freq, transfer, cell = banks[(name, code)]
            external = 2j * math.pi * guess * spec["avg_external_ff"] * 1e-15
            _, impedance = bench_source(admittance_at(freq, transfer, guess), admittance_at(freq, cell, guess),
                                        external, 1.0)
            resistance, capacitance = series_rc(impedance, guess)
            sources[(name, code)] = (resistance, capacitance)
            text = ring_drive_deck(corner, sizes, wiring, current, code, resistance, capacitance, bias)
            keys.append((name, code))
            jobs.append(lambda text=text: kit.cached_run(text, cache, "ring.txt"))
    references = {key: read_edges(folder / "ring.txt") for key, folder in zip(keys, kit.run_all(jobs))}

    jobs, keys, schedules = [], [], {}
    for corner in corner_list:
        name = corner["name"]
        for code in codes:
            _, _, edges = references[(name, code)]
            period, base, times = schedules[(name, code)] = impulse_times(edges, points)
            resistance, capacitance = sources[(name, code)]
            for index, start in enumerate(times):
                text = ring_drive_deck(corner, sizes, wiring, operating[name][0], code, resistance, capacitance, bias,
                                       impulse=(start, charge))
                keys.append((name, code, index))
                jobs.append(lambda text=text: kit.cached_run(text, cache, "ring.txt"))
    folders = dict(zip(keys, kit.run_all(jobs)))

    data = {}
    for corner in corner_list:
        name = corner["name"]
        for code in codes:
            time, ring, edges = references[(name, code)]
            period, base, times = schedules[(name, code)]
            shifts = []
            for index, start in enumerate(times):
                _, _, perturbed = read_edges(folders[(name, code, index)] / "ring.txt")
                shifts.append(phase_shifts(edges, perturbed, period, charge))
            phases = [2 * math.pi * (start + IMPULSE_WIDTH / 2 - base) / period for start in times]
            freq, transfer, cell = banks[(name, code)]
            f0 = 1 / period
            data[(name, code)] = {
                "freq": f0, "harmonic": phase_harmonic(phases, shifts), "shifts": shifts, "phases": phases,
                "amplitude": fundamental(time[time >= SETTLED_FROM], ring[time >= SETTLED_FROM], period),
                "transfer": admittance_at(freq, transfer, f0), "cell": admittance_at(freq, cell, f0),
                "external": 2j * math.pi * f0 * spec["avg_external_ff"] * 1e-15, "bias_ohm": bias,
            }
    return data


def figures(entry, rings=RINGS):
    return coupling_figures(entry["harmonic"], entry["freq"], entry["amplitude"], entry["transfer"],
                            entry["cell"], entry["external"], entry["bias_ohm"], rings)



# the averager's bias resistor

def rppd_length(table, width, resistance, step):
    # the length of an rppd of this width with the resistance at the corner of the table, on the
    # grid of step; heads and body as bias_filter.rppd_resistance takes them
    try:
        short = float(rppd_resistance(table, width, 0.0))
        slope = float(rppd_resistance(table, width, 1.0)) - short
    except FilterError as error:
        raise CouplingError(str(error)) from None
    if not slope > 0:
        raise CouplingError(f"an rppd of {width:g} um width does not grow with its length")
    length = (resistance - short) / slope
    if not length >= step:
        raise CouplingError(f"{resistance:.0f} ohm needs an rppd of {width:g} um shorter than {step:g} um")
    return round(round(length / step) * step, 6)


def averager_figures(resistance, capacitance, step_v, sample, freq):
    # the averager recovers from its release step through its rppd alone while trig is high, and
    # the rppd shunts the mean field by |jwRC / (1 + jwRC)| at the ring frequency
    tau = resistance * capacitance
    wrc = 2 * math.pi * freq * tau
    return {"tau_ns": tau * 1e9, "avg_level_mv": step_v * math.exp(-sample / tau) * 1e3,
            "k_loss_pct": (1 - wrc / math.hypot(1, wrc)) * 100}
