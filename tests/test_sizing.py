import math

import numpy as np
import pytest

from tsense import montecarlo, records, sizing
from tsense.spice import SpiceError

BUILT = {"q1": (256, 2), "q2": (64, 1), "q3": (4, 1), "qd": (48, 8)}
CARD = {"q1_units": 256, "q2_units": 64, "q1_is": 2.5e-17, "q2_is": 1.25e-17, "rpt": 27.5e3, "m3": 1.006,
        "m3_tc": -1e-5, "m4": 1.0, "m4_tc": -5e-9, "vos_ota": -1e-5, "vos_vb": -2.4e-4, "vos_vptat": -2.4e-4}
SPREAD = {"rhigh_sigma": 0.01, "rhigh_ohms": 2230.0, "rppd_sigma": 0.006, "rppd_ohms": 2530.0, "unit_sigma": 0.008,
          "unit_ohms": 305.0, "p124_sigma": 0.002, "p3_sigma": 0.003, "ota_sigma": 2e-4, "buffer_sigma": 5e-4}
TWICE_IPT = sizing.Size("twice Ipt", hbt={"q1": (256, 4), "q2": (128, 1)}, mirror={"p1": 8, "p2": 8}, stacks=2)
TWICE_Q2 = sizing.Size("Q2 at twice its current", hbt={"q2": (128, 1)}, mirror={"p1": 8})


# SIZED CARDS

def test_twice_ipt_keeps_vptat_and_vb_currents():
    card = sizing.sized(CARD, TWICE_IPT, BUILT)
    assert card["q1_units"] == 256 and card["q2_units"] == 128
    assert card["q1_is"] == pytest.approx(5e-17)
    assert card["rpt"] == pytest.approx(13.75e3) and card["rf_groups"] == 20
    assert card["m4"] == pytest.approx(0.5) and card["m4_tc"] == pytest.approx(-2.5e-9)
    assert card["m3"] == pytest.approx(0.503)
    assert "m1" not in card or card["m1"] == 1
    assert CARD["rpt"] == 27.5e3 and "rf_groups" not in CARD


def test_q2_at_twice_its_current_doubles_only_m1():
    card = sizing.sized(CARD, TWICE_Q2, BUILT)
    assert card["m1"] == 2 and card["q2_units"] == 128
    assert card["rpt"] == CARD["rpt"] and card["m4"] == CARD["m4"] and card["q1_is"] == CARD["q1_is"]


def test_as_built_is_the_card():
    assert sizing.sized(CARD, sizing.Size(), BUILT) == CARD


@pytest.mark.parametrize("size", [
    sizing.Size(hbt={"q2": (128, 1)}, mirror={"p1": 8}, stacks=2),
    sizing.Size(hbt={"q5": (128, 1)}),
    sizing.Size(mirror={"p9": 8}),
    sizing.Size(hbt={"q1": (32, 2)}),
    sizing.Size(stacks=0),
])
def test_inconsistent_options_fail(size):
    with pytest.raises(SpiceError):
        sizing.sized(CARD, size, BUILT)


def test_a_card_without_the_scaled_key_fails():
    card = {key: value for key, value in CARD.items() if key != "q2_units"}
    with pytest.raises(SpiceError, match="q2_units"):
        sizing.sized(card, TWICE_Q2, BUILT)


# COSTS

def test_costs_of_known_options():
    current, area = sizing.costs(TWICE_IPT, BUILT)
    assert current == pytest.approx(4e-6)
    q1 = 256 * 7.11 * (6.3 + 3 * 1.85) - 256 * 7.11 * (6.3 + 1.85)
    assert area["hbt"] == pytest.approx(q1 + 64 * 7.11 * 6.3)
    assert area["mirror"] == pytest.approx(8 * 3.0 * 32.68)
    assert area["resistor"] == pytest.approx(4 * 6.3 + 10 * 9.57)
    assert sizing.costs(TWICE_Q2, BUILT)[0] == pytest.approx(2e-6)
    assert sizing.costs(sizing.Size(), BUILT) == (0, {"hbt": 0, "mirror": 0, "resistor": 0, "other": 0})


def test_every_option_stays_within_the_supply():
    for size in sizing.SIZES.values():
        assert sizing.SUPPLY + sizing.costs(size, BUILT)[0] <= sizing.SUPPLY_LIMIT


# DRAWS

def test_parallel_stacks_keep_rf_and_halve_rpt_variance():
    card = sizing.sized(CARD, TWICE_IPT, BUILT)
    rng = np.random.default_rng(11)
    draws = [montecarlo.draw(card, SPREAD, rng, ("resistor",), rpt_stacks=2) for _ in range(4000)]
    rpt = np.array([values["rpt"] for values in draws])
    rf = np.array([values["rf_groups"] * values["rf_ratio"] * values["rpt"] for values in draws])
    stack = SPREAD["rhigh_ohms"] + 10 * SPREAD["rppd_ohms"]
    one = math.hypot(SPREAD["rhigh_ohms"] * SPREAD["rhigh_sigma"], SPREAD["rppd_ohms"] * SPREAD["rppd_sigma"] * 10 ** 0.5)
    assert np.mean(rpt) == pytest.approx(CARD["rpt"] / 2, rel=1e-3)
    assert np.std(rpt) / np.mean(rpt) == pytest.approx(one / stack / 2 ** 0.5, rel=0.1)
    assert np.mean(rf) == pytest.approx(10 * CARD["rpt"], rel=1e-3)


def test_more_mirror_units_narrow_m1():
    rng = np.random.default_rng(12)
    units = dict(sizing.STUDY_MIRROR, p1=8)
    draws = [montecarlo.draw(dict(CARD, m1=2.0), SPREAD, rng, ("mirror",), mirror_units=units) for _ in range(4000)]
    m1 = np.array([values["m1"] for values in draws])
    assert np.mean(m1) == pytest.approx(2.0, rel=1e-3)
    assert np.std(m1) / 2 == pytest.approx(0.002 * (1 / 8 + 1 / 4) ** 0.5, rel=0.1)


# WORST REACH AND TABLE

def test_worst_reach_keeps_its_sign_in_either_order():
    assert sizing.worst([6.1, -6.4]) == -6.4
    assert sizing.worst([-6.4, 6.1]) == -6.4
    with pytest.raises(SpiceError):
        sizing.worst([])
    with pytest.raises(SpiceError):
        sizing.worst([1.0, math.nan])


def test_sizing_table_goes_between_its_own_markers(tmp_path):
    note = tmp_path / "note.rst"
    note.write_text(f"{records.BEGIN}\nbudget\n{records.END}\n{sizing.BEGIN}\nold\n{sizing.END}\n")
    records.write_table(note, ["new"], sizing.BEGIN, sizing.END)
    assert note.read_text() == f"{records.BEGIN}\nbudget\n{records.END}\n{sizing.BEGIN}\n\nnew\n\n{sizing.END}\n"
    note.write_text(f"{sizing.END}\n{sizing.BEGIN}\n")
    with pytest.raises(SpiceError):
        records.write_table(note, ["new"], sizing.BEGIN, sizing.END)
