"""Writes small ngspice-format raw files for the measurement tests."""

import numpy as np


def write_raw(path, vectors, plotname="Transient Analysis", binary=True, truncate_bytes=0):
    """vectors: dict name -> array; the first is the scale (time or frequency)."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    npoints = len(columns[0])
    header = [
        "Title: konari-wake test case",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {npoints}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("frequency" if name == "frequency" else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        header.append("Binary:")
        table = np.column_stack(columns).astype(complex if is_complex else float)
        if is_complex:
            flat = np.empty((npoints, 2 * len(names)))
            flat[:, 0::2] = table.real
            flat[:, 1::2] = table.imag
            body = flat.astype("<f8").tobytes()
        else:
            body = table.astype("<f8").tobytes()
        blob = ("\n".join(header) + "\n").encode() + body
    else:
        header.append("Values:")
        lines = []
        for point in range(npoints):
            for index, column in enumerate(columns):
                value = column[point]
                text = f"{value.real!r},{value.imag!r}" if is_complex else repr(float(value))
                lines.append((f"{point}" if index == 0 else "") + "\t" + text)
        blob = ("\n".join(header + lines) + "\n").encode()
    if truncate_bytes:
        blob = blob[:-truncate_bytes]
    with open(path, "wb") as handle:
        handle.write(blob)
    return path
