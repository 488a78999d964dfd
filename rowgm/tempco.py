"""The ac and slew rows and the branch transient with the res_xhigh_po body at the model card's resistance.

ngspice-45 drops the temperature coefficients of the kit's behavioural body resistor, so every bench away from 25 C
simulates it at its 25 C value. Here each body's drawn length is scaled by the model card's factor at the run's
temperature, and the benches are run again on those netlists.
"""

import csv
import fnmatch
import itertools
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import keys, kit as kits, passives as passive_tables, request as requests, resistors, settling

CONFIG = Path("signoff/ota.toml")
EXTRACTED = Path("build/signoff/ota/netlists/ota.spice")
VALUES = Path("build/signoff/ota/spec/values.csv")
PENDING = Path("signoff/pending")
# the benches of the amplifier whose figures move with the nulling resistor
BENCHES = ("ac", "slew")
BRANCH = Path("build/views/integrator/branch.spice")
PREFIX = "rowgm:tempco:"
SEED = 1

# the branch's resistor against the integrator's model value; a factor of the wrong sense is off by about 30 %
RESISTANCE = 0.005

# request bound of each branch figure
BOUNDS = (("residue", "residue"), ("gain_error_n", "gain_error"), ("gain_error_p", "gain_error"),
          ("gain_error_difference", "halves_difference"))


class TempcoError(ValueError):
    """A stand-in run that can't give its figures. The message names the file, row or point."""


def factor(tc1, tc2, tnom, temperature):
    """The body's resistance at a temperature over its value at tnom."""
    delta = temperature - tnom
    value = 1 + tc1 * delta + tc2 * delta ** 2
    if not value > 0:
        raise TempcoError(f"the body's factor at {temperature:g} C is {value:g}")
    return value


def scaled(text, source, body_factor, offset):
    """The netlist with every res_xhigh_po's drawn length l written as offset + factor (l - offset), so that its
    body, which the kit takes as l - offset long, is factor times longer."""
    try:
        found = resistors.instances(text, source)
    except resistors.ResistorError as error:
        raise TempcoError(str(error)) from None
    if not found:
        raise TempcoError(f"{source}: no res_xhigh_po to scale")
    lines = text.splitlines()
    for index, resistor in found:
        if not resistor.length > offset:
            raise TempcoError(f"{source}:{index + 1}: l = {resistor.length:g} um leaves no body")
        length = offset + body_factor * (resistor.length - offset)
        fields = lines[index].split()
        lines[index] = " ".join(f"l={length:.6f}" if field.lower().startswith("l=") else field for field in fields)
    return "\n".join(lines) + "\n"


# the rows

@dataclass(frozen=True)
class Point:
    where: str
    corner: kits.Corner
    # a crossing of the request's [[amplifier.corner]], which the sign-off does not run
    extra: bool = False

    @property
    def conditions(self):
        corner = self.corner
        return corner.process, corner.res, corner.cap, corner.vdd, corner.temp

    @property
    def label(self):
        return re.sub(r"[ =]", "_", self.where)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float | None
    most: float | None
    stretch: bool
    points: tuple

    def misses(self, value):
        if not math.isfinite(value):
            return True
        return (self.least is not None and value < self.least) or (self.most is not None and value > self.most)

    @property
    def limit(self):
        parts = []
        if self.least is not None:
            parts.append(f"at least {self.least:g}")
        if self.most is not None:
            parts.append(f"at most {self.most:g}")
        return ", ".join(parts)


def _tables(path, root, seen=()):
    """A configuration and every file it includes, in order."""
    path = Path(path)
    full = Path(root) / path
    if path in seen:
        raise TempcoError(f"{path}: included twice")
    if not full.is_file():
        raise TempcoError(f"{path}: no such configuration")
    table = keys.load(full.read_text(), path, TempcoError)
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise TempcoError(f"{path}: include is not a path or a list of paths")
    found = [(path, table)]
    for item in included:
        found += _tables(item, root, (*seen, path))
    return found


