"""The integrator loop bench: the pseudo-differential first integrator with the sized amplifier and with an ideal one,
at each corner, and the settling, common-mode and virtual-ground figures read from their waveforms."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kits, rawfile, request as requests

DECKS = {"real": Path("benches/integrator/loop.sp"), "ideal": Path("benches/integrator/loop_ideal.sp")}
AMPLIFIER_PARAMETERS = Path("build/views/ota/ota.params.spice")
BRANCH_PARAMETERS = Path("build/views/integrator/branch.params.spice")
VIEWS = (Path("build/views/ota/ota.spice"), AMPLIFIER_PARAMETERS, Path("build/views/integrator/branch.spice"),
         BRANCH_PARAMETERS)
VECTORS = ("time", "v(out_a)", "v(out_b)", "v(inn_a)", "v(inn_b)")
BRANCH_KEYS = ("period", "gap", "edge", "window", "full_scale", "cs_pf", "ci_pf")


class LoopError(ValueError):
    """A loop run or measurement that can't give its figures. The message names the file, vector or clock."""


def parameters(path):
    return kits.parameters(path, LoopError)


def required(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise LoopError(f"{path}: no .param {', '.join(missing)}")
    return {name: values[name] for name in names}


@dataclass(frozen=True)
class Timing:
    period: float
    edge: float
    window: float

    def phase1_ends(self, clocks):
        """The end of phase 1's window in each counted clock, before its falling edge. Clock 0 is the preset."""
        return np.arange(1, clocks + 1) * self.period + self.edge + self.window

    def phase2_ends(self, clocks):
        return self.phase1_ends(clocks) + self.period / 2


@dataclass(frozen=True)
class Waveforms:
    """Per counted clock: the differential output's change over each phase, the output common mode less vdd/2 at
    the end of phase 2, and the larger virtual-ground error of the two halves at the end of each phase, in V."""
    phase1: np.ndarray
    phase2: np.ndarray
    common_mode: np.ndarray
    ground1: np.ndarray
    ground2: np.ndarray


@dataclass(frozen=True)
class Run:
    drift_mv: float
    excursion_mv: float
    ground1_mv: float
    ground2_mv: float


@dataclass(frozen=True)
class Figures:
    corner: str
    clocks: int
    full_step_mv: float
    settling1_mv: float
    settling1_clock: int
    settling2_mv: float
    settling2_clock: int
    real: Run
    ideal: Run

    @property
    def settling1_fraction(self):
        return self.settling1_mv / self.full_step_mv

    @property
    def settling2_fraction(self):
        return self.settling2_mv / self.full_step_mv


def vectors(path):
    """The loop's vectors from the transient plot of a raw file."""
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise LoopError(str(error)) from None
    if len(plots) != 1:
        raise LoopError(f"{path}: {len(plots)} plots, expected the one transient")
    name, found = plots[0]
    if not name.lower().startswith("transient"):
        raise LoopError(f"{path}: plot {name!r} is not a transient")
    missing = [vector for vector in VECTORS if vector not in found]
    if missing:
        raise LoopError(f"{path}: no vector {', '.join(missing)}")
    return {vector: found[vector] for vector in VECTORS}


def measure(found, timing, clocks, vdd, vicm, where="run"):
    if clocks < 1:
        raise LoopError(f"{where}: {clocks} clocks asked, at least 1 needed")
    time = found["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise LoopError(f"{where}: the time vector is not increasing")
    for name, values in found.items():
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise LoopError(f"{where}: vector {name} is not finite on every time point")
    ends1 = timing.phase1_ends(clocks)
    ends2 = timing.phase2_ends(clocks)
    if time[-1] < ends2[-1]:
        reached = int(np.sum(ends2 <= time[-1]))
        raise LoopError(f"{where}: the run ends at {time[-1] * 1e9:.1f} ns with {reached} of {clocks} clocks, "
                        f"before phase 2 of clock {clocks} ends at {ends2[-1] * 1e9:.1f} ns")

    def at(name, instants):
        return np.interp(instants, time, found[name])

    difference = found["v(out_a)"] - found["v(out_b)"]
    after1 = np.interp(ends1, time, difference)
    after2 = np.interp(ends2, time, difference)
    before = np.interp(ends2 - timing.period, time, difference)
    common_mode = (at("v(out_a)", ends2) + at("v(out_b)", ends2)) / 2 - vdd / 2
    ground1 = np.maximum(abs(at("v(inn_a)", ends1) - vicm), abs(at("v(inn_b)", ends1) - vicm))
    ground2 = np.maximum(abs(at("v(inn_a)", ends2) - vicm), abs(at("v(inn_b)", ends2) - vicm))
    return Waveforms(after1 - before, after2 - after1, common_mode, ground1, ground2)


def largest(values):
    """The value of greatest magnitude, with its sign, and its clock counted from 1."""
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index + 1


def summary(waveforms):
    excursion, _ = largest(waveforms.common_mode)
    return Run(drift_mv=1e3 * float(waveforms.common_mode[-1] - waveforms.common_mode[0]),
               excursion_mv=1e3 * excursion,
               ground1_mv=1e3 * float(np.max(waveforms.ground1)),
               ground2_mv=1e3 * float(np.max(waveforms.ground2)))


def compare(corner, clocks, real, ideal, full_step):
    """The figures of a corner from its real and ideal waveforms; full_step is the ideal phase 2 change in V for a
    full-scale input."""
    settling1, clock1 = largest(real.phase1 - ideal.phase1)
    settling2, clock2 = largest(real.phase2 - ideal.phase2)
    figures = Figures(corner, clocks, 1e3 * full_step, 1e3 * abs(settling1), clock1, 1e3 * abs(settling2), clock2,
                      summary(real), summary(ideal))
    for name, value in [("settling1_mv", figures.settling1_mv), ("settling2_mv", figures.settling2_mv),
                        *((f"{form}.{key}", value) for form in ("real", "ideal")
                          for key, value in vars(getattr(figures, form)).items())]:
        if not math.isfinite(value):
            raise LoopError(f"{corner}: {name} is {value}")
    return figures


@dataclass(frozen=True)
class Design:
    timing: Timing
    vicm: float
    full_step: float


def design(root):
    root = Path(root)
    for view in VIEWS:
        if not (root / view).is_file():
            raise LoopError(f"{root / view}: missing; `make views` and `rowgm integrator` write the views")
    amplifier = required(parameters(root / AMPLIFIER_PARAMETERS), ("vicm",), root / AMPLIFIER_PARAMETERS)
    branch = required(parameters(root / BRANCH_PARAMETERS), BRANCH_KEYS, root / BRANCH_PARAMETERS)
    for name, value in branch.items():
        if value <= 0:
            raise LoopError(f"{root / BRANCH_PARAMETERS}: {name} = {value:g} must be above zero")
    if branch["window"] + 2 * branch["edge"] + branch["gap"] > branch["period"] / 2 * (1 + 1e-6):
        raise LoopError(f"{root / BRANCH_PARAMETERS}: window, both edges and the gap exceed half the period")
    timing = Timing(branch["period"], branch["edge"], branch["window"])
    return Design(timing, amplifier["vicm"], branch["cs_pf"] / branch["ci_pf"] * branch["full_scale"] / 2)


def simulate(kit, corner, form, clocks, root, folder, settings=None):
    """One run of the real or ideal deck in its own folder; returns the path of its raw file."""
    folder = Path(folder)
    raw = folder / "loop.raw"
    raw.unlink(missing_ok=True)
    deck = kits.bench(kit, corner, Path(root) / DECKS[form], root, {"clocks": clocks, **(settings or {})})
    kits.run(folder, deck)
    return raw


def waveforms(raw, found_design, clocks, vdd):
    return measure(vectors(raw), found_design.timing, clocks, vdd, found_design.vicm, where=str(raw))


def run(request_path, clocks=64, names=None, build="build", root=".", jobs=None, report=None, settings=None):
    """Runs the real and ideal forms at each corner, in parallel, and returns the figures by corner. settings may
    set the deck's max_step and reltol."""
    if clocks < 1:
        raise LoopError(f"--clocks: {clocks} must be 1 or more")
    settings = {name: value for name, value in (settings or {}).items() if value is not None}
    for name, value in settings.items():
        if name not in ("max_step", "reltol"):
            raise LoopError(f"{name}: not a transient setting of the loop deck")
        if not value > 0:
            raise LoopError(f"{name}: {value} must be above zero")
    request = requests.read(request_path, root)
    corners = kits.corners(Path(root) / request.limits)
    if names:
        unknown = [name for name in names if name not in {corner.name for corner in corners}]
        if unknown:
            raise LoopError(f"corner {', '.join(unknown)} is not in {request.limits}")
        corners = [corner for corner in corners if corner.name in names]
    found_design = design(root)

    # the real runs are the long ones, so they start first
    folders = {(corner.name, form): Path(build) / "integrator/loop" / f"{corner.name}_{form}"
               for form in DECKS for corner in corners}
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(folders)))
    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {(corner.name, form): executor.submit(simulate, request.kit, corner, form, clocks, root, folder, settings)
                   for (name, form), folder in folders.items() for corner in corners if corner.name == name}
        raws = {}
        for key, future in futures.items():
            raws[key] = future.result()
            if report:
                report(f"loop: {key[0]} {key[1]} done in {folders[key]}")

    results = {}
    for corner in corners:
        measured = {form: waveforms(raws[corner.name, form], found_design, clocks, corner.vdd) for form in DECKS}
        results[corner.name] = compare(corner.name, clocks, measured["real"], measured["ideal"],
                                       found_design.full_step)
    return results


