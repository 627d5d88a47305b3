"""Current limits of SG13G2 conductors, and the least width or cut count for a current."""

import math
from dataclasses import dataclass
from numbers import Integral, Real

from ascstack import DesignError
from ascstack.layout.rules import GRID_NM, nm
from ascstack.values import current_a

SOURCE = "SG13G2 Process Specification, section 2.15"

# The limits hold for 11 years at 105 C (Attachment A.v of the same document),
# so they are used unchanged at our 85 C corners.
TEMPERATURE_C = 105


@dataclass(frozen=True)
class Metal:
    title: str
    width_rule: str
    fixed: int        # nA carried by any width up to `up_to`, 0 where the layer has no such row
    up_to: int        # nm
    density: int      # nA per nm of width above `up_to`, which is mA/um times 1000
    parameters: str

    @property
    def minimum(self):
        return nm(self.width_rule)


@dataclass(frozen=True)
class Cut:
    title: str
    size_rule: str
    per_cut: int      # nA
    parameters: str


# section 2.15 as used, in nA and nm
LIMITS = {
    "metal1": Metal("Metal1", "M1.a", 360_000, 360, 1_000, "IMAXM1, JMAXM1"),
    "metal2": Metal("Metal2", "M2.a", 600_000, 300, 2_000, "IMAXM2, JMAXM2"),
    "metal3": Metal("Metal3", "Mn.a", 600_000, 300, 2_000, "IMAXM3, JMAXM3"),
    "metal4": Metal("Metal4", "Mn.a", 600_000, 300, 2_000, "IMAXM4, JMAXM4"),
    "metal5": Metal("Metal5", "Mn.a", 600_000, 300, 2_000, "IMAXM5, JMAXM5"),
    "topmetal1": Metal("TopMetal1", "TM1.a", 0, 0, 15_000, "JMAXM6"),
    "topmetal2": Metal("TopMetal2", "TM2.a", 0, 0, 16_000, "JMAXM7"),
    "contact": Cut("Cont", "Cnt.a", 300_000, "JMAXCNT"),
    "via1": Cut("Via1", "V1.a", 400_000, "JMAXVIA1"),
    "via2": Cut("Via2", "Vn.a", 400_000, "JMAXVIA2"),
    "via3": Cut("Via3", "Vn.a", 400_000, "JMAXVIA3"),
    "via4": Cut("Via4", "Vn.a", 400_000, "JMAXVIA4"),
    "topvia1": Cut("TopVia1", "TV1.a", 1_400_000, "JMAXTVIA1"),
    "topvia2": Cut("TopVia2", "TV2.a", 10_000_000, "JMAXTVIA2"),
}

# metal stack from the bottom, and the cut between each metal and the next
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]


@dataclass(frozen=True)
class Conductor:
    layer: str
    width: int = None   # nm, on a metal
    cuts: int = None    # on a via level or contacts

    def __str__(self):
        title = LIMITS[self.layer].title if self.layer in LIMITS else self.layer
        if self.width is not None:
            return f"{title} {self.width / 1000:g} um wide"
        return f"{self.cuts} {title} cut{'s' if self.cuts != 1 else ''}"


def layer_key(layer):
    key = str(layer).strip().lower() if layer is not None else ""
    if key not in LIMITS:
        raise DesignError(f"unknown layer '{layer}'; give one of {', '.join(LIMITS)}")
    return key


def nanoamps(current, what="current"):
    """A positive current, in A or as text such as 8.5m, in whole nA. A value
    between whole nA is rounded up, so a limit is never passed by rounding."""
    if current is None:
        raise DesignError(f"no {what} given")
    if isinstance(current, str):
        current = current_a(current, what)
    elif isinstance(current, bool) or not isinstance(current, Real):
        raise DesignError(f"{what} {current!r} is not a number of amperes")
    if not math.isfinite(current):
        raise DesignError(f"{what} {current!r} is not a finite number of amperes")
    if current <= 0:
        raise DesignError(f"{what} {current!r} A must be positive")
    scaled = current * 1e9
    nearest = round(scaled)
    whole = nearest if abs(scaled - nearest) < 1e-3 else math.ceil(scaled)
    return max(whole, 1)


def _milliamps(value_na):
    return f"{value_na / 1e6:g} mA"


