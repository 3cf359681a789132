"""Post of the c1_channel bench: the series resistance of the filter capacitor C1 and what it
costs the filter's attenuation.

The kit's MOS model is quasi-static, so C1 simulates as a lossless capacitor. Each drawn finger
of W by L has its channel fed from the source and drain strips at both ends, which puts R_ch / 12
in series with it (R_ch the channel's resistance from end to end, which the bench measures at the
gate's bias level), and its gate poly contacted at one end, which puts R_s W / (3 L) in series
(R_s the salicided poly sheet). For N fingers in parallel with one gate contact each:

    R_esr = R_ch / (12 N) + R_s W / (3 L N) + R_contact / N

C1 is the shunt element of the ladder's first section, whose gain to vf is Z / (R1 + Z) with Z
C1's impedance; R2 with the DAC gates loads vf with about 1 kohm against C1's 20 to 30 ohm at
the ring frequency and is left out. R_esr in series with C1 turns the gain into
(Z + R_esr) / (R1 + Z + R_esr), and the attenuation falls by the ratio of the two.
"""
import argparse
import math
import os
import sys
from pathlib import Path

from caslock import kit, measure, tomlfile
from caslock.measure import MeasureError
from caslock.schematic import SIZES, SchematicError, load_sizes

# the drain sits this far below the source in the bench
DRAIN_DROP_V = 1e-3
# salicided poly sheet of the kit's cornerRES.lib (rsh_rsil) by resistor corner, ohm
POLY_SHEET = {"typ": 7.0, "wcs": 7.98, "bcs": 6.02}
# one gate contact on each finger, an estimate of the contact's resistance, ohm
GATE_CONTACT_OHM = 15.0
PREDICTED = ("c1_pf", "r1_ohm", "f10_ghz", "f10_bank_ghz")


def read_channel(path):
    # the bench's one row: the finger's source-gate voltage, the cell's own vf below vdd, and the
    # current through the 1 mV source
    path = Path(path)
    lines = [line for line in tomlfile.text_lines(path, MeasureError) if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, expected a header and one row")
    header = [name.lower() for name in lines[0].split()]
    row = lines[1].split()
    if len(row) != len(header) or not {"vsg", "vsg_cell", "ich"} <= set(header):
        raise MeasureError(f"{path}: header {' '.join(header)!r} does not hold vsg, vsg_cell and ich over one row")
    try:
        values = {name: float(text) for name, text in zip(header, row)}
    except ValueError:
        raise MeasureError(f"{path}: cannot read the row '{lines[1].strip()}'") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: the row is not finite")
    if not values["vsg"] > 0:
        raise MeasureError(f"{path}: the gate lies {values['vsg']:g} V from the source, not below it")
    if values["ich"] == 0:
        raise MeasureError(f"{path}: no current through the finger's channel")
    return values["vsg"], values["vsg_cell"], abs(values["ich"])


def series_resistance(r_finger, w, l, fingers, poly_sheet, contact=GATE_CONTACT_OHM):
    # channel, gate poly and contact parts of the drawn capacitor's series resistance, ohm
    if not (r_finger > 0 and w > 0 and l > 0 and fingers > 0 and poly_sheet > 0):
        raise MeasureError("the channel resistance, the finger and the poly sheet must be positive")
    return {"channel": r_finger / (12 * fingers),
            "gate": poly_sheet * w / (3 * l * fingers) + contact / fingers}


def loss_db(frequency, resistance, capacitance, r1):
    # attenuation of the first section lost by a resistance in series with its shunt capacitor
    if not (frequency > 0 and resistance >= 0 and capacitance > 0 and r1 > 0):
        raise MeasureError("the frequency, C1 and R1 must be positive and the series resistance not negative")
    shunt = 1 / (2j * math.pi * frequency * capacitance)
    lossless = shunt / (r1 + shunt)
    lossy = (shunt + resistance) / (r1 + shunt + resistance)
    return 20 * math.log10(abs(lossy) / abs(lossless))


def figures(folder, sizes, prediction, res):
    vsg, vsg_cell, current = read_channel(Path(folder) / "channel.txt")
    ladder = sizes["filter"]
    if res not in POLY_SHEET:
        raise MeasureError(f"resistor corner '{res}' has no poly sheet (known: {', '.join(POLY_SHEET)})")
    r_finger = DRAIN_DROP_V / current
    fingers = ladder["c1_ng"] * ladder["c1_count"]
    parts = series_resistance(r_finger, ladder["c1_w"], ladder["c1_l"], fingers, POLY_SHEET[res])
    esr = parts["channel"] + parts["gate"]
    c1, r1 = prediction["c1_pf"] * 1e-12, prediction["r1_ohm"]
    return {
        "vsg_v": vsg,
        "vsg_cell_v": vsg_cell,
        "r_finger_kohm": r_finger / 1e3,
        "r_sheet_kohm": r_finger * ladder["c1_w"] / ladder["c1_l"] / 1e3,
        "fingers": int(fingers),
        "esr_channel_ohm": parts["channel"],
        "esr_gate_ohm": parts["gate"],
        "esr_ohm": esr,
        "loss_db": loss_db(prediction["f10_ghz"] * 1e9, esr, c1, r1),
        "loss_bank_db": loss_db(prediction["f10_bank_ghz"] * 1e9, esr, c1, r1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caslock.filter_esr")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--predictions", default=measure.PREDICTIONS)
    parser.add_argument("--limits", default=measure.LIMITS)
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run folder")
        corner, point = measure.operating_point(os.environ)
        prediction = measure.read_prediction(args.predictions, corner, point, args.limits, PREDICTED)
        try:
            table = next(item for item in kit.corners(args.limits) if item["name"] == corner)
        except (StopIteration, kit.KitError):
            raise MeasureError(f"{args.limits}: no corner named '{corner}'") from None
        try:
            sizes = load_sizes(args.sizes, array=False)
        except SchematicError as error:
            raise MeasureError(str(error)) from None
        result = figures(folder, sizes, prediction, table.get("res", "typ"))
    except MeasureError as error:
        print(f"filter_esr: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