def _number(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TempcoError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def rows(config=CONFIG, root=".", bench="ac", extra=()):
    """Every [[spec]] row of the configuration whose figure the bench prints, with the points it holds at. The extra
    corners join every row that names no corners and no at list."""
    corners, specs = [], []
    for path, table in _tables(config, root):
        try:
            corners += kits.parse_corners(table.get("corner", []), path)
        except kits.KitError as error:
            raise TempcoError(str(error)) from None
        specs += [(path, entry) for entry in table.get("spec", [])]
    if not corners:
        raise TempcoError(f"{config}: no [[corner]] entries")

    found = []
    for path, entry in specs:
        figure = entry.get("figure")
        if not isinstance(figure, str) or not isinstance(entry.get("name"), str):
            raise TempcoError(f"{path}: a [[spec]] row without a name or a figure")
        if figure.split(".")[0] != bench:
            continue
        where = f"{path}: spec {entry['name']}"
        if "samples" in entry:
            raise TempcoError(f"{where}: mismatch samples of the {bench} bench are not run here")
        least = _number(entry, "min", where) if "min" in entry else None
        most = _number(entry, "max", where) if "max" in entry else None
        if least is None and most is None:
            raise TempcoError(f"{where}: no min or max")
        chosen = corners
        if "corners" in entry:
            names = entry["corners"]
            unknown = [name for name in names if name not in {corner.name for corner in corners}]
            if unknown:
                raise TempcoError(f"{where}: no corner {', '.join(unknown)}")
            chosen = [corner for corner in corners if corner.name in names]

        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise TempcoError(f"{where}: at is not a table")
        axes = []
        for key, values in at.items():
            if key not in ("temp", "vdd"):
                raise TempcoError(f"{where}: at {key} is not run here, only temp and vdd")
            values = values if isinstance(values, list) else [values]
            axes.append([(key, _number({key: value}, key, where)) for value in values])
        points = []
        for corner in chosen:
            for combination in itertools.product(*axes):
                label = " ".join([corner.name, *(f"{key}={value:g}" for key, value in combination)])
                points.append(Point(label, replace(corner, **dict(combination))))
        if not at and "corners" not in entry:
            known = {corner.name for corner in corners}
            for corner in extra:
                if corner.name in known:
                    raise TempcoError(f"{where}: the extra corner {corner.name} repeats a corner of {config}")
                points.append(Point(corner.name, corner, True))
        found.append(Row(entry["name"], figure, least, most, bool(entry.get("stretch", False)), tuple(points)))
    if not found:
        raise TempcoError(f"{config}: no [[spec]] row of the {bench} bench")
    return found


def signoff_values(path):
    """values.csv of a sign-off run, by row and place."""
    path = Path(path)
    if not path.is_file():
        raise TempcoError(f"{path}: no such values file; `signoff run` writes it")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TempcoError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TempcoError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            values[(line["row"], line["where"])] = value
    return values


def figures(log, names, where):
    """The figures that a deck printed as name = number, each exactly once."""
    try:
        return kits.printed(log, names)
    except kits.KitError as error:
        raise TempcoError(f"{where}: {error}") from None


# the pending list

def pending(path):
    """The keys of the project's own rows for this check."""
    path = Path(path)
    if not path.is_file():
        raise TempcoError(f"{path}: no such pending list")
    keys = []
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith(PREFIX):
            if len(fields) < 2 or not fields[1].strip():
                raise TempcoError(f"{path}: {fields[0]} gives no reason")
            keys.append(fields[0])
    return keys


def verdict(missed, listed):
    """(unlisted misses, rows under which nothing fails)."""
    unlisted = [item for item in missed if not any(fnmatch.fnmatchcase(PREFIX + item, key) for key in listed)]
    stale = [key for key in listed if not any(fnmatch.fnmatchcase(PREFIX + item, key) for item in missed)]
    return unlisted, stale


# the runs

@dataclass(frozen=True)
class Body:
    tc1: dict
    tc2: float
    tnom: float
    offset: float

    def factor(self, corner):
        if corner.res not in self.tc1:
            raise TempcoError(f"no res_xhigh_po tc1 at res {corner.res}")
        return factor(self.tc1[corner.res], self.tc2, self.tnom, corner.temp)


def body(kit, passives_path):
    table = passive_tables.read(passives_path, kit)
    entries = {setting: table.table["xhrpoly"][setting] for setting in passive_tables.SETTINGS}
    tc2 = {entry["tc2"] for entry in entries.values()}
    tnom = {entry["tnom"] for entry in entries.values()}
    if len(tc2) != 1 or len(tnom) != 1:
        raise TempcoError(f"{passives_path}: tc2 or tnom differs between the res settings")
    offset = passive_tables.body_length_offset(kits.library(kit) / "continuous/models_resistors.spice")
    return Body({setting: entry["tc1"] for setting, entry in entries.items()}, tc2.pop(), tnom.pop(), offset)


def write_scaled(source, folder, body_factor, offset):
    source = Path(source)
    if not source.is_file():
        raise TempcoError(f"{source}: no such netlist")
    path = Path(folder) / source.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(scaled(source.read_text(), str(source), body_factor, offset))
    return path


def bench_point(kit, bench, point, root, folder, netlist, names, body_factor, offset):
    cell = write_scaled(Path(root) / netlist, folder, body_factor, offset)
    deck = kits.bench(kit, point.corner, Path(root) / "benches" / f"{bench}.sp", root, seed=SEED, cells=[cell])
    return figures(kits.run(folder, deck), names, f"{folder}/run.log")


def branch_corner(kit, corner, root, folder, body_factor, offset, resolved=True):
    view = write_scaled(Path(root) / BRANCH, folder, body_factor, offset)
    try:
        return settling.run_corner(kit, corner, root, folder, settling.BENCH, {BRANCH: view}, resolved)
    except settling.SettlingError as error:
        raise TempcoError(f"branch at {corner.name}: {error}") from None


@dataclass(frozen=True)
class Results:
    benches: list
    branch: list
    missed: list


@dataclass(frozen=True)
class BranchLine:
    """One corner of the branch. An extra corner of the request has no design table, so compared holds its figures
    as shown rows, and share and resistance_miss are None."""
    corner: kits.Corner
    factor: float
    compared: list
    share: float | None
    resistance_miss: bool | None
    bounds: list


def run(request_path, passives_path, root=".", build="build", jobs=None, unscaled=False, config=CONFIG,
        netlist=EXTRACTED, values_path=VALUES):
    root = Path(root)
    request = requests.read(root / request_path, root)
    found = body(request.kit, passives_path)
    bench_rows = [(bench, row) for bench in BENCHES for row in rows(config, root, bench, request.amplifier_corners)]
    signoff = signoff_values(root / values_path)
    limits_corners = kits.corners(root / request.limits)
    design = settling.predictions(root / settling.PREDICTIONS, [corner.name for corner in limits_corners], "design")
    branch_corners = [*limits_corners, *request.integrator.corners]

    def scale(corner):
        return 1.0 if unscaled else found.factor(corner)

    distinct, names = {}, {bench: set() for bench in BENCHES}
    for bench, row in bench_rows:
        names[bench].add(row.figure.split(".", 1)[1])
        for point in row.points:
            if not point.extra and (row.name, point.where) not in signoff:
                raise TempcoError(f"{values_path}: no {row.name} at {point.where}")
            distinct.setdefault((bench, point.conditions), point)
    if jobs is not None and jobs < 1:
        raise TempcoError(f"jobs: {jobs} must be 1 or more")
    workers = jobs or len(os.sched_getaffinity(0))
    runs = Path(build) / "tempco"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench_futures = {(bench, conditions): pool.submit(bench_point, request.kit, bench, point, root,
                                                          runs / bench / point.label, netlist, sorted(names[bench]),
                                                          scale(point.corner), found.offset)
                         for (bench, conditions), point in distinct.items()}
        # the residue against the held charge is only shown at the extra corners, where it may be unresolved
        branch_futures = {corner.name: pool.submit(branch_corner, request.kit, corner, root,
                                                   runs / "branch" / corner.name, scale(corner), found.offset,
                                                   corner.name in design)
                          for corner in branch_corners}
        failures, bench_figures, branch_figures = [], {}, {}
        for key, future in bench_futures.items():
            try:
                bench_figures[key] = future.result()
            except (TempcoError, kits.KitError) as error:
                failures.append(f"{key[0]} at {distinct[key].where}: {error}")
        for name, future in branch_futures.items():
            try:
                branch_figures[name] = future.result()
            except (TempcoError, kits.KitError) as error:
                failures.append(str(error))
    if failures:
        raise TempcoError("; ".join(failures))

    missed = []
    bench_lines = []
    for bench, row in bench_rows:
        name = row.figure.split(".", 1)[1]
        for point in row.points:
            value = bench_figures[(bench, point.conditions)][name]
            miss = row.misses(value)
            before = None if point.extra else signoff[(row.name, point.where)]
            bench_lines.append((row, point, scale(point.corner), before, value, miss))
            # a crossing's miss is an item of its own, so that listing it leaves the row held at the other points
            item = f"{row.name}_{point.where}" if point.extra else row.name
            if miss and not row.stretch and item not in missed:
                missed.append(item)

    branch_lines, branch_missed = branch_verdict(request.integrator, branch_corners, design, branch_figures, scale)
    missed += [item for item in branch_missed if item not in missed]
    return Results(bench_lines, branch_lines, missed)


def _branch_rows(name, design, simulated):
    """(rows, share, resistance miss) of one corner, the last two None where no design table holds the corner."""
    shown = [figure for figure, _ in settling.SHOWN]
    if name not in design:
        simulated_names = [figure for figure, *_ in settling.FIGURES if figure not in settling.NOT_SIMULATED]
        return settling.uncompared(name, simulated, [*simulated_names, *shown]), None, None
    expected = design[name]
    compared = settling.compare({name: expected}, {name: simulated}, shown)
    share = simulated["r_half_ohm"] / expected["r_half_ohm"] - 1
    return compared, share, not abs(share) <= RESISTANCE


def branch_verdict(integrator, corners, design, figures, scale):
    """(lines, missed items) of the branch at every corner. A corner with a design table is compared with it and held
    to every bound of BOUNDS; every corner is held to the sampled residue, one item a corner."""
    lines, missed = [], []

    def miss(item):
        if item not in missed:
            missed.append(item)

    for corner in corners:
        try:
            compared, share, resistance_miss = _branch_rows(corner.name, design, figures[corner.name])
        except settling.SettlingError as error:
            raise TempcoError(f"branch at {corner.name}: {error}") from None
        simulated = figures[corner.name]
        bounds = []
        if share is not None:
            for figure, key in BOUNDS:
                bound = getattr(integrator, key)
                over = not simulated[figure] <= bound
                bounds.append((figure, key, bound, simulated[figure], over))
                if over:
                    miss(f"branch_{figure}")
            if resistance_miss or settling.misses(compared):
                miss("branch_prediction")
        value = simulated["sampled_residue"]
        over = not value <= integrator.residue
        bounds.append(("sampled_residue", "residue", integrator.residue, value, over))
        if over:
            miss(f"branch_sampled_residue_{corner.name}")
        lines.append(BranchLine(corner, scale(corner), compared, share, resistance_miss, bounds))
    return lines, missed


# the report

def bench_table(lines):
    out = [f"{'row':34} {'where':26} {'factor':>7} {'limit':>12} {'sign-off':>10} {'model body':>10} "
           f"{'change':>9}  result"]
    for row, point, body_factor, before, after, miss in lines:
        result = ("miss, stretch" if row.stretch else "miss") if miss else "within"
        if before is None:
            # a crossing of the request, which the sign-off does not run
            out.append(f"{row.name:34} {point.where:26} {body_factor:7.4f} {row.limit:>12} {'-':>10} {after:10.4g} "
                       f"{'-':>9}  {result}, crossing")
        else:
            out.append(f"{row.name:34} {point.where:26} {body_factor:7.4f} {row.limit:>12} {before:10.4g} "
                       f"{after:10.4g} {after - before:+9.3g}  {result}")
    return "\n".join(out)


def branch_table(lines):
    out = []
    for line in lines:
        if line.share is None:
            out.append(f"branch at {line.corner.name}, body factor {line.factor:.4f}, an extra corner of the request "
                       "with no model figures")
        else:
            out.append(f"branch at {line.corner.name}, body factor {line.factor:.4f}, against the integrator's model "
                       "figures")
        out.append(settling.table(line.compared))
        if line.share is not None:
            out.append(f"r_half_ohm against the model: {100 * line.share:+.3f} % (limit {100 * RESISTANCE:g} %)  "
                       f"{'miss' if line.resistance_miss else 'within'}")
        for figure, key, bound, value, miss in line.bounds:
            out.append(f"{figure} = {value:.4g} against integrator.{key} = {bound:g}  {'miss' if miss else 'within'}")
        out.append("")
    return "\n".join(out).rstrip("\n")
