"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __len__(self):
        return len(self.scale)

    def find(self, *candidates):
        """The first vector whose name matches a candidate, case-insensitive.

        ngspice writes a node as v(x.y) or as x.y depending on how it was saved, so both
        spellings are tried for each candidate.
        """
        lower = {name.lower(): name for name in self.names}
        for candidate in candidates:
            key = candidate.lower()
            options = [key]
            if key.startswith("v(") and key.endswith(")"):
                options.append(key[2:-1])
            else:
                options.append(f"v({key})")
            for option in options:
                if option in lower:
                    return self.data[lower[option]]
        raise RawError(f"no vector {' or '.join(candidates)} in plot '{self.name}' "
                       f"(has: {', '.join(self.names)})")


def _header_value(line):
    return line.split(":", 1)[1].strip()


def read(path):
    """All plots of a raw file, in file order. Raises RawError on a short or garbled file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error}") from error
    if not blob:
        raise RawError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def _readline(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header cut short")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(blob, position, path):
    header = {}
    names = []
    while True:
        line, position = _readline(blob, position, path)
        if not line.strip():
            continue
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            try:
                count = int(header.get("no. variables", "0"))
            except ValueError as error:
                raise RawError(f"{path}: unreadable variable count") from error
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                line, position = _readline(blob, position, path)
                parts = line.split()
                if len(parts) < 3:
                    raise RawError(f"{path}: garbled variable line '{line}'")
                names.append(parts[1])
            continue
        if key in ("binary", "values"):
            break
        if ":" not in line:
            raise RawError(f"{path}: unexpected header line '{line}'")
        header[key] = _header_value(line)

    try:
        points = int(header["no. points"])
        count = int(header["no. variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks point or variable counts") from error
    if points <= 0:
        raise RawError(f"{path}: plot '{header.get('plotname', '?')}' has no points")
    flags = header.get("flags", "real").lower()
    is_complex = "complex" in flags
    plot = Plot(header.get("title", ""), header.get("plotname", ""), is_complex, names)

    if key == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawError(f"{path}: binary data cut short ({len(chunk)} of {size} bytes)")
        values = np.frombuffer(chunk, dtype="<f8")
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
        position += size
    else:
        table, position = _read_ascii(blob, position, points, count, is_complex, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: non-finite values in plot '{plot.name}'")
    for index, name in enumerate(names):
        column = table[:, index]
        plot.data[name] = column if is_complex else column.real
    if is_complex:
        plot.data[names[0]] = plot.data[names[0]].real
    return plot, position


def _read_ascii(blob, position, points, count, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(count):
            fields = []
            while not fields:
                try:
                    line, position = _readline(blob, position, path)
                except RawError as error:
                    raise RawError(f"{path}: ASCII data cut short at point {point}") from error
                fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{path}: garbled ASCII data line '{line}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}: garbled ASCII data line '{line}'")
                text = fields[0]
            try:
                if is_complex:
                    real, imaginary = text.split(",")
                    table[point, variable] = complex(float(real), float(imaginary))
                else:
                    table[point, variable] = float(text)
            except ValueError as error:
                raise RawError(f"{path}: unreadable number '{text}'") from error
    return table, position


def plot_named(plots, prefix):
    """The last plot whose name starts with prefix (e.g. 'AC', 'Transient', 'Operating')."""
    found = [plot for plot in plots if plot.name.lower().startswith(prefix.lower())]
    if not found:
        raise RawError(f"no '{prefix}' plot (has: {', '.join(p.name for p in plots)})")
    return found[-1]
