import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from caslock import characterise, dac, size
from caslock.characterise import CharacteriseError
from caslock.dac import DacError, UnitCurve
from caslock.ring import RingError, RingModel
from caslock.size import SizeError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TARGETS = ROOT / "targets" / "osc_cell.toml"

# a ring whose vr goes as 0.5 V (I / 100 uA)^0.2 and which moves 30 fF a cycle for each volt
CHARGE = 30e-15


def hand_vr(current):
    return 0.5 * (current / 100e-6) ** 0.2


def hand_ring(currents=(100e-6, 140e-6, 180e-6)):
    currents = np.array(currents)
    vr = hand_vr(currents)
    return RingModel(currents, currents / (CHARGE * vr), vr)


# ring model

def test_ring_model_against_hand_calculation():
    ring = hand_ring()
    # f = I / (C vr): 140 uA / (30 fF x 0.5 V x 1.4^0.2) = 8.726 GHz
    assert ring.frequency(140e-6) == pytest.approx(140e-6 / (30e-15 * 0.5 * 1.4 ** 0.2), rel=1e-6)
    assert ring.frequency(140e-6) / 1e9 == pytest.approx(8.726, rel=1e-4)
    assert ring.exponent(140e-6) == pytest.approx(0.8, abs=1e-6)
    assert ring.residual_pct() < 1e-6
    assert ring.current_for(ring.frequency(123e-6)) == pytest.approx(123e-6, rel=1e-6)


def test_ring_model_order_of_points_does_not_matter():
    currents = np.array([180e-6, 100e-6, 140e-6])
    vr = hand_vr(currents)
    ring = RingModel(currents, currents / (CHARGE * vr), vr)
    assert ring.frequency(120e-6) == pytest.approx(hand_ring().frequency(120e-6), rel=1e-9)


@pytest.mark.parametrize("points, message", [
    (([1e-4, 2e-4], [1e9, 2e9], [0.8, 0.9]), "at least three"),
    (([1e-4, 2e-4, 3e-4], [1e9, 0, 2e9], [0.8, 0.9, 1.0]), "positive"),
    (([1e-4, 2e-4, 3e-4], [1e9, float("nan"), 2e9], [0.8, 0.9, 1.0]), "not finite"),
    (([1e-4, 1e-4, 3e-4], [1e9, 1.5e9, 2e9], [0.8, 0.9, 1.0]), "repeat"),
])
def test_ring_model_rejects_bad_points(points, message):
    with pytest.raises(RingError, match=message):
        RingModel(*points)


def test_current_outside_reach_is_none():
    assert hand_ring().current_for(1e15) is None


# dac

def flat_unit(current=1.8e-6, iref=14.4e-6):
    drain = np.linspace(0.0, 1.2, 121)
    return UnitCurve(drain, np.full_like(drain, current), iref)


def test_base_units_from_the_exponent():
    # an exponent of 0.8 and 1% a code: 0.8 / 0.01 - 10 = 70 units
    assert dac.base_units(hand_ring(), 140e-6, 1.0) == 70
    assert dac.base_units(hand_ring(), 140e-6, 3.0) == 17


def test_code_line_slope_against_exponent():
    line = dac.code_line(hand_ring(), flat_unit(), 70)
    # the fitted slope of I^0.8 over codes 0..20 lies within a few % of the exponent rule
    assert line["slope_pct"] == pytest.approx(1.0, rel=0.02)
    assert line["current"][10] == pytest.approx(80 * 1.8e-6)
    assert line["vr"][10] == pytest.approx(hand_vr(80 * 1.8e-6), rel=1e-6)


def test_code_line_scales_with_iref():
    half = dac.code_line(hand_ring(), flat_unit(), 70, iref=7.2e-6)
    assert half["current"][10] == pytest.approx(40 * 1.8e-6)


def test_unit_outside_sweep_fails():
    with pytest.raises(DacError, match="outside"):
        flat_unit().at(1.3)


def test_mismatch_against_hand_calculation():
    # 80 units of 2.4% each, averaged: 2.4 / sqrt(80) = 0.268%, times an exponent of 0.8
    assert dac.mismatch_pct(2.4, 80, 0.8) == pytest.approx(0.8 * 2.4 / math.sqrt(80))
    assert dac.unit_area_scale(2.4, 80, 0.8, 0.1073) == pytest.approx(4.0, rel=1e-3)


def test_no_mismatch_budget_fails():
    with pytest.raises(DacError, match="no share"):
        dac.unit_area_scale(2.4, 80, 0.8, 0.0)


