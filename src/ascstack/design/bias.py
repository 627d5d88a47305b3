"""Bias sizing of the drive tile: every value that the schematic template takes.

A constant-gm reference sets one current, I_REF. Mirror legs switched by the
enables add up multiples of it per mode, a PMOS mirror hands the sum to the CS
bias diode and to a replica of one cascode unit, and the replica gives the CG
on and park levels. Lengths and widths are in metres, as SPICE takes them.
"""

import math
from dataclasses import dataclass, field

from ascstack import DesignError
from ascstack.layout.rules import RATED_LENGTH

UM = 1e-6

# rppd, from the kit's model card (resistors_mod.lib): sheet resistance at
# res_typ and end resistance rzspec / w at each head. The subcircuit adds 6 nm
# to the drawn width and the model's xw adds 6 nm more, so the body is 12 nm
# wider than drawn.
RPPD_SHEET = 260.0
RPPD_END = 35e-6
RPPD_DW = 0.012e-6

# cap_cmim at cap_typ, SG13G2 Process Specification, section 2.12
CMIM_AREA = 1.5e-3     # F/m2
CMIM_PERIMETER = 40e-12  # F/m, CJSW of the kit's cmim_core model

# Square-law fit of 10u/1u hv devices at tt, 27 C, |Vds| = 1.5 V (study/startup)
KN = 111.5e-6
VTN = 0.63

# The study's op run of this reference at tt gave 94.9 uA (study/startup,
# Hand calculation), against the square law's 119 uA, and the tile uses that.
I_REF = 94.9e-6

MODE_NAMES = ("full", "mid", "low")

# Relative CS current of each mode, full = 1. S21 falls with the current (gm
# goes with about its root), with fewer CG units on and with low mode's lower
# on level. The large-signal study (study/large_signal, attempt 7) set low
# mode at 84 % to hold the spread at slow, at the cost of DC saving.
MODE_SHARE = {"full": 1.0, "mid": 0.88, "low": 0.84}


@dataclass(frozen=True)
class Mos:
    w: float
    l: float
    ng: int = 1
    kind: str = "sg13_hv_nmos"

    def __post_init__(self):
        rated = RATED_LENGTH[self.kind] * UM
        if self.l < rated - 1e-12:
            raise DesignError(f"{self.kind} at l = {self.l / UM:g} um is under its rated {rated / UM:g} um")

    @property
    def spice(self):
        return f"{self.kind} w={self.w / UM:.3f}u l={self.l / UM:.3f}u ng={self.ng}"


@dataclass(frozen=True)
class Rppd:
    w: float
    l: float

    @property
    def ohms(self):
        return rppd_ohms(self.w, self.l)

    @property
    def spice(self):
        return f"rppd w={self.w / UM:.3f}u l={self.l / UM:.3f}u"


@dataclass(frozen=True)
class Cmim:
    w: float
    l: float

    @property
    def farads(self):
        return CMIM_AREA * self.w * self.l + CMIM_PERIMETER * 2 * (self.w + self.l)

    @property
    def spice(self):
        return f"cap_cmim w={self.w / UM:.3f}u l={self.l / UM:.3f}u"


def square_cmim(farads):
    """Square cap_cmim of a capacitance at cap_typ, on the 5 nm grid."""
    if not farads > 0:
        raise DesignError(f"a cap_cmim of {farads!r} F cannot be drawn")
    side = (-4 * CMIM_PERIMETER + math.sqrt((4 * CMIM_PERIMETER) ** 2 + 4 * CMIM_AREA * farads)) / (2 * CMIM_AREA)
    return Cmim(round(side / 5e-9) * 5e-9, round(side / 5e-9) * 5e-9)


def rppd_ohms(width, length, sheet=RPPD_SHEET):
    return sheet * length / (width + RPPD_DW) + 2 * RPPD_END / width


def rppd_length(width, ohms, sheet=RPPD_SHEET):
    """Body length for a resistance, on the 5 nm grid."""
    length = (ohms - 2 * RPPD_END / width) * (width + RPPD_DW) / sheet
    if length <= 0:
        raise DesignError(f"{ohms:g} ohm is under the end resistance of a {width / UM:g} um rppd")
    return round(length / 5e-9) * 5e-9


