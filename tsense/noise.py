import re
import sys
import time

import numpy as np

from . import reading, records, spice, testbench
from .spice import ROOT, SpiceError

CONFIG = "benches/characterise.toml"
OUT = "build/signoff/noise"
CORNERS = ["tt", "slow_cold", "fast_hot"]
OUTPUTS = ("vb", "vptat")
# Every poly resistor of the design is an rppd or rhigh, whose r3_cmc element is named nr1 inside the kit's cell.
# Only the lines of its named generators are read: the summed line of an OSDI device came out larger than the
# whole output's noise, so it is not used.
RESISTOR = re.compile(r"^onoise_total_(n\.\S+\.nr1)_(body|end \d) [^=]*noise = (\S+)$")


def summary(output, name):
    """{device: rms volts} of the per-device lines of one output's integrated noise."""
    match = re.search(rf"(?ms)^begin summary {name}\s*$(.*?)^end summary {name}\s*$", output)
    if not match:
        raise SpiceError(f"the run printed no noise summary of {name}")
    devices = {}
    for line in match[1].splitlines():
        found = RESISTOR.match(line.strip())
        if found:
            devices[found[1]] = devices.get(found[1], 0.0) + float(found[3])**2
    return {device: float(np.sqrt(power)) for device, power in devices.items()}


def sensitivities(vb, vptat, coefficients):
    """dT/dVB and dT/dVPTAT of the conversion in C/V."""
    a, _, c = coefficients
    mu = reading.ratio(vb, vptat)
    slope = a + 2 * c * mu
    total = vb + vptat
    return float(-slope * vptat / total**2), float(slope * vb / total**2)


def reading_noise(vb_rms, vptat_rms, gains):
    """C rms of one reading with the two outputs' noise uncorrelated, and with full correlation of either sign."""
    parts = np.abs(np.array(gains)) * np.array([vb_rms, vptat_rms])
    return float(np.hypot(*parts)), float(abs(parts[0] - parts[1])), float(parts[0] + parts[1])


def read_total(output):
    """The reading's integrated noise in C rms and the band it was integrated over."""
    match = re.search(r"(?m)^total read (\S+) (\S+)\s*$", output)
    if not match:
        raise SpiceError("the run printed no total noise of the reading")
    try:
        return float(match[1]), float(match[2])
    except ValueError:
        raise SpiceError(f"the reading's noise line is garbled: {match[0]}") from None


def corner_figures(folder, coefficients):
    try:
        output = (folder / "run.log").read_text()
    except OSError as error:
        raise SpiceError(f"no noise run: {error}") from None
    levels = spice.tagged_rows(output, "levels", 3)[0]
    if abs(levels[2] - 1) > 0.1:
        raise SpiceError(f"{folder}: the PTAT generator is not running")
    bands = spice.tagged_rows(output, "bands", 2)[0]
    result = {"vb": levels[0], "vptat": levels[1], "band_vb": bands[0], "band_vptat": bands[1]}
    for name in OUTPUTS:
        line = re.search(rf"(?m)^total {name} (\S+)\s*$", output)
        if not line:
            raise SpiceError(f"{folder}: no total noise of {name}")
        result[f"noise_{name}"] = float(line[1])
        devices = summary(output, name)
        if not devices:
            raise SpiceError(f"{folder}: the noise summary of {name} names no poly resistor")
        share = sum(value**2 for value in devices.values()) / result[f"noise_{name}"]**2
        if not 0 < share <= 1:
            raise SpiceError(f"{folder}: the poly resistors' share of the {name} noise power is {share:.3g}")
        result[f"resistor_share_{name}"] = share
    result["noise_read"], result["band_read"] = read_total(output)
    if not np.isclose(result["band_read"], max(bands), rtol=1e-5):
        raise SpiceError(f"{folder}: the reading was integrated to {result['band_read']:g} Hz, not the wider band")
    gains = sensitivities(result["vb"], result["vptat"], coefficients)
    result["gain_vb"], result["gain_vptat"] = gains
    result["uncorrelated"], result["correlated_low"], result["correlated_high"] = reading_noise(
        result["noise_vb"], result["noise_vptat"], gains)
    return result


