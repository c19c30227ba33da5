import argparse
import sys

from parma.errors import ParmaError


def _netlist(args):
    from parma import netlist
    design = netlist.write(args.design, args.out)
    print(f"wrote {args.out} from {design.source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="parma", description="Sizes and proves a sense amplifier on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the SPICE schematic of a sizing")
    netlist.add_argument("--design", default="designs/sense_amp.toml")
    netlist.add_argument("--out", default="cells/sense_amp.spice")
    netlist.set_defaults(run=_netlist)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ParmaError as error:
        print(f"parma: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
