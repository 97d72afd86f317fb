import math
import subprocess

import numpy as np
import pytest

from benches import model
from tsense import spice

KELVIN = np.repeat(np.array([253.15, 300.15, 358.15]), 6)
LAW = {"is": 1.2e-17, "n": 1.02, "xti": 4.3, "eg": 0.98}


def law_volts(law, amps, kelvin):
    vt = model.thermal_voltage(kelvin)
    return law["eg"] * (1 - kelvin / model.TNOM) + law["n"] * vt * (np.log(amps / law["is"]) - law["xti"] * np.log(kelvin / model.TNOM))


def test_unit_fit_returns_the_law_it_was_made_from():
    amps = np.tile(np.linspace(15e-9, 60e-9, 6), 3)
    fitted = model.fit_unit(law_volts(LAW, amps, KELVIN), amps, KELVIN)
    assert fitted["n"] == pytest.approx(1.02, rel=1e-6)
    assert fitted["xti"] == pytest.approx(4.3, rel=1e-6)
    assert fitted["eg"] == pytest.approx(0.98, rel=1e-6)
    assert fitted["is"] == pytest.approx(1.2e-17, rel=1e-5)


def test_unit_fit_follows_twice_the_current():
    amps = np.tile(np.linspace(15e-9, 60e-9, 6), 3)
    volts = law_volts(LAW, amps, KELVIN)
    assert model.fit_unit(volts, 2 * amps, KELVIN)["is"] == pytest.approx(2.4e-17, rel=1e-5)


@pytest.mark.parametrize("amps", [np.full(18, -1e-9), np.full(4, 1e-9)])
def test_unit_fit_refuses_bad_currents(amps):
    with pytest.raises(spice.SpiceError):
        model.fit_unit(np.full(amps.size, 0.6), amps, np.full(amps.size, 300.15))


def test_saturated_fit_returns_both_terms():
    law = {"one": {"is": 2e-19, "xti": 4.3, "eg": 1.06}, "two": {"is": 6e-14, "xti": 1.7, "eg": 1.11}}
    kelvin = np.repeat(np.array([253.15, 280.15, 300.15, 330.15, 358.15]), 8)
    volts = np.tile(np.linspace(0.45, 0.75, 8), 5)
    amps = model.saturated_current(law, volts, kelvin)
    fitted = model.fit_saturated(volts, amps, kelvin)
    assert np.allclose(model.saturated_current(fitted, volts, kelvin), amps, rtol=1e-4)


def test_resistor_fit_and_its_sign():
    kelvin = np.array([253.15, 300.15, 358.15, 330.15])
    dt = kelvin - model.TNOM
    fitted = model.fit_resistor(27.5e3 * (1 - 6e-5 * dt + 5e-7 * dt**2), kelvin)
    assert fitted["r"] == pytest.approx(27.5e3)
    assert fitted["tc1"] == pytest.approx(-6e-5, rel=1e-6)
    assert fitted["tc2"] == pytest.approx(5e-7, rel=1e-6)
    with pytest.raises(spice.SpiceError):
        model.fit_resistor([27.5e3, -1.0, 27.5e3], kelvin[:3])


def test_agreement_picks_the_largest_difference_in_either_order():
    low = {0: {-20: 1.0, 85: 2.0}, 5: {-20: 0.5, 85: 0.0}}
    high = {0: {-20: 1.1, 85: 2.05}, 5: {-20: 0.1, 85: 0.0}}
    assert model.agreement(low, high) == pytest.approx((0.4, 5, -20))
    assert model.agreement(high, low) == pytest.approx((0.4, 5, -20))


@pytest.mark.parametrize("other", [{0: {-20: 1.0}}, {0: {-20: 1.0, 85: 2.0}, 5: {-20: 0.5, 85: math.nan}},
                                   {0: {-20: 1.0, 85: 2.0}, 5: {-20: 0.5, 84: 0.0}}])
def test_agreement_refuses_unequal_or_garbled_sweeps(other):
    with pytest.raises(spice.SpiceError):
        model.agreement({0: {-20: 1.0, 85: 2.0}, 5: {-20: 0.5, 85: 0.0}}, other)


def test_sweep_table_needs_every_degree(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(spice.SpiceError):
        model.sweep_table(path, (1.0, 0.0, 0.0))
    names = ["temp-sweep", "v(vb)", "v(vptat)", "v(xdut.vr)", "v(xdut.ve)"]
    rows = [[celsius, 0.6, 0.6, 0.5 + 8.617333e-5 * (celsius + 273.15) * math.log(8), 0.5] for celsius in range(-20, 85)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")
    with pytest.raises(spice.SpiceError, match="1 C steps"):
        model.sweep_table(path, (1.0, 0.0, 0.0))


def test_compile_fails_on_a_garbled_source(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); inout a; electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(spice.SpiceError):
        model.compile_model(tmp_path, source)


# THE MODEL'S EQUATIONS
# With Q1's unit law 8 times Q2's, no offsets and unit mirror ratios, VPTAT is (kT/q) ln 64 over Rpt into
# 10 Rpt and the selected taps, and VB is Q3's law at Ipt over 4 units.

CARD = {"q1_is": 8e-17, "q1_n": 1, "q1_xti": 0, "q1_eg": 0, "q2_is": 1e-17, "q2_n": 1, "q2_xti": 0, "q2_eg": 0,
        "q3_is": 1e-17, "q3_n": 1, "q3_xti": 0, "q3_eg": 0, "qd_units": 0, "q1_units": 64, "q2_units": 8, "rpt": 27.5e3, "ru": 300}


def run_card(tmp_path, code):
    osdi = model.compile_model(tmp_path)
    pins = " ".join(f"{3.3 if level else 0}" for level in [(code >> bit) & 1 for bit in range(6, -1, -1)])
    deck = ["* model known answer", *model.model_header(CARD, osdi), "vdd vdd 0 3.3"]
    deck += [f"vtrim{6 - index} trim{6 - index} 0 dc {level}" for index, level in enumerate(pins.split())]
    deck += ["xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vb vptat tsense", ".control", "op",
             "echo result $&v(vb) $&v(vptat)", ".endc", ".end"]
    output = spice.run("\n".join(deck) + "\n", tmp_path, "card")
    return spice.tagged_rows(output, "result", 2)[0]


@pytest.mark.parametrize("code", [0, 5, -64])
def test_model_follows_its_equations(tmp_path, code):
    vb, vptat = run_card(tmp_path, code)
    vt = 8.617333e-5 * 300.15
    ipt = vt * math.log(64) / 27.5e3
    assert vptat == pytest.approx(ipt * (10 * 27.5e3 + (64 + code) * 300), rel=2e-5)
    assert vb == pytest.approx(vt * math.log(ipt / 4 / 1e-17), rel=2e-5)


def test_a_trim_deck_on_the_model_drops_the_transistor_top():
    from benches import trim
    text = trim.deck("model deck", 3.3, ["op"], header=[".model tsense_card tsense", ".subckt tsense a b", ".ends tsense"])
    assert text.count(".subckt tsense") == 1
    assert ".model tsense_card tsense" in text
    assert "xdut vdd 0" in text
