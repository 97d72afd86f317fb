import sys
import time

from . import loop, records
from .spice import ROOT, SpiceError

CONFIG = "benches/characterise.toml"
OUT = "build/signoff/buffer_loads"
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOADS = ["0.5p", "1p", "2p", "3p", "4p"]
BUFFERS = {"vb": "loop_vb", "vptat": "loop_vptat"}
MARGIN = 60.0  # deg, the specification's buffer margin


def margins(spec):
    """{(corner, load, buffer): (phase margin in deg, unity-gain frequency in Hz)} of every run."""
    found = {}
    for corner in CORNERS:
        for load in LOADS:
            folder = spec / f"{corner}_cload_{load}"
            if not folder.is_dir():
                raise SpiceError(f"no run of {corner} at {load}F in {spec}")
            for buffer, name in BUFFERS.items():
                found[(corner, load, buffer)] = loop.phase_margin(*loop.read_injections(folder, name))
    return found


def farads(load):
    if not load.endswith("p"):
        raise SpiceError(f"a load of {load} is not in pF")
    return float(load[:-1]) * 1e-12


def stable_range(found, loads=LOADS, margin=MARGIN):
    """The smallest and largest load of the unbroken run of loads, from the smallest, at which every buffer at every
    corner keeps the margin; None where the smallest load already fails."""
    good = []
    for load in sorted(loads, key=farads):
        if all(found[key][0] >= margin for key in found if key[1] == load):
            good.append(load)
        else:
            break
    return (good[0], good[-1]) if good else None


def marked(margin):
    return f"{margin:.1f}" + (f" (below {MARGIN:g})" if margin < MARGIN else "")


def table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Load (pF)",
             "     - vb margin (deg)", "     - vptat margin (deg)", "     - vb unity gain (MHz)", "     - vptat unity gain (MHz)"]
    for corner in CORNERS:
        for load in LOADS:
            vb, vptat = found[(corner, load, "vb")], found[(corner, load, "vptat")]
            lines += [f"   * - {corner}", f"     - {load[:-1]}", f"     - {marked(vb[0])}", f"     - {marked(vptat[0])}",
                      f"     - {vb[1] / 1e6:.2f}", f"     - {vptat[1] / 1e6:.2f}"]
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments else 3
    started = time.time()
    records.simulate([CONFIG, "loop_buffer_load", "--corner", ",".join(CORNERS), "--at", "cload=" + ",".join(LOADS),
                      "-j", str(cores)], OUT)
    found = margins(ROOT / OUT / "spec" / "loop_buffer_load")
    span = stable_range(found)
    lines = table(found)
    lines += ["", f"Stable load range (every buffer, every corner, at least {MARGIN:g} deg): "
              + (f"{span[0][:-1]} to {span[1][:-1]} pF." if span else "none of the loads run.")]
    records.write_table(ROOT / "doc" / "buffer_loads.rst", lines)
    print(*lines, sep="\n")
    print(f"buffer-loads: {time.time() - started:.0f} s wall, {records.cpu_minutes():.1f} min CPU on {cores} workers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SpiceError as error:
        print(f"buffer loads failed: {error}", file=sys.stderr)
        sys.exit(1)
