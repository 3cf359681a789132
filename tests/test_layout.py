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
    sizes = load_sizes(SIZES, array=False)
    keys = [f"{section}.{key}" for section, table in sizes.items() for key in table]
    values = tcl_values(written, "\n".join(f"puts $sizes({key})" for key in keys))
    expected = [sizes[key.split(".")[0]][key.split(".")[1]] for key in keys]
    assert [float(value) for value in values] == pytest.approx(expected, rel=1e-12)


def test_switch_fingers_match_schematic(written):
    sizes = load_sizes(SIZES, array=False)
    values = tcl_values(written, "foreach g $dac_groups {puts $g}")
    expected = [f"{g['tag']} {g['units']} {g['w_switch']:.10g} {g['ng_switch']}"
                for g in dac_groups(sizes)]
    assert values == expected


def test_bank_groups_match_schematic(written):
    sizes = load_sizes(SIZES, array=False)
    values = tcl_values(written, "foreach g $bank_groups {puts $g}")
    assert values == [f"{g['bit']} {g['units']} {g['w_switch']:.10g}" for g in bank_groups(sizes)]


def test_dac_rows_match_schematic(written):
    assert tcl_values(written, "puts $dac_rows") == [str(DAC_ROWS)]


def test_n0_follows_sizes(tmp_path):
    n0 = load_sizes(SIZES, array=False)["dac"]["n0"]
    text = SIZES.read_text().replace(f"n0 = {n0}\n", "n0 = 67\n" if n0 != 67 else "n0 = 66\n")
    assert text != SIZES.read_text()
    changed = tmp_path / "sizes.toml"
    changed.write_text(text)
    rendered = tcl_text(load_sizes(changed, array=False), "x")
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


def filter_changed(tmp_path, key, value):
    # the committed sizes with one [filter] value replaced, or left out when value is None
    text = SIZES.read_text()
    line = re.compile(rf"^{key} = .*\n", re.MULTILINE)
    section = text.index("[filter]\n")
    found = line.search(text, section)
    assert found, f"no [filter] {key} in {SIZES}"
    replaced = "" if value is None else f"{key} = {value}\n"
    path = tmp_path / "sizes.toml"
    path.write_text(text[:found.start()] + replaced + text[found.end():])
    return path


def test_filter_counts_reach_tcl_as_integers(written):
    sizes = load_sizes(SIZES)["filter"]
    text = written.read_text()
    assert f"set sizes(filter.c1_ng) {sizes['c1_ng']}\n" in text
    assert f"set sizes(filter.c1_count) {sizes['c1_count']}\n" in text
    assert tcl_values(written, "puts [string is integer -strict $sizes(filter.c1_count)]") == ["1"]


@pytest.mark.parametrize("key, value, message", [
    ("c1_count", None, r"\[filter\] has no key 'c1_count'"),
    ("r2_l", None, r"\[filter\] has no key 'r2_l'"),
    ("c1_count", "13.0", r"\[filter\] c1_count = 13.0 must be a whole number"),
    ("c1_ng", "10.0", r"\[filter\] c1_ng = 10.0 must be a whole number"),
    ("c1_w", '"4.0"', r"\[filter\] c1_w = '4.0' is not a number"),
])
def test_command_bad_filter(tmp_path, key, value, message):
    output = tmp_path / "sizes.tcl"
    run = run_command("--sizes", filter_changed(tmp_path, key, value), "--output", output)
    assert run.returncode != 0
    assert run.stderr.startswith("caslock layout-sizes: ")
    assert re.search(message, run.stderr)
    assert "Traceback" not in run.stderr
    assert not output.exists()


# filter rows: rows::pour with the drawing left out, each device as wide as the table says and
# every tap 1 um wide, so that a device wider than the tap pitch has a tap of its own

