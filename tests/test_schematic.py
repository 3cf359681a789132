import re
import subprocess
import sys
from pathlib import Path

import pytest

from caslock import schematic
from caslock.schematic import SchematicError, dac_groups, fingers_for, load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
COMMITTED = ROOT / "xschem" / "osc_cell.sch"
NETLIST = ROOT / "netlist" / "osc_cell.spice"
NOTE = "Written by `python3 -m caslock schematic` from design/sizes.toml."


# helpers

def sizes_with(tmp_path, section, key, value):
    # the committed sizes with one value replaced
    lines = SIZES.read_text().splitlines()
    current = None
    for index, line in enumerate(lines):
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        elif current == section and line.split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            break
    else:
        raise AssertionError(f"no [{section}] {key} in {SIZES}")
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def instances(text):
    found = {}
    for symbol, fields in re.findall(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}$", text, re.MULTILINE):
        attributes = dict(re.findall(r"(\w+)=(\S+)", fields))
        attributes["symbol"] = symbol
        found[attributes["name"]] = attributes
    return found


def units(names, prefix):
    total = 0
    for name in names:
        match = re.fullmatch(rf"{prefix}\w*?\[(\d+):(\d+)\]", name)
        if match:
            high, low = map(int, match.groups())
            total += high - low + 1
    return total


