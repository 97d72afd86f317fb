import shutil

import numpy as np
import pytest

from tsense import vbe_range
from tsense.spice import ROOT, SpiceError

CASE = ROOT / "tests" / "cases" / "vbe_range"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "tt_vdd_3"
    shutil.copytree(CASE, folder)
    return folder


def test_known_values(run):
    values, (celsius, share) = vbe_range.corner_values(run)
    assert values[85.0]["Q1"] == pytest.approx(0.45)
    assert values[-20.0]["Q1"] == pytest.approx(0.66)
    assert values[27.0]["Q2"] == pytest.approx(values[27.0]["Q1"] + 1.02 * 8.617333e-5 * 300.15 * np.log(8) + 1e-5)
    assert values[27.0]["Q3"] == values[27.0]["Qd"]
    assert np.all(np.diff(celsius) > 0) and share == pytest.approx(np.full(23, 1.02))


def test_below_the_stated_range():
    assert vbe_range.below(0.41) == pytest.approx(240)
    assert vbe_range.below(0.70) == 0


def test_stopped_generator_fails(run):
    lines = (run / "vbe_27.txt").read_text().split("\n")
    words = lines[1].split()
    words[3] = words[1]
    lines[1] = " ".join(words)
    (run / "vbe_27.txt").write_text("\n".join(lines))
    with pytest.raises(SpiceError):
        vbe_range.corner_values(run)


def test_missing_end_of_sweep_fails(run):
    lines = (run / "vbe_sweep.txt").read_text().strip().split("\n")
    (run / "vbe_sweep.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SpiceError):
        vbe_range.corner_values(run)


def test_missing_or_garbled_files_fail(run):
    (run / "vbe_27.txt").write_text(" v-sweep v(xdut.ve)\n0 zero\n")
    with pytest.raises(SpiceError):
        vbe_range.corner_values(run)
    (run / "vbe_sweep.txt").unlink()
    with pytest.raises(SpiceError):
        vbe_range.corner_values(run)


def test_run_folder_is_found_by_corner(tmp_path):
    (tmp_path / "slow_cold_vdd_3").mkdir()
    (tmp_path / "tt_vdd_3").mkdir()
    assert vbe_range.run_folder(tmp_path, "tt").name == "tt_vdd_3"
    with pytest.raises(SpiceError):
        vbe_range.run_folder(tmp_path, "fast_hot")
