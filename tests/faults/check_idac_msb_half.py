"""Reads the fault run of idac_msb_half that `signoff run signoff/array.toml` leaves and checks that
row freq_linearity fails there for the faulted ring alone: at every corner of the run, ring FAULTED
of make_idac_msb_half is under the row's limit and every other ring holds it. signoff itself checks
only that the row fails. .ci/run calls this after the sign-off.

    python3 tests/faults/check_idac_msb_half.py [build/signoff/array]
"""
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_idac_msb_half  # noqa: E402

ROOT = make_idac_msb_half.ROOT
RUN = ROOT / "build" / "signoff" / "array"
LIMITS = ROOT / "signoff" / "array.limits.toml"
FAULT = "idac_msb_half"
BENCH = "fcode"
ROW = "freq_linearity"
RINGS = 26


class FaultCheckError(Exception):
    pass


def row_limit(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FaultCheckError(f"{limits}: cannot read the limits ({error})") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise FaultCheckError(f"{limits}: no single row {ROW} with a min")
    return float(rows[0]["min"]), [corner["name"] for corner in table.get("corner", [])]


def read_figures(path):
    # "name = value" lines, as a post prints them; any other line fails
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FaultCheckError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals or not name.strip():
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise FaultCheckError(f"{path}:{number}: cannot read the figure '{line}'") from None
    return figures


def ring_r2(figures, path):
    values = []
    for ring in range(RINGS):
        value = figures.get(f"r2_ring{ring}")
        if value is None or not math.isfinite(value):
            raise FaultCheckError(f"{path}: no finite r2_ring{ring}")
        values.append(value)
    return values


def check(run=RUN, limits=LIMITS, faulted=make_idac_msb_half.FAULTED):
    limit, corners = row_limit(limits)
    if not corners:
        raise FaultCheckError(f"{limits}: no corners")
    folder = Path(run) / "faults" / FAULT / "run"
    if not (folder / "report.json").is_file():
        raise FaultCheckError(f"{folder}: no report.json, so the fault run did not finish")
    lines = []
    for corner in corners:
        path = folder / "spec" / BENCH / corner / "post.log"
        if not path.is_file():
            raise FaultCheckError(f"{path}: missing, so {BENCH} did not run at {corner} with the fault")
        r2 = ring_r2(read_figures(path), path)
        others = [(value, ring) for ring, value in enumerate(r2) if ring != faulted]
        least, worst = min(others)
        if not r2[faulted] < limit:
            raise FaultCheckError(f"{corner}: the faulted ring {faulted} holds R2 {r2[faulted]:.5f}, "
                                  f"at least the limit {limit:g}")
        if least < limit:
            raise FaultCheckError(f"{corner}: ring {worst} misses the limit {limit:g} too, with R2 {least:.5f}")
        lines.append(f"{corner}: ring {faulted} R2 {r2[faulted]:.5f}, the other rings {least:.5f} or more "
                     f"(ring {worst}), limit {limit:g}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        lines = check(*argv[:1])
    except FaultCheckError as error:
        print(f"fault {FAULT}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"fault {FAULT}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
