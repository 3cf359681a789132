import math

import numpy as np
import pytest

from caslock import array, characterise, coupling, kuramoto, schematic, tomlfile
from caslock.measure import LIMITS, PREDICTIONS

ROOT = array.ROOT


def table(head, slope, widths=(1.0,)):
    # an rppd grid of heads and a body growing with length, at the characterised lengths
    return {(width, length): head + slope * length for width in widths for length in characterise.RPPD_LENGTHS}


# the rppd

def test_rppd_length_by_hand():
    # 100 ohm of heads and 250 ohm/um: 2.85 kohm is 11 um
    assert coupling.rppd_length(table(100, 250), 1.0, 2850, 0.01) == pytest.approx(11.0)


@pytest.mark.parametrize("resistance, length", [(2851.2, 11.0), (2853.8, 11.02)])
def test_rppd_length_on_the_grid(resistance, length):
    assert coupling.rppd_length(table(100, 250), 1.0, resistance, 0.01) == pytest.approx(length)


def test_an_rppd_shorter_than_the_grid_fails():
    with pytest.raises(coupling.CouplingError, match="shorter"):
        coupling.rppd_length(table(100, 250), 1.0, 101, 0.01)


def test_an_rppd_that_does_not_grow_fails():
    with pytest.raises(coupling.CouplingError, match="does not grow"):
        coupling.rppd_length(table(100, 0), 1.0, 2850, 0.01)


def test_an_uncharacterised_width_fails():
    with pytest.raises(coupling.CouplingError, match="0.5 um"):
        coupling.rppd_length(table(100, 250), 0.5, 2850, 0.01)


def test_averager_figures_by_hand():
    figures = coupling.averager_figures(2834, 1.412e-12, -0.128, 18e-9, 1.063e9)
    tau = 2834 * 1.412e-12
    assert figures["tau_ns"] == pytest.approx(4.0016, rel=1e-4)
    assert figures["avg_level_mv"] == pytest.approx(-128 * math.exp(-18e-9 / tau), rel=1e-9)
    # wRC of 26.7 keeps 1 - 1/(2 26.7^2) of the field
    wrc = 2 * math.pi * 1.063e9 * tau
    assert figures["k_loss_pct"] == pytest.approx(100 / (2 * wrc ** 2), rel=0.01)


@pytest.mark.parametrize("sample, later", [(18e-9, 30e-9), (30e-9, 18e-9)])
def test_a_later_sample_leaves_less_of_the_step(sample, later):
    first = coupling.averager_figures(2834, 1.412e-12, -0.128, sample, 1e9)["avg_level_mv"]
    second = coupling.averager_figures(2834, 1.412e-12, -0.128, later, 1e9)["avg_level_mv"]
    assert (abs(first) > abs(second)) == (sample < later)


# the placement and the release step

@pytest.fixture(scope="module")
def corners():
    settings = kuramoto.read_settings()
    return kuramoto.load_corners(settings, kuramoto.CURVES, LIMITS), settings


def test_the_placement_is_the_phase_models(corners):
    found, settings = corners
    index, states, distance = array.placement(found[0], settings)
    entry = found[0].curves[settings["lock_coupling"]]
    start, _ = found[0].start(settings["lock_coupling"])
    assert np.allclose(entry["phase"][index], start)
    assert sorted(np.bincount(states, minlength=7)[1:]) == sorted(settings["pattern"])
    assert math.degrees(distance) >= settings["antiphase_margin_deg"]


def test_the_release_step_by_hand(corners):
    found, settings = corners
    corner = found[0]
    index, _, _ = array.placement(corner, settings)
    entry = corner.curves[settings["lock_coupling"]]
    mean = float(np.interp(10, entry["codes"], entry["mean"]))
    share = entry["transfer_ff"] / (26 * entry["port_ff"] + settings["external_ff"])
    expected = share * (26 * mean - float(np.sum(entry["park"][index])))
    assert array.release_step(corner, settings, index) == pytest.approx(expected, rel=1e-9)
    # the forced levels lie above the running mean, so the averager steps down
    assert expected < 0


