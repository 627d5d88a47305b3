"""The stacked CS/CG pair of sg13_hv_nmos on one Activ strip.

A finger is source, CS gate, mid diffusion, CG gate and drain, and every other
finger is mirrored so that sources and drains are shared. The CS gates are
contacted below the strip and the CG gates above it. Metal1 strips over the
source and drain columns are collected by alternating Metal2 straps across the
strip, and a substrate tie stands at each end so that the cell passes LU.b on
its own.
"""

from dataclasses import dataclass

from ascstack import DesignError
from ascstack.layout.magic import Layout
from ascstack.layout.rules import GRID_NM, RULES, nm, rated_length_nm

DEVICE = "sg13_hv_nmos"


@dataclass(frozen=True)
class Cascode:
    name: str
    wcs: int          # total CS width, nm
    wcg: int          # total CG width, nm
    fingers: int
    length: int       # gate length of both devices, nm
    shared_diff: bool

    @property
    def finger_cs(self):
        return self.wcs // self.fingers

    @property
    def finger_cg(self):
        return self.wcg // self.fingers

    @property
    def strap_kinds(self):
        return ("S", "D") if self.shared_diff else ("S", "MID", "D", "MID")

    @property
    def ports(self):
        return ["D", "GCG", "GCS", "S", "B"] if self.shared_diff else ["D", "GCG", "MID", "GCS", "S", "B"]


def _down(value):
    return value // GRID_NM * GRID_NM


