import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MARKS = ROOT / "layout" / "marks.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# the check runs in the interpreter that layout/build.sh uses, which has the klayout module
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("t")
def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
box((128, 0), 0, 500, 500, 2500)
box((5, 0), 0, 0, 500, 500)
box((5, 0), 0, 2500, 500, 3000)
box((5, 0), 5000, 0, 5130, 1000)
layout.write(sys.argv[1])
"""

READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for layer in ((111, 0), (14, 0)):
    index = layout.find_layer(*layer)
    region = db.Region(layout.top_cell().begin_shapes_rec(index)) if index is not None else db.Region()
    print(layer[0], region.merged().bbox(), region.count())
"""


def python(*args):
    return subprocess.run([PYTHON, *map(str, args)], capture_output=True, text=True, timeout=120)


@pytest.fixture
def drawn(tmp_path):
    path = tmp_path / "in.gds"
    run = python("-c", DRAW, path)
    assert run.returncode == 0, run.stderr
    return path


def test_marks_cover_body_and_heads(drawn, tmp_path):
    out = tmp_path / "out.gds"
    run = python(MARKS, drawn, out)
    assert run.returncode == 0, run.stderr
    assert "1 rppd marked" in run.stdout
    # body and heads span 0..0.5 by 0..3 um, grown by 0.18 um; the lone gate at x = 5 um is left alone
    lines = python("-c", READ, out).stdout.splitlines()
    assert lines == ["111 (-180,-180;680,3180) 1", "14 (-180,-180;680,3180) 1"]


def test_output_may_replace_input(drawn):
    run = python(MARKS, drawn, drawn)
    assert run.returncode == 0, run.stderr
    assert python("-c", READ, drawn).stdout.splitlines()[0] == "111 (-180,-180;680,3180) 1"


def test_missing_input_fails(tmp_path):
    run = python(MARKS, tmp_path / "absent.gds", tmp_path / "out.gds")
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert not (tmp_path / "out.gds").exists()


def test_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    run = python(MARKS, garbled, tmp_path / "out.gds")
    assert run.returncode != 0
    assert "cannot read" in run.stderr
    assert "Traceback" not in run.stderr


def test_wrong_arguments_fail(drawn):
    run = python(MARKS, drawn)
    assert run.returncode != 0
    assert "usage" in run.stderr
