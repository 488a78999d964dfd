"""gm/ID tables of the kit's transistors from batch ngspice sweeps, and their reader."""

import io
import json
import os
import shutil
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kits, rawfile
from .point import KITS, model_name

FORMAT = 2
DEVICES = ("nfet", "pfet")
LENGTHS = {
    "nfet": (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
    "pfet": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
}
STEP = 0.02
# the gate axis starts below zero, because the pfet input pair runs at VSG < 0 at hot ff
GATES = np.round(np.arange(-15, 64) * STEP, 2)
DRAINS = np.round(np.arange(64) * STEP, 2)
BODY = (0.0, 0.2, 0.4, 0.6)
NOISE_VDS = 0.6
NOISE_FREQUENCY = 1e3

UNITS = {
    "ID": "A", "VTH": "V", "GM": "S", "GMB": "S", "GDS": "S", "VDSAT": "V",
    "CGG": "F", "CGS": "F", "CGD": "F", "CGB": "F", "CDD": "F", "CSS": "F",
    "STH": "A2/Hz", "SFL": "A2/Hz",
}
SWEPT = ("ID", "VTH", "GM", "GMB", "GDS", "VDSAT", "CGG", "CGS", "CGD", "CGB", "CDD", "CSS")
NOISE = ("STH", "SFL")
SAVED = ("id", "vth", "gm", "gmbs", "gds", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "css",
         "cgso", "cgdo", "cgbo", "capbd", "capbs")


class TableError(ValueError):
    """A table that can't be built, read or looked up. The message names the file, axis or key."""


@dataclass(frozen=True)
class Job:
    corner: kits.Corner
    device: str
    width: float
    path: Path
    folder: Path

    @property
    def name(self):
        return f"{self.corner.name} {self.device} at {self.width:g} um"


def path_of(build, corner, device, width, finger_width):
    suffix = "" if width == finger_width else f"_w{width:g}"
    return Path(build) / "tables" / corner / f"{device}{suffix}.npz"


def model(kit, device):
    return model_name(kit, device)


def deck(kit, corner, device, width):
    """One process a device and corner. Every length is its own instance on the same sources, since the kit picks
    a model bin from each instance's length and width when the netlist is read, and an altered length would keep
    the old bin. The process then loops over the body voltages."""
    title = f"{device} table at {corner.name}, {width:g} um fingers"
    return _deck(kit, corner, device, width, LENGTHS[device], BODY, title)


def point_deck(kit, corner, device, width, length, body):
    """One instance at one body voltage, with that point's noise runs and its one dc sweep."""
    title = f"{device} table point at {corner.name}, {width:g} um fingers, L = {length:g} um, VSB = {body:g} V"
    return _deck(kit, corner, device, width, (length,), (body,), title)


def _deck(kit, corner, device, width, lengths, bodies, title):
    name = model(kit, device)
    sign = 1 if device == "nfet" else -1
    lines = [kits.header(kit, corner, title).rstrip("\n"),
             "vd dd 0 0", "vsense dd d 0", "hout out 0 vsense 1", "vg g 0 0 ac 1", "vb b 0 0"]
    lines += [f"x{k} d g 0 b {name} w={width:g} l={length:g} nf=1" for k, length in enumerate(lengths)]
    lines += [".control", "set filetype=binary", "set appendwrite"]

    # noise runs before any save, which would drop the per-device noise vectors. The integrated plot follows the
    # spectral one only when there are two frequencies or more.
    lines.append(f"alter vd dc = {sign * NOISE_VDS:g}")
    for body in bodies:
        lines.append(f"alter vb dc = {-sign * body:g}")
        for vgs in GATES:
            lines += [f"alter vg dc = {sign * vgs:g}",
                      f"noise v(out) vg dec 1 {NOISE_FREQUENCY:g} {10 * NOISE_FREQUENCY:g} 1",
                      "setplot previous", "write noise.raw", "destroy all"]

    saved = [f"@m.x{k}.m{name}[{quantity}]" for k in range(len(lengths)) for quantity in SAVED]
    lines.append("save v(d) v(g) v(b) " + " ".join(saved))
    for body in bodies:
        lines += [f"alter vb dc = {-sign * body:g}",
                  f"dc vd 0 {sign * DRAINS[-1]:g} {sign * STEP:g} vg {sign * GATES[0]:g} {sign * GATES[-1]:g} "
                  f"{sign * STEP:g}",
                  "write sweep.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _vector(vectors, key, where):
    if key not in vectors:
        raise TableError(f"{where}: ngspice wrote no {key}")
    return vectors[key]


def collect(folder, kit, device, lengths=None, bodies=BODY):
    """The run folder's raw files as the table's arrays, over the lengths and body voltages of its deck."""
    name = model(kit, device)
    sign = 1 if device == "nfet" else -1
    lengths = LENGTHS[device] if lengths is None else lengths
    grid = (len(lengths), len(bodies), GATES.size, DRAINS.size)
    arrays = {quantity: np.empty(grid) for quantity in SWEPT}

    try:
        sweeps = rawfile.read(Path(folder) / "sweep.raw")
        noises = rawfile.read(Path(folder) / "noise.raw")
    except rawfile.RawError as error:
        raise TableError(str(error)) from None
    if len(sweeps) != len(bodies):
        raise TableError(f"{folder}/sweep.raw: {len(sweeps)} sweeps, expected {len(bodies)}")
    if len(noises) != len(bodies) * GATES.size:
        raise TableError(f"{folder}/noise.raw: {len(noises)} noise runs, expected {len(bodies) * GATES.size}")

    expected_gate = np.repeat(sign * GATES, DRAINS.size)
    expected_drain = np.tile(sign * DRAINS, GATES.size)
    for j, (plot, vectors) in enumerate(sweeps):
        where = f"{folder}/sweep.raw, sweep {j}"
        gate, drain, body = (_vector(vectors, key, where) for key in ("v(g)", "v(d)", "v(b)"))
        if gate.shape != expected_gate.shape:
            raise TableError(f"{where}: {gate.size} points, expected {expected_gate.size}")
        if (np.abs(gate - expected_gate).max() > 1e-9 or np.abs(drain - expected_drain).max() > 1e-9
                or np.abs(body + sign * bodies[j]).max() > 1e-9):
            raise TableError(f"{where}: the swept voltages are not the table's grid")
        for k in range(len(lengths)):
            raw = {}
            for quantity in SAVED:
                key = f"@m.x{k}.m{name}[{quantity}]"
                found = [vector for label, vector in vectors.items() if label.endswith(key) or label.endswith(key + ")")]
                if len(found) != 1:
                    raise TableError(f"{where}: ngspice wrote no {key}")
                raw[quantity] = found[0].reshape(GATES.size, DRAINS.size)
            # BSIM4 reports both types with source-referred magnitudes; the overlap and junction parts are added so
            # that the gate and drain capacitances are what a node sees
            arrays["ID"][k, j] = raw["id"]
            arrays["VTH"][k, j] = raw["vth"]
            arrays["GM"][k, j] = raw["gm"]
            arrays["GMB"][k, j] = raw["gmbs"]
            arrays["GDS"][k, j] = raw["gds"]
            arrays["VDSAT"][k, j] = raw["vdsat"]
            arrays["CGG"][k, j] = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
            arrays["CGS"][k, j] = -raw["cgs"] + raw["cgso"]
            arrays["CGD"][k, j] = -raw["cgd"] + raw["cgdo"]
            arrays["CGB"][k, j] = -raw["cgb"] + raw["cgbo"]
            arrays["CDD"][k, j] = raw["cdd"] + raw["cgdo"] + raw["capbd"]
            arrays["CSS"][k, j] = raw["css"] + raw["cgso"] + raw["capbs"]

    for quantity in NOISE:
        arrays[quantity] = np.empty(grid[:3])
    for index, (plot, vectors) in enumerate(noises):
        j, g = divmod(index, GATES.size)
        where = f"{folder}/noise.raw, run {index}"
        frequency = _vector(vectors, "frequency", where)
        if frequency.shape != (2,) or abs(frequency[0] - NOISE_FREQUENCY) > 1e-6 * NOISE_FREQUENCY:
            raise TableError(f"{where}: the first point is not at {NOISE_FREQUENCY:g} Hz")
        for k in range(len(lengths)):
            base = f"onoise.m.x{k}.m{name}"
            # densities in A/rtHz, since the output is the drain current through a 1 ohm transresistance
            arrays["STH"][k, j, g] = _vector(vectors, base + ".id", where)[0] ** 2
            arrays["SFL"][k, j, g] = _vector(vectors, base + ".1overf", where)[0] ** 2

    for quantity, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{folder}: {quantity} holds values that are not finite")
    return arrays


def header_of(kit, corner, device, width, version):
    return {
        "format": FORMAT, "kit": kit, "device": device, "model": model(kit, device),
        "corner": corner.name, "process": corner.process, "temperature": corner.temp, "vdd": corner.vdd,
        "res": corner.res, "cap": corner.cap, "finger_width": width, "fingers": 1, "ngspice": version,
        "units": {quantity: UNITS[quantity] for quantity in SWEPT + NOISE},
        "noise": {"vds": NOISE_VDS, "frequency": NOISE_FREQUENCY},
        "sign": "source-referred magnitudes for both types",
    }


def write(path, header, arrays, device):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    np.savez(buffer, header=np.array(json.dumps(header, sort_keys=True)), L=np.array(LENGTHS[device]),
             VGS=GATES, VDS=DRAINS, VSB=np.array(BODY), **arrays)
    temporary = path.with_name(path.name + ".part")
    temporary.write_bytes(buffer.getvalue())
    temporary.replace(path)


def build_one(job, kit, version):
    if job.folder.exists():
        shutil.rmtree(job.folder)
    kits.run(job.folder, deck(kit, job.corner, job.device, job.width))
    arrays = collect(job.folder, kit, job.device)
    write(job.path, header_of(kit, job.corner, job.device, job.width, version), arrays, job.device)
    # the raw files are large and the table holds all of them
    for raw in ("sweep.raw", "noise.raw"):
        (job.folder / raw).unlink()
    return job


def table_corners(request):
    """The corners of the tables: the limits' corners, then the request's extra ones."""
    return [*kits.corners(request.limits), *request.tables.corners]


def jobs_of(request, corners, build):
    """Every device at every corner at every finger width, the sizing's own width first."""
    found = []
    for width in request.finger_widths:
        for corner in corners:
            for device in DEVICES:
                path = path_of(build, corner.name, device, width, request.finger_width)
                folder = Path(build) / "tables" / "runs" / f"{corner.name}_{device}_w{width:g}"
                found.append(Job(corner, device, width, path, folder))
    return found


def build(request, build="build", workers=None, extra=(), report=print):
    """Every table of the request, in parallel up to the number of cores. extra holds further (name, callable)
    work, such as the passives table, run in the same pool and queued first, because its mismatch sweeps are the
    longest processes."""
    corners = table_corners(request)
    kits.library(request.kit)
    version = kits.ngspice_version()
    work = list(extra)
    work += [(job.name, lambda job=job: build_one(job, request.kit, version))
             for job in jobs_of(request, corners, build)]
    if workers is not None and workers < 1:
        raise TableError(f"jobs: {workers} must be 1 or more")
    workers = workers or len(os.sched_getaffinity(0))
    report(f"tables: {len(work)} ngspice processes, {workers} at a time")
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function): name for name, function in work}
        for done, future in enumerate(as_completed(futures), 1):
            name = futures[future]
            try:
                future.result()
            except (TableError, kits.KitError) as error:
                failures.append(f"{name}: {error}")
                report(f"tables: {name} failed ({done} of {len(work)})")
                continue
            report(f"tables: {name} done ({done} of {len(work)})")
    if failures:
        raise TableError("; ".join(failures))


