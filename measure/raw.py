# ==============================================================================
# raw.py  ngspice raw file reader and writer
# ==============================================================================

from pathlib import Path

import numpy as np

from measure import MeasureError


class RawError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _header(data, path):
    fields = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: header is not text near byte {position}") from None
        position = end + 1

        if names:
            if len(names) <= fields["count"]:
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(len(names) - 1):
                    raise RawError(f"{path}: bad variable line {line!r}")
                names.append((parts[1].lower(), parts[2].lower()))
                continue
            if line in ("Binary:", "Values:"):
                return fields, names[1:], line == "Binary:", position
            raise RawError(f"{path}: expected Binary: or Values:, got {line!r}")

        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line {line!r} does not parse")
        key = key.strip().lower()
        value = value.strip()
        if key == "variables":
            for needed in ("flags", "no. variables", "no. points"):
                if needed not in fields:
                    raise RawError(f"{path}: header lacks {needed!r}")
            try:
                fields["count"] = int(fields["no. variables"])
                fields["points"] = int(fields["no. points"])
            except ValueError:
                raise RawError(f"{path}: variable or point count does not parse") from None
            if fields["count"] < 1:
                raise RawError(f"{path}: no variables")
            names.append(None)
            continue
        fields[key] = value


def read_raw(path):
    """Return (time, vectors) of the single transient plot in an ngspice raw file."""
    path = Path(path)
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty file")
    fields, names, binary, position = _header(data, path)

    if "complex" in fields["flags"].lower():
        raise RawError(f"{path}: complex data ({fields.get('plotname', 'AC')}) is not supported")
    if names[0] != ("time", "time"):
        raise RawError(f"{path}: not a transient plot, its scale is {names[0][0]!r}")
    count = len(names)
    points = fields["points"]
    if points < 1:
        raise RawError(f"{path}: no points")

    # Data block
    if binary:
        size = 8 * count * points
        block = data[position:]
        if len(block) < size:
            raise RawError(f"{path}: truncated, {len(block)} of {size} data bytes")
        if len(block) > size:
            raise RawError(f"{path}: {len(block) - size} bytes after the data (a second plot?)")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        tokens = data[position:].split()
        if len(tokens) < (count + 1) * points:
            raise RawError(f"{path}: truncated, {len(tokens)} of {(count + 1) * points} values")
        if len(tokens) > (count + 1) * points:
            raise RawError(f"{path}: text after the data (a second plot?)")
        rows = np.array(tokens, dtype=object).reshape(points, count + 1)
        if list(rows[:, 0]) != [str(index).encode() for index in range(points)]:
            raise RawError(f"{path}: point numbers out of sequence")
        try:
            table = rows[:, 1:].astype(np.float64)
        except ValueError:
            raise RawError(f"{path}: a value does not parse") from None

    time = table[:, 0]
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time is not finite and ascending")

    # Names with and without v()
    vectors = {}
    for index, (name, kind) in enumerate(names):
        vectors[name] = table[:, index]
    for name, kind in names:
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            vectors.setdefault(name[2:-1], vectors[name])
        else:
            vectors.setdefault(f"v({name})", vectors[name])
    return time, vectors


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write_raw(path, time, vectors, binary=True, title="measure"):
    """Write a real transient plot as ngspice does; vectors maps names to arrays."""
    time = np.asarray(time, dtype=np.float64)
    columns = [time] + [np.asarray(values, dtype=np.float64) for values in vectors.values()]
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime"]
    for index, name in enumerate(vectors, start=1):
        kind = "current" if name.lower().startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack(columns)

    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(lines) + "\nBinary:\n").encode())
            stream.write(table.astype("<f8").tobytes())
        else:
            stream.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                text = "\n".join(f"\t{value:.15e}" for value in row)
                stream.write(f" {index}{text}\n\n".encode())
