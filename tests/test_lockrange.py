import re
from pathlib import Path

import numpy as np
import pytest

from caslock import kit, lockrange
from caslock.lockrange import (
    BISECTIONS, COLUMNS, DRIFT_LIMIT, OUTER, PERIOD_TOLERANCE, WAVE, WIDENINGS, deck, figures, main,
    measure_run, phase_drift, read_prediction, search, workers)
from caslock.measure import LIMITS, MIN_SWING, MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

F0 = 1.0445e9
HALF = 196e6
LEVEL = 1.1
AMP = 0.39
TT = {"process": "tt", "vdd": 1.2, "temp": 27.0}
PREDICTION = {"lock_f0_ghz": F0 / 1e9, "lockrange_mhz": HALF / 1e6, "drive_amp_v": AMP,
              "drive_r_ohm": 0.0, "drive_c_ff": 1000.0}
RESOLUTION = OUTER * HALF / 2 ** BISECTIONS


# synthetic waveforms

def bump(height, rise=(21e-9, 24e-9), fall=(26e-9, 29e-9)):
    # phase lag in degrees: zero at both ends of the window, flat at height from 24 to 26 ns
    return lambda time: height * np.interp(time, [rise[0], rise[1], fall[0], fall[1]], [0, 1, 1, 0])


def ring_wave(time, freq, lag=None, offset=-0.02, swing=1.0, shape="sine"):
    # rising mid crossings where freq * time - offset - lag / 360 is a whole number
    lag = lag or (lambda t: np.zeros_like(t))
    phase = 2 * np.pi * (freq * time - offset - lag(time) / 360)
    wave = np.sin(phase) if shape == "sine" else np.clip(3 * np.sin(phase), -1, 1)
    return 0.6 + swing / 2 * wave


def write_run(path, ring_freq, fdrive=F0, amp=AMP, stop=30e-9, drive_freq=None, **ring):
    time = np.arange(0, stop + 1e-15, 2e-12)
    drive = LEVEL + amp * np.sin(2 * np.pi * (drive_freq or fdrive) * time)
    rows = [" " + "  ".join(f"{value:.12e}" for value in row) for row in
            zip(time, ring_wave(time, ring_freq, **ring), drive)]
    path.write_text("\n".join([" " + "  ".join(COLUMNS), *rows]) + "\n")
    return path


# locked decision