def run_command(*args):
    return subprocess.run(
        [sys.executable, "-m", "caslock", "schematic", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    output = tmp_path_factory.mktemp("xschem")
    written = render(SIZES, schematic.TEMPLATES, output)
    assert written == [output / "osc_cell.sch"]
    return written[0].read_text()


@pytest.fixture(scope="module")
def devices(rendered):
    return instances(rendered)


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


# committed view

def test_committed_sizes_load(sizes):
    assert set(sizes) >= set(schematic.SCHEMA)
    assert isinstance(sizes["dac"]["n0"], int)
    assert isinstance(sizes["ring"]["wn"], float)


def test_committed_schematic_is_current(rendered):
    assert rendered == COMMITTED.read_text()


def test_note_names_command(rendered):
    assert NOTE in rendered
    assert NOTE in COMMITTED.read_text()


# counts

def test_dac_unit_count(devices, sizes):
    assert units(devices, "MU") == sizes["dac"]["n0"] + 31
    assert f"MUbase[{sizes['dac']['n0'] - 1}:0]" in devices


def test_dac_count_follows_n0(tmp_path):
    path = sizes_with(tmp_path, "dac", "n0", 40)
    text = render(path, schematic.TEMPLATES, tmp_path / "out")[0].read_text()
    found = instances(text)
    assert "MUbase[39:0]" in found
    assert units(found, "MU") == 71


def test_bank_cap_units(devices):
    assert units(devices, "CB") == 7
    assert [name for name in devices if name.startswith("CB")] == ["CB0[0:0]", "CB1[1:0]", "CB2[3:0]"]


def test_two_switches_per_binary_group(devices):
    assert sorted(name for name in devices if name.startswith("MS")) == [
        "MSD0", "MSD1", "MSD2", "MSD3", "MSD4", "MSW0", "MSW1", "MSW2", "MSW3", "MSW4"]


def netlist_pins():
    # drain gate source bulk of every device in the committed netlist
    pins = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            pins[fields[0][1:]] = tuple(fields[1:5])
    return pins


def test_steering_nets():
    pins = netlist_pins()
    for bit in range(5):
        assert pins[f"MSW{bit}"] == ("vr", f"codeb_{bit}", f"dac_{bit}", "vdd")
        assert pins[f"MSD{bit}"] == ("dump", f"code_{bit}", f"dac_{bit}", "vdd")
        assert pins[f"MU{bit}[0]"] == (f"dac_{bit}", "vg", "vdd", "vdd")
    assert pins["MUbase[0]"] == ("vr", "vg", "vdd", "vdd")
    assert pins["MDN"] == ("dump", "dump", "vss", "vss")


def test_dac_dummies_tied_to_vdd():
    pins = netlist_pins()
    dummies = sorted(name for name in pins if name.startswith("MDUMMY"))
    assert dummies == [f"MDUMMY[{index}]" for index in range(2 * schematic.DAC_ROWS)]
    for name in dummies:
        assert pins[name] == ("vdd", "vdd", "vdd", "vdd")


def test_bank_units_float():
    pins = netlist_pins()
    assert not [name for name in pins if name.startswith("MBU")]
    for bit in range(3):
        assert pins[f"MBS{bit}"] == ("avg", f"ccb_{bit}", f"x_{bit}", "vdd")


# sizes in the schematic

def test_ring_sizes(devices, sizes):
    ring = sizes["ring"]
    for stage in range(3):
        assert devices[f"MRN{stage}"]["w"] == schematic.micron(ring["wn"])
        assert devices[f"MRP{stage}"]["w"] == schematic.micron(ring["wp"])
        assert devices[f"MRN{stage}"]["l"] == schematic.micron(ring["l"])
        assert devices[f"MRN{stage}"]["ng"] == str(ring["ng_n"])
        assert devices[f"MRP{stage}"]["ng"] == str(ring["ng_p"])


def test_dac_unit_sizes(devices, sizes):
    dac = sizes["dac"]
    sources = [device for name, device in devices.items() if name.startswith("MU")]
    assert len(sources) == 6
    for device in sources:
        assert device["w"] == schematic.micron(dac["w_unit"]) == "3u"
        assert device["l"] == schematic.micron(dac["l_unit"]) == "1u"


def test_dac_dummy_sizes(devices, sizes):
    dummy = devices[f"MDUMMY[{2 * schematic.DAC_ROWS - 1}:0]"]
    assert (dummy["w"], dummy["l"], dummy["ng"]) == ("3u", "1u", "1")
    assert dummy["w"] == schematic.micron(sizes["dac"]["w_unit"])


def test_dac_dummies_follow_the_unit(tmp_path):
    path = sizes_with(tmp_path, "dac", "w_unit", 4.5)
    found = instances(render(path, schematic.TEMPLATES, tmp_path / "out")[0].read_text())
    assert found[f"MDUMMY[{2 * schematic.DAC_ROWS - 1}:0]"]["w"] == "4.5u"
    assert units(found, "MU") == load_sizes(path)["dac"]["n0"] + 31


def test_dac_switch_sizes(devices):
    assert (devices["MSW4"]["w"], devices["MSW4"]["ng"]) == ("6.4u", "2")
    assert (devices["MSD4"]["w"], devices["MSD4"]["ng"]) == ("6.4u", "2")
    assert devices["MSW0"]["w"] == devices["MSD0"]["w"] == "0.4u"
    assert devices["MSD3"]["l"] == "0.13u"


def test_dump_sizes(devices, sizes):
    assert devices["MDN"]["w"] == schematic.micron(sizes["dump"]["wn"])
    assert devices["MDN"]["l"] == schematic.micron(sizes["dump"]["ln"])


def test_parking_sizes(devices, sizes):
    assert devices["MPN"]["l"] == schematic.micron(sizes["parking"]["ln"]) == "0.35u"
    assert devices["MPN"]["w"] == "1.65u"
    assert devices["MPS"]["w"] == "8u"


def test_bank_and_filter_sizes(devices, sizes):
    assert [devices[f"MBS{bit}"]["w"] for bit in range(3)] == ["1u", "2u", "4u"]
    side = schematic.micron(sizes["bank"]["c_unit_side"])
    assert devices["CB2[3:0]"]["w"] == devices["CB2[3:0]"]["l"] == side
    assert (devices["RF"]["w"], devices["RF"]["l"]) == ("0.5u", "25u")
    assert devices["CF"]["w"] == "26u"
    assert devices["CD"]["w"] == "17u"


def test_base_group_has_no_switch(sizes):
    groups = {group["tag"]: (group["units"], group["w_switch"], group["ng_switch"]) for group in dac_groups(sizes)}
    assert groups["base"] == (sizes["dac"]["n0"], 0, 0)
    assert groups["4"] == (16, pytest.approx(6.4), 2)


# value limits

@pytest.mark.parametrize("section, key", [("ring", "wn"), ("parking", "ln"), ("bias", "iref_ua")])
def test_zero_length_fails(tmp_path, section, key):
    with pytest.raises(SchematicError, match=rf"\[{section}\] {key} = 0.0 must be positive"):
        load_sizes(sizes_with(tmp_path, section, key, "0.0"))


@pytest.mark.parametrize("section, key", [("ring", "wn"), ("parking", "ln"), ("bias", "iref_ua")])
def test_tiny_length_passes(tmp_path, section, key):
    assert load_sizes(sizes_with(tmp_path, section, key, "1e-6"))[section][key] == 1e-6


def test_negative_length_fails(tmp_path):
    with pytest.raises(SchematicError, match="must be positive"):
        load_sizes(sizes_with(tmp_path, "dac", "l_unit", "-1.0"))


def test_zero_count_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"\[dac\] n0 = 0 must be positive"):
        load_sizes(sizes_with(tmp_path, "dac", "n0", 0))


def test_one_count_passes(tmp_path):
    assert load_sizes(sizes_with(tmp_path, "dac", "n0", 1))["dac"]["n0"] == 1


def test_float_count_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"\[dac\] n0 = 68.0 must be a whole number"):
        load_sizes(sizes_with(tmp_path, "dac", "n0", "68.0"))


