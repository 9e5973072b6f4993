"""Reader for ngspice raw files (binary or ASCII, real transient data)."""

import numpy as np


class RawError(Exception):
    pass


def _header(handle):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            raise RawError("raw file ends inside its header")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields["no. variables"])
            for index in range(count):
                entry = handle.readline().decode("latin-1").split()
                if len(entry) < 3 or int(entry[0]) != index:
                    raise RawError("garbled variable list at entry %d" % index)
                names.append(entry[1].lower())
            continue
        if key in ("binary", "values"):
            return fields, names, key
        fields[key] = value.strip()


def read(path):
    """Return (names, data) with data[i] the samples of names[i]."""
    with open(path, "rb") as handle:
        fields, names, kind = _header(handle)
        for required in ("no. variables", "no. points", "flags"):
            if required not in fields:
                raise RawError("raw header has no '%s'" % required)
        if "complex" in fields["flags"]:
            raise RawError("complex raw data is not transient data")
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        if len(names) != count or count < 2:
            raise RawError("raw header lists %d of %d variables" % (len(names), count))
        if kind == "binary":
            payload = handle.read()
            expected = 8 * count * points
            if len(payload) < expected:
                raise RawError("raw data holds %d of %d bytes" % (len(payload), expected))
            data = np.frombuffer(payload[:expected], dtype="<f8").reshape(points, count).T
        else:
            values = handle.read().decode("latin-1").split()
            if len(values) < points * (count + 1):
                raise RawError("ASCII raw data is short")
            table = np.array(values[: points * (count + 1)]).reshape(points, count + 1)
            data = table[:, 1:].astype(float).T
    if points < 2:
        raise RawError("raw file holds fewer than two points")
    return names, np.ascontiguousarray(data)


def write(path, names, columns):
    """Write a binary raw file (used by the tests to make known signals)."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    points = len(columns[0])
    lines = [
        "Title: written by spice_raw.write",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: %d" % len(names),
        "No. Points: %d" % points,
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append("\t%d\t%s\t%s" % (index, name, kind))
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("latin-1"))
        handle.write(np.stack(columns, axis=1).astype("<f8").tobytes())
