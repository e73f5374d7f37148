"""The one error type of the package: a figure that cannot be given is an error, never a number."""


class VescelError(ValueError):
    """Input that yields no valid figure (missing point, bad count, wrong file layout)."""
