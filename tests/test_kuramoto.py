import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from caslock import kuramoto
from caslock.kuramoto import KuramotoError

CASES = Path(__file__).parent / "cases"
IDEAL = np.radians([0, 60, 120, 180, 240, 300])
# the loaded n_0 of the plan's first cell
LOADED = np.radians([0, 92, 136, 180, 272, 316])
PATTERN = [5, 5, 4, 4, 4, 4]


def hand_curves(f0=1.0e9, k_w0=0.1, spread=0.006, phases=IDEAL, slope=0.01):
    # a ring at f0 and 1% of f0 a code, n_0 with 7% second and 9% third harmonic, every coupling
    # code with the same K/w0 and a bank of 4.6 fF a unit
    curves = {"spread": spread}
    for code in kuramoto.COUPLINGS:
        codes = np.arange(21.0) if code == 0 else np.array([0.0, 10.0, 20.0])
        waves = np.array([[-0.35j, 0.35 * 0.07, 0.35 * 0.09j, 0, 0]] * codes.size)
        curves[code] = {
            "k_w0": k_w0 if code else 0.0, "transfer_ff": 4.6 * code, "port_ff": 15 + 4.6 * code,
            "codes": codes, "f": f0 * (1 + slope * (codes - 10)), "mean": np.full(codes.size, 0.45),
            "harmonics": waves, "states": list(kuramoto.STATES), "phase": np.array(phases, dtype=float),
            "park": np.array([1.2, 0, 1.2, 0, 1.2, 0]), "state_f": f0,
        }
    return curves


@pytest.fixture(scope="module")
def settings():
    return kuramoto.read_settings()


def corner(settings, **options):
    return kuramoto.Corner("tt", hand_curves(**options), settings, 27)


# starting pattern

def test_spread_pattern_starts_at_the_hand_order_parameter():
    # 5 (1 + exp(j60)) + 4 (the other four states) = 1 + exp(j60) over 26 rings = sqrt(3) / 26
    counts, _ = kuramoto.choose_placement(IDEAL, PATTERN, math.radians(25))
    states = kuramoto.ring_states(IDEAL, counts)
    assert np.bincount(states, minlength=6).tolist() == counts.tolist()
    assert kuramoto.order_parameter(IDEAL[states]) == pytest.approx(math.sqrt(3) / 26, rel=1e-12)
    assert round(math.sqrt(3) / 26, 3) == 0.067


def test_loaded_phases_put_four_placements_near_the_antiphase_axis():
    distances = [math.degrees(kuramoto.antiphase_distance(LOADED, counts))
                 for counts in kuramoto.placements(LOADED, PATTERN)]
    assert sorted(round(value) for value in distances) == [22, 22, 22, 22, 46, 46]
    counts, _ = kuramoto.choose_placement(LOADED, PATTERN, math.radians(25))
    assert math.degrees(kuramoto.antiphase_distance(LOADED, counts)) == pytest.approx(46, abs=0.5)


def test_a_cluster_on_the_antiphase_axis_is_refused():
    # the two 5-ring states 120 degrees apart put a 4-ring cluster on the axis
    with pytest.raises(KuramotoError, match="antiphase"):
        kuramoto.check_pattern(IDEAL, [5, 4, 5, 4, 4, 4], math.radians(25))
    with pytest.raises(KuramotoError, match="antiphase"):
        kuramoto.check_pattern(LOADED, [4, 5, 5, 4, 4, 4], math.radians(25))
    assert math.degrees(kuramoto.check_pattern(IDEAL, PATTERN, math.radians(25))) == pytest.approx(30)


def test_margin_just_past_the_distance():
    assert kuramoto.check_pattern(IDEAL, PATTERN, math.radians(29.9)) > 0
    with pytest.raises(KuramotoError):
        kuramoto.check_pattern(IDEAL, PATTERN, math.radians(30.1))


def test_states_with_no_margin_anywhere_are_refused():
    with pytest.raises(KuramotoError):
        kuramoto.choose_placement(IDEAL, PATTERN, math.radians(31))


