# caslock

caslock sizes coupled ring-oscillator arrays on the open IHP SG13G2 kit at 1.2 V and proves each
sizing on drawn, signed-off blocks. Its central block is a port of a published 26-ring oscillator
inference array: current-DAC rings, capacitive coupling to an averager, and a peak detector that gives
the degree of match. The first block is `osc_cell`, one ring with its current DAC, bias filter,
parking load and coupling bank (doc/osc_cell.rst). The second is `osc_array`, 26 of those rings on one
averager with the bias generator, whose rows are held on its schematic until its layout comes
(doc/osc_array.rst).

## Running it

On a fresh machine, from the repository's root:

```
.ci/install && make signoff    # netlists, layouts and the sign-off run
.ci/install && make test       # the tests
```

`.ci/install` installs the Debian and Python packages that the project uses. The machine must already
have ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`,
the sign-off command that this project needs. `make signoff` writes `netlist/*.spice` with xschem and
`build/gds/*.gds` with Magic (the layout scripts read `design/sizes.toml` through `python3 -m caslock
layout-sizes`), then runs `signoff run signoff/array.toml`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which holds every row, cell and fault that is not built or not met yet.

## Layout of the repository

| folder | contents |
|---|---|
| `caslock/` | the Python package (`python3 -m caslock size`, `python3 -m caslock wiring`, `python3 -m caslock schematic`, `python3 -m caslock layout-sizes`, `python3 -m caslock dummies`, `python3 -m caslock cases`, `python3 -m caslock kuramoto`, `python3 -m caslock array`, `python3 -m caslock.measure`, `python3 -m caslock.lock`, the post of the filter capacitor's channel bench `python3 -m caslock.filter_esr`, and the bank leakage study `python3 -m caslock.leakage`) |
| `targets/` | target files of `caslock size` |
| `design/` | sizes that both views read, caslock's predictions, and the wiring of the last extraction |
| `xschem/` | schematic templates, the schematics written from them, and the netlisting script |
| `netlist/` | netlists written by xschem |
| `layout/` | Magic Tcl layout scripts, the build script and the rppd marker step (`marks.py`) |
| `benches/` | ngspice testbenches |
| `signoff/` | the sign-off configuration, the specification and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and `tests/fixtures/` |
| `doc/` | cell documents, the phase model's study and its plot script, the design review and CI notes |

`python3 -m caslock size targets/osc_cell.toml` sizes the cell from its targets and writes
`design/sizes.toml` and `design/predictions.toml` (doc/caslock.rst). It stops with an error that
names the binding target where the targets cannot all be met, and `--best` writes the closest
sizing with its misses instead. After a change to `design/sizes.toml`, run `python3 -m caslock
schematic` and `make netlist`, and commit the schematics, netlists and `benches/bias.inc`,
`benches/array.inc` and `benches/array_ic.inc` that they write. CI fails when they are stale. After a
change to a netlist, `python3 tests/faults/make_idac_msb_half.py` rewrites the array's fault patch; a
test fails while it is stale. After the sign-off, `.ci/run` calls `tests/faults/check_idac_msb_half.py`,
which reads every ring's R2 from signoff's run of that fault and fails unless the faulted ring alone
misses row freq_linearity.

`python3 -m caslock array` sizes the averager's rppd of `osc_array` and chooses the lock bench's ic
placement on the phase model's curves, and writes the `[averager]` block of `design/sizes.toml` and
the `[array]` block of `design/predictions.toml` (doc/osc_array.rst).

`python3 -m caslock cases --scale 2` writes the 18 fragment and kernel cases to `tests/cases/cases.toml`.
`python3 -m caslock kuramoto curves ...` writes `design/ring_curves.toml` from the runs of `signoff sim`
for `phases_cell`, `curves_cell` and `fcode_cell`, `python3 -m caslock kuramoto study` chooses the DOM
coupling code, code scale and sample time on the phase model and writes them to `design/sizes.toml`
(table `dom`) and `design/kuramoto_study.toml`, and `python3 -m caslock kuramoto score` scores a case
file at each corner (doc/kuramoto.rst). `python3 doc/kuramoto_plots.py` draws the study's plots and
needs matplotlib, which CI does not use.
