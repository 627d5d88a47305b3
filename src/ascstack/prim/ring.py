"""A closed guard ring of tap diffusion around a cell already built.

The ring is a band of contacted Activ with Metal1 all round, drawn in its own
cell with the inner cell placed at the origin. Each side stands at the least
distance that the layout rules allow from the inner cell's shapes, as read
from the inner cell's GDS. The ptap ring is thick-oxide tap (hvpsd, as the
cascode's end ties) on the substrate net B, because a thin tap would have to
keep TGO.b from the inner cell's oxide. The ntap ring is thin tap in an NWell
of its own (net NW), because NW.e round a thin tie is 0.24 um against the
0.62 um of NW.e1 round a thick one.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from ascstack import DesignError, netlist
from ascstack.layout import gds, magic
from ascstack.prim.cascode import tap_width
from ascstack.layout.rules import GRID_NM, nm

KINDS = {
    # kind: (tap, contact, port)
    "ptap": ("hvpsd", "hvpsc", "B"),
    "ntap": ("nsd", "nsc", "NW"),
}

SIDES = ("left", "bottom", "right", "top")


@dataclass(frozen=True)
class Inner:
    name: str
    ports: tuple        # schematic order
    pins: tuple         # (net, Magic layer, box) at the top level
    extents: dict       # mask: bounding box, nm
    netlist: str


@dataclass(frozen=True)
class Ring:
    name: str
    kind: str
    inner: Inner

    @property
    def net(self):
        return KINDS[self.kind][2]

    @property
    def ports(self):
        ports = list(self.inner.ports)
        return ports if self.net in ports else ports + [self.net]


def _down(value):
    return value // GRID_NM * GRID_NM


def _up(value):
    return -(-value // GRID_NM) * GRID_NM


def outer_margin(kind):
    """How far the ring's implied layers reach past its Activ: ThickGateOx
    round a thick tap, NWell round an n tap."""
    return nm("TGO.a") if kind == "ptap" else nm("NW.e")


def clearances(kind):
    """Least distance from the ring's Activ to each mask of the inner cell.

    The ring's contacts and Metal1 sit Cnt.c inside its Activ. The ptap's
    oxide joins the inner cell's (Magic bridges ThickGateOx gaps under TGO.e),
    and its pSD reaches pSD.c1 past its Activ. The ntap's NWell reaches NW.e
    past its Activ.
    """
    inset = nm("Cnt.c")
    common = {
        "Activ": nm("Act.b"),
        "GatPoly": nm("Gat.d"),
        "Cont": max(nm("Cnt.b") - inset, nm("Cnt.e")),
        "Metal1": nm("M1.b") - inset,
    }
    if kind == "ptap":
        return common | {
            "N+Activ": nm("pSD.d") + nm("pSD.c1"),
            "gate": nm("pSD.j1") + nm("pSD.c1"),
        }
    return common | {
        "N+Activ": nm("NW.e") + nm("NW.d1"),
        "P+Activ": nm("NW.e") + nm("NW.f1"),
        "ThickGateOx": nm("TGO.b"),
        "pSD": nm("pSD.d1"),
    }


def inner_edges(extents, kind):
    """The ring's inner Activ edges (left, bottom, right, top), nm."""
    limits = [(extents[mask], space) for mask, space in clearances(kind).items() if mask in extents]
    return (
        _down(min(box[0] - space for box, space in limits)),
        _down(min(box[1] - space for box, space in limits)),
        _up(max(box[2] + space for box, space in limits)),
        _up(max(box[3] + space for box, space in limits)),
    )


def minimum_area(ring):
    """Area in um2 that the rules force: the inner cell's shapes, the
    clearance on each side, the tap and its outer margin."""
    left, bottom, right, top = inner_edges(ring.inner.extents, ring.kind)
    grow = 2 * (tap_width() + outer_margin(ring.kind))
    return (right - left + grow) * (top - bottom + grow) / 1e6


# Inner cell as built
def _subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DesignError(f"the netlist of {name} holds no .subckt {name}")
    return tuple(match.group(1).split())


