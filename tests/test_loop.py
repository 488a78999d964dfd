import shutil
from pathlib import Path

import numpy as np
import pytest

from rowgm import kit, loop
from rowgm.loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/loop"

# a 100 ns clock: phase 1 ends at 46 ns and phase 2 at 96 ns of each clock
TIMING = loop.Timing(period=100e-9, edge=2e-9, window=44e-9)
VDD = 1.2
VICM = 0.45
NS = 1e-9
MV = 1e-3


def grid(clocks, extra=0.0):
    """An uneven time grid to the end of the last clock, with steps of 0.2 to 5.9 ns."""
    pattern = np.array([0.7, 3.1, 1.3, 5.9, 0.2, 2.3]) * NS
    steps = np.resize(pattern, int((clocks + 1) * 100 * NS / pattern.mean()) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= (clocks + 1) * 100 * NS + extra]


def ramps(time, steps, start, stop):
    """A sum of ramps: step k of clock k + 1 rises between start and stop ns into its clock."""
    total = np.zeros_like(time)
    for clock, step in enumerate(steps, start=1):
        total += step * np.clip((time - (clock * 100 + start) * NS) / ((stop - start) * NS), 0, 1)
    return total


def waveforms(phase1, phase2, common=0.0, ground_a=0.0, ground_b=0.0, end=None):
    """Vectors whose differential output steps by phase1[k] mid phase 1 and phase2[k] mid phase 2 of clock k + 1,
    whose common mode is vdd/2 plus common(t), and whose virtual grounds are vicm plus ground_a(t), ground_b(t)."""
    time = grid(len(phase2)) if end is None else end

    def level(value):
        return value(time) if callable(value) else np.full_like(time, value)

    difference = ramps(time, phase1, 10, 30) + ramps(time, phase2, 60, 80)
    middle = VDD / 2 + level(common)
    return {
        "time": time,
        "v(out_a)": middle + difference / 2,
        "v(out_b)": middle - difference / 2,
        "v(inn_a)": VICM + level(ground_a),
        "v(inn_b)": VICM + level(ground_b),
    }


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: written by tests/test_loop.py", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    return path


# the staircase

def test_staircase_steps_on_an_uneven_grid():
    real = loop.measure(waveforms([1.0 * MV, -2.0 * MV, 0.5 * MV], [0.2, -0.1996, 0.2003]), TIMING, 3, VDD, VICM)
    assert real.phase1 == pytest.approx([1.0 * MV, -2.0 * MV, 0.5 * MV], abs=1e-12)
    assert real.phase2 == pytest.approx([0.2, -0.1996, 0.2003], abs=1e-12)

    ideal = loop.measure(waveforms([0.0, -1.8 * MV, 0.6 * MV], [0.2001, -0.2, 0.2]), TIMING, 3, VDD, VICM)
    figures = loop.compare("case", 3, real, ideal, full_step=0.4)
    assert figures.settling2_mv == pytest.approx(0.4, abs=1e-9)
    assert figures.settling2_clock == 2
    assert figures.settling2_fraction == pytest.approx(1e-3, abs=1e-9)
    assert figures.settling1_mv == pytest.approx(1.0, abs=1e-9)
    assert figures.settling1_clock == 1
    assert figures.full_step_mv == pytest.approx(400)


def test_the_preset_clock_is_not_counted():
    # a step in the preset clock's phase 2 moves nothing that the first counted clock measures
    found = waveforms([0.0, 0.0], [0.2, -0.2])
    found["v(out_a)"] = found["v(out_a)"] + 0.05 * (found["time"] > 70 * NS)
    measured = loop.measure(found, TIMING, 2, VDD, VICM)
    assert measured.phase1 == pytest.approx([0.0, 0.0], abs=1e-12)
    assert measured.phase2 == pytest.approx([0.2, -0.2], abs=1e-12)


@pytest.mark.parametrize("errors, clock", [([0.5, 0.2, 0.1], 1), ([0.1, 0.2, -0.5], 3)])
def test_the_largest_error_in_either_place(errors, clock):
    steps = [0.2, -0.2, 0.2]
    ideal = loop.measure(waveforms([0.0] * 3, steps), TIMING, 3, VDD, VICM)
    real = loop.measure(waveforms([error * MV for error in errors],
                                  [step + error * MV for step, error in zip(steps, errors)]), TIMING, 3, VDD, VICM)
    figures = loop.compare("case", 3, real, ideal, full_step=0.4)
    assert (figures.settling1_mv, figures.settling1_clock) == (pytest.approx(0.5, abs=1e-9), clock)
    assert (figures.settling2_mv, figures.settling2_clock) == (pytest.approx(0.5, abs=1e-9), clock)


