import argparse
import sys
from pathlib import Path

import numpy as np

from caslock import kit
from caslock.schematic import ROOT, SIZES, SchematicError, bank_groups, load_sizes

OUTPUT = ROOT / "build" / "leakage"
AVG_BELOW_VDD = 0.1
SWEEP_STEP = 0.005
# the sweep reaches past the swing on both sides, where the junctions clamp
SWEEP_MARGIN = 0.45
MEAN_STEP = 0.001


class LeakageError(Exception):
    pass


# equilibrium

def triangle(points=400):
    phase = np.arange(points) / points
    return np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)


def equilibrium(voltage, current, amplitude):
    # the DC level of a node that swings by +-amplitude through a capacitor, where the
    # current leaving it through its devices averages to zero over a cycle
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise LeakageError("the sweep must hold at least two rising voltages")
    low = voltage[0] + amplitude
    high = voltage[-1] - amplitude
    if low > high:
        raise LeakageError(f"a swing of +-{amplitude:g} V does not fit in the sweep "
                           f"from {voltage[0]:g} to {voltage[-1]:g} V")

    shape = triangle()
    means = np.arange(low, high + MEAN_STEP / 2, MEAN_STEP)
    net = np.array([np.interp(mean + amplitude * shape, voltage, current).mean() for mean in means])
    crossing = np.flatnonzero(np.sign(net[:-1]) != np.sign(net[1:]))
    if net[0] * net[-1] > 0 or crossing.size == 0:
        raise LeakageError("the mean leakage does not change sign over the sweep, so there is no DC level")
    index = crossing[0]
    fraction = net[index] / (net[index] - net[index + 1])
    return means[index] + fraction * (means[index + 1] - means[index])


# ngspice

def deck(corner, width):
    vdd = corner["vdd"]
    lines = [f"* off bank switch of {width:g} um, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [
        f"Vdd vdd 0 {vdd}",
        f"Vavg avg 0 {vdd - AVG_BELOW_VDD}",
        "Vx x 0 0",
        f"Xswitch avg vdd x vdd sg13_lv_pmos w={width:g}u l=0.13u ng=1 m=1",
        ".control",
        f"dc Vx {-SWEEP_MARGIN} {vdd + SWEEP_MARGIN} {SWEEP_STEP}",
        "wrdata sweep.txt -i(Vx)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except OSError as error:
        raise LeakageError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError:
        raise LeakageError(f"{path}: not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise LeakageError(f"{path}: expected two columns of voltage and current")
    return table[:, 0], table[:, 1]


def sweep(corner, width, folder):
    try:
        kit.run_deck(deck(corner, width), folder, timeout=300)
    except kit.KitError as error:
        raise LeakageError(str(error)) from None
    return read_sweep(Path(folder) / "sweep.txt")


def study(amplitude, sizes=SIZES, limits=kit.LIMITS, output=OUTPUT):
    groups = bank_groups(load_sizes(sizes, array=False))
    rows = []
    try:
        found = kit.corners(limits)
    except kit.KitError as error:
        raise LeakageError(str(error)) from None
    for corner in found:
        for group in groups:
            folder = Path(output) / f"{corner['name']}_{group['bit']}"
            voltage, current = sweep(corner, group["w_switch"], folder)
            level = equilibrium(voltage, current, amplitude)
            rows.append((corner["name"], corner["vdd"], group["bit"], level, level + amplitude - corner["vdd"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caslock.leakage")
    parser.add_argument("--amplitude", type=float, default=0.37,
                        help="half the swing of an inner node, V (0.37)")
    args = parser.parse_args(argv)
    try:
        if not args.amplitude > 0:
            raise LeakageError(f"--amplitude must be positive, got {args.amplitude}")
        rows = study(args.amplitude)
    except (LeakageError, SchematicError) as error:
        print(f"caslock leakage: {error}", file=sys.stderr)
        return 1

    print("corner  vdd   unit  dc_level  peak_over_vdd")
    for name, vdd, bit, level, over in rows:
        print(f"{name:6s}  {vdd:.2f}  x_{bit}   {level:.3f}     {over:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
