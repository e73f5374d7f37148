"""The one error type of the package: a figure that cannot be given is an error, never a number."""

import os
from pathlib import Path


class VescelError(ValueError):
    """Input that yields no valid figure (missing point, bad count, wrong file layout)."""


def signoff_paths(*extra: str) -> tuple:
    """What the sign-off gives a command bench: the run folder, header and netlist ($SIGNOFF_DIR,
    $SIGNOFF_HEADER, $SIGNOFF_NETLIST) as Paths, then each further variable named in extra as
    text. A variable that is not set is an error."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + extra
    try:
        values = [os.environ[n] for n in names]
    except KeyError as exc:
        raise VescelError(f"{exc.args[0]} is not set (run it from signoff)") from None
    return tuple(Path(v) for v in values[:3]) + tuple(values[3:])
