"""Reader for ngspice binary/ascii raw files (one or more plots per file).

Each plot is {"title", "vectors": {name: array}, "types": {name: type}}: the
type is the raw file's own word for the variable (ngspice writes "voltage"
for a node, "current" for a branch or a `let` derived from one, "notype"
for a device parameter read into a `let`, "time"/"frequency" for a scale).
Names are normalised as ngspice names them in memory (v(n) -> n,
i(src) -> src#branch)."""
from __future__ import annotations

import numpy as np


def _norm(name: str) -> str:
    """v(node) -> node, i(src) -> src#branch, as ngspice names them in-memory."""
    n = name.lower()
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    if n.startswith("i(") and n.endswith(")"):
        return n[2:-1] + "#branch"
    return n


def read(path) -> list[dict]:
    data = open(path, "rb").read()
    plots, pos = [], 0
    while pos < len(data):
        hdr = {}
        names, types = [], []
        while True:
            end = data.index(b"\n", pos)
            line = data[pos:end].decode("latin-1")
            pos = end + 1
            if line.startswith("Variables:"):
                nvars = int(hdr["No. Variables"])
                for _ in range(nvars):
                    end = data.index(b"\n", pos)
                    parts = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    names.append(_norm(parts[1]))
                    types.append(parts[2].lower() if len(parts) > 2 else "notype")
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                kind = line[:-1]
                break
            if ":" in line:
                k, v = line.split(":", 1)
                hdr[k.strip()] = v.strip()
        nv, npts = int(hdr["No. Variables"]), int(hdr["No. Points"])
        cplx = "complex" in hdr.get("Flags", "")
        if kind == "Binary":
            width = 2 if cplx else 1
            n = nv * npts * width
            arr = np.frombuffer(data, dtype="<f8", count=n, offset=pos)
            pos += n * 8
            arr = arr.reshape(npts, nv, width)
            vals = arr[..., 0] + 1j * arr[..., 1] if cplx else arr[..., 0]
        else:
            rows = []
            tokens = []
            while len(tokens) < npts * (nv + 1):
                end = data.find(b"\n", pos)
                end = len(data) if end < 0 else end
                tokens += data[pos:end].decode().split()
                pos = end + 1
            toks = iter(tokens)
            for _ in range(npts):
                next(toks)
                row = []
                for _ in range(nv):
                    t = next(toks)
                    if cplx:
                        re, im = t.split(",")
                        row.append(complex(float(re), float(im)))
                    else:
                        row.append(float(t))
                rows.append(row)
            vals = np.array(rows)
        plots.append({"title": hdr.get("Plotname", ""),
                      "vectors": {name.lower(): vals[:, i] for i, name in enumerate(names)},
                      "types": {name.lower(): types[i] for i, name in enumerate(names)}})
    return plots