@pytest.mark.parametrize("shape", ["sine", "square"])
@pytest.mark.parametrize("error, locked", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_period_error(tmp_path, shape, error, locked):
    path = write_run(tmp_path / WAVE, F0 / (1 + error), shape=shape)
    state = measure_run(path, F0, AMP)
    assert state["period_error"] == pytest.approx(error, rel=0.02)
    assert state["drift_deg"] < DRIFT_LIMIT
    assert state["locked"] is locked


@pytest.mark.parametrize("shape", ["sine", "square"])
@pytest.mark.parametrize("height, locked", [(19.5, True), (-19.5, True), (20.5, False), (-20.5, False)])
def test_phase_drift(tmp_path, shape, height, locked):
    # the edges sit near the wrap of the drive's cycle, so the unwrapping is exercised too
    path = write_run(tmp_path / WAVE, F0, lag=bump(height), shape=shape)
    state = measure_run(path, F0, AMP)
    assert abs(state["period_error"]) < PERIOD_TOLERANCE / 100
    assert state["drift_deg"] == pytest.approx(abs(height), abs=0.05)
    assert state["locked"] is locked


def test_drift_is_greatest_less_least():
    edges = (np.arange(10) + np.array([0, 5, -8, 2, 0, 9, -3, 0, 1, 0]) / 360) / F0
    assert phase_drift(edges, F0) == pytest.approx(17, abs=1e-6)
    assert phase_drift(edges[::-1], F0) == pytest.approx(17, abs=1e-6)


def test_free_run_gives_the_ring_frequency(tmp_path):
    path = write_run(tmp_path / WAVE, 1.0453e9, amp=0.0)
    assert measure_run(path, F0, 0.0)["freq"] == pytest.approx(1.0453e9, rel=1e-6)


@pytest.mark.parametrize("swing, fails", [(MIN_SWING - 0.01, True), (MIN_SWING + 0.01, False)])
def test_small_swing_is_no_oscillation(tmp_path, swing, fails):
    path = write_run(tmp_path / WAVE, F0, swing=swing)
    if fails:
        with pytest.raises(MeasureError, match="no oscillation"):
            measure_run(path, F0, AMP)
    else:
        assert measure_run(path, F0, AMP)["locked"]


@pytest.mark.parametrize("period, fails", [(3.4e-9, True), (3.0e-9, False)])
def test_few_edges_is_no_oscillation(tmp_path, period, fails):
    # first edge at 20.5 ns: three edges in the window at 3.4 ns, four at 3 ns
    path = write_run(tmp_path / WAVE, 1 / period, offset=20.5e-9 / period)
    if fails:
        with pytest.raises(MeasureError, match="3 rising edges"):
            measure_run(path, F0, AMP)
    else:
        assert not measure_run(path, F0, AMP)["locked"]


def test_flat_free_run_fails(tmp_path):
    path = write_run(tmp_path / WAVE, F0, amp=0.0, swing=0.005)
    with pytest.raises(MeasureError, match="no oscillation"):
        measure_run(path, F0, 0.0)


def test_short_run_fails(tmp_path):
    path = write_run(tmp_path / WAVE, F0, stop=25e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        measure_run(path, F0, AMP)


@pytest.mark.parametrize("drive_freq", [F0 * 1.001, F0 / 1.001])
def test_drive_off_its_frequency_fails(tmp_path, drive_freq):
    path = write_run(tmp_path / WAVE, F0, drive_freq=drive_freq)
    with pytest.raises(MeasureError, match="the drive runs at"):
        measure_run(path, F0, AMP)


def test_driven_free_run_fails(tmp_path):
    path = write_run(tmp_path / WAVE, F0)
    with pytest.raises(MeasureError, match="free-running"):
        measure_run(path, F0, 0.0)


@pytest.mark.parametrize("name, message", [
    ("lockrange_missing.txt", "cannot read"),
    ("lockrange_wave_missing_column.txt", "header is"),
    ("lockrange_wave_garbled_row.txt", ":4: not a row of 3 numbers"),
])
def test_bad_wave_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure_run(CASES / name, F0, AMP)


# bracket search

class FakeRing:
    def __init__(self, low, high, f0=F0):
        self.low, self.high, self.f0 = f0 + low, f0 + high, f0
        self.tried = []

    def trial(self, frequencies):
        self.tried.extend(frequencies)
        return [self.low < frequency < self.high for frequency in frequencies]


@pytest.mark.parametrize("low, high", [(-150e6, 260e6), (-260e6, 150e6)])
def test_search_finds_asymmetric_edges(low, high):
    ring = FakeRing(low, high)
    lower, upper = search(F0, HALF, ring.trial)
    assert abs(lower - ring.low) <= RESOLUTION / 2
    assert abs(upper - ring.high) <= RESOLUTION / 2
    assert len(ring.tried) == 1 + 2 * (1 + BISECTIONS)
    assert ring.tried[0] == F0

    result = figures(F0, lower, upper, 1.0453e9, PREDICTION)
    assert result["lockrange_low_mhz"] == pytest.approx(low / 1e6, abs=RESOLUTION / 2e6)
    assert result["lockrange_high_mhz"] == pytest.approx(high / 1e6, abs=RESOLUTION / 2e6)
    assert result["lockrange_mhz"] == pytest.approx((high - low) / 2e6, abs=RESOLUTION / 2e6)
    assert result["center_shift_mhz"] == pytest.approx((high + low) / 2e6, abs=RESOLUTION / 2e6)


@pytest.mark.parametrize("low, high", [(-150e6, 600e6), (-600e6, 150e6)])
def test_search_widens_a_bracket_that_locks(low, high):
    ring = FakeRing(low, high, f0=2e9)
    lower, upper = search(2e9, HALF, ring.trial)
    assert abs(lower - ring.low) <= RESOLUTION / 2
    assert abs(upper - ring.high) <= RESOLUTION / 2
    assert len(ring.tried) == 1 + 2 * (1 + BISECTIONS) + 1


def test_search_widens_twice_at_most():
    farthest = OUTER * 2 ** WIDENINGS * HALF
    ring = FakeRing(-150e6, farthest * 0.99, f0=3e9)
    search(3e9, HALF, ring.trial)
    assert len(ring.tried) == 1 + 2 * (1 + BISECTIONS) + WIDENINGS

    ring = FakeRing(-150e6, farthest * 1.01, f0=3e9)
    with pytest.raises(MeasureError, match=f"after {WIDENINGS} widenings"):
        search(3e9, HALF, ring.trial)


def test_search_below_zero_fails():
    ring = FakeRing(-1e9, 150e6)
    with pytest.raises(MeasureError, match="lower outer bracket"):
        search(F0, HALF, ring.trial)


def test_search_needs_lock_at_f0():
    ring = FakeRing(20e6, 260e6)
    with pytest.raises(MeasureError, match="does not lock at lock_f0"):
        search(F0, HALF, ring.trial)
    assert ring.tried == [F0]


# figures

def test_error_by_hand():
    # a range of 212 MHz about f0, predicted 196 MHz
    result = figures(F0, F0 - 200e6, F0 + 224e6, 1.0453e9, PREDICTION)
    assert result["lockrange_mhz"] == pytest.approx(212)
    assert result["error_pct"] == pytest.approx(7.547, abs=1e-3)
    assert result["signed_error_pct"] == pytest.approx(-7.547, abs=1e-3)
    assert result["center_shift_mhz"] == pytest.approx(12)
    assert result["f0_sim_ghz"] == pytest.approx(1.0453)
    assert result["drive_c_ff"] == 1000.0


# predictions

def test_prediction_reads_the_corner():
    assert read_prediction(CASES / "lockrange_predictions.toml", "tt", TT, LIMITS) == PREDICTION


@pytest.mark.parametrize("name, message", [
    ("lockrange_predictions_missing_key.toml", "no key 'drive_c_ff'"),
    ("lockrange_predictions_bad_value.toml", "lockrange_mhz = '196 MHz' is not a number"),
    ("lockrange_predictions_negative.toml", "drive_r_ohm = -50 must not be negative"),
    ("lockrange_predictions_garbled.toml", "not valid TOML"),
    ("lockrange_predictions_absent.toml", "cannot read"),
])
def test_bad_predictions_fail(name, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_prediction(CASES / name, "tt", TT, LIMITS)


def test_prediction_of_another_corner_fails():
    with pytest.raises(MeasureError, match=re.escape("no [corner.ss] table")):
        read_prediction(CASES / "lockrange_predictions.toml", "ss", {"process": "ss", "vdd": 1.08, "temp": 125.0},
                        LIMITS)


# decks and workers

def test_deck_sets_the_run_parameters():
    body = (ROOT / "benches" / "lockrange.sp").read_text()
    values = {"fdrive": 1.1e9, "amp": 0.39, "rth": 0.0, "cth": 1e-12}
    text = deck(body, Path("/h/header.spice"), Path("/n/cells.spice"), values, "* lockrange at 1.1 GHz")
    lines = text.splitlines()
    assert lines[:3] == ["* lockrange at 1.1 GHz", ".include /h/header.spice", ".include /n/cells.spice"]
    assert ".param fdrive = 1100000000" in lines
    assert ".param cth = 1e-12" in lines
    assert "$ROOT" not in text
    assert f".include {ROOT}/benches/bias.inc" in lines
    assert "tran 10p 30n" in lines


def test_deck_without_a_parameter_fails():
    body = "* title\n.param fdrive = 1g\n.param amp = 0.1\n.param rth = 0\n.end\n"
    with pytest.raises(MeasureError, match="0 .param lines of cth"):
        deck(body, "h", "n", {"fdrive": 1e9, "amp": 0.1, "rth": 0, "cth": 1e-12}, "* t")


@pytest.mark.parametrize("text, count", [(None, 1), ("1", 1), ("3", 3)])
def test_workers(text, count):
    assert workers({} if text is None else {"OMP_NUM_THREADS": text}) == count


@pytest.mark.parametrize("text", ["0", "two", "-1", ""])
def test_garbled_workers_fail(text):
    with pytest.raises(MeasureError, match="OMP_NUM_THREADS"):
        workers({"OMP_NUM_THREADS": text})


# the command, with ngspice replaced by synthetic runs

def signoff_env(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
           "OMP_NUM_THREADS": "1"}
    env.update(changes)
    return {key: value for key, value in env.items() if value is not None}


def fake_ngspice(low, high, free=1.0453e9):
    decks = []

    def run_deck(text, folder, timeout=None):
        assert timeout is None
        values = dict(re.findall(r"^\.param (fdrive|amp) = (\S+)$", text, re.MULTILINE))
        fdrive, amp = float(values["fdrive"]), float(values["amp"])
        locked = amp > 0 and F0 + low < fdrive < F0 + high
        folder.mkdir(parents=True, exist_ok=True)
        write_run(folder / WAVE, fdrive if locked else free, fdrive=fdrive, amp=amp)
        decks.append(text)
        return folder
    return run_deck, decks


def printed(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    run_deck, decks = fake_ngspice(-150e6, 260e6)
    monkeypatch.setattr(kit, "run_deck", run_deck)
    env = signoff_env(tmp_path)
    assert main(["--predictions", str(CASES / "lockrange_predictions.toml")], env) == 0
    result = printed(capsys.readouterr().out)
    assert result["lockrange_high_mhz"] == pytest.approx(260, abs=RESOLUTION / 2e6)
    assert result["lockrange_low_mhz"] == pytest.approx(-150, abs=RESOLUTION / 2e6)
    assert result["f0_sim_ghz"] == pytest.approx(1.0453, rel=1e-6)
    assert result["runs"] == len(decks) == 2 + 2 * (1 + BISECTIONS)
    assert all(f".include {tmp_path}/header.spice" in text for text in decks)
    assert ".param amp = 0" in decks[-1]


def test_command_fails_when_a_run_does_not_oscillate(tmp_path, monkeypatch, capsys):
    run_deck, _ = fake_ngspice(-150e6, 260e6, free=0.2e9)
    monkeypatch.setattr(kit, "run_deck", run_deck)
    assert main(["--predictions", str(CASES / "lockrange_predictions.toml")], signoff_env(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "no oscillation" in captured.err
    assert "lockrange_mhz" not in captured.out


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def run_deck(text, folder, timeout=None):
        raise kit.KitError(f"{folder}: ngspice failed, see ngspice.out")
    monkeypatch.setattr(kit, "run_deck", run_deck)
    assert main(["--predictions", str(CASES / "lockrange_predictions.toml")], signoff_env(tmp_path)) == 1
    assert "ngspice failed" in capsys.readouterr().err


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is unset"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "not a file"),
    ({"SIGNOFF_CORNER": None}, "no corner given"),
    ({"OMP_NUM_THREADS": "many"}, "OMP_NUM_THREADS"),
])
def test_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys, changes, message):
    monkeypatch.setattr(kit, "run_deck", fake_ngspice(-150e6, 260e6)[0])
    assert main(["--predictions", str(CASES / "lockrange_predictions.toml")], signoff_env(tmp_path, **changes)) == 1
    assert message in capsys.readouterr().err
