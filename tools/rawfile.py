"""Reader for ngspice raw files: binary and ASCII, real and complex, one plot or several."""
from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, truncated or garbled."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]                      # variable names in file order, as written
    data: dict[str, np.ndarray]           # name -> 1-D array (complex when the plot is)
    header: dict[str, str] = field(default_factory=dict)   # every 'Key: value' header line

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags.lower().split()

    def find(self, name: str) -> str | None:
        """The variable name as written that matches `name` (exact, else case-insensitive)."""
        if name in self.data:
            return name
        low = [n for n in self.names if n.lower() == name.lower()]
        return low[0] if low else None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self.find(name)
        if key is None:
            raise KeyError(name)
        return self.data[key]


def find_plot(plots: list[Plot], *names: str) -> Plot:
    """The first plot that holds every one of `names`; KeyError when none does."""
    for plot in plots:
        if all(plot.find(n) is not None for n in names):
            return plot
    held = "; ".join(f"{p.plotname}: {', '.join(p.names)}" for p in plots)
    raise KeyError(f"no plot holds {', '.join(names)} (plots: {held})")


_REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")
_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
                "Command", "Option", "Dimensions")


def read(path: str | os.PathLike) -> list[Plot]:
    """Every plot in the raw file at `path`, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise RawFileError(f"{path}: cannot read: {e.strerror or e}") from None
    if not buf.strip():
        raise RawFileError(f"{path}: file is empty")
    plots, pos = [], 0
    while pos < len(buf):
        if not buf[pos:].strip():              # trailing blank lines after the last plot
            break
        plot, pos = _read_plot(path, buf, pos, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_plot(path: str, buf: bytes, pos: int, number: int) -> tuple[Plot, int]:
    where = f"{path}: plot {number}"
    header: dict[str, str] = {}
    names: list[str] = []
    # Header lines up to 'Variables:'.
    while True:
        line, pos = _line(buf, pos, where)
        if not line.strip():
            if header:
                raise RawFileError(f"{where}: blank line inside the header")
            continue                         # blank lines between plots
        key, sep, value = line.partition(":")
        key = key.strip()
        if key == "Variables":
            break
        if key in ("Binary", "Values") or (not sep and line[:1].isspace()):
            raise RawFileError(f"{where}: header has no 'Variables:' line")
        if not sep:
            raise RawFileError(f"{where}: header line without 'Key:' form: {line[:60]!r}")
        if key not in _HEADER_KEYS:
            raise RawFileError(f"{where}: unknown header line {line[:60]!r}")
        if key == "Title" and header:
            raise RawFileError(f"{where}: new 'Title:' before 'Variables:' (header cut short)")
        header[key] = value.strip()
    for key in _REQUIRED:
        if key not in header:
            raise RawFileError(f"{where}: header has no '{key}:' line")
    nvars = _count(header["No. Variables"], "No. Variables", where)
    npts = _count(header["No. Points"], "No. Points", where)
    if nvars < 1:
        raise RawFileError(f"{where}: 'No. Variables: {nvars}' holds no variable")
    if npts < 1:
        raise RawFileError(f"{where}: 'No. Points: {npts}' holds no data")
    words = header["Flags"].lower().split()
    if ("real" in words) == ("complex" in words):
        raise RawFileError(f"{where}: Flags {header['Flags']!r} say neither real nor complex")
    if not set(words) <= {"real", "complex", "padded"}:
        raise RawFileError(f"{where}: unsupported Flags {header['Flags']!r}")
    is_complex = "complex" in words
    # Variable lines up to 'Binary:' or 'Values:'.
    while True:
        line, pos = _line(buf, pos, where)
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            break
        fields = [s for s in stripped.split("\t") if s] if "\t" in stripped else stripped.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise RawFileError(f"{where}: malformed variable line {line[:60]!r}")
        if int(fields[0]) != len(names):
            raise RawFileError(f"{where}: variable line {line[:60]!r} is out of order")
        if fields[1] in names:
            raise RawFileError(f"{where}: variable {fields[1]!r} written twice")
        names.append(fields[1])
    if len(names) != nvars:
        raise RawFileError(f"{where}: 'No. Variables: {nvars}' but {len(names)} variable lines")
    if stripped == "Binary:":
        values, pos = _binary(buf, pos, npts, nvars, is_complex, where)
    else:
        values, pos = _ascii(buf, pos, npts, nvars, is_complex, where)
    if pos < len(buf) and not buf[pos:].lstrip().startswith(b"Title:") and buf[pos:].strip():
        raise RawFileError(f"{where}: data do not end where 'No. Points: {npts}' says "
                           f"(unexpected bytes at offset {pos})")
    data = {n: values[:, i].copy() for i, n in enumerate(names)}
    plot = Plot(header.get("Title", ""), header["Plotname"], header["Flags"], names, data, header)
    return plot, pos


def _line(buf: bytes, pos: int, where: str) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{where}: header cut short (file ends before 'Binary:' or 'Values:')")
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _count(text: str, key: str, where: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{where}: '{key}: {text}' is not a whole number") from None


def _binary(buf, pos, npts, nvars, is_complex, where):
    width = 2 if is_complex else 1
    nbytes = 8 * npts * nvars * width
    have = len(buf) - pos
    if have < nbytes:
        full = have // (8 * nvars * width)
        raise RawFileError(f"{where}: truncated binary data: 'No. Points: {npts}' needs "
                           f"{nbytes} bytes, file holds {have} ({full} whole points)")
    raw = np.frombuffer(buf, dtype="<f8", count=npts * nvars * width, offset=pos)
    raw = raw.reshape(npts, nvars, width)
    values = raw[..., 0] + 1j * raw[..., 1] if is_complex else raw[..., 0].copy()
    return values, pos + nbytes


def _ascii(buf, pos, npts, nvars, is_complex, where):
    # Data run to the next 'Title:' line or to the end of the file.
    nxt = buf.find(b"\nTitle:", pos - 1)
    end = len(buf) if nxt < 0 else nxt + 1
    text = buf[pos:end].decode("latin-1")
    if not text.endswith("\n"):
        raise RawFileError(f"{where}: truncated ASCII data: the last value line has no "
                           f"line end (file cut inside a number?)")
    tokens = text.split()
    need = npts * (nvars + 1)
    if len(tokens) != need:
        whole = len(tokens) // (nvars + 1)
        kind = "truncated" if len(tokens) < need else "too many"
        raise RawFileError(f"{where}: {kind} ASCII data: 'No. Points: {npts}' with "
                           f"{nvars} variables needs {need} numbers, found {len(tokens)} "
                           f"({whole} whole points)")
    values = np.empty((npts, nvars), dtype=complex if is_complex else float)
    for p in range(npts):
        row = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
        if row[0] != str(p):
            raise RawFileError(f"{where}: point {p} starts with {row[0]!r}, not its index")
        for i, tok in enumerate(row[1:]):
            values[p, i] = _number(tok, is_complex, where, p, i)
    return values, end


def _number(tok, is_complex, where, p, i):
    try:
        if is_complex:
            re, im = tok.split(",")
            return complex(float(re), float(im))
        return float(tok)
    except ValueError:
        raise RawFileError(f"{where}: point {p}, variable {i}: {tok!r} is not a "
                           f"{'complex ' if is_complex else ''}number") from None
