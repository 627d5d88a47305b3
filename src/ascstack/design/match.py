"""Output and input L-matches of one side of the drive tile at 2.45 GHz.

The output match is an on-tile series cap_cmim (OUTP to LOADP) with an
off-tile shunt inductor at the drain, and the input match an off-tile shunt
inductor at the source with a series inductor to INP. sympy solves both with
the spirals' series R and end capacitance in the equations, and the spirals
are then fitted to the solved inductances.
"""

import argparse
import cmath
import math
import re
from dataclasses import dataclass

import sympy

from ascstack import DesignError
from ascstack.design.bias import square_cmim
from ascstack.design.inductor import (FREQUENCY, Inductor, check_end_capacitance, check_q,
                                      square_spiral_for)

# Tile admittances at 2.45 GHz, typ, full mode, as the admittance bench prints
# them. Refresh both whenever the tile changes, since every value below
# follows from them. The drain's is taken without the load shunt, which the
# output match counts with the load: `ascstack sim drive --bench admittance
# --corners typ --load-shunt none` gave 1.168 + j7.177 mS at the drain and
# 0.957 + j14.090 mS at the pin.
DRAIN_ADMITTANCE = complex(1.168e-3, 7.177e-3)
PIN_ADMITTANCE = complex(0.957e-3, 14.090e-3)

# Half the 100 ohm differential load, and the drain load that the large-signal
# study chose (study/large_signal), the tile's default
LOAD_R = 50.0
DRAIN_R = 51.0
SOURCE_R = 50.0

CHOKE_L = 10e-9
Q = 15.0

# End capacitance of the spirals that the defaults give. Each end takes half
# the spiral's TopMetal2 area (4 n d_avg long) at 3.1 aF/um2, plus half again
# for fringe, rounded up to 10 fF. The 3.1 aF/um2 is SiO2 over the 11.2 um
# from the STI to TopMetal2 in the layer thicknesses of the SG13G2 Process
# Specification (section 2.16). Check them again when a geometry changes.
CHOKE_C_END = 120e-15
OUTPUT_SHUNT_C_END = 70e-15
INPUT_SHUNT_C_END = 30e-15
INPUT_SERIES_C_END = 60e-15


def default_choke():
    return square_spiral_for(CHOKE_L, name="choke", q=Q, c_end=CHOKE_C_END)


def _shunt_admittance(b, q):
    """Shunt spiral with b = 1/(omega L) and the series R of its Q."""
    loss = 0 if q == math.inf else 1 / sympy.Float(q)
    return b * (loss - sympy.I) / (1 + loss ** 2)


def _solve(residual, variable, linear):
    """Positive roots (variable, linear) of a complex residual that is linear in `linear`."""
    real, imaginary = (sympy.expand_complex(part) for part in sympy.expand_complex(residual).as_real_imag())
    linear_of = sympy.solve(imaginary, linear)
    if len(linear_of) != 1:
        raise DesignError("the match equations have no unique shunt susceptance")
    numerator, _ = sympy.fraction(sympy.together(real.subs(linear, linear_of[0])))
    polynomial = sympy.Poly(sympy.expand(numerator), variable)

    roots = []
    for root in polynomial.nroots(n=15):
        value = complex(root)
        if abs(value.imag) > 1e-9 * abs(value) or value.real <= 0:
            continue
        other = float(linear_of[0].subs(variable, value.real))
        check = complex(residual.subs({variable: value.real, linear: other}))
        if other > 0 and abs(check) < 1e-9:
            roots.append((value.real, other))
    return sorted(roots)


def _check_admittance(label, value):
    if not isinstance(value, (complex, float, int)) or isinstance(value, bool) or not cmath.isfinite(value):
        raise DesignError(f"{label} must be a finite complex admittance, not {value!r}")
    return complex(value)


