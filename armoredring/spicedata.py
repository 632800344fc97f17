"""Readers for the text that ngspice writes with wrdata, print and echo."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceDataError(ValueError):
    pass


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise SpiceDataError(f"{path}: file is empty")
    return text


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise SpiceDataError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceDataError(f"{where}: value {token!r} is not finite")
    return value


def _is_numeric(line):
    try:
        float(line.split()[0])
    except ValueError:
        return False
    return True


def read_wrdata(path, names, single_scale=False, scale="time"):
    """Return {scale: array, name: array, ...} from a wrdata file.

    By default wrdata repeats the scale before every vector (t v1 t v2 ...).
    Pass single_scale=True for files written with wr_singlescale set
    (t v1 v2 ...). A header line from wr_vecnames is accepted and must
    name exactly the vectors asked for, in order.
    """
    names = list(names)
    if not names:
        raise SpiceDataError("read_wrdata needs at least one vector name")
    if len(set(names + [scale])) != len(names) + 1:
        raise SpiceDataError(f"vector names {names} repeat or clash with the scale {scale!r}")
    if single_scale:
        columns = 1 + len(names)
        scale_columns = [0]
        value_columns = list(range(1, columns))
    else:
        columns = 2 * len(names)
        scale_columns = list(range(0, columns, 2))
        value_columns = list(range(1, columns, 2))

    lines = _read_text(path).splitlines()
    first = 0
    if lines and lines[0].strip() and not _is_numeric(lines[0]):
        header = lines[0].split()
        if len(header) != columns:
            raise SpiceDataError(
                f"{path}:1: header has {len(header)} columns, expected {columns}")
        found = [header[column].lower() for column in value_columns]
        if found != [name.lower() for name in names]:
            raise SpiceDataError(f"{path}:1: header names {found}, expected {names}")
        first = 1

    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        if not line.strip():
            continue
        tokens = line.split()
        where = f"{path}:{number}"
        if len(tokens) != columns:
            raise SpiceDataError(f"{where}: {len(tokens)} columns, expected {columns}")
        rows.append([_number(token, where) for token in tokens])
    if not rows:
        raise SpiceDataError(f"{path}: no data rows")

    table = np.array(rows)
    time = table[:, scale_columns[0]]
    for column in scale_columns[1:]:
        mismatch = np.flatnonzero(table[:, column] != time)
        if mismatch.size:
            raise SpiceDataError(
                f"{path}: scale column {column + 1} differs from column 1 "
                f"at data row {mismatch[0] + 1}")

    data = {scale: time}
    for name, column in zip(names, value_columns):
        data[name] = table[:, column]
    return data


_VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(path, names=None):
    """Return {name: float} from a file holding only `name = value` lines.

    Every non-blank line must have that form, and each name may appear
    once. When names is given, every one of them must be present.
    """
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        match = _VALUE_LINE.match(line)
        if not match:
            raise SpiceDataError(f"{where}: expected 'name = value', got {line.strip()!r}")
        name, token = match.groups()
        if name in values:
            raise SpiceDataError(f"{where}: {name} given twice")
        values[name] = _number(token, where)
    if names is not None:
        _check_names(values, names, path)
    return values


def values_from_text(text, names, source="text"):
    """Pick `name = value` lines for the given names out of a simulator log.

    Other lines are ignored, because a log holds much else. Trailing fields
    that .meas adds (at=, targ=, trig=) are ignored as well. Each requested
    name must appear exactly once with a finite number.
    """
    values = {}
    wanted = {name.lower(): name for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        left, equals, right = line.partition("=")
        if not equals:
            continue
        key = left.strip().lower()
        if key not in wanted:
            continue
        name = wanted[key]
        where = f"{source}:{number}"
        if name in values:
            raise SpiceDataError(f"{where}: {name} given twice")
        tokens = right.split()
        if not tokens:
            raise SpiceDataError(f"{where}: {name} has no value")
        values[name] = _number(tokens[0], where)
    _check_names(values, names, source)
    return values


def _check_names(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceDataError(f"{source}: missing {', '.join(missing)}")


def run_deck(deck, log, cwd):
    """ngspice in batch on deck, one thread, with its log in log; returns the log's text.

    A non-zero exit fails, and so does a log line that starts with 'error' or tells of a
    fatal error or a time step too small, because ngspice goes on after some of them.
    """
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=cwd,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    if done.returncode != 0:
        raise SpiceDataError(f"ngspice failed on {deck} (exit {done.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SpiceDataError(f"ngspice reported '{line.strip()}' in {log}")
    return text
