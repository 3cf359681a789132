import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from caslock.layout import tcl_text
from caslock.schematic import DAC_ROWS, bank_groups, dac_groups, load_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"


def run_command(*args):
    return subprocess.run(
        [sys.executable, "-m", "caslock", "layout-sizes", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


def tcl_values(path, script):
    # reads the written file back with Tcl itself, so quoting faults show
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    run = subprocess.run([tclsh], input=f"source {{{path}}}\n{script}\n",
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.split("\n")[:-1]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "sizes.tcl"
    run = run_command("--output", output)
    assert run.returncode == 0, run.stderr
    return output


def test_names_command(written):
    first = written.read_text().splitlines()[0]
    assert first == "# written by `python3 -m caslock layout-sizes` from design/sizes.toml"


def test_every_size_reaches_tcl(written):
    sizes = load_sizes(SIZES)
    keys = [f"{section}.{key}" for section, table in sizes.items() for key in table]
    values = tcl_values(written, "\n".join(f"puts $sizes({key})" for key in keys))
    expected = [sizes[key.split(".")[0]][key.split(".")[1]] for key in keys]
    assert [float(value) for value in values] == pytest.approx(expected, rel=1e-12)


def test_switch_fingers_match_schematic(written):
    sizes = load_sizes(SIZES)
    values = tcl_values(written, "foreach g $dac_groups {puts $g}")
    expected = [f"{g['tag']} {g['units']} {g['w_switch']:.10g} {g['ng_switch']}"
                for g in dac_groups(sizes)]
    assert values == expected


def test_bank_groups_match_schematic(written):
    sizes = load_sizes(SIZES)
    values = tcl_values(written, "foreach g $bank_groups {puts $g}")
    assert values == [f"{g['bit']} {g['units']} {g['w_switch']:.10g}" for g in bank_groups(sizes)]


def test_dac_rows_match_schematic(written):
    assert tcl_values(written, "puts $dac_rows") == [str(DAC_ROWS)]


def test_n0_follows_sizes(tmp_path):
    n0 = load_sizes(SIZES)["dac"]["n0"]
    text = SIZES.read_text().replace(f"n0 = {n0}\n", "n0 = 67\n" if n0 != 67 else "n0 = 66\n")
    assert text != SIZES.read_text()
    changed = tmp_path / "sizes.toml"
    changed.write_text(text)
    rendered = tcl_text(load_sizes(changed), "x")
    changed_n0 = 67 if n0 != 67 else 66
    assert f"set sizes(dac.n0) {changed_n0}\n" in rendered
    assert f"{{base {changed_n0} 0 0}}" in rendered


@pytest.mark.parametrize("name, message", [
    ("sizes_missing_section.toml", r"section \[gate\] is missing"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_absent.toml", "cannot read"),
])
def test_command_bad_sizes(tmp_path, name, message):
    output = tmp_path / "sizes.tcl"
    run = run_command("--sizes", CASES / name, "--output", output)
    assert run.returncode != 0
    assert run.stderr.startswith("caslock layout-sizes: ")
    assert re.search(message, run.stderr)
    assert "Traceback" not in run.stderr
    assert not output.exists()


def test_command_output_is_a_folder(tmp_path):
    run = run_command("--output", tmp_path)
    assert run.returncode != 0
    assert "cannot write" in run.stderr
    assert "Traceback" not in run.stderr


# dac dummies in the extraction

UNIT_LINE = "X{n} vdd vdd vdd vdd sg13_lv_pmos ad=0.9p pd=6.6u as=0.9p ps=6.6u w=3u l=1u pre_layout=0"


def extracted(tmp_path, dummies, extra=()):
    lines = ["* osc_cell, extracted by Magic", ".subckt osc_cell vdd vss vbias avg trig",
             "X0 vr vg vdd vdd sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=1u pre_layout=0"]
    lines += [UNIT_LINE.format(n=index + 1) for index in range(dummies)]
    lines += list(extra) + [".ends"]
    path = tmp_path / "osc_cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_dummies(path):
    return subprocess.run([sys.executable, "-m", "caslock", "dummies", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("count, passes", [(7, False), (8, True), (9, False)])
def test_dummy_count_edge(tmp_path, count, passes):
    from caslock.layout import dummy_count
    path = extracted(tmp_path, count)
    assert dummy_count(path, load_sizes(SIZES)) == count
    run = run_dummies(path)
    assert (run.returncode == 0) == passes, run.stderr
    if not passes:
        assert f"{count} DAC dummies, {2 * DAC_ROWS} drawn" in run.stderr


def test_dummy_of_another_size_or_net_is_not_counted(tmp_path):
    from caslock.layout import dummy_count
    others = ["X20 vdd vdd vdd vdd sg13_lv_pmos w=3u l=0.5u", "X21 vdd vdd vss vdd sg13_lv_pmos w=3u l=1u",
              "X22 vdd vdd vdd vdd sg13_lv_nmos w=3u l=1u"]
    assert dummy_count(extracted(tmp_path, 8, others), load_sizes(SIZES)) == 8


@pytest.mark.parametrize("extra, message", [
    (["X30 vdd vdd"], "cannot read the device"),
    (["X31 vdd vdd vdd vdd sg13_lv_pmos w=garbled l=1u"], "no w and l"),
])
def test_garbled_extraction_fails(tmp_path, extra, message):
    run = run_dummies(extracted(tmp_path, 8, extra))
    assert run.returncode != 0 and message in run.stderr


def test_extraction_of_another_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nX1 a b a b sg13_lv_pmos w=1u l=1u\n.ends\n")
    run = run_dummies(path)
    assert run.returncode != 0 and "no .subckt osc_cell" in run.stderr


def test_missing_extraction_fails(tmp_path):
    run = run_dummies(tmp_path / "none.spice")
    assert run.returncode != 0 and "cannot read" in run.stderr
