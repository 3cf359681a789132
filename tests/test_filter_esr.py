import math

import pytest

from caslock import filter_esr
from caslock.measure import MeasureError

HEADER = "vdd_c vsg vsg_cell ich\n"


def channel(tmp_path, text):
    path = tmp_path / "channel.txt"
    path.write_text(text)
    return path


def test_series_resistance_against_hand_calculation():
    # 54 fingers of 18.5 by 0.6 um, 4.1125 kohm a finger, poly 7 ohm a square, 15 ohm a contact
    parts = filter_esr.series_resistance(4112.5, 18.5, 0.6, 54, 7.0)
    assert parts["channel"] == pytest.approx(4112.5 / 648)
    assert parts["gate"] == pytest.approx(7.0 * 18.5 / 0.6 / 162 + 15 / 54)


def test_loss_against_hand_calculation():
    # C1 5.69788 pF is -j 23.51 ohm at 1.188 GHz: |Z + R| / |Z| gives +0.470 dB and
    # |R1 + Z + R| / |R1 + Z| takes 0.222 dB back
    z = 1 / (2 * math.pi * 1.188e9 * 5.69788e-12)
    first = 20 * math.log10(math.hypot(7.9566, z) / z)
    second = 20 * math.log10(math.hypot(306.372 + 7.9566, z) / math.hypot(306.372, z))
    assert first == pytest.approx(0.470, abs=0.001) and second == pytest.approx(0.222, abs=0.001)
    assert filter_esr.loss_db(1.188e9, 7.9566, 5.69788e-12, 306.372) == pytest.approx(first - second, abs=1e-9)
    assert filter_esr.loss_db(1.188e9, 0.0, 5.69788e-12, 306.372) == pytest.approx(0.0, abs=1e-12)


def test_loss_grows_with_frequency_and_resistance_in_both_orders():
    low = filter_esr.loss_db(1.0e9, 8.0, 5.7e-12, 306.0)
    high = filter_esr.loss_db(1.4e9, 8.0, 5.7e-12, 306.0)
    assert 0 < low < high
    assert filter_esr.loss_db(1.2e9, 4.0, 5.7e-12, 306.0) < filter_esr.loss_db(1.2e9, 16.0, 5.7e-12, 306.0)


@pytest.mark.parametrize("args", [(0, 8.0, 5.7e-12, 306.0), (1e9, -1.0, 5.7e-12, 306.0),
                                  (1e9, 8.0, 0.0, 306.0), (1e9, 8.0, 5.7e-12, 0.0)])
def test_loss_of_bad_values_fails(args):
    with pytest.raises(MeasureError):
        filter_esr.loss_db(*args)


def test_read_channel(tmp_path):
    path = channel(tmp_path, HEADER + "1.2 0.4677 0.4677 -2.4317e-07\n")
    vsg, vsg_cell, current = filter_esr.read_channel(path)
    assert (vsg, vsg_cell) == (0.4677, 0.4677) and current == pytest.approx(2.4317e-07)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    (HEADER, "1 lines"),
    (HEADER + "1.2 0.46 0.46 -2e-7\n1.2 0.46 0.46 -2e-7\n", "3 lines"),
    ("vdd_c vsg ich\n1.2 0.46 -2e-7\n", "does not hold vsg, vsg_cell and ich"),
    (HEADER + "1.2 0.46 0.46\n", "does not hold"),
    (HEADER + "1.2 0.46 0.46 abc\n", "cannot read the row"),
    (HEADER + "1.2 0.46 0.46 nan\n", "not finite"),
    (HEADER + "1.2 -0.1 -0.1 -2e-7\n", "not below it"),
    (HEADER + "1.2 0.46 0.46 0\n", "no current"),
])
def test_bad_channel_file_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        filter_esr.read_channel(channel(tmp_path, text))


def test_missing_channel_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        filter_esr.read_channel(tmp_path / "channel.txt")


SIZES = {"filter": {"c1_w": 18.5, "c1_l": 0.6, "c1_ng": 27, "c1_count": 2}}
PREDICTION = {"c1_pf": 5.69788, "r1_ohm": 306.372, "f10_ghz": 1.188, "f10_bank_ghz": 0.98791}


def test_figures_of_a_run(tmp_path):
    # 1 mV over 243.17 nA is 4.1124 kohm a finger
    channel(tmp_path, HEADER + "1.2 0.46772 0.46772 -2.43173e-07\n")
    result = filter_esr.figures(tmp_path, SIZES, PREDICTION, "typ")
    assert result["r_finger_kohm"] == pytest.approx(1e-3 / 2.43173e-07 / 1e3)
    assert result["r_sheet_kohm"] == pytest.approx(result["r_finger_kohm"] * 18.5 / 0.6)
    assert result["fingers"] == 54
    assert result["esr_ohm"] == pytest.approx(result["esr_channel_ohm"] + result["esr_gate_ohm"])
    assert result["loss_bank_db"] < result["loss_db"]


def test_figures_of_an_unknown_resistor_corner_fail(tmp_path):
    channel(tmp_path, HEADER + "1.2 0.46772 0.46772 -2.43173e-07\n")
    with pytest.raises(MeasureError, match="resistor corner 'nokit'"):
        filter_esr.figures(tmp_path, SIZES, PREDICTION, "nokit")


def test_main_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert filter_esr.main(["--dir", str(tmp_path)]) == 1
    assert "no corner given" in capsys.readouterr().err


def test_main_without_a_run_folder_fails(tmp_path, capsys):
    assert filter_esr.main(["--dir", str(tmp_path / "none")]) == 1
    assert "no such run folder" in capsys.readouterr().err
