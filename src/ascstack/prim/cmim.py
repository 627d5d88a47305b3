"""An array of equal cap_cmim units that share both plates.

The units are square MIM plates in columns and rows, MIM.b apart, on one
Metal5 bottom plate that reaches MIM.c past the outer units. One TopMetal1
plate covers every unit and the gaps between them, and each unit reaches it
through its own field of top vias. The unit side is the grid value that
brings the units closest to the requested capacitance at cap_typ.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ascstack import DesignError, netlist
from ascstack.layout import magic
from ascstack.design.bias import CMIM_AREA, CMIM_PERIMETER, Cmim
from ascstack.layout.rules import GRID_NM, RULES, nm

DEVICE = "cap_cmim"

# largest relative error of the drawn units against the request
TOLERANCE = 0.01

_SCALE_F = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
_NUMBER = re.compile(r"^\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")


def capacitance_f(text, what="--c"):
    """Parse a capacitance (2p, 2pF, 500f, 0.5e-12F) into farads."""
    match = _NUMBER.match(str(text))
    if not match:
        raise DesignError(f"{what} '{text}' is not a capacitance (for example 2p or 500fF)")
    number, unit = match.groups()
    if not unit:
        raise DesignError(f"{what} '{text}' has no unit; use f, p, n or u, with or without F")
    if unit == "F":
        scale = 1.0
    else:
        # a lone f is femto, a trailing one after a prefix is the farad
        folded = unit.lower()
        prefix = folded[0] if len(folded) == 2 and folded.endswith("f") else folded
        scale = _SCALE_F.get(prefix)
    if scale is None:
        raise DesignError(f"{what} '{text}' is not a capacitance (unit '{unit}'); use f, p, n or u, "
                          "with or without F")
    value = float(number) * scale
    if not value > 0:
        raise DesignError(f"{what} '{text}' must be positive")
    return value


def capacitance_token(farads):
    """A capacitance as it goes into a cell name: 2p, 1p5, 500f."""
    femto = round(farads * 1e15, 3)
    value, suffix = (femto / 1000, "p") if femto >= 1000 else (femto, "f")
    text = f"{value:g}"
    return text.replace(".", suffix) if "." in text else text + suffix


def _down(value):
    return value // GRID_NM * GRID_NM


def _up(value):
    return -(-value // GRID_NM) * GRID_NM


def _area_nm2(rule):
    return round(RULES[rule] * 1e6)


# Unit size limits, nm
def smallest_side():
    """MIM.a and MIM.f, and the TopMetal1 over the unit, which stays on the MIM
    and must be TM1.a wide and hold one top via TV1.d inside its edge."""
    by_area = math.isqrt(_area_nm2("MIM.f") - 1) + 1
    return _up(max(nm("MIM.a"), by_area, nm("TM1.a"), nm("TV1.a") + 2 * nm("TV1.d")))


def largest_side():
    """MIM.g, per unit."""
    return _down(math.isqrt(_area_nm2("MIM.g")))


def unit_farads(side):
    return Cmim(side * 1e-9, side * 1e-9).farads


def grid_side(farads):
    """The grid side, nm, whose square unit comes closest to FARADS."""
    area, perimeter = CMIM_AREA, CMIM_PERIMETER
    metres = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * farads)) / (2 * area)
    below = _down(int(metres * 1e9))
    return min((below, below + GRID_NM), key=lambda side: abs(unit_farads(side) - farads))


def arrangement(split):
    """Columns and rows with no empty place, as near square as split allows."""
    rows = max(divisor for divisor in range(1, math.isqrt(split) + 1) if split % divisor == 0)
    return split // rows, rows


@dataclass(frozen=True)
class MimArray:
    name: str
    farads: float     # request
    split: int
    side: int         # unit side, nm

    ports = ("PLUS", "MINUS")

    @property
    def columns(self):
        return arrangement(self.split)[0]

    @property
    def rows(self):
        return arrangement(self.split)[1]

    @property
    def pitch(self):
        return self.side + nm("MIM.b")

    @property
    def span(self):
        """Width and height of the MIM units with their gaps, nm."""
        return (self.columns * self.pitch - nm("MIM.b"), self.rows * self.pitch - nm("MIM.b"))

    @property
    def unit_farads(self):
        return unit_farads(self.side)

    @property
    def total_farads(self):
        return self.split * self.unit_farads

    @property
    def error(self):
        return self.total_farads / self.farads - 1


def _femto(farads):
    return f"{farads * 1e15:.3f} fF"


def plan(farads, split, name=None):
    if isinstance(split, bool) or not isinstance(split, int) or split < 1:
        raise DesignError(f"--split must be a positive whole number, not {split}")
    if not farads > 0:
        raise DesignError(f"the capacitance must be positive, not {farads:g} F")
    share = farads / split
    side = grid_side(share)
    smallest, largest = smallest_side(), largest_side()
    if side < smallest:
        raise DesignError(
            f"a unit of {_femto(share)} is under the smallest {DEVICE} unit, {_femto(unit_farads(smallest))} "
            f"at {smallest / 1000:g} um square (MIM.a, MIM.f, TM1.a); use a smaller --split")
    if side > largest:
        raise DesignError(
            f"a unit of {_femto(share)} is over the largest {DEVICE} unit, {_femto(unit_farads(largest))} "
            f"at {largest / 1000:g} um square (MIM.g); use a larger --split")
    cell = MimArray(name or f"cmim_{capacitance_token(farads)}_{split}", farads, split, side)
    if abs(cell.error) > TOLERANCE:
        raise DesignError(
            f"{split} units of {side / 1000:g} um give {_femto(cell.total_farads)}, {cell.error:+.2%} from "
            f"the {_femto(farads)} asked for; the {GRID_NM} nm grid gets no closer than {TOLERANCE:.0%}")
    return cell


def origins(cell):
    """Lower left corner of each unit, row by row, nm."""
    return [(column * cell.pitch, row * cell.pitch)
            for row in range(cell.rows) for column in range(cell.columns)]


def units(cell):
    """The schematic's devices, in the order of origins()."""
    return [{"name": f"c{index}", "w": cell.side, "l": cell.side}
            for index in range(1, cell.split + 1)]


