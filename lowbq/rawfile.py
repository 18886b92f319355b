# ==================================================================
# rawfile.py  ngspice raw-file reader
# ==================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def bare_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


@dataclass
class RawFile:
    path: str
    title: str
    plotname: str
    flags: str
    variables: list
    types: list
    vectors: dict

    def vector(self, name):
        """Vector by name, where v(node) and node are the same name."""
        key = bare_name(name)
        for stored in self.variables:
            if bare_name(stored) == key:
                return self.vectors[stored]
        raise RawError(f"{self.path}: no vector {name!r} "
                           f"(holds {', '.join(self.variables)})")


def read_raw(path):
    """Read the first plot of an ngspice raw file, binary or ascii."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise RawError(f"{path}: cannot read raw file "
                           f"({err.strerror})") from None
    try:
        return parse(path, data)
    except (ValueError, IndexError) as err:
        if isinstance(err, RawError):
            raise
        raise RawError(f"{path}: garbled raw file ({err})") from None


def parse(path, data):
    fields = {}
    names, types = [], []
    offset = 0

    # Header
    listing = False
    for line in data.split(b"\n"):
        offset += len(line) + 1
        text = line.decode("latin-1").rstrip("\r")
        if listing and text[:1] in ("\t", " "):
            _, name, kind = text.split()[:3]
            names.append(name)
            types.append(kind)
            continue
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        listing = key == "variables"
        fields[key] = value.strip()
    else:
        raise RawError(f"{path}: truncated, header ends before "
                           f"the data")
    for required in ("no. variables", "no. points"):
        if required not in fields:
            raise RawError(f"{path}: garbled header, no "
                               f"'{required}' line")
    columns, points = int(fields["no. variables"]), int(fields["no. points"])
    if len(names) != columns or columns < 1:
        raise RawError(f"{path}: garbled header, {len(names)} "
                           f"variables listed for {columns}")
    is_complex = "complex" in fields.get("flags", "").lower().split()

    # Data
    if key == "binary":
        width = 2 if is_complex else 1
        needed = 8 * width * columns * points
        body = data[offset:offset + needed]
        if len(body) < needed:
            raise RawError(f"{path}: truncated, {len(body)} of "
                               f"{needed} data bytes")
        values = np.frombuffer(body, dtype="<f8")
        values = values.reshape(points, width * columns)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        text = data[offset:].decode("latin-1")
        tokens = text.split()

        # A file cut inside a number must not pass for a shorter number,
        # so a last token without its line end is dropped.
        if tokens and not text[-1].isspace():
            tokens.pop()
        step = columns + 1
        if len(tokens) < step * points:
            raise RawError(f"{path}: truncated, {len(tokens)} of "
                               f"{step * points} values")
        convert = parse_complex if is_complex else float
        rows = []
        for point in range(points):
            group = tokens[point * step:(point + 1) * step]
            if int(group[0]) != point:
                raise RawError(f"{path}: garbled values, point "
                                   f"{group[0]} where {point} belongs")
            rows.append([convert(token) for token in group[1:]])
        values = np.array(rows, dtype=complex if is_complex else float)
        values = values.reshape(points, columns)

    return RawFile(path, fields.get("title", ""), fields.get("plotname", ""),
                   fields.get("flags", ""), names, types,
                   {name: values[:, i].copy() for i, name in enumerate(names)})


def parse_complex(token):
    real, imag = token.split(",")
    return complex(float(real), float(imag))
