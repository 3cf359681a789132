import math
from pathlib import Path

import numpy as np
import pytest

from caslock import coupling, size
from caslock.coupling import CouplingError

CASES = Path(__file__).parent / "cases"
FREQ = 1.0e9
OMEGA = 2 * math.pi * FREQ


def capacitive(bank_ff, port_ff):
    return 1j * OMEGA * bank_ff * 1e-15, 1j * OMEGA * (bank_ff + port_ff) * 1e-15


# phase response

def test_harmonic_of_a_known_response():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    shifts = 3e12 + 2e13 * np.cos(phases + 0.7) + 5e12 * np.cos(2 * phases)
    harmonic = coupling.phase_harmonic(phases, shifts)
    assert abs(harmonic) == pytest.approx(2e13, rel=1e-9)
    assert np.angle(harmonic) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("phases, shifts", [
    ([0, 1, 2], [1, 2, 3]),
    ([0, 1, 2, 3], [1, 2, 3]),
    ([0, 1, 2, 3, 4], [1, 2, math.nan, 3, 4]),
    ([0, 0.5, 1.0, 1.5, 2.0], [1, 2, 3, 4, 5]),
])
def test_harmonic_refuses_short_or_garbled_responses(phases, shifts):
    with pytest.raises(CouplingError):
        coupling.phase_harmonic(phases, shifts)


def locked_fraction(response, current, detunings, cycles=300, steps=80):
    # the phase equation of the ring, dphi/dt = w0 + g(phi) i(t), integrated without averaging
    # for a set of drive detunings at once; a drive is followed when the ring's mean frequency
    # over the second half equals the drive's
    drive = OMEGA + 2 * math.pi * np.asarray(detunings)
    dt = 1 / FREQ / steps
    phase = np.zeros_like(drive)
    time = 0.0
    total = cycles * steps

    def slope(phase, time):
        return OMEGA + response(phase) * current * np.cos(drive * time)

    halfway = None
    for step in range(total):
        if step == total // 2:
            halfway = phase.copy(), time
        k1 = slope(phase, time)
        k2 = slope(phase + dt / 2 * k1, time + dt / 2)
        k3 = slope(phase + dt / 2 * k2, time + dt / 2)
        k4 = slope(phase + dt * k3, time + dt)
        phase = phase + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += dt
    start, then = halfway
    mean = (phase - start) / (time - then)
    return np.abs(mean - drive) / drive < 1e-4


def test_adler_half_width_against_the_integrated_phase_equation():
    # a response with a second harmonic and an offset, and a drive that gives K/w0 near 0.02
    def response(phase):
        return 1e12 + 4e13 * np.cos(phase + 0.4) + 1.5e13 * np.cos(2 * phase - 1.0)

    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    harmonic = coupling.phase_harmonic(phases, response(phases))
    current = 10e-6
    width = coupling.half_width_hz(harmonic, current)
    assert width / FREQ == pytest.approx(0.0318, rel=0.01)

    detunings = np.linspace(-1.5, 1.5, 61) * width
    locked = locked_fraction(response, current, detunings)
    followed = detunings[locked]
    low, high = followed.min(), followed.max()
    step = detunings[1] - detunings[0]
    assert (high - low) / 2 == pytest.approx(width, abs=1.5 * step)
    # a factor of 2 either way would be far outside the grid's resolution
    assert abs((high - low) / 2 - width) < 0.1 * width


def test_fundamental_of_a_square_wave():
    period = 1e-9
    time = np.linspace(0, 6e-9, 60001)
    value = np.where(np.mod(time, period) < period / 2, 0.8, 0.0)
    assert coupling.fundamental(time, value, period) == pytest.approx(2 * 0.8 / math.pi, rel=2e-3)


def test_fundamental_needs_two_cycles():
    time = np.linspace(0, 1.5e-9, 100)
    with pytest.raises(CouplingError):
        coupling.fundamental(time, np.sin(time * 2e9), 1e-9)


# the averager and the drive

def test_figures_by_hand_with_capacitors_alone():
    bank, port, external, amplitude = 32.0, 20.0, 170.0, 0.35
    transfer, cell = capacitive(bank, port)
    harmonic = 3e13
    figures = coupling.coupling_figures(harmonic, FREQ, amplitude, transfer, cell,
                                        1j * OMEGA * external * 1e-15, 1e30)
    # the averager at 26 (bank + port) + external, driven by the other 25 banks
    total = 26 * (bank + port) + external
    v_avg = 25 * bank * amplitude / total
    current = OMEGA * bank * 1e-15 * v_avg
    assert figures["injected_ua"] == pytest.approx(current * 1e6, rel=1e-9)
    assert figures["lockrange_mhz"] == pytest.approx(harmonic * current / (4 * math.pi) / 1e6, rel=1e-9)
    assert figures["k_w0"] == pytest.approx(harmonic * current / (4 * math.pi) / FREQ, rel=1e-9)
    assert figures["drive_amp_v"] == pytest.approx(25 * bank * amplitude / (25 * (bank + port) + external), rel=1e-9)
    assert figures["drive_c_ff"] == pytest.approx(25 * (bank + port) + external, rel=1e-9)
    assert figures["drive_r_ohm"] == pytest.approx(0, abs=1e-9)
    assert figures["lock_ns"] == pytest.approx(1.13 / figures["k_w0"] / FREQ * 1e9, rel=1e-9)