def _check_positive(label, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{label} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class OutputMatch:
    c_series: float
    shunt_inductor: Inductor
    shunt_target: float
    choke: Inductor
    drain_admittance: complex
    r_load: float
    frequency: float

    def drain_impedance(self):
        """What the CG drain current sees, the tile's own admittance included."""
        omega = 2 * math.pi * self.frequency
        total = (self.drain_admittance
                 + 1 / self.choke.impedance(self.frequency) + 1 / self.shunt_inductor.impedance(self.frequency)
                 + 1j * omega * (self.choke.c_end + self.shunt_inductor.c_end)
                 + 1 / complex(self.r_load, -1 / (omega * self.c_series)))
        return 1 / total

    def network_loss_db(self):
        """Power into the off-tile network and the series C over power into the load."""
        omega = 2 * math.pi * self.frequency
        branch = 1 / complex(self.r_load, -1 / (omega * self.c_series))
        network = 1 / self.choke.impedance(self.frequency) + 1 / self.shunt_inductor.impedance(self.frequency) + branch
        return 10 * math.log10(network.real / (abs(branch) ** 2 * self.r_load))

    @property
    def series_cmim(self):
        """Square cap_cmim of c_series at cap_typ, on the 5 nm grid."""
        return square_cmim(self.c_series)


ADMITTANCE = re.compile(r"^\s*([+-]?\d+(?:\.\d*)?(?:e[+-]?\d+)?)\s*([+-])\s*j\s*(\d+(?:\.\d*)?(?:e[+-]?\d+)?)\s*$", re.I)


def parse_admittance(text):
    """A pin admittance from 'G+jB' in mS, e.g. 0.915+j13.998, as a complex in S."""
    found = ADMITTANCE.match(str(text))
    if not found:
        raise DesignError(f"--pin-admittance '{text}' is not G+jB in mS, e.g. 0.915+j13.998")
    real, sign, imaginary = found.groups()
    return complex(float(real), float(imaginary) * (1 if sign == "+" else -1)) * 1e-3


def output_match(drain_admittance=DRAIN_ADMITTANCE, choke=None, r_load=LOAD_R, r_drain=DRAIN_R,
                 frequency=FREQUENCY, q_shunt=Q, c_end=OUTPUT_SHUNT_C_END, name="lshunt", **spiral):
    """Series C to the load and shunt inductor at the drain, for r_drain at the drain.

    The shunt inductor's cold end goes to VDD, as the choke's does, because
    the drain rests at VDD. spiral passes width_um, space_um and the like on
    to square_spiral_for.
    """
    drain_admittance = _check_admittance("drain admittance", drain_admittance)
    for label, value in (("r_load", r_load), ("r_drain", r_drain), ("frequency", frequency)):
        _check_positive(label, value)
    choke = default_choke() if choke is None else choke
    if not isinstance(choke, Inductor):
        raise DesignError(f"the choke must be an Inductor, not {choke!r}")
    check_q("q_shunt", q_shunt)
    check_end_capacitance("c_end", c_end)
    omega = 2 * math.pi * frequency

    reactance, susceptance = sympy.symbols("x b", real=True)
    fixed = (drain_admittance + 1 / choke.impedance(frequency)
             + 1j * omega * (choke.c_end + c_end))
    total = (sympy.Float(fixed.real) + sympy.I * sympy.Float(fixed.imag)
             + _shunt_admittance(susceptance, q_shunt)
             + 1 / (sympy.Float(r_load) - sympy.I * reactance))
    roots = _solve(total - 1 / sympy.Float(r_drain), reactance, susceptance)
    if not roots:
        raise DesignError(f"no series C and shunt inductor give {r_drain:g} ohm at the drain from {r_load:g} ohm "
                          f"with a drain admittance of {drain_admittance.real * 1e3:.3g} + "
                          f"j{drain_admittance.imag * 1e3:.3g} mS and the {choke.inductance * 1e9:.3g} nH choke")
    reactance, susceptance = roots[0]

    target = 1 / (omega * susceptance)
    shunt = square_spiral_for(target, name=name, q=q_shunt, c_end=c_end, frequency=frequency, **spiral)
    return OutputMatch(1 / (omega * reactance), shunt, target, choke, drain_admittance, float(r_load), frequency)


@dataclass(frozen=True)
class InputMatch:
    shunt_inductor: Inductor
    series_inductor: Inductor
    shunt_target: float
    series_target: float
    pin_admittance: complex
    frequency: float

    def source_impedance(self):
        """What the source sees, from the fitted spirals."""
        omega = 2 * math.pi * self.frequency
        shunt, series = self.shunt_inductor, self.series_inductor
        pin = self.pin_admittance + 1j * omega * series.c_end
        branch = 1 / (series.impedance(self.frequency) + 1 / pin)
        return 1 / (branch + 1 / shunt.impedance(self.frequency) + 1j * omega * (shunt.c_end + series.c_end))

    def transfer_loss_db(self, r_source=SOURCE_R):
        """Available source power over power into the pin's conductance, fitted spirals."""
        shunt, series = self.shunt_inductor, self.series_inductor
        return _transfer_loss_db(self.pin_admittance, shunt.impedance(self.frequency), series.impedance(self.frequency),
                                 shunt.c_end, series.c_end, r_source, self.frequency)

    def network_loss_db(self):
        """Power into the match over power into the pin's conductance."""
        omega = 2 * math.pi * self.frequency
        pin = self.pin_admittance + 1j * omega * self.series_inductor.c_end
        current = 1 / (self.series_inductor.impedance(self.frequency) + 1 / pin)
        into_pin = abs(current / pin) ** 2 * self.pin_admittance.real
        return 10 * math.log10((1 / self.source_impedance()).real / into_pin)


def _transfer_loss_db(pin_admittance, shunt_z, series_z, c_shunt, c_series, r_source, frequency):
    """Available power of a source behind r_source over power into the pin's conductance."""
    omega = 2 * math.pi * frequency
    pin = pin_admittance + 1j * omega * c_series
    branch = 1 / (series_z + 1 / pin)
    node = 1 / shunt_z + 1j * omega * (c_shunt + c_series) + branch
    # source of 1 V open circuit behind r_source
    pin_v = branch / pin / (1 + r_source * node)
    into_pin = abs(pin_v) ** 2 * pin_admittance.real
    return 10 * math.log10(1 / (4 * r_source) / into_pin)


def input_transfer_loss_db(pin_admittance, shunt_l, series_l, r_source=SOURCE_R, frequency=FREQUENCY, q=Q,
                           c_shunt=INPUT_SHUNT_C_END, c_series=INPUT_SERIES_C_END):
    """Available source power over power into the pin's conductance, for a shunt and a series
    inductor of Q q (series R from q at frequency) with their end capacitances."""
    omega = 2 * math.pi * frequency
    loss = 0 if q == math.inf else 1 / q
    return _transfer_loss_db(pin_admittance, omega * shunt_l * (loss + 1j), omega * series_l * (loss + 1j),
                             c_shunt, c_series, r_source, frequency)


def least_input_transfer_loss_db(pin_admittance, r_source=SOURCE_R, frequency=FREQUENCY, q=Q,
                                 c_shunt=INPUT_SHUNT_C_END, c_series=INPUT_SERIES_C_END, start=None):
    """Least input_transfer_loss_db over every pair of inductances, matched or not.

    A log grid of 0.1 nH to 100 nH for both is searched and the best point is
    refined by a pattern search that halves its step whenever no neighbour is
    better. Returns (loss in dB, shunt L, series L).
    """
    pin_admittance = _check_admittance("pin admittance", pin_admittance)
    if not pin_admittance.real > 0:
        raise DesignError("the pin admittance has no conductance, so no power reaches it")
    for label, value in (("r_source", r_source), ("frequency", frequency)):
        _check_positive(label, value)
    check_q("q", q)

    def loss(point):
        return input_transfer_loss_db(pin_admittance, 10 ** point[0], 10 ** point[1], r_source, frequency, q,
                                      c_shunt, c_series)

    grid = [-10 + 3 * index / 120 for index in range(121)]
    best = min(((shunt, series) for shunt in grid for series in grid), key=loss)
    step = 3 / 120
    for _ in range(2000):
        around = min(((best[0] + step * i, best[1] + step * j) for i in (-1, 0, 1) for j in (-1, 0, 1)), key=loss)
        if loss(around) < loss(best):
            best = around
        else:
            step /= 2
            if step < 1e-9:
                break
    return loss(best), 10 ** best[0], 10 ** best[1]


def input_match(pin_admittance=PIN_ADMITTANCE, r_source=SOURCE_R, frequency=FREQUENCY, q=Q,
                c_shunt=INPUT_SHUNT_C_END, c_series=INPUT_SERIES_C_END, names=("linshunt", "linseries"),
                **spiral):
    """Shunt inductor at the source and series inductor to INP, for r_source at the source."""
    pin_admittance = _check_admittance("pin admittance", pin_admittance)
    for label, value in (("r_source", r_source), ("frequency", frequency)):
        _check_positive(label, value)
    check_q("q", q)
    check_end_capacitance("c_shunt", c_shunt)
    check_end_capacitance("c_series", c_series)
    if not isinstance(names, (tuple, list)) or len(names) != 2:
        raise DesignError(f"names must be a pair (shunt, series), not {names!r}")
    if pin_admittance == 0:
        raise DesignError("the pin admittance is zero, so the pin has no impedance to match")
    resistance = (1 / pin_admittance).real
    if resistance >= r_source:
        raise DesignError(f"the pin's {resistance:.4g} ohm is not under the source's {r_source:g} ohm, "
                          f"so a shunt-first L-match cannot reach it")
    omega = 2 * math.pi * frequency

    reactance, susceptance = sympy.symbols("x b", real=True)
    loss = 0 if q == math.inf else 1 / sympy.Float(q)
    pin = pin_admittance + 1j * omega * c_series
    branch = 1 / (reactance * (loss + sympy.I) + 1 / (sympy.Float(pin.real) + sympy.I * sympy.Float(pin.imag)))
    node = (sympy.I * sympy.Float(omega * (c_shunt + c_series)) + _shunt_admittance(susceptance, q) + branch)
    roots = _solve(node - 1 / sympy.Float(r_source), reactance, susceptance)
    if not roots:
        raise DesignError(f"no pair of positive inductances matches {pin_admittance.real * 1e3:.3g} + "
                          f"j{pin_admittance.imag * 1e3:.3g} mS to {r_source:g} ohm")
    reactance, susceptance = roots[0]

    shunt_target, series_target = 1 / (omega * susceptance), reactance / omega
    shunt = square_spiral_for(shunt_target, name=names[0], q=q, c_end=c_shunt, frequency=frequency, **spiral)
    series = square_spiral_for(series_target, name=names[1], q=q, c_end=c_series, frequency=frequency, **spiral)
    return InputMatch(shunt, series, shunt_target, series_target, pin_admittance, frequency)


def _polar(impedance):
    return f"{abs(impedance):.2f} ohm at {math.degrees(cmath.phase(impedance)):+.2f} deg"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ascstack.design.match",
                                     description="Match and inductor values of one side of drive at typ, full mode")
    parser.add_argument("--spice", action="store_true", help="print the inductor subcircuits instead")
    parser.add_argument("--pin-admittance", default=None,
                        help="pin admittance to size the input match for, G+jB in mS (default: PIN_ADMITTANCE)")
    options = parser.parse_args(argv)

    pin = PIN_ADMITTANCE
    if options.pin_admittance is not None:
        try:
            pin = parse_admittance(options.pin_admittance)
        except DesignError as error:
            parser.error(str(error))
    # the tile's default load shunt sits across the load, as block drive sizes it
    from ascstack.design.bias import Bias
    shunt = Bias.__dataclass_fields__["load_shunt"].default
    output = output_match(r_load=LOAD_R if shunt is None else LOAD_R * shunt / (LOAD_R + shunt))
    source = input_match(pin_admittance=pin)
    inductors = [("drain feed, OUTP to VDD", output.choke),
                 ("output match, OUTP to VDD", output.shunt_inductor),
                 ("input match, source to VSS", source.shunt_inductor),
                 ("input match, source to INP", source.series_inductor)]
    if options.spice:
        print("".join(inductor.subckt() for _, inductor in inductors), end="")
        return 0

    header = ["Name", "Role", "Turns", "Outer (um)", "Width (um)", "Space (um)", "L (nH)", "Q", "R (ohm)",
              "End C (fF)"]
    rows = [[f"``{inductor.name}``", role, f"{inductor.turns:g}", f"{inductor.outer_um:g}",
             f"{inductor.width_um:g}", f"{inductor.space_um:g}", f"{inductor.inductance * 1e9:.3f}",
             f"{inductor.q:g}", f"{inductor.series_r:.2f}", f"{inductor.c_end * 1e15:.0f}"]
            for role, inductor in inductors]
    print(_table(header, rows))
    print()

    cmim = output.series_cmim
    least, least_shunt, least_series = least_input_transfer_loss_db(pin)
    rows = [["drain admittance (input)", f"{DRAIN_ADMITTANCE.real * 1e3:.2f} + j{DRAIN_ADMITTANCE.imag * 1e3:.2f} mS"],
            ["pin admittance (input)", f"{pin.real * 1e3:.3f} + j{pin.imag * 1e3:.3f} mS"],
            ["series C, OUTP to LOADP", f"{output.c_series * 1e12:.3f} pF"],
            ["series C as one cap_cmim", f"{cmim.w * 1e6:.3f} x {cmim.l * 1e6:.3f} um, "
                                         f"{cmim.farads * 1e12:.3f} pF"],
            ["output shunt L, solved", f"{output.shunt_target * 1e9:.3f} nH"],
            ["input shunt L, solved", f"{source.shunt_target * 1e9:.3f} nH"],
            ["input series L, solved", f"{source.series_target * 1e9:.3f} nH"],
            ["impedance at the drain, fitted spirals", _polar(output.drain_impedance())],
            ["impedance at the source, fitted spirals", _polar(source.source_impedance())],
            ["output network loss, drain to load", f"{output.network_loss_db():.2f} dB"],
            ["input network loss, source to pin", f"{source.network_loss_db():.2f} dB"],
            ["input transfer loss, available power to pin", f"{source.transfer_loss_db():.3f} dB"],
            [f"least transfer loss of any two Q-{Q:g} inductors", f"{least:.3f} dB at {least_shunt * 1e9:.3f} nH "
                                                               f"shunt, {least_series * 1e9:.3f} nH series"]]
    print(_table(["Value", "At 2.45 GHz, typ, full mode"], rows))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
