"""Weighted cascode cells on one Activ strip, with their mid nodes joined.

The cells of 1, 2 and 4 units are contiguous groups of finger pairs of one
contacted cascode strip. Sources, drains, mid nodes and CS gates are common to
all cells, and each cell has its own stretch of the CG gate bus, so a cell is
switched by its CG gate alone.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from ascstack import DesignError, netlist
from ascstack.layout import magic
from ascstack.prim import cascode, ring
from ascstack.layout.rules import GRID_NM

CELLS = 3


@dataclass(frozen=True)
class Array:
    name: str
    weights: tuple    # units of each cell, in order along the strip
    wcs: int          # CS width of one unit, nm
    wcg: int          # CG width of one unit, nm
    fingers: int      # finger pairs of one unit
    length: int       # gate length, nm

    @property
    def units(self):
        return sum(self.weights)

    @property
    def core(self):
        """The strip's own cell, which the ptap ring surrounds under the array's name."""
        return f"core_{self.name}"

    @property
    def strip(self):
        return cascode.Cascode(self.core, self.wcs * self.units, self.wcg * self.units,
                               self.fingers * self.units, self.length, shared_diff=False)

    @property
    def finger_nets(self):
        """CG gate net of every finger pair along the strip."""
        return [gate_net(weight) for weight in self.weights for _ in range(weight * self.fingers)]

    @property
    def ports(self):
        return ["D", *(gate_net(weight) for weight in self.weights), "MID", "GCS", "S", "B"]


def gate_net(weight):
    return f"CG{weight}"


def parse_weights(text):
    words = [word.strip() for word in str(text).split(",")]
    for word in words:
        if not re.fullmatch(r"[0-9]+", word) or int(word) < 1:
            raise DesignError(f"cell weight '{word}' in --cells '{text}' is not a positive whole number")
    return tuple(int(word) for word in words)


def validate(array):
    weights = array.weights
    if len(weights) != CELLS:
        raise DesignError(
            f"--cells gives {len(weights)} weights; the array has exactly {CELLS} cells, "
            "one for each enable (EN1, EN2, EN4)")
    for weight in weights:
        if not isinstance(weight, int) or isinstance(weight, bool) or weight < 1:
            raise DesignError(f"cell weight {weight!r} is not a positive whole number")
    repeated = sorted({weight for weight in weights if weights.count(weight) > 1})
    if repeated:
        raise DesignError(f"cell weight {repeated[0]} is given twice; every cell needs its own CG net")
    if array.fingers < 1:
        raise DesignError(f"fingers must be a positive whole number, not {array.fingers}")
    for label, width in (("CS", array.wcs), ("CG", array.wcg)):
        if width % array.fingers or (width // array.fingers) % GRID_NM:
            raise DesignError(
                f"{label} width {width / 1000:g} um of one unit over {array.fingers} fingers puts a "
                f"finger off the {GRID_NM} nm grid")
    cascode.validate(array.strip)


def draw(array):
    validate(array)
    return cascode.draw(array.strip, array.finger_nets)


def build(array, folder):
    """Draw the strip, then the closed ptap ring round it. Returns the Ring,
    the GDS path and the netlist path of the ringed array."""
    layout = draw(array)
    magic.run(layout, folder)
    netlist.render("array.spice.j2", Path(folder) / "spice" / f"{array.core}.spice",
                   cell=array, groups=devices(array))
    return ring.surround(array.core, "ptap", folder, array.name)


def minimum_area(array):
    """The rule-forced area of the strip; the split CG bus costs none."""
    return cascode.minimum_area(array.strip)


def devices(array):
    """One CS and one CG instance per finger pair, grouped by cell."""
    strip = array.strip
    groups, finger = [], 0
    for weight in array.weights:
        rows = []
        for _ in range(weight * array.fingers):
            finger += 1
            rows.append({"name": f"cs{finger}", "d": "MID", "g": "GCS", "s": "S", "w": strip.finger_cs})
            rows.append({"name": f"cg{finger}", "d": "D", "g": gate_net(weight), "s": "MID",
                         "w": strip.finger_cg})
        groups.append({"weight": weight, "net": gate_net(weight), "devices": rows})
    return groups


# Current per unit

FIGURES = (
    ("cg_unit", "per CG unit"),
    ("cg_finger", "per CG finger"),
    ("drain_column", "per drain contact column"),
    ("drain_strip", "per Metal1 drain strip"),
    ("cs_finger", "per CS finger"),
    ("mid_strap", "mid-node strap"),
)


def _neighbours(gates, length, centre):
    """Indices of the gates just left and right of a contact column."""
    left = [index for index, (_, x0) in enumerate(gates) if x0 + length <= centre]
    right = [index for index, (_, x0) in enumerate(gates) if x0 >= centre]
    return left[-1:] + right[:1]


def mode_currents(array, on, current):
    """Currents in A of one mode, with the cells of the weights in `on` enabled
    and `current` through the array."""
    strip = array.strip
    nets = array.finger_nets
    enabled = [net in {gate_net(weight) for weight in on} for net in nets]
    units_on = sum(weight for weight in array.weights if weight in on)
    if not units_on:
        raise DesignError("a mode must enable at least one cell")
    cs_finger = current / strip.fingers
    cg_finger = current / (units_on * array.fingers)

    # drain columns gather the CG fingers on both sides
    gates, columns, _, _ = cascode.finger_layout(strip)
    drains = []
    for net, centre in columns:
        if net == "D":
            drains.append(sum(cg_finger for index in _neighbours(gates, strip.length, centre)
                              if gates[index][0] == "CG" and enabled[index // 2]))

    # mid node: what each finger's CS gives less what its CG takes, summed
    # along the strip, is the current that crosses the MID straps there (all
    # of them together, since they run side by side)
    crossing, mid = 0.0, 0.0
    for finger in range(strip.fingers - 1):
        crossing += cs_finger - (cg_finger if enabled[finger] else 0.0)
        mid = max(mid, abs(crossing))

    return {
        "units_on": units_on,
        "current": current,
        "cg_unit": current / units_on,
        "cg_finger": cg_finger,
        "drain_column": max(drains),
        # one strip over each column takes all of it up to the straps
        "drain_strip": max(drains),
        "cs_finger": cs_finger,
        "mid_strap": mid,
    }


def greatest(rows, key):
    """(value, mode) of the largest figure over the modes; the first mode on a tie."""
    best = None
    for mode, figures in rows.items():
        if best is None or figures[key] > best[0]:
            best = (figures[key], mode)
    return best


def current_table(array, modes, currents):
    """Per mode figures, and the greatest of each with its mode."""
    validate(array)
    rows = {name: mode_currents(array, on, currents[name]) for name, on in modes.items()}
    return rows, {key: greatest(rows, key) for key, _ in FIGURES}
