import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rowgm import kit, sampling_noise
from rowgm.sampling_noise import Estimate, NoiseError, Probe

CASES = Path(__file__).resolve().parent / "cases" / "sampling_noise"
BRANCH = (CASES / "branch.spice").read_text()
CAPACITANCES = {"xn": 0.4e-12, "xp": 0.6e-12}


def raw_plot(names, rows, flags="real", name="Transient Analysis"):
    lines = ["Title: * case", "Date: today", f"Plotname: {name}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{label}\tvoltage" for k, label in enumerate(names)]
    lines.append("Binary:")
    dtype = "<c16" if flags == "complex" else "<f8"
    return ("\n".join(lines) + "\n").encode() + np.array(rows, dtype=dtype).tobytes()


def transient(path, end, names=("time", "v(x.xn)", "v(x.xp)", "v(x.top)")):
    """Plates that ramp with time, so that the charge at any instant is known."""
    times = np.linspace(0, end, 801)
    columns = {"time": times, "v(x.xn)": 0.6 + 0.01 * times, "v(x.xp)": 0.7 - 0.02 * times,
               "v(x.top)": np.full_like(times, 0.45)}
    path.write_bytes(raw_plot(list(names), np.column_stack([columns[name] for name in names])))
    return path


def expected_charge(times):
    return 0.4 * (0.15 + 0.01 * times) + 0.6 * (0.25 - 0.02 * times)


# the variance estimate

def test_the_variance_of_samples_with_a_known_variance():
    generator = np.random.default_rng(11)
    sigma = 64e-6
    quiet = 0.15 + 2e-6 * np.cos(np.arange(2000))
    noisy = quiet + generator.normal(0, sigma, 2000)
    measured = sampling_noise.estimate(noisy, quiet)
    assert measured.count == 2000
    assert measured.relative_error == pytest.approx(math.sqrt(2 / 1999))
    assert abs(measured.variance / sigma ** 2 - 1) < 2 * measured.relative_error
    assert measured.variance == pytest.approx(float(np.var(noisy - quiet, ddof=1)))


def test_a_constant_offset_between_the_runs_is_not_noise():
    generator = np.random.default_rng(3)
    quiet = np.full(500, 0.15)
    noise = generator.normal(0, 1e-4, 500)
    assert sampling_noise.estimate(quiet + noise + 1e-3, quiet).variance == pytest.approx(
        sampling_noise.estimate(quiet + noise, quiet).variance)


@pytest.mark.parametrize("noisy, quiet, message", [
    (np.zeros(5), np.zeros(4), "can't be paired"),
    (np.zeros(1), np.zeros(1), "fewer than 2"),
    (np.array([0.0, np.nan, 1.0]), np.zeros(3), "not finite"),
])
def test_samples_that_give_no_variance(noisy, quiet, message):
    with pytest.raises(NoiseError, match=message):
        sampling_noise.estimate(noisy, quiet)


def test_two_samples_are_the_least():
    assert sampling_noise.estimate([0.0, 1.0], [0.0, 0.0]).variance == pytest.approx(0.5)


