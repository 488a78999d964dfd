import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from rowgm import cli, kit, settling
from rowgm.settling import CornerError, SettlingError, Timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/integrator"

# hand-written predictions for the reader and the comparison; the second look reads the generated ones
PREDICTIONS = CASES / "branch.toml"
GENERATED = ROOT / settling.PREDICTIONS

# a 400 ns clock with 5 ns edges and gap, so that edge and window add up to 190 ns
TIMING = Timing(period=400e-9, edge=5e-9, window=185e-9, source_ohm=100.0, ratio=0.5, clocks=2, hold_windows=4,
                max_step=0.5e-9)
VDD = 1.2
VICM = 0.45

# the end of phase 2 at each input: drive, input node after the source, xn, xp
ENDS = {
    "high": (1.0, 0.996, 0.006, 1.198),
    "low": (0.2, 0.204, 0.0012, 1.194),
    "middle": (0.6, 0.6, 0.0036, 1.1965),
}


def grid(timing):
    stop = timing.held + timing.edge + timing.hold_windows * timing.window
    steps = np.resize([0.11e-9, 0.5e-9, 0.23e-9, 0.37e-9], int(stop / 0.11e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    edges = [timing.held, timing.transfer_end, timing.transfer_end + 1e-12, stop]
    return np.union1d(time, edges)


def pulse(time, delay, timing, count):
    """The bench's clock pulses as fractions of vdd."""
    level = np.zeros_like(time)
    for k in range(count):
        start = delay + k * timing.period
        rise = np.clip((time - start) / timing.edge, 0, 1)
        fall = np.clip((time - start - timing.edge - timing.window) / timing.edge, 0, 1)
        level = np.maximum(level, rise - fall)
    return level


def waves(timing=TIMING, taus=None, starts=None, creep=0.0, leaks=None):
    """Vectors as the bench writes them. The last phase 2 holds each input's ends until the transfer switch opens,
    after which the bottom plates jump by 50 mV. In the held phase 1 both bottom plates approach the input from
    their start with a time constant (19 ns unless given), xp settling the leak above it. The top plate stays at
    VICM, less half the creep spread over the last window."""
    taus = taus or {}
    starts = starts or {}
    leaks = leaks or {}
    time = grid(timing)
    held = timing.held
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(ph1)": VDD * (pulse(time, 0.0, timing, timing.clocks) + np.clip((time - held) / timing.edge, 0, 1)),
        "v(ph2)": VDD * pulse(time, timing.period / 2, timing, timing.clocks),
        "v(vcm)": np.full_like(time, VICM),
    }
    last_transfer = held - timing.period / 2
    for case, (drive, node, bottom_n, bottom_p) in ENDS.items():
        in_transfer = (time >= last_transfer) & (time <= timing.transfer_end)
        gap = (time > timing.transfer_end) & (time < held)
        start = starts.get(case, 0.6)
        decay = np.exp(-(time - held) / taus.get(case, 19e-9))
        settle = drive - (drive - start) * decay
        leaky = drive + leaks.get(case, 0.0) - (drive + leaks.get(case, 0.0) - start) * decay
        top = np.full_like(time, VICM)
        tail = time > time[-1] - timing.window
        top[tail] -= creep / 2 * (time[tail] - time[-1] + timing.window) / timing.window
        vectors[f"v(drive_{case})"] = np.full_like(time, drive)
        vectors[f"v(in_{case})"] = np.where(in_transfer, node, drive)
        phases = [in_transfer, gap, time >= held]
        vectors[f"v(x{case}.xn)"] = np.select(phases, [bottom_n, bottom_n + 0.05, settle], 0.3)
        vectors[f"v(x{case}.xp)"] = np.select(phases, [bottom_p, bottom_p - 0.05, leaky], 0.9)
        vectors[f"v(x{case}.top)"] = top
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic branch", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


# measurement on synthetic waveforms

def test_an_exponential_on_an_uneven_grid():
    figures = settling.measure(waves(), TIMING)
    assert figures["residue"] == pytest.approx(4.539993e-5, rel=1e-3)  # exp(-190 / 19)
    assert figures["tau_ns"] == pytest.approx(19.0, rel=1e-3)


def test_vx_is_read_where_the_transfer_switch_opens():
    figures = settling.measure(waves(), TIMING)
    assert figures["vx_n_high"] == 0.006 and figures["vx_p_high"] == 1.198
    assert figures["vx_n_low"] == 0.0012 and figures["vx_p_low"] == 1.194
    assert figures["vdd"] == VDD and figures["vin_high"] == 1.0 and figures["vin_low"] == 0.2


def test_figures_from_the_ends_of_phase_2():
    figures = settling.measure(waves(), TIMING)
    # 2 (0.996) - 0.006 - 1.198 = 0.788 V over 40 uA
    assert figures["r_half_ohm"] == pytest.approx(19700.0, rel=1e-9)
    assert figures["ron_n_ohm"] == pytest.approx(119.393939, rel=1e-6)
    assert figures["ron_p_ohm"] == pytest.approx(119.393939, rel=1e-6)
    assert figures["gain_error_n"] == pytest.approx(0.003, rel=1e-9)
    assert figures["gain_error_p"] == pytest.approx(0.003, rel=1e-9)
    assert figures["gain_error_difference"] == pytest.approx(8.333333e-5, rel=1e-6)


@pytest.mark.parametrize("slow", ["high", "low"])
def test_the_greater_residue_and_time_constant_of_the_two_inputs(slow):
    figures = settling.measure(waves(taus={slow: 38e-9}), TIMING)
    assert figures["residue"] == pytest.approx(6.737947e-3, rel=1e-3)  # exp(-190 / 38)
    assert figures["tau_ns"] == pytest.approx(38.0, rel=1e-3)


def test_a_start_equal_to_the_final_fails():
    with pytest.raises(SettlingError, match="the high input: the charge steps by 0 V .* residue is undefined"):
        settling.measure(waves(starts={"high": 1.0}), TIMING)


# the settling left at the window's end, 190 ns over 19 ns
SETTLING = math.exp(-10)


def test_the_sampled_residue_against_hand():
    # the high input starts 0.8 V under its ideal and xp settles 2 mV above the drive, so the window ends
    # 2 mV (1 - e) - 0.8 V e from the ideal
    figures = settling.measure(waves(leaks={"high": 2e-3}), TIMING)
    assert figures["sampled_residue_high"] == pytest.approx(2.454487e-3, rel=1e-5)
    assert figures["sampled_residue_low"] == pytest.approx(SETTLING, rel=1e-3)
    assert figures["sampled_residue"] == figures["sampled_residue_high"]
    assert figures["plate_error_p_high_mv"] == pytest.approx(1.981749, rel=1e-5)
    assert figures["plate_error_n_high_mv"] == pytest.approx(-0.01816, rel=1e-3)
    assert figures["plate_error_n_low_mv"] == pytest.approx(0.01816, rel=1e-3)
    assert figures["plate_error_p_low_mv"] == pytest.approx(0.01816, rel=1e-3)
    # the held charge carries the leak, so the residue against it reads the settling alone
    assert figures["residue"] == pytest.approx(SETTLING, rel=1e-3)


@pytest.mark.parametrize("case, leak, expected", [
    ("high", 117.1253e-6, 1.01e-4), ("high", 115.5252e-6, 0.99e-4),
    ("low", 44.48208e-6, 1.01e-4), ("low", 42.88200e-6, 0.99e-4),
])
def test_the_sampled_residue_either_side_of_the_bound(case, leak, expected):
    # leaks that put the window's end 1.01e-4 and 0.99e-4 of the start from the ideal, the settling's sign taken
    figures = settling.measure(waves(leaks={case: leak}), TIMING)
    assert figures["sampled_residue"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_the_greater_sampled_residue_of_the_two_inputs(worse):
    other = {"high": "low", "low": "high"}[worse]
    figures = settling.measure(waves(leaks={worse: 2e-3, other: 1e-3}), TIMING)
    assert figures["sampled_residue"] == figures[f"sampled_residue_{worse}"]
    assert figures[f"sampled_residue_{worse}"] > figures[f"sampled_residue_{other}"]
    # 2 mV (1 - e) / 0.8 V, less e at the high input and more at the low
    sign = -1 if worse == "high" else 1
    assert figures["sampled_residue"] == pytest.approx(2.5e-3 * (1 - SETTLING) + sign * SETTLING, rel=1e-5)


def test_the_ideal_charge_takes_vicm_from_the_run():
    vectors = waves()
    vectors["v(vcm)"] = vectors["v(vcm)"] + 1e-3
    figures = settling.measure(vectors, TIMING)
    # 2 mV lower ideal at both inputs, 0.802 V under it at the high input and 0.798 V over it at the low
    assert figures["sampled_residue_high"] == pytest.approx((2e-3 - 0.8 * SETTLING) / 0.798, rel=1e-4)
    assert figures["sampled_residue_low"] == pytest.approx((2e-3 + 0.8 * SETTLING) / 0.802, rel=1e-4)


@pytest.mark.parametrize("step, fails", [(1.01e-3, False), (0.99e-3, True)])
def test_the_least_start_error_either_side(step, fails):
    # the high input starts just under the drive, and a 0.1 V leak keeps the held charge's own step large
    vectors = waves(starts={"high": 1.0 - step / 2}, leaks={"high": 0.1})
    if fails:
        with pytest.raises(SettlingError, match="the high input: the charge starts .* sampled residue is undefined"):
            settling.measure(vectors, TIMING)
    else:
        assert settling.measure(vectors, TIMING)["sampled_residue_high"] == pytest.approx(0.1 / step, rel=1e-3)


@pytest.mark.parametrize("step, fails", [(1.01e-3, False), (0.99e-3, True)])
def test_the_least_step_either_side(step, fails):
    # both bottom plates move, so the summed step is twice each plate's
    vectors = waves(starts={"low": 0.2 - step / 2})
    if fails:
        with pytest.raises(SettlingError, match="the low input: the charge steps by"):
            settling.measure(vectors, TIMING)
    else:
        assert settling.measure(vectors, TIMING)["residue"] == pytest.approx(4.539993e-5, rel=1e-2)


@pytest.mark.parametrize("tau, fails", [(8.3396e-9, False), (8.3250e-9, True)])
def test_the_least_missing_charge_either_side(tau, fails):
    # 0.8 V exp(-190 ns / tau) is 1.02e-10 V, then 0.98e-10 V
    vectors = waves(taus={"high": tau, "low": tau})
    if fails:
        with pytest.raises(SettlingError, match="under the bench's resolution"):
            settling.measure(vectors, TIMING)
    else:
        assert settling.measure(vectors, TIMING)["residue"] == pytest.approx(1.275e-10, rel=1e-2)


def test_an_unresolved_residue_is_left_out_where_it_is_only_shown():
    # 0.8 V exp(-190 ns / 8.325 ns) is 0.98e-10 V; the sampled residue needs no settled charge
    vectors = waves(taus={"high": 8.3250e-9}, leaks={"high": 1e-3})
    figures = settling.measure(vectors, TIMING, resolved=False)
    assert figures["residue"] is None and figures["tau_ns"] is None
    assert figures["sampled_residue_high"] == pytest.approx(1.25e-3, rel=1e-6)
    text = settling.table(settling.uncompared("ff_hot", figures, ["residue", "sampled_residue"]))
    assert re.search(r"^ff_hot +residue +- +- .* unresolved$", text, re.MULTILINE)
    assert re.search(r"^ff_hot +sampled_residue +- +0.00125 .* shown$", text, re.MULTILINE)
    with pytest.raises(SettlingError, match="the high input: .* under the bench's resolution"):
        settling.measure(vectors, TIMING)


@pytest.mark.parametrize("share, fails", [(0.0102, True), (0.0098, False)])
def test_a_held_phase_that_still_moves(share, fails):
    # the creep lands on the whole of the last window, so the drift is the creep and the missing charge adds both
    missing = 2 * 0.4 * math.exp(-10)
    creep = share * missing / (1 - share)
    vectors = waves(creep=creep)
    if fails:
        with pytest.raises(SettlingError, match="has not settled"):
            settling.measure(vectors, TIMING)
    else:
        settling.measure(vectors, TIMING)


@pytest.mark.parametrize("name", ["v(xlow.xp)", "v(drive_middle)", "v(ph2)", "v(vcm)", "time"])
def test_a_missing_vector_fails(name):
    vectors = waves()
    del vectors[name]
    with pytest.raises(SettlingError, match=f"no vector {re.escape(name)}"):
        settling.measure(vectors, TIMING)


def test_clocks_that_disagree_with_the_timing_fail():
    late = Timing(**{**TIMING.__dict__, "period": 401e-9})
    with pytest.raises(SettlingError, match="the clocks and the timing do not agree"):
        settling.measure(waves(), late)


def test_a_run_too_short_for_the_held_phase_fails():
    vectors = waves()
    keep = vectors["time"] < TIMING.window_end + TIMING.window / 2
    with pytest.raises(SettlingError, match="less than a window after"):
        settling.measure({name: values[keep] for name, values in vectors.items()}, TIMING)


def test_a_raw_file_round_trip(tmp_path):
    write_raw(tmp_path / "branch.raw", waves())
    figures = settling.read_run(tmp_path, TIMING)
    assert figures["vx_n_high"] == 0.006


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[: len(data) // 2], "is cut off"),
    (lambda data: data.replace(b"No. Points", b"No Points"), "no point count"),
    (lambda data: data.replace(b"\t3\tv(ph2)", b"\t9\tv(ph2)"), "is garbled"),
    (lambda data: b"", "empty"),
])
def test_a_garbled_raw_file_fails(tmp_path, damage, message):
    write_raw(tmp_path / "branch.raw", waves())
    path = tmp_path / "branch.raw"
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(SettlingError, match=message):
        settling.read_run(tmp_path, TIMING)


def test_no_raw_file_fails(tmp_path):
    with pytest.raises(SettlingError, match="no such raw file"):
        settling.read_run(tmp_path, TIMING)


# parameter and prediction files

def test_parameters_with_spice_suffixes(tmp_path):
    path = tmp_path / "branch.params.spice"
    path.write_text("* case\n.param period=325.521n gap=5n edge=3n window=151.760n\n"
                    ".param source_ohm=100 full_scale=1.6 cs_pf=1.0 ci_pf=2.0 big=2meg small=4f\n")
    values = settling.parameters(path)
    assert values["period"] == pytest.approx(325.521e-9) and values["big"] == 2e6 and values["small"] == 4e-15
    timing = settling.timing(path)
    assert timing.ratio == 0.5 and timing.clocks == settling.BENCH["clocks"]
    assert timing.transfer_end == pytest.approx(2 * 325.521e-9 - 325.521e-9 / 2 + 3e-9 + 151.76e-9)


@pytest.mark.parametrize("text, message", [
    (".param period={2*half} edge=3n\n", "is not a plain number"),
    (".param period=3n edge\n", "is garbled"),
    (".param period=325n edge=3n window=150n source_ohm=100 cs_pf=1\n", "no ci_pf"),
    (".param period=325n edge=3n window=150n source_ohm=0 cs_pf=1 ci_pf=2\n", "source_ohm 0 must be above zero"),
])
def test_bad_parameters(tmp_path, text, message):
    path = tmp_path / "branch.params.spice"
    path.write_text(text)
    with pytest.raises(SettlingError, match=message):
        settling.timing(path)


def test_the_stand_in_predictions_are_complete():
    found = settling.predictions(PREDICTIONS, ["tt", "ss", "ss_cold", "ff"])
    assert set(found["ss_cold"]) == {figure for figure, *_ in settling.FIGURES}


@pytest.mark.parametrize("old, new, message", [
    ("[prediction.ff]", "[prediction.fff]", "no prediction for corner ff"),
    ("residue = 3.637297e-06", "", "prediction.tt.residue: missing"),
    ("tau_ns = 12.11582", 'tau_ns = "12"', "prediction.tt.tau_ns: '12' is not a number"),
    ("vdd = 1.2", "vdd = true", "prediction.tt.vdd: True is not a number"),
    ("[prediction.tt]", "[prediction.tt", "not TOML"),
])
def test_bad_predictions(tmp_path, old, new, message):
    text = PREDICTIONS.read_text()
    assert old in text
    path = tmp_path / "branch.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SettlingError, match=re.escape(message)):
        settling.predictions(path, ["tt", "ss", "ss_cold", "ff"])


# comparison

def simulated_from(predicted, **changes):
    figures = {figure: value for figure, value in predicted.items() if figure not in settling.NOT_SIMULATED}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("figure, offset, missed", [
    ("vx_n_high", 5.01e-3, True), ("vx_n_high", -5.01e-3, True), ("vx_p_low", 4.99e-3, False),
    ("vx_p_low", -4.99e-3, False), ("vx_p_high", -5.01e-3, True), ("vx_n_low", 5.01e-3, True),
])
def test_vx_limits_either_side(figure, offset, missed):
    predicted = settling.predictions(PREDICTIONS, ["tt"])
    simulated = simulated_from(predicted["tt"], **{figure: predicted["tt"][figure] + offset})
    rows = settling.compare(predicted, {"tt": simulated})
    assert settling.misses(rows) == ([f"tt {figure}"] if missed else [])


@pytest.mark.parametrize("figure", ["residue", "gain_error_n", "gain_error_p"])
@pytest.mark.parametrize("share, missed", [(1.201, True), (1.199, False), (0.799, True), (0.801, False)])
def test_shares_either_side(figure, share, missed):
    predicted = settling.predictions(PREDICTIONS, ["tt"])
    simulated = simulated_from(predicted["tt"], **{figure: predicted["tt"][figure] * share})
    rows = settling.compare(predicted, {"tt": simulated})
    assert settling.misses(rows) == ([f"tt {figure}"] if missed else [])


def test_shown_figures_never_miss_and_unsimulated_ones_say_so():
    predicted = settling.predictions(PREDICTIONS, ["tt"])
    simulated = simulated_from(predicted["tt"], tau_ns=100.0, gain_error_difference=1.0)
    rows = settling.compare(predicted, {"tt": simulated})
    assert settling.misses(rows) == []
    text = settling.table(rows)
    assert "tt       cs_pf                  pF" in text and "not simulated" in text and "shown" in text


def test_shown_figures_follow_each_corner_and_never_miss():
    predicted = settling.predictions(PREDICTIONS, ["tt", "ff"])
    simulated = {name: simulated_from(predicted[name], sampled_residue=0.5) for name in predicted}
    rows = settling.compare(predicted, simulated, ["sampled_residue"])
    assert [row[:2] for row in rows if row[1] == "sampled_residue"] == [("tt", "sampled_residue"),
                                                                        ("ff", "sampled_residue")]
    assert rows[len(settling.FIGURES)][:2] == ("tt", "sampled_residue")
    assert settling.misses(rows) == []
    assert re.search(r"ff +sampled_residue +- +0.5 +- +- +-  shown", settling.table(rows))


def test_a_shown_figure_not_measured_fails():
    predicted = settling.predictions(PREDICTIONS, ["tt"])
    with pytest.raises(SettlingError, match="corner tt: sampled_residue was not measured"):
        settling.compare(predicted, {"tt": simulated_from(predicted["tt"])}, ["sampled_residue"])
    with pytest.raises(SettlingError, match="leak: not a figure of the branch bench"):
        settling.uncompared("tt", {"leak": 1.0}, ["leak"])


def test_a_corner_or_figure_not_simulated_fails():
    predicted = settling.predictions(PREDICTIONS, ["tt", "ff"])
    with pytest.raises(SettlingError, match="corner ff: predicted but not simulated"):
        settling.compare(predicted, {"tt": simulated_from(predicted["tt"])})
    figures = simulated_from(predicted["tt"])
    del figures["vx_p_low"]
    with pytest.raises(SettlingError, match="corner tt: vx_p_low was not measured"):
        settling.compare({"tt": predicted["tt"]}, {"tt": figures})


# runs without ngspice

def test_a_failed_corner_names_itself_and_keeps_the_others(monkeypatch, tmp_path):
    def fake(kit, corner, root, folder, settings):
        if corner.name == "ss":
            raise SettlingError("no vector v(xhigh.xn) in the run")
        return {"residue": 1e-6}

    monkeypatch.setattr(settling, "run_corner", fake)
    with pytest.raises(CornerError, match="^ss: no vector v\\(xhigh.xn\\)") as caught:
        settling.simulate("designs/ota.toml", ROOT, tmp_path)
    assert sorted(caught.value.results) == ["ff", "ss_cold", "tt"]


def test_the_tighter_deck_sets_its_options_ahead_of_the_transient():
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    bench = settling.deck("sky130A", corner, ROOT)
    tighter = settling.deck("sky130A", corner, ROOT, settling.TIGHTER)
    assert "\noption " not in bench and ".param max_step=2e-10\n" in bench
    assert "\n.control\noption reltol=1e-7 vntol=1e-10 abstol=1e-14\n" in tighter
    assert tighter.index("\noption ") < tighter.index("\ntran ")


def test_unknown_corners_and_jobs_fail():
    with pytest.raises(SettlingError, match="hot: not a corner"):
        settling.simulate("designs/ota.toml", ROOT, names=["tt", "hot"])
    with pytest.raises(SettlingError, match="jobs: 0 must be 1 or more"):
        settling.simulate("designs/ota.toml", ROOT, jobs=0)


def test_the_command_shows_the_sampled_residue_without_judging_it(capsys, monkeypatch):
    predicted = settling.predictions(PREDICTIONS, ["tt", "ss", "ss_cold", "ff"])
    simulated = {name: simulated_from(figures, sampled_residue=0.25) for name, figures in predicted.items()}
    monkeypatch.setattr(settling, "simulate", lambda *args: simulated)
    monkeypatch.chdir(ROOT)
    assert cli.main(["branch", "--predictions", str(PREDICTIONS)]) == 0
    shown = re.findall(r"^(\w+) +sampled_residue +- +0.25 .* shown$", capsys.readouterr().out, re.MULTILINE)
    assert shown == ["tt", "ss", "ss_cold", "ff"]


def test_the_command_fails_without_predictions(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["branch", "--predictions", str(tmp_path / "none.toml")]) == 2
    assert "none.toml: no such prediction file" in capsys.readouterr().err
    assert cli.main(["branch", "--hold-windows", "0"]) == 2
    assert "--hold-windows: 0 must be 1 or more" in capsys.readouterr().err


# second look, in ngspice at tt

@pytest.fixture(scope="module")
def transients(library, tmp_path_factory):
    def run(settings, label):
        return settling.simulate("designs/ota.toml", ROOT, tmp_path_factory.mktemp(label), jobs=1,
                                 settings=settings, names=["tt"], label=label)["tt"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(run, settling.BENCH, "bench")
        tighter = pool.submit(run, settling.TIGHTER, "tighter")
        return bench.result(), tighter.result()


def test_the_branch_at_tt_against_its_predictions(transients):
    if not GENERATED.is_file():
        pytest.fail(f"{GENERATED} is missing; `make integrator` writes it")
    predicted = settling.predictions(GENERATED, ["tt"])
    rows = settling.compare(predicted, {"tt": transients[0]})
    print()
    print(settling.table(rows))
    assert settling.misses(rows) == []


def test_the_residue_holds_when_the_tolerances_tighten(transients):
    bench, tighter = transients
    print(f"\nresidue {bench['residue']:.6g} at the bench's tolerances, {tighter['residue']:.6g} tighter")
    assert tighter["residue"] == pytest.approx(bench["residue"], rel=0.02)
    for figure in ("vx_n_high", "vx_n_low", "vx_p_high", "vx_p_low"):
        assert tighter[figure] == pytest.approx(bench[figure], abs=10e-6)


def test_a_replaced_view_is_included_in_its_place(library, tmp_path):
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    other = tmp_path / "branch.spice"
    text = settling.deck("sky130A", corner, ROOT, settling.BENCH, {settling.VIEWS[0]: other})
    assert f".include {other.resolve()}\n" in text
    assert str((ROOT / settling.VIEWS[0]).resolve()) not in text


def test_a_replaced_view_that_the_deck_does_not_include_fails(library, tmp_path):
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    with pytest.raises(SettlingError, match="includes build/views/ota/ota.spice 0 times"):
        settling.deck("sky130A", corner, ROOT, settling.BENCH, {Path("build/views/ota/ota.spice"): tmp_path / "x"})
