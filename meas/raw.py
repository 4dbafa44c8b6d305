"""ngspice raw-file reader (binary or ascii, real or complex)."""

import os
import numpy as np


def _header_value(line):
    return line.split(":", 1)[1].strip()


def read_raw_plots(path):
    """Return a list of (plotname, {vector: array}) for every plot in the file."""
    if not os.path.isfile(path):
        raise ValueError(f"raw file missing: {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise ValueError(f"raw file empty: {path}")

    plots = []
    pos = 0
    while pos < len(data):
        plotname, flags, names, npoints = None, "", [], None
        nvars = None
        # header
        while True:
            end = data.find(b"\n", pos)
            if end < 0:
                raise ValueError(f"raw file truncated in a header: {path}")
            line = data[pos:end].decode("latin-1").rstrip("\r")
            pos = end + 1
            key = line.split(":", 1)[0].strip().lower()
            if key == "plotname":
                plotname = _header_value(line)
            elif key == "flags":
                flags = _header_value(line).lower()
            elif key == "no. variables":
                nvars = int(_header_value(line))
            elif key == "no. points":
                npoints = int(_header_value(line))
            elif key == "variables":
                if nvars is None:
                    raise ValueError(f"raw file has no variable count: {path}")
                for _ in range(nvars):
                    end = data.find(b"\n", pos)
                    if end < 0:
                        raise ValueError(f"raw file truncated in its variables: {path}")
                    fields = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    if len(fields) < 3:
                        raise ValueError(f"garbled variable line in {path}")
                    names.append(fields[1].lower())
            elif key in ("binary", "values"):
                break
            elif line.strip() == "" and pos >= len(data):
                raise ValueError(f"raw file truncated in a header: {path}")
        if plotname is None or npoints is None or not names:
            raise ValueError(f"raw file header incomplete: {path}")
        is_complex = "complex" in flags
        width = 2 if is_complex else 1

        if key == "binary":
            count = npoints * nvars * width
            nbytes = count * 8
            if pos + nbytes > len(data):
                raise ValueError(
                    f"raw file truncated: {path} holds {(len(data) - pos) // 8} of {count} values")
            flat = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
            pos += nbytes
            table = flat.reshape(npoints, nvars * width)
            if is_complex:
                table = table[:, 0::2] + 1j * table[:, 1::2]
        else:
            table = np.empty((npoints, nvars), dtype=complex if is_complex else float)
            tokens = []
            need = npoints * (nvars + 1)
            while len(tokens) < need:
                end = data.find(b"\n", pos)
                if end < 0:
                    end = len(data)
                if pos >= len(data):
                    raise ValueError(f"raw file truncated in its values: {path}")
                tokens.extend(data[pos:end].decode("latin-1").split())
                pos = end + 1
            try:
                for point in range(npoints):
                    row = tokens[point * (nvars + 1) + 1:(point + 1) * (nvars + 1)]
                    for index, text in enumerate(row):
                        if is_complex:
                            re_part, im_part = text.split(",")
                            table[point, index] = complex(float(re_part), float(im_part))
                        else:
                            table[point, index] = float(text)
            except ValueError as error:
                raise ValueError(f"garbled value in {path}: {error}") from None

        vectors = {name: np.array(table[:, index]) for index, name in enumerate(names)}
        for axis in ("frequency", "time"):
            if axis in vectors and is_complex:
                vectors[axis] = vectors[axis].real
        if not is_complex and "time" in vectors and np.any(np.diff(vectors["time"]) < 0):
            raise ValueError(f"time runs backwards in {path}")
        plots.append((plotname, vectors))
        # skip blank lines between plots
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    return plots


def read_raw(path, plot=0):
    """Vectors of one plot (the first by default), keyed by lower-case name."""
    plots = read_raw_plots(path)
    if plot >= len(plots) or plot < -len(plots):
        raise ValueError(f"raw file {path} has {len(plots)} plots, not {plot + 1}")
    return plots[plot][1]
