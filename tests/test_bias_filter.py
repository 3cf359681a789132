import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from caslock import bias_filter, characterise, size
from caslock.bias_filter import FilterError
from caslock.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TARGETS = ROOT / "targets" / "osc_cell.toml"

R1, C1, R2, C2 = 330.0, 6e-12, 950.0, 2.3e-12
FREQ = 0.9e9


def capacitor(capacitance, freq=FREQ):
    return 2j * math.pi * freq * capacitance


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH, so the second simulation cannot run"
    return path


def run_ngspice(folder, text):
    (folder / "run.sp").write_text(text)
    run = subprocess.run([ngspice(), "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"}, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


# attenuation

def nodal_attenuation(r1, y1, r2, y2):
    # second calculation: the ladder's two nodes solved as a matrix, driven by 1 V at the input
    matrix = np.array([[1 / r1 + y1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r2 + y2]])
    nodes = np.linalg.solve(matrix, np.array([1 / r1, 0]))
    return -20 * math.log10(abs(nodes[1]))


def test_attenuation_against_a_nodal_solve():
    model = bias_filter.attenuation_db(R1, capacitor(C1), R2, capacitor(C2))
    assert model == pytest.approx(nodal_attenuation(R1, capacitor(C1), R2, capacitor(C2)), abs=1e-9)


def test_attenuation_against_ngspice(tmp_path):
    deck = "\n".join([
        "* two-section ladder", "Vin in 0 dc 0 ac 1", f"R1 in f {R1}", f"C1 f 0 {C1}", f"R2 f g {R2}",
        f"C2 g 0 {C2}", ".control", "set wr_singlescale", f"ac lin 1 {FREQ} {FREQ}", "wrdata out.txt v(g)",
        ".endc", ".end", ""])
    run_ngspice(tmp_path, deck)
    table = np.loadtxt(tmp_path / "out.txt", ndmin=2)
    simulated = -20 * math.log10(abs(complex(table[0, 1], table[0, 2])))
    model = bias_filter.attenuation_db(R1, capacitor(C1), R2, capacitor(C2))
    assert model == pytest.approx(simulated, abs=0.01)
    # R1 and R2 swapped with C1 and C2 reads about 0.5 dB apart here, far outside the tolerance
    swapped = bias_filter.attenuation_db(R2, capacitor(C2), R1, capacitor(C1))
    assert abs(swapped - simulated) > 0.2


def test_attenuation_rises_by_40_db_a_decade_above_both_corners():
    low = bias_filter.attenuation_db(R1, capacitor(C1, 1e9), R2, capacitor(C2, 1e9))
    high = bias_filter.attenuation_db(R1, capacitor(C1, 1e10), R2, capacitor(C2, 1e10))
    assert high - low == pytest.approx(40, abs=1.5)


def test_time_constants_against_eigenvalues():
    slow, fast = bias_filter.time_constants(R1, C1, R2, C2)
    conductance = np.array([[1 / R1 + 1 / R2, -1 / R2], [-1 / R2, 1 / R2]])
    rates = np.linalg.eigvals(np.diag([1 / C1, 1 / C2]) @ conductance)
    assert sorted([slow, fast]) == pytest.approx(sorted(1 / rates), rel=1e-9)
    assert slow > fast


# settling on the bias line

def hand_kick(charge=12e-15, rise=0.3e-9, fall=1.5e-9, start=2e-9, stop=40e-9, step=5e-12):
    # a double-exponential current that carries the charge, starting at the step
    time = np.arange(0, stop, step)
    since = np.clip(time - start, 0, None)
    shape = np.where(time >= start, np.exp(-since / fall) - np.exp(-since / rise), 0.0)
    return time, shape * charge / (fall - rise)


LINE = (4400.0, 0.12)
CELL = (R1, C1, R2, C2)


def test_kick_charge_of_the_hand_pulse():
    time, current = hand_kick()
    assert np.trapezoid(current, time) == pytest.approx(12e-15, rel=1e-3)


def test_settling_against_ngspice(tmp_path):
    time, current = hand_kick()
    tolerance = 0.1e-3
    model = bias_filter.predicted_settling(CELL, CELL, LINE, time, current, 2e-9, tolerance)

    # the same line and ladders as an ngspice transient with the kick as a current source
    r1, c1, r2, c2 = CELL
    others = bias_filter.OTHER_CELLS
    points = " ".join(f"{t:.6g} {i:.6g}" for t, i in zip(time[::4], current[::4]))
    deck = [
        "* bias line with the kick", f"Rd d 0 {LINE[0]}", f"Cd d 0 {LINE[1]}p",
        f"Rw d line {bias_filter.WIRE_OHM}",
        f"R1s line fs {r1}", f"C1s fs 0 {c1}", f"R2s fs gs {r2}", f"C2s gs 0 {c2}",
        f"R1r line fr {r1}", f"C1r fr 0 {c1}", f"R2r fr gr {r2}", f"C2r gr 0 {c2}",
        f"R1o line fo {r1 / others}", f"C1o fo 0 {c1 * others}", f"R2o fo go {r2 / others}",
        f"C2o go 0 {c2 * others}",
        f"Ik 0 gs pwl({points})",
        ".control", "set wr_singlescale", "tran 10p 400n 0 10p uic", "wrdata out.txt v(gs) v(gr)",
        ".endc", ".end", ""]
    run_ngspice(tmp_path, "\n".join(deck))
    table = np.loadtxt(tmp_path / "out.txt", ndmin=2)
    error = table[:, 1] - table[:, 2]
    simulated = bias_filter.settle_time(table[:, 0], error, tolerance, 2e-9)
    assert simulated > 5e-9
    assert model == pytest.approx(simulated, rel=0.02)


def test_the_reference_cell_takes_out_the_shared_part():
    time, current = hand_kick()
    conductance, capacitance = bias_filter.line_network(CELL, CELL, *LINE)
    grid, voltages = bias_filter.integrate(conductance, capacitance, time, current)
    # long after the step the stepped and the reference gate sit together on the raised line
    late = grid > 300e-9
    assert np.all(voltages[late, 5] > 1e-6)
    assert np.max(np.abs(bias_filter.stepped_error(grid, voltages)[late])) < 0.05 * voltages[late, 5].min()


def test_a_larger_kick_settles_later_and_a_smaller_sooner():
    times = []
    for charge in (6e-15, 12e-15, 24e-15):
        time, current = hand_kick(charge=charge)
        times.append(bias_filter.predicted_settling(CELL, CELL, LINE, time, current, 2e-9, 0.1e-3))
    assert times[0] < times[1] < times[2]
    # each doubling adds about ln 2 of the slower time constant
    slow, _ = bias_filter.time_constants(*CELL)
    assert times[2] - times[1] == pytest.approx(slow * math.log(2), rel=0.2)


def test_settle_time_just_inside_and_just_outside():
    time = np.linspace(0, 10e-9, 1001)
    error = 1e-3 * np.exp(-time / 2e-9)
    # a first-order decay crosses 0.1 mV at 2 ns ln 10
    assert bias_filter.settle_time(time, error, 0.1e-3, 0) == pytest.approx(2e-9 * math.log(10), rel=1e-3)
    assert bias_filter.settle_time(time, error, 1.01e-3, 0) == 0.0
    assert bias_filter.settle_time(time, error, 0.99e-3, 0) > 0
    with pytest.raises(FilterError, match="still"):
        bias_filter.settle_time(time, error, error[-1] * 0.999, 0)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 10e-9, 1001)
    error = np.where((time > 6e-9) & (time < 7e-9), 0.5e-3, 0.0)
    assert bias_filter.settle_time(time, error, 0.1e-3, 1e-9) == pytest.approx(6e-9, abs=0.02e-9)
    assert bias_filter.settle_time(time, -error, 0.1e-3, 1e-9) == pytest.approx(6e-9, abs=0.02e-9)


