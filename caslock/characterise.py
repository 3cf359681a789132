import hashlib
import json
import math
from pathlib import Path

import numpy as np

from caslock import kit
from caslock.measure import WINDOW_DELAY, MeasureError, inference_frequency, read_wave, window_mean
from caslock.schematic import ROOT

CACHE = ROOT / "build" / "caslock"
LMIN = 0.13

# source and drain strips as Magic extracts them from the layout of osc_cell: 0.34 um at a
# finger's outer edge, 0.38 um between two fingers, 0.67 um where a device is narrower than a contact
OUTER = 0.34
SHARED = 0.38
NARROW = 0.67
CONTACT = 0.3

RING_TRIG = 1e-9
RING_STOP = 12e-9
RING_STEP = 4e-12
RING_WINDOW = 6e-9
IC_PATTERN = (1, 0, 1)
RING_NODE_COLUMNS = ("time", "v(n_0)", "v(vr)")

# DAC unit: drain swept at the unit's own gate bias, and a mismatch run of DAC_SAMPLES units
DAC_STEP = 0.01
DAC_SAMPLES = 40
DAC_MISMATCH_DRAIN = 0.85
SATURATED = (0.3, 0.6)

# diode loads: NMOS diodes of several widths and lengths, behind the parking switch or alone
DIODE_WIDTHS = (0.5, 1.0, 2.0, 4.0)
DIODE_LENGTHS = (0.2, 0.35, 0.5, 0.75, 1.0)
DIODE_SWEEP = (0.3, 1.2)

MISMATCH_SEED = 1000


class CharacteriseError(Exception):
    pass


# device lines

def fingers_of(width, fingers):
    # one device a finger, as Magic extracts them: the strip between two fingers is split in
    # half between them, and the drain takes the odd strips
    finger = width / fingers
    outer = NARROW if finger < CONTACT else OUTER
    edges = [outer] + [SHARED / 2] * (fingers - 1) + [outer]
    result = []
    for index in range(fingers):
        left, right = edges[index], edges[index + 1]
        drain, source = (right, left) if index % 2 == 0 else (left, right)
        result.append((finger, drain * finger, perimeter(finger, drain, outer),
                       source * finger, perimeter(finger, source, outer)))
    return result


def perimeter(finger, strip, outer):
    if outer == NARROW:
        return 2 * strip
    if strip < outer:
        return finger + 2 * strip
    return 2 * (finger + strip)


def mos(name, kind, drain, gate, source, bulk, width, length, fingers=1):
    lines = []
    for index, (finger, ad, pd, as_, ps) in enumerate(fingers_of(width, fingers)):
        label = name if fingers == 1 else f"{name}_{index}"
        lines.append(f"X{label} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={finger:.6g}u "
                     f"l={length:.6g}u ng=1 ad={ad:.6g}p pd={pd:.6g}u as={as_:.6g}p ps={ps:.6g}u "
                     "pre_layout=0 m=1")
    return "\n".join(lines)


def cap(name, top, bottom, side):
    return f"X{name} {top} {bottom} cap_cmim w={side:.6g}u l={side:.6g}u m=1"


# ring

