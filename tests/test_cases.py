import numpy as np
import pytest

from caslock import tomlfile
from caslock.__main__ import main
from caslock.cases import (
    OUTPUT, TARGET_TOLERANCE, TARGETS, CasesError, code_spread, codes_for, dot, generate, normalise, read_cases,
    write_cases)
from caslock.schematic import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def committed():
    return read_cases(OUTPUT)


# dot product

def test_dot_of_two_edges_by_hand():
    # a horizontal edge with a ramp across its middle row against the same edge turned upright:
    # the outer rows give 2 + 2 and the middle row 1.5 + 0.5 + 0 + 0.5 + 1.5, so 8 / 25
    ramp = np.array([1.5, 0.5, 0, -0.5, -1.5])
    x = np.vstack([np.ones(5), np.ones(5), ramp, -np.ones(5), -np.ones(5)])
    w = x.T.copy()
    assert normalise(x) == pytest.approx(x.ravel(), abs=1e-15)
    assert dot(x, w) == pytest.approx(0.32, abs=1e-15)

    hand, scale = read_cases(CASES / "cases_hand.toml")
    assert scale == 2.5
    assert hand[0]["dot"] == 0.32
    assert hand[0]["x"] == pytest.approx(x.ravel())
    assert hand[0]["w"] == pytest.approx(w.ravel())


def test_first_case_against_numpy(committed):
    first = committed[0][0]
    assert first["name"] == "case_01"
    assert first["dot"] == pytest.approx(np.dot(first["x"], first["w"]) / 25, abs=1e-12)


# committed file

def test_committed_cases_are_normalised(committed):
    for case in committed[0]:
        for key in ("x", "w"):
            assert abs(case[key].mean()) < 1e-12, case["name"]
            assert np.sqrt(np.mean(case[key] ** 2)) == pytest.approx(1, abs=1e-12), case["name"]


def test_committed_file_is_current(committed):
    read, scale = committed
    seed = tomlfile.read(OUTPUT, CasesError)["seed"]
    made = generate(scale, seed)
    assert [case["name"] for case in read] == [case["name"] for case in made]
    # floats to 1e-12 rather than by text, because numpy's SIMD sin and exp may differ in the last bit
    # from one CPU to another
    for old, new in zip(read, made):
        assert (old["fragment"], old["kernel"]) == (new["fragment"], new["kernel"])
        assert old["codes"].tolist() == new["codes"]
        assert old["x"] == pytest.approx(new["x"], abs=1e-12)
        assert old["w"] == pytest.approx(new["w"], abs=1e-12)
        assert old["dot"] == pytest.approx(new["dot"], abs=1e-12)


def test_written_file_reads_back_exactly(tmp_path):
    made = generate(2.5)
    path = write_cases(made, tmp_path / "cases.toml", "python3 -m caslock cases --scale 2.5", 2.5, 2026)
    read, scale = read_cases(path)
    assert scale == 2.5
    for old, new in zip(made, read):
        assert np.array_equal(old["x"], new["x"]) and np.array_equal(old["w"], new["w"])
        assert old["dot"] == new["dot"] and old["codes"] == new["codes"].tolist()


def test_first_line_names_the_command():
    first = OUTPUT.read_text().splitlines()[0]
    assert first.startswith("# Written by `python3 -m caslock cases --scale ")
    assert first.endswith("`; do not edit by hand, rerun the command.")


# codes

def test_unrounded_spread_follows_the_dot(committed):
    read, scale = committed
    for case in read:
        assert code_spread(case["x"], case["w"], scale) == pytest.approx(2 * scale ** 2 * (1 - case["dot"]))


def test_rounded_variance_is_affine_in_the_dot(committed):
    read, scale = committed
    dots = np.array([case["dot"] for case in read])
    variance = np.array([np.var(codes_for(case["x"], case["w"], scale)[:25]) for case in read])
    slope, offset = np.polyfit(dots, variance, 1)
    residual = variance - (slope * dots + offset)
    assert slope < 0
    assert 1 - np.sum(residual ** 2) / np.sum((variance - variance.mean()) ** 2) >= 0.95


