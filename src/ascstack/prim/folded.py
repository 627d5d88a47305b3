"""Weighted cascode cells folded into mirrored rows, with every conductor sized for its current.

Each row is a strip of finger pairs of one cell, drawn as the cascode strip is,
without end ties because the ptap ring round the array ties the substrate.
Rows alternate in orientation, so that two rows share the CS gate contact row
on one side and the CG gate contact row on the other. Every contact column is
taken up through Via1 to a Metal2 column. Metal3 straps collect the drains at
each CG contact row and the sources and mid nodes in each row, and Metal4
lines join the CS gate buses, the mid straps and the CG buses of a cell.
"""

from dataclasses import dataclass
from pathlib import Path

from ascstack import DesignError, currents, netlist
from ascstack.layout import magic
from ascstack.layout.rules import GRID_NM, RULES, nm
from ascstack.prim import cascode, ring
from ascstack.prim.array import CELLS, devices, gate_net, greatest

# Metal2 and Metal3 space next to a line wider than 0.39 um (SG13G2 Layout Rules, M2.e and Mn.e)
WIDE_SPACE = 240

# RF feed of the CS gates
GATE_LINE = 1000

# inset of the Metal2 columns from the diffusion edges, which keeps them
# clear of the via pads on the gate buses
COLUMN_INSET = 100

PIN = 500


