"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field

import numpy as np

from measure.errors import RawError

__all__ = ["Plot", "RawError", "read", "read_one"]

_HEADER_KEYS = {
    "title",
    "date",
    "command",
    "option",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
}


@dataclass
class Plot:
    """One plot of a raw file.

    Every array in `data` has one entry per point. A complex plot (AC, noise
    spectra) holds complex128 arrays, a real plot holds float64 arrays.
    """

    title: str
    name: str
    variables: list[str]
    data: dict[str, np.ndarray]
    path: str = ""
    flags: tuple[str, ...] = field(default=())

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale(self) -> np.ndarray:
        """The first vector (frequency or time) as float64."""
        return np.ascontiguousarray(np.real(self.data[self.variables[0]]))

    def __len__(self) -> int:
        return len(self.scale)

    def get(self, name: str) -> np.ndarray:
        """Vector by name, where "out_p" and "v(out_p)" are the same node."""
        key = name.strip().lower()
        candidates = [key, f"v({key})"]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        for candidate in candidates:
            if candidate in self.data:
                return self.data[candidate]
        shown = ", ".join(self.variables[:12])
        if len(self.variables) > 12:
            shown += ", ..."
        raise RawError(
            f"{self.path}: plot '{self.name}' has no vector '{name}' (it has {shown})"
        )


def read(path) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = str(path)
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error.strerror or error})") from None
    if not content.strip():
        raise RawError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(path, content, position, len(plots) + 1)
        plots.append(plot)
        position = _skip_blank(content, position)
    return plots


def read_one(path) -> Plot:
    """Read a raw file that must hold exactly one plot."""
    plots = read(path)
    if len(plots) != 1:
        names = ", ".join(f"'{plot.name}'" for plot in plots)
        raise RawError(f"{path}: expected one plot, found {len(plots)} ({names})")
    return plots[0]


def _skip_blank(content: bytes, position: int) -> int:
    while position < len(content) and content[position:position + 1] in b" \t\r\n":
        position += 1
    return position


def _next_line(path, content, position, what):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: file ends inside the header of {what}")
    try:
        line = content[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header of {what} is not text") from None
    return line, end + 1


def _header_int(path, header, key, number):
    label = {"no. variables": "No. Variables", "no. points": "No. Points"}[key]
    if key not in header:
        raise RawError(f"{path}: plot {number} header has no '{label}' line")
    text = header[key]
    try:
        value = int(text)
    except ValueError:
        raise RawError(
            f"{path}: plot {number} header '{label}' is not an integer: '{text}'"
        ) from None
    if value < 1:
        raise RawError(f"{path}: plot {number} header '{label}' is {value}, so it holds no data")
    return value


def _read_plot(path, content, position, number):
    # header lines
    header = {}
    while True:
        line, position = _next_line(path, content, position, f"plot {number}")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: plot {number} has a bad header line: '{line}'")
        if key == "variables":
            break
        if key not in _HEADER_KEYS:
            raise RawError(f"{path}: plot {number} has an unknown header line: '{line}'")
        header[key] = value.strip()
    if "title" not in header:
        raise RawError(f"{path}: plot {number} header has no 'Title' line")
    if "plotname" not in header:
        raise RawError(f"{path}: plot {number} header has no 'Plotname' line")

    flags = tuple(header.get("flags", "").lower().split())
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown or len(kinds) != 1:
        raise RawError(
            f"{path}: plot {number} has unknown flags '{header.get('flags', '')}'"
        )
    is_complex = kinds[0] == "complex"
    variable_count = _header_int(path, header, "no. variables", number)
    point_count = _header_int(path, header, "no. points", number)

    # variable list
    variables = []
    for index in range(variable_count):
        line, position = _next_line(path, content, position, f"plot {number}")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(
                f"{path}: plot {number} variable {index} line is malformed: '{line}'"
            )
        name = fields[1].lower()
        if name in variables:
            raise RawError(f"{path}: plot {number} lists variable '{name}' twice")
        variables.append(name)

    line, position = _next_line(path, content, position, f"plot {number}")
    marker = line.strip().lower()
    if marker == "binary:":
        values, position = _binary_values(
            path, content, position, number, variable_count, point_count, is_complex
        )
    elif marker == "values:":
        values, position = _ascii_values(
            path, content, position, number, variables, point_count, is_complex
        )
    else:
        raise RawError(
            f"{path}: plot {number} expected 'Binary:' or 'Values:' after "
            f"{variable_count} variables, found '{line}'"
        )

    # data checks
    finite = np.isfinite(values)
    if not finite.all():
        point, column = np.argwhere(~finite)[0]
        raise RawError(
            f"{path}: plot {number} holds a non-finite value "
            f"({variables[column]} at point {point})"
        )
    data = {name: np.ascontiguousarray(values[:, column]) for column, name in enumerate(variables)}
    plot = Plot(
        title=header.get("title", ""),
        name=header["plotname"],
        variables=variables,
        data=data,
        path=path,
        flags=flags,
    )
    return plot, position


def _binary_values(path, content, position, number, variable_count, point_count, is_complex):
    width = 16 if is_complex else 8
    size = point_count * variable_count * width
    available = len(content) - position
    if available < size:
        whole = available // (variable_count * width)
        raise RawError(
            f"{path}: plot {number} is truncated, it holds {available} of the "
            f"{size} data bytes promised by its header ({whole} of {point_count} points)"
        )
    raw = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = raw[0::2] + 1j * raw[1::2]
    else:
        values = raw.astype(np.float64)
    position += size
    rest = _skip_blank(content, position)
    if rest < len(content) and not content.startswith(b"Title:", rest):
        raise RawError(
            f"{path}: plot {number} is followed by {len(content) - position} bytes "
            f"that are not another plot (more data than 'No. Points: {point_count}')"
        )
    return values.reshape(point_count, variable_count), position


def _ascii_values(path, content, position, number, variables, point_count, is_complex):
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    try:
        tokens = content[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: plot {number} values are not text") from None

    stride = len(variables) + 1
    if len(tokens) < point_count * stride:
        whole = len(tokens) // stride
        detail = ", the last one cut off" if len(tokens) % stride else ""
        raise RawError(
            f"{path}: plot {number} is truncated, it holds {whole} of the "
            f"{point_count} points promised by its header{detail}"
        )
    if len(tokens) > point_count * stride:
        raise RawError(
            f"{path}: plot {number} holds more values than 'No. Points: {point_count}'"
        )

    dtype = np.complex128 if is_complex else np.float64
    values = np.empty((point_count, len(variables)), dtype=dtype)
    for point in range(point_count):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise RawError(
                f"{path}: plot {number} point {point} has index '{row[0]}' "
                f"(values out of step with the variable list)"
            )
        for column, text in enumerate(row[1:]):
            try:
                values[point, column] = _ascii_number(text, is_complex)
            except ValueError:
                raise RawError(
                    f"{path}: plot {number} has a non-numeric value '{text}' "
                    f"({variables[column]} at point {point})"
                ) from None
    return values, end


def _ascii_number(text, is_complex):
    if not is_complex:
        return float(text)
    real, comma, imaginary = text.partition(",")
    if not comma:
        raise ValueError(text)
    return complex(float(real), float(imaginary))
