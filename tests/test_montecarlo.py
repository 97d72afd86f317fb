import numpy as np
import pytest

from tsense import montecarlo
from tsense.spice import SpiceError

CARD = {"rpt": 27.5e3, "m3": 1.006, "m4": 1.0, "vos_ota": -1e-5, "vos_vb": -4e-4, "vos_vptat": -4e-4}
SPREAD = {"rhigh_sigma": 0.04, "rhigh_ohms": 2320.0, "rppd_sigma": 0.006, "rppd_ohms": 2535.0, "unit_sigma": 0.008,
          "unit_ohms": 307.0, "p124_sigma": 0.002, "p3_sigma": 0.003, "ota_sigma": 2e-4, "buffer_sigma": 1.4e-3}


def test_a_draw_with_no_source_keeps_the_card():
    values = montecarlo.draw(CARD, SPREAD, np.random.default_rng(1), ())
    for key, value in CARD.items():
        assert values[key] == value
    assert all(values[f"{name}_area"] == 1.0 for name in montecarlo.GROUPS)
    assert values["m1"] == 1.0
    assert "rf_ratio" not in values


def test_one_source_moves_only_its_own_value_and_draws_the_same():
    alone = montecarlo.draw(CARD, SPREAD, np.random.default_rng(7), ("ota",))
    together = montecarlo.draw(CARD, SPREAD, np.random.default_rng(7))
    assert alone["vos_ota"] == together["vos_ota"] != CARD["vos_ota"]
    assert alone["vos_vb"] == CARD["vos_vb"] and alone["m4"] == CARD["m4"] and alone["rpt"] == CARD["rpt"]


def test_group_areas_spread_as_the_mean_of_their_instances():
    rng = np.random.default_rng(3)
    groups = {"q1": 256, "q2": 64, "q3": 4, "qd": 48}
    draws = [montecarlo.draw(CARD, SPREAD, rng, ("hbt",), groups) for _ in range(2000)]
    assert np.std([values["q1_area"] for values in draws]) == pytest.approx(0.1 / 16, rel=0.1)
    assert np.std([values["q3_area"] for values in draws]) == pytest.approx(0.1 / 2, rel=0.1)


def test_summary_keeps_the_sign_of_the_worst_in_either_order():
    for values in ([0.5, -3.0, 2.0], [2.0, -3.0, 0.5]):
        count, mean, sigma, worst, share = montecarlo.summary({"untrimmed_error": values})["untrimmed_error"]
        assert (count, worst) == (3, -3.0)
        assert share == 1.0
    assert montecarlo.summary({"trimmed_error": [0.5, 2.5, 1.0, 3.0]})["trimmed_error"][4] == 0.5


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_summary_refuses_too_few_or_garbled_values(values):
    with pytest.raises(SpiceError):
        montecarlo.summary({"trimmed_error": values})


def test_card_reading(tmp_path):
    path = tmp_path / "card.txt"
    with pytest.raises(SpiceError):
        montecarlo.read_card(path)
    path.write_text("".join(f"{key} = {value}\n" for key, value in CARD.items()))
    assert montecarlo.read_card(path) == CARD
    path.write_text("rpt = 27.5e3\n")
    with pytest.raises(SpiceError, match="no m3"):
        montecarlo.read_card(path)
    path.write_text("rpt 27.5e3\n")
    with pytest.raises(SpiceError):
        montecarlo.read_card(path)


def test_spreads_of_known_copies():
    rng = np.random.default_rng(5)
    tables = {"devices": {}, "ota": {}, "buffer": {}}
    for copy in range(montecarlo.COPIES["devices"]):
        for name in montecarlo.RESISTORS:
            tables["devices"][f"v({name}_{copy})"] = np.array([2e-6 * 1000.0 * (1 + 0.01 * rng.standard_normal())])
        for name in montecarlo.MIRROR_DEVICES:
            tables["devices"][f"i(v{name}_{copy})"] = np.array([-0.5e-6 * (1 + 0.002 * rng.standard_normal())])
    for copy in range(montecarlo.COPIES["ota"]):
        offset = 2e-4 * rng.standard_normal()
        tables["ota"][f"v(ota_{copy})"] = np.array([montecarlo.OTA_INPUT + montecarlo.OTA_SHIFT + offset])
    for copy in range(montecarlo.COPIES["buffer"]):
        tables["buffer"][f"v(buffer_{copy})"] = np.array([montecarlo.BUFFER_INPUT + 1.4e-3 * rng.standard_normal()])
    found = montecarlo.spreads(tables)
    assert found["rppd_sigma"] == pytest.approx(0.01, rel=0.15)
    assert found["rppd_ohms"] == pytest.approx(1000.0, rel=0.01)
    assert found["p124_sigma"] == pytest.approx(0.002, rel=0.15)
    assert found["ota_sigma"] == pytest.approx(2e-4, rel=0.2)
    assert found["buffer_sigma"] == pytest.approx(1.4e-3, rel=0.2)
    tables["ota"] = {key: np.array([montecarlo.OTA_INPUT + montecarlo.OTA_SHIFT]) for key in tables["ota"]}
    with pytest.raises(SpiceError):
        montecarlo.spreads(tables)


def test_margin_of_known_samples():
    samples = np.array([-1.0, 1.0, -1.0, 1.0])
    nominal, sigma, reach = montecarlo.margin(-1.5, samples)
    assert nominal == -1.5
    assert sigma == pytest.approx(np.std(samples, ddof=1))
    assert reach == pytest.approx(1.5 + 4 * sigma)
    assert montecarlo.margin(1.5, samples)[2] == pytest.approx(reach)


@pytest.mark.parametrize("nominal, samples", [(0.5, [1.0]), (float("nan"), [1.0, 2.0]), (0.5, [1.0, float("inf")])])
def test_margin_refuses_garbled_input(nominal, samples):
    with pytest.raises(SpiceError):
        montecarlo.margin(nominal, samples)


def test_crossed_corners_cross_the_passives_against_the_hbt():
    for name in montecarlo.CROSSED:
        corner = montecarlo.CORNERS[name]
        assert corner["res"] == corner["cap"] != corner["hbt"]
    assert montecarlo.CORNERS["ss_hbt_bcs_cold"]["hbt"] == "bcs" and montecarlo.CORNERS["ff_hbt_wcs_hot"]["vdd"] == 3.6
