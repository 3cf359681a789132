"""Writes tests/faults/idac_msb_half.patch from the committed netlists: ring FAULTED of osc_array
takes a copy of osc_cell whose 16 MSB DAC units are at half width. The patch is a deliberate test
bug for the fault of that name; rerun this script whenever either netlist changes.

    python3 tests/faults/make_idac_msb_half.py
"""
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ARRAY = ROOT / "netlist" / "osc_array.spice"
CELL = ROOT / "netlist" / "osc_cell.spice"
PATCH = ROOT / "tests" / "faults" / "idac_msb_half.patch"
FAULTED = 12
VARIANT = "osc_cell_msbhalf"
HEADER = [
    "deliberate test bug: the fault idac_msb_half of signoff/array.toml.",
    f"Ring {FAULTED} of osc_array takes {VARIANT}, a copy of osc_cell whose 16 MSB DAC units",
    "(XMU4) are at half width; spec:freq_linearity must fail, for that ring alone.",
    "Written by tests/faults/make_idac_msb_half.py from netlist/osc_array.spice and",
    "netlist/osc_cell.spice; do not edit by hand.",
    "",
]


def variant(cell_text):
    lines = cell_text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt osc_cell "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    body = lines[start:end + 1]
    body[0] = body[0].replace(".subckt osc_cell ", f".subckt {VARIANT} ", 1)
    # the schematic writes the MSB group as one instance of 16 units
    msb = [index for index, line in enumerate(body) if line.startswith("XMU4 ")]
    if len(msb) != 1 or not body[msb[0]].endswith(" m=16"):
        raise SystemExit(f"{CELL}: no single XMU4 line of 16 units")
    width = re.search(r" w=([0-9.]+)u ", body[msb[0]])
    body[msb[0]] = body[msb[0]].replace(width.group(0), f" w={float(width.group(1)) / 2:g}u ", 1)
    return ["* deliberate test bug: osc_cell with its 16 MSB DAC units at half width"] + body


def patched(array_text, cell_text):
    lines = array_text.splitlines()
    instance = next(index for index, line in enumerate(lines) if line.startswith(f"x{FAULTED} "))
    if not lines[instance].endswith(" osc_cell"):
        raise SystemExit(f"{ARRAY}: x{FAULTED} is not an osc_cell")
    lines[instance] = lines[instance][:-len("osc_cell")] + VARIANT
    end = max(index for index, line in enumerate(lines) if line.strip() == ".end")
    return lines[:end] + variant(cell_text) + lines[end:]


def patch_text():
    before = ARRAY.read_text().splitlines()
    after = patched(ARRAY.read_text(), CELL.read_text())
    diff = difflib.unified_diff(before, after, "a/netlist/osc_array.spice", "b/netlist/osc_array.spice", lineterm="")
    return "\n".join(HEADER + list(diff)) + "\n"


if __name__ == "__main__":
    PATCH.write_text(patch_text())
    print(f"wrote {PATCH.relative_to(ROOT)}")
    sys.exit(0)
