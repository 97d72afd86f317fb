import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from benches import trim
from tsense import reading, spice, testbench
from tsense.spice import ROOT

TNOM = 300.15
SOURCE = ROOT / "model" / "tsense.va"
BLOCK_TEMPERATURES = np.arange(-20.0, 86.0, 5.0)
UNIT_STEPS = 11
SWEEPS = ("dc temp 85 -20 -1", "dc temp -20 85 1")

# UNIT DRIVES
# Currents per instance span the operating range of each group at every corner: Q1 carries Ipt and Q2 the P1/P2
# multiple of it over their counts, Q3 what Qd leaves of Ipt over its count, and Qd about Ipt/100 per instance. The
# spans are given for the instance counts below and scale with the core's own counts.
MIRROR_UNITS = testbench.mirror_units()
P1_RATIO = MIRROR_UNITS["p1"] / MIRROR_UNITS["p2"]
DRIVES = {
    "q1": ("diode", 64, 15e-9, 60e-9),
    "q2": ("diode", 64 * P1_RATIO, 15e-9, 60e-9),
    "q3": ("diode", 4, 100e-9, 500e-9),
    "qd": ("saturated", 48, 5e-9, 60e-9),
}
GROUPS = testbench.hbt_groups()
UNITS = {name: (f"npn13G2 Nx={nx}", connection, low * reference / count, high * reference / count)
         for name, (connection, reference, low, high) in DRIVES.items() for count, nx in [GROUPS[name]]}
RESISTOR_CURRENT = 2e-6
# Generator quantities and their vectors in the probed top
GENERATOR_OUTPUTS = {"va": "v(xdut.va)", "vr": "v(xdut.vr)", "ve": "v(xdut.ve)", "vbcore": "v(xdut.vbcore)",
                     "vb": "v(vb)", "tap": "v(xdut.tap)", "vptat": "v(vptat)", "icd": "i(v.xdut.vqd)",
                     "iptat": "i(v.xdut.viptat)", "irpt": "i(v.xdut.vrpt)"}
# Ammeters put into the top: each replaces a net on one instance line by a new net behind a zero-volt source
PROBES = (("xcore", 9, "vbcore", "qd_probe", "vqd vbcore qd_probe dc 0"),
          ("xcore", 10, "iptat", "iptat_core", "viptat iptat_core iptat dc 0"),
          ("xrptat", 1, "vr", "vr_rpt", "vrpt vr vr_rpt dc 0"))


def thermal_voltage(kelvin):
    return trim.BOLTZMANN_OVER_Q * np.asarray(kelvin, dtype=float)


# UNIT RUN

