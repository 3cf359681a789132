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

def sizes_with(tmp_path, section, key, value, base=SIZES):
    # the committed sizes, or those of base, with one value replaced
    lines = Path(base).read_text().splitlines()
    current = None
    for index, line in enumerate(lines):
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        elif current == section and line.split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            break
    else:
        raise AssertionError(f"no [{section}] {key} in {base}")
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def sizes_without(tmp_path, section, key):
    # the committed sizes with one key of one section left out
    lines = SIZES.read_text().splitlines()
    current = None
    kept = []
    for line in lines:
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        elif current == section and line.split("=")[0].strip() == key:
            continue
        kept.append(line)
    assert len(kept) == len(lines) - 1, f"no [{section}] {key} in {SIZES}"
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def sizes_with_section(tmp_path, section, body):
    # the committed sizes with the body of one section replaced
    text = SIZES.read_text()
    match = re.search(rf"^\[{section}\]\n(.*?)(?=^\[|\Z)", text, re.MULTILINE | re.DOTALL)
    assert match, f"no [{section}] in {SIZES}"
    path = tmp_path / "sizes.toml"
    path.write_text(text[:match.start(1)] + body + "\n" + text[match.end(1):])
    return path


def instances(text):
    found = {}
    for symbol, fields in re.findall(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}$", text, re.MULTILINE):
        attributes = dict(re.findall(r"(\w+)=(\S+)", fields))
        attributes["symbol"] = symbol
        found[attributes["name"]] = attributes
    return found


def units(found, prefix):
    # units of every instance whose name starts with prefix: a bus counts its members, a merged
    # group its m
    total = 0
    for name, attributes in found.items():
        if not name.startswith(prefix):
            continue
        match = re.fullmatch(rf"{prefix}\w*?\[(\d+):(\d+)\]", name)
        if match:
            high, low = map(int, match.groups())
            total += high - low + 1
        else:
            total += int(attributes.get("m", "1"))
    return total


def cell_text(written):
    # osc_cell's schematic among the files that render wrote
    return next(path for path in written if path.name == "osc_cell.sch").read_text()


def run_command(*args):
    return subprocess.run(
        [sys.executable, "-m", "caslock", "schematic", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    output = tmp_path_factory.mktemp("xschem")
    written = render(SIZES, schematic.TEMPLATES, output)
    assert written == [output / "osc_array.sch", output / "osc_cell.sch", output / "osc_cell.sym"]
    return (output / "osc_cell.sch").read_text()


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
    assert devices["MUbase"]["m"] == str(sizes["dac"]["n0"])
    assert [devices[f"MU{bit}"]["m"] for bit in range(5)] == ["1", "2", "4", "8", "16"]


def test_dac_count_follows_n0(tmp_path):
    path = sizes_with(tmp_path, "dac", "n0", 40)
    text = cell_text(render(path, schematic.TEMPLATES, tmp_path / "out"))
    found = instances(text)
    assert found["MUbase"]["m"] == "40"
    assert units(found, "MU") == 71


def test_bank_cap_units(devices):
    assert units(devices, "CB") == 7
    assert [name for name in devices if name.startswith("CB")] == ["CB0[0:0]", "CB1[1:0]", "CB2[3:0]"]


def test_two_switches_per_binary_group(devices):
    assert sorted(name for name in devices if name.startswith("MS")) == [
        "MSD0", "MSD1", "MSD2", "MSD3", "MSD4", "MSW0", "MSW1", "MSW2", "MSW3", "MSW4"]


def netlist_pins(prefix="XM", count=4):
    # the first terminals of every device in the committed netlist, drain gate source bulk for a mos
    pins = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix):
            pins[fields[0][1:]] = tuple(fields[1:1 + count])
    return pins


def test_steering_nets():
    pins = netlist_pins()
    for bit in range(5):
        assert pins[f"MSW{bit}"] == ("vr", f"codeb_{bit}", f"dac_{bit}", "vdd")
        assert pins[f"MSD{bit}"] == ("dump", f"code_{bit}", f"dac_{bit}", "vdd")
        assert pins[f"MU{bit}"] == (f"dac_{bit}", "vg", "vdd", "vdd")
    assert pins["MUbase"] == ("vr", "vg", "vdd", "vdd")
    assert pins["MDN"] == ("dump", "dump", "vss", "vss")


def test_dac_dummies_tied_to_vdd():
    pins = netlist_pins()
    dummies = sorted(name for name in pins if name.startswith("MDUMMY"))
    assert dummies == ["MDUMMY"]
    assert pins["MDUMMY"] == ("vdd", "vdd", "vdd", "vdd")
    assert NETLIST.read_text().count(f" m={2 * schematic.DAC_ROWS}\n") >= 1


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
    dummy = devices["MDUMMY"]
    assert (dummy["w"], dummy["l"], dummy["ng"], dummy["m"]) == ("3u", "1u", "1", str(2 * schematic.DAC_ROWS))
    assert dummy["w"] == schematic.micron(sizes["dac"]["w_unit"])


def test_dac_dummies_follow_the_unit(tmp_path):
    path = sizes_with(tmp_path, "dac", "w_unit", 4.5)
    found = instances(cell_text(render(path, schematic.TEMPLATES, tmp_path / "out")))
    assert found["MDUMMY"]["w"] == "4.5u"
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


def test_bank_and_decap_sizes(devices, sizes):
    assert [devices[f"MBS{bit}"]["w"] for bit in range(3)] == ["1u", "2u", "4u"]
    side = schematic.micron(sizes["bank"]["c_unit_side"])
    assert devices["CB2[3:0]"]["w"] == devices["CB2[3:0]"]["l"] == side
    assert devices["CD"]["w"] == "17u"


def test_filter_sizes(devices, sizes):
    table = sizes["filter"]
    for name, prefix in (("RF1", "r1"), ("RF2", "r2")):
        assert devices[name]["w"] == schematic.micron(table[f"{prefix}_w"])
        assert devices[name]["l"] == schematic.micron(table[f"{prefix}_l"])
    capacitor = devices["MCF"]
    assert capacitor["w"] == schematic.micron(table["c1_ng"] * table["c1_w"])
    assert (capacitor["l"], capacitor["ng"]) == (schematic.micron(table["c1_l"]), str(table["c1_ng"]))
    assert capacitor["symbol"] == "sg13g2_pr/sg13_lv_pmos.sym"
    assert capacitor["m"] == str(table["c1_count"])
    assert not [name for name in devices if name.startswith("CF")]


def filter_sizes(tmp_path, **values):
    path = SIZES
    for key, value in values.items():
        path = sizes_with(tmp_path, "filter", key, value, base=path)
    return instances(cell_text(render(path, schematic.TEMPLATES, tmp_path / "out")))


def test_filter_follows_the_sizes(tmp_path):
    found = filter_sizes(tmp_path, c1_count=30, c1_ng=20, c1_w=1.1, c1_l=0.3, r2_l=30.0)
    assert (found["MCF"]["w"], found["MCF"]["l"], found["MCF"]["ng"]) == ("22u", "0.3u", "20")
    assert units(found, "MCF") == 30
    assert found["RF2"]["l"] == "30u"


def test_filter_width_in_floating_point(tmp_path):
    # 3 fingers of 1.1 um are 3.3000000000000003 um in floating point
    found = filter_sizes(tmp_path, c1_count=13, c1_ng=3, c1_w=1.1)
    assert (found["MCF"]["w"], found["MCF"]["ng"], found["MCF"]["m"]) == ("3.3u", "3", "13")


def test_one_filter_capacitor(tmp_path):
    found = filter_sizes(tmp_path, c1_count=1)
    assert found["MCF"]["m"] == "1"
    assert units(found, "MCF") == 1


def test_filter_nets(sizes):
    pins = netlist_pins()
    assert sorted(name for name in pins if name.startswith("MCF")) == ["MCF"]
    assert pins["MCF"] == ("vdd", "vf", "vdd", "vdd")
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("XMCF "))
    assert line.endswith(f" m={sizes['filter']['c1_count']}")
    resistors = netlist_pins("XRF", 3)
    assert resistors == {"RF1": ("vbias", "vf", "vss"), "RF2": ("vf", "vg", "vss")}
    assert not netlist_pins("XCF")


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


