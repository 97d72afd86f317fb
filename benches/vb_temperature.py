import sys

import numpy as np

from benches import trim, vb_spread
from tsense import spice, testbench

# From the hot end, where the first operating point converged fastest when the trim bench still swept from there
SWEEP = "dc temp 85 -20 -5"
ENDS = (-20.0, 85.0)
OUTPUTS = ["v(vb_with)", "v(vb_open)", "v(xwith.vr)", "v(xwith.ve)", "v(xopen.vr)", "v(xopen.ve)"]


def deck(corner, folder, vdd):
    """The vb_spread deck of an HBT corner with its single point at 27 C replaced by a temperature sweep."""
    text = vb_spread.deck(corner, folder, vdd)
    circuit, found, _ = text.partition("\n.control\n")
    if not found:
        raise spice.SpiceError("the vb_spread deck has no control block")
    control = ["set wr_singlescale", "set wr_vecnames", SWEEP, f"wrdata vb_{corner}.txt " + " ".join(OUTPUTS)]
    return "\n".join([circuit, ".control", *control, ".endc", ".end"]) + "\n"


def sweep(path):
    """Temperature, vb with Qd and vb with Qd open of one sweep table, in rising temperature, each point checked."""
    columns = spice.table(path, ["temp-sweep", *OUTPUTS])
    celsius = columns["temp-sweep"]
    for end in ENDS:
        if not np.any(np.isclose(celsius, end, atol=1e-6)):
            raise spice.SpiceError(f"{path} does not reach {end:g} C")
    for name in ("with", "open"):
        trim.check_running(celsius, columns[f"v(x{name}.vr)"], columns[f"v(x{name}.ve)"], f"{path}, Qd {name}")
    order = np.argsort(celsius)
    return celsius[order], columns["v(vb_with)"][order], columns["v(vb_open)"][order]


def spreads(sweeps):
    """Largest spread of vb over the HBT corners at any temperature, with Qd and open, in volts.

    sweeps maps each HBT corner to its (temperature, with, open); every corner must share the temperatures."""
    missing = [corner for corner in vb_spread.HBT_CORNERS if corner not in sweeps]
    if missing:
        raise spice.SpiceError(f"no sweep at the HBT corners {', '.join(missing)}")
    celsius = sweeps[vb_spread.HBT_CORNERS[0]][0]
    if any(not np.array_equal(sweeps[corner][0], celsius) for corner in vb_spread.HBT_CORNERS):
        raise spice.SpiceError("the HBT corners were swept over different temperatures")
    result = {}
    for index, name in ((1, "with"), (2, "open")):
        table = np.array([sweeps[corner][index] for corner in vb_spread.HBT_CORNERS])
        result[name] = float(np.max(table.max(axis=0) - table.min(axis=0)))
    return result


def main():
    folder = spice.environment_folder()
    vdd = testbench.supply()
    sweeps = {}
    for corner in vb_spread.HBT_CORNERS:
        spice.run(deck(corner, folder, vdd), folder, f"vb_{corner}")
        sweeps[corner] = sweep(folder / f"vb_{corner}.txt")
    for name, volts in spreads(sweeps).items():
        print(f"spread_{name}_max_mv = {volts * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"vb_temperature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
