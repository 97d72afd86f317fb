import re
import sys
import time

import numpy as np

from . import reading, records, spice
from .spice import ROOT, SpiceError

CONFIG = "benches/characterise.toml"
OUT = "build/signoff/noise"
CORNERS = ["tt", "slow_cold", "fast_hot"]
OUTPUTS = ("vb", "vptat")
# every poly resistor of the design is an rppd or rhigh, whose r3_cmc element is named nr1 inside the kit's cell
RESISTOR = re.compile(r"^onoise_total_(n\.\S+\.nr1) = (\S+)$")


def summary(output, name):
    """{device: rms volts} of the per-device lines of one output's integrated noise."""
    match = re.search(rf"(?ms)^begin summary {name}\s*$(.*?)^end summary {name}\s*$", output)
    if not match:
        raise SpiceError(f"the run printed no noise summary of {name}")
    devices = {}
    for line in match[1].splitlines():
        found = RESISTOR.match(line.strip())
        if found:
            devices[found[1]] = float(found[2])
    return devices


def integrate(frequency, density, band):
    """rms of a spectral density (V/sqrt(Hz)) from its first frequency up to band, trapezoids on the power."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise SpiceError("the noise spectrum is garbled")
    if not frequency[0] < band <= frequency[-1]:
        raise SpiceError(f"a band edge of {band:g} Hz lies outside the spectrum")
    power = density**2
    inside = frequency < band
    axis = np.append(frequency[inside], band)
    values = np.append(power[inside], np.interp(band, frequency, power))
    return float(np.sqrt(np.sum(np.diff(axis) * (values[1:] + values[:-1]) / 2)))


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
        result[f"resistor_share_{name}"] = sum(value**2 for value in devices.values()) / result[f"noise_{name}"]**2
    spectrum = spice.table(folder / "noise_read.txt", ["frequency", "onoise_spectrum"])
    result["band_read"] = max(bands)
    result["noise_read"] = integrate(spectrum["frequency"], spectrum["onoise_spectrum"], result["band_read"])
    gains = sensitivities(result["vb"], result["vptat"], coefficients)
    result["gain_vb"], result["gain_vptat"] = gains
    result["uncorrelated"], result["correlated_low"], result["correlated_high"] = reading_noise(
        result["noise_vb"], result["noise_vptat"], gains)
    return result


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
    records.write_table(ROOT / "doc" / "noise.rst", table(results))
    print(*table(results), sep="\n")
    print(f"noise: {time.time() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, reading.ReadingError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
