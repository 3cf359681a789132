import numpy as np
import pytest

from caslock.leakage import LeakageError, deck, equilibrium, main, read_sweep, study

VOLTAGE = np.arange(-0.45, 1.65, 0.005)


def test_linear_leakage_settles_at_its_zero():
    # a resistor to 0.5 V: the mean current is zero exactly when the mean level is 0.5 V
    current = (VOLTAGE - 0.5) / 1e9
    assert equilibrium(VOLTAGE, current, 0.37) == pytest.approx(0.5, abs=1e-3)


def test_clamp_holds_the_peak():
    # a weak pull-up everywhere and a diode that opens above 1.2 V: the peak sits just above 1.2 V
    current = -1e-12 + 1e-15 * np.exp((VOLTAGE - 1.2) / 0.026)
    level = equilibrium(VOLTAGE, current, 0.37)
    assert 1.2 < level + 0.37 < 1.5
    # a stronger pull-up pushes the peak higher
    stronger = -1e-10 + 1e-15 * np.exp((VOLTAGE - 1.2) / 0.026)
    assert equilibrium(VOLTAGE, stronger, 0.37) > level


def test_no_sign_change_fails():
    with pytest.raises(LeakageError, match="does not change sign"):
        equilibrium(VOLTAGE, np.full_like(VOLTAGE, -1e-12), 0.37)


def test_swing_wider_than_sweep_fails():
    with pytest.raises(LeakageError, match="does not fit"):
        equilibrium(VOLTAGE, VOLTAGE - 0.5, 1.1)


def test_falling_sweep_fails():
    with pytest.raises(LeakageError, match="rising voltages"):
        equilibrium(VOLTAGE[::-1], VOLTAGE - 0.5, 0.37)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(LeakageError, match="cannot read"):
        read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text", ["", "0.1 2e-12\n0.2\n", "0.1 2e-12\n0.2 nope\n", "0.1 2e-12\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(LeakageError):
        read_sweep(path)


def test_study_without_corners(tmp_path):
    with pytest.raises(LeakageError, match="cannot read the corners"):
        study(0.3, limits=tmp_path / "none.toml", output=tmp_path)


def test_deck_names_the_corner(tmp_path):
    corner = {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs"}
    text = deck(corner, 4.0)
    assert "mos_ss" in text and "res_wcs" in text and ".temp 125" in text
    assert "Vavg avg 0 0.98" in text
    assert "w=4u" in text


def test_command_rejects_zero_swing(capsys):
    assert main(["--amplitude", "0"]) == 1
    assert "--amplitude must be positive" in capsys.readouterr().err


def test_command_without_ngspice(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert main(["--amplitude", "0.3"]) == 1
    assert "ngspice did not run" in capsys.readouterr().err
