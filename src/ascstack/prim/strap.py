"""A straight strap sized for its current, with an optional via stack at its far end.

The strap runs along x on one metal at the least width that carries the
current. With a via stack, its far end becomes a pad on every metal up to the
top one, and each cut level gets the least cut count for the current.
"""

from dataclasses import dataclass
from pathlib import Path

from ascstack import DesignError, currents, netlist
from ascstack.layout import magic
from ascstack.layout.gds import GdsError, _read, pins
from ascstack.layout.magic import Layout
from ascstack.layout.rules import GRID_NM, RULES, nm

# Magic layer of each metal and cut
MAGIC = {
    "metal1": "metal1", "metal2": "metal2", "metal3": "metal3", "metal4": "metal4", "metal5": "metal5",
    "topmetal1": "metal6", "topmetal2": "metal7",
    "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4", "topvia1": "via5", "topvia2": "via6",
}

SHORT = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "metal5": "m5",
         "topmetal1": "tm1", "topmetal2": "tm2"}

AREA_RULE = {"metal1": "M1.d", "metal2": "M2.d", "metal3": "Mn.d", "metal4": "Mn.d", "metal5": "Mn.d"}


@dataclass(frozen=True)
class CutRules:
    size: str
    space: str
    array_space: str    # space in one direction of a large array, "" where there is none
    crowded: int        # rows and columns that make an array large
    below: str          # enclosure by the metal under the cut
    above: str          # enclosure by the metal over it
    border: int         # nm that Magic keeps round each cut it writes


# Enclosures use the endcap value on every side, so no side needs to be
# chosen as the endcap. The borders are those of the kit's Magic GDS output
# style (squares-grid), so a via box of cut plus two borders is one cut.
CUT_RULES = {
    "via1": CutRules("V1.a", "V1.b", "V1.b1", 3, "V1.c1", "M2.c1", 5),
    "via2": CutRules("Vn.a", "Vn.b", "Vn.b1", 3, "Vn.c1", "Mn.c1", 5),
    "via3": CutRules("Vn.a", "Vn.b", "Vn.b1", 3, "Vn.c1", "Mn.c1", 5),
    "via4": CutRules("Vn.a", "Vn.b", "Vn.b1", 3, "Vn.c1", "Mn.c1", 5),
    "topvia1": CutRules("TV1.a", "TV1.b", "", 0, "TV1.c", "TV1.d", 100),
    "topvia2": CutRules("TV2.a", "TV2.b", "", 0, "TV2.c", "TV2.d", 500),
}