def unit_deck():
    """One unit of each HBT group, the Rpt stack and one string unit, over current and temperature."""
    lines = ["* unit devices of the core and the resistors over temperature", *testbench.header_lines(),
             "vstep step 0 dc 0"]
    for name, (device, connection, low, high) in UNITS.items():
        drive = f"b{name} 0 {name} i = {low:.6g} + {high - low:.6g} * v(step)"
        if connection == "diode":
            lines += [drive, f"x{name} {name} {name} 0 0 {device}"]
        else:
            lines += [drive, f"x{name} 0 {name} 0 0 {device}"]
    lines += [f"irpt 0 rpt dc {RESISTOR_CURRENT:g}", "xrpt rpt 0 0 rptat",
              f"iru 0 ru dc {RESISTOR_CURRENT:g}", "xru ru 0 0 rppd w=2u l=2.09u b=0",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vstep 0 1 {1 / (UNIT_STEPS - 1):.6g} temp {BLOCK_TEMPERATURES[0]:g} {BLOCK_TEMPERATURES[-1]:g} 5",
              "wrdata units.txt v(step) " + " ".join(f"v({name})" for name in [*UNITS, "rpt", "ru"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_grid(columns):
    """Temperatures in K and the step of each row of the unit table (steps inner, temperatures outer)."""
    steps = columns["v(step)"]
    count = UNIT_STEPS * len(BLOCK_TEMPERATURES)
    if steps.shape != (count,) or not np.allclose(steps, np.tile(np.linspace(0, 1, UNIT_STEPS), len(BLOCK_TEMPERATURES))):
        raise spice.SpiceError(f"the unit table holds {steps.size} rows, not {count} in sweep order")
    return np.repeat(BLOCK_TEMPERATURES, UNIT_STEPS) + 273.15, steps


def fit_unit(volts, amps, kelvin):
    """is, n, xti and eg of I = is (T/T0)^xti exp((V - eg (1 - T/T0)) / (n VT)), linear in ln I."""
    volts, amps, kelvin = (np.asarray(value, dtype=float) for value in (volts, amps, kelvin))
    if not (volts.shape == amps.shape == kelvin.shape) or volts.size < 8 or np.any(amps <= 0):
        raise spice.SpiceError("a unit fit needs at least 8 points of positive current")
    vt = thermal_voltage(kelvin)
    basis = np.column_stack([np.ones_like(volts), np.log(kelvin / TNOM), volts / vt, -(1 - kelvin / TNOM) / vt])
    (log_is, xti, inverse_n, eg_over_n), *_ = np.linalg.lstsq(basis, np.log(amps), rcond=None)
    if not 0.5 < inverse_n < 2:
        raise spice.SpiceError(f"a unit fit gave an ideality of {1 / inverse_n:.3g}")
    return {"is": float(np.exp(log_is)), "n": float(1 / inverse_n), "xti": float(xti), "eg": float(eg_over_n / inverse_n)}


def unit_current(law, volts, kelvin):
    vt = thermal_voltage(kelvin)
    return law["is"] * (kelvin / TNOM) ** law["xti"] * np.exp((volts - law["eg"] * (1 - kelvin / TNOM)) / (law["n"] * vt))


def saturated_current(law, volts, kelvin):
    """The two terms of Qd's unit, n = 1 and n = 2."""
    one = dict(law["one"], n=1.0)
    two = dict(law["two"], n=2.0)
    return unit_current(one, volts, kelvin) + unit_current(two, volts, kelvin)


def fit_saturated(volts, amps, kelvin):
    """Qd's unit as an n = 1 and an n = 2 term, each with its own is, xti and eg, fitted in ln I."""
    volts, amps, kelvin = (np.asarray(value, dtype=float) for value in (volts, amps, kelvin))
    if not (volts.shape == amps.shape == kelvin.shape) or volts.size < 12 or np.any(amps <= 0):
        raise spice.SpiceError("the saturated fit needs at least 12 points of positive current")

    def law(values):
        return {"one": {"is": float(np.exp(values[0])), "xti": float(values[1]), "eg": float(values[2])},
                "two": {"is": float(np.exp(values[3])), "xti": float(values[4]), "eg": float(values[5])}}

    def residual(values):
        return np.log(saturated_current(law(values), volts, kelvin)) - np.log(amps)

    start = [np.log(1e-19), 4.0, 1.0, np.log(1e-12), 2.0, 1.1]
    result = least_squares(residual, start, x_scale=[10, 1, 0.1, 10, 1, 0.1], max_nfev=2000)
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise spice.SpiceError(f"the saturated fit did not converge (largest error {np.max(np.abs(result.fun)):.3g})")
    return law(result.x)


def fit_resistor(ohms, kelvin):
    """r, tc1 and tc2 of R(T) = r (1 + tc1 dT + tc2 dT^2) about 27 C."""
    ohms, kelvin = np.asarray(ohms, dtype=float), np.asarray(kelvin, dtype=float)
    if ohms.shape != kelvin.shape or ohms.size < 3 or np.any(ohms <= 0):
        raise spice.SpiceError("a resistor fit needs at least three positive values")
    tc2, tc1, r = np.polyfit(kelvin - TNOM, ohms, 2)
    return {"r": float(r), "tc1": float(tc1 / r), "tc2": float(tc2 / r)}


def unit_laws(columns):
    kelvin, steps = unit_grid(columns)
    laws = {}
    for name, (_, connection, low, high) in UNITS.items():
        amps = low + (high - low) * steps
        fit = fit_saturated if connection == "saturated" else fit_unit
        laws[name] = fit(columns[f"v({name})"], amps, kelvin)
    laws["rpt"] = fit_resistor(columns["v(rpt)"] / RESISTOR_CURRENT, kelvin)
    laws["ru"] = fit_resistor(columns["v(ru)"] / RESISTOR_CURRENT, kelvin)
    return laws


# GENERATOR RUN

def probed_top(top):
    """The top with an ammeter on Qd's port, on iptat and on the current into Rpt."""
    lines = top.split("\n")
    for instance, position, net, probe, source in PROBES:
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == instance:
                if words[position] != net:
                    raise spice.SpiceError(f"the top's {instance} has {words[position]} where {net} was expected")
                words[position] = probe
                lines[index] = " ".join(words)
                lines.insert(index + 1, source)
                break
        else:
            raise spice.SpiceError(f"the top has no instance {instance}")
    return "\n".join(lines)


def generator_deck(vdd):
    """The whole top at the nominal code with ammeters at the core's ports, over temperature."""
    lines = ["* the PTAT generator at the nominal code, with its neighbours", *testbench.header_lines(),
             probed_top(spice.top_cell()), *testbench.circuit(vdd, top=False), ".control", "set wr_singlescale",
             "set wr_vecnames", f"dc temp {BLOCK_TEMPERATURES[-1]:g} {BLOCK_TEMPERATURES[0]:g} -5",
             "wrdata generator.txt " + " ".join(GENERATOR_OUTPUTS.values()), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def generator_table(path):
    """The generator sweep's columns under the names of GENERATOR_OUTPUTS."""
    columns = spice.table(path, ["temp-sweep", *GENERATOR_OUTPUTS.values()])
    return {"temp-sweep": columns["temp-sweep"], **{name: columns[vector] for name, vector in GENERATOR_OUTPUTS.items()}}


def fit_line(values, kelvin):
    """Value and slope per K at 27 C of a straight line through the values."""
    slope, value = np.polyfit(np.asarray(kelvin, dtype=float) - TNOM, np.asarray(values, dtype=float), 1)
    return float(value), float(slope)


def generator_parameters(columns, laws):
    """Mirror ratios and offsets of the running circuit, each a line in temperature."""
    celsius = columns["temp-sweep"]
    if celsius.size != BLOCK_TEMPERATURES.size or not np.allclose(np.sort(celsius), BLOCK_TEMPERATURES):
        raise spice.SpiceError("the generator sweep does not hold the block temperatures")
    kelvin = celsius + 273.15
    trim.check_running(celsius, columns["vr"], columns["ve"], "generator sweep")
    i2 = columns["irpt"]
    icd = columns["icd"]
    iq3 = GROUPS["q3"][0] * unit_current(laws["q3"], columns["vbcore"], kelvin)
    result = {}
    for name, values in (("m3", (iq3 + icd) / i2), ("m4", columns["iptat"] / i2),
                         ("vos_ota", columns["va"] - columns["vr"]),
                         ("vos_vb", columns["vb"] - columns["vbcore"]),
                         ("vos_vptat", columns["vptat"] - columns["tap"])):
        result[name], result[f"{name}_tc"] = fit_line(values, kelvin)
    return result


# MODEL CARD

def card_values(laws, measured):
    values = {"tnom": TNOM, "m1": P1_RATIO, **{f"{name}_units": count for name, (count, _) in GROUPS.items()}}
    for name in ("q1", "q2", "q3"):
        for key in ("is", "n", "xti", "eg"):
            values[f"{name}_{key}"] = laws[name][key]
    for term, suffix in (("one", "1"), ("two", "2")):
        for key in ("is", "xti", "eg"):
            values[f"qd_{key}{suffix}"] = laws["qd"][term][key]
    values.update(rpt=laws["rpt"]["r"], rpt_tc1=laws["rpt"]["tc1"], rpt_tc2=laws["rpt"]["tc2"],
                  ru=laws["ru"]["r"], ru_tc1=laws["ru"]["tc1"], ru_tc2=laws["ru"]["tc2"])
    values.update(measured)
    return values


def compile_model(folder, source=SOURCE):
    """The model compiled from source into the run's own folder, so that parallel runs never share a file."""
    osdi = folder / "tsense.osdi"
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise spice.SpiceError("openvaf is not installed") from None
    if done.returncode or not osdi.is_file():
        raise spice.SpiceError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-300:]}")
    return osdi


def model_header(values, osdi):
    """Lines that load the compiled model and wrap it as the subcircuit tsense of the top."""
    card = " ".join(f"{name}={value:.10g}" for name, value in values.items())
    pins = " ".join(testbench.PINS)
    return [".control", f"pre_osdi {osdi}", ".endc", f".model tsense_card tsense ({card})",
            f".subckt tsense vdd vss {pins} vb vptat", f"nmodel vdd vss {pins} vb vptat vr ve tsense_card",
            ".ends tsense", ".option method=gear reltol=1e-4", ".temp 27"]


# SWEEPS AND AGREEMENT

def sweep_readings(folder, vdd, coefficients, codes, header, what):
    """Readings of the 1 C sweep at each code, from the hot end, the cold end as the fallback."""
    for attempt, sweep in enumerate(SWEEPS):
        control = []
        for code in codes:
            control += [*testbench.set_code(code), sweep, f"wrdata {what}_{code}.txt " + " ".join(trim.OUTPUTS)]
        try:
            spice.run(trim.deck(f"1 C sweeps of the {what}", vdd, control, header=header), folder,
                      f"{what}_sweeps{attempt}")
            return {code: sweep_table(folder / f"{what}_{code}.txt", coefficients) for code in codes}
        except spice.SpiceError as error:
            if attempt == len(SWEEPS) - 1:
                raise
            trim.note(f"{error}; the {what} sweeps again from the other end")


def sweep_table(path, coefficients):
    """{temperature: reading} of a 1 C sweep from -20 to 85 C, each point checked."""
    columns = spice.table(path, ["temp-sweep", *trim.OUTPUTS])
    celsius = columns["temp-sweep"]
    if celsius.size != 106 or not np.allclose(np.sort(celsius), np.arange(-20.0, 86.0)):
        raise spice.SpiceError(f"{path} does not hold -20 to 85 C in 1 C steps")
    trim.check_running(celsius, columns["v(xdut.vr)"], columns["v(xdut.ve)"], str(path))
    values = reading.temperature(columns["v(vb)"], columns["v(vptat)"], coefficients)
    return dict(zip(np.round(celsius).astype(int).tolist(), np.atleast_1d(values).tolist()))


def agreement(model, transistors):
    """The largest |model - transistors| over every code and temperature both hold, with its code and temperature."""
    if set(model) != set(transistors) or not model:
        raise spice.SpiceError("the model and the transistors were swept at different codes")
    worst = None
    for code in model:
        if set(model[code]) != set(transistors[code]):
            raise spice.SpiceError(f"the sweeps at code {code} hold different temperatures")
        for celsius in model[code]:
            difference = abs(model[code][celsius] - transistors[code][celsius])
            if not np.isfinite(difference):
                raise spice.SpiceError(f"a reading at code {code}, {celsius} C is not finite")
            if worst is None or difference > worst[0]:
                worst = (difference, code, celsius)
    return worst


def trimmed_error(sweep):
    return reading.worst_error(list(sweep.values()), list(sweep))[0]


def main():
    vdd = testbench.supply()
    coefficients = reading.load_coefficients()
    folder = spice.environment_folder()

    spice.run(unit_deck(), folder, "units")
    laws = unit_laws(spice.table(folder / "units.txt", ["v(step)", *[f"v({name})" for name in [*UNITS, "rpt", "ru"]]]))
    spice.run(generator_deck(vdd), folder, "generator")
    measured = generator_parameters(generator_table(folder / "generator.txt"), laws)
    values = card_values(laws, measured)
    header = model_header(values, compile_model(folder))
    (folder / "tsense_card.txt").write_text("".join(f"{name} = {value:.10g}\n" for name, value in values.items()))

    # TRIM AND SWEEPS
    # Both run the same search; the readings are compared at the nominal code and at the transistors' trim code,
    # so an error that the trim would hide still shows in the nominal sweep.
    _, model_code = trim.search(folder / "model", vdd, coefficients, header=header)
    _, code = trim.search(folder / "transistors", vdd, coefficients)
    codes = sorted({0, code})
    model = sweep_readings(folder, vdd, coefficients, sorted({*codes, model_code}), header, "model")
    transistors = sweep_readings(folder, vdd, coefficients, codes, None, "transistors")
    worst, worst_code, worst_celsius = agreement({code: model[code] for code in codes}, transistors)

    figures = {"agreement_c": worst, "agreement_code": worst_code, "agreement_at_c": worst_celsius,
               "trim_code": code, "model_trim_code": model_code,
               "trimmed_error_c": trimmed_error(transistors[code]), "model_trimmed_error_c": trimmed_error(model[model_code]),
               "untrimmed_error_max_c": trimmed_error(transistors[0]), "model_untrimmed_error_max_c": trimmed_error(model[0])}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, reading.ReadingError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
