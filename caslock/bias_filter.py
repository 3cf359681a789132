import math

import numpy as np

# the bench's bias line: the generator's diode behind a wire, this cell, a reference cell and a
# stand-in of the array's other cells
WIRE_OHM = 100.0
OTHER_CELLS = 24
SETTLE_STEP = 5e-12
TAIL_STEP = 50e-12
HORIZON = 400e-9
TOLERANCE_CODES = 0.1


class FilterError(Exception):
    pass


# attenuation

def transfer(r1, y1, r2, y2):
    # v(vg) / v(vbias) of R1 into Y1, then R2 into Y2
    return 1.0 / ((1 + r1 * y1) * (1 + r2 * y2) + r1 * y2)


def attenuation_db(r1, y1, r2, y2):
    return -20 * np.log10(np.abs(transfer(r1, y1, r2, y2)))


def time_constants(r1, c1, r2, c2):
    # the two time constants of the ladder with its input held, slower first
    product = r1 * c1 * r2 * c2
    total = r1 * c1 + r2 * c2 + r1 * c2
    spread = np.sqrt(total ** 2 - 4 * product)
    return (total + spread) / 2, (total - spread) / 2


# settling of the stepped cell

def line_network(cell, other, diode_ohm, diode_pf, wire_ohm=WIRE_OHM, others=OTHER_CELLS):
    # nodes: diode, line, then filter node and gate of the stepped cell, the reference cell and
    # the stand-in of the others; cell and other are (r1, c1, r2, c2) in ohm and farad
    for name, values in (("stepped cell", cell), ("other cells", other)):
        if len(values) != 4 or not all(math.isfinite(value) and value > 0 for value in values):
            raise FilterError(f"the {name} need positive r1, c1, r2 and c2, not {values!r}")
    if not (diode_ohm > 0 and diode_pf >= 0 and wire_ohm > 0 and others >= 1):
        raise FilterError("the bias line needs a positive diode resistance, wire and count of cells")
    size = 8
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def resistor(a, b, ohm):
        value = 1.0 / ohm
        conductance[a, a] += value
        if b is not None:
            conductance[b, b] += value
            conductance[a, b] -= value
            conductance[b, a] -= value

    resistor(0, None, diode_ohm)
    capacitance[0, 0] += diode_pf * 1e-12
    resistor(0, 1, wire_ohm)
    ladders = ((2, cell, 1), (4, other, 1), (6, other, others))
    for node, (r1, c1, r2, c2), count in ladders:
        resistor(1, node, r1 / count)
        capacitance[node, node] += c1 * count
        resistor(node, node + 1, r2 / count)
        capacitance[node + 1, node + 1] += c2 * count
    return conductance, capacitance


def integrate(conductance, capacitance, time, current, node=3, step=SETTLE_STEP,
              tail=TAIL_STEP, horizon=HORIZON):
    # trapezoidal steps of C dv/dt = -G v + i, with the kick's current into the stepped gate,
    # resampled on a fine grid while it flows and on a coarse one after it
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise FilterError("the kick needs rising times with one current each")
    if not np.all(np.isfinite(current)):
        raise FilterError("the kick holds a current that is not finite")
    if horizon <= time[-1]:
        raise FilterError("the settling horizon lies inside the kick")
    fine = np.arange(time[0], time[-1], step)
    coarse = np.arange(fine[-1] + tail, time[0] + horizon, tail)
    grid = np.concatenate([fine, coarse])
    drive = np.concatenate([np.interp(fine, time, current), np.zeros(coarse.size)])

    size = conductance.shape[0]
    voltages = np.zeros((grid.size, size))
    state = np.zeros(size)
    steps = {}
    for index in range(1, grid.size):
        delta = grid[index] - grid[index - 1]
        key = round(delta / 1e-15)
        if key not in steps:
            left = capacitance / delta + conductance / 2
            right = capacitance / delta - conductance / 2
            steps[key] = (np.linalg.inv(left), right)
        inverse, right = steps[key]
        source = np.zeros(size)
        source[node] = (drive[index] + drive[index - 1]) / 2
        state = inverse @ (right @ state + source)
        voltages[index] = state
    return grid, voltages