def test_integer_count_passes(tmp_path):
    assert load_sizes(sizes_with(tmp_path, "dac", "n0", "68"))["dac"]["n0"] == 68


def test_integer_length_becomes_float(tmp_path):
    value = load_sizes(sizes_with(tmp_path, "ring", "wn", "6"))["ring"]["wn"]
    assert value == 6.0
    assert isinstance(value, float)


@pytest.mark.parametrize("section, key", [("ring", "ng_n"), ("ring", "wn")])
def test_bool_fails(tmp_path, section, key):
    with pytest.raises(SchematicError, match=rf"\[{section}\] {key} = True is not a number"):
        load_sizes(sizes_with(tmp_path, section, key, "true"))


def test_string_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"\[ring\] wn = '6.0' is not a number"):
        load_sizes(sizes_with(tmp_path, "ring", "wn", '"6.0"'))


@pytest.mark.parametrize("value", ["inf", "nan"])
def test_not_finite_fails(tmp_path, value):
    with pytest.raises(SchematicError, match=rf"\[dac\] w_switch_unit = {value} "):
        load_sizes(sizes_with(tmp_path, "dac", "w_switch_unit", value))


# bad files

@pytest.mark.parametrize("name, message", [
    ("sizes_missing_section.toml", r"section \[gate\] is missing"),
    ("sizes_missing_key.toml", r"\[ring\] has no key 'ng_p'"),
    ("sizes_garbled.toml", "not valid TOML"),
])
def test_bad_sizes_file(name, message):
    with pytest.raises(SchematicError, match=message) as error:
        load_sizes(CASES / name)
    assert str(CASES / name) in str(error.value)


def test_missing_sizes_file(tmp_path):
    path = tmp_path / "sizes.toml"
    with pytest.raises(SchematicError, match="cannot read") as error:
        load_sizes(path)
    assert str(path) in str(error.value)


def test_folder_as_sizes_file(tmp_path):
    with pytest.raises(SchematicError, match="cannot read") as error:
        load_sizes(tmp_path)
    assert str(tmp_path) in str(error.value)


