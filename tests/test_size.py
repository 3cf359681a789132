import copy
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
from caslock.schematic import ROOT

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
    # the current over its saturated line is (1.2 - V) / 0.2, which is 0.99 at 0.198 V below VDD
    # and 0.98 at 0.196 V
    assert characterise.knee(drain, current, 1.2, 0.01) == pytest.approx(0.198, abs=1e-6)
    assert characterise.knee(drain, current, 1.2, 0.02) == pytest.approx(0.196, abs=1e-6)


def test_knee_without_leaving_saturation_fails():
    drain = np.arange(0.0, 1.2001, 0.01)
    with pytest.raises(CharacteriseError, match="never leaves"):
        characterise.knee(drain, np.full_like(drain, 2e-6), 1.2, 0.01)


@pytest.mark.parametrize("drop", [0.0, 1.0, -0.01])
def test_knee_at_a_drop_that_is_no_fraction_fails(drop):
    drain = np.arange(0.0, 1.2001, 0.01)
    with pytest.raises(CharacteriseError, match="not a fraction"):
        characterise.knee(drain, np.full_like(drain, 2e-6), 1.2, drop)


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


def test_unit_deck_steers_through_the_switch():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"}
    sizes = size.load_sizes()
    text = characterise.dac_deck(corner, sizes, 17.6e-6)
    assert "mos_ss" in text and ".temp -40" in text and "Iref vg 0 1.76e-05" in text
    assert "XW steer on unit vdd sg13_lv_pmos w=0.4u l=0.13u" in text
    assert "wrdata unit.txt i(Vbase) i(Vsteer)" in text and "dc Vd 0 1.08 0.01" in text


def test_a_ring_without_a_frequency_is_left_out(monkeypatch, tmp_path):
    # the 8 / 8 ring gives no frequency at one corner and is left out; the 4 / 4 ring stays
    wanted = targets()
    wanted["search"]["rings"] = [[4, 4], [8, 8]]
    corners = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}]
    monkeypatch.setattr(size.kit, "run_all", lambda jobs: [tmp_path] * len(jobs))
    calls = iter(range(100))

    def fake_read(path):
        index = next(calls)
        if index == 4:
            raise CharacteriseError("no oscillation")
        current = wanted["search"]["currents_ua"][index % 3] * 1e-6
        return current / (CHARGE * hand_vr(current)), hand_vr(current)
    monkeypatch.setattr(size.characterise, "read_ring", fake_read)
    reports = []
    models = size.characterise_rings(wanted, size.load_sizes(), {}, corners, tmp_path, reports.append)
    assert list(models) == [(4, 4)]
    assert reports == ["ring wn 8 wp 8 left out: tt, 140 uA: no oscillation"]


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


def test_unit_sweep_with_two_columns_fails(tmp_path):
    path = tmp_path / "unit.txt"
    path.write_text("0.0 1e-6\n0.1 1e-6\n")
    with pytest.raises(CharacteriseError, match="3 columns"):
        characterise.read_unit(path)


def test_garbled_unit_sweep_fails(tmp_path):
    path = tmp_path / "unit.txt"
    path.write_text("0.0 1e-6 1e-6\n0.1 garbled 1e-6\n")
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
    assert targets["crossings"]["ss_cold"]["temp"] == -40
    assert targets["compression"]["crossings"] == ["ss_cold"]


@pytest.mark.parametrize("case, message", [
    ("targets_garbled.toml", "not valid TOML"),
    ("targets_missing_section.toml", r"section \[dac\] is missing"),
    ("targets_missing_key.toml", "has no key 'slope_pct'"),
    ("targets_negative.toml", "must be a positive number"),
    ("targets_window.toml", "i10_min_ua lies above"),
    ("targets_rings.toml", "pairs of positive widths"),
    ("targets_knee.toml", "knee_drop_pct must lie below 100"),
    ("targets_r2.toml", "r2_min must lie below 1"),
    ("targets_crossing.toml", "ff_hot has no process"),
    ("targets_compression_crossing.toml", "crossing 'ss_hot' is not in"),
])
def test_bad_targets_fail(case, message):
    with pytest.raises(SizeError, match=message):
        size.load_targets(CASES / case)


