import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caslock import schematic, tomlfile
from caslock.measure import (
    CODE_COLUMNS, LIMITS, LINE_COLUMNS, MIN_SWING, RECODE_COLUMNS, SETTLE_END, SETTLE_STEP, MeasureError,
    attenuation, compression, corner_point, fcode_cell, isolation, levels_cell, line_fit, main, measure_code,
    operating_point, read_ac, read_columns, read_prediction, read_wave, recode, relative_error, rising_crossings,
    settle_run, shared_codes, signed_error, window_mean)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

VDD = 1.2
T_TRIG = 1e-9
FIRST_RISE = 1.1e-9
EDGE = 40e-12
DUTY = 0.35
HEADER = " time            v(xdut.n_0)     v(xdut.vr)     "
CODE_HEADER = " " + "  ".join(CODE_COLUMNS)
DUMP = 0.6

# the synthetic cell exactly: 1.5 GHz at code 10, 50 MHz a code, a straight line and 0.80 V at code 20
PREDICTION = {"f10_ghz": 1.5, "slope_pct": 50e6 / 1.5e9 * 100, "r2": 1.0, "compression": 1.0, "vr_code20": 0.80}
HAND = CASES / "predictions_hand.toml"
CORNERS = CASES / "predictions_corners.toml"


# synthetic waveforms

def code_freq(code):
    return 1.0e9 + 0.05e9 * code


def code_vr(code):
    return 0.70 + 0.005 * code


def crossing(period, cycle):
    return FIRST_RISE + cycle * period + EDGE / 2


def time_grid(seed, extra=()):
    # steps stay below EDGE / 2, so every rising edge has a sample on each side of mid level
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 15e-12, 1500))))
    time = time[time < 10e-9]
    return np.unique(np.concatenate((time, [10e-9], extra)))


def ring_wave(time, period, stop=None, first_rise=FIRST_RISE):
    phase = np.mod(time - first_rise, period)
    high = DUTY * period
    wave = np.select(
        [phase < EDGE, phase < high, phase < high + EDGE],
        [phase / EDGE, 1.0, 1.0 - (phase - high) / EDGE],
        0.0)
    running = time >= first_rise
    if stop is not None:
        running &= time < stop
    return VDD * np.where(running, wave, 0.0)


# with dump and vdd, the file holds the five columns of fcode_cell
def write_wave(path, time, ring, vr, dump=None, vdd=None):
    columns = [time, ring, vr] if dump is None else [time, ring, vr, dump, vdd]
    rows = [" " + "  ".join(f"{value:.12e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join([HEADER if dump is None else CODE_HEADER, *rows]) + "\n")
    return path


def flat(level):
    return lambda time: np.full_like(time, level)


def dip(level, start, stop):
    return lambda time: np.where((time >= start) & (time < stop), level, VDD)


# vr holds each level of (start, value) until the next start; dump and vdd are functions of time
def write_code(path, freq, levels, stop=None, seed=0, dump=None, vdd=None):
    starts = np.array([start for start, _ in levels[1:]])
    values = np.array([value for _, value in levels])
    # a 1 fs step keeps the cycle averages exact on the uneven grid
    time = time_grid(seed, np.concatenate((starts - 1e-15, starts)))
    vr = values[np.searchsorted(starts, time, side="right")]
    supply = {} if dump is None else {"dump": dump(time), "vdd": vdd(time)}
    return write_wave(path, time, ring_wave(time, 1 / freq, stop), vr, **supply)


def write_fcode(folder, step_pct=None, settle_cycles=None, dump=None, vdd=None):
    step_pct = step_pct or {}
    settle_cycles = settle_cycles or {}
    dump = dump or {}
    vdd = vdd or {}
    for code in range(21):
        freq = code_freq(code)
        v_run = code_vr(code)
        park = v_run * (1 + step_pct.get(code, 0.5) / 100)
        cycles = settle_cycles.get(code, 0)
        levels = [(0.0, park), (T_TRIG, v_run * 1.05 if cycles else v_run)]
        if cycles:
            levels.append((crossing(1 / freq, cycles), v_run))
        write_code(folder / f"code_{code}.txt", freq, levels, seed=code,
                   dump=dump.get(code, flat(DUMP)), vdd=vdd.get(code, flat(VDD)))
    return folder


# what signoff sets at a corner of predictions_corners.toml, with any of it changed
def signoff_env(corner, **changes):
    tables = {table["name"]: table for table in tomlfile.read(CORNERS, AssertionError)["corner"]}
    table = tables.get(corner, {"process": corner, "vdd": VDD, "temp": 27})
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": table["process"],
           "SIGNOFF_VDD": str(table["vdd"]), "SIGNOFF_TEMP": str(table["temp"])}
    env.update({f"SIGNOFF_{key.upper()}": value for key, value in changes.items()})
    return {key: value for key, value in env.items() if value is not None}


def run_command(*args, cwd, env_extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    env.update(env_extra or {})
    return subprocess.run(
        [sys.executable, "-m", "caslock.measure", *args],
        cwd=cwd, env=env, capture_output=True, text=True, timeout=120)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result[name] = float(value)
    return result


# ngspice wrdata format

def test_fixture_matches_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the wrdata fixture cannot be checked"
    shutil.copy(CASES / "measure_wrdata_probe.cir", tmp_path)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        [ngspice, "-b", "measure_wrdata_probe.cir"],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    for name in ("code_10.txt", "fcode_10.txt"):
        fresh = (tmp_path / name).read_text().splitlines()
        kept = (FIXTURES / f"measure_wrdata_{name}").read_text().splitlines()
        assert fresh[0] == kept[0]
        np.testing.assert_allclose(np.loadtxt(fresh[1:]), np.loadtxt(kept[1:]), rtol=1e-6, atol=1e-12)


def test_fixture_measures():
    time, ring, vr = read_wave(FIXTURES / "measure_wrdata_code_10.txt")
    assert time.size == 514
    result = measure_code(FIXTURES / "measure_wrdata_code_10.txt", T_TRIG)
    assert result["freq"] == pytest.approx(1.5e9, rel=1e-3)
    assert result["v_park"] == pytest.approx(0.90, abs=1e-6)
    assert result["v_run"] == pytest.approx(0.85, abs=1e-3)
    assert "headroom" not in result


def test_fixture_headroom():
    # vdd_c bottoms out at 1.05 V 0.3 ns after trig (1.31 ns), where vr is
    # 0.85 + 0.05 exp(-0.75) + 0.004 sin(2 pi 0.9) = 0.871267 V above the 0.60 V dump node,
    # so the least margin is 1.05 - 0.871267 = 0.178733 V
    path = FIXTURES / "measure_wrdata_fcode_10.txt"
    time, ring, vr, dump, vdd = read_wave(path, CODE_COLUMNS)
    assert time.size == 514
    assert dump[0] > vr[0]
    result = measure_code(path, T_TRIG, CODE_COLUMNS)
    assert result["freq"] == pytest.approx(1.5e9, rel=1e-3)
    assert result["headroom"] == pytest.approx(0.178733, abs=2e-4)


# frequency

def test_frequency_hand_calculation(tmp_path):
    # 1.5 GHz, 35% duty, 40 ps edges, first edge at 1.1 ns, so rising mid crossings
    # fall at 1.12 ns + k * 0.666667 ns and the 4 ns to 10 ns window holds k = 5 to 13
    # f = (9 - 1) / (9.786667 ns - 4.453333 ns) = 8 / 5.333333 ns = 1.5 GHz
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.8)], seed=7)
    time, ring, _ = read_wave(path)
    found = rising_crossings(time, ring, 0.6)
    found = found[found >= 4e-9]
    expected = [4.453333, 5.120000, 5.786667, 6.453333, 7.120000, 7.786667, 8.453333, 9.120000, 9.786667]
    np.testing.assert_allclose(found * 1e9, expected, atol=1e-6)

    assert measure_code(path, T_TRIG)["freq"] == pytest.approx(1.5e9, rel=1e-3)


@pytest.mark.parametrize("stop, count", [(6.2e-9, 3), (6.6e-9, 4)])
def test_crossing_count_limit(tmp_path, stop, count):
    # crossings at 4.453, 5.120, 5.787 and 6.453 ns, the ring is held low after stop
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.8)], stop=stop, seed=3)
    if count < 4:
        with pytest.raises(MeasureError, match="no oscillation: 3 rising crossings"):
            measure_code(path, T_TRIG)
    else:
        # 3 periods over 6.453333 ns - 4.453333 ns
        assert measure_code(path, T_TRIG)["freq"] == pytest.approx(3 / 2.0e-9, rel=1e-6)


def test_ring_never_starts(tmp_path):
    time = time_grid(5)
    path = write_wave(tmp_path / "code_10.txt", time, np.zeros_like(time), np.full_like(time, 0.8))
    with pytest.raises(MeasureError, match="no oscillation"):
        measure_code(path, T_TRIG)


def parked_ring(time, swing, freq=0.7e9, level=1.08):
    return level + swing / 2 * np.sin(2 * np.pi * freq * time)


def test_parked_ring_fails(tmp_path):
    # n_0 parked at 1.08 V with 4 mV of ringing at 0.7 GHz crosses its own middle often enough
    # to give a frequency, so only the swing tells that it does not run
    time = time_grid(8)
    path = write_wave(tmp_path / "code_10.txt", time, parked_ring(time, 4e-3), np.full_like(time, 0.8))
    with pytest.raises(MeasureError, match=r"code_10.txt: no oscillation: v\(xdut.n_0\) swings 4.0 mV"):
        measure_code(path, T_TRIG)


@pytest.mark.parametrize("swing", [MIN_SWING * 0.995, MIN_SWING * 1.005])
def test_swing_limit_edge(tmp_path, swing):
    time = time_grid(9)
    path = write_wave(tmp_path / "code_10.txt", time, parked_ring(time, swing), np.full_like(time, 0.8))
    if swing < MIN_SWING:
        with pytest.raises(MeasureError, match="no oscillation"):
            measure_code(path, T_TRIG)
    else:
        assert measure_code(path, T_TRIG)["freq"] == pytest.approx(0.7e9, rel=1e-3)


def test_window_mean_is_time_weighted():
    # trapezoid over 0..1 s at 0 V and 1..2 s from 0 V to 3 V: (0 + 1.5) / 2 = 0.75 V
    assert window_mean(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.0, 3.0]), 0.0, 2.0) == pytest.approx(0.75)


# fit

def test_line_fit_hand_calculation():
    # x = 0, 1, 2 and y = 1.0, 1.2, 1.6: x mean 1, y mean 1.266667
    # Sxy = 0.6, Sxx = 2, slope 0.3, intercept 0.966667
    # residuals 0.033333, -0.066667, 0.033333: SSres = 0.006667, SStot = 0.186667
    # r2 = 1 - 0.006667 / 0.186667 = 0.964286
    slope, intercept, r2 = line_fit([0, 1, 2], [1.0, 1.2, 1.6])
    assert slope == pytest.approx(0.3, rel=1e-9)
    assert intercept == pytest.approx(0.966667, abs=1e-6)
    assert r2 == pytest.approx(0.964286, abs=1e-6)


