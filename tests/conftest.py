import os
import shutil
from pathlib import Path

import pytest


@pytest.fixture(scope="module")
def library():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the benches cannot run")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


@pytest.fixture(scope="session")
def tables_folder():
    folder = Path(__file__).resolve().parent.parent / "build/tables"
    if not (folder / "tt/nfet.npz").is_file():
        pytest.fail(f"{folder} holds no tables; `make tables` builds them")
    return folder
