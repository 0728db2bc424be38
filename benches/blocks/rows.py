"""Hold each block bench's printed figures to its rows.

Usage: rows.py ROWS LOG...

A log's bench is its file name without .log. Each row of that bench takes the last
"FIGURE = VALUE" line of the log. A missed row, a missing or unreadable figure, a bench
with no rows and an unreadable row all fail.
"""
import math
import pathlib
import re
import sys


class RowError(ValueError):
    """A rows file or log that cannot be judged."""


def read_rows(text):
    """[(bench, figure, low, high, source)] of a rows file; None for an open side."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 4)
        if len(fields) < 5:
            raise RowError(f"row {number} is short: {line}")
        bench, figure, low, high, source = fields
        try:
            bounds = [None if value == "-" else float(value) for value in (low, high)]
        except ValueError as error:
            raise RowError(f"row {number} has an unreadable bound: {line}") from error
        if bounds == [None, None]:
            raise RowError(f"row {number} bounds nothing: {line}")
        rows.append((bench, figure, bounds[0], bounds[1], source))
    return rows


def figure_value(log, figure):
    """The last value printed as "figure = value" in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RowError(f"{figure} is not printed")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise RowError(f"{figure} = {found[-1]} is not a number") from error
    if not math.isfinite(value):
        raise RowError(f"{figure} = {found[-1]}")
    return value


def judge(rows, logs):
    """Lines of the verdict and whether every row of every log was met."""
    lines, passed = [], True
    for path, log in logs.items():
        bench = pathlib.Path(path).name.removesuffix(".log")
        own = [row for row in rows if row[0] == bench]
        if not own:
            lines.append(f"{bench}: no rows")
            passed = False
        for _, figure, low, high, source in own:
            try:
                value = figure_value(log, figure)
            except RowError as error:
                lines.append(f"{bench}: {error} ({source})")
                passed = False
                continue
            met = (low is None or value >= low) and (high is None or value <= high)
            bound = " and ".join(text for text in (low is not None and f"at least {low:g}",
                                                   high is not None and f"at most {high:g}") if text)
            lines.append(f"{bench} {figure} = {value:.6g}, {bound} ({source}): {'met' if met else 'MISSED'}")
            passed = passed and met
    return lines, passed


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        rows = read_rows(pathlib.Path(arguments[0]).read_text())
        logs = {path: pathlib.Path(path).read_text() for path in arguments[1:]}
    except (OSError, RowError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    lines, passed = judge(rows, logs)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
