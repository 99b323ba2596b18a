"""Reading ngspice raw files."""

from pathlib import Path

import numpy as np
from spicelib import RawRead

from titlna.measure import RawFileError


def read_raw(path, require=(), newer_than=None):
    """Return the vectors of the first plot in an ngspice raw file by lower-case name.

    The sweep axis is real (``time`` or ``frequency``), AC traces stay complex.
    Every name in ``require`` must be present. With ``newer_than`` (the deck of
    the run) the raw file must not be older than that file.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: raw file is empty")

    # run folders are reused, so a deck that wrote nothing would leave the last run's file
    if newer_than is not None:
        newer_than = Path(newer_than)
        if not newer_than.is_file():
            raise RawFileError(f"{newer_than}: no such file to date the raw file against")
        if path.stat().st_mtime < newer_than.stat().st_mtime:
            raise RawFileError(f"{path}: raw file is older than {newer_than.name}, left from an earlier run")

    # spicelib raises many exception types on a damaged file
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: cannot read raw file ({error})") from error
    if raw.get_nr_plots() == 0 or raw.nPoints == 0:
        raise RawFileError(f"{path}: no plot with data in raw file")

    # spicelib takes a number cut off at the end of an ascii file for a shorter valid one
    if raw.raw_type.lower().startswith("values") and not path.read_bytes().endswith(b"\n"):
        raise RawFileError(f"{path}: ascii raw file is truncated")

    names = raw.get_trace_names()
    points = raw.nPoints
    vectors = {name.lower(): np.asarray(raw.get_trace(name).get_wave()) for name in names}

    # the axis of an AC or noise plot is stored as complex
    axis = names[0].lower()
    if np.iscomplexobj(vectors[axis]):
        if np.any(vectors[axis].imag != 0):
            raise RawFileError(f"{path}: sweep axis {axis} is not real")
        vectors[axis] = vectors[axis].real

    for name, values in vectors.items():
        if values.shape != (points,):
            raise RawFileError(f"{path}: vector {name} has {values.size} of {points} points")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: vector {name} has non-finite values")

    missing = [name for name in require if name.lower() not in vectors]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)} (has {', '.join(vectors)})")
    return vectors


def read_ascii_vectors(path, newer_than=None):
    """Name and real values of every vector of an ascii ngspice raw file, in file order.

    Unlike read_raw, names may repeat (the kit's devices give some noise sources one
    name twice) and may hold spaces. The first vector is the sweep axis.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if newer_than is not None and path.stat().st_mtime < Path(newer_than).stat().st_mtime:
        raise RawFileError(f"{path}: raw file is older than {Path(newer_than).name}, left from an earlier run")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: not an ascii raw file ({error})") from error

    def header(key):
        for line in lines:
            if line.startswith(key):
                return line[len(key):].strip()
        raise RawFileError(f"{path}: no '{key}' line")

    if "complex" in header("Flags:"):
        raise RawFileError(f"{path}: complex data, a real plot is needed")
    try:
        count = int(header("No. Variables:"))
        points = int(header("No. Points:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError as error:
        raise RawFileError(f"{path}: garbled header ({error})") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) != 3 or not fields[0].strip().isdigit():
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count or start + count != values_at:
        raise RawFileError(f"{path}: {len(names)} variable lines for {count} variables")

    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value line {line!r}") from error
    if len(numbers) != count * points or points == 0:
        raise RawFileError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count).T
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: non-finite values")
    return [(name, data[i]) for i, name in enumerate(names)]