def _up(value):
    return -(-value // GRID_NM) * GRID_NM


# Derived spacings, nm
def end_region():
    """Contacted diffusion at either end of the strip."""
    return max(nm("Cnt.c") + nm("Cnt.a") + nm("Cnt.f"), nm("Act.c"))


def inner_region():
    """Contacted diffusion shared by two gates."""
    return 2 * nm("Cnt.f") + nm("Cnt.a")


def mid_region(cell):
    """Mid diffusion between the CS and CG gate of one finger. Where the CG is
    wider, the step in the strip sits Act.c from the CG gate and Gat.d from
    the CS gate's end cap."""
    mid = nm("Gat.b1") if cell.shared_diff else inner_region()
    if cell.wcg > cell.wcs:
        mid = max(mid, nm("Act.c") + nm("Gat.d"))
    return mid


def gate_contact_reach():
    """How far a contacted gate reaches past the strip."""
    return nm("Cnt.e") + nm("Cnt.a") + nm("Cnt.d")


def tap_width():
    return nm("Cnt.a") + 2 * nm("Cnt.c")


def tap_space():
    # the tie's pSD stops pSD.c1 short of the device, which must be pSD.d
    return max(nm("Act.b"), nm("pSD.d") + nm("pSD.c1"))


def column_margin():
    """Contact column inset from the strip's edge, so that the drain and
    source Metal1 clears the gate bus beyond the edge."""
    return max(nm("Cnt.c"), nm("M1.b") + nm("M1.c1") - nm("Cnt.e"))


def strip_width():
    """Metal1 over a contact column, wide enough for Via1."""
    return max(nm("Cnt.a") + 2 * nm("M1.c"), nm("V1.a") + 2 * nm("V1.c"), nm("M1.a"))


def strap_pitch():
    return strap_width_min() + nm("M2.b")


def strap_width_min():
    return max(nm("M2.a"), nm("V1.a") + 2 * nm("M2.c"))


def strap_band(height):
    """The part of the strip's height where Metal2 straps can land vias."""
    inset = column_margin() - nm("M1.c1") + nm("V1.c1") - nm("M2.c")
    return inset, height - inset


def narrowest_finger(shared_diff):
    kinds = 2 if shared_diff else 3
    low, high = strap_band(0)
    return _up(kinds * strap_width_min() + (kinds - 1) * nm("M2.b") + (low - high))


def validate(cell):
    if cell.fingers < 1:
        raise DesignError(f"fingers must be a positive whole number, not {cell.fingers}")
    rated = rated_length_nm(DEVICE)
    if cell.length < rated:
        raise DesignError(
            f"gate length {cell.length / 1000:g} um is under the rated {rated / 1000:g} um of {DEVICE} "
            "(SG13G2 Process Specification, section 2.4)")
    if cell.length < nm("Gat.a3"):
        raise DesignError(f"gate length {cell.length / 1000:g} um is under Gat.a3")
    for label, total in (("CS", cell.wcs), ("CG", cell.wcg)):
        if total % cell.fingers or (total // cell.fingers) % GRID_NM:
            raise DesignError(
                f"{label} width {total / 1000:g} um over {cell.fingers} fingers puts a finger "
                f"off the {GRID_NM} nm grid")
    if cell.wcg < cell.wcs:
        raise DesignError("the CG width must be at least the CS width (--wcg)")
    narrowest = narrowest_finger(cell.shared_diff)
    if cell.finger_cs < narrowest:
        raise DesignError(
            f"a CS finger of {cell.finger_cs / 1000:g} um is under the {narrowest / 1000:g} um "
            "that the source and drain straps need")


def finger_layout(cell):
    """Gate and diffusion positions along the strip, from its left end at x = 0.

    Returns the gates as (kind, x0) and the contacted columns as (net, centre).
    """
    length = cell.length
    mid = mid_region(cell)
    gates, columns, steps = [], [], []
    x = end_region()
    columns.append(("S", nm("Cnt.c") + nm("Cnt.a") // 2))
    for finger in range(cell.fingers):
        order = ("CS", "CG") if finger % 2 == 0 else ("CG", "CS")
        gates.append((order[0], x))
        x += length
        if not cell.shared_diff:
            columns.append(("MID", x + mid // 2))
        steps.append(x + mid - nm("Act.c") if order[1] == "CG" else x + nm("Act.c"))
        x += mid
        gates.append((order[1], x))
        x += length
        last = finger == cell.fingers - 1
        net = "D" if finger % 2 == 0 else "S"
        if last:
            columns.append((net, x + nm("Cnt.f") + nm("Cnt.a") // 2))
            x += end_region()
        else:
            columns.append((net, x + inner_region() // 2))
            x += inner_region()
    return gates, columns, steps, x


def strip_length(cell):
    return (2 * end_region() + cell.fingers * (2 * cell.length + mid_region(cell))
            + (cell.fingers - 1) * inner_region())


def minimum_area(cell):
    """Area in um2 that the rules force: finger pitch times fingers, the ends,
    a substrate tie at each end, and the thick-oxide and gate-contact margins."""
    width = strip_length(cell) + 2 * (tap_width() + tap_space()) + 2 * nm("TGO.a")
    reach = gate_contact_reach()
    top = max(cell.finger_cg + reach, cell.finger_cs + nm("TGO.a"))
    height = top + max(reach, nm("TGO.a"))
    return width * height / 1e6


def draw(cell, cg_nets=None):
    """Draw the cell. cg_nets names each finger's CG gate net (default GCG for
    every finger); fingers on one net must be neighbours, since each net gets
    its own stretch of the CG bus."""
    validate(cell)
    if cg_nets is None:
        cg_nets = ["GCG"] * cell.fingers
    if len(cg_nets) != cell.fingers:
        raise ValueError(f"{len(cg_nets)} CG nets for {cell.fingers} fingers in {cell.name}")
    layout = Layout(cell.name)
    cs, cg = cell.finger_cs, cell.finger_cg
    gates, columns, steps, end = finger_layout(cell)
    reach = gate_contact_reach()
    half_cut = nm("Cnt.a") // 2
    margin = column_margin()

    # diffusion, taller on the CG side of each mid region
    layout.paint("hvndiff", 0, 0, end, cs)
    if cg > cs:
        # segments between steps alternate CS side, CG side
        edges = [0] + steps + [end]
        for index in range(1, len(edges) - 1, 2):
            layout.paint("hvndiff", edges[index], 0, edges[index + 1], cg)

    # gates and their contacts
    buses = {"GCS": []}
    for index, (kind, x0) in enumerate(gates):
        centre = x0 + cell.length // 2
        if kind == "CS":
            layout.paint("poly", x0, -reach, x0 + cell.length, cs + nm("Gat.c"))
            y0 = -nm("Cnt.e") - nm("Cnt.a")
            net = "GCS"
        else:
            layout.paint("poly", x0, -nm("Gat.c"), x0 + cell.length, cg + reach)
            y0 = cg + nm("Cnt.e")
            net = cg_nets[index // 2]
        buses.setdefault(net, []).append((centre, y0))

    # gate buses in Metal1, one stretch per net
    min_bus = _up(-(-round(RULES["M1.d"] * 1e6) // nm("Cnt.a")))
    extents = {}
    for net, contacts in buses.items():
        xs = [centre for centre, _ in contacts]
        left = min(xs) - half_cut - nm("M1.c1")
        right = max(xs) + half_cut + nm("M1.c1")
        if right - left < min_bus:
            grow = _up((min_bus - (right - left)) // 2 + 1)
            left, right = left - grow, right + grow
        extents[net] = (left, right)
    cg_buses = sorted(extents[net] + (net,) for net in buses if net != "GCS")
    for (_, right, net), (left, _, neighbour) in zip(cg_buses, cg_buses[1:]):
        if left - right < nm("M1.b"):
            raise DesignError(
                f"the CG buses {net} and {neighbour} are {(left - right) / 1000:g} um apart, "
                f"under M1.b (their fingers must be neighbours)")
    for net, contacts in buses.items():
        left, right = extents[net]
        y0 = contacts[0][1]
        layout.paint("metal1", left, y0, right, y0 + nm("Cnt.a"))
        layout.port(net, "metal1", left, y0, right, y0 + nm("Cnt.a"))
        for centre, y in contacts:
            layout.paint("pc", centre - half_cut, y, centre + half_cut, y + nm("Cnt.a"))

    # source, drain and mid columns
    strips = []
    half_strip = strip_width() // 2
    for net, centre in columns:
        height = cg if net == "D" else cs
        top = height - margin
        layout.paint("metal1", centre - half_strip, margin - nm("M1.c1"),
                     centre + half_strip, top + nm("M1.c1"))
        layout.paint("hvndc", centre - half_cut, margin, centre + half_cut, top)
        strips.append((net, centre))

    # Metal2 straps across the strip, one via per crossing
    low, high = strap_band(cs)
    kinds = cell.strap_kinds
    count = (high - low + nm("M2.b")) // strap_pitch()
    needed = len(set(kinds))
    if count < needed:
        raise DesignError(f"only {count} straps fit in a {cs / 1000:g} um finger")
    width = min(_down((high - low - (count - 1) * nm("M2.b")) // count), round(RULES["M2.e_width"] * 1000))
    half_via = nm("V1.a") // 2 + nm("M2.c")
    y = low
    labelled = set()
    for index in range(count):
        net = kinds[index % len(kinds)]
        xs = [centre for strip_net, centre in strips if strip_net == net]
        left = min(xs) - nm("V1.a") // 2 - nm("M2.c1")
        right = max(xs) + nm("V1.a") // 2 + nm("M2.c1")
        shortfall = _up(-(-round(RULES["M2.d"] * 1e6) // width)) - (right - left)
        if shortfall > 0:
            grow = _up(-(-shortfall // 2))
            left, right = left - grow, right + grow
        layout.paint("metal2", left, y, right, y + width)
        via_y = y + width // 2
        for centre in xs:
            layout.paint("via1", centre - half_via, via_y - half_via, centre + half_via, via_y + half_via)
        if net not in labelled:
            layout.port(net, "metal2", left, y, right, y + width)
            labelled.add(net)
        y += width + nm("M2.b")

    # substrate ties at both ends
    height = max(cs, cg)
    for left in (-tap_space() - tap_width(), end + tap_space()):
        right = left + tap_width()
        layout.paint("hvpsd", left, 0, right, height)
        layout.paint("metal1", left + nm("Cnt.c"), nm("Cnt.c") - nm("M1.c1"),
                     right - nm("Cnt.c"), height - nm("Cnt.c") + nm("M1.c1"))
        layout.paint("hvpsc", left + nm("Cnt.c"), nm("Cnt.c"), right - nm("Cnt.c"), height - nm("Cnt.c"))
    left = -tap_space() - tap_width() + nm("Cnt.c")
    layout.port("B", "metal1", left, nm("Cnt.c"), left + nm("Cnt.a"), height - nm("Cnt.c"))
    return layout


def devices(cell):
    """The schematic's devices: one CS and one CG instance per finger."""
    rows = []
    for finger in range(1, cell.fingers + 1):
        mid = "MID" if not cell.shared_diff else f"mid{finger}"
        rows.append({"name": f"cs{finger}", "d": mid, "g": "GCS", "s": "S", "w": cell.finger_cs})
        rows.append({"name": f"cg{finger}", "d": "D", "g": "GCG", "s": mid, "w": cell.finger_cg})
    return rows
