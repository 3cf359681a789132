import math

import numpy as np
import pytest

from caslock import measure
from caslock.measure import MeasureError

TRIG = 1e-9
PHASE_HEADER = " ".join(measure.PHASE_COLUMNS)
CODE_HEADER = " ".join(measure.CODE_COLUMNS)
STEP = 2e-12


def ring(time, freq, phase, second=0.0):
    # n_0 rising through its middle at phase 0 after trig, parked high before it
    theta = 2 * math.pi * freq * (time - TRIG) + phase
    value = 0.45 + 0.4 * np.sin(theta) + second * np.cos(2 * theta)
    return np.where(time < TRIG, 1.2, value)


def write(path, header, columns):
    rows = ["  ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def write_states(folder, coupling, phases, freq=1.0e9, stop=measure.PHASE_END):
    time = np.arange(0, stop + STEP / 2, STEP)
    for state, phase in zip(measure.STATES, phases):
        write(folder / f"phase_cc{coupling}_state{state}.txt", PHASE_HEADER,
              [time, ring(time, freq, phase), np.full_like(time, 0.85), np.full_like(time, 1.1)])


def test_start_phases_by_hand(tmp_path):
    phases = np.radians([10, 75, 130, 190, 250, 300])
    write_states(tmp_path, 4, phases)
    freq, states = measure.state_phases(tmp_path, 4, TRIG)
    assert freq == pytest.approx(1.0e9, rel=1e-4)
    for state, phase in zip(measure.STATES, phases):
        assert states[state]["phase"] == pytest.approx(phase, abs=math.radians(0.2))
        assert states[state]["n0_park"] == pytest.approx(1.2)


def test_a_later_start_is_a_smaller_phase(tmp_path):
    # a ring that reaches its rising edge 0.1 ns later than another at 1 GHz lags it by 36 degrees
    early = measure.start_phase([2.0e-9, 3.0e-9, 4.0e-9], 1e9, TRIG)
    late = measure.start_phase([2.1e-9, 3.1e-9, 4.1e-9], 1e9, TRIG)
    assert math.degrees((early - late) % (2 * math.pi)) == pytest.approx(36)
    assert math.degrees(measure.start_phase([1.75e-9, 2.75e-9], 1e9, TRIG)) == pytest.approx(90)


def test_a_parked_state_fails(tmp_path):
    write_states(tmp_path, 0, np.radians([0, 60, 120, 180, 240, 300]))
    time = np.arange(0, measure.PHASE_END + STEP / 2, STEP)
    write(tmp_path / "phase_cc0_state4.txt", PHASE_HEADER,
          [time, 1.08 + 0.002 * np.sin(2 * math.pi * 0.7e9 * time), np.full_like(time, 0.85), np.full_like(time, 1.1)])
    with pytest.raises(MeasureError, match="state4.*no oscillation"):
        measure.state_phases(tmp_path, 0, TRIG)


def test_a_missing_or_short_state_run_fails(tmp_path):
    write_states(tmp_path, 2, np.radians([0, 60, 120, 180, 240, 300]))
    (tmp_path / "phase_cc2_state6.txt").unlink()
    with pytest.raises(MeasureError, match="state6"):
        measure.state_phases(tmp_path, 2, TRIG)
    write_states(tmp_path, 3, np.radians([0, 60, 120, 180, 240, 300]), stop=6e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.state_phases(tmp_path, 3, TRIG)


def test_a_garbled_state_run_fails(tmp_path):
    write_states(tmp_path, 1, np.radians([0, 60, 120, 180, 240, 300]))
    path = tmp_path / "phase_cc1_state3.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1.0e-10 abc 0.85 1.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="state3.txt:41"):
        measure.state_phases(tmp_path, 1, TRIG)


def test_harmonics_by_hand(tmp_path):
    # 0.45 + 0.4 sin(theta) + 0.05 cos(2 theta) is c1 = -0.4j and c2 = 0.05 from theta = 0, but its
    # phase 0 is the rising pass of the middle of its swing, theta0, so c_h turns by h theta0
    time = np.arange(0, measure.RUN_END + STEP / 2, STEP)
    path = write(tmp_path / "curve.txt", CODE_HEADER,
                 [time, ring(time, 1.2e9, 0.0, second=0.05), np.full_like(time, 0.85), np.full_like(time, 0.5),
                  np.full_like(time, 1.2)])
    theta = np.linspace(-math.pi, math.pi, 200001)
    wave = 0.4 * np.sin(theta) + 0.05 * np.cos(2 * theta)
    middle = (wave.max() + wave.min()) / 2
    rising = np.flatnonzero((wave[:-1] < middle) & (wave[1:] >= middle))
    theta0 = theta[rising[0]]
    freq, mean, values = measure.ring_waveform(path, TRIG, measure.CODE_COLUMNS)
    assert freq == pytest.approx(1.2e9, rel=1e-4)
    assert mean == pytest.approx(0.45, abs=1e-4)
    assert values[0] == pytest.approx(-0.4j * np.exp(1j * theta0), abs=2e-3)
    assert values[1] == pytest.approx(0.05 * np.exp(2j * theta0), abs=2e-3)
    assert abs(values[2]) < 2e-3


def test_harmonic_order_is_not_swapped(tmp_path):
    time = np.arange(0, measure.RUN_END + STEP / 2, STEP)
    theta = 2 * math.pi * 1e9 * (time - TRIG)
    wave = np.where(time < TRIG, 1.2, 0.45 + 0.4 * np.sin(theta) + 0.03 * np.sin(3 * theta))
    path = write(tmp_path / "curve.txt", CODE_HEADER,
                 [time, wave, np.full_like(time, 0.85), np.full_like(time, 0.5), np.full_like(time, 1.2)])
    _, _, values = measure.ring_waveform(path, TRIG, measure.CODE_COLUMNS)
    assert abs(values[2]) == pytest.approx(0.03, abs=2e-3)
    assert abs(values[1]) < 2e-3