def table(figures):
    rows = [
        ("settling error, phase 2 (mV)", f"{figures.settling2_mv:.4f}", "",
         f"clock {figures.settling2_clock}, {figures.settling2_fraction:.2e} of full scale"),
        ("settling error, phase 1 (mV)", f"{figures.settling1_mv:.4f}", "",
         f"clock {figures.settling1_clock}, {figures.settling1_fraction:.2e} of full scale"),
        ("common-mode drift (mV)", f"{figures.real.drift_mv:+.4f}", f"{figures.ideal.drift_mv:+.4f}",
         "last clock less first, end of phase 2"),
        ("common-mode excursion (mV)", f"{figures.real.excursion_mv:+.4f}", f"{figures.ideal.excursion_mv:+.4f}",
         "largest from vdd/2"),
        ("virtual ground, phase 1 end (mV)", f"{figures.real.ground1_mv:.4f}", f"{figures.ideal.ground1_mv:.4f}",
         "largest |inn - vicm|"),
        ("virtual ground, phase 2 end (mV)", f"{figures.real.ground2_mv:.4f}", f"{figures.ideal.ground2_mv:.4f}",
         "largest |inn - vicm|"),
    ]
    heading = (f"{figures.corner}, {figures.clocks} clocks, full-scale phase 2 change "
               f"{figures.full_step_mv:.1f} mV")
    lines = [heading, "| figure | real | ideal | note |", "|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    return "\n".join(lines)
