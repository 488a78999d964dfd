"""Times the table build against one ngspice process for each (L, VSB) point, and checks that both give the same
arrays."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import kit as kits, request as requests, tables

# shares of a quantity's largest value. The VDS = 0 column gets a looser bound because the first point of each
# drain sweep lands on a solution that depends on the other instances of the netlist.
AGREEMENT = 1e-6
FIRST_POINT = 1e-2


def cores():
    try:
        result = subprocess.run(["nproc"], capture_output=True, text=True)
        return int(result.stdout)
    except (FileNotFoundError, ValueError):
        return len(os.sched_getaffinity(0))


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], capture_output=True,
                                text=True, cwd=Path(__file__).resolve().parent)
    except FileNotFoundError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def whole(request, folder, workers):
    start = time.perf_counter()
    tables.build(request, folder, workers, report=lambda text: None)
    return time.perf_counter() - start


def run_point(job, kit, length, body):
    folder = job.folder.with_name(f"{job.folder.name}_l{length:g}_vsb{body:g}")
    if folder.exists():
        shutil.rmtree(folder)
    kits.run(folder, tables.point_deck(kit, job.corner, job.device, job.width, length, body))
    arrays = tables.collect(folder, kit, job.device, (length,), (body,))
    for raw in ("sweep.raw", "noise.raw"):
        (folder / raw).unlink()
    return arrays


def by_point(request, folder, workers):
    """The same tables from one ngspice process a point. A table is queued for writing once its last point is in."""
    start = time.perf_counter()
    corners = tables.table_corners(request)
    kits.library(request.kit)
    version = kits.ngspice_version()
    jobs = tables.jobs_of(request, corners, folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = {}
        assembled = {}
        remaining = {}
        for job in jobs:
            lengths = tables.LENGTHS[job.device]
            remaining[job] = len(lengths) * len(tables.BODY)
            for k, length in enumerate(lengths):
                for j, body in enumerate(tables.BODY):
                    points[pool.submit(run_point, job, request.kit, length, body)] = (job, k, j)

        writes = []
        for future in as_completed(points):
            job, k, j = points[future]
            arrays = future.result()
            if job not in assembled:
                shape = (len(tables.LENGTHS[job.device]), len(tables.BODY))
                assembled[job] = {quantity: np.empty(shape + values.shape[2:]) for quantity, values in arrays.items()}
            for quantity, values in arrays.items():
                assembled[job][quantity][k, j] = values[0, 0]
            remaining[job] -= 1
            if remaining[job] == 0:
                header = tables.header_of(request.kit, job.corner, job.device, job.width, version)
                writes.append(pool.submit(tables.write, job.path, header, assembled.pop(job), job.device))
        for future in writes:
            future.result()
    return time.perf_counter() - start, len(points)


def compare(request, first, second):
    """Every array of every table of the two builds, by quantity: values, bit-identical values, the largest
    difference at VDS above 0, and the largest overall with where it is. Differences are shares of the quantity's
    largest value in that table."""
    corners = tables.table_corners(request)
    rows = {quantity: [0, 0, 0.0, 0.0, ""] for quantity in tables.SWEPT + tables.NOISE}
    headers = []
    for job, other in zip(tables.jobs_of(request, corners, first), tables.jobs_of(request, corners, second)):
        header, arrays = tables.read(job.path)
        other_header, other_arrays = tables.read(other.path)
        if header != other_header:
            headers.append(job.name)
        for quantity, row in rows.items():
            a, b = arrays[quantity], other_arrays[quantity]
            row[0] += a.size
            row[1] += int(np.count_nonzero(a == b))
            scale = np.maximum(np.abs(a), np.abs(b)).max() or 1.0
            relative = np.abs(a - b) / scale
            rest = relative.copy()
            if rest.ndim == 4:
                rest[..., 0] = 0
            row[2] = max(row[2], float(rest.max()))
            worst = np.unravel_index(np.argmax(relative), relative.shape)
            if relative[worst] > row[3]:
                axes = zip(("L", "VSB", "VGS", "VDS"), worst)
                place = ", ".join(f"{axis} {arrays[axis][index]:g}" for axis, index in axes)
                row[3:] = [float(relative[worst]), f"{job.name}, {place}"]
    return rows, headers


def verdict(rows):
    """The quantities whose two builds differ beyond the bounds."""
    return [quantity for quantity, row in rows.items() if row[2] > AGREEMENT or row[3] > FIRST_POINT]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rowgm.benchmark")
    parser.add_argument("--request", default="designs/ota.toml")
    parser.add_argument("--build", default="build/benchmark")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice processes at a time, for both ways (default: the cores this process may use)")
    parser.add_argument("--rounds", type=int, default=3, help="times each way is built, alternating")
    args = parser.parse_args(argv)
    if args.rounds < 1 or (args.jobs is not None and args.jobs < 1):
        parser.error("--rounds and --jobs must be 1 or more")
    workers = args.jobs or len(os.sched_getaffinity(0))
    folder = Path(args.build)

    try:
        request = requests.read(args.request)
        if folder.exists():
            shutil.rmtree(folder)
        load = ", ".join(f"{value:.2f}" for value in os.getloadavg())
        widths = ", ".join(f"{width:g}" for width in request.finger_widths)
        print(f"tables benchmark at {commit()}: {workers} workers, nproc {cores()}, load average {load}, "
              f"fingers of {widths} um", flush=True)
        processes = len(tables.jobs_of(request, tables.table_corners(request), folder / "whole"))
        times = []
        for number in range(1, args.rounds + 1):
            whole_seconds = whole(request, folder / "whole", workers)
            point_seconds, points = by_point(request, folder / "points", workers)
            times.append((whole_seconds, point_seconds))
            print(f"round {number}: whole build {processes} ngspice processes {whole_seconds:.1f} s, "
                  f"by point {points} processes {point_seconds:.1f} s, ratio {point_seconds / whole_seconds:.2f}, "
                  f"load average {os.getloadavg()[0]:.2f}", flush=True)
        whole_seconds, point_seconds = (float(np.median(column)) for column in zip(*times))
        print(f"median of {args.rounds}: whole build {whole_seconds:.1f} s, by point {point_seconds:.1f} s, "
              f"ratio {point_seconds / whole_seconds:.2f}")
        rows, headers = compare(request, folder / "whole", folder / "points")
    except (requests.RequestError, kits.KitError, tables.TableError) as error:
        print(f"tables benchmark: {error}", file=sys.stderr)
        return 2

    print(f"{'quantity':8} {'values':>9} {'identical':>9} {'VDS > 0':>9} {'largest':>9}  where")
    for quantity, (values, identical, rest, largest, place) in rows.items():
        print(f"{quantity:8} {values:9d} {identical:9d} {rest:9.2g} {largest:9.2g}  {place}")
    beyond = verdict(rows)
    for name in headers:
        print(f"differs: the headers of {name}")
    bounds = f"{AGREEMENT:g} of the largest value at VDS above 0 and {FIRST_POINT:g} at VDS = 0"
    if beyond:
        print(f"differs beyond {bounds}: {', '.join(beyond)}")
    else:
        print(f"the two builds agree within {bounds}")
    return 1 if beyond or headers else 0


if __name__ == "__main__":
    sys.exit(main())