@pytest.mark.parametrize("time, error, tolerance, message", [
    ([0, 1e-9], [0, 0], 0, "not positive"),
    ([0, 1e-9], [0], 1e-4, "one error"),
    ([0], [0], 1e-4, "one error"),
])
def test_settle_time_rejects_bad_input(time, error, tolerance, message):
    with pytest.raises(FilterError, match=message):
        bias_filter.settle_time(time, error, tolerance, 0)


@pytest.mark.parametrize("time, current, message", [
    ([0, 2e-9, 1e-9], [0, 1e-6, 0], "rising"),
    ([0, 1e-9], [0, float("nan")], "not finite"),
    ([0], [0], "rising"),
])
def test_integrate_rejects_bad_kicks(time, current, message):
    conductance, capacitance = bias_filter.line_network(CELL, CELL, *LINE)
    with pytest.raises(FilterError, match=message):
        bias_filter.integrate(conductance, capacitance, time, current)


@pytest.mark.parametrize("cell, line, message", [
    ((R1, 0, R2, C2), LINE, "positive"),
    ((R1, C1, R2), LINE, "positive"),
    ((R1, C1, R2, float("nan")), LINE, "positive"),
    (CELL, (0, 0.1), "diode"),
])
def test_line_network_rejects_bad_elements(cell, line, message):
    with pytest.raises(FilterError, match=message):
        bias_filter.line_network(cell, CELL, *line)


