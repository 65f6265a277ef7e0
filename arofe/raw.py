# ngspice raw file reader

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: tuple
    names: list
    types: list
    vectors: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    @property
    def scale_name(self):
        return self.names[0]

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        try:
            self.find(name)
        except KeyError:
            return False
        return True

    def __getitem__(self, name):
        return self.vector(name)

    def find(self, name):
        """Return the stored name that `name` refers to, or raise KeyError."""
        if name in self.vectors:
            return name

        # match without case, then with or without the v() wrapper
        lowered = {key.lower(): key for key in self.vectors}
        wanted = name.strip().lower()
        candidates = [wanted]
        wrapped = re.fullmatch(r"v\((.+)\)", wanted)
        if wrapped:
            candidates.append(wrapped.group(1))
        else:
            candidates.append(f"v({wanted})")
        for candidate in candidates:
            if candidate in lowered:
                return lowered[candidate]
        raise KeyError(f"plot '{self.name}' has no vector '{name}' "
                       f"(it has {', '.join(self.names)})")

    def vector(self, name):
        """Return a vector by name, or the difference `a-b` of two vectors."""
        try:
            return self.vectors[self.find(name)]
        except KeyError as missing:
            parts = _split_difference(name)
            if parts is None:
                raise missing
            return self.vector(parts[0]) - self.vector(parts[1])


@dataclass
class _Header:
    title: str = ""
    date: str = ""
    name: str = None
    flags: tuple = None
    count: int = None
    points: int = None
    names: list = field(default_factory=list)
    types: list = field(default_factory=list)


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "command", "option", "variables",
               "values", "binary")