def _up(value):
    return -(-value // GRID_NM) * GRID_NM


def _down(value):
    return value // GRID_NM * GRID_NM


@dataclass(frozen=True)
class Folded:
    name: str
    weights: tuple    # units of each cell
    wcs: int          # CS width of one unit, nm
    wcg: int          # CG width of one unit, nm
    fingers: int      # finger pairs of one unit
    length: int       # gate length, nm
    row: int          # finger pairs of one row
    modes: dict       # mode: weights on
    currents: dict    # mode: array current, A

    @property
    def core(self):
        return f"core_{self.name}"

    @property
    def units(self):
        return sum(self.weights)

    @property
    def pairs(self):
        return self.units * self.fingers

    @property
    def finger_cs(self):
        return self.wcs // self.fingers

    @property
    def finger_cg(self):
        return self.wcg // self.fingers

    @property
    def strip(self):
        """One row as a contacted cascode strip."""
        return cascode.Cascode(self.core, self.finger_cs * self.row, self.finger_cg * self.row,
                               self.row, self.length, shared_diff=False)

    @property
    def row_weights(self):
        """The cell of each row from the bottom, smallest cells first."""
        return [weight for weight in sorted(self.weights) for _ in range(weight * self.fingers // self.row)]

    @property
    def ports(self):
        return ["D", *(gate_net(weight) for weight in self.weights), "MID", "GCS", "S", "B"]


# Rows and their boundaries

def boundaries(count):
    """Kind of the contact row above each row but the top one: even rows face
    down (CS gates on top), odd rows up, so CS and CG rows alternate."""
    return ["CS" if index % 2 == 0 else "CG" for index in range(count - 1)]


def edge_kinds(count):
    """Kind of the lone contact rows at the bottom and the top of the array."""
    top = "CS" if (count - 1) % 2 == 0 else "CG"
    return "CG", top


def cs_offset(shared):
    """CS contact row's distance from the diffusion. The bus is one Via1 tall
    to take the feed, which moves the lone row out past Cnt.e, and a shared
    row sits between two CG gate end caps, which Gat.b keeps apart."""
    bus = bus_height()
    lone = max(nm("Cnt.e"), nm("M1.b") + bus // 2 - nm("Cnt.a") // 2 - column_metal_offset())
    if not shared:
        return _up(lone)
    gap = max(2 * lone + nm("Cnt.a"), 2 * nm("Gat.c") + nm("Gat.b"))
    return _up((gap - nm("Cnt.a")) // 2)


def cg_offset():
    return nm("Cnt.e")


def bus_height():
    return nm("V1.a") + 2 * nm("V1.c")


def column_metal_offset():
    """How far the Metal1 of a contact column starts inside the diffusion."""
    return cascode.column_margin() - nm("M1.c1")


def gap(kind):
    if kind == "CS":
        return 2 * cs_offset(True) + nm("Cnt.a")
    return 2 * cg_offset() + nm("Cnt.a")


def gate_reach(kind, shared):
    """Poly past the diffusion on the side of a contact row."""
    offset = cs_offset(shared) if kind == "CS" else cg_offset()
    return offset + nm("Cnt.a") + nm("Cnt.d")


@dataclass(frozen=True)
class Row:
    index: int
    weight: int
    down: bool
    y: int            # bottom of the diffusion
    height: int       # CG finger width
    cs_shared: bool

    def ys(self, low, high):
        """Global y range of a local one; local y runs from the CS edge of the diffusion."""
        if self.down:
            return self.y + self.height - high, self.y + self.height - low
        return self.y + low, self.y + high

    def box(self, x0, low, x1, high):
        y0, y1 = self.ys(low, high)
        return x0, y0, x1, y1


def rows(folded):
    weights = folded.row_weights
    kinds = boundaries(len(weights))
    placed, y = [], 0
    for index, weight in enumerate(weights):
        down = index % 2 == 0
        cs_side = index if down else index - 1
        shared = 0 <= cs_side < len(kinds) and kinds[cs_side] == "CS"
        placed.append(Row(index, weight, down, y, folded.finger_cg, shared))
        if index < len(kinds):
            y += folded.finger_cg + gap(kinds[index])
    return placed


def validate(folded):
    weights = folded.weights
    if len(weights) != CELLS:
        raise DesignError(f"--cells gives {len(weights)} weights; the array has exactly {CELLS} cells, "
                          "one for each enable (EN1, EN2, EN4)")
    for weight in weights:
        if not isinstance(weight, int) or isinstance(weight, bool) or weight < 1:
            raise DesignError(f"cell weight {weight!r} is not a positive whole number")
    if len(set(weights)) != len(weights):
        raise DesignError("a cell weight is given twice; every cell needs its own CG net")
    if not isinstance(folded.fingers, int) or folded.fingers < 1:
        raise DesignError(f"fingers must be a positive whole number, not {folded.fingers}")
    for label, width in (("CS", folded.wcs), ("CG", folded.wcg)):
        if width % folded.fingers or (width // folded.fingers) % GRID_NM:
            raise DesignError(f"{label} width {width / 1000:g} um of one unit over {folded.fingers} fingers "
                              f"puts a finger off the {GRID_NM} nm grid")
    if not isinstance(folded.row, int) or isinstance(folded.row, bool) or folded.row < 1:
        raise DesignError(f"--fold must be a positive whole number of finger pairs, not {folded.row!r}")
    for weight in sorted(weights):
        pairs = weight * folded.fingers
        if pairs % folded.row:
            raise DesignError(
                f"rows of {folded.row} finger pairs cannot hold whole cells: the cell of {weight} "
                f"unit{'s' if weight > 1 else ''} has {pairs} pairs, and every row holds the fingers of one cell")
    cascode.validate(folded.strip)

    # rows that share a CG contact row must belong to one cell
    placed = folded.row_weights
    for index, kind in enumerate(boundaries(len(placed))):
        if kind == "CG" and placed[index] != placed[index + 1]:
            raise DesignError(
                f"rows {index} and {index + 1} share a CG contact row but hold the cells of {placed[index]} "
                f"and {placed[index + 1]} units; choose --fold so that each cell fills an even number of rows "
                "after the smallest")
    if not folded.modes:
        raise DesignError("the folded array needs --modes and --current, since its conductors are sized for them")
    for mode, on in folded.modes.items():
        if not on or not set(on) <= set(weights):
            raise DesignError(f"mode {mode} enables no cell of the array")
        if mode not in folded.currents:
            raise DesignError(f"no current for mode {mode}")
    for weight in sorted(weights):
        if not any(weight in on for on in folded.modes.values()):
            raise DesignError(f"no mode enables the cell of {weight} unit{'s' if weight > 1 else ''}, so its "
                              "drain strap would be sized for no current; give a mode that enables it")
    return True


# Currents

# figures of the current table: (key, text, layer)
CONDUCTORS = (
    ("drain_contacts", "drain column, contacts", "contact"),
    ("drain_metal1", "drain column, Metal1 between Via1 cuts", "metal1"),
    ("drain_via1", "drain column, Via1", "via1"),
    ("drain_metal2", "drain column, Metal2", "metal2"),
    ("drain_via2", "drain columns, Via2 to their strap", "via2"),
    ("drain_strap", "drain strap, Metal3", "metal3"),
    ("source_contacts", "source column, contacts", "contact"),
    ("source_metal1", "source column, Metal1 between Via1 cuts", "metal1"),
    ("source_via1", "source column, Via1", "via1"),
    ("source_metal2", "source column, Metal2", "metal2"),
    ("source_via2", "source column, Via2 to its strap", "via2"),
    ("source_strap", "source strap, Metal3", "metal3"),
    ("mid_contacts", "mid column, contacts", "contact"),
    ("mid_metal1", "mid column, Metal1 between Via1 cuts", "metal1"),
    ("mid_via1", "mid column, Via1", "via1"),
    ("mid_metal2", "mid column, Metal2", "metal2"),
    ("mid_via2", "mid column, Via2 to its strap", "via2"),
    ("mid_strap", "mid strap of a row, Metal3", "metal3"),
    ("mid_via3", "mid strap, Via3 to the crossing", "via3"),
    ("mid_crossing", "mid-node crossing, Metal4", "metal4"),
)

# Metal1 between two Via1 cuts carries what the contacts between them
# inject; twice the even share allows for uneven sharing among the cuts
METAL1_SHARE = 2


def drain_rows(folded):
    """Each CG contact row from the bottom: its centre, and the rows beside it."""
    placed = rows(folded)
    cg = folded.finger_cg
    found = [(placed[0].y - cg_offset() - nm("Cnt.a") // 2, (placed[0],))]
    for row, upper in zip(placed, placed[1:]):
        if not row.down:
            found.append((row.y + cg + gap("CG") // 2, (row, upper)))
    if not placed[-1].down:
        top = placed[-1]
        found.append((top.y + cg + cg_offset() + nm("Cnt.a") // 2, (top,)))
    return found


def mode_currents(folded, on, current, cuts):
    """Current in A on each conductor kind in one mode, the greatest over its
    instances, and the current of each drain strap. `cuts` gives the Via1 cuts
    of each column kind."""
    from ascstack.prim.array import _neighbours

    units_on = sum(weight for weight in folded.weights if weight in on)
    if not units_on:
        raise DesignError("a mode must enable at least one cell")
    cs_finger = current / folded.pairs
    cg_finger = current / (units_on * folded.fingers)
    placed = rows(folded)

    # a column gathers the fingers on both its sides
    gates, columns, _, _ = cascode.finger_layout(folded.strip)
    gathered = {"D": 0, "S": 0}
    for net, centre in columns:
        if net in gathered:
            kind = "CG" if net == "D" else "CS"
            count = sum(1 for index in _neighbours(gates, folded.length, centre) if gates[index][0] == kind)
            gathered[net] = max(gathered[net], count)
    drain = gathered["D"] * cg_finger
    source = gathered["S"] * cs_finger
    mid = max(abs(cs_finger - (cg_finger if weight in on else 0.0)) for weight in folded.weights)

    row_cs = folded.row * cs_finger
    row_cg = [folded.row * cg_finger if row.weight in on else 0.0 for row in placed]
    straps = [sum(row_cg[row.index] for row in beside) for _, beside in drain_rows(folded)]
    shared_columns = [len(beside) * drain for _, beside in drain_rows(folded)]

    # each row hands its CS current less its CG current to the crossing,
    # which carries the running sum between rows
    mid_rows = [row_cs - cg for cg in row_cg]
    crossing, running = 0.0, 0.0
    for value in mid_rows[:-1]:
        running += value
        crossing = max(crossing, abs(running))

    return {
        "units_on": units_on,
        "current": current,
        "straps": straps,
        "strap_columns": shared_columns,
        "drain_contacts": drain,
        "drain_metal1": METAL1_SHARE * drain / cuts["D"],
        "drain_via1": drain,
        "drain_metal2": drain,
        "drain_via2": max(shared_columns),
        "drain_strap": max(straps),
        "source_contacts": source,
        "source_metal1": METAL1_SHARE * source / cuts["S"],
        "source_via1": source,
        "source_metal2": source,
        "source_via2": source,
        "source_strap": row_cs,
        "mid_contacts": mid,
        "mid_metal1": METAL1_SHARE * mid / cuts["MID"],
        "mid_via1": mid,
        "mid_metal2": mid,
        "mid_via2": mid,
        "mid_strap": max(abs(value) for value in mid_rows),
        "mid_via3": max(abs(value) for value in mid_rows),
        "mid_crossing": crossing,
    }


def current_table(folded):
    validate(folded)
    cuts = column_cuts(folded)
    table = {mode: mode_currents(folded, on, folded.currents[mode], cuts) for mode, on in folded.modes.items()}
    return table, {key: greatest(table, key) for key, _, _ in CONDUCTORS}


# Geometry

def via_cuts(low, high, cut, space):
    """Centres of as many cuts as fit in a line from low to high, centred."""
    if high - low < cut:
        return []
    count = (high - low - cut) // (cut + space) + 1
    span = count * cut + (count - 1) * space
    first = _down(low + (high - low - span) // 2) + cut // 2
    return [first + index * (cut + space) for index in range(count)]


def cut_grid(width, height, family):
    """Cut centres of an array inside width x height, from its lower left
    corner; an array of more than three rows and columns keeps the wider
    space (Vn.b1) along x."""
    size, space = nm(f"{family}.a"), nm(f"{family}.b")
    across = via_cuts(0, height, size, space)
    along = via_cuts(0, width, size, space)
    if len(across) > 3 and len(along) > 3:
        along = via_cuts(0, width, size, nm(f"{family}.b1"))
    return [(x, y) for x in along for y in across]


def column_range(net, folded):
    """Local y range of the Via1 cuts of a column, inside its Metal1 and Metal2 with endcaps."""
    height = folded.finger_cg if net == "D" else folded.finger_cs
    return (max(column_metal_offset() + nm("V1.c1"), COLUMN_INSET + nm("M2.c1")),
            min(height - column_metal_offset() - nm("V1.c1"), height - COLUMN_INSET - nm("M2.c1")))


def column_cuts(folded):
    cuts = {}
    for net in ("D", "S", "MID"):
        cuts[net] = len(via_cuts(*column_range(net, folded), nm("V1.a"), nm("V1.b")))
        if not cuts[net]:
            raise DesignError(f"no Via1 fits on a {net} column of a {folded.finger_cs / 1000:g} um finger")
    return cuts


def column_contacts(net, folded):
    """Contacts of one column, one fewer than fit, since Magic places the cuts."""
    height = folded.finger_cg if net == "D" else folded.finger_cs
    span = height - 2 * cascode.column_margin()
    return max(1, (span - nm("Cnt.a")) // (nm("Cnt.a") + nm("Cnt.b")))


def stack_pad():
    """Square pad of a via stack, large enough for Mn.d."""
    side = max(nm("Vn.a") + 2 * nm("Mn.c1"), nm("V1.a") + 2 * nm("M2.c1"))
    while side * side < RULES["Mn.d"] * 1e6:
        side += GRID_NM
    return side


def source_offset():
    """Distance of the source strap from the CS edge of a row, clear of the CS gate pads."""
    pad_top = -cs_offset(False) - nm("Cnt.a") // 2 + stack_pad() // 2
    return _up(max(pad_top + WIDE_SPACE, COLUMN_INSET + nm("Mn.c1")))


def mid_top(folded):
    return folded.finger_cs - COLUMN_INSET - nm("Mn.c1")


@dataclass(frozen=True)
class Strap:
    centre: int       # of its CG contact row
    beside: tuple     # rows that share the CG contact row
    low: int
    high: int
    cut_low: int      # Via2 range on the D Metal2 columns
    cut_high: int
    current: float    # greatest over the modes, A
    column_current: float


def place_strap(folded, centre, beside, height):
    """A drain strap: centred on a shared CG contact row, or from a lone row's
    outer bus edge inwards, and its Via2 range on the D Metal2 columns."""
    cg = folded.finger_cg
    if len(beside) == 2:
        low = _down(centre - height // 2)
        high = low + height
        cut_low, cut_high = low + nm("Mn.c1"), high - nm("Mn.c1")
        room = 2 * (centre - beside[0].ys(mid_top(folded), mid_top(folded))[0] - WIDE_SPACE)
    else:
        row = beside[0]
        if centre < row.y:
            low = centre - nm("Cnt.a") // 2
            high = low + height
            cut_low, cut_high = row.y + COLUMN_INSET + nm("Mn.c1"), high - nm("Mn.c1")
            limit = row.ys(mid_top(folded), mid_top(folded))[0] - WIDE_SPACE
            room = limit - low
        else:
            high = centre + nm("Cnt.a") // 2
            low = high - height
            cut_low, cut_high = low + nm("Mn.c1"), row.y + cg - COLUMN_INSET - nm("Mn.c1")
            limit = row.ys(mid_top(folded), mid_top(folded))[0] + WIDE_SPACE
            room = high - limit
    if height > room:
        raise DesignError(f"a drain strap of {height / 1000:g} um does not fit beside its CG contact row "
                          f"({room / 1000:g} um between the mid straps)")
    return low, high, cut_low, cut_high


@dataclass(frozen=True)
class Plan:
    rows: tuple
    widths: dict        # Metal2 column width of each net
    straps: tuple       # drain straps
    source_height: int
    mid_height: int
    crossing: tuple     # x0, x1 of the Metal4 mid crossing
    gate_x: int         # centre of the CS gate line
    pickup_x: int       # centre of the CG pickups
    end: int            # row length
    cuts: dict
    table: dict
    greatest: dict


def _size(current, layer):
    return currents.size_minimum(layer) if current <= 0 else currents.size(current, layer)


def plan(folded):
    """Every dimension of the array, or DesignError before anything is drawn."""
    table, most = current_table(folded)
    cuts = column_cuts(folded)
    gates, columns, _, end = cascode.finger_layout(folded.strip)
    placed = rows(folded)
    cs = folded.finger_cs

    # Metal2 columns and their space to each other
    widths = {net: _size(most[f"{key}_metal2"][0], "metal2").width
              for net, key in (("D", "drain"), ("S", "source"), ("MID", "mid"))}
    ordered = sorted(columns, key=lambda column: column[1])
    wide = round(RULES["M2.e_width"] * 1000)
    for (net, x), (other, x_next) in zip(ordered, ordered[1:]):
        space = x_next - x - (widths[net] + widths[other]) // 2
        need = WIDE_SPACE if max(widths[net], widths[other]) > wide else nm("M2.b")
        if space < need:
            raise DesignError(
                f"Metal2 columns of {widths[net] / 1000:g} um ({net}) and {widths[other] / 1000:g} um ({other}) "
                f"leave {space / 1000:g} um between them, under {need / 1000:g} um; the currents need more "
                "metal than the finger pitch holds")

    # source and mid straps share the CS band of a row
    source = _size(most["source_strap"][0], "metal3").width
    mid = _size(most["mid_strap"][0], "metal3").width
    if source_offset() + source + WIDE_SPACE > mid_top(folded) - mid:
        raise DesignError(f"a source strap of {source / 1000:g} um and a mid strap of {mid / 1000:g} um do "
                          f"not fit in the {cs / 1000:g} um CS finger")

    # drain straps, each sized for its own rows
    straps = []
    for index, (centre, beside) in enumerate(drain_rows(folded)):
        current = max(table[mode]["straps"][index] for mode in table)
        column_current = max(table[mode]["strap_columns"][index] for mode in table)
        height = _size(current, "metal3").width
        straps.append(Strap(centre, beside, *place_strap(folded, centre, beside, height), current,
                            column_current))

    # Metal4: CG pickups at the left, the CS gate line near the middle, the mid crossing to its right
    pickup_x = _up(nm("Cnt.c") + nm("Cnt.a") // 2 + stack_pad() // 2 + nm("M1.b"))
    cs_centres = [x0 + folded.length // 2 for kind, x0 in gates if kind == "CS"]
    gate_x = min(cs_centres, key=lambda x: abs(x - end // 2))
    width = _size(most["mid_crossing"][0], "metal4").width
    left = _up(gate_x + GATE_LINE // 2 + WIDE_SPACE)
    if left + width > end:
        raise DesignError(f"a mid crossing of {width / 1000:g} um does not fit beside the CS gate line "
                          f"in a row of {end / 1000:g} um")
    result = Plan(tuple(placed), widths, tuple(straps), source, mid, (left, left + width), gate_x, pickup_x,
                  end, cuts, table, most)
    check(result, folded)
    return result


# The strap check

def conductors(layout_plan, folded):
    """Every drawn conductor of the array with the greatest current it
    carries over the modes: (key, text, Conductor, current in A)."""
    most, widths, cuts = layout_plan.greatest, layout_plan.widths, layout_plan.cuts
    metal1 = cascode.strip_width()
    vn = nm("Vn.a")
    found = []
    for key, net in (("drain", "D"), ("source", "S"), ("mid", "MID")):
        text = dict((k, t) for k, t, _ in CONDUCTORS)
        found += [
            (f"{key}_contacts", text[f"{key}_contacts"],
             currents.Conductor("contact", cuts=column_contacts(net, folded)), most[f"{key}_contacts"][0]),
            (f"{key}_metal1", text[f"{key}_metal1"], currents.Conductor("metal1", width=metal1),
             most[f"{key}_metal1"][0]),
            (f"{key}_via1", text[f"{key}_via1"], currents.Conductor("via1", cuts=cuts[net]), most[f"{key}_via1"][0]),
            (f"{key}_metal2", text[f"{key}_metal2"], currents.Conductor("metal2", width=widths[net]),
             most[f"{key}_metal2"][0]),
        ]
    for strap in layout_plan.straps:
        cut_count = len(via_cuts(strap.cut_low, strap.cut_high, vn, nm("Vn.b")))
        where = f" at y = {strap.centre / 1000:g} um"
        found.append(("drain_via2", "drain columns, Via2 to their strap" + where,
                      currents.Conductor("via2", cuts=cut_count), strap.column_current))
        found.append(("drain_strap", "drain strap, Metal3" + where,
                      currents.Conductor("metal3", width=strap.high - strap.low), strap.current))
    low, high = source_offset(), source_offset() + layout_plan.source_height
    span = (max(low, COLUMN_INSET) + nm("Mn.c1"), min(high, folded.finger_cs - COLUMN_INSET) - nm("Mn.c1"))
    found.append(("source_via2", "source column, Via2 to its strap",
                  currents.Conductor("via2", cuts=len(via_cuts(*span, vn, nm("Vn.b")))), most["source_via2"][0]))
    found.append(("source_strap", "source strap, Metal3",
                  currents.Conductor("metal3", width=layout_plan.source_height), most["source_strap"][0]))
    high = mid_top(folded)
    low = high - layout_plan.mid_height
    span = (max(low, COLUMN_INSET) + nm("Mn.c1"), min(high, folded.finger_cs - COLUMN_INSET) - nm("Mn.c1"))
    found.append(("mid_via2", "mid column, Via2 to its strap",
                  currents.Conductor("via2", cuts=len(via_cuts(*span, vn, nm("Vn.b")))), most["mid_via2"][0]))
    found.append(("mid_strap", "mid strap of a row, Metal3",
                  currents.Conductor("metal3", width=layout_plan.mid_height), most["mid_strap"][0]))
    left, right = layout_plan.crossing
    grid = cut_grid(right - left - 2 * nm("Mn.c1"), layout_plan.mid_height - 2 * nm("Mn.c1"), "Vn")
    found.append(("mid_via3", "mid strap, Via3 to the crossing", currents.Conductor("via3", cuts=len(grid)),
                  most["mid_via3"][0]))
    found.append(("mid_crossing", "mid-node crossing, Metal4", currents.Conductor("metal4", width=right - left),
                  most["mid_crossing"][0]))
    return found


def check(layout_plan, folded):
    """Refuse any conductor that carries less than its current
    (SG13G2 Process Specification, section 2.15)."""
    for _, text, conductor, current in conductors(layout_plan, folded):
        if not current >= 0:
            raise DesignError(f"{text}: the current table gives {current!r} A")
        try:
            # a conductor with no current in any mode must still be drawn whole
            currents.check(conductor, current if current > 0 else 1e-9)
        except DesignError as error:
            raise DesignError(f"{text}: {error}") from None
    return True


# Drawing

def _cut(layout, layer, x, y, size, border=5):
    """One cut: Magic writes a box of the cut and two borders as a single cut."""
    half = size // 2
    layout.paint(layer, x - half - border, y - half - border, x + half + border, y + half + border)


def gate_bus_centre(row):
    return row.ys(*(2 * [-cs_offset(row.cs_shared) - nm("Cnt.a") // 2]))[0]


def shares_cg_row(row, placed):
    if row.down:
        return row.index > 0
    return row.index + 1 < len(placed)


def draw(folded, layout_plan=None):
    layout_plan = layout_plan or plan(folded)
    layout = magic.Layout(folded.core)
    gates, columns, steps, end = cascode.finger_layout(folded.strip)
    cs, cg, length = folded.finger_cs, folded.finger_cg, folded.length
    half_cut = nm("Cnt.a") // 2
    half_strip = cascode.strip_width() // 2
    margin = cascode.column_margin()
    v1, vn = nm("V1.a"), nm("Vn.a")
    pad = stack_pad()
    bus = bus_height()

    for row in layout_plan.rows:
        d_cs, d_cg = cs_offset(row.cs_shared), cg_offset()

        # diffusion, taller on the CG side of each mid region
        layout.paint("hvndiff", *row.box(0, 0, end, cs))
        edges = [0] + steps + [end]
        for index in range(1, len(edges) - 1, 2):
            layout.paint("hvndiff", *row.box(edges[index], 0, edges[index + 1], cg))

        # gates and gate contacts
        cs_xs, cg_xs = [], []
        for kind, x0 in gates:
            centre = x0 + length // 2
            if kind == "CS":
                layout.paint("poly", *row.box(x0, -gate_reach("CS", row.cs_shared), x0 + length, cs + nm("Gat.c")))
                layout.paint("pc", *row.box(centre - half_cut, -d_cs - nm("Cnt.a"), centre + half_cut, -d_cs))
                cs_xs.append(centre)
            else:
                layout.paint("poly", *row.box(x0, -nm("Gat.c"), x0 + length, cg + gate_reach("CG", True)))
                layout.paint("pc", *row.box(centre - half_cut, cg + d_cg, centre + half_cut, cg + d_cg + nm("Cnt.a")))
                cg_xs.append(centre)

        # CS gate bus, one Via1 tall for the feed
        bus_centre = -d_cs - half_cut
        layout.paint("metal1", *row.box(min(cs_xs) - half_cut - nm("M1.c1"), bus_centre - bus // 2,
                                        max(cs_xs) + half_cut + nm("M1.c1"), bus_centre + bus // 2))

        # CG gate bus, run out to its pickup
        layout.paint("metal1", *row.box(layout_plan.pickup_x, cg + d_cg,
                                        max(cg_xs) + half_cut + nm("M1.c1"), cg + d_cg + nm("Cnt.a")))

        # contact columns, each taken up to Metal2
        for net, centre in columns:
            height = cg if net == "D" else cs
            layout.paint("metal1", *row.box(centre - half_strip, margin - nm("M1.c1"),
                                            centre + half_strip, height - margin + nm("M1.c1")))
            layout.paint("hvndc", *row.box(centre - half_cut, margin, centre + half_cut, height - margin))
            top = height - COLUMN_INSET
            if net == "D" and shares_cg_row(row, layout_plan.rows):
                top = cg + gap("CG") // 2
            half = layout_plan.widths[net] // 2
            layout.paint("metal2", *row.box(centre - half, COLUMN_INSET, centre + half, top))
            for y in via_cuts(*column_range(net, folded), v1, nm("V1.b")):
                _cut(layout, "via1", centre, row.ys(y, y)[0], v1)

        # source and mid straps on Metal3, with Via2 on their columns
        mid_high = mid_top(folded)
        for net, low, high in (("S", source_offset(), source_offset() + layout_plan.source_height),
                               ("MID", mid_high - layout_plan.mid_height, mid_high)):
            layout.paint("metal3", *row.box(0, low, end, high))
            span = (max(low, COLUMN_INSET) + nm("Mn.c1"), min(high, cs - COLUMN_INSET) - nm("Mn.c1"))
            for centre in (x for kind, x in columns if kind == net):
                for y in via_cuts(*span, vn, nm("Vn.b")):
                    _cut(layout, "via2", centre, row.ys(y, y)[0], vn)
        layout.port("S", "metal3", *row.box(0, source_offset(), PIN, source_offset() + layout_plan.source_height))

        # mid strap onto the crossing
        left, right = layout_plan.crossing
        bottom = row.ys(mid_high - layout_plan.mid_height, mid_high)[0]
        for x, y in cut_grid(right - left - 2 * nm("Mn.c1"), layout_plan.mid_height - 2 * nm("Mn.c1"), "Vn"):
            _cut(layout, "via3", left + nm("Mn.c1") + x, bottom + nm("Mn.c1") + y, vn)

        # CS gate feed, a via stack under the gate line
        gate_stack(layout, layout_plan.gate_x, gate_bus_centre(row))

    # drain straps with the CG pickups at their left ends
    d_columns = [x for kind, x in columns if kind == "D"]
    for strap in layout_plan.straps:
        x0 = layout_plan.pickup_x + pad // 2 + WIDE_SPACE
        layout.paint("metal3", x0, strap.low, end, strap.high)
        layout.port("D", "metal3", end - PIN, strap.low, end, strap.high)
        for x in d_columns:
            for y in via_cuts(strap.cut_low, strap.cut_high, vn, nm("Vn.b")):
                _cut(layout, "via2", x, y, vn)
        cg_stack(layout, layout_plan.pickup_x, pickup_centre(strap))

    # Metal4: the CS gate line, fed at its middle bus
    buses = sorted(gate_bus_centre(row) for row in layout_plan.rows)
    buses = sorted(set(buses))
    x0, x1 = layout_plan.gate_x - GATE_LINE // 2, layout_plan.gate_x + GATE_LINE // 2
    layout.paint("metal4", x0, buses[0] - pad // 2, x1, buses[-1] + pad // 2)
    middle = buses[len(buses) // 2]
    layout.port("GCS", "metal4", x0, middle - pad // 2, x1, middle + pad // 2)

    # the mid crossing over every row's mid strap
    left, right = layout_plan.crossing
    spans = [row.ys(mid_top(folded) - layout_plan.mid_height, mid_top(folded)) for row in layout_plan.rows]
    layout.paint("metal4", left, min(low for low, _ in spans), right, max(high for _, high in spans))
    low, high = spans[len(spans) // 2]
    layout.port("MID", "metal4", left, low, right, high)

    # one CG line for each cell over its pickups
    for weight in sorted(folded.weights):
        centres = [pickup_centre(strap) for strap in layout_plan.straps if strap.beside[0].weight == weight]
        x0, x1 = layout_plan.pickup_x - pad // 2, layout_plan.pickup_x + pad // 2
        layout.paint("metal4", x0, min(centres) - pad // 2, x1, max(centres) + pad // 2)
        layout.port(gate_net(weight), "metal4", x0, centres[0] - pad // 2, x1, centres[0] + pad // 2)
    return layout


def pickup_centre(strap):
    """Centre of a CG pickup: on a shared contact row's centre, and pulled
    inwards at the array's edge so that its pad stays inside the bus."""
    if len(strap.beside) == 2:
        return strap.centre
    half = stack_pad() // 2 - nm("Cnt.a") // 2
    return strap.centre + half if strap.centre < strap.beside[0].y else strap.centre - half


def gate_stack(layout, x, y):
    """CS gate bus up to the Metal4 gate line. The Metal2 pad runs along the
    bus, because the bus is only one Via1 tall."""
    v1, vn = nm("V1.a"), nm("Vn.a")
    tall = v1 + 2 * nm("M2.c")
    along = max(v1 + 2 * nm("M2.c1"), _up(-(-round(RULES["M2.d"] * 1e6) // tall)))
    layout.paint("metal2", x - along // 2, y - tall // 2, x + along // 2, y + tall // 2)
    pad = stack_pad()
    layout.paint("metal3", x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
    _cut(layout, "via1", x, y, v1)
    _cut(layout, "via2", x, y, vn)
    _cut(layout, "via3", x, y, vn)


def cg_stack(layout, x, y):
    """CG gate bus up to its Metal4 line, left of the strip where no column lies."""
    pad = stack_pad()
    for metal in ("metal1", "metal2", "metal3"):
        layout.paint(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
    _cut(layout, "via1", x, y, nm("V1.a"))
    _cut(layout, "via2", x, y, nm("Vn.a"))
    _cut(layout, "via3", x, y, nm("Vn.a"))


# Rule minimum

def minimum_area(folded):
    """Area in um2 that the rules force for the same finger pairs and ring:
    the rows at their shared contact rows, the lone gate buses at the edges,
    and the ptap ring at its least clearance."""
    placed = rows(folded)
    gates, columns, _, end = cascode.finger_layout(folded.strip)
    cg = folded.finger_cg
    bottom, top = placed[0].y, placed[-1].y + cg
    top_kind = edge_kinds(len(placed))[1]
    top_reach = gate_reach(top_kind, False)
    top_contact = (cs_offset(False) if top_kind == "CS" else cg_offset()) + nm("Cnt.a")
    top_metal = cs_offset(False) + nm("Cnt.a") // 2 + bus_height() // 2 if top_kind == "CS" else top_contact
    first = min(x0 for _, x0 in gates)
    last = max(x0 for _, x0 in gates) + folded.length
    extents = {
        "Activ": (0, bottom, end, top),
        "N+Activ": (0, bottom, end, top),
        "gate": (first, bottom, last, top),
        "GatPoly": (first, bottom - gate_reach("CG", True), last, top + top_reach),
        "Cont": (0, bottom - cg_offset() - nm("Cnt.a"), end, top + top_contact),
        "Metal1": (0, bottom - cg_offset() - nm("Cnt.a"), end, top + top_metal),
    }
    left, low, right, high = ring.inner_edges(extents, "ptap")
    grow = 2 * (cascode.tap_width() + ring.outer_margin("ptap"))
    return (right - left + grow) * (high - low + grow) / 1e6


# Netlist and build

def build(folded, folder):
    """Draw the rows, then the closed ptap ring round them. Returns the Ring,
    the GDS path, the netlist path and the plan. Nothing is written before
    the plan and the strap check pass."""
    layout_plan = plan(folded)
    layout = draw(folded, layout_plan)
    magic.run(layout, folder)
    netlist.render("array.spice.j2", Path(folder) / "spice" / f"{folded.core}.spice",
                   cell=folded, groups=devices(folded))
    ringed, gds, spice = ring.surround(folded.core, "ptap", folder, folded.name, supplied=("B",))
    return ringed, gds, spice, layout_plan
