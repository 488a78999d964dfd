"""rowgm's command line."""

import argparse
import dataclasses
import sys
from pathlib import Path

from . import (arrangement, convert, differences, gap, integrator, kit, loop, netlist, passives, point as points,
               request as requests, resistors, settling, second_look, sizing, tables, tempco, wiring)
from .layout import ota as layout
from .layout.shapes import LayoutError


def _write_all(files):
    """Write every (path, text or bytes) only once all of them are made, so that a failure leaves nothing half done."""
    for path, content in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(path.name + ".part")
        if isinstance(content, bytes):
            temporary.write_bytes(content)
        else:
            temporary.write_text(content)
    for path, _ in files:
        path.with_name(path.name + ".part").replace(path)


def views(args):
    design = points.read(args.point)
    views_folder = Path(args.build) / "views" / design.cell
    gds = layout.gds_bytes(design)
    _write_all([
        (views_folder / f"{design.cell}.spice", netlist.schematic(design)),
        (views_folder / f"{design.cell}.params.spice", netlist.parameters(design)),
        (Path(args.build) / "gds" / f"{design.cell}.gds", gds),
    ])
    print(f"views of {design.cell} from {design.source} in {views_folder} and {args.build}/gds")


def build_tables(args):
    if args.jobs is not None and args.jobs < 1:
        raise tables.TableError(f"--jobs: {args.jobs} must be 1 or more")
    request = requests.read(args.request)
    extra = passives.work(request, args.build)
    tables.build(request, args.build, args.jobs, extra=extra,
                 report=lambda text: print(text, file=sys.stderr, flush=True))
    print(f"tables of {request.kit} in {args.build}/tables, with {passives.NAME}")


def size_integrator(args):
    if args.jobs is not None and args.jobs < 1:
        raise integrator.IntegratorError(f"--jobs: {args.jobs} must be 1 or more")
    files, text = integrator.study(requests.read(args.request), points.read(args.point), args.build, args.jobs)
    _write_all(files)
    print(text)
    print(f"integrator views in {files[0][0].parent}")


def size_amplifier(args):
    if args.trade < 0:
        raise sizing.SizingError(f"--trade: {args.trade} must be 0 or more")
    files, text = sizing.run(args.request, args.build, lambda line: print(line, file=sys.stderr, flush=True),
                             args.trade)
    _write_all(files)
    print(text)
    print(f"design point and predictions in {files[0][0].parent}")


def measure_differences(args):
    text, shown = differences.measure(args.request, args.point, args.values, args.output, args.build)
    _write_all([(Path(args.output), text)])
    print(shown)
    print(f"differences of {args.point} in {args.output}")


def second_looks(args):
    rows = second_look.run(args.predictions, args.spec)
    print(second_look.table(rows))
    missed = [row.figure for row in rows if not row.holds]
    if missed:
        print(f"rowgm second-look: {len(missed)} predictions outside their bounds: {', '.join(missed)}",
              file=sys.stderr)
        return 1
    print(f"rowgm second-look: the sizing's slew, quiescent current and offset sigma hold against the sign-off "
          f"at {second_look.CORNER}")
    return 0