@pytest.mark.parametrize("line, message", [
    ("", "has no key 'f10_equal_pct'"),
    ("f10_equal_pct = 0\n", "must be a positive number"),
    ("f10_equal_pct = 'half'\n", "has the wrong type"),
])
def test_bad_equal_band_fails(tmp_path, line, message):
    text = TARGETS.read_text().replace("f10_equal_pct = 0.5\n", line)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(SizeError, match=message):
        size.load_targets(path)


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


def test_cmim_capacitance_against_hand_calculation():
    # 1.5 fF/um2 x 2.04^2 + 0.04 fF/um x 4 x 2.04 = 6.5688 fF
    assert size.cmim_capacitance(2.04) == pytest.approx(6.5688)


@pytest.mark.parametrize("sides", ["[1.13, 2.0]", "[2.0, 1.4]", "[1.4, 1.4]", "[]", '["2"]'])
def test_coupling_sides_must_rise_from_the_least_cmim(tmp_path, sides):
    text = (ROOT / "targets" / "osc_cell.toml").read_text()
    path = tmp_path / "targets.toml"
    path.write_text(text.replace("sides = [1.14, 1.4, 1.7, 2.0, 2.3, 2.6, 3.0, 3.5, 4.0]", f"sides = {sides}"))
    with pytest.raises(SizeError, match="sides must rise"):
        size.load_targets(path)


def test_coupling_sides_from_the_least_cmim_are_taken(tmp_path):
    text = (ROOT / "targets" / "osc_cell.toml").read_text()
    path = tmp_path / "targets.toml"
    path.write_text(text.replace("sides = [1.14, 1.4, 1.7, 2.0, 2.3, 2.6, 3.0, 3.5, 4.0]", "sides = [1.14, 1.15]"))
    assert size.load_targets(path)["coupling"]["sides"] == [1.14, 1.15]


# choice of the ring

CORNERS = ["tt", "ss", "ff"]
HELD = ["tt", "ss", "ff", "ss_cold"]


def bent_line(f10_ghz, squeeze, zigzag=0.0):
    # f = 1 + b c + k c^2 has the fitted slope b + 2 k c over five codes centred on c, so
    # k = b (squeeze - 1) / (36 - 4 squeeze) gives that compression; a zigzag on codes 5 to 15
    # lowers R2 and leaves both ends alone
    codes = dac.CODES
    slope = 0.01
    bend = slope * (squeeze - 1) / (36 - 4 * squeeze)
    line = 1 + slope * codes + bend * codes ** 2
    line = line + zigzag * np.where((codes >= 5) & (codes <= 15), (-1.0) ** codes, 0.0)
    return line / line[10] * f10_ghz * 1e9


def plan(f10, squeeze=None, zigzag=None):
    # f10 by corner; squeeze and zigzag by corner or crossing, 0.9 and none where not given
    squeeze, zigzag = squeeze or {}, zigzag or {}
    lines = {}
    for name in HELD:
        freq = bent_line(f10.get(name, 1.0), squeeze.get(name, 0.9), zigzag.get(name, 0.0))
        lines[name] = {"freq": freq, "vr": np.full(21, 0.8)}
    return {"n0": 70, "iref": 14.4e-6, "lines": lines}


def targets():
    return size.load_targets(TARGETS)


def choose(candidates, best=False):
    return size.choose(targets(), candidates, CORNERS, HELD, best)


def test_bent_line_against_hand_calculation():
    freq = bent_line(1.2, 0.6)
    assert size.line_compression(freq) == pytest.approx(0.6, abs=1e-9)
    assert freq[10] == pytest.approx(1.2e9)
    assert size.line_r2(bent_line(1.2, 1.0)) == pytest.approx(1.0)


@pytest.mark.parametrize("squeeze, passes", [(0.631, True), (0.629, False)])
def test_compression_edge(squeeze, passes):
    # the bound of 0.6 with its margin of 0.03
    candidates = {(6, 6): plan({"tt": 1.2, "ss": 1.0, "ff": 1.3}, {"ss_cold": squeeze})}
    if passes:
        assert choose(candidates) == ((6, 6), [])
    else:
        with pytest.raises(SizeError, match="compression at ss_cold is 0.629 against a least of 0.63"):
            choose(candidates)


