"""Readers for the columns that ngspice's wrdata writes."""

import cmath
import math
import os
import pathlib


class DataError(ValueError):
    """Raised when a bench output is missing, short or garbled."""


def read_columns(path, columns, min_rows=1):
    """Rows of a wrdata file as lists of floats, each row exactly `columns` wide."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    return rows


def require_finite(values, what):
    """Refuse NaN or infinite values, real or complex, handed over in memory."""
    for value in values:
        if not cmath.isfinite(value):
            raise DataError(f"{what}: NaN or infinite value")


def print_figure(name, value, unit_digits=4):
    if not math.isfinite(value):
        raise DataError(f"{name}: not a finite number")
    print(f"{name} = {value:.{unit_digits}f}")


def run_folder(given=None):
    """The folder a bench wrote into: the one given, else $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("no run folder given and SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder")
    return folder
