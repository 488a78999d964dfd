import pytest

from rowgm import cli, gap
from rowgm.gap import GapError

CORNERS = ("tt", "ss", "ss_cold", "ff")
RANGES = tuple(f"{corner} temp={temp} vdd={vdd}" for corner in CORNERS for temp in (-40, 85) for vdd in (1.14, 1.26))
POINTS = CORNERS + RANGES
HEADER = "row,where,value,unit,netlist"


def values(netlist, margin, margins=None, frequency=20.0, gain=80.0):
    """A values file in the sign-off's form: the ac rows at every corner and range point, with a row of another
    bench between them. margins gives the phase margin at chosen points, margin at the rest."""
    margins = margins or {}
    lines = [HEADER]
    for row, value, unit in (("gain", gain, "dB"), ("unity_gain_frequency", frequency, "MHz"),
                             ("phase_margin", None, "deg")):
        for corner in CORNERS:
            lines.append(f"{row},{corner},{margins.get(corner, margin) if value is None else value},{unit},{netlist}")
    lines += [f"load,{corner},2.0,pF,{netlist}" for corner in CORNERS]
    lines.append(f"quiescent_current,tt,144.1,uA,{netlist}")
    for row, value, unit in (("gain_over_ranges", gain, "dB"), ("unity_gain_frequency_over_ranges", frequency, "MHz"),
                             ("phase_margin_over_ranges", None, "deg")):
        for where in RANGES:
            lines.append(f"{row},{where},{margins.get(where, margin) if value is None else value},{unit},{netlist}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def files(tmp_path):
    """Write the schematic's and the extraction's values files and return their paths."""
    def write(schematic, extracted):
        paths = tmp_path / "schematic.csv", tmp_path / "extracted.csv"
        for path, text in zip(paths, (schematic, extracted)):
            path.write_text(text)
        return paths
    return write


def run(schematic, extracted):
    return cli.main(["gap", "--schematic", str(schematic), "--extracted", str(extracted)])


def points_of(files, schematic, extracted):
    return {point.where: point for point in gap.check(*files(schematic, extracted))}


# the limit, 5 deg

@pytest.mark.parametrize("extracted, status", [(85.01, 0), (85.0, 0), (84.99, 1)])
def test_the_limit(files, extracted, status, capsys):
    paths = files(values("schematic", 90.0), values("layout", 86.0, {"ff temp=85 vdd=1.14": extracted}))
    assert run(*paths) == status
    out, err = capsys.readouterr()
    assert f"largest phase margin difference: {90 - extracted:+.2f} deg at ff temp=85 vdd=1.14" in out
    if status:
        assert "ff temp=85 vdd=1.14: the extraction takes 5.01 deg" in err
        assert "1 of 20 points lose more than 5 deg" in err
    else:
        assert "within 5 deg of the schematic's phase margin at every point" in out


def test_every_point_is_compared_once(files):
    points = gap.check(*files(values("schematic", 90.0), values("layout", 86.0)))
    assert [point.where for point in points] == list(POINTS)
    assert all(point.margin_difference == pytest.approx(4.0) for point in points)


def test_an_extracted_margin_above_the_schematic_passes(files, capsys):
    paths = files(values("schematic", 80.0), values("layout", 90.0))
    assert run(*paths) == 0
    assert "largest phase margin difference: -10.00 deg at tt" in capsys.readouterr().out


# differences of 4.5 and 3.5 deg at tt and at ss temp=85 vdd=1.26, in both orders

@pytest.mark.parametrize("margins, named", [
    ({"tt": 85.5, "ss temp=85 vdd=1.26": 86.5}, "tt"),
    ({"tt": 86.5, "ss temp=85 vdd=1.26": 85.5}, "ss temp=85 vdd=1.26"),
])
def test_the_largest_difference_is_named(files, margins, named, capsys):
    paths = files(values("schematic", 90.0), values("layout", 89.0, margins))
    assert gap.largest(gap.check(*paths)).where == named
    assert run(*paths) == 0
    assert f"largest phase margin difference: +4.50 deg at {named}," in capsys.readouterr().out


def test_the_frequency_and_gain_differences(files, capsys):
    paths = files(values("schematic", 90.0, frequency=20.0, gain=80.0),
                  values("layout", 86.0, frequency=18.0, gain=79.5))
    point = gap.check(*paths)[0]
    assert point.difference("unity_gain_frequency") == pytest.approx(10.0)
    assert point.difference("gain") == pytest.approx(0.5)
    assert run(*paths) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("ff temp=85 vdd=1.14 "))
    assert row.split() == ["ff", "temp=85", "vdd=1.14", "90.00", "86.00", "+4.00", "20.00", "18.00", "+10.00",
                           "80.00", "79.50", "+0.50", "holds"]


# a point under both of a figure's rows

def test_a_point_repeated_with_its_value_is_taken_once(files):
    schematic = values("schematic", 90.0) + "phase_margin_over_ranges,ss_cold,90.0,deg,schematic\n"
    points = gap.check(*files(schematic, values("layout", 86.0)))
    assert len(points) == len(POINTS)


def test_a_point_repeated_with_another_value_fails(files):
    schematic = values("schematic", 90.0) + "phase_margin_over_ranges,ss_cold,91.0,deg,schematic\n"
    with pytest.raises(GapError, match=r"schematic.csv:67: phase_margin_over_ranges at ss_cold reads 91.0, "
                                       r"where line 12 gives 90.0"):
        gap.check(*files(schematic, values("layout", 86.0)))