def test_knee_of_a_unit():
    # saturated at 2 uA with a small slope, then linear within 0.2 V of VDD
    drain = np.arange(0.0, 1.2001, 0.01)
    saturated = 2e-6 * (1 - 0.02 * (drain - 0.6))
    current = np.where(drain > 1.0, saturated * (1.2 - drain) / 0.2, saturated)
    headroom = characterise.knee(drain, current, 1.2)
    assert 0.185 <= headroom <= 0.2


def test_knee_without_leaving_saturation_fails():
    drain = np.arange(0.0, 1.2001, 0.01)
    with pytest.raises(CharacteriseError, match="never leaves"):
        characterise.knee(drain, np.full_like(drain, 2e-6), 1.2)


# characterisation decks and files

def test_fingers_follow_the_extraction():
    # osc_cell's extraction: a 3 um finger has 0.57 pF um2 and 3.38 um on its inner side,
    # 1.02 and 6.68 on its outer side; a single 2 um device 0.68 and 4.68 on both
    first, second = characterise.fingers_of(6.0, 2)
    assert first[:3] == pytest.approx((3.0, 0.57, 3.38))
    assert first[3:] == pytest.approx((1.02, 6.68))
    assert second == pytest.approx(first)
    assert characterise.fingers_of(2.0, 1)[0] == pytest.approx((2.0, 0.68, 4.68, 0.68, 4.68))
    assert characterise.fingers_of(0.15, 1)[0] == pytest.approx((0.15, 0.1005, 1.34, 0.1005, 1.34))


