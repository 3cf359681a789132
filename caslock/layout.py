from pathlib import Path

from caslock import tomlfile
from caslock.schematic import DAC_ROWS, SIZES, SchematicError, bank_groups, dac_groups, describe, load_sizes

OUTPUT = Path("build") / "layout" / "sizes.tcl"


def number(value):
    return f"{value:.10g}"


def tcl_text(sizes, source):
    lines = [f"# written by `python3 -m caslock layout-sizes` from {source}"]
    for section, table in sizes.items():
        for key, value in table.items():
            lines.append(f"set sizes({section}.{key}) {number(value)}")

    # the switch finger split is shared with the schematic, so that LVS sees the same devices
    groups = [f"{{{group['tag']} {group['units']} {number(group['w_switch'])} "
              f"{group['ng_switch']}}}" for group in dac_groups(sizes)]
    lines.append(f"set dac_groups {{{' '.join(groups)}}}")
    banks = [f"{{{group['bit']} {group['units']} {number(group['w_switch'])}}}"
             for group in bank_groups(sizes)]
    lines.append(f"set bank_groups {{{' '.join(banks)}}}")
    lines.append(f"set dac_rows {DAC_ROWS}")
    return "\n".join(lines) + "\n"


def dummy_count(extracted, sizes, cell="osc_cell"):
    # DAC dummies in Magic's extraction: PMOS of the unit's size with every terminal on vdd.
    # signoff's LVS drops a device whose drain, gate and source share a net, so it cannot count them
    extracted = Path(extracted)
    lines = tomlfile.text_lines(extracted, SchematicError)
    if not any(line.split()[:2] == [".subckt", cell] for line in lines if line.strip()):
        raise SchematicError(f"{extracted}: no .subckt {cell}")

    unit = (sizes["dac"]["w_unit"], sizes["dac"]["l_unit"])
    count = devices = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][:1] in ("X", "x", "M", "m"):
            continue
        if len(fields) < 6:
            raise SchematicError(f"{extracted}:{number}: cannot read the device '{line}'")
        devices += 1
        terminals, model = fields[1:5], fields[5]
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
        except (KeyError, ValueError):
            if model.startswith("sg13_lv_"):
                raise SchematicError(f"{extracted}:{number}: no w and l in '{line}'") from None
            continue
        if model == "sg13_lv_pmos" and set(terminals) == {"vdd"} and \
                all(abs(a - b) < 1e-6 for a, b in zip(size, unit)):
            count += 1
    if devices == 0:
        raise SchematicError(f"{extracted}: no devices")
    return count


def write(sizes_path=SIZES, output=OUTPUT):
    sizes = load_sizes(sizes_path, array=False)
    output = Path(output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(tcl_text(sizes, describe(sizes_path)))
    except OSError as error:
        raise SchematicError(f"{error.filename}: cannot write ({error.strerror})") from None
    return output
