import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caslock.measure import (
    MeasureError, compression, fcode_cell, levels_cell, line_fit, main, measure_code, read_prediction, read_wave, recode,
    relative_error, rising_crossings, window_mean)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

VDD = 1.2
T_TRIG = 1e-9
FIRST_RISE = 1.1e-9
EDGE = 40e-12
DUTY = 0.35
HEADER = " time            v(xdut.n_0)     v(xdut.vr)     "

# the synthetic cell exactly: 1.5 GHz at code 10, 50 MHz a code
PREDICTION = {"f10_ghz": 1.5, "slope_pct": 50e6 / 1.5e9 * 100}
HAND = CASES / "predictions_hand.toml"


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


def write_wave(path, time, ring, vr):
    rows = [f" {t:.12e}  {r:.12e}  {v:.12e} " for t, r, v in zip(time, ring, vr)]
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


# vr holds each level of (start, value) until the next start
def write_code(path, freq, levels, stop=None, seed=0):
    starts = np.array([start for start, _ in levels[1:]])
    values = np.array([value for _, value in levels])
    # a 1 fs step keeps the cycle averages exact on the uneven grid
    time = time_grid(seed, np.concatenate((starts - 1e-15, starts)))
    vr = values[np.searchsorted(starts, time, side="right")]
    return write_wave(path, time, ring_wave(time, 1 / freq, stop), vr)


def write_fcode(folder, step_pct=None, settle_cycles=None):
    step_pct = step_pct or {}
    settle_cycles = settle_cycles or {}
    for code in range(21):
        freq = code_freq(code)
        v_run = code_vr(code)
        park = v_run * (1 + step_pct.get(code, 0.5) / 100)
        cycles = settle_cycles.get(code, 0)
        levels = [(0.0, park), (T_TRIG, v_run * 1.05 if cycles else v_run)]
        if cycles:
            levels.append((crossing(1 / freq, cycles), v_run))
        write_code(folder / f"code_{code}.txt", freq, levels, seed=code)
    return folder


def run_command(*args, cwd, env_extra=None):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_CORNER")}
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

    fresh = (tmp_path / "code_10.txt").read_text().splitlines()
    kept = (FIXTURES / "measure_wrdata_code_10.txt").read_text().splitlines()
    assert fresh[0] == kept[0]
    np.testing.assert_allclose(np.loadtxt(fresh[1:]), np.loadtxt(kept[1:]), rtol=1e-6, atol=1e-12)


def test_fixture_measures():
    time, ring, vr = read_wave(FIXTURES / "measure_wrdata_code_10.txt")
    assert time.size == 1014
    result = measure_code(FIXTURES / "measure_wrdata_code_10.txt", T_TRIG)
    assert result["freq"] == pytest.approx(1.5e9, rel=1e-3)
    assert result["v_park"] == pytest.approx(0.90, abs=1e-6)
    assert result["v_run"] == pytest.approx(0.85, abs=1e-3)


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
    path = write_code(tmp_path / "code_10.txt", 1.5e9, [(0.0, 0.82), (T_TRIG, 0.8)], seed=12)
    assert measure_code(path, T_TRIG)["settle"] == 0.0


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
    names += ["r2", "slope_mhz", "slope_pct", "f10_ghz", "vr20", "vr_step_pct", "vr_step_code", "vr_settle_ns"]
    names += ["f10_predicted_ghz", "f10_error_pct", "slope_predicted_pct", "slope_error_pct"]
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


# commands

