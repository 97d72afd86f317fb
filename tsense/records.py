import csv
import os
import subprocess
from pathlib import Path

from .spice import ROOT, SpiceError

BEGIN, END = ".. TABLE FROM THE RUN", ".. END OF TABLE"


def simulate(arguments, out):
    """One signoff sim run, outside CI; its values table."""
    command = ["signoff", "sim", *arguments, "--out", out]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise SpiceError(f"signoff sim exited with {done.returncode}")
    return ROOT / out / "spec" / "values.csv"


def values(path, rows):
    """(row, where, value) of every line of a values table, each row one of those named."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise SpiceError(f"no values: {error}") from None
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SpiceError(f"{path} is not a values table")
    found = []
    for line in lines:
        if line["row"] not in rows or not line["where"].split():
            raise SpiceError(f"{path}: an unknown row or an empty place: {line['row']} at {line['where']}")
        try:
            found.append((line["row"], line["where"], float(line["value"])))
        except ValueError:
            raise SpiceError(f"{path}: {line['row']} at {line['where']} is not a number") from None
    return found


def write_table(note, table, begin=BEGIN, end=END):
    """Put the table lines between the two markers of a note."""
    text = Path(note).read_text().split("\n")
    try:
        start, stop = text.index(begin), text.index(end)
    except ValueError:
        raise SpiceError(f"{note} has no '{begin}' and '{end}' lines") from None
    if stop < start:
        raise SpiceError(f"{note} has '{end}' before '{begin}'")
    Path(note).write_text("\n".join([*text[:start + 1], "", *table, "", *text[stop:]]))


def cpu_minutes():
    """CPU time of this process and of every run it has waited for, in minutes."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60
