"""The split switched-RC branch in a transistor-level transient at every corner, against the integrator step's
predictions."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import keys, kit as kits, rawfile, request as requests

DECK = Path("benches/integrator/branch.sp")
PARAMETERS = Path("build/views/integrator/branch.params.spice")
PREDICTIONS = Path("build/views/integrator/branch.toml")
VIEWS = (Path("build/views/integrator/branch.spice"), PARAMETERS, Path("build/views/ota/ota.params.spice"))
RAW = "branch.raw"
CASES = ("high", "low", "middle")

# two clocks bring the branch to its periodic state, and four held windows leave about the residue's fourth power of
# the step, far under the residue itself
BENCH = {"clocks": 2, "hold_windows": 4, "max_step": 200e-12}

# for the tolerance study only: reltol and vntol ten times tighter than the deck's .options. abstol stays at the
# deck's, because at 1e-15 A the operating point before the transient failed on a timestep too small once the pfet
# reset became a held pair (at 78f39cd).
TIGHTER = {**BENCH, "options": "reltol=1e-7 vntol=1e-10 abstol=1e-14"}

# a summed plate voltage step under this leaves the residue without a reference
LEAST_STEP = 1e-3

# charge still missing at the window's end, in summed plate volts, under which the residue is not resolved. The
# settled tails scatter by about 1e-13 V, and the bench and the tighter tolerances part by under 1e-12 V.
LEAST_MISSING = 1e-10

# the held phase 1 must move less over its last window than this share of the charge still missing at the window's end
SETTLED = 0.01

# figure, unit, limit, and whether the limit is a share of the prediction
FIGURES = (
    ("vdd", "V", 1e-6, False),
    ("vin_high", "V", 1e-6, False),
    ("vin_low", "V", 1e-6, False),
    ("r_half_ohm", "ohm", None, False),
    ("cs_pf", "pF", None, False),
    ("ron_n_ohm", "ohm", None, False),
    ("ron_p_ohm", "ohm", None, False),
    ("ron_sample_ohm", "ohm", None, False),
    ("tau_ns", "ns", None, False),
    ("residue", "", 0.2, True),
    ("vx_n_high", "V", 5e-3, False),
    ("vx_n_low", "V", 5e-3, False),
    ("vx_p_high", "V", 5e-3, False),
    ("vx_p_low", "V", 5e-3, False),
    ("gain_error_n", "", 0.2, True),
    ("gain_error_p", "", 0.2, True),
    ("gain_error_difference", "", None, False),
)

# inputs of the prediction that the transient does not give back
NOT_SIMULATED = ("cs_pf", "ron_sample_ohm")

# measured figures that no prediction holds yet, shown beside the comparison
SHOWN = (
    ("sampled_residue", ""),
    ("sampled_residue_high", ""),
    ("sampled_residue_low", ""),
    ("plate_error_n_high_mv", "mV"),
    ("plate_error_p_high_mv", "mV"),
    ("plate_error_n_low_mv", "mV"),
    ("plate_error_p_low_mv", "mV"),
)



class SettlingError(ValueError):
    """A branch run, prediction or measurement that can't be used. The message names it."""


class UnresolvedError(SettlingError):
    """A residue whose missing charge is under the bench's resolution."""


class CornerError(SettlingError):
    """Corners whose run or measurement failed. results holds the figures of the corners that did not."""

    def __init__(self, message, results):
        super().__init__(message)
        self.results = results


@dataclass(frozen=True)
class Timing:
    period: float
    edge: float
    window: float
    source_ohm: float
    ratio: float
    clocks: int
    hold_windows: int
    max_step: float

    @property
    def held(self):
        """Where the last, held phase 1 starts to rise."""
        return self.clocks * self.period

    @property
    def transfer_end(self):
        """Where the last phase 2 starts to fall."""
        return self.held - self.period / 2 + self.edge + self.window

    @property
    def window_end(self):
        return self.held + self.edge + self.window


def parameters(path):
    return kits.parameters(path, SettlingError)


