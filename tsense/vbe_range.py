import sys
import time
from pathlib import Path

import numpy as np

from benches import trim

from . import records, spice
from .spice import ROOT, SpiceError

CONFIG = "benches/characterise.toml"
OUT = "build/signoff/vbe_range"
CORNERS = ["tt", "slow_cold", "fast_hot"]
SUPPLY = 3.0
CELSIUS = (-20.0, 27.0, 85.0)
# stated for npn13G2 under "Valid range for model" in the kit's sg13g2_hbt_mod.lib
MODEL_RANGE = (0.65, 0.96)
NODES = {"Q1": "v(xdut.ve)", "Q2": "v(xdut.va)", "Q3": "v(xdut.vbcore)", "Qd": "v(xdut.vbcore)"}
COLUMNS = ["v(xdut.ve)", "v(xdut.va)", "v(xdut.vr)", "v(xdut.vbcore)"]


def run_folder(spec, corner):
    """The one run folder of a corner under the bench's folder (named after the corner and the supply)."""
    found = sorted(path for path in Path(spec).glob(f"{corner}*") if path.is_dir()
                   and path.name.split("_vdd")[0] == corner)
    if len(found) != 1:
        raise SpiceError(f"{spec} holds {len(found)} run folders for {corner}, not one")
    return found[0]


def share(celsius, vr, ve):
    """(vr - ve) over (kT/q) ln 8."""
    return (np.asarray(vr) - np.asarray(ve)) / trim.ptat_volts(celsius)


def corner_values(folder):
    """{celsius: {name: volts}} at -20, 27 and 85 C, and (celsius, share) of the whole sweep."""
    sweep = spice.table(folder / "vbe_sweep.txt", ["temp-sweep", *COLUMNS])
    middle = spice.table(folder / "vbe_27.txt", COLUMNS)
    celsius = np.append(sweep["temp-sweep"], 27.0)
    columns = {name: np.append(sweep[name], middle[name][0]) for name in COLUMNS}
    ratio = share(celsius, columns["v(xdut.vr)"], columns["v(xdut.ve)"])
    if np.any(np.abs(ratio - 1) > 0.1):
        raise SpiceError(f"{folder}: the PTAT generator is not running at every point (share {ratio.min():.3f} "
                         f"to {ratio.max():.3f})")
    values = {}
    for point in CELSIUS:
        index = np.nonzero(np.isclose(celsius, point, atol=1e-6))[0]
        if index.size != 1:
            raise SpiceError(f"{folder}: {index.size} points at {point:g} C")
        values[point] = {name: float(columns[node][index[0]]) for name, node in NODES.items()}
        values[point]["share"] = float(ratio[index[0]])
    order = np.argsort(celsius)
    return values, (celsius[order], ratio[order])


def below(volts):
    """How far a Vbe lies below the model's stated range, in mV (0 inside it)."""
    return max(0.0, 1e3 * (MODEL_RANGE[0] - volts))


def vbe_table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Temperature (C)",
             *[f"     - {name} Vbe (V)" for name in NODES], "     - Lowest, below 0.65 V (mV)"]
    for corner in CORNERS:
        for point in CELSIUS:
            value = results[corner][0][point]
            low = min(value[name] for name in NODES)
            lines += [f"   * - {corner}", f"     - {point:g}", *[f"     - {value[name]:.3f}" for name in NODES],
                      f"     - {below(low):.0f}"]
    return lines


def share_table(results):
    axis = results[CORNERS[0]][1][0]
    for corner in CORNERS[1:]:
        if not np.allclose(results[corner][1][0], axis):
            raise SpiceError(f"the sweeps of {CORNERS[0]} and {corner} are on different temperatures")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Temperature (C)", *[f"     - {corner}" for corner in CORNERS]]
    for index, point in enumerate(axis):
        lines += [f"   * - {point:g}", *[f"     - {results[corner][1][1][index]:.4f}" for corner in CORNERS]]
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments else 3
    started = time.time()
    records.simulate([CONFIG, "vbe_range", "--corner", ",".join(CORNERS), "--at", f"vdd={SUPPLY:g}", "-j", str(cores)], OUT)
    spec = ROOT / OUT / "spec" / "vbe_range"
    results = {corner: corner_values(run_folder(spec, corner)) for corner in CORNERS}
    records.write_table(ROOT / "doc" / "vbe_range.rst", [*vbe_table(results), "", *share_table(results)])
    for line in vbe_table(results):
        print(line)
    print(f"vbe-range: {time.time() - started:.0f} s wall, {records.cpu_minutes():.1f} min CPU on {cores} workers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SpiceError as error:
        print(f"vbe range failed: {error}", file=sys.stderr)
        sys.exit(1)