def test_line_fit_flat():
    with pytest.raises(MeasureError, match="r2"):
        line_fit([0, 1, 2], [1.5, 1.5, 1.5])


def test_compression_hand_calculation():
    # f = 1 + 0.01 c - 0.0002 c^2: a quadratic's fitted slope over five codes is its slope at
    # the middle code, 0.0092 at code 2 and 0.0028 at code 18, so 0.0028 / 0.0092 = 0.304348
    codes = np.arange(21)
    assert compression(codes, 1 + 0.01 * codes - 0.0002 * codes ** 2) == pytest.approx(0.304348, abs=1e-6)
    assert compression(codes, 1 + 0.01 * codes) == pytest.approx(1.0, abs=1e-9)


def test_compression_expanding_line_above_one():
    codes = np.arange(21)
    assert compression(codes, 1 + 0.01 * codes + 0.0002 * codes ** 2) > 1


def test_compression_flat_bottom():
    codes = np.arange(21)
    with pytest.raises(MeasureError, match="does not rise"):
        compression(codes, np.where(codes < 5, 1.0, 1 + 0.01 * codes))


def test_compression_too_few_codes():
    with pytest.raises(MeasureError, match="10 codes"):
        compression(np.arange(9), np.arange(9) * 0.01 + 1)


# vr settling

@pytest.mark.parametrize("deviation, settle_ns", [(0.0101, 2.12), (0.0099, 1.453333)])
def test_settle_band_edge(tmp_path, deviation, settle_ns):
    # cycles start at 1.12, 1.786667, 2.453333 and 3.12 ns, held at +5%, +3% and then
    # the deviation under test; outside the band the third cycle ends at 3.12 ns,
    # inside it the second one ends at 2.453333 ns
    period = 1 / 1.5e9
    levels = [
        (0.0, 0.82),
        (T_TRIG, 0.8 * 1.05),
        (crossing(period, 1), 0.8 * 1.03),
        (crossing(period, 2), 0.8 * (1 + deviation)),
        (crossing(period, 3), 0.8),
    ]
    path = write_code(tmp_path / "code_10.txt", 1.5e9, levels, seed=11)
    result = measure_code(path, T_TRIG)
    assert result["v_run"] == pytest.approx(0.8, rel=1e-9)
    assert result["settle"] * 1e9 == pytest.approx(settle_ns, abs=1e-6)


def test_settle_zero_when_always_inside(tmp_path):
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.804), (T_TRIG, 0.8)], seed=12)
    assert measure_code(path, T_TRIG)["settle"] == 0.0


@pytest.mark.parametrize("levels", [
    # parked 1.2% high, at its running level from trig
    [(0.0, 0.8 * 1.012), (T_TRIG, 0.8)],
    # parked 0.5% high, 3% high for 50 ps after trig: the first stretch averages
    # 3% * 0.05 / 0.12 = 1.25% high
    [(0.0, 0.8 * 1.005), (T_TRIG, 0.8 * 1.03), (T_TRIG + 50e-12, 0.8)],
])
def test_settle_step_within_first_period(tmp_path, levels):
    # the first rising edge after trig is at 1.12 ns, so the first stretch takes 0.12 ns
    path = write_code(tmp_path / "code_10.txt", 1.5e9, levels, seed=14)
    result = measure_code(path, T_TRIG)
    assert result["v_run"] == pytest.approx(0.8, rel=1e-9)
    assert result["settle"] * 1e9 == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("deviation, settle_ns", [(0.0101, 0.12), (0.0099, 0.0)])
def test_settle_band_edge_first_stretch(tmp_path, deviation, settle_ns):
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.8 * (1 + deviation)), (T_TRIG, 0.8)], seed=15)
    assert measure_code(path, T_TRIG)["settle"] * 1e9 == pytest.approx(settle_ns, abs=1e-6)


def test_vr_steps_away_at_the_end(tmp_path):
    # vr runs at 0.8 V and rises 3% at 9 ns, so the window mean is 0.5% high and
    # the last cycle, 9.12 ns to 9.786667 ns, lies 2.5% above it
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.8), (9e-9, 0.8 * 1.03)], seed=16)
    with pytest.raises(MeasureError, match="never settles"):
        measure_code(path, T_TRIG)


def test_vr_never_settles(tmp_path):
    # vr drifts from 0.7 V to 0.9 V, so the last cycles lie far from the window mean
    time = time_grid(13)
    vr = np.interp(time, [0.0, T_TRIG, 10e-9], [0.7, 0.7, 0.9])
    path = write_wave(tmp_path / "code_10.txt", time, ring_wave(time, 1 / 1.5e9), vr)
    with pytest.raises(MeasureError, match="never settles"):
        measure_code(path, T_TRIG)


# bad input

@pytest.mark.parametrize("name, message", [
    ("measure_empty.txt", "empty file"),
    ("measure_header_only.txt", "0 data rows"),
    ("measure_garbled_row.txt", ":4: not a row"),
    ("measure_short_row.txt", ":3: not a row"),
    ("measure_time_backwards.txt", ":4: time does not increase"),
    ("measure_wrong_header.txt", "header"),
])
def test_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wave(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wave(tmp_path / "code_10.txt")


def test_not_a_number(tmp_path):
    path = tmp_path / "code_10.txt"
    path.write_text(f"{HEADER}\n 0.0 0.0 0.8\n 1e-13 nan 0.8\n")
    with pytest.raises(MeasureError, match=":3: not a row"):
        read_wave(path)


def test_binary_file(tmp_path):
    path = tmp_path / "code_10.txt"
    path.write_bytes(b"\xff\xfe\x00\x81" * 16)
    with pytest.raises(MeasureError):
        read_wave(path)


@pytest.mark.parametrize("first, last", [(0.0, 8e-9), (1.5e-9, 10e-9)])
def test_window_not_covered(tmp_path, first, last):
    time = time_grid(9)
    time = time[(time >= first) & (time <= last)]
    path = write_wave(tmp_path / "code_10.txt", time, ring_wave(time, 1 / 1.5e9), np.full_like(time, 0.8))
    with pytest.raises(MeasureError, match="does not cover"):
        measure_code(path, T_TRIG)


def test_trig_too_late(tmp_path):
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.8)], seed=2)
    with pytest.raises(MeasureError, match="no window"):
        measure_code(path, 7e-9)


# fcode_cell

def test_fcode_cell_figures(tmp_path):
    result = fcode_cell(write_fcode(tmp_path), T_TRIG, PREDICTION)
    names = [f"f_code{code}_ghz" for code in range(21)]
    names += ["r2", "r2_predicted", "slope_mhz", "slope_pct", "slope_predicted_pct", "slope_error_pct",
              "slope_signed_error_pct", "f10_ghz", "f10_predicted_ghz", "f10_error_pct", "f10_signed_error_pct",
              "compression", "compression_predicted", "vr20", "vr20_predicted", "vr_step_pct", "vr_step_code",
              "vr_settle_ns", "headroom_v", "headroom_code"]
    assert list(result) == names
    for code in range(21):
        assert result[f"f_code{code}_ghz"] == pytest.approx(code_freq(code) / 1e9, rel=1e-6)
    assert result["r2"] == pytest.approx(1.0, abs=1e-9)
    assert result["slope_mhz"] == pytest.approx(50.0, rel=1e-6)
    assert result["slope_pct"] == pytest.approx(50e6 / 1.5e9 * 100, rel=1e-6)
    assert result["f10_ghz"] == pytest.approx(1.5, rel=1e-6)
    assert result["vr20"] == pytest.approx(0.80, rel=1e-9)
    assert result["vr_step_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["vr_settle_ns"] == 0.0
    assert result["f10_predicted_ghz"] == 1.5
    assert result["f10_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["slope_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["compression"] == pytest.approx(1.0, abs=1e-6)
    assert result["r2_predicted"] == 1.0
    assert result["compression_predicted"] == 1.0
    assert result["vr20_predicted"] == 0.80
    # flat 1.2 V supply and 0.6 V dump node, so vr at code 20 sets the least margin
    assert result["headroom_v"] == pytest.approx(0.40, abs=1e-9)
    assert result["headroom_code"] == 20


def test_fcode_cell_compression(tmp_path):
    # code 20 runs 1% slow, which bends only the top fit over codes 16 to 20:
    # its slope falls by 0.02 GHz * 2 / 10 = 4 MHz from 50 MHz, so 46 / 50 = 0.92
    write_fcode(tmp_path)
    write_code(tmp_path / "code_20.txt", code_freq(20) * 0.99, [(0.0, 0.804), (T_TRIG, 0.8)], seed=20,
               dump=flat(DUMP), vdd=flat(VDD))
    result = fcode_cell(tmp_path, T_TRIG, PREDICTION)
    assert result["compression"] == pytest.approx(0.92, abs=1e-5)


@pytest.mark.parametrize("step_pct, code", [
    ({4: 2.0, 15: 3.0}, 15),
    ({4: 3.0, 15: 2.0}, 4),
])
def test_vr_step_worst_code(tmp_path, step_pct, code):
    result = fcode_cell(write_fcode(tmp_path, step_pct=step_pct), T_TRIG, PREDICTION)
    assert result["vr_step_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result["vr_step_code"] == code


@pytest.mark.parametrize("settle_cycles, code, cycles", [
    ({4: 1, 15: 3}, 15, 3),
    ({4: 3, 15: 1}, 4, 3),
])
def test_vr_settle_worst_code(tmp_path, settle_cycles, code, cycles):
    result = fcode_cell(write_fcode(tmp_path, settle_cycles=settle_cycles), T_TRIG, PREDICTION)
    expected = crossing(1 / code_freq(code), cycles) - T_TRIG
    assert result["vr_settle_ns"] == pytest.approx(expected * 1e9, abs=1e-6)


def test_fcode_cell_missing_code(tmp_path):
    write_fcode(tmp_path)
    (tmp_path / "code_13.txt").unlink()
    with pytest.raises(MeasureError, match="code_13.txt"):
        fcode_cell(tmp_path, T_TRIG, PREDICTION)


# headroom

def test_headroom_hand_calculation(tmp_path):
    # vdd_c dips to 1.00 V for 50 ps at code 7, where vr runs at 0.735 V over the 0.6 V dump node,
    # so 1.00 - 0.735 = 0.265 V against 1.2 - 0.80 = 0.40 V at code 20
    result = fcode_cell(write_fcode(tmp_path, vdd={7: dip(1.00, 2e-9, 2.05e-9)}), T_TRIG, PREDICTION)
    assert result["headroom_v"] == pytest.approx(0.265, abs=1e-9)
    assert result["headroom_code"] == 7


@pytest.mark.parametrize("margins, code", [
    ({4: 0.25, 15: 0.30}, 4),
    ({4: 0.30, 15: 0.25}, 15),
])
def test_headroom_least_code(tmp_path, margins, code):
    vdd = {number: dip(code_vr(number) + margin, 3e-9, 3.05e-9) for number, margin in margins.items()}
    result = fcode_cell(write_fcode(tmp_path, vdd=vdd), T_TRIG, PREDICTION)
    assert result["headroom_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["headroom_code"] == code


@pytest.mark.parametrize("dump, low, headroom", [
    # vr (0.75 V at code 10) above the dump node: 0.98 - 0.75, where the dump node would give 0.48
    (0.50, 0.98, 0.23),
    # the dump node above vr: 1.13 - 0.90, where vr would give 0.38
    (0.90, 1.13, 0.23),
])
def test_headroom_takes_the_higher_node(tmp_path, dump, low, headroom):
    folder = write_fcode(tmp_path, dump={10: flat(dump)}, vdd={10: dip(low, 5e-9, 5.05e-9)})
    result = fcode_cell(folder, T_TRIG, PREDICTION)
    assert result["headroom_v"] == pytest.approx(headroom, abs=1e-9)
    assert result["headroom_code"] == 10


@pytest.mark.parametrize("start, headroom, code", [
    # the supply's dip just after trig counts: 0.95 - 0.70 at code 0
    (T_TRIG, 0.25, 0),
    # the same dip before trig does not, so code 20 keeps its 0.40 V
    (0.5e-9, 0.40, 20),
])
def test_headroom_dip_after_trig(tmp_path, start, headroom, code):
    result = fcode_cell(write_fcode(tmp_path, vdd={0: dip(0.95, start, start + 30e-12)}), T_TRIG, PREDICTION)
    assert result["headroom_v"] == pytest.approx(headroom, abs=1e-9)
    assert result["headroom_code"] == code


@pytest.mark.parametrize("margin", [0.199, 0.201])
def test_headroom_limit_edge(tmp_path, margin):
    # the DAC budget leaves 0.2 V for a unit and its switch
    result = fcode_cell(write_fcode(tmp_path, vdd={12: dip(code_vr(12) + margin, 6e-9, 6.05e-9)}), T_TRIG, PREDICTION)
    assert result["headroom_v"] == pytest.approx(margin, abs=1e-9)
    assert (result["headroom_v"] >= 0.2) == (margin > 0.2)


def test_headroom_missing_column(tmp_path):
    # a code file of the fspread testbench has no dump node or supply
    write_fcode(tmp_path)
    write_code(tmp_path / "code_9.txt", code_freq(9), [(0.0, code_vr(9))], seed=9)
    with pytest.raises(MeasureError, match="code_9.txt: header is"):
        fcode_cell(tmp_path, T_TRIG, PREDICTION)


# commands

def test_fcode_cell_command(tmp_path):
    write_fcode(tmp_path, step_pct={7: 1.5})
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND),
                      "--limits", str(CORNERS), cwd=ROOT, env_extra=signoff_env("ss"))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    assert len(printed) == 41
    assert printed["f_code0_ghz"] == pytest.approx(1.0, rel=1e-6)
    assert printed["f_code20_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert printed["slope_mhz"] == pytest.approx(50.0, rel=1e-6)
    assert printed["vr_step_pct"] == pytest.approx(1.5, rel=1e-6)
    assert printed["vr_step_code"] == 7
    # 1.2 GHz against 1.5 GHz and 2.5 %/code against 3.333333 %/code
    assert printed["f10_predicted_ghz"] == 1.2
    assert printed["f10_error_pct"] == pytest.approx(20.0, abs=1e-4)
    assert printed["f10_signed_error_pct"] == pytest.approx(-20.0, abs=1e-4)
    assert printed["slope_predicted_pct"] == 2.5
    assert printed["slope_error_pct"] == pytest.approx(25.0, abs=1e-4)
    assert printed["slope_signed_error_pct"] == pytest.approx(-25.0, abs=1e-4)
    assert printed["r2_predicted"] == 0.998
    assert printed["compression_predicted"] == 0.9
    assert printed["vr20_predicted"] == 0.85
    assert printed["headroom_v"] == pytest.approx(0.40, abs=1e-9)
    assert printed["headroom_code"] == 20


def test_fcode_cell_command_at_a_crossing(tmp_path):
    # signoff sim --corner ss --at temp=-40 keeps the corner's name and prints the temperature as -40.0
    write_fcode(tmp_path)
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND),
                      "--limits", str(CORNERS), cwd=ROOT, env_extra=signoff_env("ss", temp="-40.0"))
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["f10_predicted_ghz"] == 1.1
    assert printed["slope_predicted_pct"] == 2.2
    assert printed["r2_predicted"] == 0.99
    assert printed["compression_predicted"] == 0.7
    assert printed["vr20_predicted"] == 0.9


def test_fcode_cell_command_at_no_prediction(tmp_path):
    write_fcode(tmp_path)
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND),
                      "--limits", str(CORNERS), cwd=ROOT, env_extra=signoff_env("ss", temp="27"))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "no prediction for ss, 1.08 V, 27 C" in run.stderr


