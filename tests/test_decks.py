import re
import tomllib
from pathlib import Path

import pytest

from rowgm import integrator, kit, loop, passives, sampling_noise, settling, tables
from rowgm.kit import number

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "decks"
DECKS = sorted((ROOT / "benches").rglob("*.sp"))
ANALYSES = ("op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto", "pss", "sp")
TT = kit.Corner("tt", "tt", 1.2, 27.0)


class DeckError(Exception):
    pass


def statements(text, where, root):
    """The deck's lines after its title, with continuations joined, comments dropped and every include of benches/
    put in its place."""
    found = []
    for line in text.splitlines()[1:]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise DeckError(f"{where}: a continuation line before any statement")
            found[-1] += " " + line[1:]
        else:
            found.append(line)

    expanded = []
    for line in found:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            name = words[1].strip("'\"")
            path = Path(name) if Path(name).is_absolute() else root / name
            if path.resolve().is_relative_to(root / "benches"):
                if not path.is_file():
                    raise DeckError(f"{where}: included {name} is missing")
                expanded += statements("\n" + path.read_text(), f"{where}: {name}", root)
                continue
        expanded.append(line)
    return expanded


def value(field, control, csparams):
    """A tran field as ngspice reads it: a number anywhere, an expression on a dot line, or a .csparam in control."""
    if number(field) is not None:
        return True
    if control:
        return field.startswith("$&") and field[2:].lower() in csparams
    return re.fullmatch(r"\{[^{}]+\}", field) is not None


def check(text, where, root=ROOT):
    """Fails unless every analysis of the deck runs under written iteration limits and every transient has its stop
    time and largest step on its tran line."""
    options = {}
    csparams = set()
    analyses = []
    transients = []
    control = False
    for line in statements(text, where, root):
        words = line.split()
        first = words[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            if first in ANALYSES:
                analyses.append(first)
            if first == "tran":
                transients.append((line, True))
        elif first in (".option", ".options"):
            for name, setting in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                options[name.lower()] = setting
        elif first == ".csparam":
            csparams.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
        elif first.startswith(".") and first[1:] in ANALYSES:
            analyses.append(first[1:])
            if first == ".tran":
                transients.append((line, False))

    if not analyses:
        raise DeckError(f"{where}: no analysis found")
    needed = ["itl1", "itl2"] + (["itl4"] if transients else [])
    missing = [name for name in needed if name not in options]
    if missing:
        raise DeckError(f"{where}: {', '.join(dict.fromkeys(analyses))} without {', '.join(missing)} written")
    for name in needed:
        if not re.fullmatch(r"[1-9]\d*", options[name]):
            raise DeckError(f"{where}: {name}={options[name]} is not a count")

    for line, in_control in transients:
        fields = line.split()[1:]
        if len(fields) < 2:
            raise DeckError(f"{where}: {line!r} has no stop time")
        if len(fields) in (2, 3):
            raise DeckError(f"{where}: {line!r} has no largest step")
        if len(fields) > 4 or not all(value(field, in_control, csparams) for field in fields):
            raise DeckError(f"{where}: {line!r} is garbled")
        known = [number(field) for field in fields]
        if known[3] is not None and known[3] <= 0:
            raise DeckError(f"{where}: {line!r} has a largest step of {fields[3]}")
        if known[1] is not None and known[2] is not None and known[1] <= known[2]:
            raise DeckError(f"{where}: {line!r} stops before it starts")


# the decks of benches/

def test_every_deck_that_the_project_runs_is_under_benches():
    signoff = tomllib.loads((ROOT / "signoff/ota.toml").read_text())
    named = {ROOT / bench["deck"] for bench in signoff["bench"]}
    named |= {ROOT / path for path in (*loop.DECKS.values(), sampling_noise.DECK, settling.DECK)}
    assert named and named <= set(DECKS), sorted(str(path) for path in named - set(DECKS))


@pytest.mark.parametrize("path", DECKS, ids=lambda path: str(path.relative_to(ROOT / "benches")))
def test_a_deck_of_benches_is_bounded_by_counts(path):
    check(path.read_text(), str(path.relative_to(ROOT)))


@pytest.mark.parametrize("path", DECKS, ids=lambda path: str(path.relative_to(ROOT / "benches")))
def test_a_deck_of_benches_at_a_corner_is_bounded_by_counts(path, library):
    check(kit.bench("sky130A", TT, path, ROOT, {"clocks": 2}), str(path.relative_to(ROOT)))


# the cases

@pytest.mark.parametrize("name", ["bounded_in_control.sp", "bounded_on_dot_lines.sp"])
def test_a_bounded_deck_passes(name):
    check((CASES / name).read_text(), name)


@pytest.mark.parametrize("name, message", [
    ("op_without_itl1.sp", "op without itl1 written"),
    ("dc_without_itl2.sp", "op, dc without itl2 written"),
    ("tran_without_itl4.sp", "tran without itl4 written"),
    ("itl1_not_a_count.sp", "itl1=ten is not a count"),
    ("tran_without_stop_time.sp", "has no stop time"),
    ("tran_without_largest_step.sp", "has no largest step"),
    ("tran_with_a_start_and_no_largest_step.sp", "has no largest step"),
    ("tran_garbled.sp", "is garbled"),
    ("tran_with_an_extra_field.sp", "is garbled"),
    ("tran_with_an_expression_in_control.sp", "is garbled"),
    ("tran_with_an_unknown_csparam.sp", "is garbled"),
    ("tran_with_a_zero_largest_step.sp", "has a largest step of 0"),
    ("tran_stopping_at_its_start.sp", "stops before it starts"),
    ("no_analysis.sp", "no analysis found"),
    ("missing_include.sp", "included benches/integrator/no_such_file.spice is missing"),
])
def test_an_unbounded_or_unreadable_deck_fails(name, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        check((CASES / name).read_text(), name)


# the decks that rowgm writes

def test_the_header_writes_the_limits(library):
    text = kit.header("sky130A", TT, "case")
    assert ".options itl1=100 itl2=50 itl4=10\n" in text


def test_the_table_decks(library):
    check(tables.deck("sky130A", TT, "nfet", 1.0), "table deck")
    check(tables.point_deck("sky130A", TT, "pfet", 1.0, 1.0, 0.0), "table point deck")


def test_the_passives_decks(library):
    check(passives.mismatch_deck("sky130A", TT, "nfet", 1.0, passives.LENGTHS, 2, 1), "mismatch deck")
    coefficients = {key: "0" for key in passives.COEFFICIENTS}
    check(passives.passives_deck("sky130A", TT, coefficients, (-40.0, 27.0)), "passives deck")


def test_the_input_capacitance_deck(library):
    text, fingers = integrator.input_deck("sky130A", TT, ROOT / "designs/ota/ota.spice", ROOT / "case.params.spice")
    assert fingers > 0
    check(text, "input capacitance deck")


def test_the_sampling_noise_probe_deck(library):
    branch = sampling_noise.read_branch(ROOT / "tests/cases/sampling_noise/branch.spice", "sky130A")
    check(sampling_noise.probe_deck("sky130A", TT, branch, ROOT), "probe deck")