def carried(conductor):
    """Greatest current in nA that a conductor may carry."""
    limit = LIMITS[layer_key(conductor.layer)]
    if isinstance(limit, Metal):
        if limit.fixed and conductor.width <= limit.up_to:
            return limit.fixed
        return conductor.width * limit.density
    return conductor.cuts * limit.per_cut


def size(current, layer):
    """The least conductor on a layer that carries a current: a width on the
    drawing grid and never under the layer's minimum width, or a cut count."""
    key = layer_key(layer)
    need = nanoamps(current)
    limit = LIMITS[key]
    if isinstance(limit, Cut):
        return Conductor(key, cuts=-(-need // limit.per_cut))
    if limit.fixed and need <= limit.fixed:
        return Conductor(key, width=limit.minimum)
    width = -(-need // limit.density)
    width = -(-width // GRID_NM) * GRID_NM
    return Conductor(key, width=max(width, limit.minimum))


def check(conductor, current):
    """Refuse a conductor that is under its layer's minimum or cannot carry
    the current. Returns the current in nA that it may carry."""
    key = layer_key(conductor.layer)
    need = nanoamps(current)
    limit = LIMITS[key]
    if isinstance(limit, Metal):
        width = conductor.width
        if conductor.cuts is not None or isinstance(width, bool) or not isinstance(width, Integral):
            raise DesignError(f"a {limit.title} conductor needs a width in whole nm, not {conductor}")
        if width % GRID_NM:
            raise DesignError(f"{limit.title} width {width / 1000:g} um is off the {GRID_NM} nm grid")
        if width < limit.minimum:
            raise DesignError(f"{limit.title} width {width / 1000:g} um is under {limit.width_rule} "
                              f"({limit.minimum / 1000:g} um)")
    else:
        cuts = conductor.cuts
        if conductor.width is not None or isinstance(cuts, bool) or not isinstance(cuts, Integral) or cuts < 1:
            raise DesignError(f"{limit.title} needs a whole number of cuts, one or more, not {conductor.cuts!r}")
    allowed = carried(Conductor(key, conductor.width, conductor.cuts))
    if allowed < need:
        least = size(need / 1e9, key)
        raise DesignError(
            f"{conductor} carries at most {_milliamps(allowed)}, under the {_milliamps(need)} it must carry; "
            f"that needs {least} ({SOURCE}, {limit.parameters})")
    return allowed


def via_between(lower, upper):
    """Cut levels, each with the metals below and above it, from one metal up to another."""
    low, high = METALS.index(layer_key(lower)), METALS.index(layer_key(upper))
    return [(METALS[index], VIAS[index], METALS[index + 1]) for index in range(low, high)]


# Conductors of the drive array

# Each figure of prim.array.current_table, with the conductors that carry it
# in the cascode strip. A finger's own figure stands for a column at the end
# of the strip, which no second finger shares.
ARRAY_CONDUCTORS = (
    ("cg_finger", "CG finger, drain contacts", "contact"),
    ("cg_finger", "CG finger, drain Metal1", "metal1"),
    ("cg_finger", "CG finger, drain Via1", "via1"),
    ("drain_column", "drain contact column", "contact"),
    ("drain_strip", "Metal1 drain strip", "metal1"),
    ("drain_strip", "Via1 from a drain strip", "via1"),
    ("cs_finger", "CS finger, source contacts", "contact"),
    ("cs_finger", "CS finger, source Metal1", "metal1"),
    ("cs_finger", "CS finger, source Via1", "via1"),
    ("mid_strap", "MID straps, all together", "metal2"),
)


def array_sizes(greatest):
    """The least conductor of every kind that the array's current table lists,
    for the greatest current of its figure over the modes. `greatest` maps
    each figure to (current in A, mode), as current_table returns it."""
    rows = []
    for figure, text, layer in ARRAY_CONDUCTORS:
        if figure not in greatest:
            raise DesignError(f"the current table has no figure {figure}")
        current, mode = greatest[figure]
        if isinstance(current, Real) and not isinstance(current, bool) and current == 0:
            # a mode with no current on this conductor leaves only the layer's minimum
            rows.append((text, layer, 0.0, mode, size_minimum(layer)))
            continue
        rows.append((text, layer, current, mode, size(current, layer)))
    return rows


def size_minimum(layer):
    key = layer_key(layer)
    limit = LIMITS[key]
    return Conductor(key, cuts=1) if isinstance(limit, Cut) else Conductor(key, width=limit.minimum)