def test_fcode_cell_command_missing_code(tmp_path):
    write_fcode(tmp_path)
    (tmp_path / "code_20.txt").unlink()
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND),
                      "--limits", str(CORNERS), cwd=ROOT, env_extra=signoff_env("tt"))
    assert run.returncode != 0
    assert run.stdout == ""
    assert "code_20.txt" in run.stderr


def test_fspread_command_from_signoff_dir(tmp_path):
    shutil.copy(FIXTURES / "measure_wrdata_code_10.txt", tmp_path / "code_10.txt")
    run = run_command("fspread", "--trig-ns", "1", cwd=ROOT, env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert list(figures(run.stdout)) == ["f10_ghz"]
    assert figures(run.stdout)["f10_ghz"] == pytest.approx(1.5, rel=1e-3)


def test_fspread_command_from_current_folder(tmp_path):
    write_code(tmp_path / "code_10.txt", 1.25e9, [(0.0, 0.8)], seed=4)
    run = run_command("fspread", "--trig-ns", "1", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["f10_ghz"] == pytest.approx(1.25, rel=1e-6)


def test_dir_overrides_signoff_dir(tmp_path, monkeypatch, capsys):
    chosen = tmp_path / "chosen"
    chosen.mkdir()
    write_code(chosen / "code_10.txt", 1.25e9, [(0.0, 0.8)], seed=4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nokit"))
    assert main(["fspread", "--trig-ns", "1", "--dir", str(chosen)]) == 0
    assert figures(capsys.readouterr().out)["f10_ghz"] == pytest.approx(1.25, rel=1e-6)


@pytest.mark.parametrize("case", ["measure_empty.txt", "measure_header_only.txt", "measure_garbled_row.txt"])
def test_fspread_command_bad_file(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "code_10.txt")
    assert main(["fspread", "--trig-ns", "1", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "code_10.txt" in captured.err


def test_fspread_command_parked_ring(tmp_path, capsys):
    time = time_grid(6)
    write_wave(tmp_path / "code_10.txt", time, parked_ring(time, 4e-3), np.full_like(time, 0.8))
    assert main(["fspread", "--trig-ns", "1", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "code_10.txt: no oscillation: v(xdut.n_0) swings 4.0 mV" in captured.err


def test_fcode_cell_parked_code(tmp_path, capsys):
    write_fcode(tmp_path)
    time = time_grid(12)
    write_wave(tmp_path / "code_12.txt", time, parked_ring(time, 4e-3), np.full_like(time, code_vr(12)),
               np.full_like(time, DUMP), np.full_like(time, VDD))
    with pytest.raises(MeasureError, match="code_12.txt: no oscillation: v\\(xdut.n_0\\) swings 4.0 mV"):
        fcode_cell(tmp_path, T_TRIG, PREDICTION)


def test_fspread_command_never_oscillates(tmp_path, capsys):
    time = time_grid(5)
    write_wave(tmp_path / "code_10.txt", time, np.zeros_like(time), np.full_like(time, 0.8))
    assert main(["fspread", "--trig-ns", "1", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no oscillation" in captured.err


@pytest.mark.parametrize("args", [
    ["fspread", "--trig-ns", "1", "--dir", "{missing}"],
    ["fspread", "--trig-ns", "0", "--dir", "{folder}"],
    ["fspread", "--trig-ns", "nan", "--dir", "{folder}"],
    ["fspread", "--trig-ns", "8", "--dir", "{folder}"],
])
def test_command_bad_arguments(tmp_path, capsys, args):
    write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.8)], seed=1)
    args = [arg.format(missing=tmp_path / "missing", folder=tmp_path) for arg in args]
    assert main(args) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err


def test_command_needs_trig(tmp_path):
    run = run_command("fspread", "--dir", str(tmp_path), cwd=ROOT)
    assert run.returncode != 0
    assert run.stdout == ""


# predictions

def test_relative_error_hand_calculation():
    # the simulated value is the reference: 1.2 lies 0.3 below 1.5 and 2.0 lies 0.5 above it
    assert relative_error(1.5, 1.2) == pytest.approx(20.0, rel=1e-12)
    assert relative_error(1.5, 2.0) == pytest.approx(100 / 3, rel=1e-12)
    assert relative_error(1.2, 1.5) == pytest.approx(25.0, rel=1e-12)
    assert signed_error(1.5, 1.2) == pytest.approx(-20.0, rel=1e-12)
    assert signed_error(1.5, 2.0) == pytest.approx(100 / 3, rel=1e-12)


def test_relative_error_of_a_high_prediction():
    # a slope predicted 24% high is 24% off, where a percent of the prediction would give 19.4%
    assert relative_error(1.0, 1.24) == pytest.approx(24.0, rel=1e-12)
    assert signed_error(1.0, 1.24) == pytest.approx(24.0, rel=1e-12)


def test_relative_error_of_nothing():
    with pytest.raises(MeasureError, match="simulated value is 0"):
        relative_error(0.0, 1.0)


@pytest.mark.parametrize("corner, f10_ghz, slope_pct, f10_error, slope_error", [
    ("ss", 1.2, 2.5, -20.0, -25.0),
    ("ff", 2.0, 5.0, 100 / 3, 50.0),
])
def test_prediction_error_either_side(tmp_path, corner, f10_ghz, slope_pct, f10_error, slope_error):
    # simulated 1.5 GHz and 3.333333 %/code: 1.2 GHz is 0.3 GHz low and 2.0 GHz is 0.5 GHz high,
    # 2.5 %/code is 0.833333 low and 5.0 %/code is 1.666667 high
    prediction = read_prediction(HAND, corner, signoff_point(corner), CORNERS)
    assert prediction["f10_ghz"] == f10_ghz
    assert prediction["slope_pct"] == slope_pct
    result = fcode_cell(write_fcode(tmp_path), T_TRIG, prediction)
    assert result["f10_predicted_ghz"] == f10_ghz
    assert result["slope_predicted_pct"] == slope_pct
    assert result["f10_error_pct"] == pytest.approx(abs(f10_error), abs=1e-4)
    assert result["f10_signed_error_pct"] == pytest.approx(f10_error, abs=1e-4)
    assert result["slope_error_pct"] == pytest.approx(abs(slope_error), abs=1e-4)
    assert result["slope_signed_error_pct"] == pytest.approx(slope_error, abs=1e-4)


@pytest.mark.parametrize("key, figure", [("f10_ghz", "f10"), ("slope_pct", "slope")])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("error", [20.01, 19.99])
def test_prediction_limit_edge(tmp_path, key, figure, side, error):
    # the prediction sits error % of the simulated value above it (side 1) or below it (side -1)
    prediction = dict(PREDICTION)
    prediction[key] = PREDICTION[key] * (1 + side * error / 100)
    result = fcode_cell(write_fcode(tmp_path), T_TRIG, prediction)
    assert result[f"{figure}_error_pct"] == pytest.approx(error, abs=1e-3)
    assert result[f"{figure}_signed_error_pct"] == pytest.approx(side * error, abs=1e-3)
    assert (result[f"{figure}_error_pct"] > 20) == (error > 20)


# choice of the prediction

def signoff_point(corner, **changes):
    return operating_point(signoff_env(corner, **changes))[1]


@pytest.mark.parametrize("corner, changes, f10_ghz, compression", [
    ("ss", {}, 1.2, 0.9),
    ("ss", {"temp": "-40.0"}, 1.1, 0.7),
    ("ss", {"temp": "-40"}, 1.1, 0.7),
    ("ff", {"temp": "125.0"}, 1.9, 0.85),
    ("ff", {}, 2.0, 0.8),
])
def test_prediction_chosen_by_point(corner, changes, f10_ghz, compression):
    prediction = read_prediction(HAND, corner, signoff_point(corner, **changes), CORNERS)
    assert prediction["f10_ghz"] == f10_ghz
    assert prediction["compression"] == compression
    assert set(prediction) == {"f10_ghz", "slope_pct", "r2", "compression", "vr_code20"}


def test_prediction_of_the_corner_without_a_point():
    assert read_prediction(HAND, "ss") == {
        "f10_ghz": 1.2, "slope_pct": 2.5, "r2": 0.998, "compression": 0.9, "vr_code20": 0.85}


def test_operating_point_as_signoff_prints_it():
    corner, point = operating_point(signoff_env("ss", temp="-40.0"))
    assert corner == "ss"
    assert point == {"process": "ss", "vdd": 1.08, "temp": -40.0}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_specification_corners(corner):
    point = corner_point(LIMITS, corner)
    assert point["process"] == corner
    assert point["vdd"] > 0


# a change of None unsets that variable
@pytest.mark.parametrize("case, corner, changes, message", [
    (None, "tt", {}, "predictions.toml: cannot read"),
    ("predictions_garbled.toml", "tt", {}, "predictions_garbled.toml: not valid TOML"),
    ("predictions_missing_corner.toml", "ss", {}, "predictions_missing_corner.toml: no [corner.ss] table"),
    ("predictions_missing_key.toml", "tt", {}, "predictions_missing_key.toml: [corner.tt] has no key 'slope_pct'"),
    ("predictions_missing_key.toml", "ss", {}, "[corner.ss] has no key 'compression'"),
    ("predictions_missing_key.toml", "ss", {"temp": "-40.0"}, "[crossing.ss_cold] has no key 'vr_code20'"),
    ("predictions_bad_value.toml", "tt", {}, "[corner.tt] f10_ghz = 0.0 must be positive"),
    ("predictions_bad_value.toml", "ss", {}, "[corner.ss] slope_pct = -2.5 must be positive"),
    ("predictions_bad_value.toml", "ff", {}, "[corner.ff] f10_ghz = '2.0' is not a number"),
    ("predictions_bad_value.toml", "fs", {}, "[corner.fs] slope_pct = nan is not finite"),
    ("predictions_bad_value.toml", "tt", {"temp": "-40.0"}, "[crossing.tt_cold] compression = '0.8' is not a number"),
    ("predictions_bad_value.toml", "tt", {"temp": "125.0"}, "[crossing.tt_hot] r2 = -0.5 must be positive"),
    ("predictions_crossing_garbled.toml", "ss", {}, "[crossing.ss_cold] temp = 'cold' is not a finite number"),
    ("predictions_crossing_no_process.toml", "ff", {}, "[crossing.ff_hot] has no process name"),
    ("predictions_crossing_twice.toml", "ss", {"temp": "-40.0"},
     "[crossing.ss_cold] and [crossing.cold_slow] both predict ss, 1.08 V, -40 C"),
    ("predictions_hand.toml", "ss", {"temp": "27"},
     "no prediction for ss, 1.08 V, 27 C: [corner.ss] is for ss, 1.08 V, 125 C and no [crossing] table matches"),
    ("predictions_hand.toml", "ss", {"vdd": "1.2", "temp": "-40.0"}, "no prediction for ss, 1.2 V, -40 C"),
    ("predictions_hand.toml", "ss", {"process": "ff"}, "no prediction for ff, 1.08 V, 125 C"),
    ("predictions_hand.toml", "sf", {}, "predictions_corners.toml: no [[corner]] named 'sf'"),
    ("predictions_hand.toml", None, {}, "SIGNOFF_CORNER is unset or empty"),
    ("predictions_hand.toml", " ", {}, "SIGNOFF_CORNER is unset or empty"),
    ("predictions_hand.toml", "ss", {"process": None}, "SIGNOFF_PROCESS is unset or empty"),
    ("predictions_hand.toml", "ss", {"temp": None}, "SIGNOFF_TEMP is '', not a number"),
    ("predictions_hand.toml", "ss", {"temp": "hot"}, "SIGNOFF_TEMP is 'hot', not a number"),
    ("predictions_hand.toml", "ss", {"vdd": "nan"}, "SIGNOFF_VDD is 'nan', not a number"),
])
def test_fcode_cell_bad_prediction(tmp_path, monkeypatch, capsys, case, corner, changes, message):
    folder = tmp_path / "run"
    folder.mkdir()
    write_fcode(folder)
    path = CASES / case if case else tmp_path / "predictions.toml"
    for name in ("CORNER", "PROCESS", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    if corner is not None:
        for name, value in signoff_env(corner, **changes).items():
            monkeypatch.setenv(name, value)
    arguments = ["fcode_cell", "--trig-ns", "1", "--dir", str(folder), "--predictions", str(path)]
    assert main([*arguments, "--limits", str(CORNERS)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("measure fcode_cell: ")
    assert message in captured.err


def test_fcode_cell_missing_limits(tmp_path, monkeypatch, capsys):
    write_fcode(tmp_path)
    for name, value in signoff_env("ss").items():
        monkeypatch.setenv(name, value)
    arguments = ["fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND)]
    assert main([*arguments, "--limits", str(tmp_path / "limits.toml")]) == 1
    assert "limits.toml: cannot read" in capsys.readouterr().err


def test_fcode_cell_command_without_corner(tmp_path):
    write_fcode(tmp_path)
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND), cwd=ROOT)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "SIGNOFF_CORNER is unset or empty" in run.stderr


def test_other_benches_need_no_predictions(tmp_path, monkeypatch, capsys):
    write_code(tmp_path / "code_10.txt", 1.25e9, [(0.0, 0.8)], seed=4)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    missing = tmp_path / "predictions.toml"
    assert main(["fspread", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(missing)]) == 0
    assert figures(capsys.readouterr().out)["f10_ghz"] == pytest.approx(1.25, rel=1e-6)


# recode

TRIG_FALL = 21e-9
SECOND_RISE = 41.1e-9
RECODE_END = 61e-9
FRESH = {0: 0.500e9, 1: 0.525e9, 30: 0.990e9, 31: 1.000e9}
# the reference cell's fresh frequency with the stepped cell at each code
REF_FRESH = {0: 0.800e9, 1: 0.800e9, 30: 0.810e9, 31: 0.810e9}
VG = 0.70
# the line runs lower vbias by 1 mV, and both rings then run 0.5% a mV fast unless a test says otherwise
LINE_OFFSET = 1e-3
SENSITIVITY = {0: 0.005, 31: 0.005}
FILTER = CASES / "predictions_filter.toml"
# tolerances of 0.1 mV after the step up and 0.15 mV after the step down
RECODE_PREDICTION = {"t_su_up_ns": 40.0, "t_su_down_ns": 30.0, "t_su_ns": 40.0,
                     "tolerance_up_mv": 0.1, "tolerance_down_mv": 0.15,
                     "codes_per_mv_code0": 0.1, "codes_per_mv_code31": 0.5}
SETTLE = {"up": (4e-3, 10e-9), "down": (-3e-3, 12e-9)}
# 10 ns ln(4 / 0.1) and 12 ns ln(3 / 0.15)
SETTLE_NS = {"up": 10 * math.log(40), "down": 12 * math.log(20)}


def long_grid(seed, stop, fine=(2e-12, 15e-12)):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(*fine, int(stop / fine[0] / 2.5)))))
    return np.append(time[time < stop], stop)


def write_recode_wave(path, time, ring, ref_ring, vg_dut=None, vg_ref=None):
    vg_dut = np.full_like(time, VG) if vg_dut is None else vg_dut
    vg_ref = np.full_like(time, VG) if vg_ref is None else vg_ref
    return write_table(path, RECODE_COLUMNS, [time, ring, np.full_like(time, 0.8), ref_ring, vg_dut, vg_ref])


def write_fresh(path, freq, ref_freq, seed):
    time = long_grid(seed, TRIG_FALL)
    return write_recode_wave(path, time, ring_wave(time, 1 / freq), ring_wave(time, 1 / ref_freq))


def write_line(path, freq, ref_freq, seed, offset=LINE_OFFSET):
    # a fresh start with the line source lowering vbias from its wire end, 0.7 V, by offset
    time = long_grid(seed, TRIG_FALL)
    wire = np.full_like(time, 0.7)
    return write_table(path, LINE_COLUMNS, [
        time, ring_wave(time, 1 / freq), np.full_like(time, 0.8), ring_wave(time, 1 / ref_freq),
        np.full_like(time, VG), np.full_like(time, VG), wire, wire - offset])


def write_table(path, names, columns):
    rows = [" " + "  ".join(f"{value:.12e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join([" " + "  ".join(names), *rows]) + "\n")
    return path


def inference_pair(time, first, second):
    # a frequency of None leaves that inference parked low
    ring = np.zeros_like(time)
    if first is not None:
        ring += ring_wave(time, 1 / first, stop=TRIG_FALL)
    if second is not None:
        ring += ring_wave(time, 1 / second, first_rise=SECOND_RISE)
    return ring


def write_recode(path, first, second, seed, ref_first, ref_second, second_ring=None):
    time = long_grid(seed, RECODE_END)
    ring = inference_pair(time, first, second)
    if second_ring is not None:
        ring += np.where(time > TRIG_FALL, second_ring(time), 0.0)
    return write_recode_wave(path, time, ring, inference_pair(time, ref_first, ref_second))


def settle_wave(kick, tau):
    # a first-order step of the own gate error at the code step
    def error(time):
        return np.where(time >= SETTLE_STEP, kick * np.exp(-(time - SETTLE_STEP) / tau), 0.0)
    return error


def write_settle(path, error, seed, stop=SETTLE_END, offset=0.2e-3):
    # the bias line moves both gates by 0.5 mV with 300 ns, and the cells differ by offset before the step
    time = np.unique(np.append(long_grid(seed, stop, fine=(10e-12, 60e-12)), SETTLE_STEP))
    line = np.where(time >= SETTLE_STEP, 0.5e-3 * (1 - np.exp(-(time - SETTLE_STEP) / 300e-9)), 0.0)
    vg_ref = VG + line
    parked = np.zeros_like(time)
    return write_recode_wave(path, time, parked, parked, vg_ref + offset + error(time), vg_ref)


def write_recode_set(folder, up, down, fresh=None, up_first=FRESH[0], down_first=FRESH[31],
                     ref_up=REF_FRESH[31], ref_down=REF_FRESH[0], settle=None, sensitivity=None,
                     ref_sensitivity=None):
    fresh = {**FRESH, **(fresh or {})}
    for seed, (code, freq) in enumerate(fresh.items()):
        write_fresh(folder / f"fresh_{code}.txt", freq, REF_FRESH[code], seed=20 + seed)
    sensitivity = {**SENSITIVITY, **(sensitivity or {})}
    ref_sensitivity = {**SENSITIVITY, **(ref_sensitivity or {})}
    for seed, code in enumerate((0, 31)):
        on_line = fresh[code] * (1 + sensitivity[code] * LINE_OFFSET * 1e3)
        ref_on_line = REF_FRESH[code] * (1 + ref_sensitivity[code] * LINE_OFFSET * 1e3)
        write_line(folder / f"line_{code}.txt", on_line, ref_on_line, seed=50 + seed)
    write_recode(folder / "up.txt", up_first, up, 30, REF_FRESH[0], ref_up)
    write_recode(folder / "down.txt", down_first, down, 31, REF_FRESH[31], ref_down)
    for seed, (run, (kick, tau)) in enumerate({**SETTLE, **(settle or {})}.items()):
        write_settle(folder / f"settle_{run}.txt", settle_wave(kick, tau), seed=40 + seed)
    return folder


def shifted(code, shared):
    # the reference cell's second inference that makes `shared` codes of the stepped ring
    step = {31: FRESH[31] - FRESH[30], 0: FRESH[1] - FRESH[0]}[code]
    return REF_FRESH[code] * (1 + shared * step / FRESH[code])


def test_recode_hand_calculation(tmp_path):
    # up: (1.002 - 1.000) GHz / (1.000 - 0.990) GHz per code = +0.2 codes raw; the reference cell
    # runs 0.810405 / 0.810 - 1 = +0.05% fast, which is 0.0005 * 1.000 GHz / 10 MHz = +0.05 codes
    # down: (0.497 - 0.500) GHz / (0.525 - 0.500) GHz per code = -0.12 codes raw; the reference
    # cell runs 0.7976 / 0.800 - 1 = -0.3%, which is -0.003 * 0.500 GHz / 25 MHz = -0.06 codes
    folder = write_recode_set(tmp_path, up=1.002e9, down=0.497e9, ref_up=0.810405e9, ref_down=0.7976e9)
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["f_fresh31_ghz"] == pytest.approx(1.000, rel=1e-9)
    assert result["f_fresh0_ghz"] == pytest.approx(0.500, rel=1e-9)
    assert result["step31_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert result["step0_mhz"] == pytest.approx(25.0, rel=1e-6)
    assert result["f_ref_fresh0_ghz"] == pytest.approx(0.800, rel=1e-9)
    assert result["f_ref_fresh31_ghz"] == pytest.approx(0.810, rel=1e-9)
    assert result["f_up_first_ghz"] == pytest.approx(0.500, rel=1e-9)
    assert result["f_up_ghz"] == pytest.approx(1.002, rel=1e-9)
    assert result["f_ref_up_ghz"] == pytest.approx(0.810405, rel=1e-9)
    assert result["f_down_first_ghz"] == pytest.approx(1.000, rel=1e-9)
    assert result["f_down_ghz"] == pytest.approx(0.497, rel=1e-9)
    assert result["f_ref_down_ghz"] == pytest.approx(0.7976, rel=1e-9)
    assert result["raw_up_codes"] == pytest.approx(0.2, abs=1e-6)
    assert result["shared_up_codes"] == pytest.approx(0.05, abs=1e-6)
    assert result["error_up_codes"] == pytest.approx(0.15, abs=1e-6)
    assert result["raw_down_codes"] == pytest.approx(-0.12, abs=1e-6)
    assert result["shared_down_codes"] == pytest.approx(-0.06, abs=1e-6)
    assert result["error_down_codes"] == pytest.approx(-0.06, abs=1e-6)
    assert result["error_codes"] == pytest.approx(0.15, abs=1e-6)
    assert result["shared_shift_codes"] == pytest.approx(0.06, abs=1e-6)


def test_recode_ring_moving_with_the_line(tmp_path):
    # the stepped ring and the reference cell both run 0.2% fast, so none of it is the ring's own
    folder = write_recode_set(tmp_path, up=FRESH[31] * 1.002, down=FRESH[0],
                              ref_up=REF_FRESH[31] * 1.002)
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["raw_up_codes"] == pytest.approx(0.2, abs=1e-6)
    assert result["shared_up_codes"] == pytest.approx(0.2, abs=1e-6)
    assert result["error_up_codes"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dut, ref, line_mv, shared, error", [
    # up: the reference runs +0.05% fast, which is 0.05 / ref mV of line, and the stepped ring at
    # code 31 moves line_mv * dut %, or 0.0272% (0.0919%) of 1.000 GHz over 10 MHz a code
    (0.272, 0.5, 0.1, 0.0272, 0.2 - 0.0272),
    (0.5, 0.272, 0.05 / 0.272, 0.05 / 0.272 * 0.5, 0.2 - 0.05 / 0.272 * 0.5),
])
def test_recode_unequal_sensitivities_up(tmp_path, dut, ref, line_mv, shared, error):
    folder = write_recode_set(tmp_path, up=1.002e9, down=0.497e9, ref_up=0.810405e9, ref_down=0.7976e9,
                              sensitivity={31: dut / 100}, ref_sensitivity={31: ref / 100})
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["line_offset31_mv"] == pytest.approx(1.0, rel=1e-9)
    assert result["f_line31_ghz"] == pytest.approx(1.000 * (1 + dut / 100), rel=1e-9)
    assert result["f_ref_line31_ghz"] == pytest.approx(0.810 * (1 + ref / 100), rel=1e-9)
    assert result["sensitivity31_pct_mv"] == pytest.approx(dut, rel=1e-6)
    assert result["sensitivity_ref31_pct_mv"] == pytest.approx(ref, rel=1e-6)
    assert result["sensitivity_ratio31"] == pytest.approx(dut / ref, rel=1e-6)
    assert result["line_up_mv"] == pytest.approx(line_mv, rel=1e-5)
    assert result["shared_up_codes"] == pytest.approx(shared, abs=1e-6)
    assert result["error_up_codes"] == pytest.approx(error, abs=1e-6)
    # the down run keeps the equal sensitivities of 0.5% a mV at code 0
    assert result["shared_down_codes"] == pytest.approx(-0.06, abs=1e-6)


@pytest.mark.parametrize("dut, ref, line_mv, shared", [
    # down: the reference runs -0.3% slow, which is -0.3 / ref mV of line, and the stepped ring at
    # code 0 moves line_mv * dut % of 0.500 GHz over 25 MHz a code
    (0.62, 0.5, -0.6, -0.0744),
    (0.5, 0.62, -0.3 / 0.62, -0.3 / 0.62 * 0.5 * 0.2),
])
def test_recode_unequal_sensitivities_down(tmp_path, dut, ref, line_mv, shared):
    folder = write_recode_set(tmp_path, up=1.002e9, down=0.497e9, ref_up=0.810405e9, ref_down=0.7976e9,
                              sensitivity={0: dut / 100}, ref_sensitivity={0: ref / 100})
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["sensitivity_ratio0"] == pytest.approx(dut / ref, rel=1e-6)
    assert result["line_down_mv"] == pytest.approx(line_mv, rel=1e-5)
    assert result["shared_down_codes"] == pytest.approx(shared, abs=1e-6)
    assert result["error_down_codes"] == pytest.approx(-0.12 - shared, abs=1e-6)
    # the codes that a mV of line makes: 0.005 * 0.5 GHz / 25 MHz at code 0 for a dut of 0.5% a mV
    assert result["codes_per_mv0"] == pytest.approx(dut / 100 * 0.5e9 / 25e6, rel=1e-6)
    assert result["codes_per_mv0_predicted"] == 0.1


def test_recode_ratios_of_the_slow_corner():
    # the ss figures that the common-fraction conversion gave, -0.2198 codes shared after 0 to 31,
    # become -0.2198 * 0.544 = -0.11957 codes through a ratio of 0.544 (0.278% against 0.511% a mV)
    ref_shift = -0.2198 * 0.01 / 1.0
    line_mv, shared = shared_codes(ref_shift, 0.00511, 0.00511 * 0.544, 1.0e9, 10e6)
    assert line_mv == pytest.approx(-0.2198 / 0.511, rel=1e-9)
    assert shared == pytest.approx(-0.2198 * 0.544, rel=1e-9)
    # and in the other order the shift grows by 1 / 0.544
    _, shared = shared_codes(ref_shift, 0.00511 * 0.544, 0.00511, 1.0e9, 10e6)
    assert shared == pytest.approx(-0.2198 / 0.544, rel=1e-9)


@pytest.mark.parametrize("ref, dut, name", [
    (0.005, 0.0, "stepped ring's sensitivity to the bias line is 0% a mV"),
    (0.005, -0.001, "stepped ring's sensitivity to the bias line is -0.1% a mV"),
    (0.005, None, "stepped ring's sensitivity to the bias line is missing"),
    (0.0, 0.005, "reference cell's sensitivity to the bias line is 0% a mV"),
    (-0.002, 0.005, "reference cell's sensitivity to the bias line is -0.2% a mV"),
    (None, 0.005, "reference cell's sensitivity to the bias line is missing"),
    (math.nan, 0.005, "reference cell's sensitivity to the bias line is nan% a mV"),
    (0.005, 0.99e-4, "stepped ring's sensitivity to the bias line is 0.0099% a mV, under the 0.01% a mV"),
])
def test_shared_codes_bad_sensitivity(ref, dut, name):
    with pytest.raises(MeasureError, match=re.escape(name)):
        shared_codes(0.001, ref, dut, 1.0e9, 10e6)


def test_shared_codes_least_sensitivity():
    # just above the floor the conversion goes through: 0.1% over 0.0101% a mV is 9.90 mV of line
    line_mv, shared = shared_codes(0.001, 1.01e-4, 0.005, 1.0e9, 10e6)
    assert line_mv == pytest.approx(0.001 / 1.01e-4, rel=1e-12)
    assert shared == pytest.approx(line_mv * 0.005 * 100, rel=1e-12)


@pytest.mark.parametrize("sensitivity, ref_sensitivity, message", [
    ({31: 0.0}, None, "line_31.txt: the stepped ring's sensitivity to the bias line is "),
    ({0: -0.002}, None, "line_0.txt: the stepped ring's sensitivity to the bias line is -0.2% a mV"),
    (None, {31: -0.001}, "line_31.txt: the reference cell's sensitivity to the bias line is -0.1% a mV"),
    (None, {0: 0.0}, "line_0.txt: the reference cell's sensitivity to the bias line is "),
])
def test_recode_command_bad_sensitivity(tmp_path, capsys, tt_run, sensitivity, ref_sensitivity, message):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9, sensitivity=sensitivity, ref_sensitivity=ref_sensitivity)
    assert message in recode_failure(tmp_path, capsys)


@pytest.mark.parametrize("offset", [0.0, -1e-3])
def test_recode_line_source_not_lowering(tmp_path, capsys, tt_run, offset):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    write_line(tmp_path / "line_0.txt", FRESH[0] * 1.005, REF_FRESH[0] * 1.005, seed=3, offset=offset)
    assert f"line_0.txt: the line source lowers vbias by {offset * 1e3:.4f} mV" in recode_failure(tmp_path, capsys)


def test_recode_dead_ring_on_the_line(tmp_path, capsys, tt_run):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    path = write_line(tmp_path / "line_31.txt", FRESH[31], REF_FRESH[31], seed=4)
    waves = read_columns(path, LINE_COLUMNS)
    waves["v(xref.n_0)"] = 1.08 + 0.002 * np.sin(2 * np.pi * 0.7e9 * waves["time"])
    write_table(path, LINE_COLUMNS, waves.values())
    assert "line_31.txt: reference line inference: no oscillation: v(xref.n_0) swings 4.0 mV" in \
        recode_failure(tmp_path, capsys)


@pytest.mark.parametrize("shared", [0.0, 0.05])
@pytest.mark.parametrize("error", [0.101, 0.099])
def test_recode_limit_edge(tmp_path, error, shared):
    # 10 MHz a code at the top, so the second inference sits (error + shared) * 10 MHz above fresh 31
    folder = write_recode_set(tmp_path, up=FRESH[31] + (error + shared) * 10e6, down=FRESH[0],
                              ref_up=shifted(31, shared))
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["error_down_codes"] == pytest.approx(0.0, abs=1e-6)
    assert result["shared_up_codes"] == pytest.approx(shared, abs=1e-6)
    assert result["error_codes"] == pytest.approx(error, abs=1e-6)
    assert (result["error_codes"] > 0.1) == (error > 0.1)


@pytest.mark.parametrize("up_error, down_error", [
    (0.3, -0.2),
    (0.2, -0.3),
    (-0.3, 0.2),
    (-0.2, 0.3),
    (-0.3, -0.2),
])
def test_recode_worse_error(tmp_path, up_error, down_error):
    folder = write_recode_set(
        tmp_path, up=FRESH[31] + up_error * 10e6, down=FRESH[0] + down_error * 25e6)
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["error_up_codes"] == pytest.approx(up_error, abs=1e-6)
    assert result["error_down_codes"] == pytest.approx(down_error, abs=1e-6)
    assert result["error_codes"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("up_shared, down_shared", [
    (0.05, -0.08),
    (0.08, -0.05),
    (-0.08, 0.05),
])
def test_recode_larger_shared_shift(tmp_path, up_shared, down_shared):
    # the stepped ring moves with the line alone, so only the shared parts differ
    folder = write_recode_set(
        tmp_path, up=FRESH[31] + up_shared * 10e6, down=FRESH[0] + down_shared * 25e6,
        ref_up=shifted(31, up_shared), ref_down=shifted(0, down_shared))
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["shared_up_codes"] == pytest.approx(up_shared, abs=1e-6)
    assert result["shared_down_codes"] == pytest.approx(down_shared, abs=1e-6)
    assert result["shared_shift_codes"] == pytest.approx(0.08, abs=1e-6)
    assert result["error_codes"] == pytest.approx(0.0, abs=1e-6)


def test_recode_window_skips_restart(tmp_path):
    # the second inference runs at 0.6 GHz until 44 ns and at 1.002 GHz from 44.1 ns,
    # so only the steady part falls in the 44 ns to 61 ns window
    folder = write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    time = long_grid(30, RECODE_END)
    ring = (ring_wave(time, 1 / FRESH[0], stop=TRIG_FALL)
            + ring_wave(time, 1 / 0.6e9, stop=44e-9, first_rise=SECOND_RISE)
            + ring_wave(time, 1 / 1.002e9, first_rise=44.1e-9))
    write_recode_wave(folder / "up.txt", time, ring, inference_pair(time, REF_FRESH[0], REF_FRESH[31]))
    result = recode(folder, T_TRIG, RECODE_PREDICTION)
    assert result["f_up_ghz"] == pytest.approx(1.002, rel=1e-9)
    assert result["error_up_codes"] == pytest.approx(0.2, abs=1e-6)


# settling of the gate

def test_settle_first_order_step(tmp_path):
    # e(t) = 4 mV exp(-(t - 5 ns) / 10 ns) leaves 0.1 mV at 10 ns ln(40) = 36.888794 ns after the step,
    # and -3 mV exp(-(t - 5 ns) / 12 ns) leaves 0.15 mV at 12 ns ln(20) = 35.948787 ns
    result = recode(write_recode_set(tmp_path, up=1.002e9, down=0.497e9), T_TRIG, RECODE_PREDICTION)
    assert result["kick_up_mv"] == pytest.approx(4.0, rel=1e-9)
    assert result["kick_down_mv"] == pytest.approx(3.0, rel=1e-9)
    assert result["t_su_up_ns"] == pytest.approx(36.888794, abs=1e-4)
    assert result["t_su_down_ns"] == pytest.approx(35.948787, abs=1e-4)
    assert result["t_su_ns"] == pytest.approx(36.888794, abs=1e-4)
    # predicted 40 ns and 30 ns: (40 - 36.888794) / 36.888794 = +8.434%, (30 - 35.948787) / 35.948787 = -16.548%
    assert result["t_su_up_predicted_ns"] == 40.0
    assert result["t_su_up_error_pct"] == pytest.approx(8.434, abs=1e-3)
    assert result["t_su_down_error_pct"] == pytest.approx(-16.548, abs=1e-3)
    assert result["t_su_predicted_ns"] == 40.0
    assert result["t_su_error_pct"] == pytest.approx(8.434, abs=1e-3)


@pytest.mark.parametrize("up_tau, down_tau, run", [(10e-9, 14e-9, "down"), (14e-9, 10e-9, "up")])
def test_settle_larger_run(tmp_path, up_tau, down_tau, run):
    # both kicks are 20 times their tolerance, so t_su is tau ln(20) for each run
    settle = {"up": (2e-3, up_tau), "down": (-3e-3, down_tau)}
    result = recode(write_recode_set(tmp_path, up=1.002e9, down=0.497e9, settle=settle), T_TRIG, RECODE_PREDICTION)
    assert result["t_su_ns"] == pytest.approx(14 * math.log(20), abs=1e-4)
    assert result["t_su_ns"] == result[f"t_su_{run}_ns"]
    expected = (40 - 14 * math.log(20)) / (14 * math.log(20)) * 100
    assert result["t_su_error_pct"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("kick, settle_ns", [(1.001e-4, 10 * math.log(1.001)), (0.999e-4, 0.0), (-1.001e-4, 10 * math.log(1.001))])
def test_settle_tolerance_edge(tmp_path, kick, settle_ns):
    path = write_settle(tmp_path / "settle_up.txt", settle_wave(kick, 10e-9), seed=3)
    t_su, peak = settle_run(path, 1e-4)
    assert t_su * 1e9 == pytest.approx(settle_ns, abs=1e-4)
    assert (t_su > 0) == (abs(kick) > 1e-4)
    assert peak == pytest.approx(abs(kick), rel=1e-9)


@pytest.mark.parametrize("left, fails", [(1.001, True), (0.999, False)])
def test_settle_run_end_edge(tmp_path, left, fails):
    # a slow step leaves left times the tolerance 95 ns after the step, where the run ends
    tau = 95e-9 / math.log(4e-3 / (left * 1e-4))
    path = write_settle(tmp_path / "settle_up.txt", settle_wave(4e-3, tau), seed=4)
    if fails:
        with pytest.raises(MeasureError, match="settle_up.txt: the gate error is still \\+0.1001 mV at 100.000 ns"):
            settle_run(path, 1e-4)
    else:
        t_su, _ = settle_run(path, 1e-4)
        assert 94.9 < t_su * 1e9 < 95.0


def test_settle_never_leaves(tmp_path, capsys, tt_run):
    # with no simulated t_su the error of its prediction in % has no meaning, so the bench fails
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9, settle={"down": (-0.1e-3, 12e-9)})
    assert "t_su_down is 0 ns" in recode_failure(tmp_path, capsys)


def test_settle_counts_from_the_step(tmp_path):
    # the cells differ by 0.2 mV before the step and the line moves both, so neither counts
    path = write_settle(tmp_path / "settle_up.txt", settle_wave(0.0, 10e-9), seed=5, offset=0.2e-3)
    t_su, peak = settle_run(path, 1e-4)
    assert t_su == 0.0
    assert peak == pytest.approx(0.0, abs=1e-12)


def test_settle_run_cut_short(tmp_path):
    path = write_settle(tmp_path / "settle_up.txt", settle_wave(4e-3, 10e-9), seed=6, stop=75e-9)
    with pytest.raises(MeasureError, match="does not cover 5 ns to 100 ns"):
        settle_run(path, 1e-4)


# recode command

@pytest.fixture
def tt_run(monkeypatch):
    for name, value in signoff_env("tt").items():
        monkeypatch.setenv(name, value)


def test_recode_command_from_signoff_dir(tmp_path):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    run = run_command("recode", "--trig-ns", "1", "--predictions", str(FILTER), "--limits", str(CORNERS),
                      cwd=ROOT, env_extra={"SIGNOFF_DIR": str(tmp_path), **signoff_env("tt")})
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    assert list(printed) == [
        "f_fresh0_ghz", "f_fresh1_ghz", "f_fresh30_ghz", "f_fresh31_ghz", "step0_mhz", "step31_mhz",
        "f_ref_fresh0_ghz", "f_ref_fresh31_ghz",
        *[name.format(code) for code in (0, 31) for name in (
            "line_offset{}_mv", "f_line{}_ghz", "f_ref_line{}_ghz", "sensitivity{}_pct_mv",
            "sensitivity_ref{}_pct_mv", "sensitivity_ratio{}", "codes_per_mv{}", "codes_per_mv{}_predicted")],
        "f_up_first_ghz", "f_up_ghz", "f_ref_up_ghz", "raw_up_codes", "line_up_mv", "shared_up_codes",
        "error_up_codes",
        "f_down_first_ghz", "f_down_ghz", "f_ref_down_ghz", "raw_down_codes", "line_down_mv",
        "shared_down_codes", "error_down_codes", "error_codes", "shared_shift_codes",
        "kick_up_mv", "t_su_up_ns", "t_su_up_predicted_ns", "t_su_up_error_pct",
        "kick_down_mv", "t_su_down_ns", "t_su_down_predicted_ns", "t_su_down_error_pct",
        "t_su_ns", "t_su_predicted_ns", "t_su_error_pct"]
    assert printed["error_up_codes"] == pytest.approx(0.2, abs=1e-6)
    assert printed["error_down_codes"] == pytest.approx(-0.12, abs=1e-6)
    assert printed["error_codes"] == pytest.approx(0.2, abs=1e-6)
    assert printed["shared_shift_codes"] == pytest.approx(0.0, abs=1e-6)
    # predictions_filter.toml predicts 18 ns at tt
    assert printed["t_su_predicted_ns"] == 18.0
    assert printed["t_su_error_pct"] == pytest.approx((18 - SETTLE_NS["up"]) / SETTLE_NS["up"] * 100, abs=1e-3)


@pytest.mark.parametrize("case, corner, changes, message", [
    ("predictions_filter_missing_key.toml", "tt", {}, "[corner.tt] has no key 'tolerance_down_mv'"),
    ("predictions_filter.toml", "ss", {"temp": "-40.0"}, "[crossing.ss_cold] has no key 't_su_up_ns'"),
    ("predictions_filter_bad_value.toml", "tt", {}, "[corner.tt] tolerance_up_mv = '0.1' is not a number"),
    ("predictions_garbled.toml", "tt", {}, "not valid TOML"),
    (None, "tt", {}, "predictions.toml: cannot read"),
])
def test_recode_bad_prediction(tmp_path, monkeypatch, capsys, case, corner, changes, message):
    folder = tmp_path / "run"
    folder.mkdir()
    write_recode_set(folder, up=1.002e9, down=0.497e9)
    for name, value in signoff_env(corner, **changes).items():
        monkeypatch.setenv(name, value)
    path = CASES / case if case else tmp_path / "predictions.toml"
    assert main(["recode", "--trig-ns", "1", "--dir", str(folder), "--predictions", str(path),
                 "--limits", str(CORNERS)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def recode_failure(folder, capsys):
    # the command must fail, print no figure and explain on stderr
    arguments = ["recode", "--trig-ns", "1", "--dir", str(folder), "--predictions", str(FILTER)]
    assert main([*arguments, "--limits", str(CORNERS)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def package_ringing(time):
    return 0.005 * np.sin(2 * np.pi * 225e6 * time)


@pytest.mark.parametrize("second_ring", [None, package_ringing])
def test_recode_never_restarts(tmp_path, capsys, tt_run, second_ring):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    write_recode(tmp_path / "up.txt", FRESH[0], None, 30, REF_FRESH[0], REF_FRESH[31], second_ring=second_ring)
    assert "up.txt: second inference: no oscillation" in recode_failure(tmp_path, capsys)


def test_recode_dead_first_inference(tmp_path, capsys, tt_run):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9, down_first=None)
    assert "down.txt: first inference: no oscillation" in recode_failure(tmp_path, capsys)


def test_recode_dead_reference(tmp_path, capsys, tt_run):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9, ref_down=None)
    error = recode_failure(tmp_path, capsys)
    assert "down.txt: reference second inference: no oscillation: v(xref.n_0) swings 0.0 mV" in error


def test_recode_dead_reference_fresh(tmp_path, capsys, tt_run):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    time = long_grid(23, TRIG_FALL)
    write_recode_wave(tmp_path / "fresh_31.txt", time, ring_wave(time, 1 / FRESH[31]), np.zeros_like(time))
    assert "fresh_31.txt: reference fresh inference: no oscillation" in recode_failure(tmp_path, capsys)


@pytest.mark.parametrize("name", ["fresh_30.txt", "settle_down.txt", "line_31.txt"])
def test_recode_missing_file(tmp_path, capsys, tt_run, name):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    (tmp_path / name).unlink()
    assert f"{name}: cannot read" in recode_failure(tmp_path, capsys)


@pytest.mark.parametrize("name", ["up.txt", "settle_up.txt", "line_0.txt"])
def test_recode_missing_column(tmp_path, capsys, tt_run, name):
    # the three columns of the single-cell testbench
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    time = long_grid(7, RECODE_END)
    write_wave(tmp_path / name, time, ring_wave(time, 1 / FRESH[31]), np.full_like(time, 0.8))
    assert f"{name}: header is" in recode_failure(tmp_path, capsys)


@pytest.mark.parametrize("name, columns", [("up.txt", 6), ("settle_down.txt", 6), ("line_31.txt", 8)])
def test_recode_garbled_line(tmp_path, capsys, tt_run, name, columns):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    assert f"{name}:301: not a row of {columns} numbers" in recode_failure(tmp_path, capsys)


def test_recode_run_cut_short(tmp_path, capsys, tt_run):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    waves = read_columns(tmp_path / "down.txt", RECODE_COLUMNS)
    kept = waves["time"] <= 50e-9
    columns = [waves[name][kept] for name in RECODE_COLUMNS]
    write_recode_wave(tmp_path / "down.txt", columns[0], columns[1], columns[3], columns[4], columns[5])
    error = recode_failure(tmp_path, capsys)
    assert "down.txt: data from 0.000 ns to 49.99" in error
    assert "does not cover the second inference, 41 ns to 61 ns" in error


def test_recode_flat_top_step(tmp_path, capsys, tt_run):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9, fresh={30: FRESH[31]})
    assert "frequency does not rise from code 30" in recode_failure(tmp_path, capsys)


# levels_cell

LEVEL_HEADER = " ".join(["time", "v(xdut.n_0)", "v(xdut.vr)", "v(xdut.dump)",
                         "v(xdut.x_0)", "v(xdut.x_1)", "v(xdut.x_2)", "v(vdd_c)"])


def write_levels(path, freq, vr, dump, x_park=1.1, x_run=0.35, vdd=VDD, seed=0, ring=True):
    time = time_grid(seed)
    wave = ring_wave(time, 1 / freq) if ring else np.zeros_like(time)
    # the inner nodes follow n_0 around their running level once trig has risen
    inner = np.where(time < T_TRIG, x_park, x_run + (wave - wave.mean()) * 0.5)
    columns = [time, wave, np.full_like(time, vr), np.full_like(time, dump), inner, inner, inner,
               np.full_like(time, vdd)]
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([LEVEL_HEADER, *rows]) + "\n")
    return path


def write_level_set(folder, dump=None, freq=None):
    dump = dump or {}
    freq = freq or {}
    for code in (0, 10, 20, 31):
        write_levels(folder / f"levels_code_{code}.txt", freq.get(code, 1.2e9), 0.80 + 0.002 * code,
                     dump.get(code, 0.70 - 0.01 * code), seed=code)
    for coupling in (4, 7):
        write_levels(folder / f"levels_cc_{coupling}.txt", freq.get(f"cc{coupling}", 1.1e9), 0.82, 0.6,
                     seed=40 + coupling)


def test_levels_hand_calculation(tmp_path):
    write_level_set(tmp_path, freq={10: 1.25e9, "cc4": 1.05e9, "cc7": 0.95e9})
    figures = levels_cell(tmp_path, T_TRIG)
    # code 20: vr 0.84 V, dump 0.50 V, so the dump sits 0.34 V below vr
    assert figures["vr_code20"] == pytest.approx(0.84, abs=1e-9)
    assert figures["dump_gap_code20"] == pytest.approx(0.34, abs=1e-9)
    assert figures["f10_cc0_ghz"] == pytest.approx(1.25, rel=1e-3)
    assert figures["f10_cc4_ghz"] == pytest.approx(1.05, rel=1e-3)
    assert figures["f10_cc7_ghz"] == pytest.approx(0.95, rel=1e-3)
    assert figures["x1_park"] == pytest.approx(1.1)
    assert figures["x1_run"] == pytest.approx(0.35, abs=0.02)


@pytest.mark.parametrize("dump, code", [({0: 0.95, 20: 0.90}, 0), ({0: 0.90, 20: 0.95}, 20)])
def test_levels_dump_each_code(tmp_path, dump, code):
    write_level_set(tmp_path, dump=dump)
    figures = levels_cell(tmp_path, T_TRIG)
    assert figures[f"dump_code{code}"] == pytest.approx(0.95, abs=1e-9)
    assert figures[f"dump_gap_code{code}"] == pytest.approx(0.80 + 0.002 * code - 0.95, abs=1e-9)


def test_levels_missing_coupling_run(tmp_path):
    write_level_set(tmp_path)
    (tmp_path / "levels_cc_7.txt").unlink()
    with pytest.raises(MeasureError, match="levels_cc_7.txt: cannot read"):
        levels_cell(tmp_path, T_TRIG)


def test_levels_wrong_columns(tmp_path):
    write_level_set(tmp_path)
    shutil.copy(CASES / "measure_garbled_row.txt", tmp_path / "levels_code_20.txt")
    with pytest.raises(MeasureError, match="levels_code_20.txt: header is"):
        levels_cell(tmp_path, T_TRIG)


def test_levels_garbled_row(tmp_path):
    write_level_set(tmp_path)
    path = tmp_path / "levels_code_0.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"levels_code_0.txt:\d+: not a row of 8 numbers"):
        levels_cell(tmp_path, T_TRIG)


def test_levels_dead_ring(tmp_path):
    write_level_set(tmp_path)
    write_levels(tmp_path / "levels_cc_4.txt", 1.1e9, 0.82, 0.6, ring=False)
    with pytest.raises(MeasureError, match="levels_cc_4.txt: no oscillation"):
        levels_cell(tmp_path, T_TRIG)


def test_levels_command(tmp_path):
    write_level_set(tmp_path)
    run = subprocess.run([sys.executable, "-m", "caslock.measure", "levels_cell", "--trig-ns", "1"],
                         cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names[:3] == ["vr_code0", "dump_code0", "dump_gap_code0"]
    assert "f10_cc7_ghz" in names and "x_peak_over_vdd" in names
    assert not any("headroom" in name for name in names)


# isolation

AC_HEADER = " frequency " + " ".join(f"{node} {node}" for node in ("v(vbias)", "v(xdut.vg)", "v(vdd_c)"))
SWEEP = np.logspace(6, 10, 401)
ISOLATION = {"f10_ghz": 1.5, "f10_bank_ghz": 1.2, "isolation_db": 45.0, "isolation_bank_db": 41.0}
# one cell's ladder in predictions_filter.toml
LADDER = {"r1": 450.0, "c1": 5.5e-12, "r2": 600.0, "c2": 2.5e-12}


def ladder_ratio(frequency):
    # vbias / vg of the ideal ladder, with the capacitors to an AC ground
    s = 2j * np.pi * frequency
    r1, c1, r2, c2 = (LADDER[key] for key in ("r1", "c1", "r2", "c2"))
    return 1 + s * (r1 * c1 + r1 * c2 + r2 * c2) + s ** 2 * r1 * c1 * r2 * c2


def ladder_db(frequency):
    return 20 * np.log10(np.abs(ladder_ratio(frequency)))


def write_ac(path, frequency, vbias, vg, vdd, columns=AC_HEADER):
    parts = []
    for node in (vbias, vg, vdd):
        node = np.broadcast_to(np.asarray(node, dtype=complex), frequency.shape)
        parts += [node.real, node.imag]
    rows = [" " + "  ".join(f"{value:.12e}" for value in row) for row in zip(frequency, *parts)]
    path.write_text("\n".join([columns, *rows]) + "\n")
    return path


def write_isolation(folder, frequency=SWEEP, rejection_db=30.0):
    # the line drives 20 mV at the port; a 1 V ripple on vdd_c leaves rejection_db on the gate-source voltage
    line = 0.02 * np.exp(0.3j)
    write_ac(folder / "line.txt", frequency, line, line / ladder_ratio(frequency), 1e-6)
    gate_source = 10 ** (-rejection_db / 20) * np.exp(-0.7j)
    write_ac(folder / "supply.txt", frequency, 1e-3, 1.0 + gate_source, 1.0)
    return folder


def test_isolation_figures(tmp_path):
    # |vbias / vg| = |1 - w^2 R1 C1 R2 C2 + j w (R1 C1 + R1 C2 + R2 C2)| with 450 ohm, 5.5 pF, 600 ohm, 2.5 pF:
    # at 1.5 GHz (w = 9.424778e9 /s) |1 - 329.766 + j 48.066| = 332.258, 50.430 dB, 5.430 dB above 45 dB;
    # at 1.2 GHz (w = 7.539822e9 /s) |1 - 211.050 + j 38.453| = 213.540, 46.590 dB, 5.590 dB above 41 dB
    result = isolation(write_isolation(tmp_path), ISOLATION)
    assert list(result) == [
        "f10_predicted_ghz", "attenuation_db", "isolation_predicted_db", "error_db", "error_signed_db",
        "f10_bank_predicted_ghz", "attenuation_bank_db", "isolation_bank_predicted_db", "error_bank_db",
        "error_bank_signed_db", "vdd_rejection_db"]
    assert result["attenuation_db"] == pytest.approx(50.430, abs=1e-3)
    assert result["error_db"] == pytest.approx(5.430, abs=1e-3)
    assert result["error_signed_db"] == pytest.approx(-5.430, abs=1e-3)
    assert result["attenuation_bank_db"] == pytest.approx(46.590, abs=1e-3)
    assert result["error_bank_db"] == pytest.approx(5.590, abs=1e-3)
    assert result["error_bank_signed_db"] == pytest.approx(-5.590, abs=1e-3)
    assert result["vdd_rejection_db"] == pytest.approx(30.0, abs=1e-9)
    assert result["f10_predicted_ghz"] == 1.5
    assert result["isolation_bank_predicted_db"] == 41.0


def test_isolation_interpolation(tmp_path):
    # at 100 points a decade the ladder's attenuation between the points stays far inside 0.1 dB
    write_isolation(tmp_path)
    frequency, line = read_ac(tmp_path / "line.txt")
    for at in np.logspace(6.003, 9.997, 37):
        found = attenuation(frequency, line["v(vbias)"], line["v(xdut.vg)"], at)
        assert found == pytest.approx(ladder_db(at), abs=2e-3)


def test_isolation_ladder_in_ngspice(tmp_path):
    # the stand-in at count 1 is one cell's ladder of predictions_filter.toml, and at 1.234 GHz
    # (w = 7.753451e9 /s) |1 - 223.181 + j 39.543| = 225.672, or 47.070 dB; at 0.987 GHz
    # (w = 6.201504e9 /s) |1 - 142.778 + j 31.628| = 145.263, or 43.243 dB. The ladder's
    # capacitors go to vdd_c, so a supply ripple reaches vg - vdd_c through the same ladder.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the ladder cannot be simulated"
    text = schematic.bias_text(schematic.load_sizes(), "design/sizes.toml", FILTER)
    standin = text[text.index(".subckt filter_standin"):]
    (tmp_path / "standin.inc").write_text(standin)
    shutil.copy(CASES / "isolation_ladder.cir", tmp_path)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", "isolation_ladder.cir"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    prediction = {"f10_ghz": 1.234, "f10_bank_ghz": 0.987, "isolation_db": 47.0, "isolation_bank_db": 43.0}
    result = isolation(tmp_path, prediction)
    assert result["attenuation_db"] == pytest.approx(47.070, abs=0.1)
    assert result["attenuation_bank_db"] == pytest.approx(43.243, abs=0.1)
    assert result["vdd_rejection_db"] == pytest.approx(47.070, abs=0.1)
    assert result["error_db"] == pytest.approx(0.070, abs=0.1)


@pytest.mark.parametrize("key, ghz, inside", [
    ("f10_ghz", 9.999, True),
    ("f10_ghz", 10.001, False),
    ("f10_bank_ghz", 0.001001, True),
    ("f10_bank_ghz", 0.000999, False),
])
def test_isolation_frequency_edge_of_sweep(tmp_path, key, ghz, inside):
    write_isolation(tmp_path)
    prediction = dict(ISOLATION, **{key: ghz})
    if inside:
        result = isolation(tmp_path, prediction)
        figure = "attenuation_db" if key == "f10_ghz" else "attenuation_bank_db"
        assert result[figure] == pytest.approx(ladder_db(ghz * 1e9), abs=2e-3)
    else:
        with pytest.raises(MeasureError, match=f"line.txt: {ghz:.6g} GHz lies outside the sweep, 0.001 GHz to 10 GHz"):
            isolation(tmp_path, prediction)


@pytest.mark.parametrize("points, passes", [(51, True), (49, False)])
def test_isolation_sweep_density(tmp_path, points, passes):
    write_isolation(tmp_path, frequency=np.logspace(6, 10, 4 * points + 1))
    if passes:
        assert isolation(tmp_path, ISOLATION)["attenuation_db"] == pytest.approx(50.430, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="line.txt: the sweep has 49 points a decade at 1.5 GHz, at least 50"):
            isolation(tmp_path, ISOLATION)

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("error", [3.01, 2.99])
def test_isolation_error_limit_edge(tmp_path, side, error):
    # the prediction lies error dB above (side 1) or below (side -1) the simulated 50.430 dB
    simulated = float(ladder_db(1.5e9))
    result = isolation(write_isolation(tmp_path), dict(ISOLATION, isolation_db=simulated + side * error))
    assert result["error_db"] == pytest.approx(error, abs=1e-3)
    assert result["error_signed_db"] == pytest.approx(side * error, abs=1e-3)
    assert (result["error_db"] > 3) == (error > 3)


def test_isolation_missing_file(tmp_path):
    write_isolation(tmp_path)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(MeasureError, match="supply.txt: cannot read"):
        isolation(tmp_path, ISOLATION)


def test_isolation_missing_column(tmp_path):
    # the supply's node left out of the line run
    write_isolation(tmp_path)
    frequency = SWEEP
    rows = [f" {value:.12e}  2.0e-02  0.0  1.0e-04  0.0" for value in frequency]
    (tmp_path / "line.txt").write_text("\n".join([" frequency v(vbias) v(vbias) v(xdut.vg) v(xdut.vg)", *rows]) + "\n")
    with pytest.raises(MeasureError, match="line.txt: header is"):
        isolation(tmp_path, ISOLATION)


def test_isolation_garbled_line(tmp_path):
    write_isolation(tmp_path)
    path = tmp_path / "line.txt"
    lines = path.read_text().splitlines()
    lines[120] = lines[120][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line.txt:121: not a row of 7 numbers"):
        isolation(tmp_path, ISOLATION)


def test_isolation_dead_gate(tmp_path):
    write_isolation(tmp_path)
    write_ac(tmp_path / "line.txt", SWEEP, 0.02, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="line.txt: the response near 1.5 GHz is zero"):
        isolation(tmp_path, ISOLATION)


def test_isolation_command(tmp_path):
    write_isolation(tmp_path)
    run = run_command("isolation", "--dir", str(tmp_path), "--predictions", str(FILTER), "--limits", str(CORNERS),
                      cwd=ROOT, env_extra=signoff_env("ss"))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    # ss predicts 42 dB at 1.2 GHz and 39 dB at 1.0 GHz
    assert printed["f10_predicted_ghz"] == 1.2
    assert printed["attenuation_db"] == pytest.approx(46.590, abs=1e-3)
    assert printed["error_db"] == pytest.approx(4.590, abs=1e-3)
    assert printed["f10_bank_predicted_ghz"] == 1.0
    assert printed["isolation_bank_predicted_db"] == 39.0
    assert printed["attenuation_bank_db"] == pytest.approx(float(ladder_db(1.0e9)), abs=1e-3)
    assert printed["vdd_rejection_db"] == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("case, corner, changes, message", [
    ("predictions_filter_missing_key.toml", "ss", {}, "[corner.ss] has no key 'isolation_bank_db'"),
    ("predictions_filter.toml", "ss", {"temp": "-40.0"}, "[crossing.ss_cold] has no key 'f10_bank_ghz'"),
    ("predictions_filter_bad_value.toml", "ss", {}, "[corner.ss] f10_bank_ghz = -1.0 must be positive"),
    ("predictions_garbled.toml", "tt", {}, "not valid TOML"),
    ("predictions_hand.toml", "tt", {}, "[corner.tt] has no key 'f10_bank_ghz'"),
])
def test_isolation_bad_prediction(tmp_path, case, corner, changes, message):
    write_isolation(tmp_path)
    run = run_command("isolation", "--dir", str(tmp_path), "--predictions", str(CASES / case),
                      "--limits", str(CORNERS), cwd=ROOT, env_extra=signoff_env(corner, **changes))
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("measure isolation: ")
    assert message in run.stderr


def test_isolation_takes_no_trig(tmp_path, capsys, tt_run):
    write_isolation(tmp_path)
    arguments = ["isolation", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(FILTER)]
    assert main([*arguments, "--limits", str(CORNERS)]) == 1
    assert "runs no transient" in capsys.readouterr().err


# filter stand-in of the bias line

def test_filter_standin_text():
    text = schematic.bias_text(schematic.load_sizes(), "design/sizes.toml", FILTER)
    lines = text.splitlines()
    start = lines.index(".subckt filter_standin line top count=24 r1=450 c1=5.5p r2=600 c2=2.5p")
    # count cells in parallel: resistors divided, capacitors multiplied
    assert lines[start + 1:start + 6] == [
        "R1 line vf {r1/count}", "C1 vf top {count*c1}", "R2 vf vg {r2/count}", "C2 vg top {count*c2}",
        ".ends filter_standin"]
    assert "predictions_filter.toml" in lines[2]
    assert " m=" not in "\n".join(lines[start:])


@pytest.mark.parametrize("case, message", [
    ("predictions_filter_missing_key.toml", "[corner.tt] has no key 'c2_pf' for the filter stand-in"),
    ("predictions_filter_bad_value.toml", "[corner.tt] c1_pf = 0.0 must be positive"),
    ("predictions_garbled.toml", "not valid TOML"),
    ("predictions_hand.toml", "[corner.tt] has no key 'r1_ohm'"),
    ("sizes_missing_section.toml", "no [corner.tt] table for the filter stand-in"),
    ("predictions_absent.toml", "cannot read"),
])
def test_filter_standin_bad_predictions(case, message):
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.bias_text(schematic.load_sizes(), "design/sizes.toml", CASES / case)

