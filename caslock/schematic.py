import math
import re
from pathlib import Path

import jinja2

from caslock import tomlfile

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
TEMPLATES = ROOT / "xschem"

# expected keys of sizes.toml, with the type of each value
LENGTH = float
COUNT = int
SCHEMA = {
    "ring": {"wn": LENGTH, "wp": LENGTH, "l": LENGTH, "ng_n": COUNT, "ng_p": COUNT},
    "gate": {"wn": LENGTH, "wp": LENGTH},
    "tristate": {"wn": LENGTH, "wp": LENGTH},
    "logic": {"wn": LENGTH, "wp": LENGTH},
    "trig_buffer": {"wn": LENGTH, "wp": LENGTH},
    "dac": {"n0": COUNT, "w_unit": LENGTH, "l_unit": LENGTH,
            "w_switch_unit": LENGTH, "l_switch": LENGTH},
    "bias": {"diode_units": COUNT, "iref_ua": float},
    "dump": {"wn": LENGTH, "ln": LENGTH, "ng": COUNT},
    "bank": {"c_unit_side": LENGTH, "w_switch_unit": LENGTH},
    "parking": {"w_switch": LENGTH, "wn": LENGTH, "ln": LENGTH},
    "filter": {"r1_w": LENGTH, "r1_l": LENGTH, "r2_w": LENGTH, "r2_l": LENGTH,
               "c1_w": LENGTH, "c1_l": LENGTH, "c1_ng": COUNT, "c1_count": COUNT},
    "decap": {"c_side": LENGTH},
}
# the array's own sizes, written by `python3 -m caslock array`
ARRAY_SCHEMA = {"averager": {"r_w": LENGTH, "r_l": LENGTH, "w_switch": LENGTH}}
STATES = range(1, 7)

# the ports of osc_cell in order, with the kind of pin
CELL_PORTS = ([("vdd", "iopin"), ("vss", "iopin"), ("vbias", "ipin"), ("avg", "iopin"), ("trig", "ipin")]
              + [(f"code_{bit}", "ipin") for bit in range(5)] + [(f"ic_{stage}", "ipin") for stage in range(3)]
              + [(f"cc_{bit}", "ipin") for bit in range(3)])
RINGS = 26
STAGES = 3

DAC_BITS = 5
# the layout's DAC rows, each with a dummy unit at both ends
DAC_ROWS = 4
BANK_BITS = 3
MIN_WIDTH = 0.15
FINGER_WIDTH = 4.0
GRID = 0.01

NOTE = ("Written by `python3 -m caslock schematic` from {source}.\n"
        "Do not edit by hand; change the template or the sizes and rerun.")


class SchematicError(Exception):
    pass


# sizes

def load_sizes(path=SIZES, array=True):
    # with array, the array's sizes and its ic placement too
    path = Path(path)
    sizes = tomlfile.read(path, SchematicError)
    # the phase model's DOM choice, which no view of the cell reads
    sizes.pop("dom", None)
    schema = dict(SCHEMA, **ARRAY_SCHEMA) if array else SCHEMA
    if not array:
        for section in ("placement", *ARRAY_SCHEMA):
            sizes.pop(section, None)

    for section, keys in schema.items():
        table = sizes.get(section)
        if not isinstance(table, dict):
            raise SchematicError(f"{path}: section [{section}] is missing")
        for key, kind in keys.items():
            if key not in table:
                raise SchematicError(f"{path}: [{section}] has no key '{key}'")
            value = table[key]
            where = f"{path}: [{section}] {key} = {value!r}"
            if kind is COUNT and isinstance(value, float):
                raise SchematicError(f"{where} must be a whole number")
            table[key] = kind(tomlfile.positive(value, where, SchematicError))
    if array:
        placement = sizes.get("placement")
        states = placement.get("lock_states") if isinstance(placement, dict) else None
        if not isinstance(states, list) or len(states) != RINGS or not all(
                isinstance(state, int) and not isinstance(state, bool) and state in STATES for state in states):
            raise SchematicError(f"{path}: [placement] lock_states must give each of the {RINGS} rings an ic "
                                 f"state from {STATES[0]} to {STATES[-1]}; run `python3 -m caslock array`")
    return sizes


