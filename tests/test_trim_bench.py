import math
import shutil

import numpy as np
import pytest

from benches import trim
from tsense import spice, testbench
from tsense.reading import ReadingError
from tsense.spice import SpiceError
from tsense.trim import CODES, gray_codes, pins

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


# WALK AND SEARCH
def path_table(path, codes, vptat=None):
    """A stepped sweep table with readings 200 mu - 73 and vb + vptat = 1 V, so code c reads 27 + c / 10 C."""
    lines = ["v-sweep v(vb) v(vptat) v(xdut.vr) v(xdut.ve)"]
    ptat = trim.ptat_volts(27.0)
    for step, code in enumerate(codes):
        volts = (100 + code / 10) / 200 if vptat is None else vptat
        lines.append(f"{step} {1 - volts:.9f} {volts:.9f} {0.6 + ptat:.9f} 0.6")
    path.write_text("\n".join(lines) + "\n")


def test_path_readings_follow_the_path(tmp_path):
    path_table(tmp_path / "walk.txt", [0, 1, 3, 2])
    readings = trim.path_readings(tmp_path, "walk", LINEAR, [0, 1, 3, 2])
    assert readings == pytest.approx({0: 27.0, 1: 27.1, 3: 27.3, 2: 27.2}, abs=1e-6)


def test_path_readings_keep_the_first_reading_of_a_code(tmp_path):
    path_table(tmp_path / "walk.txt", [0, 1, 3, 5])
    readings = trim.path_readings(tmp_path, "walk", LINEAR, [0, 1, 3, 1])
    assert readings[1] == pytest.approx(27.1, abs=1e-6)


def test_path_readings_from_a_later_step(tmp_path):
    path = tmp_path / "walk_1.txt"
    path_table(path, [-2, -1])
    path.write_text(path.read_text().replace("\n0 ", "\n4 ").replace("\n1 ", "\n5 "))
    assert trim.path_readings(tmp_path, "walk_1", LINEAR, [-2, -1], 4) == pytest.approx({-2: 26.8, -1: 26.9}, abs=1e-6)
    with pytest.raises(SpiceError):
        trim.path_readings(tmp_path, "walk_1", LINEAR, [-2, -1], 3)


def test_walk_codes_join_the_runs(monkeypatch, tmp_path):
    def run(deck, folder, name):
        assert "dc vstep 0 1 1" in deck and "dc vstep 2 3 1" in deck
        path_table(folder / f"{name}_0.txt", [0, 1])
        path = folder / f"{name}_1.txt"
        path_table(path, [30, 31])
        path.write_text(path.read_text().replace("\n0 ", "\n2 ").replace("\n1 ", "\n3 "))

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(testbench, "header_lines", lambda: [])
    monkeypatch.setattr(testbench, "top_cell", lambda: "")
    readings = trim.walk_codes(tmp_path, 3.3, LINEAR, [31, 0, 30, 1], "window0")
    assert readings == pytest.approx({0: 27.0, 1: 27.1, 30: 30.0, 31: 30.1}, abs=1e-6)


def test_path_table_of_another_length_fails(tmp_path):
    path_table(tmp_path / "walk.txt", [0, 1, 3])
    with pytest.raises(SpiceError):
        trim.path_readings(tmp_path, "walk", LINEAR, [0, 1, 3, 2])


def fake_walks(monkeypatch, reading_of):
    walks = []

    def walk_codes(folder, vdd, coefficients, codes, name, header=None):
        walks.append(list(codes))
        return {code: reading_of(code) for code in codes}

    monkeypatch.setattr(trim, "walk_codes", walk_codes)
    return walks


def test_search_reads_one_window(monkeypatch, tmp_path):
    walks = fake_walks(monkeypatch, lambda code: 27 + 0.17 * (code - 8.3))
    readings, code = trim.search(tmp_path, 3.3, LINEAR, guess=27 - 0.17 * 8.3)
    assert code == 8
    assert walks == [[0, 6, 7, 8, 9, 10]]
    assert readings[0] == pytest.approx(27 - 0.17 * 8.3)