# the ladder's sizing on hand-made corners

def hand_rppd(sheet, head=35.0):
    # rppd of a sheet resistance and heads of 35 ohm um
    return {(width, length): sheet * length / width + head / width
            for width in characterise.RPPD_WIDTHS for length in characterise.RPPD_LENGTHS}


def hand_admittance(capacitance):
    freq = np.logspace(6, 10, 81)
    return freq, 2j * np.pi * freq * capacitance


def spec(**changes):
    with TARGETS.open("rb") as handle:
        table = dict(tomllib.load(handle)["filter"])
    table.update(changes)
    return table


# gate area of one capacitor device of the targets
UNIT_AREA = spec()["c1_w"] * spec()["c1_l"] * spec()["c1_ng"]


def hand_corner(sheet=260.0, density=10e-15, gate=2.3e-12, f_low=0.9e9):
    # one gate capacitor device of the targets' geometry
    return {"rppd": hand_rppd(sheet), "unit": hand_admittance(density * UNIT_AREA), "gate": hand_admittance(gate),
            "f_low": f_low}


def test_rppd_resistance_is_linear_in_length():
    table = hand_rppd(260.0)
    assert bias_filter.rppd_resistance(table, 1.0, 3.4) == pytest.approx(260 * 3.4 + 35, rel=1e-9)
    with pytest.raises(FilterError, match="3 um"):
        bias_filter.rppd_resistance(table, 3.0, 2.0)


def test_admittance_outside_the_characterised_span_fails():
    freq, admittance = hand_admittance(1e-12)
    assert bias_filter.capacitance_at(freq, admittance, 1e8) == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(FilterError, match="outside"):
        bias_filter.admittance_at(freq, admittance, 2e10)


def test_sized_ladder_meets_the_target_at_every_corner():
    corners = {"tt": hand_corner(), "ss": hand_corner(sheet=286.0, density=9.4e-15, f_low=0.8e9),
               "ff": hand_corner(sheet=234.0, density=10.6e-15, f_low=1.05e9)}
    ladder, figures, miss = bias_filter.size_ladder(spec(), corners)
    assert miss is None
    assert all(figure["attenuation_db"] >= 40.5 for figure in figures.values())
    assert ladder["c1_count"] * UNIT_AREA <= 600
    # the slower time constant of the plan's example, near 4 ns
    assert 2e0 < max(figure["tau_slow_ns"] for figure in figures.values()) < 6


def limit_of(corners, **changes):
    # the best attenuation at the worst corner that the grid reaches
    with pytest.raises(FilterError) as raised:
        bias_filter.size_ladder(spec(attenuation_min_db=200, **changes), corners)
    return float(str(raised.value).split("reaches ")[1].split(" dB")[0])


