import math
import sys

import numpy as np

from tsense import reading, spice, testbench
from tsense.trim import CODES, TRIM_CELSIUS, best_code, bracketed, gray_codes, predict, walk, window

BOLTZMANN_OVER_Q = 8.617333e-5
OUTPUTS = ["v(vb)", "v(vptat)", "v(xdut.vr)", "v(xdut.ve)"]
# Each temperature sweep runs as two DC sweeps from the middle, 25 to 85 C and 20 to -20 C, and the bench joins
# their tables. A DC sweep's first point is a fresh operating point: ngspice runs a plain Newton iteration there from
# the junctions' initial voltages, which meets a NaN in an npn13G2's self-heating limiter, and gmin stepping then
# decides the point. From -20 C or 85 C that stepping crawled past 8 minutes in some mismatch samples (slow_cold
# sample 8 at code -6 from -20 C on Sparse, sample 20081 of ss_hbt_bcs_cold and both ff_wcs crossings from 85 C),
# and KLU failed the point from -20 C in 6 of 65 sweeps. From the middle, Sparse converged in all six of those cases;
# KLU failed 12 of 66 sweeps of a whole CI run from the middle, most at the second half's first point. So Sparse
# runs first and KLU second, and a deck that gives no readings within SWEEP_MINUTES counts as failed. The last try
# is the whole sweep from -20 C, inside the sign-off's 30 minutes for the whole bench.
HALVES = ("dc temp 25 85 5", "dc temp 20 -20 -5")
TEMPERATURE_SWEEPS = ((HALVES, "sparse"), (HALVES, "klu"), (("dc temp -20 85 5",), "sparse"))
SWEEP_CELSIUS = np.arange(-20.0, 85.0 + 1.0, 5.0)
SWEEP_MINUTES = 8
SEARCHES = 4


