import math

import numpy as np
import pytest

from caslock import kuramoto, lock, measure
from caslock.measure import MeasureError, lock_start

TRIG = 1e-9
F0 = 1.0e9
STEP = 5e-12
RINGS = lock.RINGS
# a spread start like the placement's: five states 60 degrees apart and one more
SPREAD = np.radians([(state % 6) * 60.0 for state in range(RINGS)])
PREDICTION = {"avg_level_mv": -1.4}


# the criterion on phases at the averager's edges

def steady(cycles=10, rings=3):
    edges = np.arange(cycles) * 1e-9
    psi = 2 * math.pi * np.arange(cycles)
    return edges, psi, np.repeat(psi[:, None], rings, axis=1)


def test_steady_rings_lock_at_the_first_edge():
    edges, psi, rings = steady()
    assert lock_start(edges, psi, rings) == 0.0


@pytest.mark.parametrize("offset, locked", [(0.0099, True), (0.0101, False)])
def test_a_period_just_inside_and_just_past_one_percent(offset, locked):
    # the last ring's period differs by `offset` for the last three cycles only, which moves its
    # phase by less than 20 degrees
    edges, psi, rings = steady()
    step = 2 * math.pi / (1 - offset)
    rings[-3:, 0] = rings[-4, 0] + step * np.arange(1, 4)
    found = lock_start(edges, psi, rings)
    assert (found == 0.0) if locked else (found is None or found >= edges[-3])


@pytest.mark.parametrize("drift, locked", [(19.9, True), (20.1, False)])
def test_a_phase_just_inside_and_just_past_twenty_degrees(drift, locked):
    # the middle ring's phase creeps by `drift` over the run, well inside the period's limit
    edges, psi, rings = steady()
    rings[:, 1] += math.radians(drift) * np.arange(10) / 9
    found = lock_start(edges, psi, rings)
    assert found == (0.0 if locked else edges[1])


@pytest.mark.parametrize("floor, locked", [(0.88, True), (0.90, False)])
def test_an_order_parameter_of_089_against_the_floor(floor, locked):
    # a locked mismatch sample whose rings hold offsets that leave r near 0.89
    edges, psi, rings = steady(rings=RINGS)
    spread = np.linspace(-1, 1, RINGS) * 0.8
    rings = rings + spread
    r = abs(np.mean(np.exp(1j * spread)))
    assert 0.885 < r < 0.895
    assert (lock_start(edges, psi, rings, floor) == 0.0) == locked


def test_a_dead_bank_never_locks():
    # every ring keeps its own start phase: periods and phases hold, r does not
    edges, psi, rings = steady(rings=RINGS)
    assert lock_start(edges, psi, rings + SPREAD) is None


def test_too_few_edges_never_lock():
    edges, psi, rings = steady(cycles=3)
    assert lock_start(edges, psi, rings) is None


@pytest.mark.parametrize("late", [0, 2])
def test_the_latest_ring_sets_the_lock_time(late):
    # one ring steps 7.5 degrees a cycle (2% of a period) until edge 6
    edges, psi, rings = steady()
    rings[:6, late] += math.radians(45) * np.arange(6, 0, -1) / 6
    assert lock_start(edges, psi, rings) == edges[6]


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_a_phase_that_is_not_finite_fails(bad):
    edges, psi, rings = steady()
    rings[3, 1] = bad
    with pytest.raises(MeasureError, match="not finite"):
        lock_start(edges, psi, rings)


def test_phases_of_the_wrong_shape_fail():
    edges, psi, rings = steady()
    with pytest.raises(MeasureError, match="one phase a ring"):
        lock_start(edges, psi, rings[:-1])


@pytest.mark.parametrize("model_r, floor", [(0.99, 0.9), (0.94, 0.89), (0.96, 0.9)])
def test_the_floor_follows_the_models_locked_r(model_r, floor):
    assert lock.order_floor(model_r) == pytest.approx(floor)


def test_a_model_r_that_is_not_finite_fails():
    with pytest.raises(MeasureError):
        lock.order_floor(math.nan)


# the bench's files

def phases(time, start, tau, freqs=None):
    # every ring from its start phase, pulled to phase 0 with time constant tau (none: never);
    # freqs gives each ring's own frequency, F0 unless given
    freqs = np.full(RINGS, F0) if freqs is None else np.asarray(freqs)
    after = np.maximum(time - TRIG, 0)[:, None]
    pull = np.ones((time.size, RINGS)) if tau is None else np.exp(-after / np.asarray(tau)[None, :])
    return 2 * math.pi * freqs[None, :] * after + start[None, :] * pull


