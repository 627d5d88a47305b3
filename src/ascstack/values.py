"""Lengths as the command line gives them (40u, 600n, 0.6um)."""

import re

from ascstack import DesignError
from ascstack.layout.rules import GRID_NM

_SCALE_NM = {"n": 1, "nm": 1, "u": 1000, "um": 1000}
_LENGTH = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")


def length_nm(text, what="length"):
    """Parse a length into integer nanometres on the drawing grid."""
    match = _LENGTH.match(str(text))
    if not match:
        raise DesignError(f"{what} '{text}' is not a number with a unit (for example 40u or 600n)")
    number, unit = match.groups()
    if not unit:
        raise DesignError(f"{what} '{text}' has no unit; use n, nm, u or um")
    if unit.lower() not in _SCALE_NM:
        raise DesignError(f"{what} '{text}' has an unknown unit '{unit}'; use n, nm, u or um")
    value = float(number) * _SCALE_NM[unit.lower()]
    if value <= 0:
        raise DesignError(f"{what} '{text}' must be positive")
    rounded = round(value)
    if abs(value - rounded) > 1e-6 or rounded % GRID_NM:
        raise DesignError(f"{what} '{text}' is off the {GRID_NM} nm drawing grid")
    return rounded


def um(value_nm):
    return f"{value_nm / 1000:g}u"


_SCALE_A = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_CURRENT = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")


def current_a(text, what="current"):
    """Parse a current (37m, 37mA, 0.037A, 250u) into amperes."""
    match = _CURRENT.match(str(text))
    if not match:
        raise DesignError(f"{what} '{text}' is not a number with a unit (for example 37m or 250uA)")
    number, unit = match.groups()
    if not unit:
        raise DesignError(f"{what} '{text}' has no unit; use for example 37m, 37mA or 0.037A")
    prefix = unit[:-1] if unit.endswith("A") else unit
    if prefix not in _SCALE_A or (prefix == "" and unit != "A"):
        raise DesignError(f"{what} '{text}' has an unknown unit '{unit}'; use f, p, n, u or m, with or without A")
    value = float(number) * _SCALE_A[prefix]
    if value <= 0:
        raise DesignError(f"{what} '{text}' must be positive")
    return value
