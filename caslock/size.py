import copy
import math
import time
from pathlib import Path

import numpy as np

from caslock import characterise, dac, kit, tomlfile
from caslock.ring import RingError, RingModel
from caslock.measure import MeasureError, line_fit
from caslock.schematic import ROOT, SIZES, SchematicError, describe, load_sizes

PREDICTIONS = ROOT / "design" / "predictions.toml"
WIRING = ROOT / "design" / "wiring.toml"

# typical cap_cmim of the kit: 1.5 fF/um2 and 0.04 fF/um of edge
CMIM_AREA = 1.5
CMIM_EDGE = 0.04
GRID = 0.01
DIODE_GRID = 0.05
CODE_STEER = 31
DUMP_CODES = (0, 10, 20)
DUMP_LENGTH = 0.5

NUMBER = (int, float)
TARGETS = {
    "frequency": {"f10_ghz": NUMBER, "f10_floor_ghz": NUMBER, "f10_least_ghz": NUMBER, "slope_pct": NUMBER},
    "dac": {"i10_min_ua": NUMBER, "i10_max_ua": NUMBER},
    "headroom": {"vr20_max": NUMBER, "vr20_aim": NUMBER, "crossing": dict},
    "mismatch": {"sigma_max_pct": NUMBER, "ring_samples": int},
    "parking": {"error_max_pct": NUMBER, "codes": list},
    "dump": {"headroom_min_v": NUMBER, "margin_v": NUMBER},
    "bank": {"c_unit_ff": NUMBER},
    "search": {"rings": list, "currents_ua": list},
}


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

    dac_targets, headroom = targets["dac"], targets["headroom"]
    if dac_targets["i10_min_ua"] > dac_targets["i10_max_ua"]:
        raise SizeError(f"{path}: [dac] i10_min_ua lies above i10_max_ua")
    if headroom["vr20_aim"] > headroom["vr20_max"]:
        raise SizeError(f"{path}: [headroom] vr20_aim lies above vr20_max")
    if targets["frequency"]["f10_floor_ghz"] > targets["frequency"]["f10_ghz"]:
        raise SizeError(f"{path}: [frequency] f10_floor_ghz lies above f10_ghz")
    if targets["frequency"]["f10_least_ghz"] > targets["frequency"]["f10_floor_ghz"]:
        raise SizeError(f"{path}: [frequency] f10_least_ghz lies above f10_floor_ghz")
    crossing = headroom["crossing"]
    for key in ("name", "process", "vdd", "temp"):
        if key not in crossing:
            raise SizeError(f"{path}: [headroom] crossing has no '{key}'")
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


def cmim_side(capacitance_ff):
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance_ff)) / (2 * CMIM_AREA)
    return round(math.ceil(side / GRID - 1e-9) * GRID, 4)


# characterisation

def ring_sizes(sizes, wn, wp):
    trial = copy.deepcopy(sizes)
    trial["ring"]["wn"], trial["ring"]["wp"] = float(wn), float(wp)
    return trial


def characterise_rings(targets, sizes, wiring, corner_list, cache):
    jobs, keys = [], []
    for wn, wp in targets["search"]["rings"]:
        trial = ring_sizes(sizes, wn, wp)
        for corner in corner_list:
            for current in targets["search"]["currents_ua"]:
                text = characterise.ring_deck(corner, trial, wiring, current * 1e-6)
                keys.append((wn, wp, corner["name"], current * 1e-6))
                jobs.append(lambda text=text: kit.cached_run(text, cache, "ring.txt"))
    folders = kit.run_all(jobs)

    points = {}
    for key, folder in zip(keys, folders):
        freq, vr = characterise.read_ring(folder / "ring.txt")
        points.setdefault(key[:3], []).append((key[3], freq, vr))
    models = {}
    for (wn, wp, name), rows in points.items():
        current, freq, vr = zip(*rows)
        models.setdefault((wn, wp), {})[name] = RingModel(current, freq, vr)
    return models


