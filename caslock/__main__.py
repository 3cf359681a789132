import argparse
import sys
from pathlib import Path

from caslock import array, cases, kit, kuramoto, layout, schematic, size


def run_schematic(args):
    bias = schematic.BIAS if args.output is None else Path(args.output) / "bias.inc"
    for path in schematic.render(args.sizes, args.templates, args.output, bias):
        print(f"wrote {path}")


def run_layout_sizes(args):
    print(f"wrote {layout.write(args.sizes, args.output)}")


def run_size(args):
    command = "python3 -m caslock size " + " ".join(args.words)
    sizes, predictions, summary = size.size(
        args.targets, sizes_path=args.sizes, wiring_path=args.wiring, best=args.best)
    size.write_sizes(sizes, args.output, command, summary["misses"])
    size.write_predictions(predictions, summary, args.predictions, command)
    print(f"wrote {size.describe(args.output)} and {size.describe(args.predictions)} "
          f"in {summary['seconds']:.0f} s")
    for miss in summary["misses"]:
        print(f"not met: {miss}")


def run_dummies(args):
    sizes = schematic.load_sizes(args.sizes, array=False)
    found = layout.dummy_count(args.extracted, sizes)
    wanted = 2 * schematic.DAC_ROWS
    if found != wanted:
        raise schematic.SchematicError(f"{args.extracted}: {found} DAC dummies, {wanted} drawn "
                                       f"({schematic.DAC_ROWS} rows with one at each end)")
    print(f"{args.extracted}: {found} DAC dummies")


def run_wiring(args):
    print(f"wrote {size.describe(size.write_wiring(args.extracted, args.output))}")


def run_cases(args):
    command = "python3 -m caslock cases " + " ".join(args.words)
    picked = cases.generate(args.scale, args.seed)
    cases.write_cases(picked, args.output, command, args.scale, args.seed)
    print(f"wrote {schematic.describe(args.output)}")
    print(cases.summary(picked))


def run_array(args):
    command = ("python3 -m caslock array " + " ".join(args.words)).strip()
    targets = array.read_targets(args.targets)
    settings = kuramoto.read_settings(args.settings)
    corners = kuramoto.load_corners(settings, args.curves, args.limits)
    rppd = array.characterise_rppd(args.limits, [corner.name for corner in corners], args.cache)
    sizes, predictions, distance = array.size(targets, settings, corners, rppd)
    for path in array.write(sizes, predictions, args.sizes, args.predictions, command):
        print(f"wrote {path}")
    averager = sizes["averager"]
    print(f"averager rppd {averager['r_w']:g} x {averager['r_l']:g} um; placement "
          f"{''.join(str(state) for state in sizes['placement']['lock_states'])}, every cluster at least "
          f"{distance:.1f} degrees from the antiphase axis")
    for name, table in predictions.items():
        print(f"{name}: R {table['r_avg_ohm']:.0f} ohm, C {table['c_avg_ff']:.0f} fF, tau {table['tau_ns']:.2f} ns, "
              f"release step {table['release_step_mv']:.1f} mV, level at {targets['sample_ns']:g} ns "
              f"{table['avg_level_mv']:.2f} mV, coupling lost {table['k_loss_pct']:.3f}%")


