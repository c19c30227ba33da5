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


def _check_ring(args):
    from parma import ringcheck
    count, findings = ringcheck.check(args.gds, args.cell)
    for finding in findings:
        print(f"check-ring: FAIL: {finding}")
    if findings:
        return 1
    print(f"check-ring: closed VSS guard ring of tap, li1 and met1 around {count} matched devices")
    return 0


def _fit(args):
    from parma import fit
    first_seed = fit.FIRST_SEED if args.first_seed is None else args.first_seed
    result = fit.fit(samples=args.samples, first_seed=first_seed, workers=args.workers, runs=args.runs)
    workers = f" --workers {args.workers}" if args.workers is not None else ""
    command = f"parma fit --samples {args.samples} --first-seed {first_seed}{workers}"
    paths = fit.write(result, command, args.run_name or command, args.model, args.doc)
    for kind, device in result.devices.items():
        print(f"{kind}: A_VT {device.vt.coefficient * 1000:.3f} mV um (pure law {device.vt_pure.coefficient * 1000:.3f}), "
              f"A_beta {device.beta.coefficient * 100:.4f} % um")
    print(f"wrote {', '.join(str(path) for path in paths)}")


def _mc(args):
    import time
    from parma import montecarlo
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    start = time.monotonic()
    limits = montecarlo.LIMITS if args.limits is None else args.limits
    result = montecarlo.run(args.netlist, corners, args.samples, args.first_seed, args.workers, args.runs, limits)
    command = (f"parma mc --netlist {args.netlist} --corners {','.join(corners)} --samples {args.samples} "
               f"--first-seed {args.first_seed}")
    for option, value in (("--workers", args.workers), ("--limits", args.limits)):
        if value is not None:
            command += f" {option} {value}"
    paths = montecarlo.write(result, command, args.run_name or command, args.doc)
    for line in montecarlo.summary(result):
        print(line)
    print(f"{len(corners) * args.samples} runs in {time.monotonic() - start:.0f} s")
    print(f"wrote {', '.join(str(path) for path in paths)}")


def _agreement(args):
    import time
    from parma import agreement
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    designs = args.design or [str(path.relative_to(agreement.ROOT)) for path in agreement.DESIGNS]
    start = time.monotonic()
    sizings = agreement.study(designs, corners, agreement.COMMON_MODES, args.workers, args.runs)
    for line in agreement.summary(sizings):
        print(line)
    print(f"{sum(len(sizing.points) for sizing in sizings)} points in {time.monotonic() - start:.0f} s")
    if args.doc:
        command = f"parma agreement {' '.join(f'--design {path}' for path in designs)} --corners {','.join(corners)}"
        paths = agreement.write(sizings, command, args.run_name or command, args.doc)
        print(f"wrote {', '.join(str(path) for path in paths)}")
    # a shortfall is an unmet figure, which the exit status reports
    return 0 if all(sizing.meets for sizing in sizings) else 1


def _weights(args):
    import time
    from parma import weights
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    start = time.monotonic()
    result = weights.run(args.schematic, args.extracted, args.design, corners, args.shift_mv, args.workers, args.runs)
    command = (f"parma weights --schematic {args.schematic} --extracted {args.extracted} --design {args.design} "
               f"--corners {','.join(corners)} --shift-mv {args.shift_mv:g}")
    print(weights.provenance(command, args.run_name or command))
    for corner in corners:
        print("\n".join(["", *weights.table(result, corner)]))
    print(f"{len(result.trips)} runs in {time.monotonic() - start:.0f} s")


def _wiring(args):
    from parma import wiring
    nets = [name.strip() for name in args.nets.split(",") if name.strip()]
    for line in wiring.table(wiring.wiring(wiring.capacitors(args.netlist), nets)):
        print(line)


def _time(args):
    from parma import cost
    seconds, figures = cost.run(args.bench, args.netlist, args.corner, args.seed, args.mismatch, args.option or ())
    print(f"core seconds: {seconds:.2f}")
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:g}")


