"""The fault idac_msb_half of signoff/array.toml: signoff checks that row freq_linearity fails on
the patched copy, and tests/faults/check_idac_msb_half.py, which .ci/run calls after the sign-off,
reads each ring's R2 from that fault run. These tests hold the patch and that check."""
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(FAULTS))
import check_idac_msb_half as fault_check  # noqa: E402
import make_idac_msb_half  # noqa: E402

FAULTED = make_idac_msb_half.FAULTED
CORNERS = ("tt", "ss", "ff")


def test_the_committed_patch_is_current():
    assert make_idac_msb_half.PATCH.read_text() == make_idac_msb_half.patch_text()


def test_the_patch_says_it_is_a_test_bug():
    assert make_idac_msb_half.PATCH.read_text().startswith("deliberate test bug")


def test_the_patch_halves_the_msb_group_alone():
    # the variant's units are the cell's, less half the MSB group's width
    added = [line[1:] for line in make_idac_msb_half.PATCH.read_text().splitlines() if line.startswith("+XMU")]
    cell = [line for line in make_idac_msb_half.CELL.read_text().splitlines() if line.startswith("XMU")]
    changed = [(old, new) for old, new in zip(cell, added) if old != new]
    assert len(added) == len(cell) == 6
    assert changed == [("XMU4 dac_4 vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=16",
                        "XMU4 dac_4 vg vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 m=16")]


# the check of the fault run

def fault_run(tmp_path, r2=None, corners=CORNERS, report=True, extra=""):
    # a fault run's folder as signoff leaves it, with the fcode post's figures at each corner
    run = tmp_path / "array"
    folder = run / "faults" / fault_check.FAULT / "run"
    folder.mkdir(parents=True)
    if report:
        (folder / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
    values = {ring: 0.995 for ring in range(fault_check.RINGS)}
    values[FAULTED] = 0.70
    values.update(r2 or {})
    for corner in corners:
        post = folder / "spec" / "fcode" / corner
        post.mkdir(parents=True)
        lines = ["r2 = 0.70", f"r2_worst_ring = {FAULTED}"]
        lines += [f"r2_ring{ring} = {value}" for ring, value in values.items() if value is not None]
        (post / "post.log").write_text("\n".join(lines) + "\n" + extra)
    return run


def test_the_faulted_ring_alone_passes(tmp_path):
    lines = fault_check.check(fault_run(tmp_path))
    assert len(lines) == 3
    assert lines[0].startswith("tt: ring 12 R2 0.70000")


def test_the_faulted_ring_just_under_the_limit_passes(tmp_path):
    assert fault_check.check(fault_run(tmp_path, {FAULTED: 0.97999}))


def test_the_faulted_ring_at_the_limit_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="faulted ring 12 holds R2 0.98000"):
        fault_check.check(fault_run(tmp_path, {FAULTED: 0.98}))


def test_another_ring_at_the_limit_passes(tmp_path):
    assert fault_check.check(fault_run(tmp_path, {3: 0.98}))


def test_another_ring_just_under_the_limit_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="ring 3 misses the limit 0.98 too"):
        fault_check.check(fault_run(tmp_path, {3: 0.97999}))


@pytest.mark.parametrize("low, high", [(3, 20), (20, 3)])
def test_the_worst_other_ring_is_named_in_either_place(tmp_path, low, high):
    lines = fault_check.check(fault_run(tmp_path, {low: 0.9851, high: 0.9902}))
    assert f"0.98510 or more (ring {low})" in lines[0]


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="no report.json"):
        fault_check.check(fault_run(tmp_path, report=False))


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="did not run at ff"):
        fault_check.check(fault_run(tmp_path, corners=("tt", "ss")))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="no report.json"):
        fault_check.check(tmp_path / "array")


def test_a_missing_ring_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="no finite r2_ring5"):
        fault_check.check(fault_run(tmp_path, {5: None}))


def test_a_nan_ring_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="no finite r2_ring7"):
        fault_check.check(fault_run(tmp_path, {7: math.nan}))


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(fault_check.FaultCheckError, match="cannot read the figure 'r2_ring30 0.9'"):
        fault_check.check(fault_run(tmp_path, extra="r2_ring30 0.9\n"))


def test_limits_without_the_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(fault_check.FaultCheckError, match="no single row freq_linearity"):
        fault_check.check(fault_run(tmp_path), limits)


def test_the_limit_is_the_specification_s():
    assert fault_check.row_limit() == (0.98, ["tt", "ss", "ff"])


def test_the_command_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert fault_check.main([str(tmp_path / "array")]) == 1
    assert "no report.json" in capsys.readouterr().err