def characterise_units(sizes, corner_list, iref, cache):
    jobs = [lambda corner=corner: kit.cached_run(characterise.dac_deck(corner, sizes, iref), cache, "unit.txt")
            for corner in corner_list]
    curves = {}
    for corner, folder in zip(corner_list, kit.run_all(jobs)):
        drain, current = characterise.read_unit(folder / "unit.txt")
        curves[corner["name"]] = (dac.UnitCurve(drain, current, iref),
                                  characterise.knee(drain, current, corner["vdd"]))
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

def plan_candidate(targets, models, units, tt, corner_names, crossing):
    frequency, window = targets["frequency"], targets["dac"]
    ring_tt, (unit_tt, _) = models[tt], units[tt]
    low, high = window["i10_min_ua"] * 1e-6, window["i10_max_ua"] * 1e-6

    wanted = ring_tt.current_for(frequency["f10_ghz"] * 1e9)
    i10 = min(max(wanted if wanted is not None else high, low), high)
    n0 = dac.base_units(ring_tt, i10, frequency["slope_pct"])
    best = None
    for trial in range(max(1, n0 - 4), n0 + 5):
        iref = unit_tt.iref * i10 / ((trial + dac.SLOPE_CODE) * unit_tt.at(ring_tt.supply(i10)))
        line = dac.code_line(ring_tt, unit_tt, trial, iref)
        miss = abs(line["slope_pct"] - frequency["slope_pct"])
        if best is None or miss < best[0]:
            best = (miss, trial, iref)
    _, n0, iref = best

    lines = {name: dac.code_line(models[name], units[name][0], n0, iref) for name in corner_names + [crossing]}
    return {"n0": n0, "iref": iref, "lines": lines}


def candidate_table(candidates, names, crossing):
    rows = ["  wn    wp   n0  iref uA  I10 uA  " + "  ".join(f"f10 {name:3s}" for name in names)
            + "  " + "  ".join(f"slope {name:3s}" for name in names) + f"  vr20 {crossing}"]
    for (wn, wp), plan in candidates.items():
        lines = plan["lines"]
        rows.append(f"{wn:4g}  {wp:4g}  {plan['n0']:3d}  {plan['iref'] * 1e6:7.2f}  "
                    f"{lines[names[0]]['current'][10] * 1e6:6.1f}  "
                    + "  ".join(f"{lines[name]['freq'][10] / 1e9:7.3f}" for name in names) + "  "
                    + "  ".join(f"{lines[name]['slope_pct']:9.3f}" for name in names)
                    + f"  {lines[crossing]['vr'][20]:12.3f}")
    return "\n".join(rows)


def shortfalls(targets, plan, corner_names, crossing):
    # relative misses of the hard targets; zero where met
    floor = targets["frequency"]["f10_floor_ghz"] * 1e9
    ceiling = targets["headroom"]["vr20_max"]
    slowest = min(corner_names, key=lambda name: plan["lines"][name]["freq"][dac.SLOPE_CODE])
    f10 = plan["lines"][slowest]["freq"][dac.SLOPE_CODE]
    vr20 = plan["lines"][crossing]["vr"][20]
    return {
        "f10_floor": (max(0.0, (floor - f10) / floor), f"f(10) at {slowest} is {f10 / 1e9:.3f} GHz "
                      f"against a floor of {floor / 1e9:g} GHz"),
        "vr_ceiling": (max(0.0, (vr20 - ceiling) / ceiling), f"vr at code 20 at {crossing} is {vr20:.3f} V "
                       f"against a ceiling of {ceiling:g} V"),
    }