@pytest.mark.parametrize("small, large", [(16.0, 48.0), (48.0, 16.0)])
def test_a_larger_unit_couples_more_by_the_hand_ratio(small, large):
    # the same phase response, so K/w0 goes as bank^2 / (26 (bank + port) + external)
    def k(bank):
        transfer, cell = capacitive(bank, 20.0)
        return coupling.coupling_figures(3e13, FREQ, 0.35, transfer, cell, 1j * OMEGA * 170e-15, 1e30)["k_w0"]

    def hand(bank):
        return bank ** 2 / (26 * (bank + 20.0) + 170.0)

    assert (k(large) > k(small)) == (large > small)
    assert k(large) / k(small) == pytest.approx(hand(large) / hand(small), rel=1e-9)


def test_a_switch_resistance_gives_the_source_its_resistor():
    bank = 32e-15
    series = 600.0
    transfer = 1 / (series + 1 / (1j * OMEGA * bank))
    figures = coupling.coupling_figures(3e13, FREQ, 0.35, transfer, transfer, 1j * OMEGA * 170e-15, 20e3)
    assert figures["drive_r_ohm"] > 0
    assert figures["drive_c_ff"] == pytest.approx(25 * 32 + 170, rel=0.02)


def test_an_inductive_source_is_refused():
    with pytest.raises(CouplingError):
        coupling.series_rc(complex(10, 5), FREQ)


@pytest.mark.parametrize("k", [0.0, -0.1])
def test_no_coupling_has_no_lock_time(k):
    with pytest.raises(CouplingError):
        coupling.lock_cycles(k)


def test_lock_time_by_hand():
    assert coupling.lock_ns(0.1, 1e9) == pytest.approx(11.3)


# readers

def test_bank_ac_reads_transfer_and_port():
    freq, transfer, cell = coupling.read_bank_ac(CASES / "coupling_bank.txt")
    assert freq[0] == pytest.approx(3e8)
    assert coupling.admittance_at(freq, transfer, 1e9) == pytest.approx(complex(1e-6, 2e-4))
    assert coupling.admittance_at(freq, cell, 1e9) == pytest.approx(complex(2e-6, 3e-4))


@pytest.mark.parametrize("name", ["coupling_bank_garbled.txt", "coupling_bank_header.txt", "no_such_file.txt"])
def test_bank_ac_refuses_garbled_files(name):
    with pytest.raises(CouplingError):
        coupling.read_bank_ac(CASES / name)


def test_bank_ac_refuses_a_frequency_outside_its_sweep():
    freq, transfer, _ = coupling.read_bank_ac(CASES / "coupling_bank.txt")
    with pytest.raises(CouplingError):
        coupling.admittance_at(freq, transfer, 5e9)


