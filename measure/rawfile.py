# ============================================================================
# rawfile.py  Reader and writer for ngspice raw files
# ============================================================================

import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "variables",
               "values", "binary"}
FLAGS       = {"real", "complex"}
NEXT_HEADER = re.compile(rb"^[A-Za-z]", re.MULTILINE)


class RawError(MeasureError):
    pass


@dataclass
class Plot:
    title:   str
    name:    str
    vectors: dict
    path:    str = ""

    @property
    def names(self):
        return list(self.vectors)

    def vector(self, name):
        key = name.lower()
        if key == "0":
            return np.zeros(len(self.vectors[self.names[0]]))
        if key not in self.vectors:
            raise RawError(f"{self.path}: plot '{self.name}' has no vector {key}")
        return self.vectors[key]

    def difference(self, positive, negative):
        return self.vector(positive) - self.vector(negative)


# ---- Reading ----------------------------------------------------------------

def read(path):
    with open(path, "rb") as stream:
        data = stream.read()

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, str(path))
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plots")
    return plots


def load(path, scale):
    """The single plot of the file whose first vector is scale."""
    plots = [plot for plot in read(path) if plot.names[0] == scale]
    if len(plots) != 1:
        raise RawError(f"{path}: expected one plot over {scale}, found {len(plots)}")
    return plots[0]


def _read_plot(data, position, path):
    header = {}
    variables = []

    # Header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without Values or Binary")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if not line:
            continue
        if "variables" in header and line[0].isdigit():
            variables.append(line.split())
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"{path}: unparsable header line '{line[:40]}'")

        # A misplaced binary block can end in the middle of the next header,
        # so every plot must open with the Title line that ngspice writes first.
        if not header and key != "title":
            raise RawError(f"{path}: plot header does not start with Title")
        header[key] = value.strip()
        if key in ("values", "binary"):
            break

    # Counts and flags
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header["flags"].lower().split()
        plotname = header["plotname"]
    except KeyError as missing:
        raise RawError(f"{path}: header lacks {missing}") from None
    except ValueError:
        raise RawError(f"{path}: unparsable variable or point count") from None
    if len(flags) != 1 or flags[0] not in FLAGS:
        raise RawError(f"{path}: unknown flags '{header['flags']}'")
    if count < 1 or points < 1:
        raise RawError(f"{path}: plot '{plotname}' is empty")
    if len(variables) != count:
        raise RawError(f"{path}: {len(variables)} variables listed, header says {count}")
    names = []
    for index, fields in enumerate(variables):
        if len(fields) < 2 or fields[0] != str(index) or fields[1].lower() in names:
            raise RawError(f"{path}: bad variable line '{' '.join(fields)}'")
        names.append(fields[1].lower())

    # Data block
    width = count * (2 if flags[0] == "complex" else 1)
    if key == "binary":
        size = points * width * 8
        if len(data) - position < size:
            raise RawError(f"{path}: binary data truncated "
                           f"({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data, "<f8", points * width, position).reshape(points, width)
        position += size
    else:
        match = NEXT_HEADER.search(data, position)
        end = match.start() if match else len(data)
        try:
            numbers = np.array(data[position:end].replace(b",", b" ").split(), dtype=float)
        except ValueError:
            raise RawError(f"{path}: unparsable value in plot '{plotname}'") from None
        if numbers.size != points * (width + 1):
            raise RawError(f"{path}: plot '{plotname}' holds {numbers.size} numbers, "
                           f"header promises {points * (width + 1)}")
        table = numbers.reshape(points, width + 1)
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawError(f"{path}: point indexes out of sequence")
        table = table[:, 1:]
        position = end
    if flags[0] == "complex":
        table = table[:, 0::2] + 1j * table[:, 1::2]

    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Plot(header["title"], plotname, vectors, path), position


# ---- Writing ----------------------------------------------------------------

def write(path, plots):
    """Write plots as an ASCII raw file in the layout ngspice uses."""
    with open(path, "w") as stream:
        for plot in plots:
            table = np.column_stack([plot.vectors[name] for name in plot.names])
            complex_data = np.iscomplexobj(table)
            stream.write(f"Title: {plot.title}\n"
                         f"Plotname: {plot.name}\n"
                         f"Flags: {'complex' if complex_data else 'real'}\n"
                         f"No. Variables: {table.shape[1]}\n"
                         f"No. Points: {table.shape[0]}\n"
                         "Variables:\n")
            for index, name in enumerate(plot.names):
                stream.write(f"\t{index}\t{name}\t{'notype' if index else name}\n")
            stream.write("Values:\n")
            for point, row in enumerate(table):
                if complex_data:
                    cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
                else:
                    cells = [f"{value:.15e}" for value in row]
                stream.write(f" {point}\t" + "\n\t".join(cells) + "\n\n")
