import math
from pathlib import Path

import numpy as np

from caslock import tomlfile
from caslock.schematic import ROOT

OUTPUT = ROOT / "tests" / "cases" / "cases.toml"
SEED = 2026

SIDE = 5
PIXELS = SIDE * SIDE
RINGS = PIXELS + 1
MIDDLE_CODE = 10
TOP_CODE = 20
# the 26th ring takes no pixel and always runs at the middle code
SPARE_CODE = MIDDLE_CODE

TARGETS = np.linspace(-0.8, 0.8, 18)
TARGET_TOLERANCE = 0.05
FRAGMENT_USES = 2
FILE_TOLERANCE = 1e-6

# kernels
ORIENTATIONS = (0, 45, 90, 135)
FREQUENCIES = (0.15, 0.25, 0.35)
PHASES = (0, 90, 180, 270)
ENVELOPE = 1.5

# fragments
GRATING_FREQUENCIES = (0.2, 0.3)
GRATING_PHASES = (0, 90)
EDGE_ANGLES = (0, 45, 90, 135, 180, 225, 270, 315)
EDGE_OFFSETS = (0, 1)
BLOB_CENTRES = ((2, 2), (1, 1), (1, 3), (3, 1), (3, 3))
# a blob narrower than about a pixel is a lone spike, whose codes clip at 0 and 20 at any useful scale
BLOB_WIDTHS = (1.2, 2.0)
DIP_CENTRES = ((2, 2), (1, 3), (3, 1))
DIP_WIDTH = 1.2
NOISE_TEXTURES = 4
BOX = 3

KEYS = ("name", "fragment", "kernel", "x", "w", "codes", "dot")


class CasesError(Exception):
    pass


# grid, with y running up the image so that angles turn anticlockwise

ROW, COLUMN = np.mgrid[0:SIDE, 0:SIDE].astype(float)
X = COLUMN - SIDE // 2
Y = SIDE // 2 - ROW


def along(angle):
    theta = math.radians(angle)
    return X * math.cos(theta) + Y * math.sin(theta)


def normalise(values, name="array"):
    values = np.asarray(values, dtype=float).ravel()
    centred = values - values.mean()
    rms = math.sqrt(float(np.mean(centred ** 2)))
    # a flat array leaves rounding residue once its mean is taken off, so the floor is relative
    if not rms > 1e-12 * max(1.0, float(np.abs(values).max())):
        raise CasesError(f"{name}: RMS is zero once the mean is taken off, so it cannot be normalised")
    return centred / rms


def gaussian(row, column, width):
    return np.exp(-((ROW - row) ** 2 + (COLUMN - column) ** 2) / (2 * width ** 2))


# pool

def kernels():
    pool = {}
    envelope = np.exp(-(X ** 2 + Y ** 2) / (2 * ENVELOPE ** 2))
    for angle in ORIENTATIONS:
        for frequency in FREQUENCIES:
            for phase in PHASES:
                name = f"gabor_{angle}_{frequency:g}_{phase}"
                wave = np.cos(2 * np.pi * frequency * along(angle) + math.radians(phase))
                pool[name] = normalise(envelope * wave, name)
    return pool


def box_filter(field):
    # the valid part only, so a field BOX - 1 pixels wider than the fragment gives the fragment
    size = field.shape[0] - BOX + 1
    total = np.zeros((size, size))
    for i in range(BOX):
        for j in range(BOX):
            total += field[i:i + size, j:j + size]
    return total / BOX ** 2


def fragments(seed=SEED):
    drawn = {}

    for angle in ORIENTATIONS:
        for frequency in GRATING_FREQUENCIES:
            for phase in GRATING_PHASES:
                wave = np.cos(2 * np.pi * frequency * along(angle) + math.radians(phase))
                drawn[f"grating_{angle}_{frequency:g}_{phase}"] = wave

    for angle in EDGE_ANGLES:
        for offset in EDGE_OFFSETS:
            drawn[f"edge_{angle}_{offset:g}"] = np.heaviside(along(angle) - offset, 0.5)

    for row, column in BLOB_CENTRES:
        for width in BLOB_WIDTHS:
            drawn[f"blob_{row}_{column}_{width:g}"] = gaussian(row, column, width)
    for row, column in DIP_CENTRES:
        drawn[f"dip_{row}_{column}_{DIP_WIDTH:g}"] = -gaussian(row, column, DIP_WIDTH)

    generator = np.random.default_rng(seed)
    for index in range(NOISE_TEXTURES):
        drawn[f"noise_{index}"] = generator.standard_normal((SIDE, SIDE))
    for index in range(NOISE_TEXTURES):
        field = generator.standard_normal((SIDE + BOX - 1, SIDE + BOX - 1))
        drawn[f"smooth_noise_{index}"] = box_filter(field)

    return {name: normalise(values, name) for name, values in drawn.items()}