def test_fcode_cell_command(tmp_path):
    write_fcode(tmp_path, step_pct={7: 1.5})
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND),
                      cwd=ROOT, env_extra={"SIGNOFF_CORNER": "ss"})
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    assert len(printed) == 33
    assert printed["f_code0_ghz"] == pytest.approx(1.0, rel=1e-6)
    assert printed["f_code20_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert printed["slope_mhz"] == pytest.approx(50.0, rel=1e-6)
    assert printed["vr_step_pct"] == pytest.approx(1.5, rel=1e-6)
    assert printed["vr_step_code"] == 7
    assert printed["f10_predicted_ghz"] == 1.2
    assert printed["f10_error_pct"] == pytest.approx(25.0, abs=1e-4)
    assert printed["slope_predicted_pct"] == 2.5
    assert printed["slope_error_pct"] == pytest.approx(100 / 3, abs=1e-4)


def test_fcode_cell_command_missing_code(tmp_path):
    write_fcode(tmp_path)
    (tmp_path / "code_20.txt").unlink()
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), "--predictions", str(HAND),
                      cwd=ROOT, env_extra={"SIGNOFF_CORNER": "tt"})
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
    # 1.5 lies 0.3 above 1.2 and 0.5 below 2.0, a quarter of either prediction
    assert relative_error(1.5, 1.2) == pytest.approx(25.0, rel=1e-12)
    assert relative_error(1.5, 2.0) == pytest.approx(25.0, rel=1e-12)
    # the prediction is the reference, so 1.2 against 1.5 is 0.3 / 1.5
    assert relative_error(1.2, 1.5) == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("corner, f10_ghz, slope_pct", [("ss", 1.2, 2.5), ("ff", 2.0, 5.0)])
def test_prediction_error_either_side(tmp_path, corner, f10_ghz, slope_pct):
    # simulated 1.5 GHz and 3.333333 %/code: f(10) is 25% off 1.2 GHz and 2.0 GHz,
    # and the slope 0.833333 above 2.5 and 1.666667 below 5.0 is 33.333333% off either
    prediction = read_prediction(HAND, corner)
    assert prediction == {"f10_ghz": f10_ghz, "slope_pct": slope_pct}
    result = fcode_cell(write_fcode(tmp_path), T_TRIG, prediction)
    assert result["f10_predicted_ghz"] == f10_ghz
    assert result["slope_predicted_pct"] == slope_pct
    assert result["f10_error_pct"] == pytest.approx(25.0, abs=1e-4)
    assert result["slope_error_pct"] == pytest.approx(100 / 3, abs=1e-4)


@pytest.mark.parametrize("key, figure", [("f10_ghz", "f10_error_pct"), ("slope_pct", "slope_error_pct")])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("error", [20.1, 19.9])
def test_prediction_limit_edge(tmp_path, key, figure, side, error):
    # the simulated value sits error % of the prediction above it (side 1) or below it (side -1)
    prediction = dict(PREDICTION)
    prediction[key] = PREDICTION[key] / (1 + side * error / 100)
    result = fcode_cell(write_fcode(tmp_path), T_TRIG, prediction)
    assert result[figure] == pytest.approx(error, abs=1e-3)
    assert (result[figure] > 20) == (error > 20)


@pytest.mark.parametrize("case, corner, message", [
    (None, "tt", "predictions.toml: cannot read"),
    ("predictions_garbled.toml", "tt", "predictions_garbled.toml: not valid TOML"),
    ("predictions_missing_corner.toml", "ss", "predictions_missing_corner.toml: no [corner.ss] table"),
    ("predictions_missing_key.toml", "tt", "predictions_missing_key.toml: [corner.tt] has no key 'slope_pct'"),
    ("predictions_bad_value.toml", "tt", "[corner.tt] f10_ghz = 0.0 must be positive"),
    ("predictions_bad_value.toml", "ss", "[corner.ss] slope_pct = -2.5 must be positive"),
    ("predictions_bad_value.toml", "ff", "[corner.ff] f10_ghz = '2.0' is not a number"),
    ("predictions_bad_value.toml", "fs", "[corner.fs] slope_pct = nan is not finite"),
    ("predictions_hand.toml", None, "SIGNOFF_CORNER is unset or empty"),
    ("predictions_hand.toml", " ", "SIGNOFF_CORNER is unset or empty"),
])
def test_fcode_cell_bad_prediction(tmp_path, monkeypatch, capsys, case, corner, message):
    folder = tmp_path / "run"
    folder.mkdir()
    write_fcode(folder)
    path = CASES / case if case else tmp_path / "predictions.toml"
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert main(["fcode_cell", "--trig-ns", "1", "--dir", str(folder), "--predictions", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("measure fcode_cell: ")
    assert message in captured.err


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


def long_grid(seed, stop):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 15e-12, int(stop / 5e-12)))))
    return np.append(time[time < stop], stop)


