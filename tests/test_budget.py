import math

import pytest

from tsense import budget
from tsense.spice import SpiceError


def test_mixed_takes_only_the_named_kinds():
    typical = {"q1_is": 1.0, "rpt": 10.0, "vos_vb": 0.0}
    corner = {"q1_is": 2.0, "rpt": 11.0, "vos_vb": 1e-3}
    assert budget.mixed(typical, corner, ("q1_",)) == {"q1_is": 2.0, "rpt": 10.0, "vos_vb": 0.0}
    assert budget.mixed(typical, corner, ("rpt", "vos_")) == {"q1_is": 1.0, "rpt": 11.0, "vos_vb": 1e-3}


def test_shares_combine_as_they_add():
    total, sigma = budget.combine({"a": 1.0, "b": -0.5}, {"x": 3.0, "y": 4.0})
    assert total == pytest.approx(0.5)
    assert sigma == pytest.approx(5.0)


@pytest.mark.parametrize("systematic, random", [({}, {}), ({"a": math.nan}, {}), ({}, {"x": -1.0})])
def test_combine_refuses_garbled_shares(systematic, random):
    with pytest.raises(SpiceError):
        budget.combine(systematic, random)


def test_largest_share_by_size_in_either_order():
    assert budget.largest({"a": 0.5, "b": -2.0}) == "b"
    assert budget.largest({"b": -2.0, "a": 0.5}) == "b"
    with pytest.raises(SpiceError):
        budget.largest({})


def test_options_scale_only_known_spreads():
    assert budget.option_spread({"ota_sigma": 2e-4, "buffer_sigma": 1e-3}, {"buffer_sigma": 0.5}) == \
        {"ota_sigma": 2e-4, "buffer_sigma": 5e-4}
    with pytest.raises(SpiceError):
        budget.option_spread({"ota_sigma": 2e-4}, {"rhigh_sigma": 0.5})


def test_every_sample_must_pass():
    assert budget.all_pass(0.9, 30) == pytest.approx(0.0424, rel=1e-2)
    assert budget.all_pass(1.0) == 1.0
    with pytest.raises(SpiceError):
        budget.all_pass(1.2)


def test_sized_qd_card_scales_only_its_n2_term():
    card = {"qd_units": 48, "qd_is2": 2e-14, "qd_is1": 1e-19}
    found = budget.sized(card, 36, 2.0)
    assert found == {"qd_units": 36, "qd_is2": 4e-14, "qd_is1": 1e-19}
    assert card["qd_is2"] == 2e-14 and card["qd_units"] == 48


def test_qd_table_rows_in_order():
    lines = budget.qd_table({(24, "slow_cold", 2.0): (1.5, 0.9, 1.4), (48, "slow_cold", 1.0): (-0.4, 0.3, 0.9)})
    assert "   * - 24" in lines and "     - x2" in lines and "     - +1.500" in lines
    assert lines.index("   * - 24") < lines.index("   * - 48")
