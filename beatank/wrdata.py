"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames.

A complex vector takes two adjacent columns under the same name.
"""

from pathlib import Path

import numpy as np

from beatank import DataError

SCALES = ("frequency", "time")


class Table:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __contains__(self, name):
        return self._key(name) is not None

    def _key(self, name):
        for key in (name, f"v({name})"):
            if key in self.vectors:
                return key
        return None

    def vector(self, name):
        key = self._key(name)
        if key is None:
            found = ", ".join(self.vectors) or "none"
            raise DataError(f"{self.path}: no vector '{name}' (found: {found})")
        return self.vectors[key]

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector '{name}' is real, a complex one (two columns) is needed")
        return values

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector '{name}' is complex, a real one is needed")
        return values


def read(path, names=(), scale=None, min_points=3):
    """Read a wrdata file and check it, raising DataError on any fault."""
    path = Path(path)
    text = _text(path)

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    header = lines[0].split()
    columns = len(header)
    _check_header(path, header, scale)

    # rows
    body = lines[1:]
    for index, line in enumerate(body):
        count = len(line.split())
        if count != columns:
            lineno = index + 2
            if not line.strip():
                raise DataError(f"{path}: line {lineno} is blank inside the data (more than one table?)")
            last = " (the last line is cut short)" if index == len(body) - 1 else ""
            raise DataError(
                f"{path}: line {lineno} has a different number of fields ({count}) "
                f"from the header ({columns}){last}"
            )

    # ngspice ends every row with a newline, so a missing one means the
    # writer stopped mid-row, possibly inside an exponent that still parses
    if not text.endswith("\n"):
        raise DataError(f"{path}: the last line is cut short (no line end), as when ngspice is stopped")
    if len(body) < min_points:
        raise DataError(f"{path}: {len(body)} data rows, at least {min_points} are needed")

    try:
        data = np.array(" ".join(body).split(), dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        _locate_bad_field(path, header, body)
    data = data.reshape(len(body), columns)

    # scale
    scale_values = data[:, 0]
    steps = np.diff(scale_values)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        before, after = scale_values[index], scale_values[index + 1]
        hint = ""
        if before == after:
            hint = (" Two points print alike because they are closer than the printed precision,"
                    " so raise option numdgt in the deck or linearize before wrdata.")
        raise DataError(
            f"{path}: {header[0]} does not increase at line {index + 3} "
            f"({before:.8g} then {after:.8g}).{hint}"
        )

    vectors = _vectors(path, header, data)
    table = Table(path, header[0], scale_values, vectors)
    for name in names:
        table.vector(name)
    return table


def _text(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    except OSError as err:
        raise DataError(f"{path}: cannot be read ({err.strerror})") from None
    if not text.strip():
        raise DataError(f"{path}: file is empty")
    return text


def _check_header(path, header, scale):
    if _is_number(header[0]):
        raise DataError(f"{path}: the first line holds numbers, not names (set wr_vecnames in the deck)")
    if header[0] not in SCALES:
        raise DataError(f"{path}: the first column is '{header[0]}', not a scale ({' or '.join(SCALES)})")
    if scale is not None and header[0] != scale:
        raise DataError(f"{path}: the scale is '{header[0]}', '{scale}' is needed")
    if len(header) < 2:
        raise DataError(f"{path}: the header names no vector")
    if header[0] in header[1:]:
        raise DataError(f"{path}: the scale '{header[0]}' repeats in the header (set wr_singlescale in the deck)")


def _vectors(path, header, data):
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise DataError(f"{path}: vector '{name}' appears twice in the header")
        pair = column + 1 < len(header) and header[column + 1] == name
        if pair:
            if column + 2 < len(header) and header[column + 2] == name:
                raise DataError(f"{path}: vector '{name}' takes more than two adjacent columns")
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column].copy()
            column += 1
    return vectors


def _locate_bad_field(path, header, body):
    for index, line in enumerate(body):
        for column, field in enumerate(line.split()):
            if not _is_number(field) or not np.isfinite(float(field)):
                raise DataError(
                    f"{path}: line {index + 2}, column {column + 1} ({header[column]}): "
                    f"'{field}' is not a finite number"
                )
    raise DataError(f"{path}: a field is not a number")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