def test_r2_edge():
    # a zigzag of 0.0084 on codes 5 to 15 of a straight line gives R2 of 0.99006, one of 0.0085
    # gives 0.98983, with the compression at 1
    straight = {"ss": 1.0}
    assert size.line_r2(bent_line(1.0, 1.0, 0.0084)) > 0.99 > size.line_r2(bent_line(1.0, 1.0, 0.0085))
    assert choose({(6, 6): plan({"tt": 1.2, "ss": 1.0, "ff": 1.3}, straight, {"ss": 0.0084})})[0] == (6, 6)
    with pytest.raises(SizeError, match="R2 at ss is 0.98"):
        choose({(6, 6): plan({"tt": 1.2, "ss": 1.0, "ff": 1.3}, straight, {"ss": 0.0085})})


@pytest.mark.parametrize("ss, ff, winner", [(1.0, 1.1, (8, 8)), (1.1, 1.0, (4, 4))])
def test_fastest_slowest_corner_wins_in_both_orders(ss, ff, winner):
    # (4, 4) is slowest at ss and (8, 8) at ff, at 1.05 GHz against the other's ss or ff
    first = plan({"tt": 1.2, "ss": ss, "ff": 1.3})
    second = plan({"tt": 1.2, "ss": 1.05, "ff": ff})
    for candidates in ({(4, 4): first, (8, 8): second}, {(8, 8): second, (4, 4): first}):
        assert choose(candidates)[0] == winner


@pytest.mark.parametrize("faster, winner", [(1.0050, (6, 6)), (1.0051, (5, 7.5))])
def test_rings_within_the_equal_band_take_the_least_gate_width_in_both_orders(faster, winner):
    # f10_equal_pct of 0.5: 1.0 GHz lies within 0.5% of 1.0050 GHz (0.9950 x 1.0050 = 0.99998)
    # and not of 1.0051 GHz (1.000075); (6, 6) has 12 um of gate against 12.5 um
    narrow = plan({"tt": 1.2, "ss": 1.0, "ff": 1.3})
    wide = plan({"tt": 1.2, "ss": faster, "ff": 1.3})
    for candidates in ({(6, 6): narrow, (5, 7.5): wide}, {(5, 7.5): wide, (6, 6): narrow}):
        assert choose(candidates)[0] == winner


def test_equal_rings_of_one_gate_width_take_the_faster_in_both_orders():
    first = plan({"tt": 1.2, "ss": 1.0, "ff": 1.3})
    second = plan({"tt": 1.2, "ss": 1.002, "ff": 1.3})
    for candidates in ({(4, 8): first, (6, 6): second}, {(6, 6): second, (4, 8): first}):
        assert choose(candidates)[0] == (6, 6)


def test_a_ring_that_misses_a_bound_is_not_equal_to_the_fastest():
    # the narrow ring lies within the band but misses the compression at ss_cold
    narrow = plan({"tt": 1.2, "ss": 1.0, "ff": 1.3}, {"ss_cold": 0.629})
    wide = plan({"tt": 1.2, "ss": 1.002, "ff": 1.3})
    assert choose({(4, 4): narrow, (8, 8): wide})[0] == (8, 8)


def test_infeasible_names_the_binding_constraint():
    candidates = {(4, 4): plan({"tt": 1.3, "ss": 1.1, "ff": 1.4}, {"ss": 0.3, "ss_cold": 0.2}),
                  (8, 8): plan({"tt": 1.1, "ss": 0.95, "ff": 1.2}, {"ss": 0.5, "ss_cold": 0.4})}
    with pytest.raises(SizeError, match=r"compression ss_cold: best the compression at ss_cold is 0.400 .*"
                                        r"\(wn 8, wp 8\)"):
        choose(candidates)


def test_best_takes_the_least_miss_in_both_orders():
    closer = plan({"tt": 1.1, "ss": 1.02, "ff": 1.2}, {"ss_cold": 0.55})
    farther = plan({"tt": 1.3, "ss": 1.2, "ff": 1.4}, {"ss_cold": 0.4})
    for candidates in ({(6, 6): closer, (4, 4): farther}, {(4, 4): farther, (6, 6): closer}):
        chosen, misses = choose(candidates, best=True)
        assert chosen == (6, 6)
        assert any("0.550" in miss for miss in misses)


@pytest.mark.parametrize("slow, chosen", [(1.001, (8, 8)), (0.999, (4, 4))])
def test_best_keeps_the_least_frequency(slow, chosen):
    candidates = {(8, 8): plan({"tt": 1.2, "ss": slow, "ff": 1.3}, {"ss_cold": 0.55}),
                  (4, 4): plan({"tt": 1.4, "ss": 1.2, "ff": 1.5}, {"ss_cold": 0.3})}
    assert choose(candidates, best=True)[0] == chosen