def fingers_for(width):
    # the fewest fingers of at most FINGER_WIDTH each whose width lies on the grid,
    # so that the layout draws the same total width as the schematic
    least = max(1, math.ceil(width / FINGER_WIDTH - 1e-9))
    most = max(least, math.floor(width / MIN_WIDTH + 1e-9))
    for fingers in range(least, most + 1):
        finger = width / fingers / GRID
        if abs(finger - round(finger)) < 1e-6:
            return fingers
    raise SchematicError(f"a width of {width:g} um cannot be split into fingers on the {GRID:g} um grid")


def dac_groups(sizes):
    # the base group feeds vr directly, so it has no switches (width and fingers 0)
    dac = sizes["dac"]
    result = [{"tag": "base", "units": dac["n0"], "w_switch": 0, "ng_switch": 0}]
    for bit in range(DAC_BITS):
        units = 2 ** bit
        width = max(MIN_WIDTH, units * dac["w_switch_unit"])
        fingers = fingers_for(width)
        result.append({
            "tag": str(bit),
            "units": units,
            "w_switch": fingers * round(width / fingers / GRID) * GRID,
            "ng_switch": fingers,
        })
    return result


def bank_groups(sizes):
    bank = sizes["bank"]
    return [{"bit": bit, "units": 2 ** bit, "w_switch": bank["w_switch_unit"] * 2 ** bit}
            for bit in range(BANK_BITS)]


# rendering

def micron(value):
    return f"{float(value):.10g}u"


def mos(kind, name, top, gate, bottom, bulk, w, l, ng=1, m=1):
    # top and bottom follow the symbol: source on top for pmos, drain on top for nmos
    return {"kind": kind, "name": name, "top": top, "gate": gate, "bottom": bottom,
            "bulk": bulk, "w": w, "l": l, "ng": ng, "m": m}


def environment(templates):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    env.filters["um"] = micron
    env.globals["mos"] = mos
    return env


def note_text(source, text):
    points = [(int(float(x)), int(float(y))) for x, y in
              re.findall(r"^[CN] (?:\{[^}]*\} )?(-?[\d.]+) (-?[\d.]+)", text, re.MULTILINE)]
    left = min((x for x, _ in points), default=0)
    top = min((y for _, y in points), default=0)
    body = NOTE.format(source=source).replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    return f"T {{{body}}} {left} {top - 200} 0 0 0.6 0.6 {{layer=7}}\n"