POUR = """
source {%s}
set widths {%s}
proc rows::measure {cell rows} {
    global widths
    set result {}
    foreach row $rows {
        set total 0.0
        foreach device [lindex $row 2] {set total [expr {$total + [dict get $widths [lindex $device 1]]}]}
        lappend result $total
    }
    return [list {} $result {}]
}
proc rows::footprint_widths {cell kind bulk devices} {
    global widths
    return [list 1.0 [lmap device $devices {dict get $widths [lindex $device 1]}]]
}
proc devices {kind names} {
    return [lmap name $names {list $kind $name 1 1 1 {}}]
}
set rows [list [list nmos vss [devices nmos A]] [list pmos vdd [devices pmos {%s}]] [list pmos vr [devices pmos P]]]
set rows [rows::pour test $rows 1 [devices pmos {%s}] [devices rppd {%s}]]
foreach row $rows {puts [concat [lrange $row 0 1] [lmap device [lindex $row 2] {lindex $device 1}]]}
"""


def pour(widths, own, transistors, resistors=("R1", "R2")):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    table = " ".join(f"{name} {width}" for name, width in widths.items())
    script = POUR % (ROOT / "layout" / "rows.tcl", table, " ".join(own), " ".join(transistors),
                     " ".join(resistors))
    run = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def capacitors(count, width=13.0):
    return {f"C{index}": width for index in range(count)}


@pytest.mark.parametrize("other, widest", [(20.0, 43.0), (43.0, 20.0)])
def test_pour_fills_up_to_the_widest_other_row(other, widest):
    # a row of three 13 um devices with their taps is exactly 43 um wide
    widths = {"A": other, "P": widest, "S": 13.0, "R1": 2.0, "R2": 2.0, **capacitors(5)}
    assert pour(widths, ["S"], list(capacitors(5))) == [
        "nmos vss A", "pmos vdd S C0 R1 R2", "pmos vdd C1 C2 C3", "pmos vdd C4", "pmos vr P"]


def test_pour_just_past_the_width_starts_a_row():
    widths = {"A": 42.99, "P": 20.0, "S": 13.0, "R1": 2.0, "R2": 2.0, **capacitors(5)}
    assert pour(widths, ["S"], list(capacitors(5))) == [
        "nmos vss A", "pmos vdd S C0 R1 R2", "pmos vdd C1 C2", "pmos vdd C3 C4", "pmos vr P"]


def test_pour_resistors_end_the_last_row():
    # the own row is wider than the others and sets no width; counted, it would take four to a row
    widths = {"A": 43.0, "P": 20.0, "S": 60.0, "R1": 2.0, "R2": 2.0, **capacitors(5)}
    assert pour(widths, ["S"], list(capacitors(5))) == [
        "nmos vss A", "pmos vdd S", "pmos vdd C0 C1 C2", "pmos vdd C3 C4 R1 R2", "pmos vr P"]


def test_pour_resistors_in_a_row_of_their_own():
    widths = {"A": 43.0, "P": 20.0, "S": 60.0, "R1": 2.0, "R2": 2.0, **capacitors(3)}
    assert pour(widths, ["S"], list(capacitors(3))) == [
        "nmos vss A", "pmos vdd S", "pmos vdd C0 C1 C2", "pmos vdd R1 R2", "pmos vr P"]


def test_pour_device_wider_than_the_rows_stands_alone():
    widths = {"A": 43.0, "P": 20.0, "S": 13.0, "R1": 2.0, "R2": 2.0, **capacitors(2, 50.0)}
    assert pour(widths, ["S"], list(capacitors(2))) == [
        "nmos vss A", "pmos vdd S R1 R2", "pmos vdd C0", "pmos vdd C1", "pmos vr P"]


def test_pour_nothing_keeps_the_rows():
    widths = {"A": 43.0, "P": 20.0, "S": 13.0}
    assert pour(widths, ["S"], [], []) == ["nmos vss A", "pmos vdd S", "pmos vr P"]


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