def test_search_moves_a_window_that_misses(monkeypatch, tmp_path):
    walks = fake_walks(monkeypatch, lambda code: 27 + 0.25 * (code - 20.2))
    _, code = trim.search(tmp_path, 3.3, LINEAR, guess=27 - 0.25 * 20.2)
    assert code == 20
    assert len(walks) == 2 and walks[1] == [18, 19, 20, 21, 22]


def test_search_on_a_falling_reading(monkeypatch, tmp_path):
    walks = fake_walks(monkeypatch, lambda code: 27 - 0.17 * (code + 4.4))
    _, code = trim.search(tmp_path, 3.3, LINEAR, guess=27 + 0.17 * 4.4)
    assert code == -4


def test_search_on_a_garbled_reading_fails(monkeypatch, tmp_path):
    fake_walks(monkeypatch, lambda code: math.nan if code == 1 else 27 + 0.17 * code)
    with pytest.raises(ReadingError):
        trim.search(tmp_path, 3.3, LINEAR, guess=27.0)


def test_failed_walk_reads_the_gray_sweep(monkeypatch, tmp_path):
    def run(deck, folder, name):
        if "dc vstep 0 127 1" not in deck:
            raise SpiceError(f"{name}: timestep too small")
        gray_table(folder / f"{name}.txt")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(testbench, "header_lines", lambda: [])
    monkeypatch.setattr(testbench, "top_cell", lambda: "")
    readings = trim.walk_codes(tmp_path, 3.3, LINEAR, [0, 6, 7], "window0")
    assert readings == pytest.approx({0: 27.0, 6: 27.6, 7: 27.7}, abs=1e-6)


# TEMPERATURE SWEEPS
def test_code_0_takes_the_nominal_sweep_as_trimmed(run):
    result = trim.figures(run, LINEAR, codes(run), 0, "nominal")
    assert result["trimmed_error_c"] == pytest.approx(result["untrimmed_error_max_c"])


def sweep_table(path, celsius, drop=()):
    """A sweep table in ngspice's wrdata layout whose reading under LINEAR is the temperature itself."""
    rows = []
    for temperature in celsius:
        if temperature in drop:
            continue
        mu = (temperature + 73.0) / 200.0
        ptat = float(trim.ptat_volts(temperature))
        rows.append(f" {temperature: .10e} {1.2 * (1 - mu): .10e} {1.2 * mu: .10e} {0.7 + ptat: .10e} {0.7: .10e}")
    path.write_text(" temp-sweep v(vb) v(vptat) v(xdut.vr) v(xdut.ve)\n" + "\n".join(rows) + "\n")


def fake_sweeps(decks, failures, drop=()):
    """A stand-in for ngspice that fails the first decks and writes the tables that each later deck asks for."""
    def fake_run(deck, folder, name, minutes):
        decks.append(deck)
        if len(decks) <= failures:
            raise SpiceError(f"{name}: ngspice ran out of time")
        lines = deck.split("\n")
        for index, line in enumerate(lines):
            if line.startswith("dc temp "):
                start, stop, step = (float(word) for word in line.split()[2:5])
                table = lines[index + 1].split()[1]
                sweep_table(folder / table, np.arange(start, stop + step / 2, step), drop)
    return fake_run


def sweep_patches(monkeypatch, decks, failures, drop=()):
    monkeypatch.setattr(spice, "run", fake_sweeps(decks, failures, drop))
    monkeypatch.setattr(testbench, "header_lines", lambda: [])
    monkeypatch.setattr(testbench, "top_cell", lambda: "")