def choose(targets, candidates, corner_names, crossing, best):
    aim = targets["frequency"]["f10_ghz"] * 1e9
    tt = corner_names[0]
    scored = []
    for key, plan in candidates.items():
        misses = shortfalls(targets, plan, corner_names, crossing)
        worst = max(value for value, _ in misses.values())
        f10 = plan["lines"][tt]["freq"][dac.SLOPE_CODE]
        scored.append((worst, abs(f10 - aim), plan["lines"][crossing]["vr"][20], key, misses))
    feasible = [entry for entry in scored if entry[0] == 0]
    if feasible:
        entry = min(feasible, key=lambda item: (item[1], item[2]))
        return entry[3], []

    if not best:
        closest = min(scored, key=lambda item: item[0])
        lines = []
        for name in closest[4]:
            reached = min(scored, key=lambda item: item[4][name][0])
            if reached[4][name][0] > 0:
                lines.append(f"{name}: best {reached[4][name][1]} (wn {reached[3][0]:g}, wp {reached[3][1]:g})")
        binding = [text for value, text in closest[4].values() if value > 0]
        lines.append(f"closest ring (wn {closest[3][0]:g}, wp {closest[3][1]:g}) misses by "
                     f"{closest[0] * 100:.1f}%: " + "; ".join(binding))
        raise SizeError("no ring of the search meets the targets\n  " + "\n  ".join(lines))

    # the closest sizing keeps the frequency at which the sample still falls after enough
    # cycles, and then lets vr exceed its ceiling by the least
    least = targets["frequency"]["f10_least_ghz"] * 1e9
    kept = [entry for entry in scored if slowest_f10(candidates[entry[3]], corner_names) >= least]
    if not kept:
        fastest = max(slowest_f10(plan, corner_names) for plan in candidates.values())
        raise SizeError(f"no ring of the search keeps f(10) at its slowest corner at "
                        f"{least / 1e9:g} GHz or more; the fastest reaches {fastest / 1e9:.3f} GHz")
    entry = min(kept, key=lambda item: (item[4]["vr_ceiling"][0],
                                        -slowest_f10(candidates[item[3]], corner_names)))
    return entry[3], [text for value, text in entry[4].values() if value > 0]


def slowest_f10(plan, corner_names):
    return min(plan["lines"][name]["freq"][dac.SLOPE_CODE] for name in corner_names)


# loads

def diode_level(voltage, curves, kind, length, width, current):
    # the voltage at which a diode of this width carries the current, interpolated in log width
    widths = np.array(characterise.DIODE_WIDTHS)
    table = np.array([curves[(kind, grid, length)] for grid in widths])
    at_width = np.array([np.interp(math.log(width), np.log(widths), table[:, index])
                         for index in range(voltage.size)])
    if not at_width[0] <= current <= at_width[-1]:
        raise SizeError(f"a {kind} diode of {width:g}/{length:g} um cannot carry {current * 1e6:.1f} uA "
                        f"within the sweep")
    return float(np.interp(current, at_width, voltage))


def diode_widths():
    # the widths that parking and dump try, on DIODE_GRID across the characterised sweep
    return np.arange(characterise.DIODE_WIDTHS[0], characterise.DIODE_WIDTHS[-1] + 1e-9, DIODE_GRID)


def size_parking(targets, lines, diodes, corner_names):
    codes = targets["parking"]["codes"]
    best = None
    for length in characterise.DIODE_LENGTHS:
        for width in diode_widths():
            errors = {}
            try:
                for name in corner_names:
                    voltage, curves = diodes[name]
                    line = lines[name]
                    errors[name] = [
                        (diode_level(voltage, curves, "parking", length, width, line["current"][code])
                         / line["vr"][code] - 1) * 100 for code in codes]
            except SizeError:
                continue
            worst = max(abs(value) for values in errors.values() for value in values)
            if best is None or worst < best[0]:
                best = (worst, round(float(width), 4), length, errors)
    if best is None:
        raise SizeError("no parking diode of the grid carries the ring current at every corner")
    return best