# scoring

def dot(x, w):
    return float(np.sum(np.asarray(x) * np.asarray(w)) / PIXELS)


def check_scale(scale):
    return tomlfile.positive(scale, f"scale {scale!r}", CasesError)


def pixel_pair(x, w):
    x = np.asarray(x, dtype=float).ravel()
    w = np.asarray(w, dtype=float).ravel()
    if x.size != PIXELS or w.size != PIXELS:
        raise CasesError(f"x has {x.size} and w {w.size} values, {PIXELS} each wanted")
    return x, w


def code_spread(x, w, scale):
    # mean square of scale * (x - w) before rounding: 2 scale^2 (1 - dot) for unit-RMS x and w
    x, w = pixel_pair(x, w)
    return float(np.mean((scale * (x - w)) ** 2))


def codes_for(x, w, scale):
    # numpy rounds halves to even, so 10.5 gives 10 and 11.5 gives 12
    x, w = pixel_pair(x, w)
    codes = np.clip(np.rint(MIDDLE_CODE + scale * (x - w)), 0, TOP_CODE).astype(int)
    return [int(code) for code in codes] + [SPARE_CODE]


# picking

def pick(fragment_pool, kernel_pool, targets=TARGETS):
    fragment_names = list(fragment_pool)
    kernel_names = list(kernel_pool)
    dots = np.array(list(fragment_pool.values())) @ np.array(list(kernel_pool.values())).T / PIXELS

    free = np.ones(dots.shape, dtype=bool)
    uses = np.zeros(len(fragment_names), dtype=int)
    picked = []
    for target in targets:
        distance = np.where(free, np.abs(dots - target), np.inf).ravel()
        # argmin takes the first of equal distances, so a tie goes to the earlier pair of the pool
        best = int(np.argmin(distance))
        if not distance[best] <= TARGET_TOLERANCE:
            raise CasesError(f"no unused pair of the pool has a dot within {TARGET_TOLERANCE} of the "
                             f"target {target:+.4f}")
        fragment, kernel = divmod(best, len(kernel_names))
        picked.append((fragment_names[fragment], kernel_names[kernel]))

        free[fragment, kernel] = False
        uses[fragment] += 1
        if uses[fragment] == FRAGMENT_USES:
            free[fragment, :] = False
    return picked


def check_seed(seed, where="seed"):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise CasesError(f"{where} = {seed!r} is not a whole number of zero or more")
    return seed


def generate(scale, seed=SEED):
    check_scale(scale)
    check_seed(seed)
    fragment_pool, kernel_pool = fragments(seed), kernels()
    cases = []
    for number, (fragment, kernel) in enumerate(pick(fragment_pool, kernel_pool), start=1):
        x, w = fragment_pool[fragment], kernel_pool[kernel]
        cases.append({"name": f"case_{number:02d}", "fragment": fragment, "kernel": kernel,
                      "x": x, "w": w, "codes": codes_for(x, w, scale), "dot": dot(x, w)})
    return cases


# case file

def float_text(value):
    return repr(float(value))


