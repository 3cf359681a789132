import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caslock.measure import (
    MeasureError, fcode_cell, line_fit, main, measure_code, read_wave, rising_crossings, window_mean)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

VDD = 1.2
T_TRIG = 1e-9
FIRST_RISE = 1.1e-9
EDGE = 40e-12
DUTY = 0.35
HEADER = " time            v(xdut.n_0)     v(xdut.vr)     "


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


def ring_wave(time, period, stop=None):
    phase = np.mod(time - FIRST_RISE, period)
    high = DUTY * period
    wave = np.select(
        [phase < EDGE, phase < high, phase < high + EDGE],
        [phase / EDGE, 1.0, 1.0 - (phase - high) / EDGE],
        0.0)
    running = time >= FIRST_RISE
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
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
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
    result = fcode_cell(write_fcode(tmp_path), T_TRIG)
    names = [f"f_code{code}_ghz" for code in range(21)]
    names += ["r2", "slope_mhz", "slope_pct", "f10_ghz", "vr20", "vr_step_pct", "vr_step_code", "vr_settle_ns"]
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


@pytest.mark.parametrize("step_pct, code", [
    ({4: 2.0, 15: 3.0}, 15),
    ({4: 3.0, 15: 2.0}, 4),
])
def test_vr_step_worst_code(tmp_path, step_pct, code):
    result = fcode_cell(write_fcode(tmp_path, step_pct=step_pct), T_TRIG)
    assert result["vr_step_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result["vr_step_code"] == code


@pytest.mark.parametrize("settle_cycles, code, cycles", [
    ({4: 1, 15: 3}, 15, 3),
    ({4: 3, 15: 1}, 4, 3),
])
def test_vr_settle_worst_code(tmp_path, settle_cycles, code, cycles):
    result = fcode_cell(write_fcode(tmp_path, settle_cycles=settle_cycles), T_TRIG)
    expected = crossing(1 / code_freq(code), cycles) - T_TRIG
    assert result["vr_settle_ns"] == pytest.approx(expected * 1e9, abs=1e-6)


def test_fcode_cell_missing_code(tmp_path):
    write_fcode(tmp_path)
    (tmp_path / "code_13.txt").unlink()
    with pytest.raises(MeasureError, match="code_13.txt"):
        fcode_cell(tmp_path, T_TRIG)


# commands

def test_fcode_cell_command(tmp_path):
    write_fcode(tmp_path, step_pct={7: 1.5})
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    assert len(printed) == 29
    assert printed["f_code0_ghz"] == pytest.approx(1.0, rel=1e-6)
    assert printed["f_code20_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert printed["slope_mhz"] == pytest.approx(50.0, rel=1e-6)
    assert printed["vr_step_pct"] == pytest.approx(1.5, rel=1e-6)
    assert printed["vr_step_code"] == 7


def test_fcode_cell_command_missing_code(tmp_path):
    write_fcode(tmp_path)
    (tmp_path / "code_20.txt").unlink()
    run = run_command("fcode_cell", "--trig-ns", "1", "--dir", str(tmp_path), cwd=ROOT)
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