def test_binary_sizes_file(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes(b"[ring]\nwn = \xff\xfe\n")
    with pytest.raises(SchematicError, match="not valid TOML") as error:
        load_sizes(path)
    assert str(path) in str(error.value)


def test_section_not_a_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("ring = 6.0\n" + SIZES.read_text().replace("[ring]", "[unused]"))
    with pytest.raises(SchematicError, match=r"section \[ring\] is missing"):
        load_sizes(path)


# command

@pytest.mark.parametrize("name, message", [
    ("sizes_missing_section.toml", r"section \[gate\] is missing"),
    ("sizes_missing_key.toml", r"\[ring\] has no key 'ng_p'"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_absent.toml", "cannot read"),
])
def test_command_bad_sizes(tmp_path, name, message):
    run = run_command("--sizes", CASES / name, "--output", tmp_path / "out")
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("caslock schematic: ")
    assert str(CASES / name) in run.stderr
    assert re.search(message, run.stderr)
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "out").exists()


def test_command_writes_schematic(tmp_path):
    run = run_command("--sizes", "design/sizes.toml", "--output", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"wrote {tmp_path / 'osc_cell.sch'}\nwrote {tmp_path / 'bias.inc'}\n"
    assert (tmp_path / "osc_cell.sch").read_text() == COMMITTED.read_text()


def test_command_output_is_a_file(tmp_path):
    target = tmp_path / "taken"
    target.write_text("")
    run = run_command("--output", target)
    assert run.returncode != 0
    assert run.stderr.startswith("caslock schematic: ")
    assert str(target) in run.stderr
    assert "Traceback" not in run.stderr


# fingers

@pytest.mark.parametrize("width, fingers", [(27.2, 8), (6.4, 2), (4.0, 1), (4.02, 2), (0.15, 1)])
def test_fingers_for(width, fingers):
    assert fingers_for(width) == fingers


def test_fingers_for_float_product():
    # 68 * 0.4 gives 27.200000000000003
    assert fingers_for(68 * 0.4) == 8


@pytest.mark.parametrize("width", [4.01, 12.01, 0.155])
def test_fingers_without_grid_split_fail(width):
    # 401 and 1201 grid steps are prime, and 0.155 um is off the grid
    with pytest.raises(SchematicError, match=rf"{width:g} um cannot be split into fingers"):
        fingers_for(width)


def test_dac_switch_off_grid_fails(tmp_path):
    with pytest.raises(SchematicError, match="cannot be split into fingers"):
        dac_groups(load_sizes(sizes_with(tmp_path, "dac", "w_switch_unit", 0.4005)))


def test_fingers_split_past_twice_the_least():
    # 27.88 um needs 7 fingers at 4 um, but the first count on the grid is 17 (1.64 um)
    assert fingers_for(27.88) == 17


def test_dac_switch_fingers_on_grid(sizes):
    for group in dac_groups(sizes)[1:]:
        finger = group["w_switch"] / group["ng_switch"]
        assert finger <= schematic.FINGER_WIDTH
        assert finger / schematic.GRID == pytest.approx(round(finger / schematic.GRID), abs=1e-6)
        width = max(schematic.MIN_WIDTH, group["units"] * sizes["dac"]["w_switch_unit"])
        assert group["w_switch"] == pytest.approx(width, abs=1e-9)


# templates

def test_undefined_variable_fails(tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "probe.sch.j2").write_text("v {xschem version=3.4.7 file_version=1.2}\nw={{ nothing }}\n")
    with pytest.raises(SchematicError, match="'nothing' is undefined") as error:
        render(SIZES, templates, tmp_path / "out")
    assert "probe.sch.j2" in str(error.value)
    assert not (tmp_path / "out" / "probe.sch").exists()


def test_no_templates_fails(tmp_path):
    with pytest.raises(SchematicError, match="no \\*.sch.j2 templates"):
        render(SIZES, tmp_path, tmp_path / "out")


def test_bias_include_follows_the_sizes(tmp_path):
    output = tmp_path / "out"
    written = render(SIZES, schematic.TEMPLATES, output, output / "bias.inc")
    text = (output / "bias.inc").read_text()
    assert output / "bias.inc" in written
    sizes = schematic.load_sizes(SIZES)
    assert f".param iref = {sizes['bias']['iref_ua']:.6g}u" in text
    assert text.count("Xbd") == sizes["bias"]["diode_units"]
    assert "Written by `python3 -m caslock schematic`" in text
