import hashlib
import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from caslock.schematic import ROOT

LIMITS = ROOT / "signoff" / "array.limits.toml"
KIT = "ihp-sg13g2"
TIMEOUT = 600

LIBRARIES = {
    "cornerMOSlv.lib": "mos_{process}",
    "cornerRES.lib": "res_{res}",
    "cornerCAP.lib": "cap_{cap}",
}


class KitError(Exception):
    pass


# corners

def corners(limits=LIMITS):
    try:
        with Path(limits).open("rb") as handle:
            found = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{limits}: cannot read the corners ({error})") from None
    if not found:
        raise KitError(f"{limits}: no [[corner]] tables")
    for corner in found:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise KitError(f"{limits}: a corner has no {', '.join(missing)}")
    return found


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"


def models():
    return kit_folder() / "models"


def library_lines(corner, mismatch=False):
    lines = []
    for library, section in LIBRARIES.items():
        section = section.format(process=corner["process"], res=corner.get("res", "typ"),
                                 cap=corner.get("cap", "typ"))
        if mismatch and library == "cornerMOSlv.lib":
            section += "_mismatch"
        lines.append(f".lib {models() / library} {section}")
    lines.append(f".temp {corner['temp']}")
    return lines


# ngspice

def run_deck(text, folder, timeout=TIMEOUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    spiceinit = kit_folder() / ".spiceinit"
    try:
        (folder / ".spiceinit").write_text(spiceinit.read_text())
    except OSError as error:
        raise KitError(f"{spiceinit}: cannot read ({error.strerror})") from None
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive", PDK=KIT)
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             env=env, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitError(f"{folder}: ngspice did not run ({error})") from None
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise KitError(f"{folder}: ngspice failed, see ngspice.out")
    return folder


def workers():
    return max(1, int(os.environ.get("CASLOCK_WORKERS", os.cpu_count() or 1)))


def run_all(jobs, count=None):
    # jobs are callables that each run one ngspice process in their own folder
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        return list(pool.map(lambda job: job(), jobs))


# cache

MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_mod_mismatch.lib",
               "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_parm.lib", "sg13g2_moslv_stat.lib",
               "cornerCAP.lib", "capacitors_mod.lib", "cornerRES.lib", "resistors_mod.lib")
_digest = {}


def model_digest():
    # the cache key holds the model files, so a new kit release re-runs every characterisation
    if "models" not in _digest:
        digest = hashlib.sha256()
        for name in MODEL_FILES + (".spiceinit",):
            path = (kit_folder() / name) if name == ".spiceinit" else (models() / name)
            try:
                digest.update(name.encode() + path.read_bytes())
            except OSError as error:
                raise KitError(f"{path}: cannot read ({error.strerror})") from None
        _digest["models"] = digest.hexdigest()
    return _digest["models"]


def cached_run(text, cache, result):
    # one folder a deck, named by the hash of the models and the deck; a folder whose result
    # file exists is reused
    key = hashlib.sha256((model_digest() + text).encode()).hexdigest()[:20]
    folder = Path(cache) / key
    if (folder / result).is_file() and (folder / "run.sp").read_text() == text:
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    run_deck(text, folder)
    if not (folder / result).is_file():
        raise KitError(f"{folder}: ngspice wrote no {result}, see ngspice.out")
    return folder