def deck(title, vdd, control, gray=False, header=None, path=None, solver="sparse"):
    """A trim deck on the transistors, or on what the header lines hold instead (the model), on one linear solver."""
    # On the transistors the first plain Newton step of a fresh point meets a NaN in the self-heating limiter of an
    # npn13G2 and never converges, so the operating-point routine skips its 100 plain iterations and starts gmin
    # stepping at once: an op at slow_cold, -20 C, in 19 s against 49 s. A DC sweep's first point still runs its own
    # plain iteration (itl2) before that routine, so there it saves less (13.4 s against 15.1 s at 25 C)
    options = [f".option {solver}", *([".option noopiter"] if header is None else [])]
    lines = [f"* {title}", *(testbench.header_lines() if header is None else header), *options,
             *testbench.circuit(vdd, gray, top=header is None, path=path), "",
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


def path_readings(folder, name, coefficients, path, first=0):
    """The reading at 27 C of each code of a stepped sweep table whose steps from the first held the codes of the path
    in turn, each point checked. A code met twice keeps its first reading."""
    columns = spice.table(folder / f"{name}.txt", ["v-sweep", *OUTPUTS])
    steps = columns["v-sweep"]
    last = first + len(path) - 1
    if steps.shape != (len(path),) or not np.allclose(steps, np.arange(first, last + 1)):
        raise spice.SpiceError(f"the {name} sweep holds steps {steps[:3]}..., not {first} to {last}")
    check_running(np.full(len(steps), TRIM_CELSIUS), columns["v(xdut.vr)"], columns["v(xdut.ve)"], f"{name} sweep")
    values = np.atleast_1d(reading.temperature(columns["v(vb)"], columns["v(vptat)"], coefficients))
    readings = {}
    for code, value in zip(path, values):
        readings.setdefault(code, float(value))
    return readings


def gray_readings(folder, name, coefficients):
    """The reading at 27 C of every code from a Gray-order sweep table, each point checked."""
    return path_readings(folder, name, coefficients, gray_codes())


def sweep_codes(folder, vdd, coefficients, name, header=None):
    """Every code in one DC sweep, each point from the last. The codes go in Gray order, since a step that changed
    four pins at once sent Newton so far off at fast_hot that gmin and source stepping failed from there."""
    control = [f"option temp={TRIM_CELSIUS}", f"dc vstep 0 {len(CODES) - 1} 1", f"wrdata {name}.txt " + " ".join(OUTPUTS)]
    spice.run(deck("reading at 27 C at every code in Gray order", vdd, control, gray=True, header=header), folder, name)
    return gray_readings(folder, name, coefficients)


def walk_codes(folder, vdd, coefficients, codes, name, header=None):
    """The readings of the codes from DC sweeps along a walk through them; where any fails, from a Gray-order sweep.

    Each run of the walk is one DC sweep, whose first point starts from scratch (about 1200 Newton iterations with
    gmin stepping, 11 s at tt). Each later point starts from the one before, one pin and at most SWING codes away,
    and takes some 25 iterations. A step across code 0 changes several pins at once but moves the tap by a few
    codes. Longer steps are left out, since they can fall back to gmin stepping or stall in ngspice's transient
    operating point, and a new run starts instead."""
    runs = walk(codes)
    path = [code for run in runs for code in run]
    control, first = [f"option temp={TRIM_CELSIUS}"], 0
    for index, run in enumerate(runs):
        control += [f"dc vstep {first} {first + len(run) - 1} 1", f"wrdata {name}_{index}.txt " + " ".join(OUTPUTS)]
        first += len(run)
    title = f"reading at 27 C along {len(runs)} walks through {len(path)} codes"
    try:
        spice.run(deck(title, vdd, control, header=header, path=path), folder, name)
        readings, first = {}, 0
        for index, run in enumerate(runs):
            readings = path_readings(folder, f"{name}_{index}", coefficients, run, first) | readings
            first += len(run)
    except spice.SpiceError as error:
        note(f"{error}; the codes again from a Gray-order sweep")
        readings = sweep_codes(folder, vdd, coefficients, f"{name}_gray", header)
    return {code: readings[code] for code in codes}


def search(folder, vdd, coefficients, header=None, guess=None):
    """The one-point trim. The code that should read 27 C is predicted from code 0 and the typical step, and the
    window of codes around it is read along one walk and moved until it brackets 27 C.

    The guess is the reading of code 0 at 27 C interpolated from the nominal sweep, and the first walk then starts at
    code 0, so that reading still comes from scratch. Without a guess, code 0 is read from a fresh operating point
    first."""
    readings = {}
    if guess is None:
        readings = run_codes(folder, vdd, coefficients, [0], "nominal_code", header=header)
        guess = readings[0]
    center = predict({0: guess})
    for attempt in range(SEARCHES):
        codes = [code for code in (0, *window(center)) if code not in readings]
        if codes:
            readings |= walk_codes(folder, vdd, coefficients, codes, f"window{attempt}", header)
        near = {code: readings[code] for code in window(center)}
        if bracketed(near):
            return readings, best_code(near)
        center = predict(readings)
    raise spice.SpiceError(f"no window of codes brackets {TRIM_CELSIUS:g} C after {SEARCHES} tries")


def sweep_readings(folder, name, coefficients):
    """The temperatures and readings of a temperature sweep table, checked for both ends and the running state."""
    columns = spice.table(folder / f"{name}.txt", ["temp-sweep", *OUTPUTS])
    celsius = columns["temp-sweep"]
    for end in (-20.0, 85.0):
        if not np.any(np.isclose(celsius, end, atol=1e-6)):
            raise spice.SpiceError(f"the {name} sweep does not reach {end:g} C")
    check_running(celsius, columns["v(xdut.vr)"], columns["v(xdut.ve)"], f"{name} sweep")
    return celsius, reading.temperature(columns["v(vb)"], columns["v(vptat)"], coefficients)


def sweep_errors(folder, name, coefficients, at_27):
    """The largest |reading - temperature| of a temperature sweep, with the 27 C point added."""
    celsius, readings = sweep_readings(folder, name, coefficients)
    return reading.worst_error(np.append(readings, at_27), np.append(celsius, TRIM_CELSIUS))[0]


def join_sweeps(folder, name, parts):
    """The tables of the parts of a temperature sweep as one table in temperature order, written as {name}.txt with
    the same columns; the parts must give each 5 C step from -20 to 85 C once."""
    header, rows = None, []
    for part in range(parts):
        path = folder / f"{name}_{part}.txt"
        columns = spice.table(path, ["temp-sweep", *OUTPUTS])
        header = " ".join(f"{column:<17}" for column in columns)
        rows += list(zip(*columns.values()))
    rows.sort(key=lambda row: row[0])
    celsius = np.array([row[0] for row in rows])
    if celsius.shape != SWEEP_CELSIUS.shape or not np.allclose(celsius, SWEEP_CELSIUS, atol=1e-6):
        raise spice.SpiceError(f"the parts of the {name} sweep hold {celsius.size} temperatures, not each 5 C step "
                               f"from -20 to 85 C once")
    lines = [f" {header}", *(" " + " ".join(f"{value: .10e}" for value in row) for row in rows)]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def temperature_sweep(folder, vdd, coefficients, code, name):
    """The temperatures and readings of a sweep at one code, from the middle on Sparse, then on KLU, then as one
    sweep from -20 C, each try where the one before failed."""
    for attempt, (sweeps, solver) in enumerate(TEMPERATURE_SWEEPS):
        control = testbench.set_code(code)
        for part, sweep in enumerate(sweeps):
            control += [sweep, f"wrdata {name}_{part}.txt " + " ".join(OUTPUTS)]
            (folder / f"{name}_{part}.txt").unlink(missing_ok=True)
        try:
            spice.run(deck(f"temperature sweep at code {code}", vdd, control, solver=solver), folder,
                      f"{name}{attempt}", minutes=SWEEP_MINUTES)
            join_sweeps(folder, name, len(sweeps))
            return sweep_readings(folder, name, coefficients)
        except spice.SpiceError as error:
            if attempt == len(TEMPERATURE_SWEEPS) - 1:
                raise
            again, on = TEMPERATURE_SWEEPS[attempt + 1]
            note(f"{error}; the {name} sweep again as {' and '.join(again)} on {on}")


def sweep_name(code):
    """The sweep that holds the readings at a trimmed code: the nominal sweep itself at code 0."""
    return "trimmed" if code != 0 else "nominal"


def figures(folder, coefficients, readings, code, trimmed="trimmed"):
    return {
        "trim_code": code,
        "trimmed_error_c": sweep_errors(folder, trimmed, coefficients, readings[code]),
        "untrimmed_error_c": readings[0] - TRIM_CELSIUS,
        "untrimmed_error_max_c": sweep_errors(folder, "nominal", coefficients, readings[0]),
    }


def main():
    vdd = testbench.supply()
    coefficients = reading.load_coefficients()
    folder = spice.environment_folder()

    # NOMINAL SWEEP AND SEARCH
    celsius, nominal = temperature_sweep(folder, vdd, coefficients, 0, "nominal")
    order = np.argsort(celsius)
    guess = float(np.interp(TRIM_CELSIUS, celsius[order], nominal[order]))
    readings, code = search(folder, vdd, coefficients, guess=guess)

    # TRIMMED SWEEP
    # At code 0 it would repeat the nominal sweep point for point
    if code != 0:
        temperature_sweep(folder, vdd, coefficients, code, "trimmed")
    result = figures(folder, coefficients, readings, code, sweep_name(code))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, reading.ReadingError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
