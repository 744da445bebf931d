"""The kit's SG13_dev PCell library (nmos, cmim, rppd, inductor2, ...) in
plain Python with the PyPI `klayout` package, for every layout generator and
layout test."""
from __future__ import annotations

import sys
import tempfile

from orla.env import kit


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
