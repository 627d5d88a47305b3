"""A ladder of straight rppd segments in series on one GatPoly strip.

Each segment's body is sized from its value with the kit's sheet and head
resistance at res_typ. The heads between bodies are shared, and each carries
one row of square contacts under a Metal1 tap (T0 at the left end, Tn at the
right). A substrate tie beyond T0 names the resistors' bulk B.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ascstack import DesignError, netlist
from ascstack.layout import extblock, magic
from ascstack.design.bias import RPPD_END, rppd_length, rppd_ohms
from ascstack.layout.gds import GdsError
from ascstack.prim.cascode import tap_width
from ascstack.layout.rules import GRID_NM, RULES, nm

_VALUE = re.compile(r"^\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")
_SCALE = {"": 1.0, "k": 1e3, "meg": 1e6}


@dataclass(frozen=True)
class Ladder:
    name: str
    width: int          # body width, nm
    values: tuple       # requested ohms, T0 end first
    lengths: tuple      # body lengths, nm

    @property
    def segments(self):
        return len(self.values)

    @property
    def ports(self):
        return [f"T{index}" for index in range(self.segments + 1)] + ["B"]

    def drawn_ohms(self, index):
        return rppd_ohms(self.width * 1e-9, self.lengths[index] * 1e-9)


def _up(value):
    return -(-value // GRID_NM) * GRID_NM


def parse_value(text):
    """A resistance in ohms (750, 2k, 1.5k, 1meg)."""
    match = _VALUE.match(str(text))
    if not match:
        raise DesignError(f"value '{text}' is not a resistance (for example 750, 2k or 1.5k)")
    number, unit = match.groups()
    if unit.lower() not in _SCALE:
        raise DesignError(f"value '{text}' has an unknown unit '{unit}'; use none (ohm), k or meg")
    ohms = float(number) * _SCALE[unit.lower()]
    if not math.isfinite(ohms):
        raise DesignError(f"value '{text}' is not a resistance (for example 750, 2k or 1.5k)")
    if ohms <= 0:
        raise DesignError(f"value '{text}' must be positive")
    return ohms


def parse_values(text):
    if not str(text).strip():
        raise DesignError("--values is empty; give one value or more, e.g. 2k,1k,1k")
    return tuple(parse_value(word) for word in str(text).split(","))


def default_name(text):
    words = [word.strip().lower().replace(".", "p").replace("+", "") for word in str(text).split(",")]
    return "rppd_" + "_".join(words)


def head_resistance(width):
    """Both heads of one segment, ohm (RCRPPD over the width)."""
    return 2 * RPPD_END / (width * 1e-9)


def plan(name, width, values):
    """Size every body, refusing what the rules or the model cannot draw."""
    if not values:
        raise DesignError("--values is empty; give one value or more, e.g. 2k,1k,1k")
    if width < nm("Rppd.a"):
        raise DesignError(f"width {width / 1000:g} um is under the rppd minimum of "
                          f"{RULES['Rppd.a']:g} um (Rppd.a)")
    heads = head_resistance(width)
    shortest = rppd_ohms(width * 1e-9, nm("Rppd.e") * 1e-9)
    lengths = []
    for ohms in values:
        if ohms <= heads + 1e-9:
            raise DesignError(f"{ohms:g} ohm is under the head resistance of a {width / 1000:g} um rppd "
                              f"({heads:.1f} ohm for its two heads)")
        length = round(rppd_length(width * 1e-9, ohms) / 1e-9)
        if length < nm("Rppd.e"):
            raise DesignError(f"{ohms:g} ohm needs a {length / 1000:g} um body at {width / 1000:g} um width, "
                              f"under the {RULES['Rppd.e']:g} um of Rppd.e ({shortest:.1f} ohm at least)")
        lengths.append(length)
    return Ladder(name, width, tuple(values), tuple(lengths))


# Derived spacings, nm
def end_head():
    """GatPoly past the body at either end: one contact, Rppd.c from the body."""
    return nm("Rppd.c") + nm("Cnt.a") + nm("Cnt.d")


def shared_head():
    """GatPoly between two bodies: one contact, Rppd.c from each."""
    return 2 * nm("Rppd.c") + nm("Cnt.a")


def tie_height(ladder):
    """Substrate tie Activ, at least the body's width and tall enough for pSD.k."""
    across = tap_width() + 2 * nm("pSD.c1")
    least = -(-round(RULES["pSD.k"] * 1e6) // across) - 2 * nm("pSD.c1")
    return max(ladder.width, _up(least))


def tie_space():
    """Tie Activ to the ladder's GatPoly: its pSD stays EXTB.c clear of the
    EXTBlock round the GatPoly, which is also pSD.b to the ladder's own pSD."""
    return nm("Rppd.d") + max(nm("EXTB.c"), nm("pSD.b")) + nm("pSD.c1")


def strip_length(ladder):
    return 2 * end_head() + (ladder.segments - 1) * shared_head() + sum(ladder.lengths)


def minimum_area(ladder):
    """Area in um2 that the rules force: the bodies, their contacted heads,
    the tie, and EXTBlock and SalBlock past the GatPoly."""
    width = (tap_width() + nm("pSD.c1") + tie_space() + strip_length(ladder) + nm("Rppd.d"))
    height = ladder.width + 2 * nm("Sal.c")
    return width * height / 1e6


def draw(ladder):
    layout = magic.Layout(ladder.name)
    width = ladder.width
    half_cut = nm("Cnt.a") // 2

    # heads and bodies along one GatPoly strip
    contacts = []
    x = 0
    layout.paint("poly", x, 0, x + end_head(), width)
    contacts.append(x + nm("Cnt.d") + half_cut)
    x += end_head()
    for index, length in enumerate(ladder.lengths):
        layout.paint("pres", x, 0, x + length, width)
        x += length
        head = end_head() if index == ladder.segments - 1 else shared_head()
        layout.paint("poly", x, 0, x + head, width)
        contacts.append(x + nm("Rppd.c") + half_cut)
        x += head

    # Square cuts only: Magic's bar contacts would want CntB.h1 of Metal1.
    for index, centre in enumerate(contacts):
        layout.paint("pc", centre - half_cut, nm("Cnt.d"), centre + half_cut, width - nm("Cnt.d"))
        box = (centre - half_cut - nm("M1.c1"), nm("Cnt.d") - nm("M1.c1"),
               centre + half_cut + nm("M1.c1"), width - nm("Cnt.d") + nm("M1.c1"))
        layout.paint("metal1", *box)
        layout.port(f"T{index}", "metal1", *box)

    # substrate tie beyond T0
    height = tie_height(ladder)
    bottom = (width - height) // 2 // GRID_NM * GRID_NM
    right = -tie_space()
    left = right - tap_width()
    layout.paint("psd", left, bottom, right, bottom + height)
    layout.paint("psc", left + nm("Cnt.c"), bottom + nm("Cnt.c"), right - nm("Cnt.c"), bottom + height - nm("Cnt.c"))
    box = (left + nm("Cnt.c"), bottom + nm("Cnt.c") - nm("M1.c1"),
           right - nm("Cnt.c"), bottom + height - nm("Cnt.c") + nm("M1.c1"))
    layout.paint("metal1", *box)
    layout.port("B", "metal1", *box)
    return layout


def _um(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def devices(ladder):
    """One rppd per segment, T(k-1) to Tk."""
    return [{"name": f"r{index + 1}", "a": f"T{index}", "b": f"T{index + 1}",
             "w": _um(ladder.width), "l": _um(length), "ohms": ladder.drawn_ohms(index),
             "asked": ladder.values[index]}
            for index, length in enumerate(ladder.lengths)]


def build(ladder, build="build"):
    """Draw the ladder, add EXTBlock to its GDS and write its netlist.
    Returns the GDS and netlist paths."""
    gds_path = magic.run(draw(ladder), build)

    # A GDS left without EXTBlock would reach sign-off with no device in it.
    try:
        extblock.add(gds_path, ladder.name)
    except GdsError:
        gds_path.unlink(missing_ok=True)
        raise
    spice_path = netlist.render("rppd.spice.j2", Path(build) / "spice" / f"{ladder.name}.spice",
                                ladder=ladder, devices=devices(ladder))
    return gds_path, spice_path