def test_committed_codes_follow_from_the_file(committed):
    read, scale = committed
    for case in read:
        assert case["codes"].tolist() == codes_for(case["x"], case["w"], scale), case["name"]
        assert 0 <= case["codes"].min() and case["codes"].max() <= 20
        assert case["codes"][25] == 10


def test_dots_are_spread_evenly(committed):
    dots = np.array([case["dot"] for case in committed[0]])
    assert len(dots) == len(TARGETS) == 18
    assert np.all(np.abs(dots - TARGETS) <= TARGET_TOLERANCE)
    assert dots.min() < -0.7 and dots.max() > 0.7


def test_pairs_and_fragments_are_not_overused(committed):
    pairs = [(case["fragment"], case["kernel"]) for case in committed[0]]
    assert len(set(pairs)) == len(pairs)
    fragments = [fragment for fragment, _ in pairs]
    assert max(fragments.count(fragment) for fragment in fragments) <= 2


def test_codes_clip_at_the_limits():
    x = np.zeros(25)
    x[:5] = [10.4, 10.6, -10.6, 9.6, -9.6]
    assert codes_for(x, np.zeros(25), 1.0)[:6] == [20, 20, 0, 20, 0, 10]
    assert codes_for(np.zeros(25), np.zeros(25), 1.0) == [10] * 26


def test_codes_refuse_a_short_fragment():
    with pytest.raises(CasesError, match="24"):
        codes_for(np.zeros(24), np.zeros(25), 1.0)


# inputs

def test_flat_array_cannot_be_normalised():
    with pytest.raises(CasesError, match="RMS is zero"):
        normalise(np.full(25, 0.3))


@pytest.mark.parametrize("scale", [0.0, -2.5, float("nan"), float("inf")])
def test_generate_refuses_a_bad_scale(scale):
    with pytest.raises(CasesError, match="scale"):
        generate(scale)


def test_missing_file():
    with pytest.raises(CasesError, match="cases_absent.toml: cannot read"):
        read_cases(CASES / "cases_absent.toml")


@pytest.mark.parametrize("name, message", [
    ("garbled", "not valid TOML"),
    ("no_case", r"no \[\[case\]\] tables"),
])
def test_unusable_file(name, message):
    with pytest.raises(CasesError, match=f"cases_{name}.toml: {message}"):
        read_cases(CASES / f"cases_{name}.toml")


@pytest.mark.parametrize("name, message", [
    ("missing_key", "no key 'w'"),
    ("short_x", "x has 24 values"),
    ("long_w", "w has 26 values"),
    ("short_codes", "codes has 25 values"),
    ("text_value", r"x\[3\] = '1.0' is not a number"),
    ("nan", r"w\[7\] = nan is not finite"),
    ("half_code", r"codes\[0\] = 3.5 is not an integer"),
    ("bool_code", r"codes\[0\] = True is not an integer"),
    ("code_21", r"codes\[1\] = 21 lies outside"),
    ("code_minus_1", r"codes\[0\] = -1 lies outside"),
    ("ring_26", "the code of ring 26 is 9, not 10"),
    ("dot_above_one", "dot = 1.0000001 lies outside"),
    ("offset", "x has a mean"),
    ("rms", "x has an RMS"),
    ("dot_disagrees", "dot = 0.322, but"),
])
def test_bad_case(name, message):
    with pytest.raises(CasesError, match=f"cases_{name}.toml: hand: {message}"):
        read_cases(CASES / f"cases_{name}.toml")


def test_codes_at_the_limits_pass():
    hand = read_cases(CASES / "cases_hand.toml")[0][0]
    assert hand["codes"][:2].tolist() == [0, 20]


# command

def test_command_writes_the_file(tmp_path, capsys):
    path = tmp_path / "cases.toml"
    main(["cases", "--scale", "3", "--output", str(path)])
    assert path.read_text().splitlines()[0].startswith(
        f"# Written by `python3 -m caslock cases --scale 3 --output {path}`")
    read, scale = read_cases(path)
    assert scale == 3 and len(read) == 18
    assert "18 cases, dot from -0.80" in capsys.readouterr().out


def test_command_refuses_a_bad_scale(tmp_path):
    with pytest.raises(SystemExit, match="must be positive"):
        main(["cases", "--scale", "0", "--output", str(tmp_path / "cases.toml")])
    assert not (tmp_path / "cases.toml").exists()