def describe(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


BIAS = ROOT / "benches" / "bias.inc"
PREDICTIONS = ROOT / "design" / "predictions.toml"
# nominal filter of one cell, from caslock's predictions at tt, with the unit of each value
FILTER = {"r1_ohm": "", "c1_pf": "p", "r2_ohm": "", "c2_pf": "p"}
FILTER_CORNER = "tt"
# the array's 26 cells less the two of the recode testbench
OTHER_CELLS = 24


def filter_values(path=PREDICTIONS):
    path = Path(path)
    tables = tomlfile.read(path, SchematicError).get("corner")
    table = tables.get(FILTER_CORNER) if isinstance(tables, dict) else None
    if not isinstance(table, dict):
        raise SchematicError(f"{path}: no [corner.{FILTER_CORNER}] table for the filter stand-in")
    values = {}
    for key in FILTER:
        if key not in table:
            raise SchematicError(f"{path}: [corner.{FILTER_CORNER}] has no key '{key}' for the filter stand-in")
        where = f"{path}: [corner.{FILTER_CORNER}] {key} = {table[key]!r}"
        values[key] = float(tomlfile.positive(table[key], where, SchematicError))
    return values


def bias_text(sizes, source, predictions=PREDICTIONS):
    # the benches' stand-in for the array's bias generator and for the other cells' filters
    dac, bias = sizes["dac"], sizes["bias"]
    element = {key: f"{value:.6g}{FILTER[key]}" for key, value in filter_values(predictions).items()}
    lines = [f"* bias generator of the benches: iref into a diode of {bias['diode_units']} DAC units,",
             "* and the bias filters of the other cells on the bias line",
             f"* Written by `python3 -m caslock schematic` from {source} and {describe(predictions)}; "
             "do not edit by hand.",
             f".param iref = {bias['iref_ua']:.6g}u",
             "Iref vbias_d 0 {iref}"]
    lines += [f"Xbd{unit} vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w={micron(dac['w_unit'])} "
              f"l={micron(dac['l_unit'])} ng=1 m=1" for unit in range(bias["diode_units"])]
    lines += [
        "",
        f"* filters of count cells in parallel as one ideal ladder, nominal at {FILTER_CORNER}",
        "* (C2 stands for the DAC unit gates)",
        f".subckt filter_standin line top count={OTHER_CELLS} r1={element['r1_ohm']} c1={element['c1_pf']} "
        f"r2={element['r2_ohm']} c2={element['c2_pf']}",
        "R1 line vf {r1/count}",
        "C1 vf top {count*c1}",
        "R2 vf vg {r2/count}",
        "C2 vg top {count*c2}",
        ".ends filter_standin",
        "",
        "* one finger of the filter capacitor C1, for the c1_channel bench",
        f".param c1_finger_w = {micron(sizes['filter']['c1_w'])} c1_finger_l = {micron(sizes['filter']['c1_l'])}",
    ]
    return "\n".join(lines) + "\n"


def array_ports(rings=RINGS):
    # the ports of osc_cell's array in the order of onn_core's: supplies, iref, the codes and ic
    # bits ring by ring, the coupling code, trig, and the averager with its bias node
    ports = [("vdd", "iopin"), ("vss", "iopin"), ("iref", "iopin")]
    ports += [(f"code{ring}_{bit}", "ipin") for ring in range(rings) for bit in range(DAC_BITS)]
    ports += [(f"ic{ring}_{stage}", "ipin") for ring in range(rings) for stage in range(STAGES)]
    ports += [(f"cc_{bit}", "ipin") for bit in range(BANK_BITS)]
    return ports + [("trig", "ipin"), ("avg", "iopin"), ("avg_bias", "iopin")]


def cell_nets(ring):
    # the array's net on each port of ring k's cell; iref is the shared bias line
    shared = {"vdd": "vdd", "vss": "vss", "vbias": "iref", "avg": "avg", "trig": "trig"}
    nets = []
    for port, _ in CELL_PORTS:
        name, _, index = port.partition("_")
        if port in shared:
            nets.append(shared[port])
        elif name in ("code", "ic"):
            nets.append(f"{name}{ring}_{index}")
        else:
            nets.append(port)
    return nets


def array_texts(sizes, source):
    # the array benches' reference current and the spread ic placement of the lock bench
    note = f"* Written by `python3 -m caslock schematic` from {source}; do not edit by hand."
    current = "\n".join(["* reference current of the array benches, the cell's iref", note,
                         f".param iref = {sizes['bias']['iref_ua']:.6g}u"]) + "\n"
    lines = ["* ic bits of the spread start: ring k takes state s of [placement] lock_states, stage b",
             "* high where bit b of s is set (ic_0 is bit 0)", note]
    for ring, state in enumerate(sizes["placement"]["lock_states"]):
        lines += [f"Vic{ring}_{stage} ic{ring}_{stage} 0 {{vdd*{(state >> stage) & 1}}}" for stage in range(STAGES)]
    return current, "\n".join(lines) + "\n"


def render(sizes_path=SIZES, templates=TEMPLATES, output=None, bias=None):
    sizes = load_sizes(sizes_path)
    templates = Path(templates)
    output = Path(output) if output is not None else templates
    context = dict(sizes, dac_groups=dac_groups(sizes), bank_groups=bank_groups(sizes), dac_rows=DAC_ROWS,
                   cell_ports=CELL_PORTS, array_ports=array_ports(),
                   cell_nets=[cell_nets(ring) for ring in range(RINGS)])
    env = environment(templates)

    sources = sorted(templates.glob("*.sch.j2")) + sorted(templates.glob("*.sym.j2"))
    if not sources:
        raise SchematicError(f"{templates}: no *.sch.j2 or *.sym.j2 templates")

    texts = {}
    for source in sources:
        try:
            text = env.get_template(source.name).render(context)
        except jinja2.TemplateError as error:
            raise SchematicError(f"{source}: {error}") from None
        texts[output / source.name[:-len(".j2")]] = text + note_text(describe(sizes_path), text)
    if bias is not None:
        texts[Path(bias)] = bias_text(sizes, describe(sizes_path))
        folder = Path(bias).parent
        texts[folder / "array.inc"], texts[folder / "array_ic.inc"] = array_texts(sizes, describe(sizes_path))

    try:
        output.mkdir(parents=True, exist_ok=True)
        for target, text in texts.items():
            target.write_text(text)
    except OSError as error:
        raise SchematicError(f"{error.filename}: cannot write ({error.strerror})") from None
    return list(texts)
