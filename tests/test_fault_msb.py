"""The fault idac_msb_half of signoff/array.toml: signoff checks that row freq_linearity fails on
the patched copy; this test shows that it fails for the faulted ring alone. It runs the fcode
bench on a patched copy of the project at tt on the schematic, one signoff sim run a code."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caslock import measure

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(FAULTS))
import make_idac_msb_half  # noqa: E402

LIMIT = 0.98


def test_the_committed_patch_is_current():
    assert make_idac_msb_half.PATCH.read_text() == make_idac_msb_half.patch_text()


def test_the_patch_says_it_is_a_test_bug():
    assert make_idac_msb_half.PATCH.read_text().startswith("deliberate test bug")


def one_code_deck(text):
    # the fcode deck with its loop over the codes replaced by one run at the code of --at
    start = text.index("foreach k ")
    end = text.index("\nend\n", start) + len("\nend\n")
    loop = text[start:end]
    wrdata = next(line.strip() for line in loop.splitlines() if line.strip().startswith("wrdata"))
    tran = next(line.strip() for line in loop.splitlines() if line.strip().startswith("tran"))
    return text[:start] + f"{tran}\n{wrdata.replace('code_{$k}.txt', 'code.txt')}\n" + text[end:]


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the fault cannot be run")
    copy = tmp_path_factory.mktemp("faulted")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-s", "-i", str(make_idac_msb_half.PATCH)], cwd=copy, check=True)
    deck = copy / "benches" / "fcode.sp"
    deck.write_text(one_code_deck(deck.read_text()))
    codes = ",".join(str(code) for code in measure.CODES)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    run = subprocess.run(["signoff", "sim", "signoff/array.toml", "fcode", "--corner", "tt", "--schematic",
                          "--at", f"code={codes}", "--out", "build/fault"],
                         cwd=copy, capture_output=True, text=True, env=env, timeout=3600)
    gathered = copy / "gathered"
    gathered.mkdir()
    for code in measure.CODES:
        found = copy / "build" / "fault" / "spec" / "fcode" / f"tt_code_{code}.0" / "code.txt"
        assert found.is_file(), f"{found} is missing:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}"
        shutil.copy2(found, gathered / f"code_{code}.txt")
    return measure.fcode(gathered, 1e-9)


def test_the_faulted_ring_misses_the_limit(faulted):
    assert faulted[f"r2_ring{make_idac_msb_half.FAULTED}"] < LIMIT
    assert faulted["r2_worst_ring"] == make_idac_msb_half.FAULTED


def test_every_other_ring_holds_the_limit(faulted):
    others = [faulted[f"r2_ring{ring}"] for ring in range(measure.ARRAY_RINGS) if ring != make_idac_msb_half.FAULTED]
    assert min(others) >= LIMIT
    assert np.isfinite(others).all()
