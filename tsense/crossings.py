import math
import sys
import tomllib
from pathlib import Path

from . import records
from .spice import ROOT, SpiceError

CONFIG = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "tsense.limits.toml"
OUT = "build/signoff/crossings"
# the shortest whole-circuit bench of each block: PTAT loop and corebias, start-up leg, trim and reading, buffers
BENCHES = ["loop_core", "ptat_startup", "trim", "supply", "loop_buffer", "sampling"]
CORNERS = ["ss_cold", "ff_hot_low", "ff_wcs_cold", "ff_wcs_hot", "ss_bcs_cold", "ss_bcs_hot",
           "ss_hbt_bcs_cold", "ss_hbt_bcs_hot", "ff_hbt_wcs_cold", "ff_hbt_wcs_hot"]
NOTE = ROOT / "doc" / "crossings.rst"


def limits(path=LIMITS):
    """{row: (min, max, unit)} of the limits file."""
    with open(path, "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return {row["name"]: (row.get("min"), row.get("max"), row.get("unit", "")) for row in rows}


def excess(value, low, high):
    """How far a value lies beyond its limits (negative inside them); the larger of the two sides."""
    sides = [side for side in (None if low is None else low - value, None if high is None else value - high)
             if side is not None]
    if not sides:
        raise SpiceError("a row without a limit")
    return max(sides)


def worst(path, bounds, corners):
    """{(row, corner): (value, where)} of the value that lies farthest toward or beyond each row's limits."""
    found = {}
    for row, where, value in records.values(path, bounds):
        corner = where.split()[0]
        if corner not in corners:
            raise SpiceError(f"{path}: {row} at {where} is at no crossing")
        if not math.isfinite(value):
            raise SpiceError(f"{path}: {row} at {where} is {value}")
        low, high = bounds[row][:2]
        if (row, corner) not in found or excess(value, low, high) > excess(found[(row, corner)][0], low, high):
            found[(row, corner)] = (value, where)
    return found


def table(found, bounds):
    rows = sorted({row for row, _ in found}, key=list(bounds).index)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             *[f"     - {corner}" for corner in CORNERS]]
    for row in rows:
        low, high, unit = bounds[row]
        if low is None:
            limit = f"at most {high:g}"
        elif high is None:
            limit = f"at least {low:g}"
        else:
            limit = f"{low:g} to {high:g}"
        lines += [f"   * - {row}", f"     - {limit} {unit}".rstrip()]
        for corner in CORNERS:
            if (row, corner) not in found:
                lines.append("     - not run")
                continue
            value = found[(row, corner)][0]
            lines.append(f"     - {value:.4g}" + (" (missed)" if excess(value, low, high) > 0 else ""))
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments else 4
    bounds = limits()
    path = records.simulate([CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(cores)], OUT)
    found = worst(path, bounds, CORNERS)
    records.write_table(NOTE, table(found, bounds))
    missed = [key for key, (value, _) in found.items() if excess(value, *bounds[key[0]][:2]) > 0]
    print(f"crossings: {len(found)} figures, {len(missed)} missed", *(f"{row} at {corner}" for row, corner in missed),
          sep="\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SpiceError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