def test_a_target_just_inside_is_met_and_just_past_fails():
    corners = {"tt": hand_corner(), "ss": hand_corner(f_low=0.8e9)}
    reach = limit_of(corners, margin_db=0)
    _, figures, miss = bias_filter.size_ladder(spec(attenuation_min_db=reach - 0.1, margin_db=0), corners)
    assert miss is None
    with pytest.raises(FilterError, match=f"reaches {reach:.2f} dB at ss"):
        bias_filter.size_ladder(spec(attenuation_min_db=reach + 0.1, margin_db=0), corners)


def test_an_infeasible_target_names_the_worst_corner_in_both_orders():
    slow = hand_corner(f_low=0.7e9)
    fast = hand_corner(f_low=1.0e9)
    for corners, worst in (({"tt": slow, "ff": fast}, "tt"), ({"tt": fast, "ff": slow}, "ff")):
        with pytest.raises(FilterError, match=f"at {worst}$"):
            bias_filter.size_ladder(spec(attenuation_min_db=120), corners)


def test_the_closest_ladder_is_returned_with_its_miss():
    corners = {"tt": hand_corner()}
    ladder, figures, miss = bias_filter.size_ladder(spec(attenuation_min_db=120), corners, closest_ok=True)
    assert "no ladder" in miss and ladder["c1_count"] >= 1


def test_the_slowest_corner_sets_the_time_constant_in_both_orders():
    quick = hand_corner(sheet=200.0)
    slow = hand_corner(sheet=300.0)
    for corners in ({"tt": quick, "ss": slow}, {"tt": slow, "ss": quick}):
        _, figures, _ = bias_filter.size_ladder(spec(), corners)
        worst = max(figures, key=lambda name: figures[name]["tau_slow_ns"])
        assert corners[worst] is slow


def test_a_larger_area_bound_gives_a_faster_ladder():
    corners = {"tt": hand_corner()}
    _, small, _ = bias_filter.size_ladder(spec(c1_area_max_um2=300), corners)
    _, large, _ = bias_filter.size_ladder(spec(c1_area_max_um2=600), corners)
    assert large["tt"]["tau_slow_ns"] < small["tt"]["tau_slow_ns"]


def test_an_area_bound_below_one_device_fails():
    with pytest.raises(FilterError, match="exceeds the C1 area bound"):
        bias_filter.size_ladder(spec(c1_area_max_um2=30), {"tt": hand_corner()})


# targets and characterisation files

@pytest.mark.parametrize("change, message", [
    ({"rppd_widths": [3.0]}, "not one of the characterised"),
    ({"rppd_widths": []}, "positive widths"),
    ({"coupling_code": 8}, "coupling code"),
    ({"c1_ng": 0}, "positive number of fingers"),
    ({"c1_ng": 2.5}, "wrong type"),
    ({"rppd_length_min": 30.0}, "lies above"),
    ({"attenuation_min_db": -40}, "positive"),
])
def test_bad_filter_targets_fail(tmp_path, change, message):
    text = TARGETS.read_text()
    for key, value in change.items():
        lines = [line for line in text.splitlines() if not line.startswith(f"{key} =")]
        index = lines.index("[filter]")
        lines.insert(index + 1, f"{key} = {value!r}".replace("'", '"'))
        text = "\n".join(lines) + "\n"
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(size.SizeError, match=message):
        size.load_targets(path)


