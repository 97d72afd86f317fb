import math
import sys

import numpy as np

from tsense import reading, spice, testbench
from tsense.trim import CODES, TRIM_CELSIUS, best_code, bracketed, estimate, gray_codes, window

BOLTZMANN_OVER_Q = 8.617333e-5
OUTPUTS = ["v(vb)", "v(vptat)", "v(xdut.vr)", "v(xdut.ve)"]
# From the hot end first, where the first operating point converges fastest (45 s for both sweeps against 69 s
# from -20 C). A first point can fail at either end in a mismatch sample, so the other end is the fallback.
TEMPERATURE_SWEEPS = ("dc temp 85 -20 -5", "dc temp -20 85 5")
ANCHORS = (CODES[0], 0, CODES[-1])
SEARCHES = 4


def deck(title, vdd, control, gray=False, header=None):
    """A trim deck on the transistors, or on what the header lines hold instead (the model)."""
    lines = [f"* {title}", *(testbench.header_lines() if header is None else header), *testbench.circuit(vdd, gray, top=header is None), "",
             ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ptat_volts(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + 273.15) * math.log(8)


def check_running(celsius, vr, ve, what):
    """The zero-current state gives no voltage across the PTAT resistor; the running one gives (kT/q) ln 8."""
    share = (np.asarray(vr) - np.asarray(ve)) / ptat_volts(celsius)
    bad = np.nonzero(np.abs(share - 1) > 0.1)[0]
    if bad.size:
        raise spice.SpiceError(f"{what}: the PTAT generator is not running at point {int(bad[0])} "
                               f"(PTAT resistor voltage {float(share[bad[0]]):.3f} of (kT/q) ln 8)")


def code_lines(codes):
    """One operating point per code at 27 C, each from scratch.

    A .nodeset of every node from the code-0 solution cut the Newton iterations from about 470 to 37 on the
    schematic, but each iteration took nine times as long, and on the extracted core every point fell back to gmin
    stepping, so the points start from scratch."""
    lines = [f"option temp={TRIM_CELSIUS}"]
    for code in codes:
        lines += [*testbench.set_code(code), f"dc vcode {code} {code} 1",
                  f"echo code {code} " + " ".join(f"$&{name}" for name in OUTPUTS)]
    return lines


def code_readings(output, coefficients, codes):
    """The reading at 27 C of each code asked for, from the echoed outputs, each point checked."""
    rows = spice.tagged_rows(output, "code", 1 + len(OUTPUTS))
    found = [int(round(code)) for code in rows[:, 0]]
    if found != list(codes):
        raise spice.SpiceError(f"the run printed codes {found}, not {list(codes)}")
    check_running(np.full(len(found), TRIM_CELSIUS), rows[:, 3], rows[:, 4], "codes at 27 C")
    values = reading.temperature(rows[:, 1], rows[:, 2], coefficients)
    return dict(zip(found, (float(value) for value in np.atleast_1d(values))))


def note(text):
    print(f"note: {text}", file=sys.stderr)


def run_codes(folder, vdd, coefficients, codes, name, fallback=True, header=None):
    """The readings of the codes in one session; where any point fails, the codes from a Gray-order sweep.

    A point that fails to converge ends in ngspice's transient operating point, which can be a false state, and the
    next points start from there (seen at slow_cold in one sample of 100, where code 10 failed alone from zero as
    well). The sweep reaches every code from its neighbour instead."""
    title = f"reading at 27 C at codes {codes[0]} to {codes[-1]}"
    try:
        output = spice.run(deck(title, vdd, code_lines(codes), header=header), folder, name)
        return code_readings(output, coefficients, codes)
    except spice.SpiceError as error:
        if not fallback:
            raise
        note(f"{error}; the codes again from a Gray-order sweep")
    readings = sweep_codes(folder, vdd, coefficients, f"{name}_gray", header)
    return {code: readings[code] for code in codes}


def gray_readings(folder, name, coefficients):
    """The reading at 27 C of every code from a Gray-order sweep table, each point checked."""
    columns = spice.table(folder / f"{name}.txt", ["v-sweep", *OUTPUTS])
    steps = columns["v-sweep"]
    if steps.shape != (len(CODES),) or not np.allclose(steps, np.arange(len(CODES))):
        raise spice.SpiceError(f"the {name} sweep holds steps {steps[:3]}..., not 0 to {len(CODES) - 1}")
    check_running(np.full(len(steps), TRIM_CELSIUS), columns["v(xdut.vr)"], columns["v(xdut.ve)"], f"{name} sweep")
    values = reading.temperature(columns["v(vb)"], columns["v(vptat)"], coefficients)
    return dict(zip(gray_codes(), (float(value) for value in values)))


def sweep_codes(folder, vdd, coefficients, name, header=None):
    """Every code in one DC sweep, each point from the last. The codes go in Gray order, since a step that changed
    four pins at once sent Newton so far off at fast_hot that gmin and source stepping failed from there."""
    control = [f"option temp={TRIM_CELSIUS}", f"dc vstep 0 {len(CODES) - 1} 1", f"wrdata {name}.txt " + " ".join(OUTPUTS)]
    spice.run(deck("reading at 27 C at every code in Gray order", vdd, control, gray=True, header=header), folder, name)
    return gray_readings(folder, name, coefficients)


def search(folder, vdd, coefficients, header=None):
    """The one-point trim: the code 0 and end readings give an estimate, and a window around it is tried until the
    tried codes hold the one closest to 27 C."""
    readings = run_codes(folder, vdd, coefficients, list(ANCHORS), "anchors", header=header)
    center = estimate(readings)
    for attempt in range(SEARCHES):
        codes = [code for code in window(center) if code not in readings]
        if codes:
            readings |= run_codes(folder, vdd, coefficients, codes, f"window{attempt}", header=header)
        near = {code: readings[code] for code in window(center)}
        if bracketed(near):
            return readings, best_code(near)
        center = best_code(readings)
    raise spice.SpiceError(f"no window of codes brackets {TRIM_CELSIUS:g} C after {SEARCHES} tries")


def sweep_errors(folder, name, coefficients, at_27):
    """The largest |reading - temperature| of a temperature sweep, with the 27 C point added."""
    columns = spice.table(folder / f"{name}.txt", ["temp-sweep", *OUTPUTS])
    celsius = columns["temp-sweep"]
    for end in (-20.0, 85.0):
        if not np.any(np.isclose(celsius, end, atol=1e-6)):
            raise spice.SpiceError(f"the {name} sweep does not reach {end:g} C")
    check_running(celsius, columns["v(xdut.vr)"], columns["v(xdut.ve)"], f"{name} sweep")
    readings = reading.temperature(columns["v(vb)"], columns["v(vptat)"], coefficients)
    return reading.worst_error(np.append(readings, at_27), np.append(celsius, TRIM_CELSIUS))[0]


def figures(folder, coefficients, readings, code):
    return {
        "trim_code": code,
        "trimmed_error_c": sweep_errors(folder, "trimmed", coefficients, readings[code]),
        "untrimmed_error_c": readings[0] - TRIM_CELSIUS,
        "untrimmed_error_max_c": sweep_errors(folder, "nominal", coefficients, readings[0]),
    }


def main():
    vdd = testbench.supply()
    coefficients = reading.load_coefficients()
    folder = spice.environment_folder()
    readings, code = search(folder, vdd, coefficients)
    for attempt, sweep in enumerate(TEMPERATURE_SWEEPS):
        control = [*testbench.set_code(code), sweep, "wrdata trimmed.txt " + " ".join(OUTPUTS),
                   *testbench.set_code(0), sweep, "wrdata nominal.txt " + " ".join(OUTPUTS)]
        try:
            spice.run(deck("temperature sweeps at the trimmed and the nominal code", vdd, control), folder,
                      f"sweeps{attempt}")
            result = figures(folder, coefficients, readings, code)
            break
        except spice.SpiceError as error:
            if attempt == len(TEMPERATURE_SWEEPS) - 1:
                raise
            note(f"{error}; the sweeps again from the other end")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, reading.ReadingError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
