# ==============================================================================================
# rawfile.py: reader for ngspice raw files
# ==============================================================================================
"""Reader for ngspice raw files (binary and ascii, real and complex, one or more plots).

Anything unexpected is an error that names the file and the reason: the reader never guesses.

usage: from rawfile import read_raw, real_vector
"""
import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option")


class RawFileError(Exception):
    pass


def _line(data, pos, path):
    """Return (text of the line starting at pos, position after its newline)."""
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline (truncated?)")
    try:
        return data[pos:end].decode("ascii"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-ascii byte in header line {data[pos:end][:60]!r} "
                           f"(corrupted header)")


def _count(text, key, path):
    try:
        n = int(text)
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not an integer: {text!r}")
    if n < 1:
        raise RawFileError(f"{path}: '{key}' is {n}")
    return n


def _read_plot(data, pos, path):
    """Parse one plot from offset pos; return (plot dict, position after it).

    A plot is a header of 'Key: value' lines, a 'Variables:' list, then 'Binary:' (native
    little-endian doubles, one or two a value) or 'Values:' (ascii, 'index<TAB>value' then one
    value a line, 're,im' when complex). Another plot may follow.
    """
    head = {}
    while True:
        text, pos = _line(data, pos, path)
        if text in ("Variables:", "Values:", "Binary:"):
            break
        key, sep, value = text.partition(":")
        if not sep or key.strip().lower() not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {text!r}")
        head[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in head:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if text != "Variables:":
        raise RawFileError(f"{path}: '{text}' before 'Variables:'")
    nvar = _count(head["no. variables"], "No. Variables", path)
    npts = _count(head["no. points"], "No. Points", path)

    flags = head["flags"].lower().split()
    for f in flags:
        if f not in ("real", "complex", "padded"):
            raise RawFileError(f"{path}: unknown or unsupported flag {f!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags must hold one of 'real' or 'complex': {head['flags']!r}")
    cplx = "complex" in flags

    names = []
    for i in range(nvar):
        text, pos = _line(data, pos, path)
        f = text.split()
        if len(f) < 3 or f[0] != str(i):
            raise RawFileError(f"{path}: bad variable line {i}: {text!r}")
        name = f[1].lower()
        if name in names:
            raise RawFileError(f"{path}: vector {name!r} listed twice")
        names.append(name)
    text, pos = _line(data, pos, path)
    if text == "Binary:":
        vals, pos = _binary(data, pos, nvar, npts, cplx, path)
    elif text == "Values:":
        vals, pos = _ascii(data, pos, nvar, npts, cplx, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:' after {nvar} variables, "
                           f"found {text!r} (wrong variable count?)")
    plot = {"plotname": head["plotname"], "vectors": {}}
    for i, name in enumerate(names):
        plot["vectors"][name] = vals[:, i].copy()
    return plot, pos


def _binary(data, pos, nvar, npts, cplx, path):
    width = 2 if cplx else 1
    nbytes = 8 * width * nvar * npts
    if len(data) - pos < nbytes:
        raise RawFileError(f"{path}: truncated binary data: {len(data) - pos} bytes "
                           f"for {npts} points x {nvar} vectors ({nbytes} bytes)")
    a = np.frombuffer(data, dtype="<f8", count=width * nvar * npts, offset=pos)
    a = a.reshape(npts, nvar, width)
    vals = a[..., 0] + 1j * a[..., 1] if cplx else a[..., 0].copy()
    return vals, pos + nbytes


def _ascii(data, pos, nvar, npts, cplx, path):
    vals = np.zeros((npts, nvar), dtype=complex if cplx else float)
    lines = data[pos:].split(b"\n")
    tail = lines.pop()  # text after the last newline: a value there may have been cut short
    used = 0            # lines consumed

    def next_token():
        nonlocal used
        while used < len(lines):
            s = lines[used].strip()
            used += 1
            if s:
                return s.decode("ascii", "replace")
        cut = " (the last line has no newline)" if tail.strip() else ""
        raise RawFileError(f"{path}: truncated ascii data: file ends inside the values "
                           f"({npts} points x {nvar} vectors expected){cut}")

    def number(s, what):
        try:
            if cplx:
                re, sep, im = s.partition(",")
                if not sep:
                    raise ValueError
                return complex(float(re), float(im))
            return float(s)
        except ValueError:
            raise RawFileError(f"{path}: unparsable value {s!r} at {what}")

    for p in range(npts):
        s = next_token()
        f = s.split()
        if len(f) != 2 or f[0] != str(p):
            raise RawFileError(f"{path}: expected point {p} as 'index value', found {s!r}")
        vals[p, 0] = number(f[1], f"point {p}, vector 0")
        for v in range(1, nvar):
            s = next_token()
            if len(s.split()) != 1:
                raise RawFileError(f"{path}: expected one value at point {p}, vector {v}, "
                                   f"found {s!r}")
            vals[p, v] = number(s, f"point {p}, vector {v}")
    # skip blank lines after the last point
    while used < len(lines) and not lines[used].strip():
        used += 1
    return vals, pos + sum(len(x) + 1 for x in lines[:used])


def read_plots(path):
    """All plots of a raw file, in file order: [{'plotname': str, 'vectors': {name: array}}]."""
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as e:
        raise RawFileError(f"{path}: cannot read: {e.strerror}")
    if not data:
        raise RawFileError(f"{path}: empty file")
    plots, pos = [], 0
    while pos < len(data):
        if not data.startswith(b"Title:", pos):
            raise RawFileError(f"{path}: offset {pos}: expected 'Title:' to start a plot, "
                               f"found {data[pos:pos + 20]!r} (trailing or corrupted data)")
        plot, pos = _read_plot(data, pos, path)
        plots.append(plot)
    return plots


def read_raw(path, plot=None):
    """Vectors of a raw file as {lower-case name: numpy array}.

    Complex plots give complex arrays (the scale too, as ngspice writes it).  With several plots
    and plot=None the vectors are merged, and a name that is in two plots is an error; give
    plot (an index into read_plots) to take one plot.
    """
    plots = read_plots(path)
    if plot is not None:
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: has {len(plots)} plots, no plot {plot}")
        return plots[plot]["vectors"]
    out = {}
    for p in plots:
        for name, v in p["vectors"].items():
            if name in out:
                raise RawFileError(f"{path}: vector {name!r} is in more than one plot; "
                                   f"choose a plot")
            out[name] = v
    return out


def vector(vecs, name, path):
    """vecs[name] or a RawFileError naming the vectors that are there."""
    if name.lower() not in vecs:
        raise RawFileError(f"{path}: no vector {name!r}; it has: {', '.join(sorted(vecs))}")
    return vecs[name.lower()]


def real_vector(vecs, name, path):
    """A vector that must be real (a transient waveform): its float array."""
    v = vector(vecs, name, path)
    if np.iscomplexobj(v):
        if np.any(v.imag != 0):
            raise RawFileError(f"{path}: vector {name!r} is complex, a real one was expected")
        v = v.real
    return v
