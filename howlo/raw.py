# =============================================================================
# raw.py
# ngspice raw file reader on spicelib
# =============================================================================

import mmap

import numpy as np
from spicelib import RawRead, SpiceReadException


class RawError(ValueError):
    pass


# spicelib faults that mean a garbled file rather than a bug
SPICELIB_ERRORS = (SpiceReadException, ValueError, KeyError, IndexError, NotImplementedError)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _check_header(plot, number, path):
    # A short binary plot makes spicelib start the next header inside the
    # following plot, which only shows as a first line without 'Title:'.
    title = next((line for line in plot.header if line.strip()), "")
    if not title.startswith("Title:"):
        raise RawError(f"{path}: plot {number} does not start with a 'Title:' line")

    flags = [flag.lower() for flag in plot.flags]
    if "unpadded" in flags:
        raise RawError(f"{path}: unpadded raw files are not supported")
    if "real" not in flags and "complex" not in flags:
        raise RawError(f"{path}: unknown flags {' '.join(plot.flags)!r}")

    count = len(plot.get_trace_names())
    if count != plot.nVariables:
        raise RawError(f"{path}: header lists {count} of {plot.nVariables} variables")


def _check_tail(plot, record, path):
    # spicelib stops after the last complete plot and silently drops what
    # follows (extra fields, a cut header). Only white space may follow the
    # data of the last plot.
    label = b"Binary:" if plot.raw_type == "binary:" else b"Values:"
    with open(path, "rb") as stream, \
            mmap.mmap(stream.fileno(), 0, access=mmap.ACCESS_READ) as data:
        start = data.find(b"\n", data.rfind(label)) + 1
        if plot.raw_type == "binary:":
            if data[start + plot.nPoints * record:].strip():
                raise RawError(f"{path}: data follows the last plot")
        else:
            fields = len(data[start:].split())
            needed = plot.nPoints * (plot.nVariables + 1)
            if fields != needed:
                raise RawError(f"{path}: ascii data of the last plot has {fields} of {needed} fields")


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the last plot of an ngspice raw file, keyed by lower-case name.

    Binary and ascii files, real and complex, are read. In a complex plot the
    scale (frequency) is returned as a real vector.
    """
    # Headers only, because traces_to_read='*' takes the names of the first
    # plot for every plot. The dialect is given for files without 'Command:'.
    try:
        plots = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False).plots
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    except SPICELIB_ERRORS as error:
        raise RawError(f"{path}: spicelib cannot read the file ({error})") from error

    if not plots:
        raise RawError(f"{path}: no complete plot found")
    for number, plot in enumerate(plots, start=1):
        _check_header(plot, number, path)

    # Last plot
    last = plots[-1]
    names = last.get_trace_names()
    try:
        last.read_trace_data(names)
        waves = [np.array(last.get_wave(name)) for name in names]
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    except SPICELIB_ERRORS as error:
        raise RawError(f"{path}: spicelib cannot read the file ({error})") from error
    _check_tail(last, sum(wave.itemsize for wave in waves), path)

    vectors = {name.lower(): wave for name, wave in zip(names, waves)}
    if np.iscomplexobj(waves[0]):
        vectors[names[0].lower()] = waves[0].real.copy()
    return vectors
