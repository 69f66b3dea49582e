"""Readers of ngspice output: wrdata tables and figures printed to the log."""

import math
import re
from pathlib import Path

import numpy as np

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
_FIGURE = re.compile(r"\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*")
_FAILURE = re.compile(
    r"^\s*error\b|error:|timestep too small|singular matrix|simulation\(s\) aborted",
    re.IGNORECASE,
)


def _number(field, where):
    if _NUMBER.fullmatch(field):
        value = float(field)
        if math.isfinite(value):
            return value
        raise ValueError(f"{where}: '{field}' is out of range")
    if _NOT_FINITE.fullmatch(field):
        raise ValueError(f"{where}: '{field}' is not a finite number")
    raise ValueError(f"{where}: '{field}' is not a number")


def _name_list(names):
    if isinstance(names, str):
        return [names]
    return list(names)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The result always holds the scale column (the first one) besides the requested names.
    """
    path = Path(path)
    wanted = _name_list(names)
    try:
        text = path.read_text()
    except FileNotFoundError as exc:
        raise ValueError(f"{path}: file not found") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot be read as text ({exc})") from exc

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = lines[0].split()
    if not header:
        raise ValueError(f"{path}: first line is blank, no column names")
    if any(_NUMBER.fullmatch(name) or _NOT_FINITE.fullmatch(name) for name in header):
        raise ValueError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        # a complex vector, or a table written without wr_singlescale
        raise ValueError(f"{path}: column names appear twice: {', '.join(repeated)}")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path}: no column named {', '.join(missing)}; columns are {', '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}: line {number} is blank inside the table")
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        rows.append([_number(field, f"{path} line {number}") for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    result = {header[0]: table[:, 0]}
    for name in wanted:
        result[name] = table[:, header.index(name)]
    return result


def check_log(text):
    """Raise on any ngspice failure line; a failed analysis leaves the previous plot current."""
    for number, line in enumerate(text.splitlines(), start=1):
        if _FAILURE.search(line):
            raise ValueError(f"ngspice log line {number} reports a failure: {line.strip()}")


def read_figures(text, names):
    """Figures printed as 'name = number' by echo, print or meas."""
    check_log(text)
    wanted = _name_list(names)

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or name not in wanted:
            continue
        match = _FIGURE.fullmatch(rest)
        if not match:
            raise ValueError(f"log line {number}: no value for {name}: {line.strip()}")
        value = _number(match.group(1), f"log line {number}, {name}")
        if name in found and found[name] != value:
            raise ValueError(f"{name} is printed twice with different values, {found[name]!r} and {value!r}")
        found[name] = value

    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"log has no value for {', '.join(missing)}")
    return {name: found[name] for name in wanted}