def square_law_reference(k_n, diode_ratio, multiplier, resistance):
    """Constant-gm current, I = 2 / (k' (W/L) R^2) (1 - 1/sqrt(K))^2."""
    return 2 / (k_n * diode_ratio * resistance ** 2) * (1 - 1 / math.sqrt(multiplier)) ** 2


def _grid(value):
    return round(value / 5e-9) * 5e-9


def nmos_leg(share, unit_width, length):
    """An NMOS mirror leg of SHARE times a unit device, in fingers of 10 um at most."""
    width = _grid(share * unit_width)
    fingers = max(1, math.ceil(width / (10 * UM) - 1e-9))
    return Mos(width, length, fingers)


def solve_legs(modes, shares):
    """Leg of each enable and the always-on leg, from the mode codes.

    modes maps a mode name to the set of weights it enables, shares the
    relative current of each mode. An enable that is on in every mode or in
    none has no leg of its own. Returns (base, {weight: share}).
    """
    names = list(modes)
    weights = sorted({weight for cells in modes.values() for weight in cells} | {1, 2, 4})
    varying = [weight for weight in weights
               if any(weight in modes[name] for name in names) and not all(weight in modes[name] for name in names)]
    unknowns = 1 + len(varying)
    if unknowns > len(names):
        raise DesignError(f"{len(varying)} enables change between {len(names)} modes; the legs are not determined")
    rows = [[1.0] + [1.0 if weight in modes[name] else 0.0 for weight in varying] for name in names]
    values = [shares[name] for name in names]

    solution = _least_squares(rows, values)
    for row, value in zip(rows, values):
        if abs(sum(a * b for a, b in zip(row, solution)) - value) > 1e-9:
            raise DesignError("no set of mirror legs gives the mode currents with these codes")
    base, legs = solution[0], dict(zip(varying, solution[1:]))
    if base <= 0 or any(share < -1e-12 for share in legs.values()):
        raise DesignError("these codes and mode currents need a negative mirror leg")
    return base, {weight: share for weight, share in legs.items() if share > 1e-12}


def _least_squares(rows, values):
    import numpy

    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)
    return [float(value) for value in solution]


