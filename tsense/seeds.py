import statistics
import sys

from . import records
from .crossings import limits
from .spice import ROOT, SpiceError

CORNERS = ["slow_cold", "fast_hot"]
SAMPLES = 100
ROWS = {"trimmed_error": "after", "untrimmed_error": "before", "untrimmed_error_stretch": "before"}
OUT = "build/signoff/seeds"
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


def main(arguments):
    cores = int(arguments[0]) if arguments else 6
    path = records.simulate(["signoff/tsense.toml", "trim", "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
                             "-j", str(cores)], OUT)
    result = summary(path, limits())
    records.write_table(NOTE, table(result))
    for line in table(result):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SpiceError as error:
        print(f"seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