@pytest.fixture(scope="module")
def sized(corners, tmp_path_factory):
    found, settings = corners
    cache = tmp_path_factory.mktemp("cache")
    rppd = array.characterise_rppd(LIMITS, [corner.name for corner in found], cache)
    return array.size(array.read_targets(), settings, found, rppd)


def test_the_committed_blocks_are_current(sized):
    sizes, predictions, _ = sized
    committed = schematic.load_sizes()
    assert committed["averager"] == pytest.approx(sizes["averager"])
    assert committed["placement"] == sizes["placement"]
    written = tomlfile.read(PREDICTIONS, AssertionError)["array"]
    for name, figures in predictions.items():
        assert written[name] == pytest.approx(figures, rel=1e-5)


def test_the_time_constant_is_the_target_at_tt(sized, corners):
    _, predictions, _ = sized
    _, settings = corners
    assert predictions["tt"]["tau_ns"] == pytest.approx(settings["tau_ns"], rel=0.005)
    # ss holds the higher rppd and capacitance, ff the lower
    assert predictions["ss"]["tau_ns"] > predictions["tt"]["tau_ns"] > predictions["ff"]["tau_ns"]


def test_the_blocks_round_trip(sized, tmp_path):
    sizes, predictions, _ = sized
    sizes_path, predictions_path = tmp_path / "sizes.toml", tmp_path / "predictions.toml"
    sizes_path.write_text(schematic.SIZES.read_text())
    predictions_path.write_text(PREDICTIONS.read_text())
    array.write(sizes, predictions, sizes_path, predictions_path, "python3 -m caslock array")
    assert sizes_path.read_text() == schematic.SIZES.read_text()
    assert predictions_path.read_text() == PREDICTIONS.read_text()


# the targets

@pytest.mark.parametrize("text, message", [
    ("[averager]\nrppd_width = 1.0\nlength_step = 0.01\nw_switch = 2.0\n", "no key 'sample_ns'"),
    ("[averager]\nrppd_width = 0.7\nlength_step = 0.01\nw_switch = 2.0\nsample_ns = 18\n", "not one of"),
    ("[averager]\nrppd_width = 1.0\nlength_step = 0\nw_switch = 2.0\nsample_ns = 18\n", "positive"),
    ("[other]\n", "section \\[averager\\] is missing"),
    ("[averager\n", "not valid TOML"),
])
def test_bad_targets_fail(tmp_path, text, message):
    path = tmp_path / "osc_array.toml"
    path.write_text(text)
    with pytest.raises(array.ArrayError, match=message):
        array.read_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(array.ArrayError, match="cannot read"):
        array.read_targets(tmp_path / "none.toml")


@pytest.mark.parametrize("states", ["[5, 4]", "[" + ", ".join(["7"] * 26) + "]", "[" + ", ".join(["true"] * 26) + "]"])
def test_a_bad_placement_fails(tmp_path, states):
    text = schematic.SIZES.read_text()
    start = text.index("lock_states = ")
    end = text.index("\n", start)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + f"lock_states = {states}" + text[end:])
    with pytest.raises(schematic.SchematicError, match="lock_states"):
        schematic.load_sizes(path)
    assert "averager" not in schematic.load_sizes(path, array=False)


def test_a_block_is_replaced_in_its_place():
    text = ("head = 1\n\n# [dom] written by a\n[dom]\nx = 1\n\n# [averager] written by b\n[averager]\ny = 2\n")
    replaced = tomlfile.with_block(text, "dom", "# [dom] written by a\n[dom]\nx = 3\n")
    assert replaced == text.replace("x = 1", "x = 3")
    added = tomlfile.with_block("head = 1\n", "array", "# [array] written by c\n[array]\nz = 1\n")
    assert added == "head = 1\n\n# [array] written by c\n[array]\nz = 1\n"
