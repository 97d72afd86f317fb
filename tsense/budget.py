import json
import sys
import time

import numpy as np

from benches import model
from tsense import montecarlo, reading, records
from tsense.spice import ROOT, SpiceError

NOTE = ROOT / "doc" / "error_budget.rst"
OUT = montecarlo.OUT / "budget"
SAMPLES = 500
QUANTITIES = ("untrimmed_error", "trimmed_cold", "trimmed_hot")

# SYSTEMATIC SHARES
# Each corner's parameters of one kind set into the typical card; the rest of the corner's shift is what is left
KINDS = {
    "HBT spread": ("q1_", "q2_", "q3_", "qd_"),
    "resistor spread": ("rpt", "ru"),
    "mirror and offsets, systematic": ("m3", "m4", "vos_"),
}
RANDOM = {
    "HBT area mismatch": ("hbt",),
    "mirror mismatch": ("mirror",),
    "resistor mismatch": ("resistor",),
    "OTA offset": ("ota",),
    "vb buffer offset": ("buffer_vb",),
    "vptat buffer offset": ("buffer_vptat",),
}


def mixed(typical, corner, prefixes):
    """The typical card with the corner's values of every key that starts with one of the prefixes."""
    values = dict(typical)
    for key, value in corner.items():
        if key.startswith(prefixes):
            values[key] = value
    return values


def combine(systematic, random):
    """Systematic shares add with their signs; random shares add as the root of the sum of squares."""
    if not systematic and not random:
        raise SpiceError("a budget needs at least one share")
    for value in [*systematic.values(), *random.values()]:
        if not np.isfinite(value):
            raise SpiceError("a share is not finite")
    if any(value < 0 for value in random.values()):
        raise SpiceError("a random share is a sigma and cannot be negative")
    return float(sum(systematic.values())), float(np.sqrt(sum(value**2 for value in random.values())))


def largest(shares):
    """The name of the share of largest size, ties to the first in name order."""
    if not shares:
        raise SpiceError("no shares")
    return max(sorted(shares), key=lambda name: abs(shares[name]))


def corner_budget(corner, typical, card, spread, coefficients, osdi, folder):
    """{quantity: ({systematic share: value}, {random share: sigma}, whole corner, whole sigma)} at the corner."""
    nominal = [typical, *(mixed(typical, card, prefixes) for prefixes in KINDS.values()), card]
    cards = list(nominal)
    for sources in RANDOM.values():
        rng = np.random.default_rng(montecarlo.CORNERS[corner]["seed"])
        cards += [montecarlo.draw(card, spread, rng, sources) for _ in range(SAMPLES)]
    rng = np.random.default_rng(montecarlo.CORNERS[corner]["seed"])
    cards += [montecarlo.draw(card, spread, rng) for _ in range(SAMPLES)]
    found = montecarlo.errors(cards, montecarlo.CORNERS[corner]["vdd"], coefficients, osdi, folder)
    result = {}
    for quantity in QUANTITIES:
        values = found[quantity]
        base, corner_value = values[0], values[len(KINDS) + 1]
        systematic = {"curvature and typical residual": float(base)}
        for index, name in enumerate(KINDS, start=1):
            systematic[name] = float(values[index] - base)
        systematic["interaction"] = float(corner_value - base - sum(values[index] - base for index in range(1, len(KINDS) + 1)))
        random = {}
        start = len(nominal)
        for name in RANDOM:
            random[name] = float(np.std(values[start:start + SAMPLES], ddof=1))
            start += SAMPLES
        whole = values[start:start + SAMPLES]
        result[quantity] = (systematic, random, float(corner_value), float(np.std(whole, ddof=1)))
    return result


def table(budgets):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Share", "     - Corner", "     - Before trim, 27 C (C)",
             "     - After trim, -20 C (C)", "     - After trim, 85 C (C)"]
    for corner, budget in budgets.items():
        names = [*budget[QUANTITIES[0]][0], *budget[QUANTITIES[0]][1]]
        for name in names:
            kind = "sigma " if name in RANDOM else ""
            cells = []
            for quantity in QUANTITIES:
                systematic, random = budget[quantity][:2]
                cells.append(f"{kind}{(random if name in RANDOM else systematic)[name]:+.3f}".replace("sigma +", "sigma "))
            lines += [f"   * - {name}", f"     - {corner}", *(f"     - {cell}" for cell in cells)]
        sums = [combine(*budget[quantity][:2]) for quantity in QUANTITIES]
        lines += ["   * - sum of systematic shares; root sum of squares of the random ones", f"     - {corner}",
                  *(f"     - {total:+.3f}; sigma {sigma:.3f}" for total, sigma in sums)]
        lines += ["   * - whole model at the corner; sigma of all sources drawn together", f"     - {corner}",
                  *(f"     - {budget[quantity][2]:+.3f}; sigma {budget[quantity][3]:.3f}" for quantity in QUANTITIES)]
    return lines


def main(arguments):
    started = time.time()
    coefficients = reading.load_coefficients()
    cards = {corner: montecarlo.read_card(ROOT / montecarlo.CARDS / "spec" / "model" / corner / "tsense_card.txt")
             for corner in montecarlo.CORNERS}
    budgets = {}
    for corner in montecarlo.CORNERS:
        path = montecarlo.OUT / corner / "spread.json"
        try:
            spread = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SpiceError(f"no mismatch spreads at {path} ({error}); run make model-samples first") from None
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        budgets[corner] = corner_budget(corner, cards["tt"], cards[corner], spread, coefficients,
                                        model.compile_model(folder), folder)
        for quantity in QUANTITIES:
            systematic, random = budgets[corner][quantity][:2]
            print(f"{corner} {quantity}: largest systematic {largest(systematic)}, largest random {largest(random)}")
    records.write_table(NOTE, table(budgets))
    for line in table(budgets):
        print(line)
    print(f"budget took {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, reading.ReadingError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