def minimum_area(cell):
    """Area in um2 that the rules force for the arrangement: the units at
    MIM.b apart and the Metal5 plate MIM.c past them."""
    width, height = cell.span
    grow = 2 * nm("MIM.c")
    return (width + grow) * (height + grow) / 1e6


def draw(cell):
    layout = magic.Layout(cell.name)
    width, height = cell.span
    enclosure = nm("MIM.c")
    side = cell.side

    # shared plates
    layout.paint("metal5", -enclosure, -enclosure, width + enclosure, height + enclosure)
    layout.paint("metal6", 0, 0, width, height)

    # Magic sets each top via MIM.d inside the contact area, so the area
    # stands back from the MIM edge by the rest of TV1.d.
    inset = nm("TV1.d") - nm("MIM.d")
    for x, y in origins(cell):
        layout.paint("mimcap", x, y, x + side, y + side)
        layout.paint("mimcc", x + inset, y + inset, x + side - inset, y + side - inset)

    # ports, MINUS on the Metal5 edge left of the units
    layout.port("PLUS", "metal6", 0, 0, width, height)
    layout.port("MINUS", "metal5", -enclosure, -enclosure, 0, height + enclosure)
    return layout


def write(cell, build="build"):
    """Write the cell's mag, GDS and netlist to BUILD; returns the GDS and netlist paths."""
    gds_path = magic.run(draw(cell), build)
    spice_path = netlist.render("cmim.spice.j2", Path(build) / "spice" / f"{cell.name}.spice",
                                cell=cell, units=units(cell))
    return gds_path, spice_path