def settle_time(time, error, tolerance, start):
    # time from start after which the error stays within the tolerance; an error still outside
    # it at the end is undecided and fails
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    if not tolerance > 0:
        raise FilterError(f"a tolerance of {tolerance!r} is not positive")
    if time.size < 2 or error.shape != time.shape:
        raise FilterError("the settling needs one error for each time")
    if error[-1] > tolerance:
        raise FilterError(f"the gate is still {error[-1] * 1e3:.3f} mV off at {time[-1] * 1e9:.0f} ns, "
                          f"outside the {tolerance * 1e3:.3f} mV of {TOLERANCE_CODES:g} code")
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolated to where the error comes back inside
    before, after = error[last], error[last + 1]
    crossed = time[last] + (time[last + 1] - time[last]) * (before - tolerance) / (before - after)
    return float(max(0.0, crossed - start))


def stepped_error(time, voltages):
    # the stepped gate against the reference gate on the same line
    return voltages[:, 3] - voltages[:, 5]


def predicted_settling(cell, other, line, kick_time, kick_current, step_time, tolerance):
    conductance, capacitance = line_network(cell, other, *line)
    grid, voltages = integrate(conductance, capacitance, kick_time, kick_current)
    return settle_time(grid, stepped_error(grid, voltages), tolerance, step_time)


# rppd

def rppd_resistance(table, width, length):
    # an rppd is its heads and a body that grows with its length, so two lengths a width give
    # every length
    points = sorted(key[1] for key in table if key[0] == width)
    if len(points) < 2:
        raise FilterError(f"no rppd of {width:g} um width was characterised at two lengths")
    short, long = points[0], points[-1]
    slope = (table[(width, long)] - table[(width, short)]) / (long - short)
    return table[(width, short)] + slope * (np.asarray(length, dtype=float) - short)


# the ladder's sizing

SETTLE_FREQUENCY = 1e7
# ladders within this fraction of the shortest slower time constant count as equal, and the
# smallest of them is taken
TIE = 0.005