def built(name, build, supplied=()):
    """The inner cell as written to BUILD by an earlier ascstack run. Ports
    in `supplied` may lack a label, because the ring itself carries them."""
    build = Path(build)
    files = [build / "mag" / f"{name}.mag", build / "gds" / f"{name}.gds", build / "spice" / f"{name}.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise DesignError(f"cell {name} is not built in {build} (missing {', '.join(missing)})")
    mag, layout, spice = files
    try:
        extents = gds.extents(layout, name)
        pins = gds.pins(layout, name)
    except gds.GdsError as error:
        raise DesignError(str(error)) from None
    if "thin Activ" in extents or "NWell" in extents:
        raise DesignError(f"{name} holds NWell or Activ outside ThickGateOx; "
                          "rings are drawn around thick-oxide NMOS cells only")
    netlist = spice.read_text()
    ports = _subckt_ports(netlist, name)
    labelled = {net for net, _, _ in pins}
    if labelled != set(ports) - (set(supplied) - labelled):
        raise DesignError(f"the port labels of {name} ({' '.join(sorted(labelled))}) "
                          f"differ from its netlist ({' '.join(ports)})")
    return Inner(name, ports, tuple(pins), extents, netlist)


def plan(inner, kind, build, name=None, supplied=()):
    if kind not in KINDS:
        raise DesignError(f"unknown ring kind '{kind}'; use {' or '.join(KINDS)}")
    if set(supplied) - {KINDS[kind][2]}:
        raise DesignError(f"a {kind} ring carries only {KINDS[kind][2]}, not {' '.join(sorted(supplied))}")
    inner_name = inner.name if isinstance(inner, magic.Layout) else inner
    cell = built(inner_name, build, supplied)
    ring = Ring(name or f"ring_{kind}_{inner_name}", kind, cell)
    if ring.name == inner_name:
        raise DesignError(f"the ring cannot take the inner cell's name {inner_name}")
    if kind == "ntap" and ring.net in cell.ports:
        raise DesignError(f"{inner_name} already has a port {ring.net}")
    return ring


def _contact_run(start, end):
    """A contact strip centred on a run, a whole number of cuts long."""
    pitch = nm("Cnt.a") + nm("Cnt.b")
    cuts = (end - start + nm("Cnt.b")) // pitch
    if cuts < 1:
        raise DesignError("a side of the ring is too short for a contact")
    length = cuts * pitch - nm("Cnt.b")
    first = _down(start + (end - start - length) // 2)
    return first, first + length


def draw(ring):
    tap, contact, net = KINDS[ring.kind]
    layout = magic.Layout(ring.name)
    layout.place(ring.inner.name)

    # inner cell's ports, labelled again at the top level
    for port, layer, box in ring.inner.pins:
        layout.paint(layer, *box)
        layout.port(port, layer, *box)

    # tap band, Metal1 over its centre
    left, bottom, right, top = inner_edges(ring.inner.extents, ring.kind)
    width = tap_width()
    inset = nm("Cnt.c")
    bands = {
        "left": (left - width, bottom - width, left, top + width),
        "right": (right, bottom - width, right + width, top + width),
        "bottom": (left, bottom - width, right, bottom),
        "top": (left, top, right, top + width),
    }
    for side in SIDES:
        x0, y0, x1, y1 = bands[side]
        layout.paint(tap, x0, y0, x1, y1)
        if side in ("left", "right"):
            layout.paint("metal1", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        else:
            layout.paint("metal1", x0 - inset, y0 + inset, x1 + inset, y1 - inset)
    if ring.kind == "ntap":
        well = nm("NW.e")
        for x0, y0, x1, y1 in bands.values():
            layout.paint("nwell", x0 - well, y0 - well, x1 + well, y1 + well)

    # contacts on each side, none in the corners, so that every cut has
    # Metal1 running past it on both ends
    reach = nm("Cnt.b") - inset
    y0, y1 = _contact_run(bottom + reach, top - reach)
    x0, x1 = _contact_run(left + reach, right - reach)
    for side in SIDES:
        bx0, by0, bx1, by1 = bands[side]
        if side in ("left", "right"):
            layout.paint(contact, bx0 + inset, y0, bx1 - inset, y1)
        else:
            layout.paint(contact, x0, by0 + inset, x1, by1 - inset)

    x0, y0, x1, y1 = bands["left"]
    layout.port(net, "metal1", x0 + inset, bottom, x1 - inset, top)
    return layout


def surround(inner, kind, build="build", name=None, supplied=()):
    """Draw a closed KIND ring round INNER and write its cell to BUILD.

    INNER is a cell that BUILD already holds (mag, GDS and netlist), given by
    name or by the Layout it was drawn from. Returns the Ring, the GDS path
    and the netlist path. Raises DesignError before anything is written,
    MagicError if Magic fails. `supplied` names the ring's net where the
    inner cell has no tie of its own to label it.
    """
    ring = plan(inner, kind, build, name, supplied)
    layout = draw(ring)
    gds_path = magic.run(layout, build)
    spice_path = netlist.render("ring.spice.j2", Path(build) / "spice" / f"{ring.name}.spice", ring=ring)
    return ring, gds_path, spice_path
