"""The kit's model files and the locked corners, as rowgm's own ngspice decks include them."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .point import KITS

RESCAP = {"nominal": "typical", "high": "high", "low": "low"}
PARAMETERS = {"nominal": "nom", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(ValueError):
    """A kit, corner or tool that rowgm can't use. The message names it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


def library(kit):
    """The folder of the kit's combined ngspice models."""
    if kit not in KITS:
        raise KitError(f"kit: {kit} is not a kit that rowgm sizes (known: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root) / kit / "libs.tech/combined"
    if not (folder / "continuous/models_fet.spice").is_file():
        raise KitError(f"kit: {kit} has no combined ngspice models under {root}")
    return folder


def corners(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not TOML ({error})") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] entries")
    return parse_corners(entries, path)


def parse_corners(entries, path):
    found = []
    for entry in entries:
        where = f"{path}: corner {entry.get('name', '?')}"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise KitError(f"{where}: {key} missing")
        if entry["process"] not in PROCESSES:
            raise KitError(f"{where}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if entry.get(key, "nominal") not in RESCAP:
                raise KitError(f"{where}: {key} {entry[key]!r} is not one of {', '.join(RESCAP)}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nominal"), entry.get("cap", "nominal")))
    return found


def header(kit, corner, title, temp=None, mismatch=False, seed=None):
    """The first lines of a deck: the corner's models, the iteration limits, the temperature, and mismatch on or off."""
    folder = library(kit)
    process = corner.process
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    lines = [
        f"* {title}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{process}.spice",
        f".include {folder}/continuous/parameters_res_{PARAMETERS[corner.res]}.spice",
        f".include {folder}/continuous/parameters_cap_{PARAMETERS[corner.cap]}.spice",
        *(f".include {folder}/continuous/models_{group}.spice"
          for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {folder}/corners/{process}.spice",
        f".include {folder}/corners/{process}/specialized_cells.spice",
        f".include {folder}/rescap/{rescap}.spice",
        f".include {folder}/rescap/{rescap}__lin.spice",
        # ngspice's default iteration limits, written in every deck; gmin and source stepping keep their adaptive defaults
        ".options itl1=100 itl2=50 itl4=10",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp if temp is None else temp:g}")
    return "\n".join(lines) + "\n"


def bench(kit, corner, path, root, parameters=None, seed=None, cells=()):
    """A deck of benches/ at a corner, as signoff runs it: the corner's header, vdd and the netlists of its cells
    ahead of the deck's body, its includes made absolute so that it runs in any folder, and the given parameters
    after its own. A seed goes into the header as .option seed."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such deck")
    title, _, body = path.read_text().partition("\n")
    if not title.strip():
        raise KitError(f"{path}: the first line must be the deck's title")

    def absolute(found):
        target = Path(found.group(2))
        return found.group(1) + str(target if target.is_absolute() else Path(root).resolve() / target)

    body = re.sub(r"(?mi)^(\.include\s+)(\S+)", absolute, body)

    # ngspice keeps the last .param of a name, so the given parameters go after the deck's own defaults
    overrides = "".join(f".param {name}={value:g}\n" for name, value in (parameters or {}).items())
    ending = re.search(r"(?mi)^\.end\s*$", body)
    if ending:
        body = body[:ending.start()] + overrides + body[ending.start():]
    else:
        body = body.rstrip("\n") + "\n" + overrides
    includes = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    return header(kit, corner, title.lstrip("* ").strip(), seed=seed) + f".param vdd={corner.vdd:g}\n" + includes + body


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PAIR = r"(\w+)\s*=\s*(\S+)"


def number(text):
    """A SPICE number with its scale suffix and any unit letters after it; None when it is not a plain number."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        return None
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def parameters(path, error=KitError):
    """The .param values of a parameter view, by lower-case name. Every value must be a plain number."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such parameter file")
    values = {}
    for line in path.read_text().splitlines():
        if not re.match(r"(?i)\s*\.param\s", line):
            continue
        body = line.strip()[len(".param"):]
        pairs = re.findall(PAIR, body)
        if not pairs or re.sub(PAIR, "", body).strip():
            raise error(f"{path}: {line!r} is garbled")
        for name, text in pairs:
            value = number(text)
            if value is None:
                raise error(f"{path}: {name} = {text} is not a plain number")
            values[name.lower()] = value
    return values


def printed(log, names, error=KitError):
    """The figures that a deck printed as name = number, each exactly once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        found.setdefault(name, []).append(value)

    values = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise error(f"{name} printed {len(texts)} times, expected once")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise error(f"{name} = {texts[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise error(f"{name} = {texts[0]} is not finite")
    return values


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not found:
        raise KitError(f"ngspice -v printed no version: {result.stdout.strip()[:200]!r}")
    return found.group(1)


def run(folder, deck):
    """Runs a deck in batch in its own folder, one thread. Returns the log, and fails on any error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit status {result.returncode}"
        raise KitError(f"ngspice failed in {folder}: {shown}")
    return log