def write_fresh(path, freq, seed):
    time = long_grid(seed, TRIG_FALL)
    return write_wave(path, time, ring_wave(time, 1 / freq), np.full_like(time, 0.8))


# a frequency of None leaves that inference parked low
def write_recode(path, first, second, seed, second_ring=None):
    time = long_grid(seed, RECODE_END)
    ring = np.zeros_like(time)
    if first is not None:
        ring += ring_wave(time, 1 / first, stop=TRIG_FALL)
    if second is not None:
        ring += ring_wave(time, 1 / second, first_rise=SECOND_RISE)
    if second_ring is not None:
        ring += np.where(time > TRIG_FALL, second_ring(time), 0.0)
    return write_wave(path, time, ring, np.full_like(time, 0.8))


def write_recode_set(folder, up, down, fresh=None, up_first=FRESH[0], down_first=FRESH[31]):
    for seed, (code, freq) in enumerate({**FRESH, **(fresh or {})}.items()):
        write_fresh(folder / f"fresh_{code}.txt", freq, seed=20 + seed)
    write_recode(folder / "up.txt", up_first, up, seed=30)
    write_recode(folder / "down.txt", down_first, down, seed=31)
    return folder


def test_recode_hand_calculation(tmp_path):
    # up: (1.002 - 1.000) GHz / (1.000 - 0.990) GHz per code = +0.2 codes
    # down: (0.497 - 0.500) GHz / (0.525 - 0.500) GHz per code = -0.12 codes
    result = recode(write_recode_set(tmp_path, up=1.002e9, down=0.497e9), T_TRIG)
    assert result["f_fresh31_ghz"] == pytest.approx(1.000, rel=1e-9)
    assert result["f_fresh0_ghz"] == pytest.approx(0.500, rel=1e-9)
    assert result["step31_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert result["step0_mhz"] == pytest.approx(25.0, rel=1e-6)
    assert result["f_up_first_ghz"] == pytest.approx(0.500, rel=1e-9)
    assert result["f_up_ghz"] == pytest.approx(1.002, rel=1e-9)
    assert result["f_down_first_ghz"] == pytest.approx(1.000, rel=1e-9)
    assert result["f_down_ghz"] == pytest.approx(0.497, rel=1e-9)
    assert result["error_up_codes"] == pytest.approx(0.2, abs=1e-6)
    assert result["error_down_codes"] == pytest.approx(-0.12, abs=1e-6)
    assert result["error_codes"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("error", [0.101, 0.099])
def test_recode_limit_edge(tmp_path, error):
    # 10 MHz a code at the top, so the second inference sits error * 10 MHz above fresh 31
    folder = write_recode_set(tmp_path, up=FRESH[31] + error * 10e6, down=FRESH[0])
    result = recode(folder, T_TRIG)
    assert result["error_down_codes"] == pytest.approx(0.0, abs=1e-6)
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
    result = recode(folder, T_TRIG)
    assert result["error_up_codes"] == pytest.approx(up_error, abs=1e-6)
    assert result["error_down_codes"] == pytest.approx(down_error, abs=1e-6)
    assert result["error_codes"] == pytest.approx(0.3, abs=1e-6)


def test_recode_window_skips_restart(tmp_path):
    # the second inference runs at 0.6 GHz until 44 ns and at 1.002 GHz from 44.1 ns,
    # so only the steady part falls in the 44 ns to 61 ns window
    folder = write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    time = long_grid(30, RECODE_END)
    ring = (ring_wave(time, 1 / FRESH[0], stop=TRIG_FALL)
            + ring_wave(time, 1 / 0.6e9, stop=44e-9, first_rise=SECOND_RISE)
            + ring_wave(time, 1 / 1.002e9, first_rise=44.1e-9))
    write_wave(folder / "up.txt", time, ring, np.full_like(time, 0.8))
    result = recode(folder, T_TRIG)
    assert result["f_up_ghz"] == pytest.approx(1.002, rel=1e-9)
    assert result["error_up_codes"] == pytest.approx(0.2, abs=1e-6)


def test_recode_command_from_signoff_dir(tmp_path):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    run = run_command("recode", "--trig-ns", "1", cwd=ROOT, env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    assert list(printed) == [
        "f_fresh0_ghz", "f_fresh1_ghz", "f_fresh30_ghz", "f_fresh31_ghz", "step0_mhz", "step31_mhz",
        "f_up_first_ghz", "f_up_ghz", "error_up_codes",
        "f_down_first_ghz", "f_down_ghz", "error_down_codes", "error_codes"]
    assert printed["error_up_codes"] == pytest.approx(0.2, abs=1e-6)
    assert printed["error_down_codes"] == pytest.approx(-0.12, abs=1e-6)
    assert printed["error_codes"] == pytest.approx(0.2, abs=1e-6)


def recode_failure(folder, capsys):
    # the command must fail, print no figure and explain on stderr
    assert main(["recode", "--trig-ns", "1", "--dir", str(folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def package_ringing(time):
    return 0.005 * np.sin(2 * np.pi * 225e6 * time)


@pytest.mark.parametrize("second_ring", [None, package_ringing])
def test_recode_never_restarts(tmp_path, capsys, second_ring):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    write_recode(tmp_path / "up.txt", FRESH[0], None, seed=30, second_ring=second_ring)
    assert "up.txt: second inference: no oscillation" in recode_failure(tmp_path, capsys)


def test_recode_dead_first_inference(tmp_path, capsys):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9, down_first=None)
    assert "down.txt: first inference: no oscillation" in recode_failure(tmp_path, capsys)


def test_recode_missing_file(tmp_path, capsys):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    (tmp_path / "fresh_30.txt").unlink()
    assert "fresh_30.txt: cannot read" in recode_failure(tmp_path, capsys)


def test_recode_garbled_file(tmp_path, capsys):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    shutil.copy(CASES / "measure_garbled_row.txt", tmp_path / "up.txt")
    assert "up.txt:4: not a row" in recode_failure(tmp_path, capsys)


def test_recode_run_cut_short(tmp_path, capsys):
    write_recode_set(tmp_path, up=1.002e9, down=0.497e9)
    time, ring, vr = read_wave(tmp_path / "down.txt")
    kept = time <= 50e-9
    write_wave(tmp_path / "down.txt", time[kept], ring[kept], vr[kept])
    error = recode_failure(tmp_path, capsys)
    assert "down.txt: data from 0.000 ns to 49.99" in error
    assert "does not cover the second inference, 41 ns to 61 ns" in error


def test_recode_flat_top_step(tmp_path, capsys):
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


@pytest.mark.parametrize("dump, code, headroom", [
    ({0: 0.95, 20: 0.90}, 0, 0.25),
    ({0: 0.90, 20: 0.95}, 20, 0.25),
])
def test_levels_headroom_takes_the_highest_dump(tmp_path, dump, code, headroom):
    write_level_set(tmp_path, dump=dump)
    figures = levels_cell(tmp_path, T_TRIG)
    assert figures["dump_headroom_v"] == pytest.approx(headroom, abs=1e-9)
    assert figures[f"dump_code{code}"] == pytest.approx(0.95, abs=1e-9)


@pytest.mark.parametrize("dump, headroom", [(0.999, 0.201), (1.001, 0.199)])
def test_levels_headroom_edge(tmp_path, dump, headroom):
    # the DAC budget leaves 0.2 V for a unit and its switch
    write_level_set(tmp_path, dump={0: dump})
    assert levels_cell(tmp_path, T_TRIG)["dump_headroom_v"] == pytest.approx(headroom, abs=1e-9)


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
    assert "dump_headroom_v" in names and "f10_cc7_ghz" in names and "x_peak_over_vdd" in names
