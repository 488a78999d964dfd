"""rowgm's command line."""

import argparse
import sys
from pathlib import Path

from . import integrator, kit, netlist, passives, point as points, request as requests, resistors, tables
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


def compare_resistors(args):
    problems = resistors.check(args.schematic, args.extracted)
    for problem in problems:
        print(f"rowgm resistors: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"poly resistors of {args.extracted}: third terminals and lengths as in {args.schematic}")
    return 0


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
    step = commands.add_parser("resistors", help="poly resistors' third terminals and lengths in the extracted netlist")
    step.add_argument("--schematic", default="build/views/ota/ota.spice")
    step.add_argument("--extracted", default="build/signoff/ota/netlists/ota.spice")
    step.set_defaults(run=compare_resistors)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (points.PointError, resistors.ResistorError, LayoutError, requests.RequestError, kit.KitError,
            tables.TableError, integrator.IntegratorError) as error:
        print(f"rowgm {args.command}: {error}", file=sys.stderr)
        return 2