def write_ring(path, freq, swing, stop=16e-9, delay=0.0):
    time = np.arange(0, stop, 2e-12)
    value = swing / 2 * (1 + np.sin(2 * math.pi * freq * (time - delay)))
    path.write_text("time v(n_0)\n" + "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, value)) + "\n")
    return path


def test_edges_refuse_a_ring_that_does_not_run(tmp_path):
    with pytest.raises(CouplingError, match="no oscillation"):
        coupling.read_edges(write_ring(tmp_path / "ring.txt", 1e9, 0.1))


def test_edges_refuse_a_wrong_header(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("time v(n_1)\n0 0\n1e-12 0.1\n")
    with pytest.raises(CouplingError):
        coupling.read_edges(path)


@pytest.mark.parametrize("delay, sign", [(1e-12, -1), (-1e-12, 1)])
def test_a_later_edge_is_a_phase_delay(tmp_path, delay, sign):
    _, _, reference = coupling.read_edges(write_ring(tmp_path / "a.txt", 1e9, 0.8))
    _, _, perturbed = coupling.read_edges(write_ring(tmp_path / "b.txt", 1e9, 0.8, delay=delay))
    shift = coupling.phase_shifts(reference, perturbed, 1e-9, 1e-15)
    assert np.sign(shift) == sign
    assert abs(shift) == pytest.approx(2 * math.pi * 1e-3 / 1e-15, rel=1e-3)


def test_unpaired_edges_are_refused():
    reference = np.arange(20) * 1e-9
    perturbed = np.concatenate([reference[:12], reference[13:] + 0.3e-9])
    with pytest.raises(CouplingError):
        coupling.phase_shifts(reference, perturbed, 1e-9, 1e-15)


# sizing of the bank

SPEC = {"k_min": 0.1, "lock_max_ns": 13.0, "sides": [1.14, 1.4, 2.0, 3.0], "side_step": 0.02,
        "avg_external_ff": 170.0, "avg_bias_kohm": 20.0, "impulse_points": 16, "impulse_fc": 0.5}
CORNERS = [{"name": "tt"}, {"name": "ss"}, {"name": "ff"}]


def fake_coupling(k_of_side, freq_of_side):
    def at(targets, sizes, wiring, operating, corner_list, side, codes, cache):
        figures = {}
        for corner in corner_list:
            name = corner["name"]
            for code in codes:
                k = k_of_side(side, name) * code / coupling.MID_CODE
                freq = freq_of_side(side, name)
                figures[(name, code)] = {"k_w0": k, "freq": freq, "lock_ns": coupling.lock_ns(k, freq),
                                         "lock_cycles": coupling.lock_cycles(k), "lockrange_mhz": k * freq / 1e6,
                                         "drive_amp_v": 0.2, "drive_r_ohm": 10.0, "drive_c_ff": 1500.0,
                                         "injected_ua": 50.0,
                                         "entry": {"amplitude": 0.35, "harmonic": 3e13, "transfer": 1j * OMEGA * 3e-14,
                                                   "cell": 1j * OMEGA * 5e-14}}
        return figures
    return at


LINES = {name: {"current": {10: 140e-6}, "freq": {10: 1.1e9}} for name in ("tt", "ss", "ff")}


def run_sizing(monkeypatch, k_of_side, freq_of_side, spec=SPEC, best=False):
    monkeypatch.setattr(size, "coupling_at", fake_coupling(k_of_side, freq_of_side))
    misses = []
    side, predictions = size.size_coupling({"coupling": spec}, {}, {}, LINES, CORNERS, None, best, misses,
                                           report=lambda text: None)
    return side, predictions, misses


def test_the_smallest_side_that_meets_both_is_chosen(monkeypatch):
    # K/w0 grows as the side, and reaches 0.1 at 1.9 um at ss
    side, predictions, misses = run_sizing(monkeypatch, lambda side, name: 0.1 * side / (1.9 if name == "ss" else 1.7),
                                           lambda side, name: 1.0e9)
    assert not misses
    assert side == pytest.approx(1.9, abs=0.021)
    assert side >= 1.9 - 1e-9
    assert predictions["ss"]["k_w0"] >= 0.1
    assert predictions["tt"]["k_w0_code7"] == pytest.approx(predictions["tt"]["k_w0_code4"] * 7 / 4)


def test_k_just_under_the_target_is_a_miss(monkeypatch):
    with pytest.raises(size.SizeError, match="K/w0 of 0.0999"):
        run_sizing(monkeypatch, lambda side, name: 0.0999, lambda side, name: 1.0e9)


@pytest.mark.parametrize("slow", ["ss", "ff"])
def test_the_lock_time_is_held_at_the_slowest_corner(monkeypatch, slow):
    # K/w0 of 0.1 everywhere; the slow corner runs at 0.8 GHz, so 1.13/0.1 cycles take 14.1 ns
    with pytest.raises(size.SizeError, match=f"14.1 ns at {slow}"):
        run_sizing(monkeypatch, lambda side, name: 0.1, lambda side, name: 0.8e9 if name == slow else 1.0e9)


def test_an_infeasible_coupling_target_names_what_binds(monkeypatch):
    spec = dict(SPEC, k_min=0.5, sides=[1.14])
    with pytest.raises(size.SizeError, match="K/w0 of 0.06 at .* the target is 0.5"):
        run_sizing(monkeypatch, lambda side, name: 0.06, lambda side, name: 1.0e9, spec=spec)


def test_best_writes_the_closest_side_with_its_misses(monkeypatch):
    side, predictions, misses = run_sizing(monkeypatch, lambda side, name: 0.03 * side,
                                           lambda side, name: 1.0e9, best=True)
    assert side == 3.0
    assert misses and "closest" in misses[0]


def test_lock_time_just_inside_is_met(monkeypatch):
    # 1.13 / (0.1 * 0.8692 GHz) = 13.0 ns less a hair
    side, _, misses = run_sizing(monkeypatch, lambda side, name: 0.1, lambda side, name: 0.8693e9)
    assert not misses
    assert side == 1.14
