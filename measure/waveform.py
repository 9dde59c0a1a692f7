import re
from pathlib import Path

import numpy as np

from . import MeasurementError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FOREIGN = re.compile(r"[^0-9eE+\-. ]")
NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity|1\.#(?:inf|ind|qnan)\w*)", re.IGNORECASE)


def _parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    header = lines[0][1]
    if NUMBER.fullmatch(header[0]) or NON_FINITE.fullmatch(header[0]):
        raise MeasurementError(f"{path}: first row is not a header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no data rows")

    for number, row in lines[1:]:
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
    # Screen the characters first, so that float() never sees nan, inf or underscores.
    tokens = [token for _, row in lines[1:] for token in row]
    joined = " ".join(tokens)
    if FOREIGN.search(joined):
        _garbled(path, lines[1:])
    try:
        data = np.array(tokens, dtype=float).reshape(len(lines) - 1, len(header))
    except ValueError:
        _garbled(path, lines[1:])
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value out of floating-point range")
    return path, header, data


def _garbled(path, lines):
    for number, row in lines:
        for token in row:
            if NON_FINITE.fullmatch(token):
                raise MeasurementError(f"{path}:{number}: non-finite value {token!r}")
            if not NUMBER.fullmatch(token):
                raise MeasurementError(f"{path}:{number}: not a number {token!r}")
    raise MeasurementError(f"{path}: not a number")


def _select(path, names, columns):
    if columns is None:
        return list(names)
    if isinstance(columns, str):
        columns = [columns]
    wanted = []
    for column in columns:
        if column not in names:
            raise MeasurementError(f"{path}: no column {column!r} (have {', '.join(names)})")
        if column not in wanted:
            wanted.append(column)
    return wanted


def read_table(path, columns=None):
    """Real columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name."""
    path, header, data = _parse(path)
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated column {', '.join(repeated)} "
                               "(a complex vector or no wr_singlescale)")
    scale = header[0]
    table = {scale: data[:, 0]}
    for column in _select(path, header, columns):
        table[column] = data[:, header.index(column)]
    return table


def read_complex_table(path, columns=None):
    """Columns of an .ac wrdata file, where each vector is written as real and imaginary columns."""
    path, header, data = _parse(path)
    scale = header[0]
    names = header[1::2]
    if len(header) % 2 == 0 or header[2::2] != names:
        raise MeasurementError(f"{path}: columns after {scale!r} are not real and imaginary pairs")
    repeated = sorted({name for name in names if names.count(name) > 1} | ({scale} & set(names)))
    if repeated:
        raise MeasurementError(f"{path}: repeated vector {', '.join(repeated)}")
    table = {scale: data[:, 0]}
    for column in _select(path, [scale] + names, columns):
        if column == scale:
            continue
        index = 1 + 2 * names.index(column)
        table[column] = data[:, index] + 1j * data[:, index + 1]
    return table


def read_noise_table(path, columns=None):
    """A .noise spectrum written with wrdata all: the scale is repeated as a vector, which is dropped."""
    path, header, data = _parse(path)
    scale = header[0]
    if len(header) < 2 or header[1] != scale or not np.array_equal(data[:, 0], data[:, 1]):
        raise MeasurementError(f"{path}: not a noise spectrum written with wrdata all (no repeated {scale!r})")
    names = header[1:]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated column {', '.join(repeated)}")
    table = {}
    for column in _select(path, names, columns):
        table[column] = data[:, 1 + names.index(column)]
    return table
