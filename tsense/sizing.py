import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from benches import model
from tsense import budget, montecarlo, reading, records, spice, testbench
from tsense.spice import ROOT, SpiceError

NOTE = ROOT / "doc" / "error_budget.rst"
BEGIN, END = ".. SIZING TABLE FROM THE RUN", ".. END OF SIZING TABLE"
OUT = montecarlo.OUT / "sizes"
TARGET = 6.3

# CORE WEIGHED
# The options were weighed against the core as it was then, with cards of that core from make model-samples
STUDY_GROUPS = {"q1": (256, 2), "q2": (64, 1), "q3": (4, 1), "qd": (48, 8)}
STUDY_MIRROR = {"p1": 4, "p2": 4, "p3": 2, "p4": 4}

# SUPPLY
# Every mirror unit runs at the current of its leg today, so an added unit adds its own current
SUPPLY = 32.3e-6
SUPPLY_LIMIT = 45e-6
UNIT_CURRENT = {leg: montecarlo.MIRROR_DEVICES["p3" if leg == "p3" else "p124"][1] for leg in STUDY_MIRROR}

# AREA
# HBT and mirror pitches of the drawn core (layout/core.py), the other blocks by their devices' W x L
HBT_ROW_PITCH = 7.11
HBT_UNIT_PITCH = 6.3
HBT_EMITTER_PITCH = 1.85
MIRROR_ROW_AREA = 3.0 * 32.68
STACK_AREA = 4 * 6.3 + 10 * 1 * 9.57
OTA_PAIR_AND_LOAD = 48 * 10 * 10
RPPD_UNIT_AREA = 1 * 9.57
MIRROR_ROWS = 14  # P1, P2 and P4 of four units, P3 of two
BUFFER_PAIR_AND_MIRROR = 2 * (12 * 15 * 2 + 2 * 2 * 20)

# Absent from the cards, so the model's own defaults
MODEL_DEFAULTS = {"m1": 1.0, "m1_tc": 0.0, "rf_groups": 10.0}


@dataclass(frozen=True)
class Size:
    """One sizing option. The HBT groups map to (instances, Nx) and the mirror legs to their units, and Rpt is the
    given number of stacks in parallel. Spreads scale as in budget.OPTIONS, and other_area is the added area
    outside the HBT array, the mirror and the resistors, in um2."""
    about: str = "as built"
    hbt: dict = field(default_factory=dict)
    mirror: dict = field(default_factory=dict)
    stacks: int = 1
    scales: dict = field(default_factory=dict)
    other_area: float = 0.0


# OPTIONS
SIZES = {
    "as built": Size("Q1 256 Nx=2, Q2 64 Nx=1, P1 and P2 4 units, Rpt one stack"),
    "a": Size("Q1 256 Nx=4, Q2 128, twice Ipt (P1 and P2 8 units, Rpt two stacks in parallel)",
              hbt={"q1": (256, 4), "q2": (128, 1)}, mirror={"p1": 8, "p2": 8}, stacks=2),
    "b": Size("a, and the OTA pair and load at twice the area",
              hbt={"q1": (256, 4), "q2": (128, 1)}, mirror={"p1": 8, "p2": 8}, stacks=2,
              scales={"ota_sigma": 2 ** -0.5}, other_area=OTA_PAIR_AND_LOAD),
    "c": Size("Q1 128 Nx=8, Q2 128, Ipt as built", hbt={"q1": (128, 8), "q2": (128, 1)}),
    "d1": Size("Q2 128 at twice its current (P1 8 units), Q1 and Rpt as built", hbt={"q2": (128, 1)}, mirror={"p1": 8}),
    "d2": Size("d1, and the OTA pair and load at twice the area", hbt={"q2": (128, 1)}, mirror={"p1": 8},
               scales={"ota_sigma": 2 ** -0.5}, other_area=OTA_PAIR_AND_LOAD),
    "d3": Size("Q2 256 at four times its current (P1 16 units), Q1 and Rpt as built", hbt={"q2": (256, 1)},
               mirror={"p1": 16}),
    "d4": Size("Q2 192 at three times its current (P1 12 units), Q1 and Rpt as built", hbt={"q2": (192, 1)},
               mirror={"p1": 12}),
    "d5": Size("d1, and the mirror units and buffer pairs at twice the area, rppd units at four times",
               hbt={"q2": (128, 1)}, mirror={"p1": 8},
               scales={"p124_sigma": 2 ** -0.5, "p3_sigma": 2 ** -0.5, "buffer_sigma": 2 ** -0.5, "rppd_sigma": 0.5},
               other_area=BUFFER_PAIR_AND_MIRROR),
    "d6": Size("no HBT change: OTA pair and load, mirror units and buffer pairs at twice the area, rppd units at "
               "four times", scales={"ota_sigma": 2 ** -0.5, "p124_sigma": 2 ** -0.5, "p3_sigma": 2 ** -0.5,
                                     "buffer_sigma": 2 ** -0.5, "rppd_sigma": 0.5},
               other_area=OTA_PAIR_AND_LOAD + BUFFER_PAIR_AND_MIRROR),
}