def dump_levels(voltage, curves, units, lines, name, width, length):
    line = lines[name]
    return [diode_level(voltage, curves, "dump", length, width,
                        (CODE_STEER - code) * units[name][0].at(line["vr"][code]))
            for code in DUMP_CODES]


def size_dump(targets, lines, units, diodes, corners, length=DUMP_LENGTH):
    # the dump diode lies nearest vr over codes 0, 10 and 20 at every corner, while it keeps
    # its headroom below VDD for the steered units
    floor = targets["dump"]["headroom_min_v"] + targets["dump"]["margin_v"]
    best = None
    for width in diode_widths():
        try:
            levels = {corner["name"]: dump_levels(*diodes[corner["name"]], units, lines, corner["name"],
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
    crossing = dict(targets["headroom"]["crossing"])
    if crossing["name"] in [corner["name"] for corner in found]:
        raise SizeError(f"the crossing '{crossing['name']}' has the name of a corner of {limits}")
    return found, crossing


def size(targets_path, sizes_path=SIZES, wiring_path=WIRING, limits=kit.LIMITS,
         cache=characterise.CACHE, best=False, report=print):
    targets = load_targets(targets_path)
    try:
        sizes = load_sizes(sizes_path)
    except SchematicError as error:
        raise SizeError(str(error)) from None
    wiring = load_wiring(wiring_path)
    corner_list, crossing = corner_set(targets, limits)
    names = [corner["name"] for corner in corner_list]
    tt = names[0]
    everything = corner_list + [crossing]
    sizes["bank"]["c_unit_side"] = cmim_side(targets["bank"]["c_unit_ff"])

    started = time.monotonic()
    try:
        models = characterise_rings(targets, sizes, wiring, everything, cache)
        units = characterise_units(sizes, everything, sizes["bias"]["iref_ua"] * 1e-6, cache)
    except (kit.KitError, characterise.CharacteriseError, RingError, dac.DacError) as error:
        raise SizeError(f"characterisation: {error}") from None
    report(f"characterised {len(models)} rings at {len(everything)} corners "
           f"in {time.monotonic() - started:.0f} s")

    candidates = {}
    for key, corner_models in models.items():
        try:
            candidates[key] = plan_candidate(targets, corner_models, units, tt, names, crossing["name"])
        except (dac.DacError, RingError) as error:
            report(f"ring wn {key[0]:g} wp {key[1]:g} left out: {error}")
    if not candidates:
        raise SizeError("no ring of the search gives a DAC line")
    report(candidate_table(candidates, names, crossing["name"]))
    chosen, misses = choose(targets, candidates, names, crossing["name"], best)
    plan = candidates[chosen]
    ring_models = models[chosen]
    sizes = ring_sizes(sizes, *chosen)
    sizes["dac"]["n0"] = plan["n0"]
    sizes["bias"]["iref_ua"] = round(plan["iref"] * 1e6, 2)
    iref = sizes["bias"]["iref_ua"] * 1e-6

    # the unit again at the chosen iref, then every figure from it
    try:
        units = characterise_units(sizes, everything, iref, cache)
        lines = {name: dac.code_line(ring_models[name], units[name][0], plan["n0"])
                 for name in names + [crossing["name"]]}
        i10 = lines[tt]["current"][dac.SLOPE_CODE]
        exponent = ring_models[tt].exponent(i10)
        unit_sigma = unit_sigma_pct(sizes, corner_list[0], iref, cache)
        ring_sigma = ring_sigma_pct(sizes, wiring, corner_list[0], i10, targets["mismatch"]["ring_samples"], cache)
        diodes = diode_curves(sizes, corner_list, cache)
    except (kit.KitError, characterise.CharacteriseError, RingError, dac.DacError) as error:
        raise SizeError(f"characterisation: {error}") from None

    units_at_10 = plan["n0"] + dac.SLOPE_CODE
    unit_sigma, dac_share = size_mismatch(sizes, unit_sigma, ring_sigma, units_at_10, exponent,
                                          targets["mismatch"]["sigma_max_pct"], best, misses)
    sigma = math.hypot(dac_share, ring_sigma)
    # the fspread bench draws its own bias diode for every sample, where the array shares one
    bias_share = dac.mismatch_pct(unit_sigma, sizes["bias"]["diode_units"], exponent)
    bench_sigma = math.hypot(sigma, bias_share)

    parking_error, park_width, park_length, park_errors = size_parking(targets, lines, diodes, names)
    sizes["parking"]["wn"], sizes["parking"]["ln"] = park_width, park_length
    require(parking_error <= targets["parking"]["error_max_pct"],
            f"the parking diode leaves vr {parking_error:.2f}% off its running level, "
            f"the target is {targets['parking']['error_max_pct']:g}%", best, misses)
    dump_width, dump_length, levels, dump_headroom = size_dump(targets, lines, units, diodes, corner_list)
    sizes["dump"]["wn"], sizes["dump"]["ln"], sizes["dump"]["ng"] = dump_width, dump_length, 1

    predictions = {}
    for name in names:
        line = lines[name]
        predictions[name] = {
            "f10_ghz": line["freq"][dac.SLOPE_CODE] / 1e9,
            "slope_pct": line["slope_pct"],
            "i10_ua": line["current"][dac.SLOPE_CODE] * 1e6,
            "vr_code0": line["vr"][0],
            "vr_code10": line["vr"][10],
            "vr_code20": line["vr"][20],
            "park_error_pct": max(abs(value) for value in park_errors[name]),
            "dump_code0": levels[name][0],
            "dump_code10": levels[name][1],
            "dump_code20": levels[name][2],
            "r2": line_r2(line["freq"]),
            "ring_fit_pct": ring_models[name].residual_pct(),
        }
    line = lines[crossing["name"]]
    crossing_figures = {"vr_code20": line["vr"][20], "f10_ghz": line["freq"][dac.SLOPE_CODE] / 1e9,
                        "unit_knee_v": units[crossing["name"]][1]}
    summary = {"ring": chosen, "n0": plan["n0"], "iref_ua": sizes["bias"]["iref_ua"],
               "exponent": exponent, "unit_sigma_pct": unit_sigma, "dac_sigma_pct": dac_share,
               "ring_sigma_pct": ring_sigma, "sigma_pct": sigma, "bias_sigma_pct": bias_share,
               "bench_sigma_pct": bench_sigma, "dump_headroom_v": dump_headroom,
               "misses": misses,
               "seconds": time.monotonic() - started}
    return sizes, predictions, crossing, crossing_figures, summary


def line_r2(freq):
    # the same fit as the bench's figure r2
    try:
        return float(line_fit(dac.CODES, freq)[2])
    except MeasureError as error:
        raise SizeError(f"predicted line: {error}") from None


# output

def value_text(value):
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
        lines.append(f"{key} = {value_text(value.item() if hasattr(value, 'item') else value)}")
    return lines + [""]


def header(command, misses):
    lines = [f"# Written by `{command}`; do not edit by hand, change the targets and rerun."]
    if misses:
        lines.append("# The targets are not all met; this is the closest sizing of the search:")
        lines += [f"#   {miss}" for miss in misses]
    return lines + [""]


def write_sizes(sizes, path, command, misses):
    lines = header(command, misses)
    for section, table in sizes.items():
        lines += table_lines(section, table)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def write_predictions(predictions, crossing, crossing_figures, summary, path, command):
    lines = header(command, summary["misses"])
    for name, table in predictions.items():
        lines += table_lines(f"corner.{name}", table)
    lines += table_lines(f"crossing.{crossing['name']}", crossing_figures)
    sizing = {key: value for key, value in summary.items() if key not in ("misses", "ring", "seconds")}
    sizing["ring"] = [float(width) for width in summary["ring"]]
    lines += table_lines("sizing", sizing)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
