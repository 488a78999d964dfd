import pytest

from rowgm import benchmark, kit, request, tables
from rowgm.tables import TableError
from test_lookup import synthetic

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


WIDTHS = (1.0, 2.0)


@pytest.fixture
def builds(tmp_path, monkeypatch):
    """Two builds of two tables at each of two widths, the second to be edited by the test."""
    the_request = request.read(ROOT / "designs/ota.toml")
    corner = kit.Corner("tt", "tt", 1.2, 27)

    def jobs_of(_, __, build):
        return [tables.Job(corner, device, width, tables.path_of(build, "tt", device, width, 1.0), tmp_path / "runs")
                for width in WIDTHS for device in ("nfet", "pfet")]

    monkeypatch.setattr(tables, "jobs_of", jobs_of)
    for build in ("first", "second"):
        for width in WIDTHS:
            for device in ("nfet", "pfet"):
                synthetic(tables.path_of(tmp_path / build, "tt", device, width, 1.0), device)
    return the_request, tmp_path / "first", tmp_path / "second"


def edit(build, device, quantity, share, drain, width=1.0):
    path = tables.path_of(build, "tt", device, width, 1.0)
    header, arrays = tables.read(path)
    values = arrays[quantity]
    values[2, 1, 40, drain] += share * abs(values).max()
    arrays = {key: value for key, value in arrays.items() if key not in ("L", "VGS", "VDS", "VSB")}
    tables.write(path, header, arrays, device)


def test_equal_builds_agree(builds):
    rows, headers = benchmark.compare(*builds)
    assert benchmark.verdict(rows) == [] and headers == []


@pytest.mark.parametrize("share, drain, flagged", [
    (1.1e-6, 30, True), (0.9e-6, 30, False), (1.1e-2, 0, True), (0.9e-2, 0, False),
])
def test_bounds_either_side(builds, share, drain, flagged):
    edit(builds[2], "nfet", "GDS", share, drain)
    rows, _ = benchmark.compare(*builds)
    assert benchmark.verdict(rows) == (["GDS"] if flagged else [])


@pytest.mark.parametrize("larger", ["nfet", "pfet"])
def test_the_largest_difference_is_reported_with_its_table(builds, larger):
    smaller = "pfet" if larger == "nfet" else "nfet"
    edit(builds[2], larger, "ID", 3e-3, 0)
    edit(builds[2], smaller, "ID", 1e-3, 0)
    rows, _ = benchmark.compare(*builds)
    assert rows["ID"][3] == pytest.approx(3e-3, rel=1e-6)
    assert rows["ID"][4].startswith(f"tt {larger} at 1 um")


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_a_difference_at_the_second_width_is_found(builds, device):
    edit(builds[2], device, "GDS", 2e-6, 30, width=2.0)
    rows, _ = benchmark.compare(*builds)
    assert benchmark.verdict(rows) == ["GDS"]
    assert rows["GDS"][4].startswith(f"tt {device} at 2 um")



def test_a_missing_table_fails(builds):
    tables.path_of(builds[2], "tt", "pfet", 2.0, 1.0).unlink()
    with pytest.raises(TableError, match="no such table"):
        benchmark.compare(*builds)
