import os
import re
from pathlib import Path

from .spice import ROOT, SpiceError, top_cell
from .trim import pins

EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
CORE = ROOT / "cells" / "core.spice"
HBT_BASES = {"ve": "q1", "va": "q2", "vb": "q3", "qd": "qd"}
BLOCKS = ("core", "corebias", "rptat", "ota", "startup", "trim", "buffer")
PINS = [f"trim{bit}" for bit in range(6, -1, -1)]
KIT_MODELS = (".lib cornerMOShv.lib mos_{process}", ".lib cornerMOSlv.lib mos_{process}", ".lib cornerRES.lib res_{res}",
              ".lib cornerCAP.lib cap_{cap}", ".lib cornerHBT.lib hbt_{hbt}")


def model_lines():
    """The sign-off tool's header where it runs the bench; the kit's typical models at 27 C by hand."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
    if header:
        return [f'.include "{header}"']
    corner = dict(process="tt", res="typ", cap="typ", hbt="typ")
    return [line.format(**corner) for line in KIT_MODELS] + [".option method=gear reltol=1e-4", ".temp 27", ".param vdd=3.3"]


def cell_lines():
    """The blocks: the sign-off tool's netlist, or by hand the core that `make layout-check` extracts and the other
    schematics, as sign-off simulates them."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return [f'.include "{netlist}"']
    if not EXTRACTED.is_file():
        raise SpiceError(f"no extracted core at {EXTRACTED}; run make layout-check first")
    return [f'.include "{EXTRACTED if block == "core" else ROOT / "cells" / f"{block}.spice"}"' for block in BLOCKS]


def header_lines():
    return model_lines() + cell_lines()


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "3.3"))


def bit(value, weight):
    """Bit of the given weight of a non-negative node voltage that holds an integer, as an expression."""
    return f"(floor(({value} + 0.5) / {weight}) - 2 * floor(({value} + 0.5) / {2 * weight}))"


def steps(levels):
    """Level of one pin at each whole step of v(step), as an expression that holds between steps."""
    terms = [str(levels[0])]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            terms.append(f"{'+' if levels[step] > levels[step - 1] else '-'} u(v(step) - {step - 0.5:g})")
    return f"({' '.join(terms)})"


def circuit(vdd, gray=False, top=True, path=None):
    """The top with its supply, its code pins behind 10 kOhm and a sampling load on each output.

    The source vcode holds the code as a voltage and a pin driver per bit follows it. With gray set, the pins follow
    the source vstep instead, through the reflected Gray code, so one DC sweep of vstep from 0 to 127 steps through
    every code with one pin changing at each step. With a path of codes, vstep steps through those codes in turn.
    Without top, the subcircuit tsense comes from elsewhere (the model's wrapper)."""
    stepped = gray or path is not None
    lines = [top_cell() if top else "", "", "* SUPPLY AND PINS", f"vsupply supply 0 dc {vdd}", "rsupply supply vdd 2",
             "xdut vdd 0 " + " ".join(PINS) + " vb vptat tsense", "vstep step 0 dc 0" if stepped else "vcode code 0 dc 0"]
    for index, pin in enumerate(PINS):
        weight = 2 ** int(pin[-1])
        if path is not None:
            level = steps([pins(code)[index] for code in path])
        elif gray:
            level = f"abs({bit('v(step)', weight)} - {bit('v(step)', 2 * weight)})"
        else:
            level = bit("v(code) + 64", weight)
            if weight == 64:
                level = f"(1 - {level})"
        lines += [f"b{pin} {pin}_drive 0 v = {vdd} * {level}", f"r{pin} {pin}_drive {pin} 10k"]
    lines += ["", "* ADC SAMPLING LOAD", "cvb vb 0 2p", "cvptat vptat 0 2p"]
    return lines


def set_code(code):
    pins(code)
    return [f"alter vcode dc = {code}"]


def hbt_groups(schematic=CORE):
    """{group: (instances, Nx)} of Q1, Q2, Q3 and Qd, by base net, from the core's schematic."""
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise SpiceError(f"no core schematic: {error}") from None
    found = {}
    for base, nx in re.findall(r"(?im)^x\S+\s+\S+\s+(\S+)\s+vss\s+vss\s+npn13G2\s+Nx=(\d+)\s*$", text):
        if base.lower() in HBT_BASES:
            found.setdefault(HBT_BASES[base.lower()], []).append(int(nx))
    groups = {}
    for name in HBT_BASES.values():
        widths = set(found.get(name, []))
        if len(widths) != 1:
            raise SpiceError(f"{schematic}: group {name} has Nx {sorted(widths)}, not one width")
        groups[name] = (len(found[name]), widths.pop())
    return groups


MIRROR_LEGS = {"s1": "p1", "s2": "p2", "s3": "p3", "s4": "p4"}


def mirror_units(schematic=CORE):
    """{leg: units} of the mirror legs P1 to P4, by drain net, from the core's schematic; each unit is one pg device."""
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise SpiceError(f"no core schematic: {error}") from None
    units = dict.fromkeys(MIRROR_LEGS.values(), 0)
    for drain in re.findall(r"(?im)^x\S+\s+(\S+)\s+pg\s+vdd\s+vdd\s+sg13_hv_pmos\b", text):
        if drain.lower() in MIRROR_LEGS:
            units[MIRROR_LEGS[drain.lower()]] += 1
    missing = sorted(leg for leg, count in units.items() if count == 0)
    if missing:
        raise SpiceError(f"{schematic}: no mirror units for {', '.join(missing)}")
    return units