def test_best_without_the_least_frequency_fails():
    candidates = {(8, 8): plan({"tt": 1.1, "ss": 0.95, "ff": 1.2}, {"ss_cold": 0.5})}
    with pytest.raises(SizeError, match="the fastest reaches 0.950 GHz"):
        choose(candidates, best=True)


def test_window_currents_from_the_top():
    wanted = targets()
    wanted["dac"].update(i10_min_ua=130, i10_max_ua=150, i10_step_ua=7.5)
    assert np.allclose(size.window_currents(wanted), [150e-6, 142.5e-6, 135e-6, 130e-6])
    wanted["dac"]["i10_step_ua"] = 10
    assert np.allclose(size.window_currents(wanted), [150e-6, 140e-6, 130e-6])


@pytest.mark.parametrize("edge, taken", [(0.631, 150e-6), (0.629, 147.5e-6)])
def test_plan_takes_the_highest_current_that_holds(monkeypatch, edge, taken):
    # the compression at ss_cold rises by 0.01 for every 2.5 uA less; at 150 uA it is the edge
    def fake_line(targets, models, units, tt, names, i10):
        squeeze = edge + (150e-6 - i10) / 2.5e-6 * 0.01
        result = plan({"tt": 1.2, "ss": 1.0, "ff": 1.3}, {"ss_cold": squeeze})
        result["i10"] = i10
        return result
    monkeypatch.setattr(size, "line_at", fake_line)
    assert size.plan_candidate(targets(), {}, {}, "tt", HELD, HELD)["i10"] == pytest.approx(taken)


def test_plan_without_a_current_that_holds_keeps_the_lowest(monkeypatch):
    def fake_line(targets, models, units, tt, names, i10):
        result = plan({"tt": 1.2, "ss": 1.0, "ff": 1.3}, {"ss_cold": 0.3})
        result["i10"] = i10
        return result
    monkeypatch.setattr(size, "line_at", fake_line)
    assert size.plan_candidate(targets(), {}, {}, "tt", HELD, HELD)["i10"] == pytest.approx(130e-6)


# written files

def test_sizes_round_trip(tmp_path):
    sizes = size.load_sizes(array=False)
    sizes["ring"]["wp"] = 7.5
    path = tmp_path / "sizes.toml"
    size.write_sizes(sizes, path, "python3 -m caslock size targets/osc_cell.toml", ["a miss"])
    text = path.read_text()
    assert text.startswith("# Written by `python3 -m caslock size targets/osc_cell.toml`")
    assert "#   a miss" in text
    assert size.load_sizes(path, array=False) == sizes
    assert "wn = 2.0\n" in text


def test_sizing_keeps_the_dom_choice(tmp_path):
    path = tmp_path / "sizes.toml"
    sizes = size.load_sizes(array=False)
    size.write_sizes(sizes, path, "python3 -m caslock size targets/osc_cell.toml", [])
    choice = (f"{size.DOM_MARK} `python3 -m caslock kuramoto study`; do not edit by hand, rerun it.\n"
              "[dom]\ncoupling = 3\nscale = 2.5\nsample_ns = 18\n\n[dom.tt]\nr2 = 0.9\n")
    path.write_text(path.read_text() + "\n" + choice)
    sizes["ring"]["wp"] = 7.5
    size.write_sizes(sizes, path, "python3 -m caslock size targets/osc_cell.toml", [])
    text = path.read_text()
    assert text.endswith(choice)
    assert text.count("\n[dom]\n") == 1
    assert size.load_sizes(path, array=False) == sizes


def test_sizing_keeps_the_array_block_after_the_dom_choice(tmp_path):
    # a sizing run keeps both blocks, in their order, and writes neither into its own part
    path = tmp_path / "sizes.toml"
    whole = size.load_sizes()
    sizes = size.load_sizes(array=False)
    size.write_sizes(sizes, path, "python3 -m caslock size targets/osc_cell.toml", [])
    blocks = (f"{size.DOM_MARK} `python3 -m caslock kuramoto study`; do not edit by hand, rerun it.\n"
              "[dom]\ncoupling = 3\n\n"
              "# [averager] written by `python3 -m caslock array`; do not edit by hand, rerun it.\n"
              "[averager]\nr_w = 1\nr_l = 10.76\nw_switch = 2\n\n[placement]\nlock_states = "
              + str(whole["placement"]["lock_states"]) + "\n")
    path.write_text(path.read_text() + "\n" + blocks)
    size.write_sizes(whole, path, "python3 -m caslock size targets/osc_cell.toml", [])
    text = path.read_text()
    assert text.endswith(blocks)
    assert text.count("\n[averager]\n") == 1 and text.count("\n[placement]\n") == 1
    assert size.load_sizes(path)["averager"] == {"r_w": 1.0, "r_l": 10.76, "w_switch": 2.0}


