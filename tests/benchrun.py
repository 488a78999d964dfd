"""Runs a deck of benches/ on a behavioural amplifier from tests/cases/benches and reads the figures it prints."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/benches"
PARAMS_INCLUDE = ".include build/views/ota/ota.params.spice\n"


class FigureError(Exception):
    pass


def figures(log, names):
    printed = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        printed.setdefault(name, []).append(value)

    values = {}
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise FigureError(f"{name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FigureError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise FigureError(f"{name} = {found[0]} is not finite")
    return values


def deck(library, bench, model, params):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count(PARAMS_INCLUDE) == 1, f"{bench}.sp no longer includes the parameter view"
    header = [
        f".lib {library} tt",
        ".param vdd=1.2",
        ".temp 27",
        ".param vicm=0.45",
        ".param ibias=5u",
        *(f".param {name}={value!r}" for name, value in params.items()),
        f".include {CASES / model}",
    ]
    return text.replace(PARAMS_INCLUDE, "\n".join(header) + "\n")


def simulate(folder, text):
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return log


@contextmanager
def running(decks, tmp_path_factory):
    """Each deck simulated in its own folder; yields the runs' futures by name."""
    # every run loads the kit for several seconds, so two run side by side
    executor = ThreadPoolExecutor(max_workers=2)
    try:
        yield {name: executor.submit(simulate, tmp_path_factory.mktemp(name), text) for name, text in decks.items()}
    finally:
        executor.shutdown(cancel_futures=True)
