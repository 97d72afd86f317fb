import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import check

CASES = Path(__file__).resolve().parent / "cases" / "layout"
LIBRARY = json.loads((CASES / "structures.json").read_text())
LAYERS = LIBRARY["layers"]
STRUCTURES = LIBRARY["structures"]


# CASE FILES
def load_case(name, variant=None):
    """A case with its base case merged in, and one of its variants on top."""
    case = json.loads((CASES / name).read_text())
    if "extends" in case:
        merged = load_case(case["extends"])
        removed = set(case.get("remove", []))
        merged["place"] = [unit for unit in merged.get("place", []) if unit["name"] not in removed]
    else:
        merged = {"cell": case.get("cell", "core"), "place": []}
    for overlay in [case] + ([case["variants"][variant]] if variant else []):
        merged["place"] = merged.get("place", []) + overlay.get("place", [])
        merged["arrays"] = merged.get("arrays", []) + overlay.get("arrays", [])
        merged["labels"] = merged.get("labels", []) + overlay.get("labels", [])
        shapes = merged.setdefault("shapes", {})
        for layer, boxes in overlay.get("shapes", {}).items():
            shapes[layer] = shapes.get(layer, []) + boxes
    return merged


def units(case):
    """Every placed structure, the arrays expanded."""
    placed = list(case["place"])
    for array in case["arrays"]:
        x0, y0 = array["origin"]
        dx, dy = array["pitch"]
        for row, pattern in enumerate(array["rows"]):
            for column, letter in enumerate(pattern):
                if letter in array["nets"]:
                    placed.append({"name": f"{letter}{row}_{column}", "structure": array["structure"],
                                   "at": [x0 + column * dx, y0 + row * dy], "nets": array["nets"][letter]})
    return placed