def admittance_at(freq, admittance, at):
    # conductance and capacitance interpolated in log frequency
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise FilterError(f"{at / 1e9:.4g} GHz lies outside the characterised {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    omega = 2 * np.pi * freq
    log = np.log(freq)
    conductance = np.interp(math.log(at), log, admittance.real)
    capacitance = np.interp(math.log(at), log, admittance.imag / omega)
    return complex(conductance, 2 * math.pi * at * capacitance)


def capacitance_at(freq, admittance, at=SETTLE_FREQUENCY):
    return admittance_at(freq, admittance, at).imag / (2 * math.pi * at)


def lengths(spec):
    low, high, step = spec["rppd_length_min"], spec["rppd_length_max"], spec["rppd_length_step"]
    count = int(math.floor((high - low) / step + 1e-9))
    return np.round(low + step * np.arange(count + 1), 4)


def size_ladder(spec, corners, closest_ok=False):
    # every R1, R2 and C1 count of the grid: at least the attenuation at every corner at its
    # lowest ring frequency, with the shortest slower time constant over the corners
    least = spec["attenuation_min_db"] + spec["margin_db"]
    unit_area = spec["c1_w"] * spec["c1_l"] * spec["c1_ng"]
    most = int(math.floor(spec["c1_area_max_um2"] / unit_area + 1e-9))
    if most < 1:
        raise FilterError(f"one gate capacitor device of {unit_area:g} um2 exceeds the C1 area bound of "
                          f"{spec['c1_area_max_um2']:g} um2")
    grid = lengths(spec)
    widths = list(spec["rppd_widths"])
    names = list(corners)

    # resistors of the grid and the elements at each corner
    options = [(width, length) for width in widths for length in grid]
    resistance = {name: np.array([float(rppd_resistance(corners[name]["rppd"], width, length))
                                  for width, length in options]) for name in names}
    elements = {}
    for name in names:
        corner = corners[name]
        at = corner["f_low"]
        elements[name] = {
            "y1": admittance_at(*corner["unit"], at),
            "y2": admittance_at(*corner["gate"], at),
            "c1": capacitance_at(*corner["unit"]),
            "c2": capacitance_at(*corner["gate"]),
        }

    # resistor area of every pair, for the choice among ladders that are about as fast
    area = np.array([width * length for width, length in options])
    pair_area = area[:, None] + area[None, :]

    results, closest = [], None
    for count in range(1, most + 1):
        margin = None
        slowest = None
        for name in names:
            r1 = resistance[name][:, None]
            r2 = resistance[name][None, :]
            element = elements[name]
            attenuation = attenuation_db(r1, count * element["y1"], r2, element["y2"])
            slow, _ = time_constants(r1, count * element["c1"], r2, element["c2"])
            margin = attenuation - least if margin is None else np.minimum(margin, attenuation - least)
            slowest = slow if slowest is None else np.maximum(slowest, slow)
        # the closest sizing misses the attenuation by the least at its worst corner
        index = np.unravel_index(np.argmax(margin), margin.shape)
        if closest is None or margin[index] > closest[0]:
            closest = (float(margin[index]), count, index)
        results.append((count, np.where(margin >= 0, slowest, np.inf)))

    fastest = min(float(masked.min()) for _, masked in results)
    best = None
    if math.isfinite(fastest):
        for count, masked in results:
            near = masked <= fastest * (1 + TIE)
            if not near.any():
                continue
            total = np.where(near, pair_area + count * unit_area, np.inf)
            index = np.unravel_index(np.argmin(total), total.shape)
            if best is None or total[index] < best[0]:
                best = (float(total[index]), count, index)

    if best is None:
        margin, count, index = closest
        ladder = ladder_at(options, count, index, spec)
        figures = ladder_figures(ladder, elements, resistance, index)
        worst = min(names, key=lambda name: figures[name]["attenuation_db"])
        miss = (f"no ladder of the grid gives {least:g} dB ({spec['attenuation_min_db']:g} dB and "
                f"{spec['margin_db']:g} dB of margin) at every corner within {spec['c1_area_max_um2']:g} um2 "
                f"of C1; the best reaches {figures[worst]['attenuation_db']:.2f} dB at {worst}")
        if not closest_ok:
            raise FilterError(miss)
        return ladder, figures, miss
    _, count, index = best
    ladder = ladder_at(options, count, index, spec)
    return ladder, ladder_figures(ladder, elements, resistance, index), None


def ladder_at(options, count, index, spec):
    (w1, l1), (w2, l2) = options[index[0]], options[index[1]]
    return {"r1_w": float(w1), "r1_l": float(l1), "r2_w": float(w2), "r2_l": float(l2),
            "c1_w": float(spec["c1_w"]), "c1_l": float(spec["c1_l"]), "c1_ng": int(spec["c1_ng"]),
            "c1_count": int(count)}


def ladder_figures(ladder, elements, resistance, index):
    figures = {}
    count = ladder["c1_count"]
    for name, element in elements.items():
        r1, r2 = resistance[name][index[0]], resistance[name][index[1]]
        slow, fast = time_constants(r1, count * element["c1"], r2, element["c2"])
        figures[name] = {
            "r1_ohm": float(r1), "r2_ohm": float(r2),
            "c1_pf": float(count * element["c1"] * 1e12), "c2_pf": float(element["c2"] * 1e12),
            "attenuation_db": float(attenuation_db(r1, count * element["y1"], r2, element["y2"])),
            "tau_slow_ns": float(slow * 1e9), "tau_fast_ns": float(fast * 1e9),
        }
    return figures


def attenuation_at(ladder, corner, at):
    # the sized ladder at one frequency, for the figures at f(10)
    r1 = float(rppd_resistance(corner["rppd"], ladder["r1_w"], ladder["r1_l"]))
    r2 = float(rppd_resistance(corner["rppd"], ladder["r2_w"], ladder["r2_l"]))
    y1 = ladder["c1_count"] * admittance_at(*corner["unit"], at)
    y2 = admittance_at(*corner["gate"], at)
    return float(attenuation_db(r1, y1, r2, y2))