def resistor_deck():
    """A lone rppd and a lone rhigh unit of the design, each fed 1 uA, with their noise at 100 kHz."""
    lines = ["* thermal noise of a lone rppd and rhigh unit", *testbench.model_lines(),
             "irppd 0 a dc 1u ac 0", "xrppd a 0 0 rppd w=1u l=9.57u", "irhigh 0 b dc 1u ac 0", "xrhigh b 0 0 rhigh w=4u l=6.3u",
             ".control", "op", "echo volts $&v(a) $&v(b)"]
    # 10 kHz to 1 MHz at 10 points a decade puts 100 kHz at index 10, above the 1/f corner
    for plot, node, source in ((1, "a", "irppd"), (3, "b", "irhigh")):
        lines += [f"noise v({node}) {source} dec 10 10k 1meg", f"setplot noise{plot}", "let density = onoise_spectrum[10]",
                  f"echo density {node} $&density"]
    return "\n".join([*lines, ".endc", ".end", ""])


def thermal_ratio(volts, density, celsius=27.0, amperes=1e-6):
    """Noise density of a resistor over sqrt(4 k T R), R taken from its DC voltage at a known current."""
    if volts <= 0 or density <= 0:
        raise SpiceError("a resistor check gave no voltage or no noise")
    return float(density / np.sqrt(4 * 1.380649e-23 * (celsius + 273.15) * volts / amperes))


def resistor_check(folder):
    output = spice.run(resistor_deck(), folder, "resistor_noise")
    volts = spice.tagged_rows(output, "volts", 2)[0]
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "density":
            found[words[1]] = float(words[2])
    if set(found) != {"a", "b"}:
        raise SpiceError("the resistor check printed no noise density of both resistors")
    return {"rppd": thermal_ratio(volts[0], found["a"]), "rhigh": thermal_ratio(volts[1], found["b"])}


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", *[f"     - {corner}" for corner in CORNERS]]
    rows = [("VB (V)", "vb", 1, ".4f"), ("VPTAT (V)", "vptat", 1, ".4f"),
            ("vb closed-loop band (MHz)", "band_vb", 1e-6, ".2f"), ("vptat closed-loop band (MHz)", "band_vptat", 1e-6, ".2f"),
            ("vb noise (uV rms)", "noise_vb", 1e6, ".1f"), ("vptat noise (uV rms)", "noise_vptat", 1e6, ".1f"),
            ("Poly resistors' share of the vb noise power", "resistor_share_vb", 100, ".1f"),
            ("Poly resistors' share of the vptat noise power", "resistor_share_vptat", 100, ".1f"),
            ("dT/dVB (C/mV)", "gain_vb", 1e-3, ".3f"), ("dT/dVPTAT (C/mV)", "gain_vptat", 1e-3, ".3f"),
            ("Reading, outputs uncorrelated (mC rms)", "uncorrelated", 1e3, ".2f"),
            ("Reading, full correlation either sign (mC rms)", None, 1e3, ".2f"),
            ("Reading from .noise of the conversion (mC rms)", "noise_read", 1e3, ".2f")]
    for title, key, scale, form in rows:
        lines.append(f"   * - {title}{' (%)' if key and key.startswith('resistor') else ''}")
        for corner in CORNERS:
            value = results[corner]
            if key is None:
                lines.append(f"     - {scale * value['correlated_low']:{form}} to {scale * value['correlated_high']:{form}}")
            else:
                lines.append(f"     - {scale * value[key]:{form}}")
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments else 3
    started = time.time()
    records.simulate([CONFIG, "noise", "--corner", ",".join(CORNERS), "-j", str(cores)], OUT)
    coefficients = reading.load_coefficients()
    results = {corner: corner_figures(ROOT / OUT / "spec" / "noise" / corner, coefficients) for corner in CORNERS}
    check = resistor_check(ROOT / OUT / "resistor")
    lines = [*table(results), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Lone unit, 1 uA, 27 C, typical", "     - Noise density at 100 kHz over sqrt(4kTR)",
             *[line for name in ("rppd", "rhigh") for line in (f"   * - {name}", f"     - {check[name]:.4f}")]]
    records.write_table(ROOT / "doc" / "noise.rst", lines)
    print(*lines, sep="\n")
    print(f"noise: {time.time() - started:.0f} s wall, {records.cpu_minutes():.1f} min CPU on {cores} workers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, reading.ReadingError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