def build(case, path):
    """The case as a GDS file with a single cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])

    def box(layer, corners, x=0.0, y=0.0):
        index = layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = corners
        cell.shapes(index).insert(db.DBox(x1 + x, y1 + y, x2 + x, y2 + y))

    def label(text, layer, x, y):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, x, y))

    for unit in units(case):
        structure = STRUCTURES[unit["structure"]]
        x, y = unit["at"]
        for layer, boxes in structure["shapes"].items():
            for corners in boxes:
                box(layer, corners, x, y)
        for pin, net in unit["nets"].items():
            layer, px, py = structure["pins"][pin]
            label(net, f"{layer}.label", x + px, y + py)
    for layer, boxes in case["shapes"].items():
        for corners in boxes:
            box(layer, corners)
    for text, layer, x, y in case["labels"]:
        label(text, layer, x, y)
    layout.write(str(path))
    return path


def run(tmp_path, case, *extra, capsys):
    """Exit code and the printed figures and violated rules of one check run."""
    gds = build(case, tmp_path / "case.gds")
    code = check.main([str(gds), *extra])
    output = capsys.readouterr().out
    figures = {}
    violated = []
    for line in output.splitlines():
        if line.startswith("violation "):
            violated.append(line.split()[1].rstrip(":"))
        elif " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = value
    return code, figures, violated, output


# BASE CASE
def test_base_core_passes(tmp_path, capsys):
    code, figures, violated, output = run(tmp_path, load_case("base.json"), capsys=capsys)
    assert code == 0, output
    assert violated == []
    for group in ("q2", "q3", "qd", "p2", "p4"):
        assert figures[f"centroid_offset_{group}_um"] == "0.000"
    assert figures["centroid_q1_um"] == "0.000, 0.000"
    assert figures["centroid_p1_um"] == "0.000, 40.000"
    assert figures["members_q1"] == "2 emitter windows"
    assert figures["members_p1"] == "2 gates"
    assert float(figures["lub_worst_um"]) < 5


# LU.b
@pytest.mark.parametrize("variant", list(json.loads((CASES / "latchup.json").read_text())["variants"]))
def test_latchup(tmp_path, capsys, variant):
    expect = json.loads((CASES / "latchup.json").read_text())["variants"][variant]["expect"]
    code, figures, violated, output = run(tmp_path, load_case("latchup.json", variant), capsys=capsys)
    assert code == expect["exit"], output
    assert sorted(set(violated)) == expect.get("violations", [])
    if "lub_worst_um" in expect:
        assert float(figures["lub_worst_um"]) == pytest.approx(expect["lub_worst_um"], abs=0.005)
    else:
        assert float(figures["lub_worst_um"]) > check.LU_B_DISTANCE


# WIDE-METAL SPACING
@pytest.mark.parametrize("variant", list(json.loads((CASES / "wide_metal.json").read_text())["variants"]))
def test_wide_metal(tmp_path, capsys, variant):
    expect = json.loads((CASES / "wide_metal.json").read_text())["variants"][variant]["expect"]
    code, figures, violated, output = run(tmp_path, load_case("wide_metal.json", variant), capsys=capsys)
    assert code == expect["exit"], output
    assert sorted(set(violated)) == expect.get("violations", [])
    for name, value in expect.items():
        if name.startswith("space_"):
            assert figures[name] == value


# CENTROIDS
@pytest.mark.parametrize("name, worst, other", [("offsets_q2_worst.json", "q2", "q3"),
                                                ("offsets_q3_worst.json", "q3", "q2")])
def test_centroid_offsets(tmp_path, capsys, name, worst, other):
    code, figures, violated, output = run(tmp_path, load_case(name), capsys=capsys)
    assert code == 1, output
    assert figures[f"centroid_offset_{worst}_um"] == "3.000"
    assert figures[f"centroid_dx_{worst}_um"] == "1.800"
    assert figures[f"centroid_dy_{worst}_um"] == "-2.400"
    assert figures[f"centroid_offset_{other}_um"] == "1.000"
    assert figures[f"centroid_dx_{other}_um"] == "1.000"
    assert figures["centroid_offset_worst_q_um"] == f"3.000 ({worst})"
    assert violated == ["centroid", "centroid"]


def test_gate_centroid_is_area_weighted(tmp_path, capsys):
    code, figures, violated, output = run(tmp_path, load_case("gate_weights.json"), capsys=capsys)
    assert code == 1, output
    assert figures["centroid_p2_um"] == "2.000, 28.000"
    assert figures["centroid_dx_p2_um"] == "2.000"
    assert figures["centroid_dy_p2_um"] == "-12.000"
    assert figures["centroid_offset_p2_um"] == "12.166"
    assert figures["centroid_offset_p4_um"] == "0.000"


def test_groups_follow_the_wiring(tmp_path, capsys):
    code, figures, violated, output = run(tmp_path, load_case("wired.json"), capsys=capsys)
    assert code == 0, output
    assert figures["members_q2"] == "2 emitter windows"
    assert figures["centroid_offset_q2_um"] == "0.000"


def test_array_is_common_centroid(tmp_path, capsys):
    code, figures, violated, output = run(tmp_path, load_case("array.json"), capsys=capsys)
    assert code == 0, output
    assert figures["members_q1"] == "64 emitter windows"
    assert figures["members_q2"] == "64 emitter windows"
    assert figures["centroid_q1_um"] == "0.000, -60.000"
    assert figures["centroid_offset_q2_um"] == "0.000"


def test_moved_unit_fails(tmp_path, capsys):
    case = load_case("array.json")
    rows = case["arrays"][0]["rows"]
    assert rows[3][8] == "B" and rows[3][16] == "."
    rows[3] = rows[3][:8] + "." + rows[3][9:16] + "B"
    code, figures, violated, output = run(tmp_path, case, capsys=capsys)
    assert code == 1, output
    assert figures["members_q2"] == "64 emitter windows"
    assert float(figures["centroid_dx_q2_um"]) == pytest.approx(8 * 9.5 / 64, abs=0.001)
    assert violated == ["centroid"]


# NETLIST COUNTS
GROUP_NAME = re.compile(r"\b(Q1|Q2|Q3|QD|P1|P2|P4)\b")
MIRROR_UNITS = "x w=2u l=32u s=vdd b=vdd"


def counted(tmp_path, capsys, extracted, schematic="schematic.spice", case=None):
    return run(tmp_path, case or load_case("base.json"), "--schematic", str(CASES / schematic),
               "--extracted", str(CASES / extracted), capsys=capsys)


def test_counts_match(tmp_path, capsys):
    code, figures, violated, output = counted(tmp_path, capsys, "extracted_counts.spice")
    assert code == 0, output
    assert violated == []
    for net in ("ve", "va", "vb", "qd"):
        assert figures[f"npn_count_{net}"] == "2 x nx=1"
    assert figures["npn_count_vss"] == "2 x nx=2"
    for net in ("s1", "s2", "s4"):
        assert figures[f"pmos_count_{net}"] == f"2 {MIRROR_UNITS}"


def test_multiplier_lines_fail(tmp_path, capsys):
    code, figures, violated, output = counted(tmp_path, capsys, "extracted_match.spice")
    assert code == 1, output
    assert figures["npn_count_ve"] == "1 x nx=1"
    assert figures["npn_count_va"] == "2 x nx=1"
    assert figures["npn_count_vb"] == "1 x nx=1"
    assert figures["npn_count_qd"] == "1 x nx=1"
    assert sorted(violated) == ["multiplier"] * 3 + ["npn_count"] * 3
    named = [GROUP_NAME.findall(line) for line in output.splitlines() if line.startswith("violation multiplier")]
    assert named == [["Q1"], ["Q3"], ["QD"]]
    assert ("violation multiplier: Q1 line 'Q$1 ve ve vss vss NPN13G2 we=70n le=900n Nx=1 m=2' in the extracted "
            "netlist has m=2") in output


@pytest.mark.parametrize("name, group, instance, figure, count, rules", [
    ("extracted_m_q1.spice", "Q1", "X7", "npn_count_ve", "1 x nx=1", ["multiplier", "npn_count"]),
    ("extracted_m_q2.spice", "Q2", "X9", "npn_count_va", "2 x nx=1", ["multiplier"]),
    ("extracted_m_q3.spice", "Q3", "X11", "npn_count_vb", "1 x nx=1", ["multiplier", "npn_count"]),
    ("extracted_m_qd.spice", "QD", "X14", "npn_count_qd", "2 x nx=1", ["multiplier"]),
    ("extracted_m_p1.spice", "P1", "X0", "pmos_count_s1", f"1 {MIRROR_UNITS}", ["multiplier", "pmos_count"]),
    ("extracted_m_p2.spice", "P2", "X3", "pmos_count_s2", f"2 {MIRROR_UNITS}", ["multiplier"]),
    ("extracted_m_p4.spice", "P4", "X4", "pmos_count_s4", f"1 {MIRROR_UNITS}", ["multiplier", "pmos_count"]),
])
def test_multiplier_in_one_group(tmp_path, capsys, name, group, instance, figure, count, rules):
    code, figures, violated, output = counted(tmp_path, capsys, name)
    assert code == 1, output
    assert sorted(violated) == rules
    assert figures[figure] == count
    for line in output.splitlines():
        if line.startswith("violation "):
            assert GROUP_NAME.findall(line) == [group], line
    assert f"violation multiplier: {group} line '{instance} " in output
    assert "in the extracted netlist has m=2, one mismatch draw for 2 devices" in output


def test_dummies_count_by_multiplier(tmp_path, capsys):
    code, figures, violated, output = counted(tmp_path, capsys, "extracted_dummies_multiplied.spice")
    assert code == 0, output
    assert figures["npn_count_vss"] == "2 x nx=2"


def test_regrouped_extraction_fails(tmp_path, capsys):
    code, figures, violated, output = counted(tmp_path, capsys, "extracted_regrouped.spice")
    assert code == 1
    assert violated == ["npn_count"]
    assert "Q2 nets c=va b=va e=vss: schematic 2 x nx=1, extracted 1 x nx=2" in output


def test_emitters_against_schematic(tmp_path, capsys):
    case = load_case("base.json")
    case["place"].append({"name": "q2c", "structure": "npn13G2", "at": [0, -24], "nets": {"base": "va"}})
    case["place"].append({"name": "q2d", "structure": "npn13G2", "at": [0, 24], "nets": {"base": "va"}})
    code, figures, violated, output = counted(tmp_path, capsys, "extracted_counts.spice", case=case)
    assert code == 1
    assert violated == ["npn_count"]
    assert "Q2 has 4 emitter windows on base va, the schematic 2" in output


def test_core_schematic_counts():
    path = Path(__file__).resolve().parent.parent / "cells" / "core.spice"
    devices = check.instances(path, "core")
    assert check.npn_counts(devices, path) == {
        ("ve", "ve", "vss"): {2: 256}, ("va", "va", "vss"): {1: 256}, ("vb", "vb", "vss"): {1: 4},
        ("vss", "qd", "vss"): {8: 48}, ("vss", "vss", "vss"): {2: 107}}
    assert check.mirror_counts(devices, path) == {"p1": {(2.0, 32.0, "vdd", "vdd"): 16},
                                                  "p2": {(2.0, 32.0, "vdd", "vdd"): 4},
                                                  "p4": {(2.0, 32.0, "vdd", "vdd"): 4}}
    assert check.multiplied(devices) == []


# CANNOT RUN
@pytest.mark.parametrize("name, reason", [
    ("extracted_garbled.spice", "npn13g2 line with 1 of its 4 nodes"),
    ("extracted_no_hbt.spice", "no npn13G2 device"),
    ("extracted_garbled_mirror.spice", "sg13_hv_pmos line with 3 of its 4 nodes"),
    ("extracted_garbled_model.spice", "unparsed instance line 'X5 "),
    ("extracted_garbled_multiplier.spice", "unreadable parameter 'm'"),
])
def test_unreadable_netlist(tmp_path, capsys, name, reason):
    code, figures, violated, output = counted(tmp_path, capsys, name)
    assert code == 2, output
    assert figures["result"] == "cannot run"
    assert reason in output
    assert "npn_count_va" not in figures


def test_schematic_without_group(tmp_path, capsys):
    code, figures, violated, output = counted(tmp_path, capsys, "extracted_counts.spice",
                                              schematic="schematic_no_p2.spice")
    assert code == 2, output
    assert "no P2 line" in output


def test_missing_netlist(tmp_path, capsys):
    code, figures, violated, output = counted(tmp_path, capsys, "absent.spice")
    assert code == 2
    assert "cannot read netlist" in output


def test_missing_file(tmp_path, capsys):
    assert check.main([str(tmp_path / "absent.gds")]) == 2
    assert "no layout file" in capsys.readouterr().out


def test_missing_cell(tmp_path, capsys):
    code, figures, violated, output = run(tmp_path, load_case("base.json"), "--cell", "nokit_core", capsys=capsys)
    assert code == 2
    assert "no cell nokit_core" in output


def test_group_without_member(tmp_path, capsys):
    code, figures, violated, output = run(tmp_path, load_case("no_member.json"), capsys=capsys)
    assert code == 2
    assert "group QD" in output


def test_missing_gate_label(tmp_path, capsys):
    case = load_case("base.json")
    for unit in case["place"]:
        unit["nets"].pop("gate", None)
    code, figures, violated, output = run(tmp_path, case, capsys=capsys)
    assert code == 2
    assert "no net labelled pg" in output
