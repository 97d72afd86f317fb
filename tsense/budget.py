import json
import sys
import time

import numpy as np

from benches import model
from tsense import montecarlo, reading, records, spice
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


# DESIGN OPTIONS FOR THE STRETCH ROW
# Each option scales the sigma of one source as its area or count would (Pelgrom: sigma over the square root of the
# area), evaluated on the model at the crossing with the largest untrimmed shift; none of them is built.
OPTIONS = {
    "as built": ({}, {}),
    "rppd units of 4 times the area": ({"rppd_sigma": 0.5}, {}),
    "OTA pair and load of twice the area": ({"ota_sigma": 2 ** -0.5}, {}),
    "mirror units of twice the area": ({"p124_sigma": 2 ** -0.5, "p3_sigma": 2 ** -0.5}, {}),
    "Q1 as 512 instances of Nx=1": ({}, {"q1": 512}),
    "Q1 as 512 and Q2 as 128 instances at twice their current": ({}, {"q1": 512, "q2": 128}),
    "all of the above": ({"rppd_sigma": 0.5, "ota_sigma": 2 ** -0.5, "p124_sigma": 2 ** -0.5, "p3_sigma": 2 ** -0.5},
                         {"q1": 512, "q2": 128}),
}
OPTION_CORNER = "ff_hbt_wcs_hot"
STRETCH_SAMPLES = 30


def option_spread(spread, scales):
    if any(key not in spread for key in scales):
        raise SpiceError(f"an option scales an unknown spread: {sorted(set(scales) - set(spread))}")
    return {key: value * scales.get(key, 1.0) for key, value in spread.items()}


def all_pass(fraction, samples=STRETCH_SAMPLES):
    """The chance that every one of the sign-off run's samples meets a limit that one sample meets with fraction."""
    if not 0 <= fraction <= 1:
        raise SpiceError(f"a yield of {fraction} is not a fraction")
    return fraction**samples


def options(card, spread, coefficients, osdi, folder):
    """{option: (untrimmed sigma at 27 C, nominal plus four sigma, stretch worst, stretch yield)} over SAMPLES draws
    at OPTION_CORNER; the nominal is the undrawn card's untrimmed error."""
    cards, names = [card], []
    for name, (scales, counts) in OPTIONS.items():
        rng = np.random.default_rng(montecarlo.CORNERS[OPTION_CORNER]["seed"])
        groups = dict(montecarlo.GROUPS, **counts)
        cards += [montecarlo.draw(card, option_spread(spread, scales), rng, groups=groups) for _ in range(SAMPLES)]
        names.append(name)
    found = montecarlo.errors(cards, montecarlo.CORNERS[OPTION_CORNER]["vdd"], coefficients, osdi, folder)
    nominal = found["untrimmed_error"][0]
    result = {}
    for index, name in enumerate(names):
        part = slice(1 + index * SAMPLES, 1 + (index + 1) * SAMPLES)
        stretch = found["untrimmed_error_stretch"][part]
        _, sigma, reach = montecarlo.margin(nominal, found["untrimmed_error"][part])
        result[name] = (sigma, reach, float(np.max(stretch)),
                        float(np.mean(stretch <= montecarlo.LIMITS["untrimmed_error_stretch"])))
    return result


def option_table(result):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Option", "     - Untrimmed sigma at 27 C (C)",
             f"     - Nominal plus {montecarlo.MARGIN_SIGMAS} sigma (C)", f"     - Stretch worst of {SAMPLES} (C)",
             "     - Stretch yield", f"     - All {STRETCH_SAMPLES} pass"]
    for name, (sigma, reach, worst, share) in result.items():
        lines += [f"   * - {name}", f"     - {sigma:.3f}", f"     - {reach:.2f}", f"     - {worst:.2f}",
                  f"     - {100 * share:.1f}%", f"     - {100 * all_pass(share):.1f}%"]
    return lines


# QD SIZE AGAINST ITS UNCORNERED CURRENT
# Each size of Qd with the model's n = 2 term of Qd (IBENP and IBEN in the card) at x1 and x2, on the conversion
# refitted to the typical card of that size, at the corners where the trimmed error leans on it most
QD_SIZES = (24, 36, 48)
QD_SCALES = (1.0, 2.0)
QD_CORNERS = ("slow_cold", "ss_hbt_bcs_cold")
QD_SAMPLES = 100


def sized(card, units, scale=1.0):
    return dict(card, qd_units=units, qd_is2=card["qd_is2"] * scale)


def refit(card, osdi, folder):
    """A, B and C of the conversion fitted to the model's nominal-code sweep of one typical card."""
    spice.run(montecarlo.code_deck([card], osdi, montecarlo.CORNERS["tt"]["vdd"]), folder, "refit", minutes=60)
    columns = spice.table(folder / "nominal.txt", ["temp-sweep", "v(vb0)", "v(vptat0)"])
    return reading.fit(reading.ratio(columns["v(vb0)"], columns["v(vptat0)"]), columns["temp-sweep"])


def qd_options(cards, spreads, osdi, folder):
    """{(size, corner, scale): (untrimmed at nominal matching, trimmed at nominal matching, trimmed worst of the
    samples)}."""
    result = {}
    for units in QD_SIZES:
        coefficients = refit(sized(cards["tt"], units), osdi, folder)
        for corner in QD_CORNERS:
            for scale in QD_SCALES:
                card = sized(cards[corner], units, scale)
                rng = np.random.default_rng(montecarlo.CORNERS[corner]["seed"])
                groups = dict(montecarlo.GROUPS, qd=units)
                drawn = [card, *(montecarlo.draw(card, spreads[corner], rng, groups=groups) for _ in range(QD_SAMPLES))]
                found = montecarlo.errors(drawn, montecarlo.CORNERS[corner]["vdd"], coefficients, osdi, folder)
                result[(units, corner, scale)] = (float(found["untrimmed_error"][0]), float(found["trimmed_error"][0]),
                                                  float(np.max(found["trimmed_error"][1:])))
    return result


def qd_table(result):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Qd instances (Nx=8)", "     - Corner",
             "     - n = 2 term of Qd", "     - Untrimmed at 27 C, nominal (C)", "     - Trimmed, nominal (C)",
             f"     - Trimmed, worst of {QD_SAMPLES} (C)"]
    for (units, corner, scale), (untrimmed, trimmed, worst) in result.items():
        lines += [f"   * - {units}", f"     - {corner}", f"     - x{scale:g}", f"     - {untrimmed:+.3f}",
                  f"     - {trimmed:.3f}", f"     - {worst:.3f}"]
    return lines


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
    budgets, spreads = {}, {}
    for corner in montecarlo.CORNERS:
        path = montecarlo.OUT / corner / "spread.json"
        try:
            spread = spreads[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SpiceError(f"no mismatch spreads at {path} ({error}); run make model-samples first") from None
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        budgets[corner] = corner_budget(corner, cards["tt"], cards[corner], spread, coefficients,
                                        model.compile_model(folder), folder)
        for quantity in QUANTITIES:
            systematic, random = budgets[corner][quantity][:2]
            print(f"{corner} {quantity}: largest systematic {largest(systematic)}, largest random {largest(random)}")
    folder = OUT / "options"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = model.compile_model(folder)
    found = options(cards[OPTION_CORNER], spreads[OPTION_CORNER], coefficients, osdi, folder)
    sizes = qd_options(cards, spreads, osdi, folder)
    lines = [*table(budgets), "", *option_table(found), "", *qd_table(sizes)]
    records.write_table(NOTE, lines)
    for line in lines:
        print(line)
    print(f"budget took {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, reading.ReadingError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
