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


def test_flat_spectrum_integrates_to_density_times_root_band():
    frequency = np.logspace(0, 7, 141)
    assert noise.integrate(frequency, np.full(141, 1e-8), 1e6) == pytest.approx(1e-8 * np.sqrt(1e6 - 1), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(SpiceError):
        noise.integrate([1.0, 10.0], [1e-8, 1e-8], 100.0)
    with pytest.raises(SpiceError):
        noise.integrate([10.0, 1.0], [1e-8, 1e-8], 5.0)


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
    assert result["noise_read"] == pytest.approx(1e-6 * np.sqrt(2e6 - 1), rel=1e-6)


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


def test_missing_run_fails(tmp_path):
    with pytest.raises(SpiceError):
        noise.corner_figures(tmp_path, LINEAR)
