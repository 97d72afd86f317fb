import numpy as np
import pytest

from tsense import qd_sensitivity
from tsense.spice import SpiceError

CARD = """* header
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ iben = '4.00E-16*(Nx*0.25)'
+ ibeip = '4.00E-19*(Nx*0.25)'
+ ibenp = '2.00E-14*(Nx*0.25)'
.ends npn13G2
.subckt npn13G2_5t c b e bn t
.ends npn13G2_5t
"""


def test_one_parameter_is_scaled_and_the_rest_kept():
    text = qd_sensitivity.qd_subcircuit(CARD, "iben", 2.0)
    assert "+ iben = '(4.00E-16*(Nx*0.25))*2'" in text
    assert "+ ibenp = '2.00E-14*(Nx*0.25)'" in text
    assert "+ ibeip = '4.00E-19*(Nx*0.25)'" in text
    assert ".subckt npn13G2_qd c b e bn" in text and ".ends npn13G2_qd" in text
    assert "npn13G2_NX_vbic" not in text and "npn13G2_5t" not in text


def test_halved_parasitic_current():
    text = qd_sensitivity.qd_subcircuit(CARD, "ibenp", 0.5)
    assert "+ ibenp = '(2.00E-14*(Nx*0.25))*0.5'" in text
    assert "+ iben = '4.00E-16*(Nx*0.25)'" in text


def test_unknown_parameter_fails():
    with pytest.raises(SpiceError):
        qd_sensitivity.qd_subcircuit(CARD, "ibcn", 2.0)


def test_card_without_npn13g2_fails():
    with pytest.raises(SpiceError):
        qd_sensitivity.qd_subcircuit(CARD.replace("npn13G2 c b e bn", "pnp c b e"), "ibenp", 2.0)


def test_only_qd_moves_to_its_own_model():
    lines = [f"X{index} vss qd vss vss npn13g2 nx=8" for index in range(48)]
    lines += ["X100 va va vss vss npn13g2 nx=1", "X101 vss vss vss vss npn13g2 nx=2"]
    text = qd_sensitivity.qd_core("\n".join(lines), 48)
    assert text.count("npn13G2_qd") == 48
    assert "X100 va va vss vss npn13g2 nx=1" in text and "X101 vss vss vss vss npn13g2 nx=2" in text


def test_wrong_qd_count_fails():
    with pytest.raises(SpiceError):
        qd_sensitivity.qd_core("\n".join(f"X{index} vss qd vss vss npn13g2 nx=8" for index in range(24)), 48)


def test_qd_count_follows_the_schematic(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join([*(f"xqd_{index} vss qd vss vss npn13G2 Nx=8" for index in range(5)),
                                    "xq3_1 vb vb vss vss npn13G2 Nx=1"]))
    assert qd_sensitivity.qd_count(schematic) == 5


CORNER_LIBRARY = """.LIB hbt_typ
.param vbic_is = 1
.include sg13g2_hbt_mod.lib
.ENDL hbt_typ

.LIB hbt_bcs_mismatch
.param vbic_is = 1.26
.param vbic_ibei = 0.67
.include sg13g2_hbt_mod_mismatch.lib
.ENDL hbt_bcs_mismatch
"""


def test_corner_section_parameters():
    found = qd_sensitivity.section_parameters(CORNER_LIBRARY, "hbt_bcs_mismatch")
    assert ".param vbic_is = 1.26" in found and ".param vbic_is = 1\n" not in found


def test_missing_corner_section_fails():
    with pytest.raises(SpiceError):
        qd_sensitivity.section_parameters(CORNER_LIBRARY, "hbt_wcs")


def test_header_of_a_sample_at_a_crossing():
    corner = qd_sensitivity.CORNERS["ss_hbt_bcs_cold"]
    lines = qd_sensitivity.header(corner, 9, "/case/hbt.lib")
    assert ".lib cornerMOShv.lib mos_ss_mismatch" in lines and ".lib cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib cornerCAP.lib cap_wcs_mismatch" in lines and '.include "/case/hbt.lib"' in lines
    assert ".option method=gear reltol=1e-4 seed=9" in lines and ".param vdd=3.0" in lines
    assert not any("cornerHBT" in line for line in lines)


def test_header_at_nominal_matching_has_no_draw():
    lines = qd_sensitivity.header(qd_sensitivity.CORNERS["ff_hbt_wcs_hot"], 0, "hbt.lib")
    assert ".lib cornerMOShv.lib mos_ff" in lines and ".lib cornerRES.lib res_bcs" in lines
    assert not any("mismatch" in line or "seed" in line for line in lines)
    assert ".param vdd=3.6" in lines


def test_worst_case_in_both_orders():
    first = {("slow_cold", 9, "kit"): {"trimmed_error_c": 0.7}, ("fast_hot", 0, "ibenp_x2"): {"trimmed_error_c": 1.9}}
    second = dict(reversed(list(first.items())))
    assert qd_sensitivity.worst_case(first) == (("fast_hot", 0, "ibenp_x2"), 1.9)
    assert qd_sensitivity.worst_case(second) == (("fast_hot", 0, "ibenp_x2"), 1.9)


def test_worst_case_of_nothing_fails():
    with pytest.raises(SpiceError):
        qd_sensitivity.worst_case({})


def test_root_of_the_held_loop():
    ng = np.array([0.8, 0.85, 0.9, 0.95])
    current = np.array([3e-8, 1e-8, -1e-8, -3e-8])
    share = np.array([0.6, 0.8, 1.0, 1.2])
    found = qd_sensitivity.roots(ng, current, share, np.zeros(4))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.875) and found[0][1] == pytest.approx(0.9)


