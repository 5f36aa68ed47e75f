import os

import numpy as np

from .spectrum import MeasureError


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path} has no header of vector names")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path} starts with numbers, not vector names (set wr_vecnames)")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values for {len(header)} names")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_raw(path):
    """Read an ngspice binary raw file of real vectors (a transient or an operating point).

    The values are mapped from the file, not copied, since a whole-circuit run holds gigabytes."""
    marker_text = b"Binary:\n"
    try:
        with open(path, "rb") as handle:
            head = b""
            while marker_text not in head:
                chunk = handle.read(1 << 16)
                if not chunk:
                    break
                head += chunk
        size = os.path.getsize(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = head.find(marker_text)
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = head[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path} holds complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} header lacks its counts") from error
    if len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} of {count} variables")
    start = marker + len(marker_text)
    if count * points == 0 or size - start < 8 * count * points:
        raise MeasureError(f"{path} is cut short")
    data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
    return {name: data[:, column] for column, name in enumerate(names)}