def test_ring_deck_holds_the_corner_and_loads():
    corner = {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs"}
    sizes = size.load_sizes()
    text = characterise.ring_deck(corner, sizes, {("n_0", "vss"): 8.6}, 140e-6)
    assert "mos_ss" in text and ".temp 125" in text and "Iring vdd vr 0.00014" in text
    assert "Cw0 n_0 vss 8.6e-15" in text and "pre_layout=0" in text
    assert text.count("cap_cmim") == 8
    assert "seed" not in text
    assert ".option seed=7" in characterise.ring_deck(corner, sizes, {}, 140e-6, seed=7)


def test_read_wiring_of_an_extraction(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell a b\nC1 n_0 vss 1e-15\nC2 n_0 codeb_1 2e-15\n"
                    "C3 vss n_0 0.5e-15\nC4 codeb_1 codeb_2 3e-15\nX1 n_0 o_0 vss vss sg13_lv_nmos\n.ends\n")
    assert characterise.read_wiring(path) == {("n_0", "vss"): pytest.approx(3.5)}


def test_read_wiring_garbled_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("C1 n_0 vss lots\n")
    with pytest.raises(CharacteriseError, match="cannot read the capacitor"):
        characterise.read_wiring(path)


def test_read_wiring_missing_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_wiring(tmp_path / "none.spice")


def test_missing_ring_run_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read|no such"):
        characterise.read_ring(tmp_path / "ring.txt")


def test_garbled_unit_sweep_fails(tmp_path):
    path = tmp_path / "unit.txt"
    path.write_text("0.0 1e-6\n0.1 garbled\n")
    with pytest.raises(CharacteriseError, match="not a table"):
        characterise.read_unit(path)


def test_diode_sweep_with_missing_columns_fails(tmp_path):
    path = tmp_path / "diodes.txt"
    path.write_text("0.3 1e-6 1e-6\n0.4 2e-6 2e-6\n")
    with pytest.raises(CharacteriseError, match="columns"):
        characterise.read_diodes(path)


def test_unit_currents_need_two(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text("i(v0) = 1.8e-06\n")
    with pytest.raises(CharacteriseError, match="fewer than two"):
        characterise.read_units(path)


# targets and wiring files

def test_targets_of_the_cell_load():
    targets = size.load_targets(TARGETS)
    assert targets["headroom"]["crossing"]["temp"] == -40


@pytest.mark.parametrize("case, message", [
    ("targets_garbled.toml", "not valid TOML"),
    ("targets_missing_section.toml", r"section \[dac\] is missing"),
    ("targets_missing_key.toml", "has no key 'slope_pct'"),
    ("targets_negative.toml", "must be a positive number"),
    ("targets_window.toml", "i10_min_ua lies above"),
    ("targets_rings.toml", "pairs of positive widths"),
])
def test_bad_targets_fail(case, message):
    with pytest.raises(SizeError, match=message):
        size.load_targets(CASES / case)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizeError, match="cannot read"):
        size.load_targets(tmp_path / "none.toml")


def test_wiring_round_trip(tmp_path):
    extracted = tmp_path / "cell.spice"
    extracted.write_text("C1 n_0 vss 1e-15\nC2 o_0 n_1 2.5e-15\n")
    path = size.write_wiring(extracted, tmp_path / "wiring.toml")
    assert size.load_wiring(path) == {("n_0", "vss"): 1.0, ("n_1", "o_0"): 2.5}
    assert path.read_text().startswith("# Written by `python3 -m caslock wiring`")


@pytest.mark.parametrize("text, message", [
    ("[wiring]\n\"n_0\" = 1.0\n", "not two nets"),
    ("[wiring]\n\"n_0 vss\" = -1.0\n", "not two nets"),
    ("[other]\n", "no \\[wiring\\] table"),
    ("[wiring\n", "not valid TOML"),
])
def test_bad_wiring_fails(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(SizeError, match=message):
        size.load_wiring(path)


def test_cmim_side_against_hand_calculation():
    # 1.5 fF/um2 x 2.26^2 + 0.04 fF/um x 4 x 2.26 = 8.02 fF, and 2.25 um gives 7.95 fF
    assert size.cmim_side(8.0) == pytest.approx(2.26)


# choice of the ring

CORNERS = ["tt", "ss", "ff"]


def plan(f10, vr20_crossing):
    lines = {name: {"freq": np.full(21, value * 1e9), "vr": np.full(21, 0.8)} for name, value in f10.items()}
    lines["ss_cold"] = {"freq": np.full(21, 1e9), "vr": np.full(21, vr20_crossing)}
    return {"n0": 70, "iref": 14.4e-6, "lines": lines}


def targets():
    return size.load_targets(TARGETS)


@pytest.mark.parametrize("slow, passes", [(1.301, True), (1.299, False)])
def test_frequency_floor_edge(slow, passes):
    candidates = {(6, 6): plan({"tt": 1.5, "ss": slow, "ff": 1.7}, 0.85)}
    if passes:
        assert size.choose(targets(), candidates, CORNERS, "ss_cold", best=False) == ((6, 6), [])
    else:
        with pytest.raises(SizeError, match=r"f\(10\) at ss is 1.299 GHz"):
            size.choose(targets(), candidates, CORNERS, "ss_cold", best=False)


@pytest.mark.parametrize("vr20, passes", [(0.879, True), (0.881, False)])
def test_vr_ceiling_edge(vr20, passes):
    candidates = {(6, 6): plan({"tt": 1.5, "ss": 1.35, "ff": 1.7}, vr20)}
    if passes:
        assert size.choose(targets(), candidates, CORNERS, "ss_cold", best=False)[0] == (6, 6)
    else:
        with pytest.raises(SizeError, match="ceiling of 0.88 V"):
            size.choose(targets(), candidates, CORNERS, "ss_cold", best=False)


@pytest.mark.parametrize("ss, ff, slowest", [(1.2, 1.25, "ss"), (1.25, 1.2, "ff")])
def test_slowest_corner_in_both_orders(ss, ff, slowest):
    candidates = {(6, 6): plan({"tt": 1.5, "ss": ss, "ff": ff}, 0.85)}
    with pytest.raises(SizeError, match=rf"f\(10\) at {slowest} is 1.200 GHz"):
        size.choose(targets(), candidates, CORNERS, "ss_cold", best=False)


def test_infeasible_target_names_the_binding_constraint():
    # a 5 GHz floor: no ring reaches it, and the error gives the best frequency of the search
    wanted = targets()
    wanted["frequency"]["f10_floor_ghz"] = 5.0
    candidates = {(4, 4): plan({"tt": 1.6, "ss": 1.4, "ff": 1.8}, 0.87),
                  (8, 8): plan({"tt": 1.3, "ss": 1.1, "ff": 1.5}, 0.84)}
    with pytest.raises(SizeError, match=r"best f\(10\) at ss is 1.400 GHz .*\(wn 4, wp 4\)"):
        size.choose(wanted, candidates, CORNERS, "ss_cold", best=False)


def test_best_takes_the_least_vr_excess_in_both_orders():
    lower = plan({"tt": 1.3, "ss": 1.05, "ff": 1.4}, 0.90)
    higher = plan({"tt": 1.4, "ss": 1.27, "ff": 1.5}, 0.95)
    for candidates in ({(6, 6): lower, (4, 4): higher}, {(4, 4): higher, (6, 6): lower}):
        chosen, misses = size.choose(targets(), candidates, CORNERS, "ss_cold", best=True)
        assert chosen == (6, 6)
        assert len(misses) == 2 and "0.900 V" in misses[1]


@pytest.mark.parametrize("slow, chosen", [(1.001, (8, 8)), (0.999, (4, 4))])
def test_best_keeps_the_least_frequency(slow, chosen):
    candidates = {(8, 8): plan({"tt": 1.2, "ss": slow, "ff": 1.3}, 0.90),
                  (4, 4): plan({"tt": 1.4, "ss": 1.2, "ff": 1.5}, 0.95)}
    assert size.choose(targets(), candidates, CORNERS, "ss_cold", best=True)[0] == chosen


def test_best_without_the_least_frequency_fails():
    candidates = {(8, 8): plan({"tt": 1.1, "ss": 0.95, "ff": 1.2}, 0.90)}
    with pytest.raises(SizeError, match="the fastest reaches 0.950 GHz"):
        size.choose(targets(), candidates, CORNERS, "ss_cold", best=True)


def test_feasible_ring_nearest_the_aim_wins_in_both_orders():
    near = plan({"tt": 1.45, "ss": 1.32, "ff": 1.6}, 0.85)
    far = plan({"tt": 1.7, "ss": 1.5, "ff": 1.9}, 0.87)
    for candidates in ({(4, 4): far, (6, 6): near}, {(6, 6): near, (4, 4): far}):
        assert size.choose(targets(), candidates, CORNERS, "ss_cold", best=False) == ((6, 6), [])


# written files

def test_sizes_round_trip(tmp_path):
    sizes = size.load_sizes()
    sizes["ring"]["wp"] = 7.5
    path = tmp_path / "sizes.toml"
    size.write_sizes(sizes, path, "python3 -m caslock size targets/osc_cell.toml", ["a miss"])
    text = path.read_text()
    assert text.startswith("# Written by `python3 -m caslock size targets/osc_cell.toml`")
    assert "#   a miss" in text
    assert size.load_sizes(path) == sizes
    assert "wn = 2.0\n" in text


def test_predictions_read_by_the_bench(tmp_path):
    from caslock.measure import read_prediction
    predictions = {"tt": {"f10_ghz": 1.19, "slope_pct": 1.002}, "ss": {"f10_ghz": 1.04, "slope_pct": 0.77}}
    summary = {"misses": [], "ring": (5, 7.5), "seconds": 1.0, "n0": 58}
    path = tmp_path / "predictions.toml"
    size.write_predictions(predictions, {"name": "ss_cold"}, {"vr_code20": 0.98}, summary, path, "caslock size")
    assert read_prediction(path, "ss") == {"f10_ghz": 1.04, "slope_pct": 0.77}
    assert read_prediction(path, "tt")["f10_ghz"] == 1.19


def test_line_r2_of_a_straight_and_a_bent_line():
    assert size.line_r2(1e9 + 1e7 * dac.CODES) == pytest.approx(1.0)
    bent = 1e9 + 1e7 * np.minimum(dac.CODES, 10)
    assert size.line_r2(bent) < 0.9


# targets checked after the choice

@pytest.mark.parametrize("error, met", [(0.99, True), (1.01, False)])
def test_parking_limit_edge(error, met):
    misses = []
    check = lambda best: size.require(error <= 1.0, f"parking {error}", best, misses)
    if met:
        check(False)
        assert misses == []
    else:
        with pytest.raises(SizeError, match="parking 1.01"):
            check(False)
        check(True)
        assert misses == ["parking 1.01"]



# mismatch: a ring of 0.3% leaves sqrt(0.7^2 - 0.3^2) = 0.6325% to 80 units at an exponent of 0.8,
# which a unit spread of 0.6325 x sqrt(80) / 0.8 = 7.071% just fills

ALLOWED = math.sqrt(0.7 ** 2 - 0.3 ** 2)
FILLING = ALLOWED * math.sqrt(80) / 0.8


def mismatch_case(unit_sigma, ring_sigma=0.3, best=False):
    sizes = {"dac": {"w_unit": 3.0, "l_unit": 1.0}}
    misses = []
    unit, share = size.size_mismatch(sizes, unit_sigma, ring_sigma, 80, 0.8, 0.7, best, misses)
    return sizes, unit, share, misses


def test_mismatch_budget_against_hand_calculation():
    assert FILLING == pytest.approx(7.071, abs=1e-3)
    sizes, unit, share, _ = mismatch_case(FILLING * 0.99)
    assert sizes["dac"] == {"w_unit": 3.0, "l_unit": 1.0}
    assert share == pytest.approx(0.99 * ALLOWED)


def test_unit_grows_just_past_its_share():
    sizes, unit, share, _ = mismatch_case(FILLING * 1.01)
    assert sizes["dac"]["w_unit"] > 3.0 and sizes["dac"]["l_unit"] > 1.0
    # the unit grows by the square root of the area ratio, about 1%, on a grid of 0.01 um
    assert sizes["dac"]["w_unit"] <= 3.04
    assert ALLOWED * 0.97 < share <= ALLOWED


@pytest.mark.parametrize("ring_sigma, met", [(0.699, True), (0.701, False)])
def test_ring_mismatch_edge(ring_sigma, met):
    if met:
        assert mismatch_case(0.1, ring_sigma)[3] == []
    else:
        with pytest.raises(SizeError, match="the ring alone has 0.70% of frequency mismatch"):
            mismatch_case(0.1, ring_sigma)
        assert len(mismatch_case(0.1, ring_sigma, best=True)[3]) == 1


# the current window at code 10

@pytest.mark.parametrize("wanted_ua, i10_ua", [(149.0, 149.0), (151.0, 150.0), (131.0, 131.0), (129.0, 130.0)])
def test_current_window_edge(wanted_ua, i10_ua):
    ring = hand_ring()
    wanted = targets()
    wanted["frequency"]["f10_ghz"] = ring.frequency(wanted_ua * 1e-6) / 1e9
    plan = size.plan_candidate(wanted, {"tt": ring, "cold": ring}, {"tt": (flat_unit(), 0.2), "cold": (flat_unit(), 0.2)}, "tt",
                               ["tt"], "cold")
    assert plan["lines"]["tt"]["current"][10] == pytest.approx(i10_ua * 1e-6, rel=1e-6)


def diode_set(vdd):
    # square-law diodes: I = 50 uA/um x W (V - 0.4)^2 over the sweep
    voltage = np.arange(0.3, vdd + 1e-9, 0.01)
    curves = {}
    for width in characterise.DIODE_WIDTHS:
        for length in characterise.DIODE_LENGTHS:
            current = 50e-6 * width * np.clip(voltage - 0.4, 0, None) ** 2 + 1e-12 * voltage
            curves[("dump", width, length)] = current
            curves[("parking", width, length)] = current
    return voltage, curves


def dump_case(headroom):
    wanted = targets()
    wanted["dump"]["headroom_min_v"] = headroom
    wanted["dump"]["margin_v"] = 0.0
    corners = [{"name": "tt", "vdd": 1.2}, {"name": "ss", "vdd": 1.08}]
    lines = {name: {"vr": np.full(21, 0.8)} for name in ("tt", "ss")}
    units = {name: (flat_unit(), 0.2) for name in ("tt", "ss")}
    diodes = {"tt": diode_set(1.2), "ss": diode_set(1.08)}
    return size.size_dump(wanted, lines, units, diodes, corners)


def test_dump_against_hand_calculation():
    # 31 units of 1.8 uA at 0.8 V: W = 55.8 uA / (50 uA x 0.16) = 6.98 um, beyond the grid, so the
    # widest diode (4 um) sits nearest vr at 0.4 + sqrt(55.8 / 200) = 0.928 V
    width, length, levels, headroom = dump_case(0.1)
    assert width == pytest.approx(4.0)
    assert levels["tt"][0] == pytest.approx(0.4 + math.sqrt(55.8 / 200), abs=2e-3)
    assert headroom == pytest.approx(1.08 - levels["ss"][0])


@pytest.mark.parametrize("headroom, fits", [(0.150, True), (0.153, False)])
def test_dump_headroom_edge(headroom, fits):
    # the widest diode leaves 1.08 - 0.928 = 0.152 V at ss
    if fits:
        assert dump_case(headroom)[3] >= headroom
    else:
        with pytest.raises(SizeError, match="keeps 0.153 V below VDD"):
            dump_case(headroom)


# command

def test_size_command_without_targets(tmp_path):
    from caslock.__main__ import main
    with pytest.raises(SystemExit) as stop:
        main(["size", str(tmp_path / "none.toml")])
    assert "caslock size" in str(stop.value.code) and "cannot read" in str(stop.value.code)


def test_size_command_with_garbled_targets():
    from caslock.__main__ import main
    with pytest.raises(SystemExit) as stop:
        main(["size", str(CASES / "targets_garbled.toml")])
    assert "not valid TOML" in str(stop.value.code)


def test_size_without_wiring_fails(tmp_path):
    with pytest.raises(SizeError, match="caslock wiring"):
        size.size(TARGETS, wiring_path=tmp_path / "none.toml", cache=tmp_path)


def test_crossing_named_like_a_corner_fails():
    wanted = targets()
    wanted["headroom"]["crossing"]["name"] = "ss"
    with pytest.raises(SizeError, match="has the name of a corner"):
        size.corner_set(wanted, size.kit.LIMITS)
