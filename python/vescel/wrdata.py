"""Reading ngspice `wrdata` files.

Layout, checked by running ngspice 45 on this machine:

* default: each vector is written as its own scale column followed by its value columns:
  a real vector as ``scale value``, a complex vector (every vector of an ``.ac`` run) as
  ``scale re im``. Two complex vectors give ``f re1 im1 f re2 im2``.
* ``set wr_singlescale``: the scale once, then the value columns of each vector
  (``f re1 im1 re2 im2``).
* ``set wr_vecnames``: a first line of names (``frequency y y v(a) v(a)``).
* a .tran run's vectors are real: ``time value`` each (default), or ``time v1 v2 ...`` with
  ``wr_singlescale``.

Numbers are written as ``% .8e``: a frequency carries nine significant digits.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .errors import VescelError


def _read_table(path) -> tuple[list[str] | None, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise VescelError(f"{path}: no such file")
    names = None
    rows: list[list[float]] = []
    with path.open() as fh:
        for lineno, line in enumerate(fh, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                if names is None and not rows:
                    names = fields            # wr_vecnames header
                    continue
                raise VescelError(f"{path}:{lineno}: not a number in {line.strip()!r}")
            if rows and len(values) != len(rows[0]):
                raise VescelError(f"{path}:{lineno}: {len(values)} columns, "
                                  f"the first row has {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise VescelError(f"{path}: no data rows")
    table = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise VescelError(f"{path}: holds nan or inf")
    return names, table


def read_complex(path, index: int = 0) -> tuple[np.ndarray, np.ndarray]:
    """Return (scale, values) of complex vector number `index` of a wrdata file of an .ac run.

    Accepts the default layout (scale, re, im per vector) and the wr_singlescale layout, with
    or without the wr_vecnames header. A file whose columns fit neither layout, or that holds a
    real vector (two columns), is an error. The scale must rise strictly and be positive.
    """
    path = Path(path)
    names, table = _read_table(path)
    ncol = table.shape[1]
    scale = table[:, 0]

    repeated = ncol % 3 == 0 and all(np.array_equal(table[:, 3 * k], scale)
                                     for k in range(ncol // 3))
    if repeated:
        nvec = ncol // 3
        cols = [(3 * k + 1, 3 * k + 2) for k in range(nvec)]
    elif ncol >= 3 and (ncol - 1) % 2 == 0:
        nvec = (ncol - 1) // 2
        cols = [(1 + 2 * k, 2 + 2 * k) for k in range(nvec)]
    elif ncol == 2:
        raise VescelError(f"{path}: two columns (scale, value): a real vector; "
                          "wrdata of a complex .ac vector writes scale, re, im")
    else:
        raise VescelError(f"{path}: {ncol} columns fit no wrdata layout of complex vectors")
    if names is not None and len(names) != ncol:
        raise VescelError(f"{path}: header names {len(names)} columns, data has {ncol}")
    if not 0 <= index < nvec:
        raise VescelError(f"{path}: holds {nvec} complex vector(s), vector {index} asked for")
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        raise VescelError(f"{path}: the frequency does not rise strictly")
    if scale[0] <= 0:
        raise VescelError(f"{path}: frequency {scale[0]:g} is not positive")
    re_col, im_col = cols[index]
    return scale.copy(), table[:, re_col] + 1j * table[:, im_col]


def read_real(path, count: int | None = None) -> tuple[np.ndarray, list[np.ndarray]]:
    """Return (scale, [values, ...]) of the real vectors of a wrdata file of a .tran run.

    Accepts the default layout (scale, value per vector) and the wr_singlescale layout
    (scale, value, value, ...), with or without the wr_vecnames header; with the header the
    layout is read from the names (the scale named once: singlescale). `count`, when given, is
    the number of vectors the file must hold. The scale must not fall (ngspice writes a time
    point twice at a breakpoint) and must start at or above 0.
    """
    path = Path(path)
    names, table = _read_table(path)
    ncol = table.shape[1]
    scale = table[:, 0]
    if names is not None and len(names) != ncol:
        raise VescelError(f"{path}: header names {len(names)} columns, data has {ncol}")
    if ncol < 2:
        raise VescelError(f"{path}: {ncol} column: no vector beside the scale")
    if names is not None:
        paired = ncol % 2 == 0 and all(names[2 * k] == names[0] for k in range(ncol // 2))
    else:
        paired = ncol % 2 == 0 and all(np.array_equal(table[:, 2 * k], scale)
                                       for k in range(ncol // 2))
    cols = [2 * k + 1 for k in range(ncol // 2)] if paired else list(range(1, ncol))
    if paired and not all(np.array_equal(table[:, 2 * k], scale) for k in range(ncol // 2)):
        raise VescelError(f"{path}: the vectors' scale columns differ")
    if count is not None and len(cols) != count:
        raise VescelError(f"{path}: holds {len(cols)} real vector(s), want {count}")
    if len(scale) < 2 or np.any(np.diff(scale) < 0):
        raise VescelError(f"{path}: the time does not rise")
    if scale[0] < 0:
        raise VescelError(f"{path}: time {scale[0]:g} is negative")
    return scale.copy(), [table[:, c].copy() for c in cols]


def read_counts(path) -> tuple[int, int, int]:
    """Return (N0, N1, N2) from a file holding exactly three numbers (one line: N0 N1 N2).

    Each must be an integer count (a value more than 0.01 from an integer, as a count voltage
    caught mid-transition, is an error).
    """
    path = Path(path)
    if not path.is_file():
        raise VescelError(f"{path}: no such file")
    fields = path.read_text().split()
    try:
        values = [float(x) for x in fields]
    except ValueError:
        raise VescelError(f"{path}: not three numbers: {' '.join(fields)!r}")
    if len(values) != 3:
        raise VescelError(f"{path}: {len(values)} numbers, want three (N0 N1 N2)")
    counts = []
    for name, v in zip(("N0", "N1", "N2"), values):
        if not math.isfinite(v) or abs(v - round(v)) > 0.01:
            raise VescelError(f"{path}: {name} = {v!r} is not a whole count")
        counts.append(int(round(v)))
    return counts[0], counts[1], counts[2]
