import copy
import math
import time
from pathlib import Path

import numpy as np

from caslock import bias_filter, characterise, coupling, dac, kit, measure, tomlfile
from caslock.ring import RingError, RingModel
from caslock.measure import MeasureError, line_fit
from caslock.schematic import ROOT, SIZES, SchematicError, describe, load_sizes

PREDICTIONS = ROOT / "design" / "predictions.toml"
WIRING = ROOT / "design" / "wiring.toml"

# typical cap_cmim of the kit: 1.5 fF/um2 and 0.04 fF/um of edge
CMIM_AREA = 1.5
CMIM_EDGE = 0.04
CMIM_SIDE_MIN = 1.14
GRID = 0.01
DIODE_GRID = 0.05
CODE_STEER = 31
DUMP_CODES = (0, 10, 20)
DUMP_LENGTH = 0.5
# passes of the whole sizing, each on the sizes that the last one wrote, before it must settle
PASSES = 3

NUMBER = (int, float)
TARGETS = {
    "frequency": {"f10_least_ghz": NUMBER, "slope_pct": NUMBER, "f10_equal_pct": NUMBER},
    "dac": {"i10_min_ua": NUMBER, "i10_max_ua": NUMBER, "i10_step_ua": NUMBER, "knee_drop_pct": NUMBER},
    "compression": {"min": NUMBER, "margin": NUMBER, "r2_min": NUMBER, "crossings": list},
    "crossings": {},
    "mismatch": {"sigma_max_pct": NUMBER, "ring_samples": int},
    "parking": {"error_max_pct": NUMBER, "codes": list},
    "dump": {"headroom_min_v": NUMBER, "margin_v": NUMBER},
    "coupling": {"k_min": NUMBER, "lock_max_ns": NUMBER, "sides": list, "side_step": NUMBER,
                 "avg_external_ff": NUMBER, "avg_bias_kohm": NUMBER, "impulse_points": int,
                 "impulse_fc": NUMBER},
    "search": {"rings": list, "currents_ua": list},
    "filter": {"attenuation_min_db": NUMBER, "margin_db": NUMBER, "c1_area_max_um2": NUMBER,
               "c1_w": NUMBER, "c1_l": NUMBER, "c1_ng": int, "rppd_widths": list,
               "rppd_length_min": NUMBER, "rppd_length_max": NUMBER, "rppd_length_step": NUMBER,
               "coupling_code": int, "t_su_max_ns": NUMBER},
}
CROSSING_KEYS = {"process": str, "vdd": NUMBER, "temp": NUMBER, "res": str, "cap": str}


class SizeError(Exception):
    pass


# targets

def load_targets(path):
    path = Path(path)
    targets = tomlfile.read(path, SizeError)

    for section, keys in TARGETS.items():
        table = targets.get(section)
        if not isinstance(table, dict):
            raise SizeError(f"{path}: section [{section}] is missing")
        for key, kind in keys.items():
            if key not in table:
                raise SizeError(f"{path}: [{section}] has no key '{key}'")
            value = table[key]
            where = f"{path}: [{section}] {key} = {value!r}"
            if isinstance(value, bool) or not isinstance(value, kind):
                raise SizeError(f"{where} has the wrong type")
            if kind is NUMBER and not (math.isfinite(value) and value > 0):
                raise SizeError(f"{where} must be a positive number")

    dac_targets, bounds = targets["dac"], targets["compression"]
    if dac_targets["i10_min_ua"] > dac_targets["i10_max_ua"]:
        raise SizeError(f"{path}: [dac] i10_min_ua lies above i10_max_ua")
    if not dac_targets["knee_drop_pct"] < 100:
        raise SizeError(f"{path}: [dac] knee_drop_pct must lie below 100")
    if not bounds["r2_min"] < 1:
        raise SizeError(f"{path}: [compression] r2_min must lie below 1")
    crossings = targets["crossings"]
    if not crossings:
        raise SizeError(f"{path}: [crossings] names no crossing")
    for name, crossing in crossings.items():
        if not isinstance(crossing, dict):
            raise SizeError(f"{path}: [crossings] {name} is not a table")
        for key, kind in CROSSING_KEYS.items():
            value = crossing.get(key)
            if isinstance(value, bool) or not isinstance(value, kind):
                raise SizeError(f"{path}: [crossings] {name} has no {key} of the right type")
        if not crossing["vdd"] > 0:
            raise SizeError(f"{path}: [crossings] {name} vdd must be positive")
    for name in bounds["crossings"]:
        if name not in crossings:
            raise SizeError(f"{path}: [compression] crossing '{name}' is not in [crossings]")
    rings = targets["search"]["rings"]
    if not rings or not all(isinstance(pair, list) and len(pair) == 2 and
                            all(isinstance(width, NUMBER) and width > 0 for width in pair) for pair in rings):
        raise SizeError(f"{path}: [search] rings must be a list of [wn, wp] pairs of positive widths")
    currents = targets["search"]["currents_ua"]
    if len(currents) < 3 or not all(isinstance(value, NUMBER) and value > 0 for value in currents):
        raise SizeError(f"{path}: [search] currents_ua needs at least three positive currents")
    if targets["mismatch"]["ring_samples"] < 2:
        raise SizeError(f"{path}: [mismatch] ring_samples must be at least 2")
    codes = targets["parking"]["codes"]
    if not codes or not all(isinstance(code, int) and 0 <= code <= 20 for code in codes):
        raise SizeError(f"{path}: [parking] codes must be codes from 0 to 20")
    ladder = targets["filter"]
    widths = ladder["rppd_widths"]
    if not widths or not all(isinstance(width, NUMBER) and not isinstance(width, bool) and width > 0
                             for width in widths):
        raise SizeError(f"{path}: [filter] rppd_widths must be a list of positive widths")
    missing = [width for width in widths if width not in characterise.RPPD_WIDTHS]
    if missing:
        raise SizeError(f"{path}: [filter] rppd width {missing[0]:g} um is not one of the characterised "
                        f"{', '.join(f'{width:g}' for width in characterise.RPPD_WIDTHS)} um")
    if ladder["rppd_length_min"] > ladder["rppd_length_max"]:
        raise SizeError(f"{path}: [filter] rppd_length_min lies above rppd_length_max")
    if not ladder["c1_ng"] > 0:
        raise SizeError(f"{path}: [filter] c1_ng must be a positive number of fingers")
    if not 0 <= ladder["coupling_code"] < 2 ** 3:
        raise SizeError(f"{path}: [filter] coupling_code must be a coupling code from 0 to 7")
    bank = targets["coupling"]
    sides = bank["sides"]
    if not sides or not all(isinstance(side, NUMBER) and not isinstance(side, bool) and side >= CMIM_SIDE_MIN
                            for side in sides) or sorted(sides) != sides or len(set(sides)) != len(sides):
        raise SizeError(f"{path}: [coupling] sides must rise, each at least {CMIM_SIDE_MIN:g} um")
    if bank["impulse_points"] < 8:
        raise SizeError(f"{path}: [coupling] impulse_points must be at least 8")
    return targets