def ring_core(sizes, coupling=0):
    # the ring of osc_cell with its fixed loads: transmission gates, ic drivers, the bank at
    # the coupling code (off units with their inner nodes floating), the parking load and the
    # vr decoupling
    ring, gate, tri = sizes["ring"], sizes["gate"], sizes["tristate"]
    lines = []
    for stage in range(3):
        after = (stage + 1) % 3
        lines += [
            mos(f"RP{stage}", "pmos", f"o_{stage}", f"n_{stage}", "vr", "vr",
                ring["wp"], ring["l"], ring["ng_p"]),
            mos(f"RN{stage}", "nmos", f"o_{stage}", f"n_{stage}", "vss", "vss",
                ring["wn"], ring["l"], ring["ng_n"]),
            mos(f"GN{stage}", "nmos", f"o_{stage}", "trig", f"n_{after}", "vss", gate["wn"], LMIN),
            mos(f"GP{stage}", "pmos", f"o_{stage}", "trigb", f"n_{after}", "vdd", gate["wp"], LMIN),
            mos(f"TPE{stage}", "pmos", f"tp_{stage}", "trig", "vdd", "vdd", tri["wp"], LMIN),
            mos(f"TPD{stage}", "pmos", f"n_{stage}", f"icb_{stage}", f"tp_{stage}", "vdd", tri["wp"], LMIN),
            mos(f"TND{stage}", "nmos", f"n_{stage}", f"icb_{stage}", f"tn_{stage}", "vss", tri["wn"], LMIN),
            mos(f"TNE{stage}", "nmos", f"tn_{stage}", "trigb", "vss", "vss", tri["wn"], LMIN),
        ]
    lines += bank_lines(sizes, coupling)
    park = sizes["parking"]
    lines += [
        mos("PS", "pmos", "pk", "trig", "vr", "vr", park["w_switch"], LMIN),
        mos("PN", "nmos", "pk", "pk", "vss", "vss", park["wn"], park["ln"]),
        cap("CD", "vr", "vss", sizes["decap"]["c_side"]),
    ]
    return lines


def bank_lines(sizes, coupling, ring="n_0", avg="avg", mark=""):
    # the bank's PMOS switches and units, off units with their inner nodes floating
    bank = sizes["bank"]
    lines = []
    for bit in range(3):
        gate = "vss" if (coupling >> bit) & 1 else "vdd"
        inner = f"x_{bit}{mark}"
        lines.append(mos(f"BS{bit}{mark}", "pmos", avg, gate, inner, "vdd", bank["w_switch_unit"] * 2 ** bit, LMIN))
        lines += [cap(f"CB{bit}_{unit}{mark}", inner, ring, bank["c_unit_side"]) for unit in range(2 ** bit)]
    return lines


RING_NETS = ({f"{prefix}_{stage}" for prefix in ("n", "o", "x", "tp", "tn", "icb") for stage in range(3)}
             | {"vr", "pk", "avg", "trig", "trigb", "vdd", "vss"})


def read_wiring(path, nets=RING_NETS):
    # capacitors of the extraction that touch the ring, in fF; a net that the ring deck lacks
    # is a quiet line and goes to vss
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read ({error.strerror})") from None
    wiring = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        try:
            value = float(fields[3]) * 1e15
        except (IndexError, ValueError):
            raise CharacteriseError(f"{path}:{number}: cannot read the capacitor '{line}'") from None
        ends = [net if net in nets else "vss" for net in fields[1:3]]
        if ends[0] == ends[1] or not set(fields[1:3]) & (nets - {"vdd", "vss"}):
            continue
        key = tuple(sorted(ends))
        wiring[key] = wiring.get(key, 0.0) + value
    if not wiring:
        raise CharacteriseError(f"{path}: no capacitor touches the ring")
    return wiring


def wiring_lines(wiring):
    return [f"Cw{index} {a} {b} {value * 1e-15:.6g}"
            for index, ((a, b), value) in enumerate(sorted(wiring.items()))]


def ring_deck(corner, sizes, wiring, current, seed=None, coupling=0):
    vdd = corner["vdd"]
    lines = [f"* ring of osc_cell on {current * 1e6:.4g} uA, {corner['name']}"
             + (f", coupling code {coupling}" if coupling else "")]
    lines += kit.library_lines(corner, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Iring vdd vr {current:.6g}",
        "Vavg avg 0 " + f"{vdd - 0.1:.6g}",
        f"Vtrig trig 0 pwl(0 0 {RING_TRIG:.6g} 0 {RING_TRIG + 20e-12:.6g} {vdd})",
        f"Vtrigb trigb 0 pwl(0 {vdd} {RING_TRIG:.6g} {vdd} {RING_TRIG + 20e-12:.6g} 0)",
    ]
    lines += [f"Vicb{stage} icb_{stage} 0 {0 if bit else vdd}" for stage, bit in enumerate(IC_PATTERN)]
    lines += ring_core(sizes, coupling)
    lines += wiring_lines(wiring)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {RING_STEP:.6g} {RING_STOP:.6g}",
        "wrdata ring.txt v(n_0) v(vr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ring(path):
    try:
        time, ring, vr = read_wave(path, RING_NODE_COLUMNS)
        start = RING_STOP - RING_WINDOW
        # counted over the settled end of the run, not from trig
        freq = inference_frequency(path, time, ring, start - WINDOW_DELAY, RING_STOP)
        return freq, window_mean(time, vr, start, RING_STOP)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None