def _up(value):
    return -(-value // GRID_NM) * GRID_NM


def _down(value):
    return value // GRID_NM * GRID_NM


def milliamp_name(current):
    """8.5 mA as 8m5, 37 mA as 37m."""
    text = f"{currents.nanoamps(current) / 1e6:.6f}".rstrip("0").rstrip(".")
    whole, _, fraction = text.partition(".")
    return f"{whole}m{fraction}"


@dataclass(frozen=True)
class Strap:
    name: str
    current: float    # A
    layer: str        # metal of the strap
    length: int       # nm, end to end, pad included
    to: str = None    # top metal of the via stack at the B end

    @property
    def ports(self):
        return ["A"]

    @property
    def levels(self):
        return currents.via_between(self.layer, self.to) if self.to else []


def default_name(current, layer, to=None):
    layers = [SHORT[metal_key(layer, "--layer")]] + ([SHORT[metal_key(to, "--to")]] if to else [])
    return "strap_" + "_".join(layers) + "_" + milliamp_name(current)


def metal_key(layer, option):
    key = currents.layer_key(layer)
    if key not in currents.METALS:
        raise DesignError(f"{option} {layer} is a cut layer; give a metal ({', '.join(currents.METALS)})")
    return key


@dataclass(frozen=True)
class CutArray:
    """Cuts of one level in rows across the pad."""
    cut: str
    count: int
    across: int       # cuts in a row
    rows: int
    pitch_across: int
    pitch_along: int
    margin: int       # enclosure round the array

    @property
    def span_along(self):
        size = nm(CUT_RULES[self.cut].size)
        return (self.rows - 1) * self.pitch_along + size + 2 * self.margin


def cut_array(cut, count, height):
    rules = CUT_RULES[cut]
    size, space = nm(rules.size), nm(rules.space)
    margin = max(nm(rules.below), nm(rules.above))
    fit = (height - 2 * margin + space) // (size + space)
    if fit < 1:
        raise DesignError(f"a {currents.LIMITS[cut].title} cut does not fit in a {height / 1000:g} um pad")
    across = min(fit, count)
    rows = -(-count // across)
    along = size + space
    if rules.array_space and rows > rules.crowded and across > rules.crowded:
        along = size + nm(rules.array_space)
    return CutArray(cut, count, across, rows, size + space, along, margin)


def plan(strap):
    """Widths, pad and cut arrays of a strap, or DesignError."""
    layer = metal_key(strap.layer, "--layer")
    width = currents.size(strap.current, layer).width
    slit = nm("Slt.c")
    if strap.to is not None:
        top = metal_key(strap.to, "--to")
        if currents.METALS.index(top) <= currents.METALS.index(layer):
            raise DesignError(f"--to {strap.to} must be a metal above --layer {strap.layer}")
    if isinstance(strap.length, bool) or not isinstance(strap.length, int) or strap.length <= 0:
        raise DesignError(f"strap length {strap.length!r} must be a positive whole number of nm")
    if strap.length % GRID_NM:
        raise DesignError(f"strap length {strap.length / 1000:g} um is off the {GRID_NM} nm grid")

    metals = [layer] + [upper for _, _, upper in strap.levels]
    widths = {metal: currents.size(strap.current, metal).width for metal in metals}
    height = max(widths.values())
    for _, cut, _ in strap.levels:
        rules = CUT_RULES[cut]
        height = max(height, nm(rules.size) + 2 * max(nm(rules.below), nm(rules.above)))
    if height > slit:
        raise DesignError(
            f"{strap.current * 1e3:g} mA needs {height / 1000:g} um of metal, over the {slit / 1000:g} um "
            "that Slt.c allows without slits; split the current over straps side by side")

    arrays = [cut_array(cut, currents.size(strap.current, cut).cuts, height) for _, cut, _ in strap.levels]
    pad = 0
    if arrays:
        pad = max([array.span_along for array in arrays] + [currents.LIMITS[metal].minimum for metal in metals])
        pad = _up(pad)
        for metal in metals:
            rule = AREA_RULE.get(metal)
            if rule and pad * height < RULES[rule] * 1e6:
                pad = _up(-(-round(RULES[rule] * 1e6) // height))

    # the A end's pin must stay clear of the pad
    pin = currents.LIMITS[layer].minimum
    shortest = pad + pin if arrays else 2 * pin
    rule = AREA_RULE.get(layer)
    if rule:
        shortest = max(shortest, _up(-(-round(RULES[rule] * 1e6) // width)))
    if strap.length < shortest:
        raise DesignError(f"strap length {strap.length / 1000:g} um is under the {shortest / 1000:g} um "
                          f"that its pins{' and via pad' if arrays else ''} need")
    return width, height, pad, pin, arrays


def draw(strap):
    width, height, pad, pin, arrays = plan(strap)
    layout = Layout(strap.name)
    length = strap.length
    layer = currents.layer_key(strap.layer)

    # the strap, with its pin at the A end
    layout.paint(MAGIC[layer], 0, 0, length, width)
    layout.port("A", MAGIC[layer], 0, 0, pin, width)
    if not arrays:
        layout.port("A", MAGIC[layer], length - pin, 0, length, width)
        return layout

    # pad on every metal of the stack, the top one pinned
    x0 = length - pad
    metals = [layer] + [upper for _, _, upper in strap.levels]
    for metal in metals:
        layout.paint(MAGIC[metal], x0, 0, length, height)
    layout.port("A", MAGIC[metals[-1]], x0, 0, length, height)

    # cuts, each level centred on the pad
    for array in arrays:
        size = nm(CUT_RULES[array.cut].size)
        border = CUT_RULES[array.cut].border
        span_across = (array.across - 1) * array.pitch_across + size
        span_along = (array.rows - 1) * array.pitch_along + size
        left = x0 + _down((pad - span_along) // 2)
        bottom = _down((height - span_across) // 2)
        for index in range(array.count):
            row, column = divmod(index, array.across)
            x = left + row * array.pitch_along
            y = bottom + column * array.pitch_across
            layout.paint(MAGIC[array.cut], x - border, y - border, x + size + border, y + size + border)
    return layout


def conductors(strap):
    """Every conductor of the drawn strap, for the current check."""
    width, _, _, _, arrays = plan(strap)
    drawn = [currents.Conductor(currents.layer_key(strap.layer), width=width)]
    drawn += [currents.Conductor(array.cut, cuts=array.count) for array in arrays]
    return drawn


def build(strap, folder):
    for conductor in conductors(strap):
        currents.check(conductor, strap.current)
    layout = draw(strap)
    gds = magic.run(layout, folder)
    verify(gds, strap)
    spice = netlist.render("strap.spice.j2", Path(folder) / "spice" / f"{strap.name}.spice", cell=strap,
                           about=describe(strap))
    return gds, spice


def describe(strap):
    layer = currents.LIMITS[currents.layer_key(strap.layer)].title
    text = f"{layer} strap for {strap.current * 1e3:g} mA"
    if strap.to:
        text += f" with a via stack up to {currents.LIMITS[currents.layer_key(strap.to)].title}"
    return text


def report_lines(strap):
    """Each conductor against the current it may carry."""
    width, height, pad, _, arrays = plan(strap)
    need = currents.nanoamps(strap.current)
    lines = [f"current           {need / 1e6:10.3f} mA ({currents.SOURCE}, limits at "
             f"{currents.TEMPERATURE_C} C)"]
    drawn = conductors(strap)
    for conductor in drawn:
        allowed = currents.carried(conductor)
        amount = (f"{conductor.width / 1000:8.3f} um" if conductor.width is not None
                  else f"{conductor.cuts:8d} cut{'s' if conductor.cuts != 1 else ''}")
        title = currents.LIMITS[conductor.layer].title
        lines.append(f"{title:<10}{amount}   carries {allowed / 1e6:8.3f} mA")
    if arrays:
        lines.append(f"via pad           {pad / 1000:8.3f} x {height / 1000:.3f} um")
    return lines


# The written GDS read back

# GDS layer numbers, drawing purpose
GDS_METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67,
              "topmetal1": 126, "topmetal2": 134}
GDS_VIAS = {"via1": 19, "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "topvia2": 133}
DRAWING, PIN, LABEL = 0, 2, 25


def verify(path, strap):
    """Read a strap's GDS back: metal and cuts only, one net that holds every
    pin, every metal as wide and every cut level as full as the current needs.
    signoff's LVS cannot judge a cell without devices, so this stands in for it."""
    import klayout.db as db

    layout, top = _read(path, strap.name)
    allowed = {(number, purpose) for number in GDS_METALS.values() for purpose in (DRAWING, PIN, LABEL)}
    allowed |= {(number, DRAWING) for number in GDS_VIAS.values()}
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if top.begin_shapes_rec(index).at_end():
            continue
        if (info.layer, info.datatype) not in allowed:
            raise GdsError(f"{strap.name} holds layer {info.layer}/{info.datatype}, which is neither metal nor via")
        if info.datatype == DRAWING:
            regions[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index)).merged()

    def drawn(number):
        return regions.get((number, DRAWING), db.Region())

    # pieces of metal, joined through the cuts between them
    pieces = [(metal, polygon) for metal, number in GDS_METALS.items() for polygon in drawn(number).each()]
    if not pieces:
        raise GdsError(f"{strap.name} holds no metal")
    parent = list(range(len(pieces)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    order = currents.METALS
    cuts = {}
    for level, cut in enumerate(currents.VIAS):
        below, above = order[level], order[level + 1]
        cuts[cut] = 0
        for polygon in drawn(GDS_VIAS[cut]).each():
            cuts[cut] += 1
            cut_region = db.Region(polygon)
            ends = []
            for metal in (below, above):
                inside = [item for item, (layer, piece) in enumerate(pieces)
                          if layer == metal and (cut_region - db.Region(piece)).is_empty()]
                if not inside:
                    raise GdsError(f"a {currents.LIMITS[cut].title} cut of {strap.name} at "
                                   f"{polygon.bbox()} is not covered by {currents.LIMITS[metal].title}")
                ends.append(inside[0])
            parent[root(ends[0])] = root(ends[1])
    nets = {root(item) for item in range(len(pieces))}
    if len(nets) != 1:
        raise GdsError(f"{strap.name} is {len(nets)} separate pieces of metal, not one wire")

    # pins: exactly the ports, at least one at each end, each over metal
    found = pins(path, strap.name)
    names = sorted({name for name, _, _ in found})
    if names != sorted(strap.ports):
        raise GdsError(f"{strap.name} has pins {names or 'none'}, not {sorted(strap.ports)}")
    extent = db.Region()
    for number in GDS_METALS.values():
        extent += drawn(number)
    scale = layout.dbu * 1000
    left, right = round(extent.bbox().left * scale), round(extent.bbox().right * scale)
    if not any(box[0] == left for _, _, box in found) or not any(box[2] == right for _, _, box in found):
        raise GdsError(f"{strap.name} needs a pin at each end, at x = {left / 1000:g} and {right / 1000:g} um")
    for name, layer, (x0, y0, x1, y1) in found:
        metal = next(key for key, value in MAGIC.items() if value == layer)
        box = db.Region(db.Box(x0, y0, x1, y1))
        if not (box - drawn(GDS_METALS[metal])).is_empty():
            raise GdsError(f"pin {name} of {strap.name} is not wholly over {currents.LIMITS[metal].title}")

    # every metal at least as wide across the strap (in y) as the current
    # needs, every cut level as full
    for metal, number in GDS_METALS.items():
        region = drawn(number)
        if region.is_empty():
            continue
        need = currents.size(strap.current, metal).width
        narrow = [pair for pair in region.width_check(need, False, db.Metrics.Projection).each()
                  if pair.first.dy() == 0 and pair.second.dy() == 0]
        if narrow:
            raise GdsError(f"{currents.LIMITS[metal].title} of {strap.name} is narrower than the "
                           f"{need / 1000:g} um that {strap.current * 1e3:g} mA needs")
    for cut, count in cuts.items():
        if count:
            currents.check(currents.Conductor(cut, cuts=count), strap.current)
    levels = [cut for _, cut, _ in strap.levels]
    for cut in levels:
        if not cuts.get(cut):
            raise GdsError(f"{strap.name} has no {currents.LIMITS[cut].title} cut")
    stray = [cut for cut, count in cuts.items() if count and cut not in levels]
    if stray:
        raise GdsError(f"{strap.name} has {currents.LIMITS[stray[0]].title} cuts, which it should not")
    return cuts