def _pex(args):
    from parma import pex
    supplies = [name.strip() for name in args.supplies.split(",") if name.strip()]
    summary, shorted = pex.write(args.netlist, args.out, supplies)
    for line in summary.lines():
        print(line)
    print(f"resistors under {pex.SHORTED_OHMS:g} ohm shorted: {shorted}")
    print(f"wrote {args.out}")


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

    ring = commands.add_parser("check-ring", help="check the VSS guard ring around the matched NMOS devices of a GDS")
    ring.add_argument("--gds", default="build/gds/sense_amp.gds")
    ring.add_argument("--cell", default="sense_amp", help="top cell to check")
    ring.set_defaults(run=_check_ring)

    fit = commands.add_parser("fit", help="fit the pair mismatch coefficients to Monte Carlo runs of the kit")
    fit.add_argument("--samples", type=int, default=500, help="Monte Carlo samples of each size")
    fit.add_argument("--first-seed", type=int, help="seed of the first size, counted up for the others (default 101)")
    fit.add_argument("--workers", type=int, help="ngspice runs at a time (default: the CPUs that this process may run on)")
    fit.add_argument("--model", default="models/mismatch.toml")
    fit.add_argument("--doc", default="doc/mismatch.rst", help="page of the fit, with its plot beside it as PNG")
    fit.add_argument("--runs", default="build/fit", help="folder for the run folder of each size")
    fit.add_argument("--run-name", help="how the page names the run (default: the command)")
    fit.set_defaults(run=_fit)

    mc = commands.add_parser("mc", help="offset statistics from one ngspice run for each mismatch sample")
    mc.add_argument("--netlist", default="build/pex/sense_amp.spice", help="netlist of the cell")
    mc.add_argument("--corners", default="tt_1v62,tt_1v98", help="comma-separated corner names")
    mc.add_argument("--samples", type=int, default=500, help="mismatch samples at each corner")
    mc.add_argument("--first-seed", type=int, default=1001, help="seed of the first sample, counted up for the others")
    mc.add_argument("--workers", type=int, help="ngspice runs at a time (default: the CPUs that this process may run on)")
    mc.add_argument("--doc", default="doc/montecarlo.rst", help="page of the results, with its histogram beside it as PNG")
    mc.add_argument("--limits", help="limits file of the offset rows (default signoff/sense_amp.limits.toml)")
    mc.add_argument("--runs", default="build/mc", help="folder for the run folder of each sample")
    mc.add_argument("--run-name", help="how the page names the run (default: the command)")
    mc.set_defaults(run=_mc)

    study = commands.add_parser("agreement", help="hold the offset equations against ngspice, pair by pair")
    study.add_argument("--design", action="append", help="a sizing, given once for each (default: "
                       "designs/sense_amp.toml and tests/cases/reference_latch.toml)")
    study.add_argument("--corners", default="tt_1v62,tt_1v98", help="comma-separated corner names")
    study.add_argument("--workers", type=int, help="ngspice runs at a time (default: the CPUs that this process may run on)")
    study.add_argument("--runs", default="build/agreement", help="folder for the run folder of each point")
    study.add_argument("--doc", help="write the page of the study here, with its plot beside it as PNG")
    study.add_argument("--run-name", help="how the page names the run (default: the command)")
    study.set_defaults(run=_agreement)

    weights = commands.add_parser("weights", help="offset weight of each matched device, schematic against extracted")
    weights.add_argument("--schematic", default="cells/sense_amp.spice")
    weights.add_argument("--extracted", default="build/pex/sense_amp.spice")
    weights.add_argument("--design", default="designs/sense_amp.toml", help="sizing that gives the finger counts")
    weights.add_argument("--corners", default="tt_1v62,tt_1v98", help="comma-separated corner names")
    weights.add_argument("--shift-mv", type=float, default=20.0, help="how far each device's gate is moved below its net")
    weights.add_argument("--workers", type=int, help="ngspice runs at a time (default: the CPUs that this process may run on)")
    weights.add_argument("--runs", default="build/weights", help="folder for the run folder of each device")
    weights.add_argument("--run-name", help="how the output names the run (default: the command)")
    weights.set_defaults(run=_weights)

    wiring = commands.add_parser("wiring", help="wiring capacitance of nets of an extracted netlist")
    wiring.add_argument("--netlist", default="build/pex/sense_amp.spice")
    wiring.add_argument("--nets", default="qa,qb,s", help="comma-separated net names")
    wiring.set_defaults(run=_wiring)

    timing = commands.add_parser("time", help="core seconds of one ngspice run of a bench, with its figures")
    timing.add_argument("--bench", required=True, help="ngspice bench deck")
    timing.add_argument("--netlist", default="build/pex/sense_amp.spice", help="netlist of the cell")
    timing.add_argument("--corner", default="tt_1v98")
    timing.add_argument("--seed", type=int, default=1)
    timing.add_argument("--mismatch", action="store_true", help="turn on the kit's mismatch, drawn from the seed")
    timing.add_argument("--option", action="append", help="put `.option OPTION` before the bench's .control line; "
                        "can be given more than once")
    timing.set_defaults(run=_time)

    pex = commands.add_parser("pex", help="reduce the supply networks of an R and C extracted netlist")
    pex.add_argument("--netlist", required=True, help="netlist from R and C extraction")
    pex.add_argument("--out", required=True)
    pex.add_argument("--supplies", default="VDD,VSS", help="comma-separated supply nets")
    pex.set_defaults(run=_pex)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except ParmaError as error:
        print(f"parma: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
