import json
import sys
import time
from pathlib import Path

import numpy as np

from benches import model
from tsense import reading, records, spice, testbench
from tsense.spice import ROOT, SpiceError
from tsense.trim import CODES, TRIM_CELSIUS, best_code, gray_codes

# CORNERS
# The three of the limits file and the two crossings of the passives against the HBT (benches/crossings.toml); each
# corner draws its samples from its own fixed seed
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=3.3, temp=27, seed=101),
    "slow_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=3.0, temp=-20, seed=102),
    "fast_hot": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=3.6, temp=85, seed=103),
    "ss_hbt_bcs_cold": dict(process="ss", res="wcs", cap="wcs", hbt="bcs", vdd=3.0, temp=-20, seed=104),
    "ff_hbt_wcs_hot": dict(process="ff", res="bcs", cap="bcs", hbt="wcs", vdd=3.6, temp=85, seed=105),
}
CROSSED = ("ss_hbt_bcs_cold", "ff_hbt_wcs_hot")
CARD_CONFIG = "benches/crossings.toml"
MARGIN_SIGMAS = 4
SAMPLES = 1000
CHUNK = 500
COPIES = {"devices": 200, "buffer": 100, "ota": 100}
# A deck of 100 followers took 320 s against 3 s for one of 10, so the OTA runs ten to a deck
BATCH = {"devices": 200, "buffer": 100, "ota": 10}
CARDS = "build/signoff/model-cards"
OUT = ROOT / "build" / "model-samples"
NOTE = ROOT / "doc" / "model_samples.rst"
LIMITS = {"trimmed_error": 2.0, "untrimmed_error": 7.0, "untrimmed_error_stretch": 3.0}

# KIT MISMATCH
# The kit draws every npn13G2 instance's emitter area with 10% sigma (qarea in sg13g2_hbt_mod_mismatch.lib)
HBT_AREA_SIGMA = 0.10
GROUPS = {name: count for name, (count, _) in testbench.hbt_groups().items()}
MIRROR_UNITS = testbench.mirror_units()
STACK_RPPD = 10
RF_GROUPS = 10
STRING_UNITS = 64

# COPIES OF EACH DEVICE AND BLOCK
# Each copy draws its own mismatch from the kit's _mismatch sections at the corner
RESISTORS = {"rhigh": "rhigh w=4u l=6.3u b=0", "rppd": "rppd w=1u l=9.57u b=0", "unit": "rppd w=2u l=2.09u b=0"}
MIRROR_DEVICES = {"p124": ("w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u", 0.5e-6),
                  "p3": ("w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u", 1.0e-6)}
MIRROR_VSD = 0.85
OTA_INPUT = 0.55
# The OTA follows through a level shift, so that its output sits near the running ng (about 0.9 V). Ten or more
# such followers in one deck failed gmin and source stepping and fell back to a false transient point, so each
# starts from a .nodeset of its typical operating point.
OTA_SHIFT = 0.35
BUFFER_INPUT = 0.6


def kit_header(corner, mismatch):
    settings = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [line.format(**settings) + (suffix if "cornerMOSlv" not in line else "") for line in testbench.KIT_MODELS]
    return lines + [".option method=gear reltol=1e-4", f".param vdd={settings['vdd']}"]


