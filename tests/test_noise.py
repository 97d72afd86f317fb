import shutil

import numpy as np
import pytest

from tsense import noise
from tsense.spice import ROOT, SpiceError

CASE = ROOT / "tests" / "cases" / "noise"
LINEAR = (200.0, -73.0, 0.0)


@pytest.fixture
def run(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_sensitivities_have_opposite_signs():
    vb, vptat = 0.63, 0.59
    to_vb, to_vptat = noise.sensitivities(vb, vptat, LINEAR)
    assert to_vb == pytest.approx(-200 * 0.59 / 1.22**2)
    assert to_vptat == pytest.approx(200 * 0.63 / 1.22**2)
    step = 1e-6
    assert (noise.reading.temperature(vb, vptat + step, LINEAR) - noise.reading.temperature(vb, vptat, LINEAR)) / step \
        == pytest.approx(to_vptat, rel=1e-4)


def test_uncorrelated_and_correlated_bounds():
    uncorrelated, low, high = noise.reading_noise(3e-6, 4e-6, (-1000.0, 1000.0))
    assert uncorrelated == pytest.approx(5e-3)
    assert (low, high) == pytest.approx((1e-3, 7e-3))


def test_known_corner(run):
    result = noise.corner_figures(run, LINEAR)
    assert result["noise_vb"] == pytest.approx(3e-5) and result["noise_vptat"] == pytest.approx(4e-5)
    assert result["resistor_share_vb"] == pytest.approx(1 / 9)
    assert result["resistor_share_vptat"] == pytest.approx(0.5)
    assert result["band_read"] == pytest.approx(2e6)
    assert result["noise_read"] == pytest.approx(4.5e-3)


def test_missing_summary_fails(run):
    log = (run / "run.log").read_text()
    (run / "run.log").write_text(log.replace("end summary vptat", ""))
    with pytest.raises(SpiceError):
        noise.corner_figures(run, LINEAR)


def test_stopped_generator_fails(run):
    log = (run / "run.log").read_text()
    (run / "run.log").write_text(log.replace("levels 0.631 0.589 1.0236", "levels 0.631 0.589 0.02"))
    with pytest.raises(SpiceError):
        noise.corner_figures(run, LINEAR)


@pytest.mark.parametrize("line", ["", "total read 4.5e-3 1.8e6\n", "total read four 2.0e6\n"])
def test_missing_or_wrong_reading_noise_fails(run, line):
    log = (run / "run.log").read_text()
    (run / "run.log").write_text(log.replace("total read 4.5e-3 2.0e6\n", line))
    with pytest.raises(SpiceError):
        noise.corner_figures(run, LINEAR)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SpiceError):
        noise.corner_figures(tmp_path, LINEAR)


def test_thermal_ratio_of_an_ideal_resistor():
    density = np.sqrt(4 * 1.380649e-23 * 300.15 * 2500.0)
    assert noise.thermal_ratio(2.5e-3, density) == pytest.approx(1.0)
    assert noise.thermal_ratio(2.5e-3, 2 * density) == pytest.approx(2.0)


def test_silent_resistor_fails():
    with pytest.raises(SpiceError):
        noise.thermal_ratio(2.5e-3, 0.0)


def test_resistor_share_above_the_total_fails(run):
    log = (run / "run.log").read_text()
    (run / "run.log").write_text(log.replace("nr1_body thermal noise = 8.000000e-06", "nr1_body thermal noise = 8.000000e-05"))
    with pytest.raises(SpiceError):
        noise.corner_figures(run, LINEAR)
