import numpy as np
import pytest

from caslock import measure
from caslock.measure import MeasureError

TRIG = 1e-9
STEP = 5e-12
RINGS = measure.ARRAY_RINGS


def frequency(code, ring, bend=None):
    # 1 GHz at code 0 and 1% a code; the ring of bend goes flat above code 15
    base = 1e9 * (1 + 0.01 * code)
    if ring == bend and code > 15:
        base = 1e9 * (1 + 0.01 * 15)
    return base


def write_codes(folder, bend=None, skip=None, garble=None):
    time = np.arange(0, measure.ARRAY_RUN_END + STEP / 2, STEP)
    for code in measure.CODES:
        if code == skip:
            continue
        columns = [time]
        for ring in range(RINGS):
            phase = 2 * np.pi * frequency(code, ring, bend) * np.maximum(time - TRIG, 0)
            columns.append(0.4 + 0.4 * np.sin(phase) * (time >= TRIG))
        rows = np.column_stack(columns)
        text = " ".join(measure.ARRAY_COLUMNS) + "\n" + "\n".join(
            " ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
        if code == garble:
            text = text.replace("e-", "x-", 1)
        (folder / f"code_{code}.txt").write_text(text)
    return folder


def test_straight_lines_give_r2_of_one(tmp_path):
    figures = measure.fcode(write_codes(tmp_path), TRIG)
    assert figures["r2"] == pytest.approx(1.0, abs=1e-6)
    assert figures["f10_mean_ghz"] == pytest.approx(1.1, rel=1e-4)
    assert figures["slope_mean_pct"] == pytest.approx(1 / 1.1, rel=1e-3)
    assert figures["f10_ring_spread_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bend", [0, RINGS - 1])
def test_the_worst_ring_is_picked_in_either_place(tmp_path, bend):
    figures = measure.fcode(write_codes(tmp_path, bend=bend), TRIG)
    # a line flat above code 15, by hand: R2 of 0, 0.01 .. 0.15 then 0.15 five times
    codes = np.arange(21)
    line = np.minimum(codes, 15).astype(float)
    slope, intercept = np.polyfit(codes, line, 1)
    expected = 1 - np.sum((line - slope * codes - intercept) ** 2) / np.sum((line - line.mean()) ** 2)
    assert figures["r2_worst_ring"] == bend
    assert figures["r2"] == pytest.approx(expected, abs=1e-4)
    assert figures["r2"] < 0.98
    others = [figures[f"r2_ring{ring}"] for ring in range(RINGS) if ring != bend]
    assert min(others) == pytest.approx(1.0, abs=1e-6)


def test_worst_ring_takes_nan_as_the_worst():
    assert measure.worst_ring([0.99, np.nan, 0.5]) == (pytest.approx(np.nan, nan_ok=True), 1)
    assert measure.worst_ring([0.99, 0.5, 0.7]) == (0.5, 1)
    assert measure.worst_ring([0.5, 0.99, 0.7]) == (0.5, 0)


def test_no_rings_fail():
    with pytest.raises(MeasureError):
        measure.worst_ring([])


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="code_7.txt: cannot read"):
        measure.fcode(write_codes(tmp_path, skip=7), TRIG)


def test_a_garbled_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a row"):
        measure.fcode(write_codes(tmp_path, garble=3), TRIG)