@dataclass
class Bias:
    """Every sized value of the tile at the typical corner."""

    modes: dict
    cs_current: float = 22e-3          # per side in full mode
    cs_unit: Mos = Mos(80 * UM, 0.6 * UM, 8)    # CS of one unit, 8 fingers of 10 um
    cg_unit: Mos = Mos(112 * UM, 0.6 * UM, 8)   # CG of one unit, 8 fingers of 14 um
    units: int = 7

    # reference and start-up (study/startup)
    ref_pmos: Mos = Mos(32 * UM, 1 * UM, 4, "sg13_hv_pmos")
    ref_diode: Mos = Mos(12 * UM, 1 * UM, 2)
    ref_wide: Mos = Mos(48 * UM, 1 * UM, 8)
    ref_resistor: Rppd = Rppd(2 * UM, 13.4 * UM)
    start_load: Mos = Mos(0.5 * UM, 20 * UM, 1, "sg13_hv_pmos")
    start_small: Mos = Mos(2 * UM, 1 * UM, 1)

    # internal switch rail: three diodes on one reference current
    rail_feed: Mos = Mos(32 * UM, 1 * UM, 4, "sg13_hv_pmos")
    rail_diode: Mos = Mos(80 * UM, 1 * UM, 8)
    rail_diodes: int = 3

    # enable dividers and inverters
    divider_ratio: float = 0.70
    divider_total: float = 50e3
    divider_width: float = 0.5 * UM
    inverter_p: Mos = Mos(2 * UM, 0.5 * UM, 1, "sg13_hv_pmos")
    inverter_n: Mos = Mos(1 * UM, 0.6 * UM, 1)

    # mode legs and the PMOS mirror
    leg_switch: Mos = Mos(10 * UM, 0.6 * UM, 1)
    mirror_pmos: Mos = Mos(160 * UM, 1 * UM, 16, "sg13_hv_pmos")

    # CG switches
    switch_p: Mos = Mos(2 * UM, 0.5 * UM, 1, "sg13_hv_pmos")
    switch_n: Mos = Mos(2 * UM, 0.6 * UM, 1)

    # Level ladder: rppd across the replica's CG, from its gate down to its
    # mid node, so that every tap is a fixed fraction of the replica's CG
    # gate-source voltage and tracks the CS knee. The park tap sits
    # park_ratio of that voltage over the mid node, and low mode takes both
    # levels low_step of it lower, selected by the enable that singles it out.
    ladder_total: float = 140e3
    ladder_width: float = 0.5 * UM
    park_ratio: float = 0.32
    low_step: float = 0.22
    # Full and mid mode's on level, as the same kind of share under the
    # replica's gate (the gate itself at 0). The crossings study lowered it
    # to keep the CG gates inside gate-bulk at ss, bcs, 3.6 V, 85 C, where
    # the on level is highest, and gave the span back through the low step.
    on_step: float = 0.07
    level_switch: Mos = Mos(2 * UM, 0.5 * UM, 1, "sg13_hv_pmos")
    park_switch: Mos = Mos(2 * UM, 0.6 * UM, 1)

    # The replica's CS fingers. At 2 the replica runs at half the array's
    # density, which puts its mid node, and with it the on and park levels,
    # about a third of an overdrive under the CS gate. Fewer fingers raise
    # both levels.
    replica_cs_fingers: int = 2

    # Drain load of one side (study/large_signal) and the CG's saturation
    # voltage, which set the expected drain peak of a mode.
    drain_load: float = 51.0
    cg_knee: float = 0.3

    # CS gates and capacitors
    gate_resistance: float = 1e3
    cmim_unit: Cmim = Cmim(25.8 * UM, 25.8 * UM)
    cg_bypass: Cmim = square_cmim(0.5e-12)
    series_cap: Cmim = Cmim(31.6 * UM, 31.6 * UM)
    input_units: int = 2
    vdd_units: int = 8

    # Shunt rppd from each load pin to VSS, none when None. Below about
    # 0.3 GHz the chokes short the drain and the series capacitor leaves the
    # load port almost lossless, so mu there is 1/|S22| and only a loss at the
    # load side lifts it.
    load_shunt: float = 3e3
    load_shunt_width: float = 2 * UM

    # Full-mode input trim: an NMOS switch from each CS gate to an rppd to the
    # bias node, on in full mode alone, none when None. It takes gain off full
    # mode ahead of the CS, which narrows the S21 spread. More than half comes
    # from the on switch's channel capacitance detuning the input match, and
    # full-mode OCP1dB rose with it (study/crossings).
    trim_resistance: float = 1.5e3
    trim_width: float = 2 * UM
    trim_switch: Mos = Mos(40 * UM, 0.6 * UM, 4)
    nor_p: Mos = Mos(4 * UM, 0.5 * UM, 1, "sg13_hv_pmos")

    # pin admittance (S) that the input match is sized for, match.PIN_ADMITTANCE when None
    pin_admittance: complex = None

    shares: dict = field(default_factory=lambda: dict(MODE_SHARE))

    def __post_init__(self):
        unknown = sorted(set(self.modes) - set(MODE_NAMES))
        if unknown:
            raise DesignError(f"unknown mode {unknown[0]}; the tile knows {', '.join(MODE_NAMES)}")
        missing = [name for name in MODE_NAMES if name not in self.modes]
        if missing:
            raise DesignError(f"--modes gives no code for mode {', '.join(missing)}")

    # reference
    @property
    def reference_square_law(self):
        ratio = self.ref_diode.w / self.ref_diode.l
        multiplier = self.ref_wide.w / self.ref_diode.w
        return square_law_reference(KN, ratio, multiplier, self.ref_resistor.ohms)

    # CS bias and replica
    @property
    def cs_total(self):
        return self.cs_unit.w * self.units

    @property
    def bias_diode(self):
        """One CS finger: the tile's CS is this many times wider."""
        return Mos(self.cs_unit.w / self.cs_unit.ng, self.cs_unit.l, 1)

    @property
    def cs_ratio(self):
        return self.cs_total / self.bias_diode.w

    @property
    def bias_current(self):
        """Current of the bias diode, and of the replica, in full mode."""
        return self.cs_current / self.cs_ratio

    @property
    def replica_cg(self):
        """CG of the replica at the CG unit's current density in full mode."""
        per_unit = self.cs_current / self.units
        return Mos(_grid(self.cg_unit.w * self.bias_current / per_unit), self.cg_unit.l, 1)


    # mode legs
    @property
    def legs(self):
        base, legs = solve_legs(self.modes, self.shares)
        scale = self.bias_current / I_REF
        unit = self.ref_diode.w
        base_leg = nmos_leg(base * scale, unit, self.ref_diode.l)
        return base_leg, {weight: nmos_leg(share * scale, unit, self.ref_diode.l) for weight, share in legs.items()}

    def mode_current(self, name):
        """CS current of one side in a mode, as the drawn legs give it."""
        base, legs = self.legs
        width = base.w + sum(leg.w for weight, leg in legs.items() if weight in self.modes[name])
        return I_REF * width / self.ref_diode.w * self.cs_ratio

    # levels
    @property
    def ladder_fractions(self):
        """Share of the ladder's voltage in each segment, from the replica's gate down."""
        low, park, on = self.low_step, self.park_ratio, self.on_step
        if not 0 < park < 1:
            raise DesignError(f"park ratio {park!r} must lie between 0 and 1")
        if not 0 < low < park:
            raise DesignError(f"low step {low!r} must lie above 0 and under the park ratio {park:g}")
        if low >= 1 - park:
            raise DesignError(f"a low step of {low:g} puts low mode's on level under the park level")
        if not 0 <= on < low:
            raise DesignError(f"on step {on!r} must lie from 0 up to under the low step {low:g}")
        upper = [on, low - on] if on else [low]
        return upper + [1 - park - low, low, park - low]

    @property
    def ladder_taps(self):
        """Top and bottom net of each ladder segment, from the replica's gate down."""
        nets = ["vrep"] + (["von_rest"] if self.on_step else []) + ["von_low", "vpark_rest", "vpark_low",
                                                                    "vmid_replica"]
        return list(zip(nets[:-1], nets[1:]))

    @property
    def on_rest(self):
        """Net that full and mid mode take their on level from."""
        return "von_rest" if self.on_step else "vrep"

    @property
    def ladder(self):
        """The ladder's rppd segments, from the replica's gate down to its mid node."""
        width = self.ladder_width
        return [Rppd(width, rppd_length(width, share * self.ladder_total)) for share in self.ladder_fractions]

    @property
    def low_select(self):
        """The enable that is on or off in low mode alone, and its state there."""
        others = [cells for name, cells in self.modes.items() if name != "low"]
        for weight in sorted({weight for cells in self.modes.values() for weight in cells} | {1, 2, 4}):
            state = weight in self.modes["low"]
            if all((weight in cells) != state for cells in others):
                return weight, state
        raise DesignError("no enable is on or off in low mode alone, so low mode cannot select its own on level")

    @property
    def divider(self):
        top = self.divider_total * (1 - self.divider_ratio)
        bottom = self.divider_total * self.divider_ratio
        width = self.divider_width
        return Rppd(width, rppd_length(width, top)), Rppd(width, rppd_length(width, bottom))

    @property
    def drawn_divider_ratio(self):
        top, bottom = self.divider
        return bottom.ohms / (top.ohms + bottom.ohms)

    @property
    def gate_resistor(self):
        return Rppd(2 * UM, rppd_length(2 * UM, self.gate_resistance))

    @property
    def series_capacitance(self):
        return self.series_cap.farads

    @property
    def trim_resistor(self):
        if self.trim_resistance is None:
            return None
        return Rppd(self.trim_width, rppd_length(self.trim_width, self.trim_resistance))

    @property
    def full_select(self):
        """Enables whose AND is true in full mode alone: one that every other mode lacks where there
        is one, else one that each other mode lacks."""
        full = self.modes["full"]
        others = [cells for name, cells in self.modes.items() if name != "full"]
        for name, cells in self.modes.items():
            if name != "full" and full <= cells:
                raise DesignError(f"mode {name} enables every cell that full mode does, "
                                  "so no enable singles out full mode for the input trim")
        shared = sorted(weight for weight in full if all(weight not in cells for cells in others))
        if shared:
            return shared[:1]
        return sorted({min(weight for weight in full if weight not in cells) for cells in others})

    @property
    def load_resistor(self):
        if self.load_shunt is None:
            return None
        return Rppd(self.load_shunt_width, rppd_length(self.load_shunt_width, self.load_shunt))