# common mode and virtual grounds

def test_common_mode_ramp():
    # 2 mV/us: at the ends of phase 2 (196, 296 and 396 ns) the common mode is 0.392, 0.592 and 0.792 mV
    rate = 2 * MV / 1e-6
    measured = loop.measure(waveforms([0.0] * 3, [0.2, -0.2, 0.2], common=lambda time: rate * time),
                            TIMING, 3, VDD, VICM)
    assert measured.common_mode == pytest.approx([0.392 * MV, 0.592 * MV, 0.792 * MV], abs=1e-12)
    run = loop.summary(measured)
    assert run.drift_mv == pytest.approx(0.4, abs=1e-9)
    assert run.excursion_mv == pytest.approx(0.792, abs=1e-9)


@pytest.mark.parametrize("offsets, excursion", [([-0.9, 0.3, 0.1], -0.9), ([0.1, 0.3, -0.9], -0.9),
                                                ([0.9, -0.3, 0.1], 0.9)])
def test_common_mode_excursion_keeps_its_sign(offsets, excursion):
    def common(time):
        return MV * np.select([time < 100 * k * NS + 150 * NS for k in range(1, 4)], offsets, offsets[-1])

    run = loop.summary(loop.measure(waveforms([0.0] * 3, [0.2, -0.2, 0.2], common=common), TIMING, 3, VDD, VICM))
    assert run.excursion_mv == pytest.approx(excursion, abs=1e-9)
    assert run.drift_mv == pytest.approx(offsets[-1] - offsets[0], abs=1e-9)


def test_virtual_ground_per_phase_and_half():
    # half a is 0.3 mV high all along; half b is 0.7 mV low at the end of phase 1 of clock 2 and 0.5 mV high at the
    # end of phase 2 of clock 3, each for 16 ns around the end
    def low_b(time):
        return (-0.7 * MV * (abs(time - 246 * NS) < 8 * NS)) + 0.5 * MV * (abs(time - 396 * NS) < 8 * NS)

    measured = loop.measure(waveforms([0.0] * 3, [0.2, -0.2, 0.2], ground_a=0.3 * MV, ground_b=low_b),
                            TIMING, 3, VDD, VICM)
    run = loop.summary(measured)
    assert run.ground1_mv == pytest.approx(0.7, abs=1e-9)
    assert run.ground2_mv == pytest.approx(0.5, abs=1e-9)
    assert measured.ground2 == pytest.approx([0.3 * MV, 0.3 * MV, 0.5 * MV], abs=1e-12)


# runs that must fail

def test_a_run_one_clock_short_fails():
    found = waveforms([0.0] * 2, [0.2, -0.2])
    with pytest.raises(LoopError, match="2 of 3 clocks"):
        loop.measure(found, TIMING, 3, VDD, VICM)


def test_a_run_that_just_reaches_its_last_phase():
    # the last phase 2 of 2 clocks ends at 296 ns
    last = TIMING.phase2_ends(2)[-1]
    assert last == pytest.approx(296 * NS)
    time = np.append(grid(2)[grid(2) < last], last)
    loop.measure(waveforms([0.0] * 2, [0.2, -0.2], end=time), TIMING, 2, VDD, VICM)
    short = np.append(grid(2)[grid(2) < last], last - 1e-12)
    with pytest.raises(LoopError, match="1 of 2 clocks"):
        loop.measure(waveforms([0.0] * 2, [0.2, -0.2], end=short), TIMING, 2, VDD, VICM)


def test_no_clocks_fails():
    with pytest.raises(LoopError, match="0 clocks asked"):
        loop.measure(waveforms([0.0], [0.2]), TIMING, 0, VDD, VICM)


def test_a_vector_that_is_not_finite_fails():
    found = waveforms([0.0] * 2, [0.2, -0.2])
    found["v(inn_b)"][7] = np.nan
    with pytest.raises(LoopError, match="v\\(inn_b\\) is not finite"):
        loop.measure(found, TIMING, 2, VDD, VICM)


def test_a_raw_file_round_trip(tmp_path):
    found = waveforms([0.0] * 2, [0.2, -0.2])
    read = loop.vectors(write_raw(tmp_path / "loop.raw", found))
    assert set(read) == set(found)
    assert read["v(out_b)"] == pytest.approx(found["v(out_b)"])