def compare_resistors(args):
    problems = resistors.check(args.schematic, args.extracted)
    for problem in problems:
        print(f"rowgm resistors: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"poly resistors of {args.extracted}: third terminals and lengths as in {args.schematic}")
    return 0


def write_wiring(args):
    netlist = Path(args.netlist)
    if netlist.is_absolute():
        try:
            netlist = netlist.relative_to(Path.cwd())
        except ValueError:
            raise wiring.WiringError(f"{netlist}: outside the project, whose path the table would then hold; "
                                     f"copy it under build/") from None
    found = wiring.read_netlist(netlist)
    _write_all([(Path(args.output), wiring.text(found, netlist.as_posix()))])
    print(f"wiring of {len(found.nets)} nets, {found.total():.1f} fF in all, from {netlist} in {args.output}")


def check_wiring(args):
    committed = wiring.read_table(args.table)
    fresh = wiring.read_netlist(args.netlist)
    rows = wiring.compare(committed, fresh)
    print(wiring.table(rows))
    worst = wiring.largest(rows)
    if worst is not None:
        print(f"largest difference: {worst.item}, {worst.fresh:.2f} fF in {args.netlist} against "
              f"{worst.committed:.2f} fF in {args.table} ({worst.difference:+.2f} fF)")
    failed = [row for row in rows if not row.holds]
    for row in failed:
        print(f"rowgm wiring: {row.item}: {row.verdict}", file=sys.stderr)
    if failed:
        print(f"rowgm wiring: {len(failed)} of {len(rows)} figures differ from {args.table} by more than "
              f"{wiring.RELATIVE:.0%} or {wiring.ABSOLUTE_FF:g} fF; `make wiring` after a sign-off writes the "
              f"table afresh", file=sys.stderr)

    budget = wiring.budget(fresh)
    print()
    print(wiring.budget_table(budget))
    closest = wiring.closest(budget)
    print(f"closest to its limit: {closest.item}, {closest.figure:.2f} fF against {closest.limit:g} fF "
          f"({closest.share:.0%})")
    over = [row for row in budget if not row.holds]
    for row in over:
        print(f"rowgm wiring: {row.item}: {row.figure:.2f} fF, where the layout budget holds it under "
              f"{row.limit:g} fF", file=sys.stderr)
    if over:
        print(f"rowgm wiring: {len(over)} of {len(budget)} figures of {args.netlist} at or over the layout budget "
              f"(rowgm architecture, Layout)", file=sys.stderr)

    if failed or over:
        return 1
    print(f"rowgm wiring: every total and listed coupling of {args.netlist} within {wiring.RELATIVE:.0%} or "
          f"{wiring.ABSOLUTE_FF:g} fF of {args.table}, and the folding nodes under the layout budget")
    return 0


def compare_gap(args):
    points = gap.check(args.schematic, args.extracted)
    print(gap.table(points))
    worst = gap.largest(points)
    print(f"largest phase margin difference: {worst.margin_difference:+.2f} deg at {worst.where}, "
          f"{worst.schematic['phase_margin']:.2f} deg in {args.schematic} against "
          f"{worst.extracted['phase_margin']:.2f} deg in {args.extracted}")
    failed = [point for point in points if not point.holds]
    for point in failed:
        print(f"rowgm gap: {point.where}: the extraction takes {point.margin_difference:.2f} deg of phase margin "
              f"from the schematic", file=sys.stderr)
    if failed:
        print(f"rowgm gap: {len(failed)} of {len(points)} points lose more than {gap.LIMIT_DEG:g} deg of phase "
              f"margin in the extraction (rowgm architecture, Layout)", file=sys.stderr)
        return 1
    print(f"rowgm gap: the extraction is within {gap.LIMIT_DEG:g} deg of the schematic's phase margin at every "
          f"point of the ac rows driven at INP; the rows driven at INN are not read")
    return 0


def check_arrangement(args):
    rows = arrangement.check(points.read(args.point), requests.read(args.request), args.build)
    print(arrangement.table(rows))
    row, axis, value = arrangement.largest(rows)
    print(f"largest gradient offset at the input: {value:+.6f} mV, {row.name} ({row.first} {row.second}) along "
          f"{axis}, at {arrangement.GRADIENT_MV_PER_UM * 100:g} mV per 100 um")
    failed = [row for row in rows if not row.holds]
    for row in failed:
        print(f"rowgm arrangement: {row.first} and {row.second}: {row.verdict}, {row.first_fingers} and "
              f"{row.second_fingers} fingers with centroids {float(row.dx):+.2f} nm apart in x and "
              f"{float(row.dy):+.2f} nm in y", file=sys.stderr)
    if failed:
        print(f"rowgm arrangement: {len(failed)} of {len(rows)} matched pairs are not common-centroid within "
              f"{arrangement.TOLERANCE_NM} nm", file=sys.stderr)
        return 1
    print(f"rowgm arrangement: every matched pair of {args.point} shares its centroid within "
          f"{arrangement.TOLERANCE_NM} nm in both axes")
    return 0


# no prediction holds the sampled residue yet
BRANCH_SHOWN = ("sampled_residue",)


def branch(args):
    if args.hold_windows < 1:
        raise settling.SettlingError(f"--hold-windows: {args.hold_windows} must be 1 or more")
    settings = dict(settling.TIGHTER if args.tighter else settling.BENCH, hold_windows=args.hold_windows)
    label = "branch_tighter" if args.tighter else "branch"
    request = requests.read(args.request)
    names = args.corners or [corner.name for corner in kit.corners(request.limits)]
    predicted = settling.predictions(args.predictions, names)
    try:
        simulated = settling.simulate(args.request, ".", args.build, args.jobs, settings, args.corners, label)
    except settling.CornerError as error:
        if error.results:
            print(settling.table(settling.compare({name: predicted[name] for name in error.results}, error.results,
                                                  BRANCH_SHOWN)))
        raise
    rows = settling.compare(predicted, simulated, BRANCH_SHOWN)
    print(settling.table(rows))
    missed = settling.misses(rows)
    if missed:
        print(f"rowgm branch: {len(missed)} figures outside their limits: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


def integrator_loop(args):
    if args.jobs is not None and args.jobs < 1:
        raise loop.LoopError(f"--jobs: {args.jobs} must be 1 or more")
    results = loop.run(args.request, args.clocks, args.corners, args.build, jobs=args.jobs,
                       report=lambda text: print(text, file=sys.stderr, flush=True),
                       settings={"max_step": args.max_step, "reltol": args.reltol})
    print("\n\n".join(loop.table(figures) for figures in results.values()))


def temperature_stand_in(args):
    results = tempco.run(args.request, args.passives, ".", args.build, args.jobs, args.unscaled)
    print(tempco.bench_table(results.benches))
    print()
    print(tempco.branch_table(results.branch))
    if args.unscaled:
        print("rowgm tempco: every body at its drawn length, for comparison with the sign-off's figures; not judged")
        return 0
    unlisted, stale = tempco.verdict(results.missed, tempco.pending(args.pending))
    for item in results.missed:
        if item not in unlisted:
            print(f"rowgm tempco: {tempco.PREFIX}{item} missed, listed in {args.pending}")
    for item in unlisted:
        print(f"rowgm tempco: {tempco.PREFIX}{item} missed and not listed in {args.pending}", file=sys.stderr)
    for key in stale:
        print(f"rowgm tempco: {key} is listed in {args.pending}, but nothing under it misses", file=sys.stderr)
    if unlisted or stale:
        return 1
    print("rowgm tempco: every row and bound holds with the bodies at the model card's resistance"
          if not results.missed else "rowgm tempco: every miss is listed")
    return 0


def _width(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not DEVICE=WIDTH") from None


def convert_point(args):
    request = requests.read(args.request)
    design = points.read(args.point)
    asked = dict(args.width)
    load = convert.load_of(args.load, request.limits) if args.load else None
    new, rows, offsets = convert.run(request, design, asked, args.build, args.corner)
    shown = " ".join(f"--width {name}={width:g}" for name, width in args.width)
    title = f"# generated by rowgm convert {shown} from {args.label or design.source} at {args.corner}"
    if load is not None:
        new = dataclasses.replace(new, load=load)
        title += f", with the load of {args.load}"
    _write_all([(Path(args.output), points.text(new, title))])
    print(convert.table(rows))
    for when, terms in offsets.items():
        print(f"offset sigma {when}, by hand at {args.corner}: " + ", ".join(
            f"{term} {value:.3f} mV" for term, value in terms.items()))
    print(f"converted point in {args.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowgm")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("views", help="schematic netlist and layout from the committed design point")
    step.add_argument("--point", default="designs/ota/point.toml")
    step.add_argument("--build", default="build")
    step.set_defaults(run=views)
    step = commands.add_parser("tables", help="gm/ID tables and the passives and matching table from ngspice sweeps")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--build", default="build")
    step.add_argument("--jobs", type=int, default=None,
                      help="ngspice processes at a time (default: the cores this process may use)")
    step.set_defaults(run=build_tables)
    step = commands.add_parser("integrator", help="the first integrator's switched-RC branch and its load on the amplifier")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--point", default="designs/ota/point.toml")
    step.add_argument("--build", default="build")
    step.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: one a corner)")
    step.set_defaults(run=size_integrator)
    step = commands.add_parser("size", help="the design point and its predictions from the tables and the integrator's load")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--build", default="build")
    step.add_argument("--trade", type=int, default=0,
                      help="after sizing, this many designs from the least tail current up in 2 uA steps")
    step.set_defaults(run=size_amplifier)
    step = commands.add_parser("differences", help="a signed-off point's extracted ac figures less the sizing's model "
                               "of it, for the next sizing pass")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--point", default="designs/ota/point.toml")
    step.add_argument("--values", default=str(gap.EXTRACTED))
    step.add_argument("--output", default=str(differences.TABLE))
    step.add_argument("--build", default="build")
    step.set_defaults(run=measure_differences)
    step = commands.add_parser("second-look", help="the sizing's slew, quiescent current and offset sigma against "
                               "the sign-off's runs at tt")
    step.add_argument("--predictions", default=str(second_look.PREDICTIONS))
    step.add_argument("--spec", default=str(second_look.SPEC))
    step.set_defaults(run=second_looks)
    step = commands.add_parser("resistors", help="poly resistors' third terminals and lengths in the extracted netlist")
    step.add_argument("--schematic", default="build/views/ota/ota.spice")
    step.add_argument("--extracted", default="build/signoff/ota/netlists/ota.spice")
    step.set_defaults(run=compare_resistors)
    step = commands.add_parser("wiring", help="the per-net wiring table of an extracted netlist")
    actions = step.add_subparsers(dest="action", required=True)
    action = actions.add_parser("write", help="the table from an extracted netlist")
    action.add_argument("--netlist", default=wiring.NETLIST)
    action.add_argument("--output", default=wiring.TABLE)
    action.set_defaults(run=write_wiring)
    action = actions.add_parser("check", help="a fresh extracted netlist against the committed table")
    action.add_argument("--netlist", default=wiring.NETLIST)
    action.add_argument("--table", default=wiring.TABLE)
    action.set_defaults(run=check_wiring)
    step = commands.add_parser("gap", help="the extracted netlist's phase margin against the schematic's at every "
                               "point of the ac rows driven at INP")
    step.add_argument("--extracted", default=str(gap.EXTRACTED))
    step.add_argument("--schematic", default=str(gap.SCHEMATIC))
    step.set_defaults(run=compare_gap)
    step = commands.add_parser("arrangement", help="each matched pair's centroids and the offset of a threshold "
                               "gradient from the drawn finger positions")
    step.add_argument("--point", default="designs/ota/point.toml")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--build", default="build")
    step.set_defaults(run=check_arrangement)
    step = commands.add_parser("branch", help="transient of the split switched-RC branch against its predictions")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--predictions", default=str(settling.PREDICTIONS))
    step.add_argument("--build", default="build")
    step.add_argument("--jobs", type=int, default=None,
                      help="ngspice processes at a time (default: the cores this process may use)")
    step.add_argument("--corners", nargs="+", default=None, help="a subset of the limits file's corners")
    step.add_argument("--hold-windows", type=int, default=settling.BENCH["hold_windows"],
                      help="length of the held last phase 1 in sampling windows")
    step.add_argument("--tighter", action="store_true",
                      help="the tolerance study's settings, in build/integrator/branch_tighter")
    step.set_defaults(run=branch)
    step = commands.add_parser("loop", help="the integrator loop with the amplifier and with an ideal one, at each corner")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--build", default="build")
    step.add_argument("--clocks", type=int, default=64)
    step.add_argument("--corners", nargs="+", default=None, help="corner names (default: every corner of the limits)")
    step.add_argument("--jobs", type=int, default=None,
                      help="ngspice processes at a time (default: the cores this process may use)")
    step.add_argument("--max-step", type=float, default=None, help="the transient's largest step in s (default 2e-9)")
    step.add_argument("--reltol", type=float, default=None, help="ngspice's reltol (default 1e-5)")
    step.set_defaults(run=integrator_loop)
    step = commands.add_parser("tempco", help="the ac and slew rows and the branch transient with each res_xhigh_po body "
                               "lengthened to the model card's resistance at the run's temperature")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--passives", default="build/tables/passives.toml")
    step.add_argument("--pending", default=str(tempco.PENDING))
    step.add_argument("--build", default="build")
    step.add_argument("--jobs", type=int, default=None,
                      help="ngspice processes at a time (default: the cores this process may use)")
    step.add_argument("--unscaled", action="store_true",
                      help="the same runs with every body at its drawn length, to compare with the sign-off")
    step.set_defaults(run=temperature_stand_in)
    step = commands.add_parser("convert", help="a design point moved to other finger widths at the currents that its "
                               "schematic carries")
    step.add_argument("--request", default="designs/ota.toml")
    step.add_argument("--point", default="designs/ota/point.toml")
    step.add_argument("--width", type=_width, action="append", required=True, metavar="DEVICE=WIDTH",
                      help="a device and its new finger width in um; its family moves with it")
    step.add_argument("--output", required=True)
    step.add_argument("--label", default=None, help="the source point as the title line names it")
    step.add_argument("--corner", default=convert.CORNER)
    step.add_argument("--load", default=None, help="the integrator's load view, for the point's load section")
    step.add_argument("--build", default="build")
    step.set_defaults(run=convert_point)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (points.PointError, resistors.ResistorError, LayoutError, requests.RequestError, kit.KitError,
            tables.TableError, integrator.IntegratorError, settling.SettlingError, loop.LoopError,
            tempco.TempcoError, second_look.SecondLookError, convert.ConvertError, wiring.WiringError,
            arrangement.ArrangementError, gap.GapError, differences.DifferenceError) as error:
        print(f"rowgm {args.command}: {error}", file=sys.stderr)
        return 2
