import pytest

from tsense import crossings, records
from tsense.spice import ROOT, SpiceError

CASE = ROOT / "tests" / "cases" / "crossings" / "values.csv"
CORNERS = ["ss_cold", "ff_hot_low"]


@pytest.fixture
def bounds():
    return crossings.limits()


def test_known_worst(bounds):
    found = crossings.worst(CASE, bounds, CORNERS)
    assert found[("ptat_startup", "ss_cold")] == (61.0, "ss_cold temp=85 tramp=10u")
    assert found[("core_loop_pm", "ss_cold")][0] == 52.5
    assert found[("trimmed_error_tt", "ff_hot_low")][0] == 0.31


def test_signed_row_takes_the_side_nearer_its_limit(bounds):
    found = crossings.worst(CASE, bounds, CORNERS)
    assert found[("untrimmed_error", "ss_cold")][0] == -4.5
    assert crossings.excess(7.5, -7.0, 7.0) == pytest.approx(0.5)
    assert crossings.excess(-7.5, -7.0, 7.0) == pytest.approx(0.5)


def test_worst_does_not_depend_on_order(bounds, tmp_path):
    lines = CASE.read_text().strip().split("\n")
    reversed_case = tmp_path / "values.csv"
    reversed_case.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert crossings.worst(reversed_case, bounds, CORNERS) == crossings.worst(CASE, bounds, CORNERS)


def test_missed_figure_is_marked(bounds):
    lines = "\n".join(crossings.table(crossings.worst(CASE, bounds, CORNERS), bounds))
    assert "7.5 (missed)" in lines
    assert "0.42 (missed)" not in lines


@pytest.mark.parametrize("bad", ["ptat_startup,ss_cold temp=85,sixty,us,schematic",
                                 "no_such_row,ss_cold,1.0,C,schematic",
                                 "ptat_startup,tt,1.0,us,schematic"])
def test_garbled_values_fail(bounds, tmp_path, bad):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text() + bad + "\n")
    with pytest.raises(SpiceError):
        crossings.worst(path, bounds, CORNERS)


def test_missing_values_fail(bounds, tmp_path):
    with pytest.raises(SpiceError):
        crossings.worst(tmp_path / "values.csv", bounds, CORNERS)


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
