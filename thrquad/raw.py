"""Reader of ngspice raw files (binary or ascii), real transient plots.

read(path) -> (names, data): names are the vector names in file order, data a dict of numpy arrays.
Anything short of a whole, well-formed file raises RawError with the reason: a missing file, a
header that is not ngspice's, a count that does not match, a truncated or padded binary block, a
value that is not a number.
"""

import os

import numpy as np


class RawError(Exception):
    """The raw file is missing, truncated or garbled."""


_NEEDED = ("No. Variables:", "No. Points:", "Flags:")


def read(path):
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such raw file")
    with open(path, "rb") as f:
        blob = f.read()
    header = {}
    names = []
    pos = 0
    mode = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before the data block")
        try:
            line = blob[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError as e:
            raise RawError(f"{path}: header is not text ({e})") from None
        pos = end + 1
        if line.startswith("Binary:"):
            mode = "binary"
            break
        if line.startswith("Values:"):
            mode = "ascii"
            break
        if line.startswith("Variables:"):
            nvar = _count(header, "No. Variables:", path)
            for _ in range(nvar):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                words = blob[pos:end].decode("ascii", "replace").split()
                pos = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1])
            continue
        key, sep, value = line.partition(":")
        if sep:
            header[key.strip() + ":"] = value.strip()
    for k in _NEEDED:
        if k not in header:
            raise RawError(f"{path}: header lacks '{k}'")
    if "complex" in header["Flags:"]:
        raise RawError(f"{path}: complex plot; a transient raw file is real")
    nvar = _count(header, "No. Variables:", path)
    npts = _count(header, "No. Points:", path)
    if len(names) != nvar:
        raise RawError(f"{path}: {len(names)} variables listed, header says {nvar}")
    if npts < 2:
        raise RawError(f"{path}: {npts} points")
    if mode == "binary":
        body = blob[pos:]
        want = nvar * npts * 8
        if len(body) != want:
            raise RawError(f"{path}: binary block holds {len(body)} bytes, "
                           f"{nvar} x {npts} points need {want} (truncated or padded)")
        arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    else:
        words = blob[pos:].decode("ascii", "replace").split()
        if len(words) != npts * (nvar + 1):
            raise RawError(f"{path}: ascii block holds {len(words)} words, "
                           f"{npts} points need {npts * (nvar + 1)} (truncated or padded)")
        arr = np.empty((npts, nvar))
        for p in range(npts):
            row = words[p * (nvar + 1):(p + 1) * (nvar + 1)]
            if not row[0].isdigit() or int(row[0]) != p:
                raise RawError(f"{path}: point {p} is garbled ({row[0]!r})")
            try:
                arr[p] = [float(w) for w in row[1:]]
            except ValueError:
                raise RawError(f"{path}: point {p} holds a word that is not a number") from None
    if not np.all(np.isfinite(arr)):
        raise RawError(f"{path}: the data hold NaN or infinity")
    data = {n: arr[:, i].copy() for i, n in enumerate(names)}
    return names, data


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header '{key}' is missing or not a count") from None


def write_ascii(path, names, columns, title="thrquad test"):
    """Write an ngspice-style ascii raw file (used by the tests for synthetic signals)."""
    npts = len(columns[0])
    with open(path, "w") as f:
        f.write(f"Title: {title}\nDate: none\nPlotname: Transient Analysis\nFlags: real\n")
        f.write(f"No. Variables: {len(names)}\nNo. Points: {npts}\nVariables:\n")
        for i, n in enumerate(names):
            kind = "time" if i == 0 else "voltage"
            f.write(f"\t{i}\t{n}\t{kind}\n")
        f.write("Values:\n")
        for p in range(npts):
            f.write(f" {p}\t{columns[0][p]:.17e}\n")
            for c in columns[1:]:
                f.write(f"\t{c[p]:.17e}\n")


def write_binary(path, names, columns, title="thrquad test"):
    """Write an ngspice-style binary raw file (used by the tests)."""
    npts = len(columns[0])
    head = (f"Title: {title}\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {npts}\nVariables:\n")
    for i, n in enumerate(names):
        kind = "time" if i == 0 else "voltage"
        head += f"\t{i}\t{n}\t{kind}\n"
    head += "Binary:\n"
    arr = np.column_stack([np.asarray(c, dtype="<f8") for c in columns])
    with open(path, "wb") as f:
        f.write(head.encode("ascii"))
        f.write(arr.tobytes())