# SIZED CARDS

def groups(size, built=STUDY_GROUPS):
    return dict(built, **{name: count for name, (count, _) in size.hbt.items()})


def mirror_units(size):
    return dict(STUDY_MIRROR, **size.mirror)


def emitters(hbt, group):
    count, nx = hbt[group]
    return count * nx


def ipt_ratio(size, built):
    """Ipt of the option against today's, from Delta Vbe = VT ln(m1 A1 / A2) over Rpt."""
    units = mirror_units(size)
    hbt = dict(built, **size.hbt)
    ratio = (units["p1"] / units["p2"]) * emitters(hbt, "q1") / emitters(hbt, "q2")
    today = (STUDY_MIRROR["p1"] / STUDY_MIRROR["p2"]) * emitters(built, "q1") / emitters(built, "q2")
    if ratio <= 1:
        raise SpiceError(f"a Q1 to Q2 ratio of {ratio:g} leaves no PTAT voltage")
    return size.stacks * math.log(ratio) / math.log(today)


def check(size, built):
    """Refuse an option whose mirror units would not run at today's unit current, or which names an unknown group
    or leg."""
    for name in size.hbt:
        if name not in built:
            raise SpiceError(f"no HBT group {name}")
    for name, count in size.mirror.items():
        if name not in STUDY_MIRROR or count < 1:
            raise SpiceError(f"no mirror leg {name} of {count} units")
    if size.stacks < 1:
        raise SpiceError("Rpt needs one stack or more")
    units = mirror_units(size)
    unit_current = ipt_ratio(size, built) * STUDY_MIRROR["p2"] / units["p2"]
    if abs(unit_current - 1) > 0.01:
        raise SpiceError(f"P2's units would run at {unit_current:.3f} times today's current")


def sized(card, size, built):
    """The card of an option: unit counts and Nx of the HBT groups, mirror ratios to P2 and Rpt's stacks."""
    check(size, built)
    values = dict(card)

    def scale(key, factor):
        if key not in values and key not in MODEL_DEFAULTS:
            raise SpiceError(f"the card has no {key}")
        values[key] = (values[key] if key in values else MODEL_DEFAULTS[key]) * factor

    for name, (count, nx) in size.hbt.items():
        scale(f"{name}_units", count / built[name][0])
        scale(f"{name}_is", nx / built[name][1])
    units = mirror_units(size)
    base = STUDY_MIRROR
    for ratio, leg in (("m1", "p1"), ("m3", "p3"), ("m4", "p4")):
        factor = (units[leg] / base[leg]) / (units["p2"] / base["p2"])
        if factor != 1:
            scale(ratio, factor)
            scale(f"{ratio}_tc", factor)
    if size.stacks != 1:
        scale("rpt", 1 / size.stacks)
        scale("rf_groups", size.stacks)
    return values


