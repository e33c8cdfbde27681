"""Reader for ngspice raw files (binary and ASCII)."""

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, title, name, flags, names, kinds, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self.data = data

    @property
    def complex(self):
        return "complex" in self.flags

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"vector '{name}' not in plot '{self.name}'")
        return self.data[key]

    @property
    def scale(self):
        return self.data[self.names[0].lower()]


def read(path):
    """Return the list of plots in a raw file."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None
    if not content.strip():
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def read_plot(path, name_contains=None):
    """Return the first plot, or the first whose name contains the given text."""
    plots = read(path)
    if name_contains is None:
        return plots[0]
    for plot in plots:
        if name_contains.lower() in plot.name.lower():
            return plot
    names = ", ".join(plot.name for plot in plots)
    raise RawFileError(f"{path} holds no '{name_contains}' plot (found: {names})")


def _next_line(content, position, path, allow_end=False):
    end = content.find(b"\n", position)
    if end < 0:
        if not allow_end:
            raise RawFileError(f"{path}: header ends early")
        end = len(content)
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(content, position, path):
    header = {}
    while True:
        line, position = _next_line(content, position, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("variables", "binary", "values"):
            break
        if not _:
            raise RawFileError(f"{path}: unexpected header line '{line[:60]}'")
        header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no '{required}' line")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    if variable_count < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no variables")
    flags = header["flags"].lower().split()

    # variable table
    names, kinds = [], []
    if key == "variables":
        for _ in range(variable_count):
            line, position = _next_line(content, position, path)
            fields = line.strip().split("\t") if "\t" in line.strip() else line.split()
            if len(fields) < 3:
                raise RawFileError(f"{path}: bad variable line '{line[:60]}'")
            names.append(fields[1].strip())
            kinds.append(fields[2].strip())
        line, position = _next_line(content, position, path)
        while not line.strip():
            line, position = _next_line(content, position, path)
        key = line.partition(":")[0].strip().lower()
    if len(names) != variable_count:
        raise RawFileError(f"{path}: variable table incomplete")

    is_complex = "complex" in flags
    if key == "binary":
        values, position = _binary_values(content, position, variable_count, point_count, is_complex, path)
    elif key == "values":
        values, position = _ascii_values(content, position, variable_count, point_count, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found '{key}'")

    data = {name.lower(): values[:, index] for index, name in enumerate(names)}
    if is_complex:
        data[names[0].lower()] = values[:, 0].real.copy()
    plot = Plot(header.get("title", ""), header["plotname"], flags, names, kinds, data)
    return plot, position


def _binary_values(content, position, variable_count, point_count, is_complex, path):
    width = 2 if is_complex else 1
    count = variable_count * point_count * width
    size = count * 8
    if len(content) - position < size:
        raise RawFileError(
            f"{path}: binary data truncated ({len(content) - position} of {size} bytes)"
        )
    flat = np.frombuffer(content, dtype="<f8", count=count, offset=position)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    values = flat.reshape(point_count, variable_count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    return values, position + size


def _ascii_values(content, position, variable_count, point_count, is_complex, path):
    values = np.zeros((point_count, variable_count), dtype=complex if is_complex else float)
    tokens = []
    for point in range(point_count):
        while len(tokens) < variable_count + 1:
            if position >= len(content):
                raise RawFileError(f"{path}: ASCII data truncated at point {point}")
            line, position = _next_line(content, position, path, allow_end=True)
            tokens.extend(line.split())
        try:
            index = int(tokens[0])
        except ValueError:
            raise RawFileError(f"{path}: bad point index '{tokens[0]}'") from None
        if index != point:
            raise RawFileError(f"{path}: point {point} numbered {index}")
        for column, token in enumerate(tokens[1:variable_count + 1]):
            values[point, column] = _ascii_number(token, is_complex, path)
        tokens = tokens[variable_count + 1:]
    return values, min(position, len(content))


def _ascii_number(token, is_complex, path):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: bad number '{token}'") from None
