"""Reader for ngspice's ASCII rawfiles of one real plot, standard library only."""

import math
from pathlib import Path


class RawError(RuntimeError):
    pass


class Plot:
    """One plot of a rawfile: plot[name] is a vector as a list of floats, by its lower-case name,
    and kinds[name] its type as the file gives it (time, voltage, current)."""

    def __init__(self, path, name, vectors, kinds):
        self.path = path
        self.name = name
        self.vectors = vectors
        self.kinds = kinds

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"{self.path}: no vector {name.lower()} (holds {', '.join(self.vectors)})") from None

    def __contains__(self, name):
        return name.lower() in self.vectors


def read(path):
    """The Plot of the ASCII rawfile at path, or RawError naming the file and the line at fault."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} is missing")
    data = path.read_bytes()
    try:
        lines = data.decode("ascii").splitlines()
    except UnicodeDecodeError:
        if b"\nBinary:" in data:
            raise RawError(f"{path} is a binary rawfile (set filetype=ascii before write)") from None
        raise RawError(f"{path} is not an ASCII rawfile") from None
    if not any(line.strip() for line in lines):
        raise RawError(f"{path} is empty")

    def garbled(index, why):
        text = lines[index].strip() if index < len(lines) else "end of file"
        return RawError(f"{path}:{index + 1}: {why} ('{text}')")

    # header
    header, index = {}, 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise garbled(index, "not a header line")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise RawError(f"{path}: no Variables section")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        plot = header["plotname"]
        flags = header["flags"].lower().split()
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks or garbles {error}") from None
    if "complex" in flags or "real" not in flags:
        raise RawError(f"{path}: flags '{' '.join(flags)}', only real plots are read")
    if count < 1 or points < 1:
        raise RawError(f"{path}: holds {count} variables and {points} points")

    # variables
    names, kinds = [], []
    for number in range(count):
        index += 1
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 3 or fields[0] != str(number):
            raise garbled(index, f"variable {number} expected")
        name = fields[1].lower()
        if name in names:
            raise garbled(index, f"vector {name} is named twice")
        names.append(name)
        kinds.append(fields[2].lower())
    index += 1
    marker = lines[index].strip() if index < len(lines) else ""
    if marker == "Binary:":
        raise RawError(f"{path} is a binary rawfile (set filetype=ascii before write)")
    if marker != "Values:":
        raise garbled(index, "Values: expected")

    # values, one per line, the first of each point after its index
    columns = [[] for _ in names]
    point, column = 0, 0
    for index in range(index + 1, len(lines)):
        fields = lines[index].split()
        if not fields:
            continue
        if point == points:
            raise garbled(index, f"text after the last of {points} points")
        if column == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise garbled(index, f"point {point} expected")
            text = fields[1]
        elif len(fields) != 1:
            raise garbled(index, f"one value of {names[column]} expected")
        else:
            text = fields[0]
        try:
            value = float(text)
        except ValueError:
            raise garbled(index, f"value of {names[column]} is not a number") from None
        if not math.isfinite(value):
            raise garbled(index, f"{names[column]} is {text}")
        columns[column].append(value)
        column += 1
        if column == count:
            point, column = point + 1, 0
    if point < points:
        inside = f", and ends inside point {point}" if column else ""
        raise RawError(f"{path}: holds {point} of the {points} points that its header gives{inside}")
    return Plot(path, plot, dict(zip(names, columns)), dict(zip(names, kinds)))