def write_cases(cases, path, command, scale, seed):
    lines = [f"# Written by `{command}`; do not edit by hand, rerun the command.",
             f"scale = {float_text(scale)}",
             f"seed = {int(seed)}",
             f"rings = {RINGS}"]
    for case in cases:
        lines += ["", "[[case]]",
                  f'name = "{case["name"]}"',
                  f'fragment = "{case["fragment"]}"',
                  f'kernel = "{case["kernel"]}"']
        for key in ("x", "w"):
            values = [float_text(value) for value in np.asarray(case[key]).ravel()]
            rows = [", ".join(values[start:start + SIDE]) for start in range(0, len(values), SIDE)]
            lines += [f"{key} = ["] + [f"    {row}," for row in rows] + ["]"]
        lines.append(f"codes = [{', '.join(str(int(code)) for code in case['codes'])}]")
        lines.append(f"dot = {float_text(case['dot'])}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def numbers(values, key, length, where):
    if not isinstance(values, list):
        raise CasesError(f"{where}: {key} is not an array")
    if len(values) != length:
        raise CasesError(f"{where}: {key} has {len(values)} values, {length} wanted")
    for index, value in enumerate(values):
        if not is_number(value):
            raise CasesError(f"{where}: {key}[{index}] = {value!r} is not a number")
        if not math.isfinite(value):
            raise CasesError(f"{where}: {key}[{index}] = {value!r} is not finite")
    return np.array(values, dtype=float)


def check_normalised(values, key, where):
    mean = float(values.mean())
    rms = math.sqrt(float(np.mean((values - mean) ** 2)))
    if abs(mean) > FILE_TOLERANCE:
        raise CasesError(f"{where}: {key} has a mean of {mean:.3g}, not zero")
    if abs(rms - 1) > FILE_TOLERANCE:
        raise CasesError(f"{where}: {key} has an RMS of {rms:.9g}, not one")


def read_case(entry, index, path):
    if not isinstance(entry, dict):
        raise CasesError(f"{path}: case {index} is not a table")
    name = entry.get("name")
    where = f"{path}: {name}" if isinstance(name, str) else f"{path}: case {index}"
    for key in KEYS:
        if key not in entry:
            raise CasesError(f"{where}: no key '{key}'")
    for key in ("name", "fragment", "kernel"):
        if not isinstance(entry[key], str):
            raise CasesError(f"{where}: {key} = {entry[key]!r} is not a string")

    x = numbers(entry["x"], "x", PIXELS, where)
    w = numbers(entry["w"], "w", PIXELS, where)

    codes = entry["codes"]
    if not isinstance(codes, list):
        raise CasesError(f"{where}: codes is not an array")
    if len(codes) != RINGS:
        raise CasesError(f"{where}: codes has {len(codes)} values, {RINGS} wanted")
    for ring, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int):
            raise CasesError(f"{where}: codes[{ring}] = {code!r} is not an integer")
        if not 0 <= code <= TOP_CODE:
            raise CasesError(f"{where}: codes[{ring}] = {code} lies outside 0 to {TOP_CODE}")
    if codes[-1] != SPARE_CODE:
        raise CasesError(f"{where}: the code of ring {RINGS} is {codes[-1]}, not {SPARE_CODE}")

    value = entry["dot"]
    if not is_number(value):
        raise CasesError(f"{where}: dot = {value!r} is not a number")
    if not math.isfinite(value):
        raise CasesError(f"{where}: dot = {value!r} is not finite")
    if not -1 <= value <= 1:
        raise CasesError(f"{where}: dot = {value!r} lies outside -1 to 1")

    check_normalised(x, "x", where)
    check_normalised(w, "w", where)
    if abs(dot(x, w) - value) > FILE_TOLERANCE:
        raise CasesError(f"{where}: dot = {value!r}, but sum(x*w)/{PIXELS} is {dot(x, w)!r}")

    return {"name": name, "fragment": entry["fragment"], "kernel": entry["kernel"], "x": x, "w": w,
            "codes": np.array(codes, dtype=int), "dot": float(value)}


def read_cases(path):
    path = Path(path)
    table = tomlfile.read(path, CasesError)

    for key in ("scale", "seed", "rings"):
        if key not in table:
            raise CasesError(f"{path}: no top-level key '{key}'")
    scale = tomlfile.positive(table["scale"], f"{path}: scale = {table['scale']!r}", CasesError)
    check_seed(table["seed"], f"{path}: seed")
    if table["rings"] != RINGS or isinstance(table["rings"], bool):
        raise CasesError(f"{path}: rings = {table['rings']!r}, the array has {RINGS}")

    entries = table.get("case")
    if not isinstance(entries, list) or not entries:
        raise CasesError(f"{path}: no [[case]] tables")
    return [read_case(entry, index, path) for index, entry in enumerate(entries, start=1)], float(scale)


def summary(cases):
    dots = [case["dot"] for case in cases]
    return f"{len(cases)} cases, dot from {min(dots):+.3f} to {max(dots):+.3f}"