def timing(path, settings=BENCH):
    values = parameters(path)
    missing = [name for name in ("period", "edge", "window", "source_ohm", "cs_pf", "ci_pf") if name not in values]
    if missing:
        raise SettlingError(f"{path}: no {', '.join(missing)}")
    for name in ("period", "edge", "window", "source_ohm", "cs_pf", "ci_pf"):
        if not values[name] > 0:
            raise SettlingError(f"{path}: {name} {values[name]:g} must be above zero")
    return Timing(values["period"], values["edge"], values["window"], values["source_ohm"],
                  values["cs_pf"] / values["ci_pf"], settings["clocks"], settings["hold_windows"],
                  settings["max_step"])


def predictions(path, names, section_name="prediction"):
    """The [prediction.CORNER] tables of branch.toml for the named corners, every figure checked. The [design.CORNER]
    tables hold the same figures with the resistor at the model card's value."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path}: no such prediction file")
    table = keys.load(path.read_text(), path, SettlingError)
    section = table.get(section_name)
    if not isinstance(section, dict):
        raise SettlingError(f"{path}: no [{section_name}] tables")

    found = {}
    for name in names:
        corner = section.get(name)
        if not isinstance(corner, dict):
            raise SettlingError(f"{path}: no {section_name} for corner {name}")
        figures = {}
        for figure, *_ in FIGURES:
            value = corner.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                shown = "missing" if figure not in corner else f"{value!r} is not a number"
                raise SettlingError(f"{path}: {section_name}.{name}.{figure}: {shown}")
            figures[figure] = float(value)
        found[name] = figures
    return found


# measurement

def vector(vectors, name):
    if name not in vectors:
        raise SettlingError(f"no vector {name} in the run")
    values = np.asarray(vectors[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SettlingError(f"vector {name} is not finite")
    return values


def last_before(time, wave, instant, resolution, name):
    """The last sample at or before an instant, which must lie within the resolution of it. Used at clock edges, where
    the waveform jumps just after the instant."""
    slack = 1e-6 * resolution
    index = int(np.searchsorted(time, instant + slack, side="right")) - 1
    if index < 0 or instant - time[index] > resolution:
        raise SettlingError(f"{name}: no sample within {resolution:g} s before t = {instant:g} s")
    return float(wave[index])


def between(time, wave, instant, name):
    """A smooth waveform at an instant, linear between its samples."""
    if not time[0] <= instant <= time[-1]:
        raise SettlingError(f"{name}: t = {instant:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, wave))


def check_clock(time, wave, instant, level, resolution, name):
    value = last_before(time, wave, instant, resolution, name)
    if abs(value - level) > 1e-6:
        raise SettlingError(f"{name} is {value:g} V at t = {instant:g} s, not {level:g} V: the clocks and the "
                            "timing do not agree")


def settling(time, charge, timing, name):
    """The residue and the time constant of one held phase 1. charge is the sum of both plates' voltages, which is
    proportional to the charge on the two sampling capacitors."""
    if time[-1] < timing.window_end + timing.window:
        raise SettlingError(f"{name}: the run ends {time[-1]:g} s, less than a window after the phase 1 window")
    start = between(time, charge, timing.held, name)
    end = between(time, charge, timing.window_end, name)
    final = float(charge[-1])
    step = final - start
    if not abs(step) > LEAST_STEP:
        raise SettlingError(f"{name}: the charge steps by {step:.3g} V in phase 1, under {LEAST_STEP:g} V, "
                            "so the residue is undefined")

    missing = final - end
    if not abs(missing) >= LEAST_MISSING:
        raise UnresolvedError(f"{name}: {missing:.3g} V of the charge is missing at the window's end, under the "
                              f"bench's resolution of {LEAST_MISSING:g} V, so the residue is undefined")
    drift = final - between(time, charge, time[-1] - timing.window, name)
    if not abs(drift) <= SETTLED * abs(missing):
        raise SettlingError(f"{name}: the held phase 1 still moves {drift:.3g} V over its last window, against "
                            f"{missing:.3g} V missing at the window's end, so it has not settled")

    # log slope over the middle third of the window
    first = timing.held + timing.edge + timing.window / 3
    second = timing.held + timing.edge + 2 * timing.window / 3
    early = final - between(time, charge, first, name)
    late = final - between(time, charge, second, name)
    if late == 0 or not early / late > 1:
        raise SettlingError(f"{name}: the charge does not approach its final value in the window "
                            f"({early:.3g} V then {late:.3g} V missing)")
    tau = (second - first) / math.log(early / late)
    return abs(missing) / abs(step), tau


def sampled(time, error, timing, name):
    """The sampled residue of one held phase 1. error is the summed plate voltage less its ideal, twice the input
    over VICM, so that a charge which settles off the ideal is counted too."""
    start = between(time, error, timing.held, name)
    end = between(time, error, timing.window_end, name)
    if not abs(start) > LEAST_STEP:
        raise SettlingError(f"{name}: the charge starts {start:.3g} V from the ideal in phase 1, under "
                            f"{LEAST_STEP:g} V, so the sampled residue is undefined")
    return abs(end) / abs(start)


def measure(vectors, timing, resolved=True):
    """Every figure of one corner from the run's vectors. With resolved false, a residue under the bench's resolution
    is given as None with its time constant, for a corner that only shows them."""
    time = vector(vectors, "time")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise SettlingError("time does not rise")
    resolution = timing.max_step
    supply = vector(vectors, "v(vdd)")
    vdd = last_before(time, supply, timing.transfer_end, resolution, "v(vdd)")
    phase1 = vector(vectors, "v(ph1)")
    phase2 = vector(vectors, "v(ph2)")
    check_clock(time, phase2, timing.transfer_end, vdd, resolution, "v(ph2)")
    check_clock(time, phase1, timing.transfer_end, 0.0, resolution, "v(ph1)")
    check_clock(time, phase1, timing.held, 0.0, resolution, "v(ph1)")
    check_clock(time, phase2, timing.held, 0.0, resolution, "v(ph2)")
    if abs(phase1[-1] - vdd) > 1e-6 or abs(between(time, phase1, timing.window_end, "v(ph1)") - vdd) > 1e-6:
        raise SettlingError("v(ph1) is not held at vdd through the last phase 1")

    common = vector(vectors, "v(vcm)")
    cases = {}
    for case in CASES:
        drive = vector(vectors, f"v(drive_{case})")
        node = vector(vectors, f"v(in_{case})")
        bottom_n = vector(vectors, f"v(x{case}.xn)")
        bottom_p = vector(vectors, f"v(x{case}.xp)")
        top = vector(vectors, f"v(x{case}.top)")
        at = timing.transfer_end
        cases[case] = {
            "vin": last_before(time, drive, at, resolution, f"v(drive_{case})"),
            "node": last_before(time, node, at, resolution, f"v(in_{case})"),
            "vx_n": last_before(time, bottom_n, at, resolution, f"v(x{case}.xn)"),
            "vx_p": last_before(time, bottom_p, at, resolution, f"v(x{case}.xp)"),
        }
        if case != "middle":
            charge = bottom_n + bottom_p - 2 * top
            try:
                cases[case]["residue"], cases[case]["tau"] = settling(time, charge, timing, f"the {case} input")
            except UnresolvedError:
                if resolved:
                    raise
                cases[case]["residue"] = cases[case]["tau"] = None
            ideal = 2 * (drive - common)
            cases[case]["sampled"] = sampled(time, charge - ideal, timing, f"the {case} input")
            end = timing.window_end
            cases[case]["plate_n"] = between(time, bottom_n - drive, end, f"v(x{case}.xn)")
            cases[case]["plate_p"] = between(time, bottom_p - drive, end, f"v(x{case}.xp)")

    high, low, middle = cases["high"], cases["low"], cases["middle"]

    # both halves' resistors from the source's current at the end of phase 2
    current = (high["vin"] - high["node"]) / timing.source_ohm
    if not abs(current) > 0:
        raise SettlingError("no current through the source at the high input, so the resistor is undefined")
    r_half = (2 * high["node"] - high["vx_n"] - high["vx_p"]) / current
    if not r_half > 0:
        raise SettlingError(f"the high input gives a resistor of {r_half:.3g} ohm")

    ratio = timing.ratio
    unresolved = high["residue"] is None or low["residue"] is None
    figures = {
        "vdd": vdd,
        "vin_high": high["vin"],
        "vin_low": low["vin"],
        "r_half_ohm": r_half,
        "ron_n_ohm": r_half * high["vx_n"] / (high["node"] - high["vx_n"]),
        "ron_p_ohm": r_half * (vdd - low["vx_p"]) / (low["vx_p"] - low["node"]),
        "tau_ns": None if unresolved else 1e9 * max(high["tau"], low["tau"]),
        "residue": None if unresolved else max(high["residue"], low["residue"]),
        "vx_n_high": high["vx_n"],
        "vx_n_low": low["vx_n"],
        "vx_p_high": high["vx_p"],
        "vx_p_low": low["vx_p"],
        "gain_error_n": ratio * high["vx_n"] / high["vin"],
        "gain_error_p": ratio * (vdd - low["vx_p"]) / (vdd - low["vin"]),
        "gain_error_difference": ratio * abs(middle["vx_n"] - (vdd - middle["vx_p"])) / middle["vin"],
        "sampled_residue": max(high["sampled"], low["sampled"]),
        "sampled_residue_high": high["sampled"],
        "sampled_residue_low": low["sampled"],
        "plate_error_n_high_mv": 1e3 * high["plate_n"],
        "plate_error_p_high_mv": 1e3 * high["plate_p"],
        "plate_error_n_low_mv": 1e3 * low["plate_n"],
        "plate_error_p_low_mv": 1e3 * low["plate_p"],
    }
    for figure, value in figures.items():
        if value is not None and not math.isfinite(value):
            raise SettlingError(f"{figure} is {value}")
    return figures


def read_run(folder, timing, resolved=True):
    path = Path(folder) / RAW
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise SettlingError(str(error)) from None
    transients = [vectors for name, vectors in plots if name.lower().startswith("transient")]
    if len(transients) != 1:
        raise SettlingError(f"{path}: {len(transients)} transient plots, expected one")
    try:
        return measure(transients[0], timing, resolved)
    except SettlingError as error:
        raise SettlingError(f"{path}: {error}") from None


# runs

def deck(kit, corner, root, settings=BENCH, replaced=None):
    """The bench at a corner. replaced maps a view to a file that the deck includes in its place."""
    text = kits.bench(kit, corner, Path(root) / DECK, root,
                      {key: settings[key] for key in ("clocks", "hold_windows", "max_step")})
    for view, other in (replaced or {}).items():
        line = f".include {(Path(root) / view).resolve()}\n"
        if text.count(line) != 1:
            raise SettlingError(f"{DECK}: includes {view} {text.count(line)} times, so it can't be replaced")
        text = text.replace(line, f".include {Path(other).resolve()}\n")
    if settings.get("options"):
        if "\n.control\n" not in text:
            raise SettlingError(f"{DECK}: no .control line to set the options after")
        text = text.replace("\n.control\n", f"\n.control\noption {settings['options']}\n", 1)
    return text


def run_corner(kit, corner, root, folder, settings=BENCH, replaced=None, resolved=True):
    for view in VIEWS:
        if not (Path(root) / view).is_file():
            raise SettlingError(f"{Path(root) / view}: missing, so the branch bench cannot run")
    bench_timing = timing(Path(root) / PARAMETERS, settings)
    kits.run(folder, deck(kit, corner, root, settings, replaced))
    return read_run(folder, bench_timing, resolved)


def simulate(request_path, root=".", build="build", jobs=None, settings=BENCH, names=None, label="branch"):
    """Measured figures by corner. Each corner is one ngspice process in build/integrator/LABEL/CORNER."""
    root = Path(root)
    request = requests.read(root / request_path, root)
    corners = kits.corners(root / request.limits)
    if names is not None:
        unknown = sorted(set(names) - {corner.name for corner in corners})
        if unknown:
            raise SettlingError(f"{', '.join(unknown)}: not a corner of {request.limits}")
        corners = [corner for corner in corners if corner.name in names]
    if jobs is not None and jobs < 1:
        raise SettlingError(f"jobs: {jobs} must be 1 or more")
    workers = min(len(corners), jobs or len(os.sched_getaffinity(0)))
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(run_corner, request.kit, corner, root,
                                            Path(build) / "integrator" / label / corner.name, settings)
                   for corner in corners}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (SettlingError, kits.KitError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise CornerError("; ".join(failures), results)
    return results


# comparison

def compare(predicted, simulated, shown=()):
    """One row a corner and figure: (corner, figure, unit, predicted, simulated, difference, share, limit, relative,
    miss). simulated is None for a figure that the transient does not give back. The figures named in shown follow
    each corner's comparison as rows of their own."""
    rows = []
    for name, expected in predicted.items():
        if name not in simulated:
            raise SettlingError(f"corner {name}: predicted but not simulated")
        for figure, unit, limit, relative in FIGURES:
            value = None if figure in NOT_SIMULATED else simulated[name].get(figure)
            if value is None and figure not in NOT_SIMULATED:
                raise SettlingError(f"corner {name}: {figure} was not measured")
            if value is None:
                rows.append((name, figure, unit, expected[figure], None, None, None, None, False, False))
                continue
            difference = value - expected[figure]
            share = difference / expected[figure] if expected[figure] else math.inf
            if limit is None:
                miss = False
            elif relative:
                miss = not abs(share) <= limit
            else:
                miss = not abs(difference) <= limit
            rows.append((name, figure, unit, expected[figure], value, difference, share, limit, relative, miss))
        rows += uncompared(name, simulated[name], shown)
    return rows