# DAC unit

def diode_lines(sizes, node):
    # the bias diode of DAC units on iref
    dac = sizes["dac"]
    return [mos(f"D{unit}", "pmos", node, node, "vdd", "vdd", dac["w_unit"], dac["l_unit"])
            for unit in range(sizes["bias"]["diode_units"])]


def dac_deck(corner, sizes, iref):
    # a base unit with its drain at the swept node, and a steered unit that reaches the same
    # node through its share of a binary group's switch, held on
    dac = sizes["dac"]
    vdd = corner["vdd"]
    lines = [f"* DAC unit on {iref * 1e6:.4g} uA of iref, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [f"Vdd vdd 0 {vdd}", f"Iref vg 0 {iref:.6g}", "Vd drain 0 0", "Vbase drain base 0",
              "Vsteer drain steer 0", "Von on 0 0"]
    lines += diode_lines(sizes, "vg")
    lines += [
        mos("U", "pmos", "base", "vg", "vdd", "vdd", dac["w_unit"], dac["l_unit"]),
        mos("S", "pmos", "unit", "vg", "vdd", "vdd", dac["w_unit"], dac["l_unit"]),
        mos("W", "pmos", "steer", "on", "unit", "vdd", dac["w_switch_unit"], dac["l_switch"]),
    ]
    lines += [".control", "set wr_singlescale", f"dc Vd 0 {vdd:.6g} {DAC_STEP}",
              "wrdata unit.txt i(Vbase) i(Vsteer)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_mismatch_deck(corner, sizes, iref, seed):
    dac = sizes["dac"]
    vdd = corner["vdd"]
    lines = [f"* {DAC_SAMPLES} DAC units with mismatch, {corner['name']}, seed {seed}"]
    lines += kit.library_lines(corner, mismatch=True)
    lines += [f".option seed={seed}", f"Vdd vdd 0 {vdd}", f"Iref vg 0 {iref:.6g}"]
    lines += diode_lines(sizes, "vg")
    for unit in range(DAC_SAMPLES):
        lines.append(f"V{unit} d{unit} 0 {DAC_MISMATCH_DRAIN}")
        lines.append(mos(f"U{unit}", "pmos", f"d{unit}", "vg", "vdd", "vdd", dac["w_unit"], dac["l_unit"]))
    probes = " ".join(f"i(V{unit})" for unit in range(DAC_SAMPLES))
    lines += [".control", "op", f"print {probes} > units.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError:
        raise CharacteriseError(f"{path}: not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != columns or table.shape[0] < 2:
        raise CharacteriseError(f"{path}: expected {columns} columns and at least two rows")
    return table


def read_unit(path):
    # drain voltage, base unit current and steered unit current
    table = read_table(path, 3)
    drain, base, steered = table[:, 0], np.abs(table[:, 1]), np.abs(table[:, 2])
    if np.any(np.diff(drain) <= 0):
        raise CharacteriseError(f"{path}: the drain sweep does not rise")
    return drain, base, steered


def knee(drain, current, vdd, drop):
    # headroom VDD - V at which the unit falls drop below the line through its saturated part
    if not 0 < drop < 1:
        raise CharacteriseError(f"a knee at a current drop of {drop!r} is not a fraction between 0 and 1")
    low, high = (vdd - SATURATED[1], vdd - SATURATED[0])
    flat = (drain >= low) & (drain <= high)
    if flat.sum() < 2:
        raise CharacteriseError("the drain sweep does not cover the saturated part of the unit")
    slope, intercept = np.polyfit(drain[flat], current[flat], 1)
    # the first sweep point past the drop, interpolated back to where the drop is crossed
    shortfall = 1 - current / (slope * drain + intercept) - drop
    above = np.flatnonzero((shortfall > 0) & (drain > high))
    if above.size == 0:
        raise CharacteriseError("the unit never leaves saturation in the drain sweep")
    index = above[0]
    before, after = shortfall[index - 1], shortfall[index]
    crossed = drain[index - 1] + (drain[index] - drain[index - 1]) * (-before) / (after - before)
    return float(vdd - crossed)


def read_printed(path):
    # the values of ngspice's print, one "name = value" a line
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read ({error.strerror})") from None
    values = []
    for line in text.splitlines():
        if "=" in line:
            try:
                values.append(float(line.split("=")[1]))
            except ValueError:
                raise CharacteriseError(f"{path}: cannot read '{line}'") from None
    return np.array(values)


def read_units(path):
    values = np.abs(read_printed(path))
    if values.size < 2:
        raise CharacteriseError(f"{path}: fewer than two unit currents")
    return values


# diode loads

def diode_deck(corner, sizes):
    vdd = corner["vdd"]
    switch = sizes["parking"]["w_switch"]
    lines = [f"* NMOS diodes behind the parking switch and alone, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [f"Vdd vdd 0 {vdd}", "Vv v 0 0", "Vtrig trig 0 0"]
    probes = []
    for width in DIODE_WIDTHS:
        for length in DIODE_LENGTHS:
            tag = f"{width:g}_{length:g}".replace(".", "p")
            lines += [
                f"Vp{tag} v vp{tag} 0",
                mos(f"S{tag}", "pmos", f"pk{tag}", "trig", f"vp{tag}", f"vp{tag}", switch, LMIN),
                mos(f"P{tag}", "nmos", f"pk{tag}", f"pk{tag}", "vss", "vss", width, length),
                f"Vn{tag} v d{tag} 0",
                mos(f"N{tag}", "nmos", f"d{tag}", f"d{tag}", "vss", "vss", width, length),
            ]
            probes += [f"i(Vp{tag})", f"i(Vn{tag})"]
    lines.append("Vss vss 0 0")
    lines += [".control", "set wr_singlescale", f"dc Vv {DIODE_SWEEP[0]} {min(DIODE_SWEEP[1], vdd)} {DAC_STEP}",
              f"wrdata diodes.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_diodes(path):
    count = len(DIODE_WIDTHS) * len(DIODE_LENGTHS)
    table = read_table(path, 1 + 2 * count)
    voltage = table[:, 0]
    curves = {}
    index = 1
    for width in DIODE_WIDTHS:
        for length in DIODE_LENGTHS:
            curves[("parking", width, length)] = np.abs(table[:, index])
            curves[("dump", width, length)] = np.abs(table[:, index + 1])
            index += 2
    return voltage, curves


# bias filter: resistors, the gate capacitor and the kick of a code step

RPPD_WIDTHS = (0.5, 1.0, 2.0, 4.0)
RPPD_LENGTHS = (1.0, 10.0)
RPPD_DROP = 0.05

AC_POINTS = 20
AC_SPAN = (1e6, 1e10)

KICK_STEP = 2e-9
KICK_EDGE = 20e-12
KICK_STOP = 40e-9
KICK_PRINT = 5e-12
KICK_OFFSET = 1e-3


def rppd(name, plus, minus, width, length):
    return f"X{name} {plus} {minus} vss rppd w={width:.6g}u l={length:.6g}u b=0 m=1"


def rppd_deck(corner):
    # each rppd of the grid across a small drop, so that its resistance is read at the corner's
    # temperature and sheet
    lines = [f"* rppd of the filter grid, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += ["Vss vss 0 0", f"Vr r 0 {RPPD_DROP}"]
    probes = []
    for width in RPPD_WIDTHS:
        for length in RPPD_LENGTHS:
            tag = f"{width:g}_{length:g}".replace(".", "p")
            lines += [f"V{tag} r a{tag} 0", rppd(f"R{tag}", f"a{tag}", "vss", width, length)]
            probes.append(f"i(V{tag})")
    lines += [".control", "op", f"print {' '.join(probes)} > rppd.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_rppd(path):
    # resistance of each (width, length) of the grid, in ohm
    currents = read_units(path)
    count = len(RPPD_WIDTHS) * len(RPPD_LENGTHS)
    if currents.size != count:
        raise CharacteriseError(f"{path}: expected {count} rppd currents, found {currents.size}")
    if np.any(currents <= 0):
        raise CharacteriseError(f"{path}: an rppd of the grid carries no current")
    resistances = RPPD_DROP / currents
    table = {}
    index = 0
    for width in RPPD_WIDTHS:
        for length in RPPD_LENGTHS:
            table[(width, length)] = float(resistances[index])
            index += 1
    return table


def bias_lines(sizes, iref):
    # the array's bias generator, iref into a diode of DAC units
    return [f"Iref vb 0 {iref:.6g}"] + diode_lines(sizes, "vb")


def gate_cap_deck(corner, sizes, iref, width, length, fingers):
    # one gate capacitor device at the level of the bias line, driven from an ideal copy of it,
    # and the generator's own diode node for its output conductance
    vdd = corner["vdd"]
    lines = [f"* gate capacitor of {fingers} x {width:g}/{length:g} um at the bias level, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += bias_lines(sizes, iref)
    lines += ["Eb vc 0 vb 0 1", "Vc vc gate dc 0 ac 1",
              mos("C", "pmos", "vdd", "gate", "vdd", "vdd", width * fingers, length, fingers),
              "Id vdd vb dc 0 ac 0"]
    lines += [
        ".control",
        "set wr_singlescale",
        "op",
        "print v(vb) > level.txt",
        f"ac dec {AC_POINTS} {AC_SPAN[0]:.6g} {AC_SPAN[1]:.6g}",
        "wrdata cap.txt i(Vc)",
        "destroy all",
        "alter Id acmag = 1",
        "alter Vc acmag = 0",
        f"ac dec {AC_POINTS} {AC_SPAN[0]:.6g} {AC_SPAN[1]:.6g}",
        "wrdata diode.txt v(vb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ac(path, columns=3):
    # frequency and one complex probe from wrdata
    table = read_table(path, columns)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CharacteriseError(f"{path}: the frequencies do not rise")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_level(path):
    values = read_printed(path)
    if values.size != 1:
        raise CharacteriseError(f"{path}: expected one value, found {values.size}")
    return float(values[0])


def read_gate_cap(folder):
    # bias level, the device's capacitance and conductance against frequency, and the
    # generator's output resistance at its lowest frequency
    folder = Path(folder)
    level = read_level(folder / "level.txt")
    freq, current = read_ac(folder / "cap.txt")
    _, diode = read_ac(folder / "diode.txt")
    omega = 2 * np.pi * freq
    # the probe drives the gate at -1, so the current into it is -Y
    admittance = -current
    capacitance = admittance.imag / omega
    if np.any(capacitance <= 0):
        raise CharacteriseError(f"{folder}: the gate capacitor reads no positive capacitance")
    diode_admittance = 1 / diode[0]
    return {"level": level, "freq": freq, "admittance": admittance,
            "diode_ohm": float(abs(diode[0])), "diode_pf": float(diode_admittance.imag / omega[0] * 1e12)}


def dac_lines(sizes, drain="vrd"):
    # the DAC of osc_cell with its gate on vg: the base units into the ring, every binary group
    # steered to the ring or the dump node, and the dump diode
    from caslock.schematic import dac_groups

    dac = sizes["dac"]
    lines = []
    for group in dac_groups(sizes):
        tag = group["tag"]
        target = drain if tag == "base" else f"dac_{tag}"
        lines += [mos(f"U{tag}_{unit}", "pmos", target, "vg", "vdd", "vdd", dac["w_unit"], dac["l_unit"])
                  for unit in range(group["units"])]
        if tag != "base":
            lines += [
                mos(f"SW{tag}", "pmos", drain, f"codeb_{tag}", f"dac_{tag}", "vdd",
                    group["w_switch"], dac["l_switch"], group["ng_switch"]),
                mos(f"SD{tag}", "pmos", "dump", f"code_{tag}", f"dac_{tag}", "vdd",
                    group["w_switch"], dac["l_switch"], group["ng_switch"]),
            ]
    dump = sizes["dump"]
    lines.append(mos("DN", "nmos", "dump", "dump", "vss", "vss", dump["wn"], dump["ln"], dump["ng"]))
    return lines


def code_sources(vdd, first, second, step, edge):
    lines = []
    for bit in range(5):
        low, high = (first >> bit) & 1, (second >> bit) & 1
        level = f"pwl(0 {vdd * low:.6g} {step:.6g} {vdd * low:.6g} {step + edge:.6g} {vdd * high:.6g})"
        inverse = (f"pwl(0 {vdd * (1 - low):.6g} {step:.6g} {vdd * (1 - low):.6g} "
                   f"{step + edge:.6g} {vdd * (1 - high):.6g})")
        lines += [f"Vcode{bit} code_{bit} 0 {level}", f"Vcodeb{bit} codeb_{bit} 0 {inverse}"]
    return lines


def kick_deck(corner, sizes, wiring, iref, first, second):
    # osc_cell with trig low and its DAC gate held at the bias level by an ideal copy of the
    # line: the gate's capacitance and its sensitivity at the first code, then the charge that a
    # code step drives into the held gate as the switches, the dump node and the parked vr move
    vdd = corner["vdd"]
    lines = [f"* kick of a code step {first} to {second} on the held DAC gate, {corner['name']}"]
    lines += kit.library_lines(corner)
    lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vavg avg 0 " + f"{vdd - 0.1:.6g}",
              "Vtrig trig 0 0", f"Vtrigb trigb 0 {vdd}"]
    lines += [f"Vicb{stage} icb_{stage} 0 {0 if bit else vdd}" for stage, bit in enumerate(IC_PATTERN)]
    lines += bias_lines(sizes, iref)
    lines += ["Eg vgh 0 vb 0 1", "Vg vgh vg dc 0 ac 1", "Vring vrd vr 0"]
    lines += code_sources(vdd, first, second, KICK_STEP, KICK_EDGE)
    lines += dac_lines(sizes)
    lines += ring_core(sizes)
    lines += wiring_lines(wiring)
    lines += [
        ".control",
        "set wr_singlescale",
        f"dc Vg {-KICK_OFFSET:.6g} {KICK_OFFSET:.6g} {KICK_OFFSET:.6g}",
        "wrdata sense.txt i(Vring)",
        "destroy all",
        f"ac dec {AC_POINTS} {AC_SPAN[0]:.6g} {AC_SPAN[1]:.6g}",
        "wrdata gate.txt i(Vg)",
    ]
    if first != second:
        lines += ["destroy all", f"tran {KICK_PRINT:.6g} {KICK_STOP:.6g}", "wrdata kick.txt i(Vg) v(vr) v(dump)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_kick(folder, n0, code, stepped=True):
    # the gate's admittance and the codes that a millivolt of gate is at the first code, and
    # the current that the step drives into the gate
    folder = Path(folder)
    table = read_table(folder / "sense.txt", 2)
    offset, current = table[:, 0], np.abs(table[:, 1])
    if offset.size != 3 or not np.all(current > 0):
        raise CharacteriseError(f"{folder / 'sense.txt'}: expected three positive ring currents")
    # the probe lowers the gate as its offset rises
    gain = (current[2] - current[0]) / (offset[2] - offset[0])
    if not gain > 0:
        raise CharacteriseError(f"{folder / 'sense.txt'}: the DAC current does not rise as its gate falls")
    unit = current[1] / (n0 + code)
    freq, probe = read_ac(folder / "gate.txt")
    result = {"freq": freq, "admittance": -probe, "codes_per_mv": float(gain * 1e-3 / unit),
              "ring_ua": float(current[1] * 1e6)}
    if result["admittance"].imag.min() <= 0:
        raise CharacteriseError(f"{folder / 'gate.txt'}: the DAC gate reads no positive capacitance")
    if stepped:
        table = read_table(folder / "kick.txt", 4)
        if np.any(np.diff(table[:, 0]) <= 0):
            raise CharacteriseError(f"{folder / 'kick.txt'}: the times do not rise")
        # the source holds the gate, so the kick is what it takes away
        result["time"], result["current"] = table[:, 0], -table[:, 1]
    return result
