import argparse
import sys

from caslock import layout, schematic


def run_schematic(args):
    for path in schematic.render(args.sizes, args.templates, args.output):
        print(f"wrote {path}")


def run_layout_sizes(args):
    print(f"wrote {layout.write(args.sizes, args.output)}")


def main(argv=None):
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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except schematic.SchematicError as error:
        sys.exit(f"caslock {args.command}: {error}")


if __name__ == "__main__":
    main()
