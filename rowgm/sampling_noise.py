"""The sampled thermal noise of one split switched-RC branch, from a transient with noise sources put in by hand."""

import argparse
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import keys, kit as kits, rawfile, request as requests
from .integrator import BOLTZMANN, KELVIN
from .benchmark import commit
from .point import KITS, model_name

COMMAND = "make sampling-noise"
CORNER = "tt"
CLOCKS = 2000
LEAST_CLOCKS = 2
SEED = 1
STEPS_PER_TAU = 20
AGREEMENT = 3.0
FREQUENCY = 1e6

SUBCIRCUIT = "src_branch"
PORTS = ("in", "vg", "vcm", "ph1", "ph2", "ph2b", "vdd", "vss")
# the branch's pins in phase 1, as the probe holds them
PHASE_ONE = {"in": "in", "vg": "vg", "vcm": "vcm", "ph1": "vdd", "ph2": "0", "ph2b": "vdd", "vdd": "vdd", "vss": "0"}
READBACK = ("period", "edge", "window", "source_ohm", "cs_pf", "vicm", "vdd")

REQUEST = Path("designs/ota.toml")
BRANCH = Path("build/views/integrator/branch.spice")
BRANCH_PARAMETERS = Path("build/views/integrator/branch.params.spice")
OTA_PARAMETERS = Path("build/views/ota/ota.params.spice")
DECK = Path("benches/integrator/sampling_noise.sp")
FOLDER = Path("build/integrator/noise")
NOISY = FOLDER / "branch.noisy.spice"
RAW = "sampling_noise.raw"