def test_predictions_read_by_the_bench(tmp_path):
    from caslock.measure import read_prediction
    figures = {"f10_ghz": 1.19, "slope_pct": 1.002, "r2": 0.9996, "compression": 0.9, "vr_code20": 0.88}
    predictions = {"tt": figures, "ss": dict(figures, f10_ghz=1.04, slope_pct=0.77),
                   "ss_cold": dict(figures, process="ss", vdd=1.08, temp=-40.0, f10_ghz=0.95)}
    summary = {"misses": [], "ring": (5, 7.5), "seconds": 1.0, "n0": 58, "corners": ["tt", "ss"],
               "candidates": {}, "held": []}
    path = tmp_path / "predictions.toml"
    size.write_predictions(predictions, summary, path, "caslock size")
    text = path.read_text()
    assert "[corner.ss]" in text and "[crossing.ss_cold]" in text and 'process = "ss"' in text
    assert "candidates" not in text
    assert read_prediction(path, "ss")["f10_ghz"] == 1.04
    assert read_prediction(path, "tt")["slope_pct"] == 1.002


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


# the line at one code-10 current

@pytest.mark.parametrize("i10", [130e-6, 150e-6])
def test_line_at_holds_the_current(i10):
    # flat units: iref scales so that N0 + 10 units carry the code-10 current exactly
    ring = hand_ring()
    plan = size.line_at(targets(), {"tt": ring, "ss": ring}, {"tt": (flat_unit(), {}), "ss": (flat_unit(), {})},
                        "tt", ["tt", "ss"], i10)
    assert plan["lines"]["tt"]["current"][10] == pytest.approx(i10, rel=1e-6)
    assert abs(plan["n0"] - 70) <= 2
    assert plan["iref"] == pytest.approx(14.4e-6 * i10 / ((plan["n0"] + 10) * 1.8e-6), rel=1e-9)


def test_line_at_counts_the_steered_units():
    # steered units at half the base current: 10 of them carry what 5 base units carry
    ring = hand_ring()
    drain = np.linspace(0.0, 1.2, 121)
    unit = UnitCurve(drain, np.full_like(drain, 1.8e-6), 14.4e-6, np.full_like(drain, 0.9e-6))
    plan = size.line_at(targets(), {"tt": ring}, {"tt": (unit, {})}, "tt", ["tt"], 140e-6)
    assert plan["iref"] == pytest.approx(14.4e-6 * 140e-6 / ((plan["n0"] + 5) * 1.8e-6), rel=1e-9)
    line = plan["lines"]["tt"]
    assert line["current"][20] - line["current"][10] == pytest.approx(10 * 0.9e-6 * plan["iref"] / 14.4e-6, rel=1e-6)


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


def parking_case(widths_at):
    # one corner and one crossing; the square-law diode sits at 0.4 + sqrt(I / (50 uA W)),
    # and vr at each is what widths_at gives for codes 0 and 20
    wanted = targets()
    wanted["parking"]["codes"] = [0, 20]
    lines, diodes = {}, {}
    for name, width in widths_at.items():
        current = np.array([25e-6] * 21)
        level = 0.4 + math.sqrt(25e-6 / (50e-6 * width))
        lines[name] = {"current": current, "vr": np.full(21, level)}
        diodes[name] = diode_set(1.2)
    return wanted, lines, diodes


def test_parking_held_at_corner_and_crossing():
    wanted, lines, diodes = parking_case({"tt": 2.0, "cold": 2.0})
    width, length, errors, misses = size.choose_parking(wanted, lines, diodes, ["tt"], ["tt", "cold"])
    assert width == pytest.approx(2.0) and misses == []


