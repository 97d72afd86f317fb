import statistics
import sys

from . import records
from .crossings import limits
from .spice import ROOT, SpiceError

# The two crossings of the passives against the HBT, where the untrimmed shifts of both add. The samples take another
# draw than the sign-off's, whose ten repeat at every corner.
CORNERS = ["ss_hbt_bcs_cold", "ff_hbt_wcs_hot"]
SAMPLE_CONFIG = "benches/crossings.toml"
NOMINAL_CONFIG = "signoff/crossed.toml"
SAMPLES = 100
SEED = 2
ROWS = {"trimmed_error": "after", "untrimmed_error": "before", "untrimmed_error_stretch": "before"}
OUT = "build/signoff/seeds"
NOMINAL_OUT = "build/signoff/seeds-nominal"
NOTE = ROOT / "doc" / "trim_seeds.rst"


def summary(path, bounds):
    """{(row, corner): (count, mean, sigma, worst)} over the mismatch samples; worst is the value of largest size."""
    groups = {}
    for row, where, value in records.values(path, bounds):
        words = where.split()
        if row not in ROWS or "sample" not in words:
            continue
        groups.setdefault((row, words[0]), []).append(value)
    if not groups:
        raise SpiceError(f"{path} holds no sampled value of {', '.join(ROWS)}")
    result = {}
    for key, numbers in groups.items():
        if len(numbers) < 2:
            raise SpiceError(f"{key[0]} at {key[1]} has {len(numbers)} sample")
        result[key] = (len(numbers), statistics.fmean(numbers), statistics.stdev(numbers), max(numbers, key=abs))
    return result


def table(result):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Trim", "     - Corner", "     - Samples",
             "     - Mean (C)", "     - Sigma (C)", "     - Worst (C)"]
    for (row, corner), (count, mean, sigma, worst) in sorted(result.items(), key=lambda item: (list(ROWS).index(item[0][0]), item[0][1])):
        lines += [f"   * - {row}", f"     - {ROWS[row]}", f"     - {corner}", f"     - {count}", f"     - {mean:.3f}",
                  f"     - {sigma:.3f}", f"     - {worst:.3f}"]
    return lines


def nominal(path, corners):
    """{corner: untrimmed error at 27 C} of a run at nominal matching."""
    found = {}
    for row, where, value in records.values(path, {"untrimmed_error": None, "trimmed_error": None, "trim_span": None,
                                                     "trim_step": None}):
        if row == "untrimmed_error":
            if where in found:
                raise SpiceError(f"{path}: two untrimmed errors at {where}")
            found[where] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise SpiceError(f"{path} holds no untrimmed error at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def margins(result, nominals):
    """{corner: (nominal, sigma, nominal plus four sigma)} of the untrimmed error."""
    found = {}
    for corner, value in nominals.items():
        if ("untrimmed_error", corner) not in result:
            raise SpiceError(f"no sampled untrimmed error at {corner}")
        count, mean, sigma, worst = result[("untrimmed_error", corner)]
        found[corner] = (value, sigma, abs(value) + 4 * sigma)
    return found


def margin_table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Untrimmed at 27 C, nominal matching (C)",
             "     - Sigma of the samples (C)", "     - Nominal plus 4 sigma (C)"]
    for corner, (value, sigma, reach) in found.items():
        lines += [f"   * - {corner}", f"     - {value:+.3f}", f"     - {sigma:.3f}", f"     - {reach:.2f}"]
    return lines


def main(arguments):
    cores = int(arguments[0]) if arguments else 6
    fixed = records.simulate([NOMINAL_CONFIG, "trim", "--corner", ",".join(CORNERS), "-j", str(min(cores, 2))],
                             NOMINAL_OUT)
    path = records.simulate([SAMPLE_CONFIG, "trim", "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
                             "--seed", str(SEED), "-j", str(cores)], OUT)
    result = summary(path, limits())
    lines = [*table(result), "", *margin_table(margins(result, nominal(fixed, CORNERS)))]
    records.write_table(NOTE, lines)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SpiceError as error:
        print(f"seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
