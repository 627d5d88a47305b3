"""Lumped model of a square TopMetal2 spiral, as the testbenches use it.

L follows the modified Wheeler formula (Mohan, Hershenson, Boyd and Lee,
"Simple accurate expressions for planar spiral inductances", IEEE Journal of
Solid-State Circuits, 1999). The series R comes from a stated Q at 2.45 GHz
and also carries the DC current, so the model overstates the DC drop of a
drain feed. A stated capacitance goes from each end to the substrate.
"""

import math
import re
from dataclasses import dataclass

from ascstack import DesignError
from ascstack.layout.rules import RULES

MU0 = 4e-7 * math.pi
FREQUENCY = 2.45e9

# modified Wheeler coefficients of a square spiral
K1 = 2.34
K2 = 2.75

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isnan(value)


def _positive(label, value):
    if not _number(value) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{label} must be a positive number, not {value!r}")


def check_q(label, q):
    if not _number(q) or q <= 0:
        raise DesignError(f"{label} must be positive (math.inf for no loss), not {q!r}")


def check_end_capacitance(label, c_end):
    if not _number(c_end) or not math.isfinite(c_end) or c_end < 0:
        raise DesignError(f"{label} must be zero or positive, not {c_end!r}")


def inner_diameter(turns, outer_um, width_um, space_um):
    return outer_um - 2 * turns * width_um - 2 * (turns - 1) * space_um


def wheeler(turns, outer_um, width_um, space_um):
    """Inductance in henries. The caller has checked that the inner diameter is positive."""
    inner = inner_diameter(turns, outer_um, width_um, space_um)
    average = (outer_um + inner) / 2 * 1e-6
    fill = (outer_um - inner) / (outer_um + inner)
    return K1 * MU0 * turns ** 2 * average / (1 + K2 * fill)


@dataclass(frozen=True)
class Inductor:
    """A square spiral: geometry in um, Q at FREQUENCY, end capacitance in F.

    q = math.inf gives a lossless inductor, which only the hand checks use.
    """

    name: str
    turns: float
    outer_um: float
    width_um: float
    space_um: float
    q: float
    c_end: float
    frequency: float = FREQUENCY

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.match(self.name):
            raise DesignError(f"inductor name {self.name!r} is not a SPICE name")
        for label in ("turns", "outer_um", "width_um", "space_um", "frequency"):
            _positive(f"{self.name}: {label}", getattr(self, label))
        check_q(f"{self.name}: q", self.q)
        check_end_capacitance(f"{self.name}: c_end", self.c_end)
        if self.width_um < RULES["TM2.a"]:
            raise DesignError(f"{self.name}: width {self.width_um:g} um is under TM2.a ({RULES['TM2.a']:g} um)")
        if self.space_um < RULES["TM2.b"]:
            raise DesignError(f"{self.name}: space {self.space_um:g} um is under TM2.b ({RULES['TM2.b']:g} um)")
        if self.inner_um <= 0:
            raise DesignError(f"{self.name}: {self.turns:g} turns of {self.width_um:g} um at {self.space_um:g} um "
                              f"leave no inner diameter in {self.outer_um:g} um")

    @property
    def inner_um(self):
        return inner_diameter(self.turns, self.outer_um, self.width_um, self.space_um)

    @property
    def inductance(self):
        return wheeler(self.turns, self.outer_um, self.width_um, self.space_um)

    @property
    def series_r(self):
        if self.q == math.inf:
            return 0.0
        return 2 * math.pi * self.frequency * self.inductance / self.q

    def impedance(self, frequency=None):
        """L and R in series, without the end capacitances."""
        omega = 2 * math.pi * (frequency or self.frequency)
        return complex(self.series_r, omega * self.inductance)

    def subckt(self):
        # The third port is not called gnd, because ngspice takes a node of
        # that name for global ground and would never bind the port.
        lines = [f"* {self.name}: square spiral, {self.turns:g} turns, outer {self.outer_um:g} um, "
                 f"width {self.width_um:g} um, space {self.space_um:g} um, Q {self.q:g} at "
                 f"{self.frequency / 1e9:g} GHz",
                 f".subckt {self.name} a b sub"]
        if self.series_r > 0:
            lines += [f"L1 a mid {self.inductance:.6e}", f"R1 mid b {self.series_r:.6e}"]
        else:
            lines += [f"L1 a b {self.inductance:.6e}"]
        if self.c_end > 0:
            lines += [f"C1 a sub {self.c_end:.6e}", f"C2 b sub {self.c_end:.6e}"]
        lines += [f".ends {self.name}"]
        return "\n".join(lines) + "\n"


def square_spiral_for(target, name="L1", q=15.0, c_end=0.0, width_um=10.0, space_um=RULES["TM2.bR"],
                      grid_um=0.1, min_hollow=0.4, max_outer_um=600.0, tolerance=0.01, frequency=FREQUENCY):
    """The smallest square spiral within tolerance of target henries.

    Turns go in half steps, the outer diameter is on grid_um, and the inner
    diameter is held at min_hollow of the outer or more, because inner turns
    add resistance and little inductance. Width and space stay as given.
    The default space is that of TM2.bR, which holds for wide lines outside
    an IND region too.
    """
    _positive("target inductance", target)
    for label, value in (("grid_um", grid_um), ("max_outer_um", max_outer_um), ("tolerance", tolerance)):
        _positive(label, value)
    if not _number(min_hollow) or not 0 <= min_hollow < 1:
        raise DesignError(f"min_hollow must lie in [0, 1), not {min_hollow!r}")

    # name, width, space, q and c_end checked as the inductor will check them
    Inductor(name, 1, max_outer_um, width_um, space_um, q, c_end, frequency)

    found = []
    turns = 1.0
    while True:
        copper = 2 * turns * width_um + 2 * (turns - 1) * space_um
        smallest = max(copper / (1 - min_hollow), copper + grid_um)
        smallest = round(math.ceil(smallest / grid_um - 1e-9) * grid_um, 6)
        if smallest > max_outer_um or wheeler(turns, smallest, width_um, space_um) > target * (1 + tolerance):
            break
        if wheeler(turns, max_outer_um, width_um, space_um) >= target:
            low, high = smallest, max_outer_um
            for _ in range(60):
                middle = (low + high) / 2
                if wheeler(turns, middle, width_um, space_um) < target:
                    low = middle
                else:
                    high = middle
            outer = max(smallest, round(round(high / grid_um) * grid_um, 6))
            error = abs(wheeler(turns, outer, width_um, space_um) / target - 1)
            if error <= tolerance:
                found.append((outer, error, turns))
        turns += 0.5

    if not found:
        raise DesignError(f"no square spiral of {width_um:g} um at {space_um:g} um within "
                          f"{max_outer_um:g} um gives {target * 1e9:.4g} nH to {tolerance:.0%}")
    outer, _, turns = min(found)
    return Inductor(name, turns, outer, width_um, space_um, q, c_end, frequency)