def test_roots_do_not_depend_on_sweep_direction():
    ng = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    current = np.array([2e-8, -1e-8, 1e-8, 3e-8, -1e-8])
    share = np.linspace(0, 1, 5)
    forward = qd_sensitivity.roots(ng, current, share, share)
    backward = qd_sensitivity.roots(ng[::-1], current[::-1], share[::-1], share[::-1])
    assert len(forward) == 3 and np.allclose(forward, backward)


def test_garbled_sweep_fails():
    with pytest.raises(SpiceError):
        qd_sensitivity.roots([0.1, 0.2], [1.0, -1.0], [0, 1], [0, 0])
    with pytest.raises(SpiceError):
        qd_sensitivity.roots([0.1, 0.1, 0.2], [1.0, -1.0, 1.0], [0, 1, 1], [0, 0, 0])


def test_printed_figures():
    found = qd_sensitivity.printed("note: x\ntrim_code = -11\ntrimmed_error_c = 1.377\n", ["trim_code", "trimmed_error_c"])
    assert found == {"trim_code": -11.0, "trimmed_error_c": 1.377}


@pytest.mark.parametrize("output", ["trim_code = -11\n", "trim_code = x\ntrimmed_error_c = 1\n",
                                    "trim_code = 1\ntrim_code = 2\ntrimmed_error_c = 1\n"])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(SpiceError):
        qd_sensitivity.printed(output, ["trim_code", "trimmed_error_c"])


def test_chosen_cases_keep_the_kit():
    cases = qd_sensitivity.chosen(["ibenp"])
    assert {case[2] for case in cases} == {"kit", "ibenp_x0.5", "ibenp_x2"}
    assert len(cases) == len(qd_sensitivity.CORNERS) * len(qd_sensitivity.SAMPLES) * 3
    assert qd_sensitivity.chosen([]) == qd_sensitivity.CASES


def test_unknown_parameter_is_refused():
    with pytest.raises(SpiceError):
        qd_sensitivity.chosen(["ibcn"])


def write_sweep(path, celsius, reading_c):
    rows = ["temp-sweep v(vb) v(vptat) v(xdut.vr) v(xdut.ve)"]
    rows += [f"{c:g} 0.6 {r / 1000:g} 0.5 0.45" for c, r in zip(celsius, reading_c)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def sweeps(tmp_path, monkeypatch):
    # The reading stands in as 1000 x vptat, so each row's reading is known
    monkeypatch.setattr(qd_sensitivity.reading, "temperature", lambda vb, vptat, coefficients: 1000 * vptat)
    write_sweep(tmp_path / "nominal.txt", [-20, 27, 85], [-21.5, 27.0, 86.0])
    write_sweep(tmp_path / "trimmed.txt", [-20, 27, 85], [-19.0, 27.0, 84.25])
    return tmp_path


def test_signed_errors_of_the_trimmed_sweep(sweeps):
    assert qd_sensitivity.signed_errors(sweeps, None, 3) == pytest.approx([1.0, -0.75])


def test_signed_errors_at_code_0_come_from_the_nominal_sweep(sweeps):
    (sweeps / "trimmed.txt").unlink()
    assert qd_sensitivity.signed_errors(sweeps, None, 0) == pytest.approx([-1.5, 1.0])


def test_signed_errors_without_the_sweep_fail(sweeps):
    (sweeps / "trimmed.txt").unlink()
    with pytest.raises(SpiceError):
        qd_sensitivity.signed_errors(sweeps, None, -4)


def test_stored_figures_reused_only_for_the_same_inputs(tmp_path):
    figures = {"trim_code": -3.0, "trimmed_error_c": 0.5}
    (tmp_path / "result.json").write_text(qd_sensitivity.json.dumps({"inputs": "abc", "figures": figures}))
    assert qd_sensitivity.stored_result(tmp_path, "abc") == figures
    assert qd_sensitivity.stored_result(tmp_path, "abd") is None


def test_inputs_follow_a_block_that_the_netlist_includes(tmp_path):
    for name in ("header.spice", "hbt.lib", "core.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    block = tmp_path / "trim.spice"
    block.write_text("xpull trim0 vdd vss vss nmos\n")
    (tmp_path / "netlist.spice").write_text(f'.include "{tmp_path / "core.spice"}"\n.include "{block}"\n')
    before = qd_sensitivity.case_inputs(tmp_path)
    assert qd_sensitivity.case_inputs(tmp_path) == before
    block.write_text("xpull trim0 vdd mid vss nmos\nxpull2 mid vdd vss vss nmos\n")
    assert qd_sensitivity.case_inputs(tmp_path) != before


def test_inputs_of_a_netlist_with_a_missing_block_fail(tmp_path):
    for name in ("header.spice", "hbt.lib", "core.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    (tmp_path / "netlist.spice").write_text(f'.include "{tmp_path / "gone.spice"}"\n')
    with pytest.raises(OSError):
        qd_sensitivity.case_inputs(tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"inputs": "abc"}', '{"inputs": "abc", "figures": {"trim_code": "x"}}'])
def test_garbled_or_partial_stored_figures_are_not_reused(tmp_path, text):
    (tmp_path / "result.json").write_text(text)
    assert qd_sensitivity.stored_result(tmp_path, "abc") is None


def test_study_with_one_parameter_alone_is_refused():
    with pytest.raises(SpiceError):
        qd_sensitivity.main(["1", "ibenp", "study"])