def load_wiring(path=WIRING):
    path = Path(path)
    table = tomlfile.read(path, SizeError, "; run `python3 -m caslock wiring`").get("wiring")
    if not isinstance(table, dict) or not table:
        raise SizeError(f"{path}: no [wiring] table")
    wiring = {}
    for key, value in table.items():
        nets = key.split()
        if len(nets) != 2 or isinstance(value, bool) or not isinstance(value, NUMBER) or value < 0:
            raise SizeError(f"{path}: [wiring] '{key}' = {value!r} is not two nets and a capacitance in fF")
        wiring[tuple(nets)] = float(value)
    return wiring


def write_wiring(extracted, path=WIRING):
    wiring = characterise.read_wiring(extracted)
    lines = [f"# Written by `python3 -m caslock wiring` from {describe(extracted)}, the last extraction",
             "# of osc_cell. Capacitances in fF between the nets of the ring; nets that the ring",
             "# characterisation lacks are folded into vss.", "", "[wiring]"]
    lines += [f'"{a} {b}" = {value:.4f}' for (a, b), value in sorted(wiring.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def cmim_capacitance(side):
    return CMIM_AREA * side ** 2 + 4 * CMIM_EDGE * side


# characterisation

def ring_sizes(sizes, wn, wp):
    trial = copy.deepcopy(sizes)
    trial["ring"]["wn"], trial["ring"]["wp"] = float(wn), float(wp)
    return trial


def characterise_rings(targets, sizes, wiring, corner_list, cache, report=print):
    # a ring whose run gives no frequency (too slow to count in the window, for one) is left
    # out of the search with its reason
    jobs, keys = [], []
    for wn, wp in targets["search"]["rings"]:
        trial = ring_sizes(sizes, wn, wp)
        for corner in corner_list:
            for current in targets["search"]["currents_ua"]:
                text = characterise.ring_deck(corner, trial, wiring, current * 1e-6)
                keys.append((wn, wp, corner["name"], current * 1e-6))
                jobs.append(lambda text=text: kit.cached_run(text, cache, "ring.txt"))
    folders = kit.run_all(jobs)

    points, failed = {}, {}
    for key, folder in zip(keys, folders):
        try:
            freq, vr = characterise.read_ring(folder / "ring.txt")
        except characterise.CharacteriseError as error:
            failed.setdefault(key[:2], f"{key[2]}, {key[3] * 1e6:g} uA: {error}")
            continue
        points.setdefault(key[:3], []).append((key[3], freq, vr))
    models = {}
    for (wn, wp, name), rows in points.items():
        if (wn, wp) in failed:
            continue
        current, freq, vr = zip(*rows)
        models.setdefault((wn, wp), {})[name] = RingModel(current, freq, vr)
    for (wn, wp), reason in failed.items():
        report(f"ring wn {wn:g} wp {wp:g} left out: {reason}")
    return models


def characterise_units(sizes, corner_list, iref, drop, cache):
    # each corner's unit curves with the knees of the base unit and of the steered unit, whose
    # knee holds the switch's drop
    jobs = [lambda corner=corner: kit.cached_run(characterise.dac_deck(corner, sizes, iref), cache, "unit.txt")
            for corner in corner_list]
    curves = {}
    for corner, folder in zip(corner_list, kit.run_all(jobs)):
        drain, base, steered = characterise.read_unit(folder / "unit.txt")
        curves[corner["name"]] = (dac.UnitCurve(drain, base, iref, steered),
                                  {"base": characterise.knee(drain, base, corner["vdd"], drop),
                                   "steered": characterise.knee(drain, steered, corner["vdd"], drop)})
    return curves


def unit_sigma_pct(sizes, corner, iref, cache):
    text = characterise.dac_mismatch_deck(corner, sizes, iref, characterise.MISMATCH_SEED)
    units = characterise.read_units(kit.cached_run(text, cache, "units.txt") / "units.txt")
    return float(np.std(units, ddof=1) / np.mean(units) * 100)


def ring_sigma_pct(sizes, wiring, corner, current, samples, cache):
    jobs = [lambda seed=seed: kit.cached_run(
                characterise.ring_deck(corner, sizes, wiring, current, seed=seed), cache, "ring.txt")
            for seed in range(characterise.MISMATCH_SEED, characterise.MISMATCH_SEED + samples)]
    freqs = np.array([characterise.read_ring(folder / "ring.txt")[0] for folder in kit.run_all(jobs)])
    return float(np.std(freqs, ddof=1) / np.mean(freqs) * 100)


def diode_curves(sizes, corner_list, cache):
    jobs = [lambda corner=corner: kit.cached_run(characterise.diode_deck(corner, sizes), cache, "diodes.txt")
            for corner in corner_list]
    return {corner["name"]: characterise.read_diodes(folder / "diodes.txt")
            for corner, folder in zip(corner_list, kit.run_all(jobs))}


# sizing of one ring candidate

def window_currents(targets):
    # the code-10 currents tried, from the top of the window down
    window = targets["dac"]
    low, high, step = window["i10_min_ua"], window["i10_max_ua"], window["i10_step_ua"]
    count = int(math.floor((high - low) / step + 1e-9))
    return [(high - index * step) * 1e-6 for index in range(count + 1)] + \
        ([low * 1e-6] if (high - low) - count * step > 1e-9 else [])


def line_at(targets, models, units, tt, names, i10):
    # N0 for the slope target at tt, then iref for the code-10 current, and the line everywhere
    ring_tt, (unit_tt, _) = models[tt], units[tt]
    n0 = dac.base_units(ring_tt, i10, targets["frequency"]["slope_pct"])
    best = None
    for trial in range(max(1, n0 - 4), n0 + 5):
        vr = ring_tt.supply(i10)
        iref = unit_tt.iref * i10 / (trial * unit_tt.at(vr) + dac.SLOPE_CODE * unit_tt.steered_at(vr))
        line = dac.code_line(ring_tt, unit_tt, trial, iref)
        miss = abs(line["slope_pct"] - targets["frequency"]["slope_pct"])
        if best is None or miss < best[0]:
            best = (miss, trial, iref)
    _, n0, iref = best
    lines = {name: dac.code_line(models[name], units[name][0], n0, iref) for name in names}
    return {"n0": n0, "iref": iref, "lines": lines}


def plan_candidate(targets, models, units, tt, names, held):
    # the highest code-10 current of the window whose line holds the compression bounds where
    # they are held; where none does, the lowest current, with its misses
    plan = None
    for i10 in window_currents(targets):
        plan = line_at(targets, models, units, tt, names, i10)
        if not any(value > 0 for value, _ in shortfalls(targets, plan, held).values()):
            return plan
    return plan


def line_figures(line):
    return line_r2(line["freq"]), line_compression(line["freq"])


def candidate_table(candidates, corner_names, held):
    rows = ["  wn    wp   n0  iref uA  I10 uA  " + "  ".join(f"f10 {name:3s}" for name in corner_names)
            + "  " + "  ".join(f"{'comp ' + name:>12s}  {'R2 ' + name:>12s}" for name in held)]
    for (wn, wp), plan in candidates.items():
        lines = plan["lines"]
        cells = []
        for name in held:
            r2, compression = line_figures(lines[name])
            cells.append(f"{compression:12.3f}  {r2:12.5f}")
        rows.append(f"{wn:4g}  {wp:4g}  {plan['n0']:3d}  {plan['iref'] * 1e6:7.2f}  "
                    f"{lines[corner_names[0]]['current'][10] * 1e6:6.1f}  "
                    + "  ".join(f"{lines[name]['freq'][10] / 1e9:7.3f}" for name in corner_names) + "  "
                    + "  ".join(cells))
    return "\n".join(rows)


def shortfalls(targets, plan, held):
    # relative misses of the compression bounds at each corner or crossing where they are held;
    # zero where met
    bound = targets["compression"]
    least = bound["min"] + bound["margin"]
    misses = {}
    for name in held:
        r2, compression = line_figures(plan["lines"][name])
        misses[f"compression {name}"] = (
            max(0.0, (least - compression) / least),
            f"the compression at {name} is {compression:.3f} against a least of {least:g}")
        misses[f"r2 {name}"] = (
            max(0.0, (bound["r2_min"] - r2) / (1 - bound["r2_min"])),
            f"R2 at {name} is {r2:.5f} against a least of {bound['r2_min']:g}")
    return misses


def slowest_f10(plan, corner_names):
    return min(plan["lines"][name]["freq"][dac.SLOPE_CODE] for name in corner_names)


def gate_width(key):
    return key[0] + key[1]


def choose(targets, candidates, corner_names, held, best):
    # the highest f(10) at the slowest corner among the rings that hold the compression bounds;
    # rings within f10_equal_pct of the highest count as equal, since the ring model's own fit
    # leaves more than that, and the one of least gate width is taken
    scored = []
    for key, plan in candidates.items():
        misses = shortfalls(targets, plan, held)
        worst = max(value for value, _ in misses.values())
        scored.append((worst, slowest_f10(plan, corner_names), key, misses))
    feasible = [entry for entry in scored if entry[0] == 0]
    if feasible:
        fastest = max(entry[1] for entry in feasible)
        equal = [entry for entry in feasible
                 if entry[1] >= fastest * (1 - targets["frequency"]["f10_equal_pct"] / 100)]
        return min(equal, key=lambda item: (gate_width(item[2]), -item[1]))[2], []

    if not best:
        closest = min(scored, key=lambda item: item[0])
        lines = []
        for name in closest[3]:
            reached = min(scored, key=lambda item: item[3][name][0])
            if reached[3][name][0] > 0:
                lines.append(f"{name}: best {reached[3][name][1]} (wn {reached[2][0]:g}, wp {reached[2][1]:g})")
        binding = [text for value, text in closest[3].values() if value > 0]
        lines.append(f"closest ring (wn {closest[2][0]:g}, wp {closest[2][1]:g}): " + "; ".join(binding))
        raise SizeError("no ring of the search meets the targets\n  " + "\n  ".join(lines))

    # the closest sizing keeps the frequency at which the sample still falls after enough
    # cycles, and then misses the compression bounds by the least
    least = targets["frequency"]["f10_least_ghz"] * 1e9
    kept = [entry for entry in scored if entry[1] >= least]
    if not kept:
        fastest = max(entry[1] for entry in scored)
        raise SizeError(f"no ring of the search keeps f(10) at its slowest corner at "
                        f"{least / 1e9:g} GHz or more; the fastest reaches {fastest / 1e9:.3f} GHz")
    entry = min(kept, key=lambda item: (item[0], -item[1]))
    return entry[2], [text for value, text in entry[3].values() if value > 0]


# loads

def diode_curve(voltage, curves, kind, length, width):
    # the diode's current over the sweep, interpolated in log width
    widths = np.array(characterise.DIODE_WIDTHS)
    table = np.array([curves[(kind, grid, length)] for grid in widths])
    return np.array([np.interp(math.log(width), np.log(widths), table[:, index]) for index in range(voltage.size)])


def diode_level(voltage, curves, kind, length, width, current):
    # the voltage at which a diode of this width carries the current
    at_width = diode_curve(voltage, curves, kind, length, width)
    if not at_width[0] <= current <= at_width[-1]:
        raise SizeError(f"a {kind} diode of {width:g}/{length:g} um cannot carry {current * 1e6:.1f} uA "
                        f"within the sweep")
    return float(np.interp(current, at_width, voltage))


def diode_widths():
    # the widths that parking and dump try, on DIODE_GRID across the characterised sweep
    return np.arange(characterise.DIODE_WIDTHS[0], characterise.DIODE_WIDTHS[-1] + 1e-9, DIODE_GRID)


def size_parking(targets, lines, diodes, corner_names):
    best = None
    for length in characterise.DIODE_LENGTHS:
        for width in diode_widths():
            try:
                errors = parking_errors(targets, lines, diodes, corner_names, width, length)
            except SizeError:
                continue
            worst = max(abs(value) for values in errors.values() for value in values)
            if best is None or worst < best[0]:
                best = (worst, round(float(width), 4), length, errors)
    if best is None:
        raise SizeError("no parking diode of the grid carries the ring current at every corner")
    return best


def choose_parking(targets, lines, diodes, corner_names, every_name):
    # the diode that holds the target at the corners and the crossings; where none does, the
    # one that holds the corners best, because the crossings are checked outside sign-off, with
    # what it and the best diode over all of them leave at each crossing
    limit = targets["parking"]["error_max_pct"]
    overall, width, length, errors = size_parking(targets, lines, diodes, every_name)
    if overall <= limit:
        return width, length, errors, []
    _, width, length, _ = size_parking(targets, lines, diodes, corner_names)
    errors = parking_errors(targets, lines, diodes, every_name, width, length)
    worst = {name: max(abs(value) for value in errors[name]) for name in every_name}
    misses = [f"no parking diode holds vr within {limit:g}% at every corner and crossing; the best "
              f"over all of them leaves {overall:.2f}%"]
    misses += [f"the parking diode leaves vr {worst[name]:.2f}% off its running level at {name}, "
               f"the target is {limit:g}%" for name in every_name if worst[name] > limit]
    return width, length, errors, misses


def parking_errors(targets, lines, diodes, names, width, length):
    errors = {}
    for name in names:
        voltage, curves = diodes[name]
        line = lines[name]
        errors[name] = [(diode_level(voltage, curves, "parking", length, width, line["current"][code])
                         / line["vr"][code] - 1) * 100 for code in targets["parking"]["codes"]]
    return errors


def dump_level(voltage, curves, unit, width, length, steered):
    # the dump node settles where the diode carries what the steered units give at that node's
    # own level; the diode's current rises and the units' falls with it, so there is one crossing
    diode = diode_curve(voltage, curves, "dump", length, width)
    inside = voltage <= unit.drain[-1]
    given = np.array([steered * unit.steered_at(value) for value in voltage[inside]])
    excess = diode[inside] - given
    rising = np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
    if rising.size == 0:
        raise SizeError(f"a dump diode of {width:g}/{length:g} um finds no level for {steered} units "
                        f"within the sweep")
    index = rising[0]
    low, high = voltage[inside][index], voltage[inside][index + 1]
    return float(low + (high - low) * -excess[index] / (excess[index + 1] - excess[index]))


def dump_levels(voltage, curves, units, name, width, length):
    return [dump_level(voltage, curves, units[name][0], width, length, CODE_STEER - code) for code in DUMP_CODES]


def size_dump(targets, lines, units, diodes, corners, length=DUMP_LENGTH):
    # the dump diode lies nearest vr over codes 0, 10 and 20 at every corner, while it keeps
    # its headroom below VDD for the steered units
    floor = targets["dump"]["headroom_min_v"] + targets["dump"]["margin_v"]
    best = None
    for width in diode_widths():
        try:
            levels = {corner["name"]: dump_levels(*diodes[corner["name"]], units, corner["name"],
                                                  width, length) for corner in corners}
        except SizeError:
            continue
        headroom = min(corner["vdd"] - max(levels[corner["name"]]) for corner in corners)
        if headroom < floor:
            continue
        gap = max(abs(lines[name]["vr"][code] - level) for name, values in levels.items()
                  for code, level in zip(DUMP_CODES, values))
        if best is None or gap < best[0]:
            best = (gap, round(float(width), 4), levels, headroom)
    if best is None:
        raise SizeError(f"no dump diode of the grid keeps {floor:g} V below VDD at every corner")
    _, width, levels, headroom = best
    return width, length, levels, headroom


def size_mismatch(sizes, unit_sigma, ring_sigma, units_at_10, exponent, budget, best, misses):
    # the DAC unit grows in area, at its own W/L, until the DAC's share fits in what the ring
    # leaves of the budget; returns the unit's spread and the DAC's share, in %
    dac_share = dac.mismatch_pct(unit_sigma, units_at_10, exponent)
    require(ring_sigma < budget, f"the ring alone has {ring_sigma:.2f}% of frequency mismatch, "
            f"the target is {budget:g}%", best, misses)
    if ring_sigma < budget and dac_share > math.sqrt(budget ** 2 - ring_sigma ** 2):
        scale = dac.unit_area_scale(unit_sigma, units_at_10, exponent, math.sqrt(budget ** 2 - ring_sigma ** 2))
        grow = math.sqrt(scale)
        sizes["dac"]["w_unit"] = round(math.ceil(sizes["dac"]["w_unit"] * grow / GRID) * GRID, 4)
        sizes["dac"]["l_unit"] = round(math.ceil(sizes["dac"]["l_unit"] * grow / GRID) * GRID, 4)
        unit_sigma /= grow
        dac_share = dac.mismatch_pct(unit_sigma, units_at_10, exponent)
    return unit_sigma, dac_share


# bias filter

KICK_RUNS = {"up": (0, CODE_STEER), "down": (CODE_STEER, 0)}


def characterise_filter(targets, sizes, wiring, corner_list, iref, cache):
    # each corner's rppd, gate capacitor, DAC gate and code-step kicks, and the ring with the
    # bank of the coupling code on
    spec = targets["filter"]
    n0 = sizes["dac"]["n0"]
    jobs, keys = [], []
    for corner in corner_list:
        name = corner["name"]
        decks = [("rppd", characterise.rppd_deck(corner), "rppd.txt"),
                 ("unit", characterise.gate_cap_deck(corner, sizes, iref, spec["c1_w"], spec["c1_l"],
                                                     spec["c1_ng"]), "diode.txt"),
                 ("gate", characterise.kick_deck(corner, sizes, wiring, iref, dac.SLOPE_CODE, dac.SLOPE_CODE),
                  "gate.txt")]
        decks += [(run, characterise.kick_deck(corner, sizes, wiring, iref, first, second), "kick.txt")
                  for run, (first, second) in KICK_RUNS.items()]
        decks += [(("ring", current), characterise.ring_deck(corner, sizes, wiring, current * 1e-6,
                                                              coupling=spec["coupling_code"]), "ring.txt")
                  for current in targets["search"]["currents_ua"]]
        for key, text, result in decks:
            keys.append((name, key))
            jobs.append(lambda text=text, result=result: kit.cached_run(text, cache, result))
    folders = dict(zip(keys, kit.run_all(jobs)))

    data = {}
    for corner in corner_list:
        name = corner["name"]
        unit = characterise.read_gate_cap(folders[(name, "unit")])
        gate = characterise.read_kick(folders[(name, "gate")], n0, dac.SLOPE_CODE, stepped=False)
        kicks = {run: characterise.read_kick(folders[(name, run)], n0, first)
                 for run, (first, _) in KICK_RUNS.items()}
        rows = [(current * 1e-6, *characterise.read_ring(folders[(name, ("ring", current))] / "ring.txt"))
                for current in targets["search"]["currents_ua"]]
        current, freq, vr = zip(*rows)
        data[name] = {"rppd": characterise.read_rppd(folders[(name, "rppd")] / "rppd.txt"),
                      "unit": (unit["freq"], unit["admittance"]), "gate": (gate["freq"], gate["admittance"]),
                      "line": (unit["diode_ohm"], unit["diode_pf"]), "level": unit["level"],
                      "kicks": kicks, "bank": RingModel(current, freq, vr)}
    return data


def size_filter(targets, data, lines, corner_list, best, misses):
    # the ladder for the attenuation at the lowest ring frequency in use, then t_su at every
    # corner from its own kicks on the bench's bias line
    spec = targets["filter"]
    names = [corner["name"] for corner in corner_list]
    corners = {}
    for name in names:
        i10 = lines[name]["current"][dac.SLOPE_CODE]
        corners[name] = dict(data[name], f_low=data[name]["bank"].frequency(i10),
                             f10=lines[name]["freq"][dac.SLOPE_CODE])
    try:
        ladder, figures, miss = bias_filter.size_ladder(spec, corners, closest_ok=best)
    except bias_filter.FilterError as error:
        raise SizeError(f"bias filter: {error}") from None
    if miss:
        require(False, f"bias filter: {miss}", best, misses)

    predictions = {}
    for name in names:
        corner, figure = corners[name], figures[name]
        kicks = corner["kicks"]
        table = {
            "f10_bank_ghz": corner["f_low"] / 1e9,
            "r1_ohm": figure["r1_ohm"], "r2_ohm": figure["r2_ohm"],
            "c1_pf": figure["c1_pf"], "c2_pf": figure["c2_pf"],
            "isolation_db": bias_filter.attenuation_at(ladder, corner, corner["f10"]),
            "isolation_bank_db": figure["attenuation_db"],
            "tau_slow_ns": figure["tau_slow_ns"], "tau_fast_ns": figure["tau_fast_ns"],
            "vbias_v": corner["level"],
        }
        other = (figure["r1_ohm"], figure["c1_pf"] * 1e-12, figure["r2_ohm"], figure["c2_pf"] * 1e-12)
        settle = {}
        for run, (first, second) in KICK_RUNS.items():
            # the tolerance and the stepped gate's capacitance are those of the code stepped to
            after = kicks["down" if run == "up" else "up"]
            tolerance = bias_filter.TOLERANCE_CODES / after["codes_per_mv"] * 1e-3
            cell = (other[0], other[1], other[2], bias_filter.capacitance_at(after["freq"], after["admittance"]))
            kick = kicks[run]
            try:
                settle[run] = bias_filter.predicted_settling(
                    cell, other, corner["line"], kick["time"], kick["current"], characterise.KICK_STEP,
                    tolerance)
            except bias_filter.FilterError as error:
                raise SizeError(f"bias filter at {name}, code step {first} to {second}: {error}") from None
            charge = float(np.trapezoid(kick["current"], kick["time"]))
            table.update({f"t_su_{run}_ns": settle[run] * 1e9, f"tolerance_{run}_mv": tolerance * 1e3,
                          f"kick_{run}_fc": charge * 1e15})
        table["t_su_ns"] = max(settle.values()) * 1e9
        table["codes_per_mv_code0"] = kicks["up"]["codes_per_mv"]
        table["codes_per_mv_code31"] = kicks["down"]["codes_per_mv"]
        table["c1_ff_um2"] = figure["c1_pf"] * 1e3 / (ladder["c1_count"] * spec["c1_w"] * spec["c1_l"] * spec["c1_ng"])
        predictions[name] = table

    worst = max(names, key=lambda name: predictions[name]["t_su_ns"])
    require(predictions[worst]["t_su_ns"] <= spec["t_su_max_ns"],
            f"the bias filter settles a code step to {bias_filter.TOLERANCE_CODES:g} code in "
            f"{predictions[worst]['t_su_ns']:.1f} ns at {worst}, the target is {spec['t_su_max_ns']:g} ns",
            best, misses)
    return ladder, predictions


# coupling bank

def coupling_at(targets, sizes, wiring, operating, corner_list, side, codes, cache):
    trial = copy.deepcopy(sizes)
    trial["bank"]["c_unit_side"] = side
    try:
        data = coupling.characterise_coupling(corner_list, trial, wiring, operating, codes, targets["coupling"], cache)
        return {key: dict(coupling.figures(entry), freq=entry["freq"], entry=entry) for key, entry in data.items()}
    except (kit.KitError, coupling.CouplingError, characterise.CharacteriseError) as error:
        raise SizeError(f"coupling at C_unit side {side:g} um: {error}") from None


def coupling_shortfall(spec, figures, names):
    # the larger miss of K/w0 and of the lock time at mid coupling, as a fraction; 0 when both are met
    mid = {name: figures[(name, coupling.MID_CODE)] for name in names}
    slowest = min(names, key=lambda name: mid[name]["freq"])
    least = min(names, key=lambda name: mid[name]["k_w0"])
    k_miss = max(0.0, 1 - mid[least]["k_w0"] / spec["k_min"])
    lock_miss = max(0.0, mid[slowest]["lock_ns"] / spec["lock_max_ns"] - 1)
    messages = []
    if k_miss:
        messages.append(f"mid coupling gives K/w0 of {mid[least]['k_w0']:.4g} at {least}, the target is {spec['k_min']:g}")
    if lock_miss:
        messages.append(f"mid coupling locks in a predicted {mid[slowest]['lock_ns']:.1f} ns at {slowest} "
                        f"({mid[slowest]['freq'] / 1e9:.3f} GHz with the mid bank on), the target is {spec['lock_max_ns']:g} ns")
    return max(k_miss, lock_miss), messages


def size_coupling(targets, sizes, wiring, lines, corner_list, cache, best, misses, report=print):
    # the smallest C_unit side that meets K/w0 and the lock time at mid coupling, from the grid of
    # sides and then halved down to side_step; the bank's load on n_0 moves the frequency with it
    spec = targets["coupling"]
    names = [corner["name"] for corner in corner_list]
    operating = {name: (lines[name]["current"][dac.SLOPE_CODE], lines[name]["freq"][dac.SLOPE_CODE]) for name in names}

    def trial(side):
        figures = coupling_at(targets, sizes, wiring, operating, corner_list, side, [coupling.MID_CODE], cache)
        miss, messages = coupling_shortfall(spec, figures, names)
        mid = {name: figures[(name, coupling.MID_CODE)] for name in names}
        report(f"C_unit side {side:5.2f} um: K/w0 " + " ".join(f"{mid[name]['k_w0']:.3f}" for name in names)
               + ", lock " + " ".join(f"{mid[name]['lock_ns']:.1f}" for name in names) + " ns")
        return miss, messages

    tried = {}
    chosen = None
    for side in spec["sides"]:
        tried[side] = trial(side)
        if tried[side][0] == 0:
            chosen = side
            break
    if chosen is None:
        closest = min(tried, key=lambda side: tried[side][0])
        for message in tried[closest][1]:
            require(False, f"coupling: {message} (the closest of the sides tried, C_unit side {closest:g} um)", best, misses)
        chosen = closest
    else:
        below = [side for side in tried if side < chosen]
        low, high = (below[-1], chosen) if below else (None, chosen)
        while low is not None and high - low > spec["side_step"] * 1.0001:
            middle = round(math.ceil((low + high) / 2 / GRID - 1e-9) * GRID, 4)
            if middle in (low, high):
                break
            if trial(middle)[0] == 0:
                high = middle
            else:
                low = middle
        chosen = high

    figures = coupling_at(targets, sizes, wiring, operating, corner_list, chosen, list(coupling.CODES), cache)
    predictions = {}
    for name in names:
        mid = figures[(name, coupling.MID_CODE)]
        entry = mid["entry"]
        table = {
            "c_unit_ff": cmim_capacitance(chosen),
            "lock_f0_ghz": mid["freq"] / 1e9,
            "lockrange_mhz": mid["lockrange_mhz"],
            "k_w0": mid["k_w0"],
            "lock_cycles": mid["lock_cycles"],
            "lock_ns": mid["lock_ns"],
            "drive_amp_v": mid["drive_amp_v"],
            "drive_r_ohm": mid["drive_r_ohm"],
            "drive_c_ff": mid["drive_c_ff"],
            "injected_ua": mid["injected_ua"],
            "n0_fundamental_v": entry["amplitude"],
            "phase_response_rad_per_fc": abs(entry["harmonic"]) * 1e-15,
            "bank_transfer_ff": (entry["transfer"] / (2j * math.pi * mid["freq"])).real * 1e15,
            "avg_port_ff": (entry["cell"] / (2j * math.pi * mid["freq"])).real * 1e15,
        }
        for code in coupling.CODES:
            table[f"k_w0_code{code}"] = figures[(name, code)]["k_w0"]
            table[f"f10_code{code}_ghz"] = figures[(name, code)]["freq"] / 1e9
        predictions[name] = table
    return chosen, predictions


# the whole sizing

def require(met, message, best, misses):
    # a missed target stops the sizing, or with --best is written down
    if met:
        return
    if not best:
        raise SizeError(message)
    misses.append(message)


def corner_set(targets, limits):
    found = kit.corners(limits)
    names = [corner["name"] for corner in found]
    crossings = []
    for name, table in targets["crossings"].items():
        if name in names:
            raise SizeError(f"the crossing '{name}' has the name of a corner of {limits}")
        crossings.append(dict(table, name=name))
    return found, crossings


def flat(sizes, prefix=""):
    # every value of a sizes table as it is written, by its dotted key
    values = {}
    for key, value in sizes.items():
        if isinstance(value, dict):
            values.update(flat(value, f"{prefix}{key}."))
        else:
            values[prefix + key] = value_text(value)
    return values


def moved(before, after):
    # the written values that a pass changed, as 'key a -> b'
    old, new = flat(before), flat(after)
    return [f"{key} {old.get(key, 'none')} -> {new.get(key, 'none')}"
            for key in sorted(set(old) | set(new)) if old.get(key) != new.get(key)]


def size(targets_path, sizes_path=SIZES, wiring_path=WIRING, limits=kit.LIMITS,
         cache=characterise.CACHE, best=False, report=print, passes=PASSES):
    # the ring search runs on the loads of the sizes that it is given (the bank's side, the
    # parking diode, iref), so a pass that moves any size is followed by another on its output
    # until a pass writes back what it read, at most `passes` times
    targets = load_targets(targets_path)
    try:
        sizes = load_sizes(sizes_path, array=False)
    except SchematicError as error:
        raise SizeError(str(error)) from None
    wiring = load_wiring(wiring_path)
    started = time.monotonic()
    for number in range(1, passes + 1):
        result, predictions, summary = size_pass(targets, sizes, wiring, limits, cache, best, report)
        changes = moved(sizes, result)
        if not changes:
            break
        report(f"pass {number} moved " + "; ".join(changes))
        sizes = result
    else:
        require(False, f"the sizing did not settle in {passes} passes; the last moved "
                + "; ".join(changes), best, summary["misses"])
    summary["passes"] = number
    summary["seconds"] = time.monotonic() - started
    return result, predictions, summary


def size_pass(targets, sizes, wiring, limits, cache, best, report):
    sizes = copy.deepcopy(sizes)
    corner_list, crossings = corner_set(targets, limits)
    names = [corner["name"] for corner in corner_list]
    tt = names[0]
    held = names + list(targets["compression"]["crossings"])
    searched = corner_list + [crossing for crossing in crossings if crossing["name"] in held]
    everything = corner_list + crossings
    every_name = [condition["name"] for condition in everything]
    drop = targets["dac"]["knee_drop_pct"] / 100

    started = time.monotonic()
    try:
        models = characterise_rings(targets, sizes, wiring, searched, cache, report)
        units = characterise_units(sizes, everything, sizes["bias"]["iref_ua"] * 1e-6, drop, cache)
    except (kit.KitError, characterise.CharacteriseError, RingError, dac.DacError) as error:
        raise SizeError(f"characterisation: {error}") from None
    if not models:
        raise SizeError("no ring of the search gives a frequency at every corner and crossing")
    report(f"characterised {len(models)} rings at {len(searched)} corners and crossings "
           f"in {time.monotonic() - started:.0f} s")

    candidates = {}
    for key, corner_models in models.items():
        try:
            candidates[key] = plan_candidate(targets, corner_models, units, tt, held, held)
        except (dac.DacError, RingError, SizeError) as error:
            report(f"ring wn {key[0]:g} wp {key[1]:g} left out: {error}")
    if not candidates:
        raise SizeError("no ring of the search gives a DAC line")
    report(candidate_table(candidates, names, held))
    chosen, misses = choose(targets, candidates, names, held, best)
    plan = candidates[chosen]
    sizes = ring_sizes(sizes, *chosen)
    sizes["dac"]["n0"] = plan["n0"]
    sizes["bias"]["iref_ua"] = round(plan["iref"] * 1e6, 2)
    iref = sizes["bias"]["iref_ua"] * 1e-6

    # the bank for lock on the chosen ring; the search ran with the side of the sizes file
    searched_side = sizes["bank"]["c_unit_side"]
    side, coupling_predictions = size_coupling(targets, sizes, wiring, plan["lines"], corner_list, cache, best,
                                               misses, report)
    sizes["bank"]["c_unit_side"] = side
    report(f"C_unit side {side:g} um ({cmim_capacitance(side):.2f} fF); the ring search ran with {searched_side:g} um")

    # the chosen ring again with that bank at every corner and crossing, the unit again at the
    # chosen iref, then every figure from them
    try:
        chosen_targets = dict(targets, search=dict(targets["search"], rings=[list(chosen)]))
        extra = characterise_rings(chosen_targets, sizes, wiring, everything, cache, report)
        if chosen not in extra:
            raise SizeError("the chosen ring with its bank gives no frequency at every corner and crossing")
        ring_models = dict(extra[chosen])
        units = characterise_units(sizes, everything, iref, drop, cache)
        lines = {name: dac.code_line(ring_models[name], units[name][0], plan["n0"]) for name in every_name}
        i10 = lines[tt]["current"][dac.SLOPE_CODE]
        exponent = ring_models[tt].exponent(i10)
        unit_sigma = unit_sigma_pct(sizes, corner_list[0], iref, cache)
        ring_sigma = ring_sigma_pct(sizes, wiring, corner_list[0], i10, targets["mismatch"]["ring_samples"], cache)
        diodes = diode_curves(sizes, everything, cache)
    except (kit.KitError, characterise.CharacteriseError, RingError, dac.DacError) as error:
        raise SizeError(f"characterisation: {error}") from None

    # the unit re-run at the chosen iref must still hold the bounds that chose the ring
    for value, text in shortfalls(targets, {"lines": lines}, held).values():
        if value > 0 and text not in misses:
            require(False, f"{text} with the unit at the chosen iref", best, misses)

    units_at_10 = plan["n0"] + dac.SLOPE_CODE
    unit_sigma, dac_share = size_mismatch(sizes, unit_sigma, ring_sigma, units_at_10, exponent,
                                          targets["mismatch"]["sigma_max_pct"], best, misses)
    sigma = math.hypot(dac_share, ring_sigma)
    # the fspread bench draws its own bias diode for every sample, where the array shares one
    bias_share = dac.mismatch_pct(unit_sigma, sizes["bias"]["diode_units"], exponent)
    bench_sigma = math.hypot(sigma, bias_share)

    park_width, park_length, park_errors, park_misses = choose_parking(targets, lines, diodes, names, every_name)
    sizes["parking"]["wn"], sizes["parking"]["ln"] = park_width, park_length
    for miss in park_misses:
        require(False, miss, best, misses)
    dump_width, dump_length, levels, dump_headroom = size_dump(targets, lines, units, diodes, corner_list)
    sizes["dump"]["wn"], sizes["dump"]["ln"], sizes["dump"]["ng"] = dump_width, dump_length, 1

    try:
        filter_data = characterise_filter(targets, sizes, wiring, corner_list, iref, cache)
    except (kit.KitError, characterise.CharacteriseError, RingError) as error:
        raise SizeError(f"characterisation: {error}") from None
    sizes["filter"], filter_predictions = size_filter(targets, filter_data, lines, corner_list, best, misses)

    predictions = {}
    for condition in everything:
        name = condition["name"]
        line = lines[name]
        r2, compression = line_figures(line)
        knees = units[name][1]
        table = {
            "f10_ghz": line["freq"][dac.SLOPE_CODE] / 1e9,
            "slope_pct": line["slope_pct"],
            "i10_ua": line["current"][dac.SLOPE_CODE] * 1e6,
            "vr_code0": line["vr"][0],
            "vr_code10": line["vr"][10],
            "vr_code20": line["vr"][20],
            "r2": r2,
            "compression": compression,
            "unit_knee_v": knees["base"],
            "steered_knee_v": knees["steered"],
            "saturation_margin_v": condition["vdd"] - line["vr"][20] - knees["steered"],
            "park_error_pct": max(abs(value) for value in park_errors[name]),
            "ring_fit_pct": ring_models[name].residual_pct(),
        }
        if name in names:
            table.update({"dump_code0": levels[name][0], "dump_code10": levels[name][1],
                          "dump_code20": levels[name][2]})
            table.update(filter_predictions[name])
            table.update(coupling_predictions[name])
        else:
            table = dict({key: condition[key] for key in ("process", "vdd", "temp", "res", "cap")}, **table)
        predictions[name] = table
    summary = {"ring": chosen, "n0": plan["n0"], "iref_ua": sizes["bias"]["iref_ua"],
               "exponent": exponent, "unit_sigma_pct": unit_sigma, "dac_sigma_pct": dac_share,
               "ring_sigma_pct": ring_sigma, "sigma_pct": sigma, "bias_sigma_pct": bias_share,
               "bench_sigma_pct": bench_sigma, "dump_headroom_v": dump_headroom,
               "knee_drop_pct": targets["dac"]["knee_drop_pct"],
               "corners": names, "misses": misses, "candidates": candidates, "held": held,
               "seconds": time.monotonic() - started}
    return sizes, predictions, summary


def line_compression(freq):
    # the same figure as the bench's compression
    try:
        return measure.compression(dac.CODES, freq)
    except MeasureError as error:
        raise SizeError(f"predicted line: {error}") from None


def line_r2(freq):
    # the same fit as the bench's figure r2
    try:
        return float(line_fit(dac.CODES, freq)[2])
    except MeasureError as error:
        raise SizeError(f"predicted line: {error}") from None


# output

def value_text(value):
    # numpy scalars of the characterisation are written as the Python numbers that they hold
    if hasattr(value, "item"):
        value = value.item()
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    raise SizeError(f"cannot write {value!r}")


def table_lines(name, table):
    lines = [f"[{name}]"]
    for key, value in table.items():
        lines.append(f"{key} = {value_text(value)}")
    return lines + [""]


def header(command, misses):
    lines = [f"# Written by `{command}`; do not edit by hand, change the targets and rerun."]
    if misses:
        lines.append("# The targets are not all met; this is the closest sizing of the search:")
        lines += [f"#   {miss}" for miss in misses]
    return lines + [""]


# the DOM choice of the phase model's study, which a sizing run keeps
DOM_MARK = "# [dom] written by"
# sections that later commands write as blocks of their own, which a sizing run keeps as they are
KEPT_SECTIONS = ("dom", "averager", "placement")


def write_sizes(sizes, path, command, misses):
    lines = header(command, misses)
    for section, table in sizes.items():
        if section not in KEPT_SECTIONS:
            lines += table_lines(section, table)
    path = Path(path)
    path.write_text(tomlfile.kept_blocks(path, "\n".join(lines)))


def write_predictions(predictions, summary, path, command):
    lines = header(command, summary["misses"])
    for name, table in predictions.items():
        kind = "corner" if name in summary["corners"] else "crossing"
        lines += table_lines(f"{kind}.{name}", table)
    sizing = {key: value for key, value in summary.items()
              if key not in ("misses", "ring", "seconds", "corners", "candidates", "held")}
    sizing["ring"] = [float(width) for width in summary["ring"]]
    lines += table_lines("sizing", sizing)
    path = Path(path)
    path.write_text(tomlfile.kept_blocks(path, "\n".join(lines)))