def write(path, columns, values):
    rows = np.column_stack(values)
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def bench(folder, start=SPREAD, tau=None, freqs=None, free_freqs=None, step=-0.1, tau_avg=4e-9):
    # lock.txt and free.txt of a run: n_0 rises through its middle at phase 0, the averager is the
    # mean field's fundamental on its bias, with the release step recovering after trig
    tau = np.full(RINGS, 2e-9) if tau is None else tau
    time = np.arange(0, TRIG + lock.LOCK_RUN + lock.TAIL + STEP / 2, STEP)
    theta = phases(time, start, tau, freqs)
    running = time < TRIG + lock.LOCK_RUN
    ring = 0.4 + 0.4 * np.sin(theta) * running[:, None]
    field = np.mean(np.sin(theta), axis=1) * running
    after = np.maximum(time - TRIG, 0)
    bias = np.full(time.size, 1.1)
    avg = bias + 0.1 * field + step * np.exp(-after / tau_avg) * (time >= TRIG)
    vr = np.full((time.size, RINGS), 0.8)
    write(folder / lock.LOCK_FILE, lock.LOCK_COLUMNS, [time, avg, bias, *ring.T, *vr.T])
    free_time = time[time <= TRIG + lock.FREE_RUN + STEP / 2]
    free = 0.4 + 0.4 * np.sin(phases(free_time, start, None, free_freqs))
    write(folder / lock.FREE_FILE, lock.FREE_COLUMNS, [free_time, *free.T])
    return folder


@pytest.fixture(scope="module")
def corner():
    settings = kuramoto.read_settings()
    return kuramoto.load_corners(settings, kuramoto.CURVES, measure.LIMITS, ("tt",))[0], settings


def run(folder, corner):
    return lock.lock(folder, TRIG, *corner, PREDICTION)


def test_a_locking_array(tmp_path, corner):
    figures = run(bench(tmp_path), corner)
    # 300 degrees pulled in with 2 ns is within 20 degrees after 2 ln 15 = 5.4 ns, read at an edge
    assert 4.4 < figures["t_lock_ns"] < 7.0
    assert figures["locked_rings"] == RINGS
    assert figures["r_end"] > 0.99
    assert figures["r_floor"] == pytest.approx(0.9)
    assert figures["f_avg_ghz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["f_free_mean_ghz"] == pytest.approx(1.0, rel=1e-3)
    # the model: equal rings from this start, with caslock's K at mid coupling
    assert 3 < figures["model_lock_ns"] < 15
    assert figures["model_ratio"] == pytest.approx(figures["t_lock_ns"] / figures["model_lock_ns"])


def test_the_averager_level_and_amplitude_by_hand(tmp_path, corner):
    figures = run(bench(tmp_path), corner)
    # -100 mV recovering with 4 ns, 18 ns after trig, and 0.1 V of a locked mean field
    assert figures["avg_level_mv"] == pytest.approx(-100 * math.exp(-18 / 4), abs=0.05)
    assert figures["avg_level_error_mv"] == pytest.approx(-1.4 - figures["avg_level_mv"])
    assert figures["avg_amplitude_mv"] == pytest.approx(100, rel=0.01)
    assert "avg_rest_mv" not in figures


def test_a_dead_bank_prints_the_run_length(tmp_path, corner):
    # the rings keep their start phases: the averager carries only the spread start's small field
    tau = np.full(RINGS, np.inf)
    figures = run(bench(tmp_path, tau=tau), corner)
    assert figures["t_lock_ns"] == pytest.approx(30)
    assert figures["r_end"] < 0.3


def test_a_ring_that_never_locks_prints_the_run_length(tmp_path, corner):
    freqs = np.full(RINGS, F0)
    freqs[7] = 1.03 * F0
    tau = np.full(RINGS, 2e-9)
    tau[7] = np.inf
    figures = run(bench(tmp_path, tau=tau, freqs=freqs), corner)
    assert figures["t_lock_ns"] == pytest.approx(30)
    assert figures["locked_rings"] == RINGS - 1


@pytest.mark.parametrize("late", [0, 25])
def test_the_latest_ring_in_either_place(tmp_path, corner, late):
    # the slow ring starts 180 degrees out; its period is within 1% of the averager's once its pull
    # is below 3.6 degrees a cycle, after 3 ln(180 (1 - exp(-1/3)) / 3.6) = 7.9 ns, later than
    # its phase's 3 ln 9 = 6.6 ns; the others, pulled in with 1 ns, are in after about 4 ns
    tau = np.full(RINGS, 1e-9)
    tau[late] = 3e-9
    start = SPREAD.copy()
    start[late] = math.pi
    figures = run(bench(tmp_path, start=start, tau=tau), corner)
    assert 7.5 < figures["t_lock_ns"] < 9.0


def test_a_missing_free_run_fails(tmp_path, corner):
    bench(tmp_path)
    (tmp_path / lock.FREE_FILE).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        run(tmp_path, corner)


def test_a_garbled_lock_run_fails(tmp_path, corner):
    bench(tmp_path)
    path = tmp_path / lock.LOCK_FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a row"):
        run(tmp_path, corner)


def test_a_short_lock_run_fails(tmp_path, corner):
    bench(tmp_path)
    path = tmp_path / lock.LOCK_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="does not cover"):
        run(tmp_path, corner)


