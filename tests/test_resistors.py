from pathlib import Path

import pytest

from rowgm import cli, resistors

CASES = Path(__file__).resolve().parent / "cases" / "resistors"


def run(schematic, extracted):
    return resistors.check(CASES / schematic, CASES / extracted)


def test_matching_netlist_passes():
    assert run("schematic.spice", "extracted_match.spice") == []


def test_wrong_third_terminal_fails():
    problems = run("schematic.spice", "extracted_wrong_substrate.spice")
    assert len(problems) == 1 and "third terminal on a" in problems[0] and "has VSS" in problems[0]


def test_missing_resistor_fails():
    problems = run("schematic.spice", "extracted_missing.spice")
    assert problems and "not in the extracted netlist" in problems[0]


def test_other_width_fails_both_ways():
    problems = run("schematic.spice", "extracted_other_width.spice")
    assert any("1p41" in problem and "not in the extracted" in problem for problem in problems)
    assert any("0p69" in problem and "not in the schematic" in problem for problem in problems)


def test_two_terminal_resistor_is_refused():
    with pytest.raises(resistors.ResistorError, match="three terminals"):
        run("schematic.spice", "extracted_two_terminals.spice")


def test_file_without_subckt_is_refused():
    with pytest.raises(resistors.ResistorError, match="no .subckt"):
        run("schematic.spice", "extracted_no_subckt.spice")


def test_missing_file_is_refused():
    with pytest.raises(resistors.ResistorError, match="no such netlist"):
        run("schematic.spice", "absent.spice")


def test_schematic_without_resistor_fails():
    assert run("extracted_missing.spice", "extracted_match.spice")[0].startswith("the schematic has no poly")


def test_same_ends_in_either_order():
    assert run("schematic_two.spice", "extracted_two_swapped.spice") == []
    problems = run("schematic_two.spice", "extracted_two_one_wrong.spice")
    assert len(problems) == 1 and "third terminal on VSS, the schematic has VDD" in problems[0]


def test_command_exit_status(capsys):
    assert cli.main(["resistors", "--schematic", str(CASES / "schematic.spice"),
                     "--extracted", str(CASES / "extracted_match.spice")]) == 0
    assert cli.main(["resistors", "--schematic", str(CASES / "schematic.spice"),
                     "--extracted", str(CASES / "extracted_wrong_substrate.spice")]) == 1
    assert cli.main(["resistors", "--schematic", str(CASES / "schematic.spice"),
                     "--extracted", str(CASES / "absent.spice")]) == 2


def test_length_just_over_the_tolerance_fails():
    problems = run("schematic.spice", "extracted_length_just_over.spice")
    assert len(problems) == 1 and "l = 2.83 um extracted, 2.8 um in the schematic" in problems[0]


def test_length_just_under_the_tolerance_passes():
    assert run("schematic.spice", "extracted_length_just_under.spice") == []


def test_length_with_its_unit():
    assert run("schematic.spice", "extracted_length_unit.spice") == []


def test_garbled_or_missing_length_is_refused():
    with pytest.raises(resistors.ResistorError, match="not a length"):
        run("schematic.spice", "extracted_length_garbled.spice")
    with pytest.raises(resistors.ResistorError, match="exactly one l="):
        run("schematic.spice", "extracted_length_missing.spice")


def test_two_lengths_in_either_order():
    assert run("schematic_long_short.spice", "extracted_long_short_swapped.spice") == []
    problems = run("schematic_long_short.spice", "extracted_match.spice")
    assert problems == ["sky130_fd_pr__res_xhigh_po_1p41 between a and b: not in the extracted netlist"]