def test_missing_filter_key_fails(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("\n".join(line for line in TARGETS.read_text().splitlines()
                              if not line.startswith("t_su_max_ns")) + "\n")
    with pytest.raises(size.SizeError, match="no key 't_su_max_ns'"):
        size.load_targets(path)


def test_read_rppd_of_a_case():
    table = characterise.read_rppd(CASES / "filter_rppd.txt")
    assert table[(1.0, 10.0)] == pytest.approx(0.05 / 1.91e-05, rel=1e-6)
    assert len(table) == len(characterise.RPPD_WIDTHS) * len(characterise.RPPD_LENGTHS)


@pytest.mark.parametrize("case, message", [
    ("filter_rppd_short.txt", "expected 8"),
    ("filter_rppd_garbled.txt", "cannot read"),
    ("filter_rppd_missing.txt", "cannot read"),
])
def test_bad_rppd_files_fail(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_rppd(CASES / case)


def test_read_kick_of_a_case():
    kick = characterise.read_kick(CASES / "filter_kick", 58, 0)
    # 1.59 uA a mV on 126.6 uA of 58 units
    assert kick["codes_per_mv"] == pytest.approx(1.592e-6 / (126.574e-6 / 58), rel=1e-3)
    assert kick["admittance"][0].imag / (2 * math.pi * 1e6) == pytest.approx(2.24e-12, rel=0.01)
    assert np.trapezoid(kick["current"], kick["time"]) == pytest.approx(12e-15, rel=0.01)


@pytest.mark.parametrize("folder, message", [
    ("filter_kick_flat", "does not rise as its gate falls"),
    ("filter_kick_backwards", "times do not rise"),
    ("filter_kick_missing", "cannot read"),
])
def test_bad_kick_files_fail(folder, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_kick(CASES / folder, 58, 0)


# t_su in the sizing

def hand_data(charge=12e-15, sheet=260.0):
    from caslock.ring import RingModel

    corner = hand_corner(sheet=sheet)
    time, current = hand_kick(charge=charge)
    freq, admittance = corner["gate"]
    kicks = {run: {"codes_per_mv": per_mv, "freq": freq, "admittance": admittance, "time": time,
                   "current": current * sign}
             for run, per_mv, sign in (("up", 0.73, 1), ("down", 1.08, -1))}
    currents = np.array([110e-6, 140e-6, 175e-6])
    bank = RingModel(currents, currents / 150e-15, 0.8 * (currents / 140e-6) ** 0.2)
    return dict(corner, line=LINE, kicks=kicks, bank=bank, level=0.73)


def hand_lines(names):
    current = np.full(21, 147e-6)
    return {name: {"current": current, "freq": np.full(21, 1.18e9)} for name in names}


def test_t_su_follows_the_kick_and_names_the_slowest_corner_in_both_orders():
    corner_list = [{"name": "tt"}, {"name": "ss"}]
    for small, large in (("tt", "ss"), ("ss", "tt")):
        data = {small: hand_data(charge=6e-15), large: hand_data(charge=24e-15)}
        _, predictions = size.size_filter({"filter": spec()}, data, hand_lines(["tt", "ss"]), corner_list,
                                          best=False, misses=[])
        assert predictions[large]["t_su_ns"] > predictions[small]["t_su_ns"]
        # the tolerance is that of the code stepped to
        assert predictions[large]["tolerance_up_mv"] == pytest.approx(0.1 / 1.08)
        assert predictions[large]["kick_up_fc"] == pytest.approx(24, rel=0.01)

        limit = predictions[large]["t_su_ns"]
        size.size_filter({"filter": spec(t_su_max_ns=limit + 0.01)}, data, hand_lines(["tt", "ss"]),
                         corner_list, best=False, misses=[])
        with pytest.raises(size.SizeError, match=f"ns at {large}, the target is"):
            size.size_filter({"filter": spec(t_su_max_ns=limit - 0.01)}, data, hand_lines(["tt", "ss"]),
                             corner_list, best=False, misses=[])
        misses = []
        size.size_filter({"filter": spec(t_su_max_ns=limit - 0.01)}, data, hand_lines(["tt", "ss"]),
                         corner_list, best=True, misses=misses)
        assert len(misses) == 1 and large in misses[0]


def test_read_gate_cap_of_a_case():
    unit = characterise.read_gate_cap(CASES / "filter_gate_cap")
    assert unit["level"] == pytest.approx(0.732282)
    assert bias_filter.capacitance_at(unit["freq"], unit["admittance"]) == pytest.approx(0.4e-12, rel=1e-6)
    assert unit["diode_ohm"] == pytest.approx(4400, rel=1e-3)
    assert unit["diode_pf"] == pytest.approx(0.12, rel=1e-3)


@pytest.mark.parametrize("folder, message", [
    ("filter_gate_cap_negative", "no positive capacitance"),
    ("filter_gate_cap_missing", "cannot read"),
])
def test_bad_gate_cap_files_fail(folder, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_gate_cap(CASES / folder)
