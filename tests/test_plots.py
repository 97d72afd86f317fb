import shutil

import numpy as np
import pytest
from PIL import Image

from benches import trim, vb_temperature
from tsense import plots, spice
from tsense.trim import CODES, gray_codes

LINEAR = (200.0, -73.0, 0.0)
CASE = spice.ROOT / "tests" / "cases" / "trim_run"


def reverse_rows(path):
    lines = path.read_text().strip("\n").split("\n")
    path.write_text("\n".join([lines[0], *lines[:0:-1]]) + "\n")


def edit(path, line, old, new):
    lines = path.read_text().split("\n")
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new)
    path.write_text("\n".join(lines))


def run_folder(parent, name, code=-7):
    folder = parent / name
    folder.mkdir(parents=True)
    for table in ("nominal.txt", "trimmed.txt"):
        shutil.copy(CASE / table, folder)
    (folder / "command.log").write_text(f"trim_code = {code}\ntrimmed_error_c = 1.2\n")
    return folder


# TRIM BENCH SWEEPS

def test_sweep_errors_known_answer():
    celsius, errors = plots.sweep_errors(CASE / "trimmed.txt", LINEAR)
    assert list(celsius) == [-20.0, 0.0, 85.0]
    assert errors == pytest.approx([0.5, 0.2, -1.2], abs=1e-6)
    celsius, errors = plots.sweep_errors(CASE / "nominal.txt", LINEAR)
    assert errors == pytest.approx([3.0, 1.1, 1.0], abs=1e-6)


def test_sweep_errors_rise_in_temperature_either_way(tmp_path):
    shutil.copy(CASE / "trimmed.txt", tmp_path)
    reverse_rows(tmp_path / "trimmed.txt")
    celsius, errors = plots.sweep_errors(tmp_path / "trimmed.txt", LINEAR)
    assert list(celsius) == [-20.0, 0.0, 85.0]
    assert errors == pytest.approx([0.5, 0.2, -1.2], abs=1e-6)


def test_sweep_in_the_zero_current_state_fails(tmp_path):
    shutil.copy(CASE / "trimmed.txt", tmp_path)
    edit(tmp_path / "trimmed.txt", 2, "6.51053595e-01", "7.00000000e-01")
    with pytest.raises(spice.SpiceError):
        plots.sweep_errors(tmp_path / "trimmed.txt", LINEAR)


def test_sweep_short_of_85_c_fails(tmp_path):
    path = tmp_path / "trimmed.txt"
    path.write_text("\n".join((CASE / "trimmed.txt").read_text().split("\n")[:3]) + "\n")
    with pytest.raises(spice.SpiceError):
        plots.sweep_errors(path, LINEAR)


def test_garbled_sweep_fails(tmp_path):
    shutil.copy(CASE / "nominal.txt", tmp_path)
    edit(tmp_path / "nominal.txt", 1, "8.64000000e-01", "8.64x")
    with pytest.raises(spice.SpiceError):
        plots.sweep_errors(tmp_path / "nominal.txt", LINEAR)


def test_trim_runs_by_corner_and_sample(tmp_path):
    run_folder(tmp_path, "tt", 0)
    run_folder(tmp_path, "slow_cold_sample_3", -7)
    run_folder(tmp_path, "fast_hot_sample_12", 5)
    runs = plots.trim_runs(tmp_path, LINEAR)
    assert set(runs) == {("tt", 0), ("slow_cold", 3), ("fast_hot", 12)}
    code, untrimmed, trimmed = runs[("slow_cold", 3)]
    assert code == -7
    assert untrimmed[1] == pytest.approx([3.0, 1.1, 1.0], abs=1e-6)
    assert trimmed[1] == pytest.approx([0.5, 0.2, -1.2], abs=1e-6)
    assert runs[("fast_hot", 12)][0] == 5


def test_run_at_code_0_takes_its_trimmed_readings_from_the_nominal_sweep(tmp_path):
    folder = run_folder(tmp_path, "tt", 0)
    (folder / "trimmed.txt").unlink()
    code, untrimmed, trimmed = plots.trim_runs(tmp_path, LINEAR)[("tt", 0)]
    assert code == 0
    assert trimmed[1] == pytest.approx([3.0, 1.1, 1.0], abs=1e-6)
    assert untrimmed[1] == pytest.approx(trimmed[1])


def test_trimmed_run_without_its_sweep_fails(tmp_path):
    (run_folder(tmp_path, "fast_hot_sample_2", 4) / "trimmed.txt").unlink()
    with pytest.raises(spice.SpiceError):
        plots.trim_runs(tmp_path, LINEAR)


