"""osc_array's own sizes and predictions: the averager's rppd and reset switch from the averager's
capacitance, its level against its bias after the release step, and the lock bench's ic placement.

The cell's sizes come from `caslock size`; the averager's capacitance, the ring waveforms, the
starting phases and the placement come from the phase model's curves (design/ring_curves.toml)
and settings (targets/kuramoto.toml)."""
import math
from pathlib import Path

import numpy as np

from caslock import characterise, coupling, kit, kuramoto, tomlfile
from caslock.schematic import ROOT, describe

TARGETS = ROOT / "targets" / "osc_array.toml"
KEYS = {"rppd_width": float, "length_step": float, "w_switch": float, "sample_ns": float}
SIZES_MARK = "# [averager] written by"
PREDICTIONS_MARK = "# [array] written by"


class ArrayError(Exception):
    pass


def read_targets(path=TARGETS):
    path = Path(path)
    table = tomlfile.read(path, ArrayError).get("averager")
    if not isinstance(table, dict):
        raise ArrayError(f"{path}: section [averager] is missing")
    targets = {}
    for key in KEYS:
        if key not in table:
            raise ArrayError(f"{path}: [averager] has no key '{key}'")
        targets[key] = float(tomlfile.positive(table[key], f"{path}: [averager] {key} = {table[key]!r}", ArrayError))
    if targets["rppd_width"] not in characterise.RPPD_WIDTHS:
        raise ArrayError(f"{path}: [averager] rppd_width {targets['rppd_width']:g} um is not one of the "
                         f"characterised {', '.join(f'{width:g}' for width in characterise.RPPD_WIDTHS)} um")
    return targets


def placement(corner, settings):
    # the ic state of every ring for the spread start at mid coupling, chosen on the measured
    # phases of the corner as the phase model chooses it
    entry = corner.curves[settings["lock_coupling"]]
    counts, distances = kuramoto.choose_placement(entry["phase"], settings["pattern"], corner.margin)
    index = kuramoto.ring_states(entry["phase"], counts)
    return index, [int(entry["states"][state]) for state in index], max(distances)


def release_step(corner, settings, index):
    # the DC part of the averager's step when the forced phases are released: the rings' running
    # mean of n_0 less their parked levels, through the averager's share of each n_0
    code = settings["lock_coupling"]
    entry = corner.curves[code]
    level, _ = kuramoto.ring_wave(corner.curves, code, np.full(kuramoto.RINGS, settings["lock_code"]), 1)
    gain = kuramoto.averager_gain(entry, settings["external_ff"])
    return gain * (float(np.sum(level)) - float(np.sum(entry["park"][index])))


def size(targets, settings, corners, rppd):
    # corners: the phase model's corners, tt first; rppd: each corner's rppd table
    code = settings["lock_coupling"]
    capacitance = {corner.name: (kuramoto.RINGS * corner.curves[code]["port_ff"] + settings["external_ff"]) * 1e-15
                   for corner in corners}
    first = corners[0]
    width = targets["rppd_width"]
    try:
        length = coupling.rppd_length(rppd[first.name], width, settings["tau_ns"] * 1e-9 / capacitance[first.name],
                                      targets["length_step"])
    except coupling.CouplingError as error:
        raise ArrayError(f"averager rppd: {error}") from None
    index, states, distance = placement(first, settings)
    sizes = {"averager": {"r_w": width, "r_l": length, "w_switch": targets["w_switch"]},
             "placement": {"lock_states": states}}
    predictions = {}
    for corner in corners:
        resistance = float(coupling.rppd_resistance(rppd[corner.name], width, length))
        step = release_step(corner, settings, index)
        freq = float(kuramoto.ring_frequency(corner.curves, code, [settings["lock_code"]])[0])
        table = {"r_avg_ohm": resistance, "c_avg_ff": capacitance[corner.name] * 1e15,
                 "release_step_mv": step * 1e3}
        table.update(coupling.averager_figures(resistance, capacitance[corner.name], step,
                                               targets["sample_ns"] * 1e-9, freq))
        predictions[corner.name] = table
    return sizes, predictions, math.degrees(distance)


def characterise_rppd(limits, names, cache):
    found = {corner["name"]: corner for corner in kit.corners(limits)}
    jobs = [lambda corner=found[name]: kit.cached_run(characterise.rppd_deck(corner), cache, "rppd.txt")
            for name in names]
    return {name: characterise.read_rppd(folder / "rppd.txt") for name, folder in zip(names, kit.run_all(jobs))}


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def write(sizes, predictions, sizes_path, predictions_path, command):
    note = f" `{command}`; do not edit by hand, rerun it."
    lines = [SIZES_MARK + note]
    for section, table in sizes.items():
        lines.append(f"[{section}]")
        for key, value in table.items():
            text = "[" + ", ".join(number(item) for item in value) + "]" if isinstance(value, list) else number(value)
            lines.append(f"{key} = {text}")
        lines.append("")
    path = Path(sizes_path)
    path.write_text(tomlfile.with_block(path.read_text(), "averager", "\n".join(lines)))

    lines = [PREDICTIONS_MARK + note]
    for name, table in predictions.items():
        lines.append(f"[array.{name}]")
        lines += [f"{key} = {number(value)}" for key, value in table.items()]
        lines.append("")
    path = Path(predictions_path)
    path.write_text(tomlfile.with_block(path.read_text(), "array", "\n".join(lines)))
    return [describe(sizes_path), describe(predictions_path)]