def test_a_missing_vector_fails(tmp_path):
    found = waveforms([0.0] * 2, [0.2, -0.2])
    del found["v(inn_b)"]
    with pytest.raises(LoopError, match="no vector v\\(inn_b\\)"):
        loop.vectors(write_raw(tmp_path / "loop.raw", found))


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-100], "cut off"),
    (lambda data: data.replace(b"No. Points:", b"No. Pts"), "garbled"),
    (lambda data: data.replace(b"Flags: real", b"Flags: none"), "neither real nor complex"),
    (lambda data: b"", "empty"),
])
def test_a_garbled_raw_file_fails(tmp_path, damage, message):
    path = write_raw(tmp_path / "loop.raw", waveforms([0.0] * 2, [0.2, -0.2]))
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(LoopError, match=message):
        loop.vectors(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no such raw file"):
        loop.vectors(tmp_path / "loop.raw")


def test_an_infinite_figure_fails():
    measured = loop.measure(waveforms([0.0] * 2, [0.2, -0.2]), TIMING, 2, VDD, VICM)
    broken = loop.Waveforms(measured.phase1, measured.phase2 * np.inf, measured.common_mode, measured.ground1,
                            measured.ground2)
    with pytest.raises(LoopError, match="settling2_mv is"):
        loop.compare("case", 2, broken, measured, full_step=0.4)


# parameter views

def views(tmp_path, branch="branch.params.spice"):
    folder = tmp_path / "build/views"
    (folder / "ota").mkdir(parents=True)
    (folder / "integrator").mkdir(parents=True)
    shutil.copy(CASES / "ota.params.spice", folder / "ota/ota.params.spice")
    shutil.copy(CASES / branch, folder / "integrator/branch.params.spice")
    (folder / "ota/ota.spice").write_text("* empty\n")
    (folder / "integrator/branch.spice").write_text("* empty\n")
    return tmp_path


def test_the_design_from_its_views(tmp_path):
    found = loop.design(views(tmp_path))
    timing = found.timing
    assert (timing.period, timing.edge, timing.window) == pytest.approx((325.521e-9, 3e-9, 151.76e-9), rel=1e-12)
    assert found.vicm == 0.45
    assert found.full_step == pytest.approx(0.4)


@pytest.mark.parametrize("branch, message", [
    ("branch_no_window.params.spice", "no .param window"),
    ("branch_garbled.params.spice", "window = 151.7x6n is not a plain number"),
    ("branch_long_window.params.spice", "exceed half the period"),
])
def test_bad_branch_parameters(tmp_path, branch, message):
    with pytest.raises(LoopError, match=message):
        loop.design(views(tmp_path, branch))


def test_missing_views(tmp_path):
    root = views(tmp_path)
    (root / "build/views/integrator/branch.spice").unlink()
    with pytest.raises(LoopError, match="branch.spice: missing"):
        loop.design(root)


# runs, and the real bench in short form

def test_the_integrator_steps_by_cs_over_ci(library, tmp_path):
    corner = next(corner for corner in kit.corners(ROOT / "signoff/ota.limits.toml") if corner.name == "tt")
    found = loop.design(ROOT)
    # ngspice's default reltol of 1e-3 is ample for steps checked to 10 %, and runs faster than the deck's own
    raw = loop.simulate("sky130A", corner, "real", 2, ROOT, tmp_path, {"reltol": 1e-3})
    measured = loop.waveforms(raw, found, 2, corner.vdd)

    # the first counted clock samples +full_scale/4 a half, so the differential output steps up, then down
    assert measured.phase2[0] == pytest.approx(found.full_step, rel=0.1)
    assert measured.phase2[1] == pytest.approx(-found.full_step, rel=0.1)
    assert abs(measured.phase1).max() < 0.1 * found.full_step


@pytest.mark.parametrize("arguments, message", [
    ({"clocks": 0}, "--clocks: 0 must be 1 or more"),
    ({"settings": {"reltol": 0.0}}, "reltol: 0.0 must be above zero"),
    ({"settings": {"abstol": 1e-12}}, "abstol: not a transient setting"),
    ({"names": ["tt", "hot"]}, "corner hot is not in"),
])
def test_bad_run_arguments(tmp_path, arguments, message):
    with pytest.raises(LoopError, match=message):
        loop.run(ROOT / "designs/ota.toml", build=tmp_path, root=ROOT, **arguments)
