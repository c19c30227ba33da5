import argparse
import sys

from parma.errors import ParmaError


def _netlist(args):
    from parma import netlist
    design = netlist.write(args.design, args.out)
    print(f"wrote {args.out} from {design.source}")


def _layout(args):
    from parma.layout import build
    result = build.build(args.design, args.out, args.workdir)
    box = result.box()
    print(f"wrote {args.out} from {result.design.source}: {box.width / 1000:.3f} x {box.height / 1000:.3f} um")


def _area(args):
    from parma import design as design_module
    from parma.layout import build
    design = design_module.load(args.design)
    before, after = build.boxes(design)
    for name, box in (("before routing", before), ("after routing", after)):
        width, height = box.width / 1000, box.height / 1000
        print(f"{name}: {width:.3f} x {height:.3f} um = {width * height:.2f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="parma", description="Sizes and proves a sense amplifier on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the SPICE schematic of a sizing")
    netlist.add_argument("--design", default="designs/sense_amp.toml")
    netlist.add_argument("--out", default="cells/sense_amp.spice")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw, place and route the layout of a sizing")
    layout.add_argument("--design", default="designs/sense_amp.toml")
    layout.add_argument("--out", default="build/gds/sense_amp.gds")
    layout.add_argument("--workdir", default="build/layout", help="folder for the device cells")
    layout.set_defaults(run=_layout)

    area = commands.add_parser("area", help="print the layout's bounding box without drawing it")
    area.add_argument("--design", default="designs/sense_amp.toml")
    area.set_defaults(run=_area)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ParmaError as error:
        print(f"parma: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
