"""Reader for ngspice raw files (binary or ASCII, real or complex), written by `write FILE vec ...`."""
from __future__ import annotations

import numpy as np

from . import MeasureError


def read_raw(path: str) -> dict[str, np.ndarray]:
    """Return the last plot of an ngspice raw file as {vector name (lower case): array}."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise MeasureError(f"raw file {path!r} can't be read: {e}") from e
    plots = []
    pos = 0
    while pos < len(data):
        names, npts, cplx, pos, values = _read_plot(data, pos, path)
        plots.append((names, npts, cplx, values))
    if not plots:
        raise MeasureError(f"raw file {path!r} holds no plot")
    names, npts, cplx, values = plots[-1]
    return {n: values[:, i] for i, n in enumerate(names)}


def _read_plot(data: bytes, pos: int, path: str):
    header: dict[str, str] = {}
    names: list[str] = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"raw file {path!r} ends inside a header")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if not line.strip():
            continue
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            nvar = int(header.get("no. variables", "0") or 0)
            if nvar <= 0:
                raise MeasureError(f"raw file {path!r}: no variables")
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"raw file {path!r} ends inside its variable list")
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"raw file {path!r}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = rest.strip()
    try:
        npts = int(header["no. points"])
    except (KeyError, ValueError) as e:
        raise MeasureError(f"raw file {path!r}: no point count") from e
    flags = header.get("flags", "real").lower()
    cplx = "complex" in flags
    nvar = len(names)
    if key == "binary":
        width = 16 if cplx else 8
        nbytes = npts * nvar * width
        if len(data) - pos < nbytes:
            raise MeasureError(f"raw file {path!r} is cut short: {len(data) - pos} of {nbytes} bytes")
        arr = np.frombuffer(data, dtype="<f8", count=npts * nvar * (2 if cplx else 1), offset=pos)
        pos += nbytes
        if cplx:
            arr = arr[0::2] + 1j * arr[1::2]
        values = arr.reshape(npts, nvar).copy()
        if cplx:
            # ngspice writes the scale of a complex plot as complex too; keep it real
            values = values.astype(complex)
    else:
        text = data[pos:].decode("latin-1").split()
        vals = []
        i = 0
        try:
            for _ in range(npts):
                i += 1  # point index
                for _ in range(nvar):
                    tok = text[i]
                    i += 1
                    if cplx:
                        re_s, im_s = tok.split(",")
                        vals.append(complex(float(re_s), float(im_s)))
                    else:
                        vals.append(float(tok))
        except (IndexError, ValueError) as e:
            raise MeasureError(f"raw file {path!r}: ASCII values garbled") from e
        values = np.array(vals).reshape(npts, nvar)
        pos = len(data)
    if npts == 0:
        raise MeasureError(f"raw file {path!r}: the plot has no points")
    if not cplx and not np.all(np.isfinite(values)):
        raise MeasureError(f"raw file {path!r}: non-finite values")
    return names, npts, cplx, pos, values


def vector(vecs: dict[str, np.ndarray], name: str) -> np.ndarray:
    """One vector by name, or MeasureError naming what is there.

    A vector made with `let` keeps its type, so ngspice may write `let i_avdd = -i(vavdd)` as
    "i(i_avdd)": a bare name also finds v(name) or i(name), if exactly one of them is there.
    """
    key = name.lower()
    if key not in vecs and "(" not in key:
        found = [k for k in (f"v({key})", f"i({key})") if k in vecs]
        if len(found) == 1:
            key = found[0]
    if key not in vecs:
        raise MeasureError(f"vector {name!r} is missing; the file has {sorted(vecs)}")
    return np.real(vecs[key])
