import shutil

import pytest

from benches import trim
from tsense import spice, testbench
from tsense.spice import SpiceError
from tsense.trim import CODES, gray_codes

LINEAR = (200.0, -73.0, 0.0)
CASE = spice.ROOT / "tests" / "cases" / "trim_run"


@pytest.fixture
def run(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def edit(path, line, old, new):
    lines = path.read_text().split("\n")
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new)
    path.write_text("\n".join(lines))


def codes(run):
    return trim.code_readings((run / "codes.log").read_text(), LINEAR, list(CODES))


def test_code_readings(run):
    readings = codes(run)
    assert len(readings) == 128
    assert readings[-64] == pytest.approx(28.1 - 9.6, abs=1e-3)
    assert readings[63] == pytest.approx(28.1 + 9.45, abs=1e-3)


def test_known_figures(run):
    readings = codes(run)
    result = trim.figures(run, LINEAR, readings, -7)
    assert result["trimmed_error_c"] == pytest.approx(1.2, abs=1e-3)
    assert result["untrimmed_error_c"] == pytest.approx(1.1, abs=1e-3)
    assert result["untrimmed_error_max_c"] == pytest.approx(3.0, abs=1e-3)


def test_worst_end_either_way(run):
    path = run / "trimmed.txt"
    lines = path.read_text().split("\n")
    lines[1], lines[3] = lines[3], lines[1]
    path.write_text("\n".join(lines))
    assert trim.figures(run, LINEAR, codes(run), -7)["trimmed_error_c"] == pytest.approx(1.2, abs=1e-3)


def test_untrimmed_error_keeps_its_sign(run):
    # code 0 (line 66) made to read 25 C: vptat = (25 + 73) * 0.006
    edit(run / "codes.log", 66, "0.5934 0.6066", "0.612 0.588")
    assert trim.figures(run, LINEAR, codes(run), -7)["untrimmed_error_c"] == pytest.approx(-2.0, abs=1e-3)


def test_zero_current_state_fails(run):
    edit(run / "trimmed.txt", 2, "6.51053595e-01", "7.00000000e-01")
    with pytest.raises(spice.SpiceError):
        trim.figures(run, LINEAR, codes(run), -7)


def test_zero_current_code_fails(run):
    edit(run / "codes.log", 12, "0.646215", "0.7")
    with pytest.raises(spice.SpiceError):
        codes(run)


def test_missing_code_fails(run):
    path = run / "codes.log"
    path.write_text("\n".join(path.read_text().split("\n")[:-3]))
    with pytest.raises(spice.SpiceError):
        codes(run)


def test_short_sweep_fails(run):
    path = run / "trimmed.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:3]))
    with pytest.raises(spice.SpiceError):
        trim.figures(run, LINEAR, codes(run), -7)


def test_missing_sweep_fails(run):
    (run / "nominal.txt").unlink()
    with pytest.raises(spice.SpiceError):
        trim.figures(run, LINEAR, codes(run), -7)


def test_garbled_table_fails(run):
    edit(run / "nominal.txt", 2, "7.00000000e-01", "x")
    with pytest.raises(spice.SpiceError):
        trim.figures(run, LINEAR, codes(run), -7)


def test_code_lines_start_each_point_afresh():
    lines = trim.code_lines([-3, 5])
    assert lines[0] == "option temp=27.0"
    assert "alter vcode dc = -3" in lines and "dc vcode -3 -3 1" in lines
    assert lines.index("dc vcode -3 -3 1") < lines.index("dc vcode 5 5 1")


# GRAY-ORDER SWEEP
def gray_table(path, vptat=None):
    """A sweep table whose readings are 200 mu - 73 with vb + vptat = 1 V, so code c reads 27 + c / 10 C."""
    lines = ["v-sweep v(vb) v(vptat) v(xdut.vr) v(xdut.ve)"]
    ptat = trim.ptat_volts(27.0)
    for step, code in enumerate(gray_codes()):
        volts = (100 + code / 10) / 200 if vptat is None else vptat
        lines.append(f"{step} {1 - volts:.9f} {volts:.9f} {0.6 + ptat:.9f} 0.6")
    path.write_text("\n".join(lines) + "\n")


def test_gray_readings_follow_the_code(tmp_path):
    gray_table(tmp_path / "gray.txt")
    readings = trim.gray_readings(tmp_path, "gray", LINEAR)
    assert sorted(readings) == list(CODES)
    assert readings[0] == pytest.approx(27.0, abs=1e-6)
    assert readings[-64] == pytest.approx(20.6, abs=1e-6)
    assert readings[63] == pytest.approx(33.3, abs=1e-6)
    assert readings[2] == pytest.approx(27.2, abs=1e-6)


def test_gray_sweep_in_the_zero_current_state_fails(tmp_path):
    path = tmp_path / "gray.txt"
    gray_table(path)
    lines = path.read_text().split("\n")
    words = lines[40].split()
    words[3] = words[4]
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(spice.SpiceError):
        trim.gray_readings(tmp_path, "gray", LINEAR)


def test_short_gray_sweep_fails(tmp_path):
    path = tmp_path / "gray.txt"
    gray_table(path)
    path.write_text("\n".join(path.read_text().split("\n")[:100]) + "\n")
    with pytest.raises(spice.SpiceError):
        trim.gray_readings(tmp_path, "gray", LINEAR)


# HBT GROUPS OF THE CORE

CORE_LINES = ["xq1_1 ve ve vss vss npn13G2 Nx=2", "xq1_2 ve ve vss vss npn13G2 Nx=2", "xq2_1 va va vss vss npn13G2 Nx=1",
              "xq3_1 vb vb vss vss npn13G2 Nx=1", "xqd_1 vss qd vss vss npn13G2 Nx=8", "xqd_2 vss qd vss vss npn13G2 Nx=8",
              "xdummy_1 vss vss vss vss npn13G2 Nx=2"]


def test_hbt_groups_of_a_core(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join(CORE_LINES) + "\n")
    assert testbench.hbt_groups(schematic) == {"q1": (2, 2), "q2": (1, 1), "q3": (1, 1), "qd": (2, 8)}


def test_hbt_group_of_mixed_widths_fails(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join([*CORE_LINES, "xq1_3 ve ve vss vss npn13G2 Nx=8"]) + "\n")
    with pytest.raises(SpiceError):
        testbench.hbt_groups(schematic)


def test_missing_hbt_group_fails(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join(line for line in CORE_LINES if not line.startswith("xq3")) + "\n")
    with pytest.raises(SpiceError):
        testbench.hbt_groups(schematic)


def test_hbt_groups_of_a_missing_file_fail(tmp_path):
    with pytest.raises(SpiceError):
        testbench.hbt_groups(tmp_path / "core.spice")
