"""The sizing's slew, quiescent-current and offset predictions against the sign-off's own runs."""

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import keys, kit as kits

PREDICTIONS = Path("designs/ota/sized/predictions.toml")
SPEC = Path("build/signoff/ota/spec")
CORNER = "tt"
SAMPLES = 40

# each edge within a quarter of the bench, so that a factor of 2 fails; the model leaves out the mirror's error
# and the tail node's swing, which moved single edges by up to 17 % in the schematic runs
SLEW = 0.25
CURRENT = 0.10
# 40 samples give the sigma to about 11 % at one standard deviation
SIGMA = 1.4


class SecondLookError(ValueError):
    """A second look that can't be made. The message names the file, line or figure."""


@dataclass(frozen=True)
class Comparison:
    figure: str
    predicted: float
    simulated: float
    bound: str
    holds: bool

    @property
    def ratio(self):
        return self.predicted / self.simulated


def predictions(path, corner=CORNER):
    path = Path(path)
    if not path.is_file():
        raise SecondLookError(f"{path}: no such predictions file; `rowgm size` writes it")
    table = keys.load(path.read_text(), str(path), SecondLookError)
    entry = table.get("corner", {}).get(corner)
    if not isinstance(entry, dict):
        raise SecondLookError(f"{path}: corner.{corner}: missing")
    where = f"{path}: corner.{corner}."
    return {key: keys.number(entry, key, where, SecondLookError)
            for key in ("sr_rise_vus", "sr_fall_vus", "sr_vus", "iq_ua", "offset_sigma_mv")}


def values(path):
    """The sign-off's values.csv as (row, where) to value."""
    path = Path(path)
    if not path.is_file():
        raise SecondLookError(f"{path}: no such values file; `signoff run` writes it")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SecondLookError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SecondLookError(f"{path}:{line}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise SecondLookError(f"{path}:{line}: {value} is not finite")
            found[record["row"], record["where"]] = value
    return found


def edges(log_path):
    """Both edges of the slew bench's run at one corner, as it printed them."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise SecondLookError(f"{log_path}: no such run log")
    return kits.printed(log_path.read_text(), ("sr_rise_vus", "sr_fall_vus"),
                        lambda message: SecondLookError(f"{log_path}: {message}"))


def offset_samples(found, corner=CORNER, count=SAMPLES):
    samples = [value for (row, where), value in found.items()
               if row == "offset" and where.startswith(f"{corner} sample ")]
    if len(samples) != count:
        raise SecondLookError(f"the values hold {len(samples)} offset samples at {corner}, expected {count}")
    return samples


def within(predicted, simulated, share):
    return abs(predicted - simulated) <= share * abs(simulated)


def compare(predicted, simulated_edges, found, corner=CORNER):
    """Every comparison, each with whether it holds."""
    rows = []
    for key, label in (("sr_rise_vus", "rising edge (V/us)"), ("sr_fall_vus", "falling edge (V/us)")):
        rows.append(Comparison(label, predicted[key], simulated_edges[key], f"within {SLEW:.0%}",
                               within(predicted[key], simulated_edges[key], SLEW)))
    lower_predicted = "rising" if predicted["sr_rise_vus"] <= predicted["sr_fall_vus"] else "falling"
    lower_simulated = "rising" if simulated_edges["sr_rise_vus"] <= simulated_edges["sr_fall_vus"] else "falling"
    rows.append(Comparison(f"lower edge ({lower_predicted} predicted, {lower_simulated} simulated)",
                           predicted["sr_vus"], min(simulated_edges.values()), "the same edge",
                           lower_predicted == lower_simulated))
    if ("quiescent_current", corner) not in found:
        raise SecondLookError(f"the values hold no quiescent_current at {corner}")
    current = found["quiescent_current", corner]
    rows.append(Comparison("quiescent current (uA)", predicted["iq_ua"], current, f"within {CURRENT:.0%}",
                           within(predicted["iq_ua"], current, CURRENT)))
    sigma = statistics.stdev(offset_samples(found, corner))
    if sigma <= 0:
        raise SecondLookError("the offset samples have no spread")
    ratio = predicted["offset_sigma_mv"] / sigma
    rows.append(Comparison(f"offset sigma of {SAMPLES} samples (mV)", predicted["offset_sigma_mv"], sigma,
                           f"within a factor of {SIGMA:g}", 1 / SIGMA <= ratio <= SIGMA))
    return rows


def table(rows):
    lines = [f"{'figure':58} {'predicted':>10} {'simulated':>10} {'ratio':>6}  bound"]
    for row in rows:
        lines.append(f"{row.figure:58} {row.predicted:10.4g} {row.simulated:10.4g} {row.ratio:6.3f}  {row.bound}"
                     f"{'' if row.holds else '  MISSED'}")
    return "\n".join(lines)


def run(predictions_path=PREDICTIONS, spec=SPEC, corner=CORNER):
    spec = Path(spec)
    return compare(predictions(predictions_path, corner), edges(spec / "slew" / corner / "run.log"),
                   values(spec / "values.csv"), corner)
