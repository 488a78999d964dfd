"""Runs a deck of benches/ on a behavioural amplifier from tests/cases/benches and reads the figures it prints."""

import subprocess
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from rowgm import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/benches"
PARAMS_INCLUDE = ".include build/views/ota/ota.params.spice\n"
# what the parameter view gives the benches beside vicm and ibias, at round values of the integrator's order
LOAD = {"cs_pf": 1.0, "ci_pf": 2.0, "cp_rest_pf": 0.0, "cl_pf": 2.0, "slew_load_pf": 2.0}


class FigureError(Exception):
    pass


def figures(log, names):
    return kit.printed(log, names, FigureError)


def deck(library, bench, model, params):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count(PARAMS_INCLUDE) == 1, f"{bench}.sp no longer includes the parameter view"
    header = [
        f".lib {library} tt",
        ".param vdd=1.2",
        ".temp 27",
        ".param vicm=0.45",
        ".param ibias=5u",
        *(f".param {name}={value!r}" for name, value in {**LOAD, **params}.items()),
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