class NoiseError(ValueError):
    """A branch, run or raw file that the noise measurement can't use. The message names it."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    fields: tuple

    def line(self, nodes=None):
        return " ".join((self.name, *(nodes or self.fields[1:1 + len(self.nodes)]), *self.fields[1 + len(self.nodes):]))


@dataclass(frozen=True)
class Branch:
    path: Path
    ports: tuple
    instances: tuple
    resistors: dict
    capacitors: dict
    top: str
    switches: tuple


def _instance(line, where):
    fields = tuple(line.split())
    bare = [index for index, field in enumerate(fields) if "=" not in field]
    if bare != list(range(len(bare))) or len(bare) < 3:
        raise NoiseError(f"{where}: {line.strip()!r} is not an instance with its nodes, model and parameters")
    return Instance(fields[0].lower(), tuple(field.lower() for field in fields[1:bare[-1]]), fields[bare[-1]].lower(),
                    fields)


def read_branch(path, kit):
    """The branch subcircuit, with the resistors of its input path (by the node each one drives), its sampling
    capacitors (by bottom plate), their shared top plate and the switches that hold it to VCM in phase 1."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such branch view; `rowgm integrator` writes it")
    text = re.sub(r"\n\+", " ", path.read_text())
    block = re.search(rf"(?msi)^\.subckt\s+{SUBCIRCUIT}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not block:
        raise NoiseError(f"{path}: no .subckt {SUBCIRCUIT}")
    ports = tuple(block[1].split())
    if tuple(port.lower() for port in ports) != PORTS:
        raise NoiseError(f"{path}: {SUBCIRCUIT} has the pins {' '.join(ports)}, expected {' '.join(PORTS).upper()}")

    names = KITS[kit]
    resistor_prefix = model_name(kit, "xhrpoly")
    instances, resistors, capacitors, transistors = [], {}, [], []
    for line in block[2].splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        where = f"{path}: {SUBCIRCUIT}"
        if line.lstrip()[0] not in "Xx":
            raise NoiseError(f"{where}: {line.split()[0]} is not a subcircuit instance, and only those are read")
        instance = _instance(line, where)
        instances.append(instance)
        if instance.model.startswith(resistor_prefix):
            if len(instance.nodes) != 3 or "in" not in instance.nodes[:2]:
                raise NoiseError(f"{where}: resistor {instance.name} does not have one end on IN")
            end = instance.nodes[1] if instance.nodes[0] == "in" else instance.nodes[0]
            if end in resistors:
                raise NoiseError(f"{where}: resistors {resistors[end].name} and {instance.name} both drive {end}")
            resistors[end] = instance
        elif instance.model == names["mim"]:
            if len(instance.nodes) != 2:
                raise NoiseError(f"{where}: capacitor {instance.name} has {len(instance.nodes)} nodes")
            capacitors.append(instance)
        elif instance.model in (names["nfet"], names["pfet"]):
            if len(instance.nodes) != 4:
                raise NoiseError(f"{where}: transistor {instance.name} has {len(instance.nodes)} nodes")
            transistors.append(instance)
        else:
            raise NoiseError(f"{where}: {instance.name} is a {instance.model}, which the noise run does not know")

    if not resistors or len(capacitors) < 2:
        raise NoiseError(f"{path}: {SUBCIRCUIT} needs a resistor on IN and two or more sampling capacitors, and has "
                         f"{len(resistors)} and {len(capacitors)}")
    shared = set.intersection(*(set(capacitor.nodes) for capacitor in capacitors))
    if len(shared) != 1:
        raise NoiseError(f"{path}: the sampling capacitors share no single top plate")
    top = shared.pop()
    bottoms = {next(node for node in capacitor.nodes if node != top): capacitor for capacitor in capacitors}
    if set(bottoms) != set(resistors):
        raise NoiseError(f"{path}: the capacitors' bottom plates ({', '.join(sorted(bottoms))}) are not the nodes "
                         f"that the input resistors drive ({', '.join(sorted(resistors))})")
    switches = tuple(transistor for transistor in transistors
                     if transistor.nodes[1] == "ph1" and {transistor.nodes[0], transistor.nodes[2]} == {top, "vcm"})
    if not switches:
        raise NoiseError(f"{path}: no switch joins {top} to VCM on PH1")
    return Branch(path, ports, tuple(instances), resistors, bottoms, top, switches)


def probe_deck(kit, corner, branch, root):
    """The branch's resistors and phase 1 switches alone, held in phase 1, so that the output resistance at each node
    is theirs. Each capacitor stands alone on an ac source. The bench's parameters are read back as source values."""
    root = Path(root).resolve()
    lines = [kits.header(kit, corner, "resistances and capacitances of the sampling branch in phase 1").rstrip("\n"),
             f".param vdd={corner.vdd:g}", f".include {root / OTA_PARAMETERS}", f".include {root / BRANCH_PARAMETERS}"]
    lines += [f"vread_{name} read_{name} 0 {{{name}}}" for name in READBACK]
    lines.append("bread_temperature read_temperature 0 v = temper")

    kept = [*branch.resistors.values(), *branch.switches]
    lines += [f".subckt probe {' '.join(branch.ports)}", *(instance.line() for instance in kept), ".ends probe"]
    lines += ["vin in 0 {vdd/2}", "vg vg 0 {vicm}", "vcm vcm 0 {vicm}", "vsupply vdd 0 {vdd}",
              f"x {' '.join(PHASE_ONE[port] for port in PORTS)} probe"]

    for index, bottom in enumerate(sorted(branch.capacitors)):
        capacitor = branch.capacitors[bottom]
        lines += [f"vplate{index} plate{index} 0 dc 0 ac 1", capacitor.line((f"plate{index}", "0"))]

    lines += [".control", "set filetype=binary", "set appendwrite", "op", "write probe.raw"]
    for node in sorted(branch.resistors):
        lines += [f"tf v(x.{node}) vin", "write probe.raw"]
    lines += [f"tf v(x.{branch.top}) vcm", "write probe.raw", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "write probe.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _value(vectors, names, where):
    found = [vectors[name] for name in names if name in vectors]
    if len(found) != 1 or found[0].size != 1:
        raise NoiseError(f"{where}: ngspice wrote no single {names[0]}")
    value = complex(found[0][0]) if np.iscomplexobj(found[0]) else float(found[0][0])
    if not np.isfinite(value):
        raise NoiseError(f"{where}: {names[0]} is not finite")
    return value


@dataclass(frozen=True)
class Probe:
    parameters: dict
    temperature: float
    resistances: dict
    switch: float
    capacitances: dict


def read_probe(path, branch):
    path = Path(path)
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise NoiseError(str(error)) from None
    nodes = sorted(branch.resistors)
    if len(plots) != len(nodes) + 3:
        raise NoiseError(f"{path}: {len(plots)} plots, expected {len(nodes) + 3}")
    where = str(path)
    operating, *transfers, alternating = (vectors for _, vectors in plots)

    parameters = {name: _value(operating, (f"v(read_{name})", f"read_{name}"), where) for name in READBACK}
    temperature = _value(operating, ("v(read_temperature)", "read_temperature"), where)
    impedances = []
    for node, vectors in zip([*nodes, branch.top], transfers):
        key = f"output_impedance_at_v(x.{node})"
        impedances.append(_value(vectors, (f"v({key})", key), where))
    resistances = {branch.resistors[node].name: value for node, value in zip(nodes, impedances)}
    capacitances = {}
    for index, bottom in enumerate(sorted(branch.capacitors)):
        name = f"vplate{index}"
        current = _value(alternating, (f"i({name})", f"{name}#branch", name), where)
        capacitances[bottom] = -complex(current).imag / (2 * math.pi * FREQUENCY)

    for name, value in [*resistances.items(), ("the phase 1 switches", impedances[-1]), *capacitances.items()]:
        if not value > 0:
            raise NoiseError(f"{where}: {name} reads {value:g}, not a positive value")
    for name in ("period", "window", "edge"):
        if not parameters[name] > 0:
            raise NoiseError(f"{where}: {name} is {parameters[name]:g}")
    if parameters["source_ohm"] < 0:
        raise NoiseError(f"{where}: source_ohm is {parameters['source_ohm']:g}")
    return Probe(parameters, temperature, resistances, impedances[-1], capacitances)


def hold_factor(step, tau):
    """The share of a first-order loop's variance that a white source held for each step still gives: the held
    source's density falls as sinc squared of f times the step."""
    x = step / tau
    return 2 * (x + math.expm1(-x)) / x ** 2


@dataclass(frozen=True)
class Prediction:
    temperature: float
    capacitance: float
    noisy: float
    loop: float
    step: float

    @property
    def kt_c(self):
        return BOLTZMANN * (self.temperature + KELVIN) / self.capacitance

    @property
    def share(self):
        return self.noisy / self.loop

    @property
    def tau(self):
        return self.loop * self.capacitance

    @property
    def hold(self):
        return hold_factor(self.step, self.tau)

    @property
    def variance(self):
        return self.kt_c * self.share * self.hold


def predict(probe, step):
    """The sampled variance for the noisy set. The halves' resistors are in parallel for the charge on Cs, and the
    switches' channels are in the loop but not noisy."""
    parallel = 1 / sum(1 / value for value in probe.resistances.values())
    noisy = probe.parameters["source_ohm"] + parallel
    return Prediction(probe.temperature, sum(probe.capacitances.values()), noisy, noisy + probe.switch, step)


def noise_step(probe):
    """A step of the noise sources well under the loop's time constant, at 4 digits so that the deck's value is the
    one the prediction uses."""
    return float(f"{predict(probe, 1.0).tau / STEPS_PER_TAU:.4g}")


def sigma(temperature, resistance, step):
    """The rms of a source held for each step whose density is 4 k T R at low frequency."""
    return math.sqrt(2 * BOLTZMANN * (temperature + KELVIN) * resistance / step)


def noisy_copy(branch, probe, step, source):
    """The branch as src_branch_noisy, with a noise source between IN and each resistor. noise_scale in the deck sets
    them all to zero for the deterministic run."""
    lines = [f"* generated by rowgm.sampling_noise from {source}",
             f".subckt {SUBCIRCUIT}_noisy {' '.join(branch.ports)}"]
    inputs = {instance.name: node for node, instance in branch.resistors.items()}
    for instance in branch.instances:
        if instance.name not in inputs:
            lines.append(instance.line())
            continue
        value = sigma(probe.temperature, probe.resistances[instance.name], step)
        source = f"noise_{instance.name}"
        port = branch.ports[PORTS.index("in")]
        nodes = [source if node == "in" else original
                 for node, original in zip(instance.nodes, instance.fields[1:1 + len(instance.nodes)])]
        # trrandom and not trnoise, because ngspice-45 fills trnoise's Gaussian pool before any seed is read, so two
        # runs with one seed differ
        lines += [f"v{source} {port} {source} dc 0 trrandom(2 {{noise_step}} 0 {{noise_scale*{value:.6g}}} 0)",
                  instance.line(nodes)]
    lines.append(f".ends {SUBCIRCUIT}_noisy")
    return "\n".join(lines) + "\n"


def charge_samples(path, clocks, period, offset, capacitances, top):
    """The charge on the sampling capacitors at offset into every clock, as a voltage on their sum. The run must
    reach the end of its last clock."""
    path = Path(path)
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise NoiseError(str(error)) from None
    if len(plots) != 1:
        raise NoiseError(f"{path}: {len(plots)} plots, expected one transient")
    vectors = plots[0][1]
    names = ["time", *(f"v(x.{node})" for node in (*sorted(capacitances), top))]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    times = vectors["time"]
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise NoiseError(f"{path}: the time vector does not rise")
    end = clocks * period
    if times[-1] < end * (1 - 1e-9):
        raise NoiseError(f"{path}: the run stopped at {times[-1]:.6g} s, {times[-1] / period:.2f} of {clocks} clocks")

    instants = np.arange(clocks) * period + offset
    plate = np.interp(instants, times, vectors[f"v(x.{top})"])
    charge = sum(capacitance * (np.interp(instants, times, vectors[f"v(x.{node})"]) - plate)
                 for node, capacitance in capacitances.items())
    samples = charge / sum(capacitances.values())
    if not np.all(np.isfinite(samples)):
        raise NoiseError(f"{path}: a sample is not finite")
    return samples


@dataclass(frozen=True)
class Estimate:
    variance: float
    relative_error: float
    count: int


def estimate(noisy, quiet):
    """The variance of the noisy run's samples less the deterministic run's, and its relative standard error."""
    noisy, quiet = np.asarray(noisy, dtype=float), np.asarray(quiet, dtype=float)
    if noisy.shape != quiet.shape or noisy.ndim != 1:
        raise NoiseError(f"the runs gave {noisy.size} and {quiet.size} samples, which can't be paired")
    if noisy.size < LEAST_CLOCKS:
        raise NoiseError(f"{noisy.size} samples, fewer than {LEAST_CLOCKS}")
    difference = noisy - quiet
    if not np.all(np.isfinite(difference)):
        raise NoiseError("a sample is not finite")
    return Estimate(float(np.var(difference, ddof=1)), math.sqrt(2 / (difference.size - 1)), difference.size)


def agrees(measured, predicted):
    """True when the measured variance is within AGREEMENT standard errors of the prediction."""
    if not predicted > 0:
        raise NoiseError(f"a predicted variance of {predicted:g}")
    return abs(measured.variance / predicted - 1) <= AGREEMENT * measured.relative_error


@dataclass(frozen=True)
class Result:
    probe: Probe
    prediction: Prediction
    measured: Estimate
    seconds: dict
    clocks: int
    seed: int
    revision: str


def measure(root=".", clocks=CLOCKS, seed=SEED):
    root = Path(root).resolve()
    if clocks < LEAST_CLOCKS:
        raise NoiseError(f"clocks: {clocks} is under {LEAST_CLOCKS}")
    request = requests.read(root / REQUEST, root)
    corners = {corner.name: corner for corner in kits.corners(root / request.limits)}
    if CORNER not in corners:
        raise NoiseError(f"{request.limits}: no corner {CORNER}")
    corner = corners[CORNER]
    branch = read_branch(root / BRANCH, request.kit)
    for path in (BRANCH_PARAMETERS, OTA_PARAMETERS, DECK):
        if not (root / path).is_file():
            raise NoiseError(f"{path}: missing")

    folder = root / FOLDER
    if folder.exists():
        shutil.rmtree(folder)
    seconds = {}
    start = time.perf_counter()
    kits.run(folder / "probe", probe_deck(request.kit, corner, branch, root))
    seconds["probe"] = time.perf_counter() - start
    probe = read_probe(folder / "probe" / "probe.raw", branch)
    if abs(probe.temperature - corner.temp) > 1e-6:
        raise NoiseError(f"the probe ran at {probe.temperature:g} C, not at {corner.temp:g} C")
    step = noise_step(probe)
    prediction = predict(probe, step)
    (root / NOISY).write_text(noisy_copy(branch, probe, step, BRANCH))

    samples = {}
    source_sigma = sigma(probe.temperature, probe.parameters["source_ohm"], step)
    offset = probe.parameters["edge"] + probe.parameters["window"]
    for name, scale in (("noisy", 1), ("quiet", 0)):
        print(f"sampling noise: {name} run of {clocks} clocks", file=sys.stderr, flush=True)
        parameters = {"clocks": clocks, "noise_step": step, "noise_scale": scale, "source_sigma": source_sigma}
        start = time.perf_counter()
        kits.run(folder / name, kits.bench(request.kit, corner, root / DECK, root, parameters, seed=seed))
        seconds[name] = time.perf_counter() - start
        samples[name] = charge_samples(folder / name / RAW, clocks, probe.parameters["period"], offset,
                                       probe.capacitances, branch.top)
    measured = estimate(samples["noisy"], samples["quiet"])
    result = Result(probe, prediction, measured, seconds, clocks, seed, commit())
    (folder / "result.toml").write_text(dumps(result))
    return result


def dumps(result):
    probe, prediction, measured = result.probe, result.prediction, result.measured
    table = {
        "run": {"revision": result.revision, "clocks": result.clocks, "seed": result.seed,
                "noise_step": prediction.step, "temperature": probe.temperature, "switch": probe.switch,
                "kt_c": prediction.kt_c, "share": prediction.share, "hold": prediction.hold,
                "predicted": prediction.variance, "measured": measured.variance,
                "relative_error": measured.relative_error,
                "agrees": "yes" if agrees(measured, prediction.variance) else "no"},
        "resistance": {**probe.resistances, "source": probe.parameters["source_ohm"]},
        "capacitance": dict(probe.capacitances),
        "seconds": dict(result.seconds),
    }
    return keys.dumps(table, f"# generated by rowgm.sampling_noise ({COMMAND})", NoiseError)


def table(result):
    probe, prediction, measured = result.probe, result.prediction, result.measured
    parameters = probe.parameters
    noisy = ", ".join(f"{name} {value:.0f}" for name, value in probe.resistances.items())
    ratio = measured.variance / prediction.variance
    lines = [
        f"sampling noise at {CORNER} ({probe.temperature:g} C), {result.clocks} clocks, seed {result.seed}, "
        f"at {result.revision}",
        f"noisy: source {parameters['source_ohm']:.0f} ohm and {noisy} ohm; not noisy: the phase 1 switches' "
        f"channels, {probe.switch:.0f} ohm",
        f"Cs {1e12 * prediction.capacitance:.4f} pF (cs_pf {parameters['cs_pf']:g}), loop {prediction.loop:.0f} ohm, "
        f"tau {1e9 * prediction.tau:.3f} ns, noise step {1e9 * prediction.step:.4g} ns",
        f"{'figure':34} {'V2':>11} {'uV rms':>8}",
    ]
    rows = [
        ("kT/Cs", prediction.kt_c),
        (f"predicted, x share {prediction.share:.4f} x hold {prediction.hold:.4f}", prediction.variance),
        ("measured", measured.variance),
    ]
    lines += [f"{name:34} {value:11.4e} {1e6 * math.sqrt(value):8.2f}" for name, value in rows]
    lines += [
        f"measured / predicted {ratio:.4f} +- {measured.relative_error * ratio:.4f} (one standard error, "
        f"{measured.count} samples); measured / kT/Cs {measured.variance / prediction.kt_c:.4f}",
        "ngspice " + ", ".join(f"{name} {value:.1f} s" for name, value in result.seconds.items()),
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rowgm.sampling_noise")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.clocks < LEAST_CLOCKS or args.seed < 1:
        parser.error(f"--clocks must be {LEAST_CLOCKS} or more and --seed 1 or more")
    try:
        result = measure(clocks=args.clocks, seed=args.seed)
    except (NoiseError, requests.RequestError, kits.KitError) as error:
        print(f"sampling noise: {error}", file=sys.stderr)
        return 2
    print(table(result))
    if agrees(result.measured, result.prediction.variance):
        print(f"the measured variance is within {AGREEMENT:g} standard errors of the prediction")
        return 0
    print(f"the measured variance differs from the prediction by more than {AGREEMENT:g} standard errors")
    return 1


if __name__ == "__main__":
    sys.exit(main())
