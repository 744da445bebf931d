"""The kit's SG13_dev PCell library (nmos, cmim, rppd, inductor2, ...) in
plain Python with the PyPI `klayout` package, for every layout generator and
layout test."""
from __future__ import annotations

import sys
import tempfile
import threading

from orla.env import kit


# The kit's PCell code builds each PCell in one process-wide context
# (pycell4klayout's PyCellContext): two threads instantiating a PCell at once
# were seen here to fail ("Impl not set!", and an inductor2 drawn without its
# IND pins).  Code that instantiates PCells outside a layout build holds this.
PCELL_LOCK = threading.RLock()


def klayout_db():
    """klayout.db with the kit's SG13_dev PCell library registered.

    The kit's library writes each preprocessed PCell module to a fixed name
    in the temporary folder (`<tmp>/<module>_pre.py`) and deletes it again on
    import: two processes importing it at once were seen here to fail with
    FileNotFoundError (pytest and the background sign-off do).  The import
    is therefore done with a temporary folder of this process's own."""
    pylib = kit() / "libs.tech" / "klayout" / "python"
    for p in (pylib, pylib / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    import klayout.db as db
    if "sg13g2_pycell_lib" not in sys.modules:
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="sg13g2_pycell_") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
            finally:
                tempfile.tempdir = saved
    return db


CONTEXT_CELL = b"$$$CONTEXT_INFO$$$"    # where KLayout keeps its library and PCell links in a GDS


def read_stored(gds):
    """The layout a GDS file holds, as stored: a klayout.db.Layout.

    KLayout writes the links of library and PCell cells into a structure of
    its own ($$$CONTEXT_INFO$$$) and, reading the file where the library is
    registered (any process that called klayout_db(): every generator and
    layout test), rebuilds those cells from the library's code: a check of
    the file would see the library's output, and two threads rebuilding at
    once were seen here to drop devices (two switches of the attenuator
    missing from a wrapper written that way).  That structure is left out of
    the stream, so every cell is read as the geometry the file holds."""
    import struct
    import klayout.db as db
    data = open(gds, "rb").read()
    out, i, skip = bytearray(), 0, False
    while i < len(data):
        if i + 4 > len(data):
            raise ValueError(f"{gds}: truncated GDS record at byte {i}")
        n, rtype = struct.unpack(">HB", data[i:i + 3])
        if n < 4:
            raise ValueError(f"{gds}: GDS record of length {n} at byte {i}")
        rec = data[i:i + n]
        if rtype == 0x05:                                   # BGNSTR: the next STRNAME decides
            start, i = rec, i + n
            n2, t2 = struct.unpack(">HB", data[i:i + 3])
            name = data[i + 4:i + n2].rstrip(b"\0")
            skip = t2 == 0x06 and name == CONTEXT_CELL
            if not skip:
                out += start
            continue
        if not skip:
            out += rec
        if rtype == 0x07:                                   # ENDSTR
            skip = False
        if rtype == 0x04:                                   # ENDLIB
            break
        i += n
    ly = db.Layout()
    ly.read_bytes(bytes(out))
    return ly