def read(path, kit=None, device=None, corner=None, finger_width=None):
    """A table and its header, after checking that it is whole and is the one asked for."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; `rowgm tables` builds it")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError, KeyError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    if "header" not in arrays:
        raise TableError(f"{path}: no header")
    try:
        header = json.loads(str(arrays.pop("header")))
    except json.JSONDecodeError:
        raise TableError(f"{path}: the header is garbled") from None
    if not isinstance(header, dict) or header.get("format") != FORMAT:
        raise TableError(f"{path}: header format {header.get('format') if isinstance(header, dict) else header!r}, "
                         f"expected {FORMAT}; `rowgm tables` rebuilds it")

    for key, wanted in (("kit", kit), ("device", device), ("corner", corner), ("finger_width", finger_width)):
        if key not in header:
            raise TableError(f"{path}: the header names no {key}")
        if wanted is not None and header[key] != wanted:
            raise TableError(f"{path}: the header names {key} {header[key]!r}, expected {wanted!r}")
    if header["kit"] not in KITS or header["device"] not in DEVICES:
        raise TableError(f"{path}: the header names {header['kit']} {header['device']}, which rowgm does not size")

    for axis in ("L", "VGS", "VDS", "VSB"):
        if axis not in arrays:
            raise TableError(f"{path}: no {axis} axis")
        values = arrays[axis]
        if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
            raise TableError(f"{path}: the {axis} axis is not rising")
    for axis, wanted in (("VGS", GATES), ("VDS", DRAINS)):
        values = arrays[axis]
        if values.shape != wanted.shape or np.abs(values - wanted).max() > 1e-9:
            raise TableError(f"{path}: the {axis} axis runs from {values[0]:g} to {values[-1]:g} V in {values.size} "
                             f"points, but format {FORMAT} has {wanted[0]:g} to {wanted[-1]:g} V in {wanted.size}")
    shape = tuple(arrays[axis].size for axis in ("L", "VSB", "VGS", "VDS"))
    for quantity in SWEPT + NOISE:
        if quantity not in arrays:
            raise TableError(f"{path}: no {quantity}")
        wanted_shape = shape if quantity in SWEPT else shape[:3]
        if arrays[quantity].shape != wanted_shape:
            raise TableError(f"{path}: {quantity} has shape {arrays[quantity].shape}, expected {wanted_shape}")
        if not np.all(np.isfinite(arrays[quantity])):
            raise TableError(f"{path}: {quantity} holds values that are not finite")
    return header, arrays