def test_sweep_runs_from_the_middle_and_joins_its_halves(monkeypatch, tmp_path):
    decks = []
    sweep_patches(monkeypatch, decks, 0)
    celsius, readings = trim.temperature_sweep(tmp_path, 3.3, LINEAR, -7, "trimmed")
    assert len(decks) == 1 and ".option sparse" in decks[0]
    assert decks[0].index("dc temp 25 85 5") < decks[0].index("dc temp 20 -20 -5")
    assert celsius == pytest.approx(np.arange(-20, 86, 5))
    assert readings == pytest.approx(celsius, abs=1e-6)
    joined = spice.table(tmp_path / "trimmed.txt", ["temp-sweep", *trim.OUTPUTS])
    assert joined["temp-sweep"][0] == -20 and joined["temp-sweep"][-1] == 85


def test_failed_sweep_runs_again_on_klu(monkeypatch, tmp_path):
    decks = []
    sweep_patches(monkeypatch, decks, 1)
    celsius, readings = trim.temperature_sweep(tmp_path, 3.3, LINEAR, -7, "trimmed")
    assert len(decks) == 2
    assert ".option klu" in decks[1] and "dc temp 25 85 5" in decks[1] and "dc temp 20 -20 -5" in decks[1]
    assert readings == pytest.approx(celsius, abs=1e-6)


def test_halves_failing_on_both_solvers_run_as_one_sweep(monkeypatch, tmp_path):
    decks = []
    sweep_patches(monkeypatch, decks, 2)
    celsius, readings = trim.temperature_sweep(tmp_path, 3.3, LINEAR, -7, "trimmed")
    assert len(decks) == 3
    assert "dc temp -20 85 5" in decks[2] and ".option sparse" in decks[2] and "dc temp 25" not in decks[2]
    assert trim.SWEEP_MINUTES * len(trim.TEMPERATURE_SWEEPS) < 30
    assert celsius == pytest.approx(np.arange(-20, 86, 5))


def test_sweep_failing_every_try_fails(monkeypatch, tmp_path):
    decks = []
    sweep_patches(monkeypatch, decks, 3)
    with pytest.raises(SpiceError):
        trim.temperature_sweep(tmp_path, 3.3, LINEAR, -7, "trimmed")
    assert len(decks) == 3


def test_halves_that_miss_a_step_fail(monkeypatch, tmp_path):
    decks = []
    sweep_patches(monkeypatch, decks, 0, drop=(85.0,))
    with pytest.raises(SpiceError):
        trim.temperature_sweep(tmp_path, 3.3, LINEAR, -7, "trimmed")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_joined_halves_in_temperature_order_either_way(tmp_path, order):
    halves = [np.arange(25, 86, 5.0), np.arange(20, -21, -5.0)]
    for part, half in zip(order, halves):
        sweep_table(tmp_path / f"sweep_{part}.txt", half)
    trim.join_sweeps(tmp_path, "sweep", 2)
    celsius, readings = trim.sweep_readings(tmp_path, "sweep", LINEAR)
    assert np.all(np.diff(celsius) == 5)
    assert readings == pytest.approx(celsius, abs=1e-6)


def test_halves_with_a_step_twice_fail(tmp_path):
    sweep_table(tmp_path / "sweep_0.txt", np.arange(20, 86, 5.0))
    sweep_table(tmp_path / "sweep_1.txt", np.arange(20, -21, -5.0))
    with pytest.raises(SpiceError):
        trim.join_sweeps(tmp_path, "sweep", 2)


def test_a_missing_half_fails(tmp_path):
    sweep_table(tmp_path / "sweep_0.txt", np.arange(25, 86, 5.0))
    with pytest.raises(SpiceError):
        trim.join_sweeps(tmp_path, "sweep", 2)


def test_path_pins_follow_the_codes():
    path = [0, 1, 3, 2, 6, 14, 30, -34, -2]
    drives = {line.split()[0][1:]: line.split(" = 3.3 * ", 1)[1]
              for line in testbench.circuit(3.3, top=False, path=path) if line.startswith("btrim")}
    for step, code in enumerate(path):
        levels = [eval(drives[pin].replace("v(step)", str(step)), {"u": lambda x: float(x > 0)}) for pin in testbench.PINS]
        assert levels == pins(code)