def main(argv=None):
    words = list(argv if argv is not None else sys.argv[1:])
    if words[:1] == ["kuramoto"]:
        # the phase model has commands of its own
        return kuramoto.main(words[1:])
    parser = argparse.ArgumentParser(prog="python3 -m caslock")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("schematic", help="render xschem/*.sch.j2 from the sizes")
    draw.add_argument("--sizes", default=schematic.SIZES, help="sizes file (design/sizes.toml)")
    draw.add_argument("--templates", default=schematic.TEMPLATES, help="template folder (xschem)")
    draw.add_argument("--output", default=None, help="output folder (the template folder)")
    draw.set_defaults(run=run_schematic)

    export = commands.add_parser("layout-sizes", help="write the sizes as Tcl for the Magic scripts")
    export.add_argument("--sizes", default=schematic.SIZES, help="sizes file (design/sizes.toml)")
    export.add_argument("--output", default=layout.OUTPUT, help="Tcl file (build/layout/sizes.tcl)")
    export.set_defaults(run=run_layout_sizes)

    sizing = commands.add_parser("size", help="size the cell from a target file")
    sizing.add_argument("targets", help="target file (targets/osc_cell.toml)")
    sizing.add_argument("--best", action="store_true",
                        help="where the targets cannot all be met, write the closest sizing and name its misses")
    sizing.add_argument("--sizes", default=schematic.SIZES, help="sizes to start from (design/sizes.toml)")
    sizing.add_argument("--output", default=schematic.SIZES, help="sizes to write (design/sizes.toml)")
    sizing.add_argument("--wiring", default=size.WIRING, help="wiring of the last extraction (design/wiring.toml)")
    sizing.add_argument("--predictions", default=size.PREDICTIONS, help="design/predictions.toml")
    sizing.set_defaults(run=run_size)

    dummies = commands.add_parser("dummies", help="count the DAC dummies in the extracted layout")
    dummies.add_argument("extracted", help="Magic's netlist of osc_cell (build/signoff/array/netlists/osc_cell.spice)")
    dummies.add_argument("--sizes", default=schematic.SIZES, help="sizes file (design/sizes.toml)")
    dummies.set_defaults(run=run_dummies)

    wiring = commands.add_parser("wiring", help="write the wiring of the last extraction for the ring model")
    wiring.add_argument("--extracted", default=str(schematic.ROOT / "build" / "extracted" / "osc_cell.spice"),
                        help="netlist of `signoff extract` (build/extracted/osc_cell.spice)")
    wiring.add_argument("--output", default=size.WIRING, help="design/wiring.toml")
    wiring.set_defaults(run=run_wiring)

    scoring = commands.add_parser("cases", help="pick the fragment and kernel cases that the array scores")
    scoring.add_argument("--scale", type=float, required=True, help="codes a unit of pixel difference")
    scoring.add_argument("--seed", type=int, default=cases.SEED, help=f"seed of the noise textures ({cases.SEED})")
    scoring.add_argument("--output", default=cases.OUTPUT, help="case file (tests/cases/cases.toml)")
    scoring.set_defaults(run=run_cases)

    sizing = commands.add_parser("array", help="size the averager of osc_array and choose its ic placement")
    sizing.add_argument("--targets", default=str(array.TARGETS), help="targets/osc_array.toml")
    sizing.add_argument("--settings", default=str(kuramoto.SETTINGS), help="targets/kuramoto.toml")
    sizing.add_argument("--curves", default=str(kuramoto.CURVES), help="design/ring_curves.toml")
    sizing.add_argument("--limits", default=str(kit.LIMITS), help="signoff/array.limits.toml")
    sizing.add_argument("--sizes", default=str(schematic.SIZES), help="design/sizes.toml, whose [averager] block it writes")
    sizing.add_argument("--predictions", default=str(size.PREDICTIONS), help="design/predictions.toml, whose [array] block it writes")
    sizing.add_argument("--cache", default=str(size.characterise.CACHE), help="characterisation cache (build/caslock)")
    sizing.set_defaults(run=run_array)

    commands.add_parser("kuramoto", help="the phase model: curves, score and study (see its own --help)")

    args = parser.parse_args(argv)
    args.words = [word for word in (argv if argv is not None else sys.argv[1:])[1:]]
    try:
        args.run(args)
    except (schematic.SchematicError, size.SizeError, size.characterise.CharacteriseError,
            cases.CasesError, array.ArrayError, kuramoto.KuramotoError, kit.KitError) as error:
        sys.exit(f"caslock {args.command}: {error}")


if __name__ == "__main__":
    main()