@pytest.mark.parametrize("key", ["c1_ng", "c1_count"])
def test_filter_count_limits(tmp_path, key):
    with pytest.raises(SchematicError, match=rf"\[filter\] {key} = 0 must be positive"):
        load_sizes(sizes_with(tmp_path, "filter", key, 0))
    assert load_sizes(sizes_with(tmp_path, "filter", key, 1))["filter"][key] == 1


@pytest.mark.parametrize("key, value", [("c1_ng", "10.0"), ("c1_count", "13.0"), ("c1_count", "1.5")])
def test_filter_float_count_fails(tmp_path, key, value):
    with pytest.raises(SchematicError, match=rf"\[filter\] {key} = {value} must be a whole number"):
        load_sizes(sizes_with(tmp_path, "filter", key, value))


def test_filter_counts_are_integers(sizes):
    assert isinstance(sizes["filter"]["c1_ng"], int)
    assert isinstance(sizes["filter"]["c1_count"], int)
    assert isinstance(sizes["filter"]["c1_l"], float)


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


@pytest.mark.parametrize("key", ["r1_w", "r1_l", "r2_w", "r2_l", "c1_w", "c1_l", "c1_ng", "c1_count"])
def test_missing_filter_key(tmp_path, key):
    with pytest.raises(SchematicError, match=rf"\[filter\] has no key '{key}'"):
        load_sizes(sizes_without(tmp_path, "filter", key))


def test_one_section_filter_keys_fail(tmp_path):
    path = sizes_with_section(tmp_path, "filter", "r_w = 0.5\nr_l = 25.0\nc_side = 26.0")
    with pytest.raises(SchematicError, match=r"\[filter\] has no key 'r1_w'"):
        load_sizes(path)


@pytest.mark.parametrize("key, value, message", [
    ("c1_ng", '"10"', "is not a number"),
    ("c1_w", "true", "is not a number"),
    ("r2_l", "-3.3", "must be positive"),
    ("r1_w", "nan", "is not finite"),
])
def test_garbled_filter_value(tmp_path, key, value, message):
    with pytest.raises(SchematicError, match=rf"\[filter\] {key} = .* {message}"):
        load_sizes(sizes_with(tmp_path, "filter", key, value))


def test_garbled_filter_line(tmp_path):
    with pytest.raises(SchematicError, match="not valid TOML"):
        load_sizes(sizes_with(tmp_path, "filter", "c1_count", "1 3"))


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
    names = ["osc_array.sch", "osc_cell.sch", "osc_cell.sym", "bias.inc", "array.inc", "array_ic.inc"]
    assert run.stdout == "".join(f"wrote {tmp_path / name}\n" for name in names)
    assert (tmp_path / "osc_array.sch").read_text() == (ROOT / "xschem" / "osc_array.sch").read_text()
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
    with pytest.raises(SchematicError, match="no \\*.sch.j2 or \\*.sym.j2 templates"):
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