@pytest.mark.parametrize("offset, expected", [(-0.01, True), (0.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_either_side_of_three_standard_errors(offset, expected, sign):
    error = 0.05
    measured = Estimate(1e-9 * (1 + sign * (3 * error + offset)), error, 801)
    assert sampling_noise.agrees(measured, 1e-9) is expected


# the samples of a run

def test_charge_at_the_end_of_every_window(tmp_path):
    path = transient(tmp_path / "run.raw", end=4.0)
    samples = sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")
    assert samples == pytest.approx(expected_charge(np.arange(4) + 0.375))


def test_a_run_short_of_its_clocks_fails(tmp_path):
    path = transient(tmp_path / "run.raw", end=3.0)
    assert sampling_noise.charge_samples(path, 3, 1.0, 0.375, CAPACITANCES, "top").size == 3
    with pytest.raises(NoiseError, match="stopped at 3 s, 3.00 of 4 clocks"):
        sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")


@pytest.mark.parametrize("end, stops", [(4.0 * (1 - 0.5e-9), False), (4.0 * (1 - 2e-9), True)])
def test_the_end_of_the_last_clock_either_side_of_its_tolerance(tmp_path, end, stops):
    path = transient(tmp_path / "run.raw", end=end)
    if stops:
        with pytest.raises(NoiseError, match="stopped"):
            sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")
    else:
        assert sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top").size == 4


def test_a_missing_vector_fails(tmp_path):
    path = transient(tmp_path / "run.raw", end=4.0, names=("time", "v(x.xn)", "v(x.top)"))
    with pytest.raises(NoiseError, match=r"no v\(x.xp\)"):
        sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")


def test_a_garbled_raw_file_fails(tmp_path):
    path = transient(tmp_path / "run.raw", end=4.0)
    path.write_bytes(path.read_bytes().replace(b"\t2\tv(x.xp)", b"\t9\tv(x.xp)"))
    with pytest.raises(NoiseError, match="garbled"):
        sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")


def test_a_cut_raw_file_and_a_missing_one_fail(tmp_path):
    path = transient(tmp_path / "run.raw", end=4.0)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(NoiseError, match="cut off"):
        sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")
    with pytest.raises(NoiseError, match="no such raw file"):
        sampling_noise.charge_samples(tmp_path / "none.raw", 4, 1.0, 0.375, CAPACITANCES, "top")


def test_a_raw_file_with_two_plots_fails(tmp_path):
    path = transient(tmp_path / "run.raw", end=4.0)
    path.write_bytes(path.read_bytes() * 2)
    with pytest.raises(NoiseError, match="2 plots, expected one transient"):
        sampling_noise.charge_samples(path, 4, 1.0, 0.375, CAPACITANCES, "top")


# the branch view

def branch(tmp_path, text=BRANCH):
    path = tmp_path / "branch.spice"
    path.write_text(text)
    return sampling_noise.read_branch(path, "sky130A")


def test_the_branch_is_read(tmp_path):
    found = branch(tmp_path)
    assert found.top == "top"
    assert {node: instance.name for node, instance in found.resistors.items()} == {"xn": "xr_n", "xp": "xr_p"}
    assert {node: instance.name for node, instance in found.capacitors.items()} == {"xn": "xcs_n", "xp": "xcs_p"}
    assert [switch.name for switch in found.switches] == ["xsample_0", "xsample_1"]


@pytest.mark.parametrize("old, new, message", [
    ("Xr_n IN xn", "Xr_n top xn", "resistor xr_n does not have one end on IN"),
    ("IN VG VCM PH1 PH2 PH2B VDD VSS", "IN VG VCM PH1 PH2 VDD VSS", "has the pins"),
    ("Xtransfer top", "Rtransfer top", "Rtransfer is not a subcircuit instance"),
    ("Xcs_p xp top", "Xcs_p xp xq", "share no single top plate"),
    ("Xr_p xp IN", "Xr_p xn IN", "both drive xn"),
    ("sky130_fd_pr__cap_mim_m3_1 w=16", "sky130_fd_pr__cap_mim_m3_2 w=16", "which the noise run does not know"),
    (".subckt src_branch", ".subckt other_branch", "no .subckt src_branch"),
])
def test_branches_that_the_run_cannot_use(tmp_path, old, new, message):
    assert old in BRANCH
    with pytest.raises(NoiseError, match=message):
        branch(tmp_path, BRANCH.replace(old, new, 1))


def test_a_branch_without_a_phase_one_switch_fails(tmp_path):
    text = BRANCH.replace("Xsample_0 top PH1", "Xsample_0 top PH2").replace("Xsample_1 VCM PH1", "Xsample_1 VCM PH2")
    with pytest.raises(NoiseError, match="no switch joins top to VCM on PH1"):
        branch(tmp_path, text)


def test_a_missing_branch_view_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such branch view"):
        sampling_noise.read_branch(tmp_path / "branch.spice", "sky130A")


def probe(resistances=None, source=100.0, switch=1000.0):
    parameters = {"period": 325.521e-9, "edge": 3e-9, "window": 151.76e-9, "source_ohm": source, "cs_pf": 1.0,
                  "vicm": 0.45, "vdd": 1.2}
    return Probe(parameters, 27.0, resistances or {"xr_n": 20e3, "xr_p": 30e3}, switch, dict(CAPACITANCES))


def test_the_noisy_copy_puts_a_source_in_series_with_each_resistor(tmp_path):
    step = 0.5e-9
    text = sampling_noise.noisy_copy(branch(tmp_path), probe(), step, "case")
    lines = text.splitlines()
    assert lines[0] == "* generated by rowgm.sampling_noise from case"
    assert lines[1] == ".subckt src_branch_noisy IN VG VCM PH1 PH2 PH2B VDD VSS"
    assert lines[-1] == ".ends src_branch_noisy"
    assert "xr_n noise_xr_n xn VSS sky130_fd_pr__res_xhigh_po_1p41 l=14" in lines
    assert "xr_p xp noise_xr_p VSS sky130_fd_pr__res_xhigh_po_1p41 l=14" in lines
    sigma = math.sqrt(2 * 1.380649e-23 * 300.15 * 30e3 / step)
    assert f"vnoise_xr_p IN noise_xr_p dc 0 trrandom(2 {{noise_step}} 0 {{noise_scale*{sigma:.6g}}} 0)" in lines
    assert "xsample_1 VCM PH1 top VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1" in lines
    assert sum(line.startswith("vnoise") for line in lines) == 2 and len(lines) == 14


# the prediction

@pytest.mark.parametrize("resistances", [{"xr_n": 20e3, "xr_p": 30e3}, {"xr_n": 30e3, "xr_p": 20e3}])
def test_the_noisy_share_of_the_loop(resistances):
    prediction = sampling_noise.predict(probe(resistances), 1e-9)
    assert prediction.noisy == pytest.approx(12100.0)
    assert prediction.share == pytest.approx(12100 / 13100)
    assert prediction.capacitance == pytest.approx(1e-12)
    assert prediction.kt_c == pytest.approx(4.1441e-9, rel=1e-4)
    assert prediction.tau == pytest.approx(13.1e-9)
    assert prediction.variance == pytest.approx(prediction.kt_c * prediction.share * prediction.hold)


@pytest.mark.parametrize("ratio", [0.05, 1.0])
def test_the_held_source_against_its_spectrum(ratio):
    frequency = np.logspace(-5, 6, 400001)
    # the loop's corner is at u = 1, and the held source's density falls as sinc(a u) squared
    a = ratio / (2 * math.pi)
    integral = 2 / math.pi * np.trapezoid(np.sinc(a * frequency) ** 2 / (1 + frequency ** 2), frequency)
    assert sampling_noise.hold_factor(ratio, 1.0) == pytest.approx(integral, rel=2e-4)


def test_the_held_source_for_short_steps():
    assert sampling_noise.hold_factor(1e-3, 1.0) == pytest.approx(1 - 1e-3 / 3, rel=1e-6)
    assert sampling_noise.noise_step(probe()) == pytest.approx(13.1e-9 / sampling_noise.STEPS_PER_TAU)


def test_the_probe_reads_each_resistor_the_switches_and_the_plates(tmp_path):
    found = branch(tmp_path)
    names = ["v(read_period)", "v(read_edge)", "v(read_window)", "v(read_source_ohm)", "v(read_cs_pf)",
             "v(read_vicm)", "v(read_vdd)", "v(read_temperature)"]
    operating = raw_plot(names, [[325.521e-9, 3e-9, 151.76e-9, 100, 1.0, 0.45, 1.2, 27.0]], name="Operating Point")
    transfers = b"".join(raw_plot(["v(transfer_function)", f"v(output_impedance_at_v(x.{node}))"], [[1.0, value]],
                                  name="Transfer Function")
                         for node, value in (("xn", 20e3), ("xp", 30e3), ("top", 1000.0)))
    omega = 2 * math.pi * sampling_noise.FREQUENCY
    currents = [-1j * omega * CAPACITANCES["xn"], -1j * omega * CAPACITANCES["xp"]]
    alternating = raw_plot(["frequency", "i(vplate0)", "i(vplate1)"], [[sampling_noise.FREQUENCY, *currents]],
                           flags="complex", name="AC Analysis")
    path = tmp_path / "probe.raw"
    path.write_bytes(operating + transfers + alternating)
    read = sampling_noise.read_probe(path, found)
    assert read.resistances == {"xr_n": 20e3, "xr_p": 30e3} and read.switch == 1000.0
    assert read.capacitances == pytest.approx(CAPACITANCES) and read.temperature == 27.0

    path.write_bytes(operating + transfers)
    with pytest.raises(NoiseError, match="4 plots, expected 5"):
        sampling_noise.read_probe(path, found)


def test_too_few_clocks_are_refused_before_any_run(tmp_path):
    with pytest.raises(NoiseError, match="clocks: 1 is under 2"):
        sampling_noise.measure(tmp_path, clocks=1)


def test_the_bench_deck_carries_the_seed(tmp_path):
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    root = Path(__file__).resolve().parent.parent
    text = kit.bench("sky130A", corner, root / sampling_noise.DECK, root, {"clocks": 2000, "noise_step": 6e-10},
                     seed=5)
    assert ".option seed=5\n" in text and ".param clocks=2000\n" in text
    assert f".include {root}/build/integrator/noise/branch.noisy.spice" in text


def test_the_result_file_reads_back():
    prediction = sampling_noise.predict(probe(), 1e-9)
    measured = sampling_noise.Estimate(prediction.variance * 0.98, 0.031, 2000)
    result = sampling_noise.Result(probe(), prediction, measured, {"noisy": 10.0, "quiet": 9.0}, 2000, 1, "abc")
    text = sampling_noise.dumps(result)
    assert text.startswith("# generated by rowgm.sampling_noise")
    table = tomllib.loads(text)
    assert table["run"]["clocks"] == 2000 and table["run"]["agrees"] == "yes"
    assert table["run"]["measured"] == pytest.approx(0.98 * prediction.variance, rel=1e-6)
    assert table["resistance"] == {"xr_n": 20e3, "xr_p": 30e3, "source": 100.0}