# phase model against second calculations

def two_rings(detuning, strength=6e8, cycles=400):
    omega = 2 * math.pi * 1e9 + np.array([[-detuning / 2, detuning / 2]])
    dt = 2e-12
    steps = int(cycles / 1e9 / dt)
    result = kuramoto.simulate(omega, np.array([[0.0, 2.0]]), [strength], np.zeros((1, 2)),
                               np.zeros((1, 2, 1), dtype=complex), [0.0], [0.0], 4e-9, None, dt, steps,
                               record=True)
    theta = result["theta"][:, 0]
    return theta[:, 1] - theta[:, 0]


def test_two_rings_lock_just_inside_adler():
    # two rings of the mean field lock while their detuning is within K
    difference = two_rings(0.97 * 6e8)
    late = difference[len(difference) // 2:]
    assert np.ptp(late) < 0.01
    assert math.sin(late[-1]) == pytest.approx(0.97, abs=0.01)


def test_two_rings_slip_just_outside_adler():
    difference = two_rings(1.03 * 6e8)
    assert np.ptp(difference[len(difference) // 2:]) > 2 * math.pi


def scipy_order(strength, theta0, omega, times):
    def rate(_, theta):
        field = np.mean(np.exp(1j * theta))
        return omega + strength * np.imag(field * np.exp(-1j * theta))
    solution = solve_ivp(rate, (0, times[-1]), theta0, t_eval=times, rtol=1e-9, atol=1e-9, method="DOP853")
    return solution.y.T


def test_lock_of_equal_rings_against_scipy(settings):
    unit = corner(settings)
    lock = unit.lock()
    model = lock["lock_ns"][0]
    theta0, _ = unit.start(settings["lock_coupling"])
    strength = kuramoto.coupling_strength(unit.curves, settings["lock_coupling"])
    omega = np.full(26, 2 * math.pi * 1e9)
    times = np.arange(0, 30e-9 + 1e-15, 2e-12)
    theta = scipy_order(strength, theta0, omega, times)
    independent = kuramoto.lock_time(times, theta, 30e-9) * 1e9
    assert model == pytest.approx(independent, rel=0.01)
    assert 5 < model < 25
    # the order parameter on its way up, sample by sample
    assert lock["r"][:, 0] == pytest.approx(kuramoto.order_parameter(theta[::500]), abs=2e-3)


def test_lock_time_falls_as_the_coupling_rises(settings):
    weak = corner(settings, k_w0=0.08).lock()["lock_ns"][0]
    strong = corner(settings, k_w0=0.16).lock()["lock_ns"][0]
    # the 1% period window does not scale with K, so the ratio sits a little under 2
    assert strong < weak
    assert weak / strong == pytest.approx(2, rel=0.15)


def test_half_the_time_step_within_one_percent(settings):
    dots = np.linspace(-0.8, 0.8, 6)
    rng = np.random.default_rng(7)
    codes = [np.append(np.clip(np.rint(10 + 2.5 * math.sqrt(2 - 2 * dot) * rng.standard_normal(25)), 0, 20), 10)
             for dot in dots]
    coarse = kuramoto.score_cases(corner(settings), 4, codes, [12e-9])
    fine_settings = dict(settings, step_ps=settings["step_ps"] / 2)
    fine = kuramoto.score_cases(corner(fine_settings), 4, codes, [12e-9])
    assert coarse["dom"][0, 0] == pytest.approx(fine["dom"][0, 0], rel=0.01)
    assert corner(settings).lock()["lock_ns"][0] == pytest.approx(corner(fine_settings).lock()["lock_ns"][0],
                                                                  rel=0.01)


# lock criterion

def locked_run(detuning, strength=6e8, rings=3, end=30e-9):
    dt = 2e-12
    omega = 2 * math.pi * 1e9 + np.linspace(-detuning, detuning, rings)[None, :]
    result = kuramoto.simulate(omega, np.zeros((1, rings)), [strength], np.zeros((1, rings)),
                               np.zeros((1, rings, 1), dtype=complex), [0.0], [0.0], 4e-9, None, dt,
                               int(end / dt), record=True)
    return np.arange(result["theta"].shape[0]) * dt, result["theta"][:, 0]


def test_a_detuned_but_locked_set_is_locked_early():
    # the outer rings hold about 18 degrees, and r stays near 0.95
    time, theta = locked_run(0.3 * 6e8)
    assert kuramoto.order_parameter(theta[-1]) > 0.9
    assert kuramoto.lock_time(time, theta, 30e-9) < 10e-9


def test_a_locked_set_under_the_order_floor_is_not_locked():
    # locked at about 32 degrees on the outer rings, r settles near 0.88
    time, theta = locked_run(0.5 * 6e8)
    assert kuramoto.order_parameter(theta[-1]) < 0.9
    assert kuramoto.lock_time(time, theta, 30e-9) == 30e-9


def test_a_set_beyond_its_range_never_locks():
    time, theta = locked_run(2 * 6e8)
    assert kuramoto.lock_time(time, theta, 30e-9) == 30e-9


def test_a_dead_bank_is_not_locked():
    # equal rings of the spread start with no coupling hold their phases and periods, but r stays low
    time, theta = locked_run(0.0, strength=0.0, rings=6)
    theta = theta + IDEAL[None, :]
    assert kuramoto.order_parameter(theta[-1]) < 0.1
    assert kuramoto.lock_time(time, theta, 30e-9) == 30e-9


# scoring

def test_fit_by_hand():
    dots = np.array([-1.0, 0.0, 1.0])
    figures = kuramoto.fit(np.array([1.0, 2.0, 4.0]), dots)
    # line 7/3 + 1.5 x, residuals 1/6, -1/3, 1/6, total 14/3
    assert figures["r2"] == pytest.approx(1 - (1 / 36 + 1 / 9 + 1 / 36) / (14 / 3))
    assert figures["slope"] == pytest.approx(1.5)
    assert figures["span"] == pytest.approx(3.0)


def test_span_follows_the_dots_not_the_order():
    dom = np.array([4.0, 1.0, 2.0])
    assert kuramoto.fit(dom, np.array([1.0, -1.0, 0.0]))["span"] == pytest.approx(3.0)
    assert kuramoto.fit(dom, np.array([-1.0, 1.0, 0.0]))["span"] == pytest.approx(-3.0)


@pytest.mark.parametrize("dom, dots", [
    ([1.0, 2.0], [0.0, 1.0]),
    ([1.0, 2.0, 3.0], [0.0, 1.0]),
    ([1.0, math.nan, 3.0], [0.0, 0.5, 1.0]),
])
def test_fit_refuses_short_or_garbled_input(dom, dots):
    with pytest.raises(KuramotoError):
        kuramoto.fit(np.array(dom), np.array(dots))


def test_flat_dom_has_no_r2():
    assert math.isnan(kuramoto.fit(np.ones(4), np.array([0.0, 0.1, 0.2, 0.3]))["r2"])


@pytest.mark.parametrize("values, expected", [([0.9, 0.7], (0.7, 1)), ([0.7, 0.9], (0.7, 0)),
                                              ([0.9, math.nan, 0.5], (math.nan, 1))])
def test_worst_in_both_orders(values, expected):
    value, index = kuramoto.worst(values)
    assert index == expected[1]
    assert value == pytest.approx(expected[0], nan_ok=True)


def test_worst_of_nothing_fails():
    with pytest.raises(KuramotoError):
        kuramoto.worst([])


def grid_point(r2_nominal, r2_draws, span, slope=1.0):
    return [[{"r2": r2_nominal, "span": span, "slope": slope}]] + [[{"r2": value, "span": span, "slope": slope}]
                                                                  for value in r2_draws]


def test_choice_takes_the_least_corner_in_both_orders(settings):
    local = dict(settings, sample_ns=[12], span_floor_mv=20)
    first = {"tt": {(2, 2.5): grid_point(0.9, [0.8], 0.03), (3, 2.5): grid_point(0.95, [0.6], 0.03)},
             "ss": {(2, 2.5): grid_point(0.85, [0.85], 0.03), (3, 2.5): grid_point(0.95, [0.95], 0.03)}}
    assert kuramoto.choose(first, local)[1:3] == (2, 2.5)
    second = {"tt": first["ss"], "ss": first["tt"]}
    assert kuramoto.choose(second, local)[1:3] == (2, 2.5)


def test_choice_refuses_a_span_just_under_the_floor_and_a_falling_dom(settings):
    local = dict(settings, sample_ns=[12], span_floor_mv=20)
    grid = {"tt": {(2, 2.5): grid_point(0.99, [0.99], 0.0199), (3, 2.5): grid_point(0.9, [0.9], 0.0201),
                   (4, 2.5): grid_point(0.999, [0.999], 0.05, slope=-1.0)}}
    assert kuramoto.choose(grid, local)[1:3] == (3, 2.5)
    grid["tt"].pop((3, 2.5))
    with pytest.raises(KuramotoError, match="span"):
        kuramoto.choose(grid, local)


# the model's DOM

def test_dom_rises_with_the_match(settings):
    # equal codes lock and give the largest DOM, a wide spread the least
    rng = np.random.default_rng(3)
    spread = rng.standard_normal(25)
    codes = [np.append(np.clip(np.rint(10 + width * spread), 0, 20), 10) for width in (0.0, 2.0, 5.0)]
    dom = kuramoto.score_cases(corner(settings), 4, codes, [16e-9])["dom"][0, 0]
    assert dom[0] > dom[1] > dom[2]


def test_mismatch_draws_are_fixed_and_at_the_measured_spread(settings):
    unit = corner(settings, spread=0.006)
    first, second = unit.mismatch(200), unit.mismatch(200)
    assert np.array_equal(first, second)
    assert not first[0].any()
    assert np.std(first[1:]) == pytest.approx(0.006, rel=0.05)


def test_the_in_phase_start_needs_no_coupling(settings):
    unit = corner(settings)
    theta, _ = unit.start(4, in_phase=True)
    assert kuramoto.order_parameter(theta) == pytest.approx(1.0)


# settings and curves files

def test_settings_refuse_a_missing_section(tmp_path):
    path = tmp_path / "settings.toml"
    path.write_text(kuramoto.SETTINGS.read_text().replace("[detector]", "[detectors]"))
    with pytest.raises(KuramotoError, match=r"\[detector\]"):
        kuramoto.read_settings(path)


@pytest.mark.parametrize("old, new", [
    ("pattern = [5, 5, 4, 4, 4, 4]", "pattern = [5, 5, 4, 4, 4, 3]"),
    ("hold_pf = 1.0", "hold_pf = -1.0"),
    ("standing_ua = 3.0", "standing_ua = 30.0"),
    ("draws = 8", "draws = 8.5"),
    ("couplings = [1, 2, 3, 4, 5, 6, 7]", "couplings = [1, 8]"),
    ("step_ps = 2", 'step_ps = "2"'),
])
def test_settings_refuse_bad_values(tmp_path, old, new):
    text = kuramoto.SETTINGS.read_text()
    assert old in text
    path = tmp_path / "settings.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(KuramotoError):
        kuramoto.read_settings(path)


def test_settings_refuse_garbled_and_missing_files(tmp_path):
    (tmp_path / "bad.toml").write_text("[model\nstep_ps = 2\n")
    with pytest.raises(KuramotoError):
        kuramoto.read_settings(tmp_path / "bad.toml")
    with pytest.raises(KuramotoError):
        kuramoto.read_settings(tmp_path / "none.toml")


def curves_file(path, curves, corners=("tt",)):
    lines = []
    for name in corners:
        table = {"spread": curves["spread"], "spread_corner": "tt"}
        for code in kuramoto.COUPLINGS:
            entry = curves[code]
            table[f"cc{code}"] = {
                "k_w0": entry["k_w0"], "transfer_ff": entry["transfer_ff"], "port_ff": entry["port_ff"],
                "codes": [int(code) for code in entry["codes"]], "f_ghz": list(entry["f"] / 1e9),
                "mean_v": list(entry["mean"]), "harmonic_re": entry["harmonics"].real.tolist(),
                "harmonic_im": entry["harmonics"].imag.tolist(), "states": entry["states"],
                "state_phase_deg": list(np.degrees(entry["phase"])), "state_n0_v": list(entry["park"]),
                "state_f_ghz": entry["state_f"] / 1e9,
            }
        kuramoto.write_table(lines, f"corner.{name}", table)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_curves_file_reads_back(tmp_path):
    curves = hand_curves()
    read = kuramoto.read_curves(curves_file(tmp_path / "curves.toml", curves), ("tt",))["tt"]
    assert read[4]["f"] == pytest.approx(curves[4]["f"])
    assert read[4]["phase"] == pytest.approx(curves[4]["phase"])
    assert read[0]["harmonics"] == pytest.approx(curves[0]["harmonics"])


@pytest.mark.parametrize("old, new", [
    ("state_f_ghz = 1.0", "state_f_ghz = 0.0"),
    ("k_w0 = 0.1", "k_w0 = -0.1"),
    ("codes = [0, 10, 20]", "codes = [0, 20, 10]"),
    ("f_ghz = [0.9, 1.0, 1.1]", "f_ghz = [0.9, 1.0]"),
    ("states = [1, 2, 3, 4, 5, 6]", "states = [1, 2, 3, 4, 5, 7]"),
    ("port_ff = 33.4", "port_ff = nan"),
    ("[corner.tt.cc7]", "[corner.tt.cc8]"),
])
def test_curves_file_refuses_bad_values(tmp_path, old, new):
    path = curves_file(tmp_path / "curves.toml", hand_curves())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(KuramotoError):
        kuramoto.read_curves(path, ("tt",))


def test_curves_file_refuses_a_missing_corner_or_file(tmp_path):
    path = curves_file(tmp_path / "curves.toml", hand_curves())
    with pytest.raises(KuramotoError, match="ss"):
        kuramoto.read_curves(path, ("tt", "ss"))
    with pytest.raises(KuramotoError):
        kuramoto.read_curves(tmp_path / "none.toml", ("tt",))


def test_spread_is_read_from_a_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nfreq_spread,"tt, sigma/mean of 40 samples",0.0056,,layout\n')
    assert kuramoto.read_spread(path) == (0.0056, "tt")
    path.write_text("row,where,value,unit,netlist\nrecode,tt,0.01,codes,layout\n")
    with pytest.raises(KuramotoError, match="freq_spread"):
        kuramoto.read_spread(path)
    path.write_text('row,where,value,unit,netlist\nfreq_spread,tt,abc,,layout\n')
    with pytest.raises(KuramotoError):
        kuramoto.read_spread(path)


# committed files and the command

def test_committed_curves_and_choice_read():
    curves = kuramoto.read_curves()
    assert set(curves) == set(kuramoto.CORNERS)
    choice = kuramoto.chosen()
    assert choice["coupling"] in kuramoto.COUPLINGS and choice["sample_ns"] <= 18


def test_score_command_at_tt(capsys):
    kuramoto.main(["score", "--corners", "tt"])
    out = capsys.readouterr().out
    assert "[tt]" in out and "lock_ns = " in out
    assert out.count("dom_case_") == 18
    assert 0 <= float(out.split("\nr2 = ")[1].split()[0]) <= 1


def test_score_command_refuses_a_missing_case_file(tmp_path):
    with pytest.raises(SystemExit, match="caslock kuramoto"):
        kuramoto.main(["score", "--corners", "tt", "--cases", str(tmp_path / "none.toml")])