def instance_area(nx):
    return HBT_ROW_PITCH * (HBT_UNIT_PITCH + HBT_EMITTER_PITCH * (nx - 1))


def costs(size, built):
    """Added supply current in A and added area in um2 of the HBT array, the mirror, the resistors and the rest."""
    check(size, built)
    current = sum((count - STUDY_MIRROR[leg]) * UNIT_CURRENT[leg] for leg, count in size.mirror.items())
    hbt = sum(count * instance_area(nx) - built[name][0] * instance_area(built[name][1])
              for name, (count, nx) in size.hbt.items())
    rows = sum(count - STUDY_MIRROR[leg] for leg, count in size.mirror.items())
    if "p124_sigma" in size.scales:
        rows += MIRROR_ROWS * (size.scales["p124_sigma"] ** -2 - 1)
    resistor = (size.stacks - 1) * STACK_AREA
    if "rppd_sigma" in size.scales:
        units = (montecarlo.RF_GROUPS + size.stacks) * montecarlo.STACK_RPPD
        resistor += units * RPPD_UNIT_AREA * (size.scales["rppd_sigma"] ** -2 - 1)
    return current, {"hbt": hbt, "mirror": rows * MIRROR_ROW_AREA, "resistor": resistor, "other": size.other_area}


# MODEL RUNS

