from pathlib import Path

import numpy as np

from kadlim import MeasureError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, required=()):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of float arrays keyed by the header names. The first
    column is the scale and must be strictly increasing.
    """
    path = Path(path)
    name = path.name
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{name}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{name}: {error.strerror}") from None

    if not text.strip():
        raise MeasureError(f"{name}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # writer was stopped in the middle of a row
    if not text.endswith("\n"):
        raise MeasureError(f"{name}: last row is cut short")

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]

    # HEADER
    _, names = lines[0]
    if any(_is_number(field) for field in names):
        raise MeasureError(f"{name}: first line is not a header of vector names")
    repeated = sorted({field for field in names if names.count(field) > 1})
    if repeated:
        raise MeasureError(f"{name}: column {repeated[0]} appears twice "
                           "(a complex vector written as is?)")

    # ROWS
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{name}: header without data")
    width = len(names)
    for number, fields in rows:
        if len(fields) != width:
            raise MeasureError(f"{name}, line {number}: {len(fields)} fields "
                               f"under a header of {width}")

    tokens = [field for _, fields in rows for field in fields]
    try:
        values = np.array(tokens, dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{name}, line {number}: "
                                       f"'{field}' is not a number") from None
        raise
    values = values.reshape(len(rows), width)

    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{name}, line {number}: value is not finite")

    steps = np.diff(values[:, 0])
    if (steps <= 0).any():
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{name}, line {number}: {names[0]} does not increase")

    missing = [column for column in required if column not in names]
    if missing:
        raise MeasureError(f"{name}: no column {', '.join(missing)} "
                           f"(header has {' '.join(names)})")

    return {column: values[:, index].copy() for index, column in enumerate(names)}