def test_a_parked_ring_fails(tmp_path, corner):
    bench(tmp_path)
    path = tmp_path / lock.LOCK_FILE
    data = np.loadtxt(path, skiprows=1)
    data[:, 3 + 4] = 0.4
    write(path, lock.LOCK_COLUMNS, list(data.T))
    with pytest.raises(MeasureError, match="no oscillation"):
        run(tmp_path, corner)


def test_a_wrong_header_fails(tmp_path, corner):
    bench(tmp_path)
    path = tmp_path / lock.FREE_FILE
    path.write_text(path.read_text().replace("v(xdut.x3.n_0)", "v(xdut.x3.n_1)", 1))
    with pytest.raises(MeasureError, match="header"):
        run(tmp_path, corner)


def test_the_prediction_is_read_from_the_array_block():
    assert lock.read_prediction(measure.PREDICTIONS, "tt")["avg_level_mv"] < 0


def test_a_missing_array_block_fails(tmp_path):
    path = tmp_path / "predictions.toml"
    path.write_text("[corner.tt]\nf10_ghz = 1.1\n")
    with pytest.raises(MeasureError, match="no \\[array.tt\\]"):
        lock.read_prediction(path, "tt")


def test_the_model_lock_against_an_independent_integration(corner):
    # the phase model of the bench against a plain Euler loop of the same mean-field equation,
    # with K = 2 pi (K/w0) f at the rings' mean frequency
    model, settings = corner
    freqs = np.full(RINGS, F0) * (1 + 0.002 * np.sin(np.arange(RINGS)))
    found, r_end = lock.model_lock(model, freqs, SPREAD, settings)
    dt = settings["step_ps"] * 1e-12
    strength = 2 * math.pi * model.curves[settings["lock_coupling"]]["k_w0"] * freqs.mean()
    theta = SPREAD.copy()
    history = []
    for _ in range(int(round(lock.LOCK_RUN / dt)) + 1):
        history.append(theta.copy())
        field = np.mean(np.exp(1j * theta))
        theta = theta + dt * (2 * math.pi * freqs + strength * np.imag(field * np.exp(-1j * theta)))
    history = np.array(history)
    time = np.arange(len(history)) * dt
    assert found == pytest.approx(kuramoto.lock_time(time, history, lock.LOCK_RUN), rel=1e-6)
    assert r_end == pytest.approx(float(kuramoto.order_parameter(history[-1])), abs=1e-9)
    assert 2 < found * 1e9 < 15


# the command

@pytest.mark.parametrize("corner, args, message", [
    ("", ["--trig-ns", "1"], "no corner given"),
    ("nokit", ["--trig-ns", "1"], "no curves for corner nokit"),
    ("tt", ["--trig-ns", "-1"], "positive"),
    ("tt", ["--trig-ns", "1", "--dir", "/nonexistent/run"], "no such run folder"),
])
def test_the_command_fails_on_bad_inputs(tmp_path, monkeypatch, capsys, corner, args, message):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    if "--dir" not in args:
        args = args + ["--dir", str(tmp_path)]
    assert lock.main(args) == 1
    assert message in capsys.readouterr().err


def test_the_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    bench(tmp_path)
    assert lock.main(["--trig-ns", "1", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["r_end"]) > 0.99 and int(printed["locked_rings"]) == RINGS