# inputs that can't be compared

def test_a_missing_file(files, tmp_path, capsys):
    schematic, extracted = files(values("schematic", 90.0), values("layout", 86.0))
    assert run(schematic, tmp_path / "absent.csv") == 2
    assert "absent.csv: no such values file" in capsys.readouterr().err
    assert run(tmp_path / "absent.csv", extracted) == 2
    assert "absent.csv: no such values file" in capsys.readouterr().err


def test_the_netlist_column_names_the_file(files, capsys):
    schematic, extracted = files(values("schematic", 90.0), values("layout", 86.0))
    assert run(extracted, schematic) == 2
    assert "extracted.csv:2: netlist 'layout', where this file must come from the schematic" in \
        capsys.readouterr().err
    assert run(schematic, schematic) == 2
    assert "schematic.csv:2: netlist 'schematic', where this file must come from the layout" in \
        capsys.readouterr().err


def test_a_line_of_another_netlist_fails(files):
    extracted = values("layout", 86.0).replace("quiescent_current,tt,144.1,uA,layout",
                                               "quiescent_current,tt,144.1,uA,schematic")
    with pytest.raises(GapError, match="extracted.csv:18: netlist 'schematic'"):
        gap.check(*files(values("schematic", 90.0), extracted))


def without(text, row):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(row + ","))


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_a_file_without_a_phase_margin(files, side):
    texts = {"schematic": values("schematic", 90.0), "extracted": values("layout", 86.0)}
    texts[side] = without(without(texts[side], "phase_margin"), "phase_margin_over_ranges")
    with pytest.raises(GapError, match=f"{side}.csv: no phase_margin or phase_margin_over_ranges row"):
        gap.check(*files(texts["schematic"], texts["extracted"]))


@pytest.mark.parametrize("side, other", [("schematic", "extracted"), ("extracted", "schematic")])
def test_a_point_on_one_side_only(files, side, other, capsys):
    texts = {"schematic": values("schematic", 90.0), "extracted": values("layout", 86.0)}
    texts[side] = "".join(line for line in texts[side].splitlines(keepends=True)
                          if not line.startswith("phase_margin_over_ranges,ff temp=85 vdd=1.26,"))
    paths = files(texts["schematic"], texts["extracted"])
    with pytest.raises(GapError, match=f"{side}.csv: no phase_margin at ff temp=85 vdd=1.26, which the other file"):
        gap.check(*paths)
    assert run(*paths) == 2


@pytest.mark.parametrize("row", ["unity_gain_frequency_over_ranges", "gain_over_ranges"])
def test_a_figure_missing_at_a_point(files, row):
    extracted = without(values("layout", 86.0), row)
    with pytest.raises(GapError, match=f"extracted.csv: no {row.removesuffix('_over_ranges')} at tt temp=-40"):
        gap.check(*files(values("schematic", 90.0), extracted))


def test_a_zero_frequency_fails(files):
    with pytest.raises(GapError, match="schematic.csv: unity_gain_frequency at tt: 0.0 is not a frequency"):
        gap.check(*files(values("schematic", 90.0, frequency=0.0), values("layout", 86.0)))


@pytest.mark.parametrize("old, new, words", [
    ("phase_margin,ff,86.0,", "phase_margin,ff,eighty,", ("extracted.csv:13:", "'eighty' is not a number")),
    ("phase_margin,ff,86.0,", "phase_margin,ff,,", ("extracted.csv:13:", "'' is not a number")),
    ("phase_margin,ff,86.0,", "phase_margin,ff,nan,", ("extracted.csv:13:", "nan is not finite")),
    ("gain,tt,80.0,", "gain,tt,x,", ("extracted.csv:2:", "'x' is not a number")),
    ("phase_margin,ff,86.0,deg", "phase_margin,ff,86.0,rad", ("extracted.csv:13:", "in 'rad'")),
    ("phase_margin,ff,", "phase_margin,,", ("extracted.csv:13:", "phase_margin without a point")),
    ("phase_margin,ff,86.0,deg,layout", "phase_margin,ff,86.0,deg", ("extracted.csv:13:", "4 fields")),
    ("phase_margin,ff,86.0,deg,layout", "phase_margin,ff,86.0,deg,layout,", ("extracted.csv:13:", "6 fields")),
    ("phase_margin,ff,86.0,deg,layout\n", "phase_margin,ff,86.0,deg,layout\n\n", ("extracted.csv:14:", "0 fields")),
    ("phase_margin,ff,86.0,deg,layout", 'phase_margin,"ff,86.0,deg,layout', ("extracted.csv:", "not CSV")),
    (HEADER, "row,where,value,unit", ("extracted.csv:1:", "the columns are not")),
])
def test_a_garbled_line(files, old, new, words, capsys):
    text = values("layout", 86.0)
    assert old in text, old
    paths = files(values("schematic", 90.0), text.replace(old, new, 1))
    with pytest.raises(GapError) as error:
        gap.check(*paths)
    for word in words:
        assert word in str(error.value)
    assert run(*paths) == 2
    assert words[0] in capsys.readouterr().err


def test_an_empty_file(files):
    with pytest.raises(GapError, match="extracted.csv:1: the columns are not"):
        gap.check(*files(values("schematic", 90.0), ""))
