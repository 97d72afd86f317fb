import tomllib

import pytest

from tsense import crossings, records
from tsense.spice import ROOT, SpiceError

CASE = ROOT / "tests" / "cases" / "crossings" / "values.csv"
CORNERS = crossings.CORNERS


@pytest.fixture
def bounds():
    return crossings.limits()


@pytest.fixture(params=["as written", "reversed"])
def case(request, tmp_path):
    if request.param == "as written":
        return CASE
    lines = CASE.read_text().strip().split("\n")
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return path


# CORNER LIST

def test_corner_list_follows_the_bench_file():
    with open(ROOT / crossings.CONFIG, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    assert [corner["name"] for corner in corners] == CORNERS


def test_passives_against_hbt_pairings():
    with open(ROOT / crossings.CONFIG, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    expected = {"ss_hbt_bcs_cold": ("ss", 3.0, -20, "wcs", "bcs"), "ss_hbt_bcs_hot": ("ss", 3.0, 85, "wcs", "bcs"),
                "ff_hbt_wcs_cold": ("ff", 3.6, -20, "bcs", "wcs"), "ff_hbt_wcs_hot": ("ff", 3.6, 85, "bcs", "wcs")}
    for name, (process, vdd, temp, passives, hbt) in expected.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
        assert (corner["res"], corner["cap"], corner["hbt"]) == (passives, passives, hbt)


# WORST OF EACH ROW

def test_known_worst(bounds, case):
    found = crossings.worst(case, bounds, CORNERS)
    assert found[("ptat_startup", "ss_cold")] == (61.0, "ss_cold temp=85 tramp=10u")
    assert found[("core_loop_pm", "ss_cold")][0] == 52.5
    assert found[("trimmed_error_tt", "ff_hot_low")][0] == 0.31


def test_known_worst_at_the_hbt_crossings(bounds, case):
    found = crossings.worst(case, bounds, CORNERS)
    assert found[("ptat_startup", "ss_hbt_bcs_hot")] == (47.5, "ss_hbt_bcs_hot temp=85 tramp=10u")
    assert found[("core_loop_pm", "ff_hbt_wcs_cold")][0] == 64.5
    assert found[("trimmed_error_tt", "ss_hbt_bcs_cold")][0] == 0.35
    assert found[("trimmed_error_tt", "ff_hbt_wcs_hot")][0] == 0.28
    assert found[("supply_shift", "ss_hbt_bcs_hot")][0] == 0.012


def test_signed_row_takes_the_side_nearer_its_limit(bounds, case):
    found = crossings.worst(case, bounds, CORNERS)
    assert found[("untrimmed_error", "ss_cold")][0] == -4.5
    assert found[("untrimmed_error", "ss_hbt_bcs_cold")] == (1.5, "ss_hbt_bcs_cold sample 2")
    assert found[("untrimmed_error", "ff_hbt_wcs_hot")] == (-1.7, "ff_hbt_wcs_hot sample 3")
    assert crossings.excess(7.5, -7.0, 7.0) == pytest.approx(0.5)
    assert crossings.excess(-7.5, -7.0, 7.0) == pytest.approx(0.5)


def test_worst_does_not_depend_on_order(bounds, case):
    assert crossings.worst(case, bounds, CORNERS) == crossings.worst(CASE, bounds, CORNERS)


# TABLE

def test_missed_figure_is_marked(bounds):
    lines = "\n".join(crossings.table(crossings.worst(CASE, bounds, CORNERS), bounds))
    assert "7.5 (missed)" in lines
    assert "58 (missed)" in lines
    assert "0.42 (missed)" not in lines
    assert "64.5 (missed)" not in lines


def test_table_has_a_column_for_every_crossing(bounds):
    lines = crossings.table(crossings.worst(CASE, bounds, CORNERS), bounds)
    header = lines[lines.index("     - Limit") + 1:lines.index("   * - trimmed_error_tt")]
    assert header == [f"     - {corner}" for corner in CORNERS]
    row = lines.index("   * - trimmed_error_tt")
    cells = lines[row + 2:row + 2 + len(CORNERS)]
    assert cells[CORNERS.index("ss_hbt_bcs_cold")] == "     - 0.35"
    assert cells[CORNERS.index("ff_hbt_wcs_hot")] == "     - 0.28"
    assert cells[CORNERS.index("ss_hbt_bcs_hot")] == "     - not run"


# GARBLED AND MISSING INPUT

@pytest.mark.parametrize("bad", ["ptat_startup,ss_cold temp=85,sixty,us,schematic",
                                 "no_such_row,ss_cold,1.0,C,schematic",
                                 "ptat_startup,tt,1.0,us,schematic",
                                 "core_loop_pm,ss_hbt_bcs,60.0,deg,schematic",
                                 "core_loop_pm,ff_hbt_wcs_hot,nan,deg,schematic",
                                 "core_loop_pm,,60.0,deg,schematic"])
def test_garbled_values_fail(bounds, tmp_path, bad):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text() + bad + "\n")
    with pytest.raises(SpiceError):
        crossings.worst(path, bounds, CORNERS)


def test_missing_values_fail(bounds, tmp_path):
    with pytest.raises(SpiceError):
        crossings.worst(tmp_path / "values.csv", bounds, CORNERS)


def test_values_without_header_fail(bounds, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(CASE.read_text().split("\n")[1:]))
    with pytest.raises(SpiceError):
        crossings.worst(path, bounds, CORNERS)


# NOTE

def test_table_goes_between_the_markers(tmp_path):
    note = tmp_path / "note.rst"
    note.write_text(f"Title\n\n{records.BEGIN}\nold line\n{records.END}\ntail\n")
    records.write_table(note, ["new line"])
    assert note.read_text() == f"Title\n\n{records.BEGIN}\n\nnew line\n\n{records.END}\ntail\n"


def test_note_without_markers_fails(tmp_path):
    note = tmp_path / "note.rst"
    note.write_text("Title\n")
    with pytest.raises(SpiceError):
        records.write_table(note, ["new line"])
