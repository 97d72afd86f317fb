import pytest

from tsense import seeds
from tsense.crossings import limits
from tsense.spice import ROOT, SpiceError

CASE = ROOT / "tests" / "cases" / "seeds" / "values.csv"


def test_known_summary():
    result = seeds.summary(CASE, limits())
    count, mean, sigma, worst = result[("trimmed_error", "slow_cold")]
    assert (count, mean, sigma, worst) == (3, pytest.approx(0.7), pytest.approx(0.2), 0.9)
    assert ("trimmed_error_tt", "tt") not in result


def test_worst_keeps_its_sign_either_way(tmp_path):
    assert seeds.summary(CASE, limits())[("untrimmed_error", "fast_hot")][3] == -3.0
    lines = CASE.read_text().strip().split("\n")
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert seeds.summary(path, limits())[("untrimmed_error", "fast_hot")][3] == -3.0
    path.write_text(CASE.read_text().replace("-3.0", "3.5"))
    assert seeds.summary(path, limits())[("untrimmed_error", "fast_hot")][3] == 3.5


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text().replace("0.7", "0.7x"))
    with pytest.raises(SpiceError):
        seeds.summary(path, limits())


def test_single_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(CASE.read_text().split("\n")[:2]) + "\n")
    with pytest.raises(SpiceError):
        seeds.summary(path, limits())


def test_missing_values_fail(tmp_path):
    with pytest.raises(SpiceError):
        seeds.summary(tmp_path / "values.csv", limits())


# MARGIN AT THE CROSSINGS

NOMINAL = ROOT / "tests" / "cases" / "seeds" / "nominal.csv"


def test_nominal_untrimmed_errors():
    assert seeds.nominal(NOMINAL, seeds.CORNERS) == {"ss_hbt_bcs_cold": 1.5, "ff_hbt_wcs_hot": -1.7}


def test_nominal_of_a_missing_corner_fails():
    with pytest.raises(SpiceError):
        seeds.nominal(NOMINAL, ["ss_hbt_bcs_cold", "slow_cold"])


def test_nominal_given_twice_fails(tmp_path):
    path = tmp_path / "nominal.csv"
    path.write_text(NOMINAL.read_text() + "untrimmed_error,ff_hbt_wcs_hot,-1.6,C,schematic\n")
    with pytest.raises(SpiceError):
        seeds.nominal(path, seeds.CORNERS)


def test_margin_adds_four_sigma_to_the_size_of_the_nominal():
    result = {("untrimmed_error", "ss_hbt_bcs_cold"): (100, 1.4, 1.25, 5.0),
              ("untrimmed_error", "ff_hbt_wcs_hot"): (100, -1.6, 1.2, -5.2)}
    found = seeds.margins(result, {"ss_hbt_bcs_cold": 1.5, "ff_hbt_wcs_hot": -1.7})
    assert found["ss_hbt_bcs_cold"] == (1.5, 1.25, pytest.approx(6.5))
    assert found["ff_hbt_wcs_hot"] == (-1.7, 1.2, pytest.approx(6.5))


def test_margin_without_samples_fails():
    with pytest.raises(SpiceError):
        seeds.margins({}, {"ss_hbt_bcs_cold": 1.5})