def uncompared(name, simulated, names):
    """Rows of measured figures with no prediction, which never miss. A figure given as None is under the bench's
    resolution."""
    units = {figure: unit for figure, unit, *_ in (*FIGURES, *SHOWN)}
    rows = []
    for figure in names:
        if figure not in units:
            raise SettlingError(f"{figure}: not a figure of the branch bench")
        if figure not in simulated:
            raise SettlingError(f"corner {name}: {figure} was not measured")
        rows.append((name, figure, units[figure], None, simulated[figure], None, None, None, False, False))
    return rows


def table(rows):
    width = max([8, *(len(row[0]) for row in rows)])
    lines = [f"{'corner':{width}} {'figure':22} {'unit':4} {'predicted':>12} {'simulated':>12} {'difference':>12} "
             f"{'share':>9} {'limit':>9}  result"]
    for name, figure, unit, expected, value, difference, share, limit, relative, miss in rows:
        head = f"{name:{width}} {figure:22} {unit:4}"
        if value is None and expected is not None:
            lines.append(f"{head} {expected:12.6g} {'-':>12} {'-':>12} {'-':>9} {'-':>9}  not simulated")
            continue
        if expected is None:
            shown = "-" if value is None else f"{value:.6g}"
            result = "unresolved" if value is None else "shown"
            lines.append(f"{head} {'-':>12} {shown:>12} {'-':>12} {'-':>9} {'-':>9}  {result}")
            continue
        if limit is None:
            bound, result = "-", "shown"
        else:
            bound = f"{100 * limit:g} %" if relative else f"{limit:g} {unit}"
            result = "miss" if miss else "within"
        lines.append(f"{head} {expected:12.6g} {value:12.6g} {difference:12.3g} {100 * share:8.2f}% {bound:>9}  "
                     f"{result}")
    return "\n".join(lines)


def misses(rows):
    return [f"{row[0]} {row[1]}" for row in rows if row[9]]