KNOWN_FLAGS = {"real", "complex", "padded"}
HEADER_LINE = re.compile(rb"^([A-Za-z][A-Za-z. ]*):(.*)$")
NEXT_HEADER = re.compile(
    rb"^(?:" + b"|".join(re.escape(key.encode()) for key in HEADER_KEYS) + rb"):",
    re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
STRAY = re.compile(r"[^0-9eE.+\-\n]")


def _split_difference(name):
    depth = 0
    cuts = []
    for position, char in enumerate(name):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "-" and depth == 0 and position > 0:
            cuts.append(position)
    if len(cuts) != 1:
        return None
    left, right = name[:cuts[0]].strip(), name[cuts[0] + 1:].strip()
    if not left or not right:
        return None
    return left, right


def _parse_count(text, what, where):
    text = text.strip()
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{where}: bad {what} '{text}'")
    return int(text)


def _parse_number(token, where):
    if not NUMBER.fullmatch(token):
        raise RawError(f"{where}: garbled number '{token}'")
    return float(token)


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        return data[position:], len(data)
    return data[position:end], end + 1


def _read_variables(data, position, header, first, where):
    # take the first entry from the Variables: line itself when present
    lines = []
    if first.strip():
        lines.append(first)
    while len(lines) < header.count:
        if position >= len(data):
            raise RawError(f"{where}: file ends inside the variable list")
        line, position = _next_line(data, position)
        lines.append(line.decode("utf-8", "replace"))

    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{where}: bad variable line '{line.strip()}'")
        header.names.append(fields[1])
        header.types.append(fields[2])
    if len(set(header.names)) != len(header.names):
        raise RawError(f"{where}: duplicate vector names")
    return position


def _read_binary(data, position, header, where):
    width = 2 if "complex" in header.flags else 1
    size = header.points * header.count * width * 8
    if len(data) - position < size:
        raise RawError(f"{where}: binary data truncated "
                       f"({len(data) - position} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    values = values.reshape(header.points, header.count, width)
    position += size

    # accept only the end of file or the next plot's header
    rest = data[position:position + 80]
    if rest.strip() and not _starts_header(rest):
        raise RawError(f"{where}: data continues past {header.points} points "
                       f"(wrong point count?)")
    if width == 2:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0]
    return values, position


def _starts_header(chunk):
    line = chunk.lstrip(b"\r\n").split(b"\n", 1)[0]
    match = HEADER_LINE.match(line)
    return bool(match) and match.group(1).decode().strip().lower() in HEADER_KEYS


def _read_ascii(data, position, header, where):
    complex_plot = "complex" in header.flags
    stride = header.count + 1
    expected = header.points * stride

    # take the data up to the next plot's header or the end of file
    found = NEXT_HEADER.search(data, position)
    end = found.start() if found else len(data)
    tokens = data[position:end].decode("utf-8", "replace").split()
    if len(tokens) < expected:
        raise RawError(f"{where}: ascii data truncated after "
                       f"{len(tokens) // stride} of {header.points} points")
    if len(tokens) > expected:
        raise RawError(f"{where}: data continues past {header.points} points "
                       f"(wrong point count?)")

    # refuse a last value cut short, since ngspice ends every value line
    if not found and not data[position:end].rstrip(b" \t").endswith(b"\n"):
        raise RawError(f"{where}: ascii data truncated in the last line")
    position = end

    # check the point indices
    indices = tokens[::stride]
    for point, index in enumerate(indices):
        if index != str(point):
            raise RawError(f"{where}: expected point index {point}, found '{index}'")

    # split complex cells at their one comma
    cells = [token for place, token in enumerate(tokens) if place % stride]
    text = "\n".join(cells)
    if complex_plot:
        for cell in cells:
            if cell.count(",") != 1:
                raise RawError(f"{where}: garbled complex value '{cell}'")
        text = text.replace(",", "\n")

    # convert, and look for the culprit only when that fails
    numbers = text.split("\n")
    try:
        if STRAY.search(text):
            raise ValueError
        values = np.array(numbers, dtype=float)
    except ValueError:
        for number in numbers:
            _parse_number(number, where)
        raise RawError(f"{where}: garbled number in the data") from None
    if complex_plot:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(header.points, header.count), position


def _finish(header, values, where):
    for value, keyword in ((header.name, "Plotname"), (header.flags, "Flags"),
                          (header.count, "No. Variables"),
                          (header.points, "No. Points")):
        if value is None:
            raise RawError(f"{where}: missing {keyword}: line")
    if not np.all(np.isfinite(values)):
        raise RawError(f"{where}: non-finite value in the data")
    vectors = {}
    for column, name in enumerate(header.names):
        vector = np.array(values[:, column])
        if np.iscomplexobj(vector) and header.types[column] in ("time", "frequency"):
            vector = vector.real.copy()
        vectors[name] = vector
    return Plot(header.title, header.date, header.name, header.flags,
                list(header.names), list(header.types), vectors)


def parse(data, source="raw data"):
    """Parse the bytes of an ngspice raw file into a list of plots."""
    plots = []
    header = _Header()
    position = 0
    pending = False
    if not data.strip():
        raise RawError(f"{source}: empty file")

    while position < len(data):
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        where = f"{source}, plot {len(plots) + 1}"
        match = HEADER_LINE.match(line.rstrip(b"\r"))
        if not match:
            raise RawError(f"{where}: unexpected line "
                           f"'{line[:60].decode('utf-8', 'replace')}'")
        key = match.group(1).decode().strip().lower()
        value = match.group(2).decode("utf-8", "replace").strip()

        # collect the header fields
        if key not in HEADER_KEYS:
            raise RawError(f"{where}: unknown header line '{key}:'")
        pending = True
        if key == "title":
            header = _Header(title=value)
        elif key == "date":
            header.date = value
        elif key == "plotname":
            header.name = value
        elif key == "flags":
            flags = tuple(value.lower().split())
            unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
            if unknown:
                raise RawError(f"{where}: unknown flag '{unknown[0]}'")
            if ("real" in flags) == ("complex" in flags):
                raise RawError(f"{where}: flags must hold exactly one of "
                               f"real and complex")
            header.flags = flags
        elif key == "no. variables":
            header.count = _parse_count(value, "variable count", where)
        elif key == "no. points":
            header.points = _parse_count(value, "point count", where)
        elif key == "variables":
            if header.count is None or header.count < 1:
                raise RawError(f"{where}: Variables: before a valid "
                               f"No. Variables: line")
            position = _read_variables(data, position, header,
                                       match.group(2).decode("utf-8", "replace"),
                                       where)
        elif key in ("values", "binary"):
            if header.flags is None or header.points is None or not header.names:
                raise RawError(f"{where}: data before a complete header")
            if header.points == 0:
                raise RawError(f"{where}: plot has no points")
            reader = _read_binary if key == "binary" else _read_ascii
            values, position = reader(data, position, header, where)
            plots.append(_finish(header, values, where))
            pending = False
            header = _Header(title=header.title, date=header.date)

    if pending:
        raise RawError(f"{source}: file ends before the data of plot "
                       f"{len(plots) + 1}")
    if not plots:
        raise RawError(f"{source}: no plot found")
    return plots


def read(path):
    """Read an ngspice raw file (binary or ascii) and return its plots."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from error
    return parse(data, str(path))


def select(plots, vector, scale=None, source="raw file"):
    """Return the one plot that holds `vector` (and has the given scale)."""
    found = [plot for plot in plots
             if (scale is None or plot.scale_name.lower() == scale)
             and _has(plot, vector)]
    if not found:
        kinds = f" with a {scale} scale" if scale else ""
        raise RawError(f"{source}: no plot{kinds} holds vector '{vector}'")
    if len(found) > 1:
        raise RawError(f"{source}: {len(found)} plots hold vector '{vector}'")
    return found[0]


def _has(plot, vector):
    try:
        plot.vector(vector)
    except KeyError:
        return False
    return True


def load(path, vector, scale):
    """Read `path` and return (scale, vector) of the plot that holds `vector`."""
    plots = read(path)
    plot = select(plots, vector, scale, str(path))
    return plot.scale, plot.vector(vector)