def vbe_deck(cards, osdi, vdd):
    """Q1's Vbe (the model's ve) of each card over -20 to 85 C, all pins low."""
    lines = ["* Q1 Vbe of each sized card", *montecarlo.card_lines(cards, osdi), f"vsupply vdd 0 dc {vdd}"]
    pins = " ".join("0" for _ in testbench.PINS)
    for index in range(len(cards)):
        lines.append(f"n{index} vdd 0 {pins} vb{index} vptat{index} vr{index} ve{index} card{index}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "dc temp -20 85 1",
              "wrdata vbe.txt " + " ".join(f"v(ve{index})" for index in range(len(cards))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbe_changes(cards, osdi, vdd, folder):
    """Q1's Vbe of each card less the first card's, at 27 C and the lowest over the sweep, in V."""
    spice.run(vbe_deck(cards, osdi, vdd), folder, "vbe", minutes=10)
    columns = spice.table(folder / "vbe.txt", ["temp-sweep", *(f"v(ve{index})" for index in range(len(cards)))])
    celsius = columns["temp-sweep"]
    if not np.allclose(celsius, np.arange(-20.0, 86.0)):
        raise SpiceError("the Vbe sweep does not hold -20 to 85 C in 1 C steps")
    at_27 = celsius == montecarlo.TRIM_CELSIUS
    base = columns["v(ve0)"]
    return [(float((columns[f"v(ve{index})"] - base)[at_27][0]), float(np.min(columns[f"v(ve{index})"] - base)))
            for index in range(len(cards))]


def corner_sizes(corner, samples=montecarlo.SAMPLES):
    """{option: figures} at one crossing, each option on its own draw from the corner's fixed seed."""
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    card = montecarlo.read_card(ROOT / montecarlo.CARDS / "spec" / "model" / corner / "tsense_card.txt")
    path = montecarlo.OUT / corner / "spread.json"
    try:
        spread = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SpiceError(f"no mismatch spreads at {path} ({error}); run make model-samples first") from None
    coefficients = reading.load_coefficients()
    osdi = model.compile_model(folder)
    built = STUDY_GROUPS
    vdd = montecarlo.CORNERS[corner]["vdd"]
    cards = {name: sized(card, size, built) for name, size in SIZES.items()}
    vbe = dict(zip(SIZES, vbe_changes(list(cards.values()), osdi, vdd, folder)))
    result = {}
    for name, size in SIZES.items():
        rng = np.random.default_rng(montecarlo.CORNERS[corner]["seed"])
        spread_of = budget.option_spread(spread, size.scales)
        drawn = [montecarlo.draw(cards[name], spread_of, rng, groups=groups(size), mirror_units=mirror_units(size),
                                 rpt_stacks=size.stacks) for _ in range(samples)]
        found = montecarlo.errors([cards[name], *drawn], vdd, coefficients, osdi, folder)
        nominal, sigma, reach = montecarlo.margin(found["untrimmed_error"][0], found["untrimmed_error"][1:])
        result[name] = {"nominal": nominal, "sigma": sigma, "reach": math.copysign(reach, nominal),
                        "trimmed_nominal": float(found["trimmed_error"][0]),
                        "trimmed_worst": float(np.max(found["trimmed_error"][1:])),
                        "vbe_27": vbe[name][0], "vbe_lowest": vbe[name][1]}
        print(f"{corner} {name}: " + " ".join(f"{key}={value:.4g}" for key, value in result[name].items()), flush=True)
    return result


def worst(reaches):
    """The reach of largest size over the crossings, sign kept; ties to the first."""
    values = list(reaches)
    if not values or not all(math.isfinite(value) for value in values):
        raise SpiceError("no reach, or one that is not finite")
    return max(values, key=abs)


# TABLES

def figure_table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Option", "     - Crossing",
             "     - Untrimmed at 27 C, nominal (C)", f"     - Sigma of {montecarlo.SAMPLES} (C)",
             f"     - Nominal plus {montecarlo.MARGIN_SIGMAS} sigma (C)", "     - Trimmed, nominal (C)",
             f"     - Trimmed, worst of {montecarlo.SAMPLES} (C)", "     - Q1 Vbe change at 27 C (mV)"]
    for name in SIZES:
        for corner, rows in results.items():
            row = rows[name]
            lines += [f"   * - {name}", f"     - {corner}", f"     - {row['nominal']:+.3f}", f"     - {row['sigma']:.3f}",
                      f"     - {row['reach']:+.2f}", f"     - {row['trimmed_nominal']:.3f}",
                      f"     - {row['trimmed_worst']:.3f}", f"     - {1e3 * row['vbe_27']:+.1f}"]
    return lines


def cost_table(results, built):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Option", "     - Change", "     - Supply at tt (uA)",
             "     - Added HBT area (um2)", "     - Added mirror area (um2)", "     - Added resistor area (um2)",
             "     - Other added area (um2)", "     - Worst reach (C)", f"     - Within {TARGET} C"]
    for name, size in SIZES.items():
        current, area = costs(size, built)
        reach = worst(rows[name]["reach"] for rows in results.values())
        lines += [f"   * - {name}", f"     - {size.about}", f"     - {1e6 * (SUPPLY + current):.1f}",
                  *(f"     - {area[part]:.0f}" for part in ("hbt", "mirror", "resistor", "other")),
                  f"     - {reach:+.2f}", f"     - {'yes' if abs(reach) <= TARGET else 'no'}"]
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments and arguments[0].isdigit() else 2
    started = time.time()
    present = testbench.hbt_groups(), testbench.mirror_units()
    if present != (STUDY_GROUPS, STUDY_MIRROR):
        raise SpiceError(f"the options are weighed against the core of {STUDY_GROUPS} and mirror {STUDY_MIRROR}, "
                         f"and the present core has {present[0]} and {present[1]}, whose cards would not match")
    built = STUDY_GROUPS
    for size in SIZES.values():
        if SUPPLY + costs(size, built)[0] > SUPPLY_LIMIT:
            raise SpiceError(f"{size.about} draws more than {1e6 * SUPPLY_LIMIT:.0f} uA")
    with ProcessPoolExecutor(max_workers=min(cores, len(montecarlo.CROSSED))) as pool:
        results = dict(zip(montecarlo.CROSSED, pool.map(corner_sizes, montecarlo.CROSSED)))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sizes.json").write_text(json.dumps(results, indent=1))
    lines = [*figure_table(results), "", *cost_table(results, built)]
    records.write_table(NOTE, lines, BEGIN, END)
    for line in lines:
        print(line)
    print(f"sizes took {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, reading.ReadingError) as error:
        print(f"sizes failed: {error}", file=sys.stderr)
        sys.exit(1)