@pytest.mark.parametrize("order", [("tt", "cold"), ("cold", "tt")])
def test_parking_missed_at_a_crossing_keeps_the_corners(order):
    # the crossing wants a 1 um diode and the corner a 2 um one: the corner's is kept, and the
    # crossing's miss is named with the best over both
    wanted, lines, diodes = parking_case({name: {"tt": 2.0, "cold": 1.0}[name] for name in order})
    width, length, errors, misses = size.choose_parking(wanted, lines, diodes, ["tt"], list(order))
    assert width == pytest.approx(2.0)
    assert max(abs(value) for value in errors["tt"]) < 0.5
    assert any("at cold" in miss for miss in misses) and not any("at tt" in miss for miss in misses)
    assert misses[0].startswith("no parking diode holds vr within 1%")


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


def test_dump_level_at_its_own_node():
    # units that give 2 uA x (1.2 - V) / 0.4 each: 31 of them against the 4 um diode,
    # 200 uA (V - 0.4)^2 = 155 uA (1.2 - V), so x = V - 0.4 solves 200 x^2 + 155 x - 124 = 0,
    # x = 0.49008 and V = 0.8901; the units' current at a vr of 0.8 V would give 0.9568 V
    voltage, curves = diode_set(1.2)
    drain = np.linspace(0.0, 1.2, 1201)
    unit = UnitCurve(drain, 2e-6 * (1.2 - drain) / 0.4, 14.4e-6)
    level = size.dump_level(voltage, curves, unit, 4.0, 0.5, 31)
    assert level == pytest.approx(0.8901, abs=1e-3)


def test_dump_level_without_a_crossing_fails():
    voltage, curves = diode_set(1.2)
    drain = np.linspace(0.0, 1.2, 121)
    unit = UnitCurve(drain, np.full_like(drain, 1e-3), 14.4e-6)
    with pytest.raises(SizeError, match="finds no level for 31 units"):
        size.dump_level(voltage, curves, unit, 0.5, 0.5, 31)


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


def passes_of(monkeypatch, moves, best=False):
    # a stand-in pass that moves the ring's wn by the next of `moves` (0 leaves it) and counts
    calls = []

    def fake_pass(targets, sizes, wiring, limits, cache, best, report):
        result = copy.deepcopy(sizes)
        result["ring"]["wn"] = sizes["ring"]["wn"] + moves[len(calls)]
        calls.append(sizes["ring"]["wn"])
        return result, {}, {"misses": []}

    monkeypatch.setattr(size, "size_pass", fake_pass)
    sizes, _, summary = size.size(TARGETS, best=best, report=lambda text: None)
    return calls, sizes, summary


def test_a_pass_that_writes_back_what_it_read_ends_the_sizing(monkeypatch):
    calls, sizes, summary = passes_of(monkeypatch, [0.0, 1.0])
    assert len(calls) == 1 and summary["passes"] == 1


def test_a_moved_size_runs_the_search_again_on_the_new_sizes(monkeypatch):
    calls, sizes, summary = passes_of(monkeypatch, [-1.0, 0.0, 0.0])
    assert summary["passes"] == 2
    assert calls[1] == calls[0] - 1.0 and sizes["ring"]["wn"] == calls[1]


def test_a_sizing_that_does_not_settle_fails(monkeypatch):
    with pytest.raises(SizeError, match="did not settle in 3 passes; the last moved ring.wn"):
        passes_of(monkeypatch, [0.5, -0.5, 0.5])


def test_best_writes_a_sizing_that_does_not_settle_as_a_miss(monkeypatch):
    calls, sizes, summary = passes_of(monkeypatch, [0.5, -0.5, 0.5], best=True)
    assert len(calls) == 3
    assert summary["misses"] == [summary["misses"][0]] and "did not settle" in summary["misses"][0]


def test_moved_names_every_changed_value_in_both_directions():
    before = {"ring": {"wn": 6.0, "wp": 6.0}, "bank": {"c_unit_side": 2.04}}
    after = {"ring": {"wn": 5.0, "wp": 6.0}, "bank": {"c_unit_side": 2.04, "new": 1}}
    assert size.moved(before, after) == ["bank.new none -> 1", "ring.wn 6.0 -> 5.0"]
    assert size.moved(after, before) == ["bank.new 1 -> none", "ring.wn 5.0 -> 6.0"]
    assert size.moved(before, copy.deepcopy(before)) == []


def test_crossing_named_like_a_corner_fails():
    wanted = targets()
    wanted["crossings"]["ss"] = wanted["crossings"]["ss_cold"]
    with pytest.raises(SizeError, match="has the name of a corner"):
        size.corner_set(wanted, size.kit.LIMITS)