def test_unknown_run_folder_fails(tmp_path):
    run_folder(tmp_path, "tt")
    run_folder(tmp_path, "typical_sample_1")
    with pytest.raises(spice.SpiceError):
        plots.trim_runs(tmp_path, LINEAR)


def test_run_without_a_trim_code_fails(tmp_path):
    folder = run_folder(tmp_path, "tt")
    (folder / "command.log").write_text("trimmed_error_c = 1.2\n")
    with pytest.raises(spice.SpiceError):
        plots.trim_runs(tmp_path, LINEAR)


def test_run_without_a_sweep_fails(tmp_path):
    (run_folder(tmp_path, "tt") / "nominal.txt").unlink()
    with pytest.raises(spice.SpiceError):
        plots.trim_runs(tmp_path, LINEAR)


def test_no_runs_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        plots.trim_runs(tmp_path, LINEAR)
    with pytest.raises(spice.SpiceError):
        plots.trim_runs(tmp_path / "absent", LINEAR)


# TRIM RANGE

def gray_table(path):
    """200 mu - 73 with vb + vptat = 1 V, so code c reads 27 + c / 10 C."""
    lines = ["v-sweep v(vb) v(vptat) v(xdut.vr) v(xdut.ve)"]
    ptat = trim.ptat_volts(27.0)
    for step, code in enumerate(gray_codes()):
        volts = (100 + code / 10) / 200
        lines.append(f"{step} {1 - volts:.9f} {volts:.9f} {0.6 + ptat:.9f} 0.6")
    path.write_text("\n".join(lines) + "\n")


def test_transfer_from_the_gray_sweep(tmp_path):
    gray_table(tmp_path / "gray.txt")
    codes, readings = plots.transfer(tmp_path, LINEAR)
    assert list(codes) == list(CODES)
    assert readings[0] == pytest.approx(20.6, abs=1e-6)
    assert readings[list(codes).index(0)] == pytest.approx(27.0, abs=1e-6)
    assert readings[-1] == pytest.approx(33.3, abs=1e-6)


def test_transfer_from_fresh_points(tmp_path):
    shutil.copy(CASE / "codes.log", tmp_path)
    codes, readings = plots.transfer(tmp_path, LINEAR)
    assert list(codes) == list(CODES)
    assert readings[0] == pytest.approx(28.1 - 9.6, abs=1e-3)
    assert readings[-1] == pytest.approx(28.1 + 9.45, abs=1e-3)


def test_transfer_without_a_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        plots.transfer(tmp_path, LINEAR)


# WAVES AND PRINTED FIGURES

def test_wave_deck_writes_after_the_run():
    deck = plots.wave_deck("benches/startup.sp", ["v(vdd)", "v(vb)"]).split("\n")
    run = [line.strip() for line in deck].index("run")
    assert deck[run + 3] == "wrdata wave.txt v(vdd) v(vb)"
    assert f".include {spice.ROOT / 'cells' / 'tsense.spice'}" in deck
    assert f".include {spice.ROOT / 'benches' / 'reading.spice'}" in deck
    assert not any(line.startswith(".include ..") for line in deck)


