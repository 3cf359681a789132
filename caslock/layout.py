from pathlib import Path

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


def write(sizes_path=SIZES, output=OUTPUT):
    sizes = load_sizes(sizes_path)
    output = Path(output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(tcl_text(sizes, describe(sizes_path)))
    except OSError as error:
        raise SchematicError(f"{error.filename}: cannot write ({error.strerror})") from None
    return output