def copies_deck(corner, temperature, kind, batch=0):
    """Copies of each resistor and mirror unit, or of the OTA or the buffer as a follower, each with its own
    mismatch draw, at one operating point."""
    vdd = CORNERS[corner]["vdd"]
    seed = CORNERS[corner]["seed"] + 1000 * list(COPIES).index(kind) + batch
    lines = [f"* {kind} mismatch copies at {corner}, batch {batch}", *kit_header(corner, True), f".option seed={seed}",
             f".temp {temperature}", f'.include "{ROOT / "cells" / "ota.spice"}"',
             f'.include "{ROOT / "cells" / "buffer.spice"}"', f"vdd vdd 0 dc {vdd}", "",
             "* BIAS", "ibias vdd ibias dc 2u",
             "xbias ibias ibias 0 0 sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0",
             f"vota ota_in 0 dc {OTA_INPUT}", f"vbuffer buffer_in 0 dc {BUFFER_INPUT}",
             f"vdrain drain 0 dc {vdd - MIRROR_VSD}"]
    for name, (size, current) in MIRROR_DEVICES.items():
        lines += [f"i{name} g_{name} 0 dc {current:g}",
                  f"x{name}_ref g_{name} g_{name} vdd vdd sg13_hv_pmos {size} mm_ok=0"]
    for copy in range(COPIES[kind]):
        if copy // BATCH[kind] != batch:
            continue
        if kind == "devices":
            for name, device in RESISTORS.items():
                lines += [f"i{name}_{copy} 0 {name}_{copy} dc 2u", f"x{name}_{copy} {name}_{copy} 0 0 {device}"]
            for name, (size, _) in MIRROR_DEVICES.items():
                lines += [f"v{name}_{copy} drain {name}_d{copy} dc 0",
                          f"x{name}_{copy} {name}_d{copy} g_{name} vdd vdd sg13_hv_pmos {size}"]
        elif kind == "ota":
            lines += [f"xota_{copy} vdd 0 ota_in inn_{copy} ota_{copy} ibias ota",
                      f"vshift_{copy} ota_{copy} inn_{copy} dc {OTA_SHIFT}",
                      f".nodeset v(ota_{copy})={OTA_SHIFT + OTA_INPUT} v(xota_{copy}.mirror)=0.94 "
                      f"v(xota_{copy}.tail)=1.79 v(xota_{copy}.pbias)=2.26"]
        else:
            lines += [f"xbuffer_{copy} vdd 0 buffer_in buffer_{copy} buffer_{copy} ibias buffer",
                      f"cbuffer_{copy} buffer_{copy} 0 2p"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vdd {vdd} {vdd} 1",
              f"wrdata {kind}{batch}.txt " + " ".join(copy_vectors(kind, batch)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_vectors(kind, batch=None):
    copies = [copy for copy in range(COPIES[kind]) if batch is None or copy // BATCH[kind] == batch]
    if kind == "devices":
        return [*(f"v({name}_{copy})" for copy in copies for name in RESISTORS),
                *(f"i(v{name}_{copy})" for copy in copies for name in MIRROR_DEVICES)]
    return [f"v({kind}_{copy})" for copy in copies]


def copy_tables(corner, temperature, folder):
    """{kind: columns} of every batch of copies at the corner's temperature."""
    tables = {}
    for kind in COPIES:
        tables[kind] = {}
        for batch in range(-(-COPIES[kind] // BATCH[kind])):
            output = spice.run(copies_deck(corner, temperature, kind, batch), folder, f"{kind}{batch}", minutes=60)
            if "source stepping failed" in output:
                raise SpiceError(f"the {kind} copies at {corner} found no operating point")
            tables[kind] |= spice.table(folder / f"{kind}{batch}.txt", copy_vectors(kind, batch))
    return tables


def spreads(tables):
    """Relative sigma of each resistor and mirror unit, sigma of the OTA and buffer offsets, and nominal values;
    tables maps each kind of copies to its columns."""
    def series(kind, prefix, vector):
        return np.array([tables[kind][f"{vector}({prefix}_{copy})"][0] for copy in range(COPIES[kind])])

    result = {}
    for name in RESISTORS:
        values = series("devices", name, "v") / 2e-6
        result[f"{name}_sigma"] = float(np.std(values, ddof=1) / np.mean(values))
        result[f"{name}_ohms"] = float(np.mean(values))
    for name in MIRROR_DEVICES:
        values = series("devices", f"v{name}", "i")
        result[f"{name}_sigma"] = float(np.std(values, ddof=1) / abs(np.mean(values)))
    result["ota_sigma"] = float(np.std(series("ota", "ota", "v") - OTA_SHIFT - OTA_INPUT, ddof=1))
    result["buffer_sigma"] = float(np.std(series("buffer", "buffer", "v") - BUFFER_INPUT, ddof=1))
    for key, value in result.items():
        if not np.isfinite(value) or value <= 0:
            raise SpiceError(f"the copies gave {key} = {value}")
    return result


SOURCES = ("hbt", "mirror", "resistor", "ota", "buffer_vb", "buffer_vptat")


def draw(card, spread, rng, sources=SOURCES, groups=GROUPS, mirror_units=MIRROR_UNITS, rpt_stacks=1):
    """One sample's card: every HBT instance, mirror unit and resistor unit drawn, and each block's offset. A source
    left out of sources keeps its nominal value, though its draws are still taken so that the others do not move.
    With rpt_stacks, Rpt is that many stacks in parallel and the card's rpt is already their parallel value."""
    values = dict(card)
    for name, count in groups.items():
        area = float(np.mean(rng.normal(1.0, HBT_AREA_SIGMA, count)))
        values[f"{name}_area"] = area if "hbt" in sources else 1.0
    mirror = {}
    for name, count in mirror_units.items():
        sigma = spread["p3_sigma" if name == "p3" else "p124_sigma"]
        unit = float(np.mean(rng.normal(1.0, sigma, count)))
        mirror[name] = unit if "mirror" in sources else 1.0
    values["m1"] = values.get("m1", 1.0) * mirror["p1"] / mirror["p2"]
    values["m3"] = values["m3"] * mirror["p3"] / mirror["p2"]
    values["m4"] = values["m4"] * mirror["p4"] / mirror["p2"]

    def stack():
        high = spread["rhigh_ohms"] * rng.normal(1.0, spread["rhigh_sigma"])
        poly = spread["rppd_ohms"] * rng.normal(1.0, spread["rppd_sigma"], STACK_RPPD)
        return high + float(np.sum(poly))

    nominal = spread["rhigh_ohms"] + STACK_RPPD * spread["rppd_ohms"]
    rpt = rpt_stacks / sum(1 / stack() for _ in range(rpt_stacks))
    rf = sum(stack() for _ in range(RF_GROUPS))
    unit = float(np.mean(rng.normal(1.0, spread["unit_sigma"], STRING_UNITS)))
    if "resistor" in sources:
        values["rpt"] = card["rpt"] * rpt / nominal
        values["rf_ratio"] = rf / (RF_GROUPS * rpt)
        values["ru_ratio"] = unit
    offsets = {"ota": rng.normal(0.0, spread["ota_sigma"]), "buffer_vb": rng.normal(0.0, spread["buffer_sigma"]),
               "buffer_vptat": rng.normal(0.0, spread["buffer_sigma"])}
    for source, key in (("ota", "vos_ota"), ("buffer_vb", "vos_vb"), ("buffer_vptat", "vos_vptat")):
        if source in sources:
            values[key] = card[key] + float(offsets[source])
    return values


def read_card(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"no model card: {error}") from None
    for line in lines:
        words = line.split("=")
        if len(words) != 2:
            raise SpiceError(f"{path}: not a card line: {line}")
        try:
            values[words[0].strip()] = float(words[1])
        except ValueError:
            raise SpiceError(f"{path}: {words[0].strip()} is not a number") from None
    for key in ("rpt", "m3", "m4", "vos_ota", "vos_vb", "vos_vptat"):
        if key not in values:
            raise SpiceError(f"{path} has no {key}")
    return values


# MODEL RUNS

def card_lines(cards, osdi):
    lines = [".control", f"pre_osdi {osdi}", ".endc"]
    for index, values in enumerate(cards):
        lines.append(f".model card{index} tsense (" + " ".join(f"{k}={v:.10g}" for k, v in values.items()) + ")")
    return lines


def pin_drive(vdd):
    """The supply and the Gray-order pin drivers of testbench.circuit, without its top and loads."""
    return [line for line in testbench.circuit(vdd, gray=True, top=False)
            if line and not line.startswith(("xdut", "cvb", "cvptat"))]


def code_deck(cards, osdi, vdd):
    """Every sample on the same pins, stepped through every code at 27 C, then swept at the nominal code."""
    lines = ["* model samples at every code", *card_lines(cards, osdi), *pin_drive(vdd)]
    pins = " ".join(testbench.PINS)
    saved = []
    for index in range(len(cards)):
        lines.append(f"n{index} vdd 0 {pins} vb{index} vptat{index} vr{index} ve{index} card{index}")
        saved += [f"v(vb{index})", f"v(vptat{index})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"option temp={TRIM_CELSIUS}",
              f"dc vstep 0 {len(CODES) - 1} 1", "wrdata codes.txt " + " ".join(saved),
              "alter vstep dc = 0", "dc temp -20 85 1", "wrdata nominal.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trimmed_deck(cards, osdi, vdd, codes):
    """Each sample on pins of its own at its trim code, swept from -20 to 85 C in 1 C steps."""
    lines = ["* model samples at their trim codes", *card_lines(cards, osdi), f"vsupply supply 0 dc {vdd}",
             "rsupply supply vdd 2"]
    saved = []
    for index, code in enumerate(codes):
        levels = [(code >> bit) & 1 for bit in range(6, -1, -1)]
        nodes = []
        for pin, level in zip(testbench.PINS, levels):
            lines += [f"v{pin}_{index} {pin}_drive{index} 0 dc {vdd * level}", f"r{pin}_{index} {pin}_drive{index} {pin}_{index} 10k"]
            nodes.append(f"{pin}_{index}")
        lines.append(f"n{index} vdd 0 {' '.join(nodes)} vb{index} vptat{index} vr{index} ve{index} card{index}")
        saved += [f"v(vb{index})", f"v(vptat{index})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "dc temp -20 85 1",
              "wrdata trimmed.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(path, count, coefficients, sweep):
    columns = spice.table(path, [sweep, *[f"v({name}{index})" for index in range(count) for name in ("vb", "vptat")]])
    values = np.array([reading.temperature(columns[f"v(vb{index})"], columns[f"v(vptat{index})"], coefficients)
                       for index in range(count)])
    return columns[sweep], values


def errors(cards, vdd, coefficients, osdi, folder):
    """{quantity: array over the cards}: after trim the largest error of the 1 C sweep and the signed errors at
    -20 and 85 C, before trim the signed error at 27 C and the largest error of the sweep. The cards run
    CHUNK to a deck, since the time of one deck grows faster than its size."""
    parts = [chunk_errors(cards[start:start + CHUNK], vdd, coefficients, osdi, folder)
             for start in range(0, len(cards), CHUNK)]
    return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}


def chunk_errors(cards, vdd, coefficients, osdi, folder):
    count = len(cards)
    spice.run(code_deck(cards, osdi, vdd), folder, "codes", minutes=60)
    steps, at_27 = readings(folder / "codes.txt", count, coefficients, "v-sweep")
    if not np.allclose(steps, np.arange(len(CODES))):
        raise SpiceError("the code sweep does not hold every code")
    order = gray_codes()
    codes = [best_code(dict(zip(order, row.tolist()))) for row in at_27]
    celsius, nominal = readings(folder / "nominal.txt", count, coefficients, "temp-sweep")
    spice.run(trimmed_deck(cards, osdi, vdd, codes), folder, "trimmed", minutes=60)
    celsius_trimmed, trimmed = readings(folder / "trimmed.txt", count, coefficients, "temp-sweep")
    for sweep in (celsius, celsius_trimmed):
        if not np.allclose(sweep, np.arange(-20.0, 86.0)):
            raise SpiceError("a temperature sweep does not hold -20 to 85 C in 1 C steps")
    error, before = trimmed - celsius, nominal - celsius
    return {"trimmed_error": np.max(np.abs(error), axis=1), "trimmed_cold": error[:, 0], "trimmed_hot": error[:, -1],
            "untrimmed_error": before[:, celsius == TRIM_CELSIUS][:, 0],
            "untrimmed_error_stretch": np.max(np.abs(before), axis=1), "code": np.array(codes)}


def corner_errors(corner, card, spread, coefficients, osdi, folder, samples=SAMPLES):
    """The errors at nominal matching and of every mismatch sample at the corner, from its own fixed seed."""
    rng = np.random.default_rng(CORNERS[corner]["seed"])
    cards = [card, *(draw(card, spread, rng) for _ in range(samples))]
    found = errors(cards, CORNERS[corner]["vdd"], coefficients, osdi, folder)
    return {row: values[0] for row, values in found.items()}, {row: values[1:] for row, values in found.items()}


def margin(nominal, samples, sigmas=MARGIN_SIGMAS):
    """The untrimmed reading at nominal matching, the sigma of the samples and how far nominal plus sigmas reaches."""
    values = np.asarray(samples, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not np.isfinite(nominal):
        raise SpiceError("a margin needs a finite nominal reading and two samples or more")
    sigma = float(np.std(values, ddof=1))
    return float(nominal), sigma, abs(float(nominal)) + sigmas * sigma


def summary(errors):
    """Mean, sigma, worst (largest size, sign kept) and yield against the limit of each row."""
    result = {}
    for row, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise SpiceError(f"{row}: too few or garbled values")
        worst = float(values[np.argmax(np.abs(values))])
        result[row] = (values.size, float(np.mean(values)), float(np.std(values, ddof=1)), worst,
                       float(np.mean(np.abs(values) <= LIMITS[row])))
    return result


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Corner", "     - Samples",
             "     - Mean (C)", "     - Sigma (C)", "     - Worst (C)", "     - Yield"]
    for corner, rows in results.items():
        for row, (count, mean, sigma, worst, share) in rows.items():
            lines += [f"   * - {row}", f"     - {corner}", f"     - {count}", f"     - {mean:.3f}", f"     - {sigma:.3f}",
                      f"     - {worst:.3f}", f"     - {100 * share:.1f}%"]
    return lines


def margin_table(margins):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Untrimmed at 27 C, nominal matching (C)",
             "     - Sigma (C)", f"     - Nominal plus {MARGIN_SIGMAS} sigma (C)"]
    for corner, (nominal, sigma, reach) in margins.items():
        lines += [f"   * - {corner}", f"     - {nominal:+.3f}", f"     - {sigma:.3f}", f"     - {reach:.2f}"]
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments and arguments[0].isdigit() else 3
    started = time.time()
    if "--reuse-cards" not in arguments:
        records.simulate([CARD_CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(cores)], CARDS)
    coefficients = reading.load_coefficients()
    results, margins = {}, {}
    for corner in CORNERS:
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        card = read_card(ROOT / CARDS / "spec" / "model" / corner / "tsense_card.txt")
        spread = spreads(copy_tables(corner, CORNERS[corner]["temp"], folder))
        print(corner, " ".join(f"{key}={value:.4g}" for key, value in spread.items()), flush=True)
        (folder / "spread.json").write_text(json.dumps(spread, indent=1))
        nominal, found = corner_errors(corner, card, spread, coefficients, model.compile_model(folder), folder)
        results[corner] = summary({row: found[row] for row in LIMITS})
        margins[corner] = margin(nominal["untrimmed_error"], found["untrimmed_error"])
    lines = [*table(results), "", *margin_table(margins)]
    records.write_table(NOTE, lines)
    for line in lines:
        print(line)
    print(f"model-samples took {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, reading.ReadingError) as error:
        print(f"model samples failed: {error}", file=sys.stderr)
        sys.exit(1)
