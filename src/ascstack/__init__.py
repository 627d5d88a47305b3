"""ascstack: stacked thick-oxide cascode primitives on IHP SG13G2."""

__version__ = "0.1.0"

KIT = "ihp-sg13g2"


class DesignError(ValueError):
    """Input that no cell can be drawn from."""
