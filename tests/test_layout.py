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