def test_wave_deck_without_a_run_fails(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("* no run\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        plots.wave_deck(path, ["v(vb)"])


def test_printed_values_in_order(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("last_vb = 1e-5\nsettle_us = 0.97491\nsettle_us = 1.0702\nsettle_us_max = 3\n")
    assert plots.printed(path, "settle_us") == [0.97491, 1.0702]


def test_printed_value_missing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("settle_us = none\n")
    with pytest.raises(spice.SpiceError):
        plots.printed(path, "settle_us")
    with pytest.raises(spice.SpiceError):
        plots.printed(tmp_path / "absent.log", "settle_us")


def test_waves_need_rising_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vb)\n0 0\n1e-6 0.5\n2e-6 0.6\n")
    assert plots.waves(tmp_path, ["v(vb)"])["v(vb)"] == pytest.approx([0, 0.5, 0.6])
    path.write_text("time v(vb)\n0 0\n2e-6 0.5\n1e-6 0.6\n")
    with pytest.raises(spice.SpiceError):
        plots.waves(tmp_path, ["v(vb)"])
    with pytest.raises(spice.SpiceError):
        plots.waves(tmp_path, ["v(vptat)"])


def test_one_run_folder(tmp_path):
    (tmp_path / "spec" / "sampling_wave" / "tt").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "sampling_wave").name == "tt"
    (tmp_path / "spec" / "sampling_wave" / "tt_sample_1").mkdir()
    with pytest.raises(spice.SpiceError):
        plots.run_folder(tmp_path, "sampling_wave")
    with pytest.raises(spice.SpiceError):
        plots.run_folder(tmp_path, "startup_wave")


def test_png_over_the_budget_fails(tmp_path):
    noise = np.random.default_rng(1).integers(0, 256, (500, 800, 3), dtype=np.uint8)
    with pytest.raises(spice.SpiceError):
        plots.write_png(Image.fromarray(noise), tmp_path / "noise.png")
    flat = np.full((500, 800, 3), 200, dtype=np.uint8)
    assert plots.write_png(Image.fromarray(flat), tmp_path / "flat.png") < plots.LARGEST_BYTES


# VB AGAINST TEMPERATURE

def vb_table(path, with_qd, open_qd, reverse=False):
    """vb = 0.7 V - 1.5 mV/K (T + 20) plus the corner's offsets, the core running at every point."""
    lines = ["temp-sweep " + " ".join(vb_temperature.OUTPUTS)]
    for celsius in (85, 27, -20) if reverse else (-20, 27, 85):
        vb = 0.7 - 1.5e-3 * (celsius + 20)
        ptat = trim.ptat_volts(celsius)
        lines.append(f"{celsius} {vb + with_qd:.9f} {vb + open_qd:.9f} {0.6 + ptat:.9f} 0.6 {0.6 + ptat:.9f} 0.6")
    path.write_text("\n".join(lines) + "\n")


def test_vb_sweep_known_answer(tmp_path):
    vb_table(tmp_path / "vb_typ.txt", 0.0, 0.02, reverse=True)
    celsius, with_qd, open_qd = vb_temperature.sweep(tmp_path / "vb_typ.txt")
    assert list(celsius) == [-20, 27, 85]
    assert with_qd == pytest.approx([0.7, 0.6295, 0.5425])
    assert open_qd - with_qd == pytest.approx([0.02] * 3)


def test_vb_sweep_in_the_zero_current_state_fails(tmp_path):
    path = tmp_path / "vb_typ.txt"
    vb_table(path, 0.0, 0.02)
    lines = path.read_text().split("\n")
    words = lines[2].split()
    words[5] = words[6]
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(spice.SpiceError):
        vb_temperature.sweep(path)


def test_vb_sweep_short_of_85_c_fails(tmp_path):
    path = tmp_path / "vb_typ.txt"
    vb_table(path, 0.0, 0.02)
    path.write_text("\n".join(path.read_text().split("\n")[:3]) + "\n")
    with pytest.raises(spice.SpiceError):
        vb_temperature.sweep(path)


def spread_sweeps(tmp_path, offsets):
    sweeps = {}
    for corner, (with_qd, open_qd) in offsets.items():
        vb_table(tmp_path / f"vb_{corner}.txt", with_qd, open_qd)
        sweeps[corner] = vb_temperature.sweep(tmp_path / f"vb_{corner}.txt")
    return sweeps


def test_spreads_known_answer(tmp_path):
    sweeps = spread_sweeps(tmp_path, {"typ": (0.0, 0.0), "bcs": (-0.004, -0.006), "wcs": (0.003, 0.008)})
    result = vb_temperature.spreads(sweeps)
    assert result["with"] == pytest.approx(0.007)
    assert result["open"] == pytest.approx(0.014)


def test_spreads_do_not_depend_on_the_corner_order(tmp_path):
    sweeps = spread_sweeps(tmp_path, {"typ": (0.003, 0.008), "bcs": (0.0, 0.0), "wcs": (-0.004, -0.006)})
    assert vb_temperature.spreads(sweeps)["open"] == pytest.approx(0.014)


def test_spreads_miss_a_corner_fails(tmp_path):
    sweeps = spread_sweeps(tmp_path, {"typ": (0.0, 0.0), "bcs": (-0.004, -0.006)})
    with pytest.raises(spice.SpiceError):
        vb_temperature.spreads(sweeps)


def test_vb_temperature_deck_sweeps_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    (tmp_path / "header.spice").write_text(".lib cornerHBT.lib hbt_typ\n")
    deck = vb_temperature.deck("wcs", tmp_path, 3.3)
    assert "dc temp 27 27 1" not in deck
    assert vb_temperature.SWEEP in deck and "wrdata vb_wcs.txt v(vb_with)" in deck
    assert "hbt_wcs" in (tmp_path / "header_wcs.spice").read_text()
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
