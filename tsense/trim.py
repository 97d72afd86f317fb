import numpy as np

from .reading import ReadingError

CODES = range(-64, 64)
TRIM_CELSIUS = 27.0
TRIM_STEP = 0.17  # C per code, typical; the reading rises with the code
SWING = 8  # codes that one step of a walk may move the tap


def pins(code):
    """trim6 .. trim0 of a two's complement code, as 0 or 1."""
    if code not in CODES:
        raise ReadingError(f"trim code {code} is outside -64 to 63")
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def code_of_pins(levels):
    """The two's complement code of trim6 .. trim0 given as 0 or 1."""
    if len(levels) != 7 or any(level not in (0, 1) for level in levels):
        raise ReadingError(f"pin levels {levels} are not seven bits")
    value = int("".join(str(level) for level in levels), 2)
    return value - 128 if value >= 64 else value


def gray_codes():
    """Every code once, ordered so that neighbours differ in one pin (the reflected Gray code of the pins)."""
    return [code_of_pins([((step ^ (step >> 1)) >> bit) & 1 for bit in range(6, -1, -1)]) for step in range(len(CODES))]


def best_code(readings, target=TRIM_CELSIUS):
    """The code whose reading is closest to the trim temperature; readings maps code to reading.

    A tie goes to the code nearer the nominal one, so the choice never depends on the order of the map."""
    if not readings:
        raise ReadingError("no readings to trim from")
    for code, value in readings.items():
        pins(code)
        if not np.isfinite(value):
            raise ReadingError(f"the reading at code {code} is not finite")
    return min(readings, key=lambda code: (abs(readings[code] - target), abs(code), code))


def span_and_step(readings):
    """Reach up and down from code 0 (the smaller of the two) and the largest step between neighbouring codes."""
    codes = sorted(readings)
    if codes != list(CODES):
        raise ReadingError("the trim range needs a reading at each of the 128 codes")
    values = np.array([readings[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ReadingError("a reading of the trim range is not finite")
    nominal = values[codes.index(0)]
    span = min(abs(values.max() - nominal), abs(nominal - values.min()))
    if not (np.all(np.diff(values) > 0) or np.all(np.diff(values) < 0)):
        raise ReadingError("the reading is not monotonic in the code")
    return float(span), float(np.max(np.abs(np.diff(values))))


def predict(readings, target=TRIM_CELSIUS):
    """The code expected to read closest to the target, reached from the closest code read so far. The slope is
    fitted where two codes or more were read and is the typical step otherwise."""
    nearest = best_code(readings, target)
    slope = TRIM_STEP
    if len(readings) > 1:
        codes = sorted(readings)
        slope = float(np.polyfit(codes, [readings[code] for code in codes], 1)[0])
    if not np.isfinite(slope) or abs(slope) < TRIM_STEP / 10:
        raise ReadingError(f"the readings change by {slope:.3g} C a code, too little to trim")
    center = nearest + int(round((target - readings[nearest]) / slope))
    return min(max(center, CODES[0]), CODES[-1])


def walk(codes):
    """Every code given, in reflected Gray order, as runs of codes in which each step moves the tap by SWING codes
    at most. Each step changes one pin, taking the pin that leaves the code nearest the next one asked for. Where
    that way holds a longer step, the next code is reached in one step of several pins if it lies within SWING
    codes (across code 0, say), and otherwise a new run starts at it."""
    if not codes:
        raise ReadingError("no codes to walk through")
    for code in codes:
        pins(code)
    rank = {code: step for step, code in enumerate(gray_codes())}
    ordered = sorted(set(codes), key=rank.__getitem__)
    runs = [ordered[:1]]
    for code in ordered[1:]:
        levels, wanted, way = pins(runs[-1][-1]), pins(code), []
        while levels != wanted:
            changes = [levels[:index] + [wanted[index]] + levels[index + 1:]
                       for index in reversed(range(len(levels))) if levels[index] != wanted[index]]
            levels = min(changes, key=lambda change: abs(code_of_pins(change) - code))
            way.append(code_of_pins(levels))
        if all(abs(after - before) <= SWING for before, after in zip([runs[-1][-1], *way], way)):
            runs[-1] += way
        elif abs(code - runs[-1][-1]) <= SWING:
            runs[-1].append(code)
        else:
            runs.append([code])
    return runs


def window(center, half_width=2):
    """The codes to try around an estimate, clipped to the code range."""
    low = max(CODES[0], center - half_width)
    high = min(CODES[-1], center + half_width)
    return list(range(low, high + 1))


def bracketed(readings, target=TRIM_CELSIUS):
    """Whether the tried codes hold the closest one: the target lies inside their readings, or an end code was tried
    on the side the target lies beyond."""
    codes = sorted(readings)
    first, last = readings[codes[0]], readings[codes[-1]]
    rising = last >= first
    low_side = target <= first if rising else target >= first
    high_side = target >= last if rising else target <= last
    if low_side and codes[0] != CODES[0]:
        return False
    if high_side and codes[-1] != CODES[-1]:
        return False
    return True
