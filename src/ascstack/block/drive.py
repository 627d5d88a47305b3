"""The drive tile: its cell array, bias and mode table, rendered as one netlist."""

import cmath
import json
import math
from pathlib import Path
from types import SimpleNamespace

from ascstack import DesignError, modes as mode_table, netlist
from ascstack.design import match
from ascstack.design.bias import I_REF, MODE_NAMES, RPPD_DW, RPPD_END, Bias, square_cmim
from ascstack.layout.rules import RATED_LENGTH
from ascstack.prim import array as array_generator
from ascstack.sim import sparams
from ascstack.sim.balun import BALUN

PORTS = ["INP", "INN", "OUTP", "OUTN", "LOADP", "LOADN", "EN1", "EN2", "EN4", "VDD", "VSS"]
ARRAY_NAME = "drive_array"
WEIGHTS = (1, 2, 4)


def parse_weights(text):
    weights = array_generator.parse_weights(text)
    if sorted(weights) != list(WEIGHTS):
        raise DesignError(f"--cells {text}: the tile has cells of exactly 1, 2 and 4 units, "
                          "one for each of EN1, EN2 and EN4")
    return weights


def parse_shares(text):
    """Mode currents against full mode's, from low=0.85,mid=0.9."""
    shares = {}
    for entry in str(text).split(","):
        name, equals, value = entry.strip().partition("=")
        if not equals or not name:
            raise DesignError(f"--shares entry '{entry.strip()}' is not mode=share")
        if name not in MODE_NAMES:
            raise DesignError(f"--shares names mode '{name}'; the tile knows {', '.join(MODE_NAMES)}")
        if name in shares:
            raise DesignError(f"--shares gives mode {name} twice")
        try:
            share = float(value)
        except ValueError:
            raise DesignError(f"--shares: {name}={value} is not a number") from None
        if name == "full" and share != 1.0:
            raise DesignError("--shares: full mode sets the current that the shares are taken of, so it stays 1")
        if not 0 < share <= 1:
            raise DesignError(f"--shares: {name}={value} must lie above 0 and at most 1")
        shares[name] = share
    return shares


def plan(weights_text, modes_text, drain_load=None, cg_bypass=None, replica_fingers=None, shares_text=None,
         low_step=None, gate_resistance=None, load_shunt=None, pin_admittance=None, input_units=None,
         full_trim=None, on_step=None):
    """The array and the bias of the tile, or DesignError before anything is written.

    drain_load (ohm) re-sizes the output match for that drain load, cg_bypass
    (F) draws each CG gate's bypass at that capacitance, replica_fingers
    sets the replica's CS fingers, which move the on and park levels,
    shares_text (low=0.85,mid=0.9) sets the CS current of those modes against
    full mode's, low_step takes low mode's on and park levels that share of
    the replica's CG gate-source voltage under the others', and
    gate_resistance (ohm) sizes each CS gate's bias feed, load_shunt (ohm)
    draws an rppd from each load pin to VSS (math.inf for none), and pin_admittance (S, complex)
    is the pin admittance that the input match is sized for. input_units sets
    the 1 pF cap_cmim units of each side's input coupling. full_trim (ohm)
    draws the full-mode input trim at that resistance (math.inf for none),
    and on_step takes full and mid mode's on level that share of the
    replica's CG gate-source voltage under its gate.
    """
    weights = parse_weights(weights_text)
    modes = mode_table.parse_modes(modes_text, weights)
    bias = Bias(modes=modes)
    if drain_load is not None:
        bias.drain_load = _resistance(drain_load, "drain load")
    if cg_bypass is not None:
        bias.cg_bypass = square_cmim(cg_bypass)
    if replica_fingers is not None:
        if isinstance(replica_fingers, bool) or not isinstance(replica_fingers, int) \
                or not 1 <= replica_fingers <= REPLICA_FINGERS:
            raise DesignError(f"replica fingers {replica_fingers!r} must be a whole number from 1 to "
                              f"{REPLICA_FINGERS}")
        bias.replica_cs_fingers = replica_fingers
    if shares_text is not None:
        bias.shares = {**bias.shares, **parse_shares(shares_text)}
    if low_step is not None:
        if isinstance(low_step, bool) or not isinstance(low_step, (int, float)) or not math.isfinite(low_step):
            raise DesignError(f"low step {low_step!r} is not a number")
        bias.low_step = float(low_step)
    if on_step is not None:
        if isinstance(on_step, bool) or not isinstance(on_step, (int, float)) or not math.isfinite(on_step):
            raise DesignError(f"on step {on_step!r} is not a number")
        bias.on_step = float(on_step)
    if gate_resistance is not None:
        bias.gate_resistance = _resistance(gate_resistance, "gate resistance")
    if load_shunt == math.inf:
        bias.load_shunt = None
    elif load_shunt is not None:
        bias.load_shunt = _resistance(load_shunt, "load shunt")
    if full_trim == math.inf:
        bias.trim_resistance = None
    elif full_trim is not None:
        bias.trim_resistance = _resistance(full_trim, "full-mode trim")
    if input_units is not None:
        if isinstance(input_units, bool) or not isinstance(input_units, int) \
                or not 1 <= input_units <= INPUT_UNITS:
            raise DesignError(f"input units {input_units!r} must be a whole number from 1 to {INPUT_UNITS}")
        bias.input_units = input_units
    if pin_admittance is not None:
        if isinstance(pin_admittance, bool) or not isinstance(pin_admittance, (int, float, complex)) \
                or not cmath.isfinite(pin_admittance) or complex(pin_admittance).real <= 0:
            raise DesignError(f"pin admittance {complex(pin_admittance) * 1e3:.4g} mS has no positive, finite conductance")
        bias.pin_admittance = complex(pin_admittance)
    array = array_generator.Array(
        name=ARRAY_NAME,
        weights=weights,
        wcs=round(bias.cs_unit.w * 1e9),
        wcg=round(bias.cg_unit.w * 1e9),
        fingers=bias.cs_unit.ng,
        length=round(bias.cs_unit.l * 1e9),
    )
    array_generator.validate(array)
    bias.legs
    bias.ladder
    bias.low_select
    bias.gate_resistor
    bias.load_resistor
    if bias.trim_resistance is not None:
        bias.trim_resistor
        bias.full_select
    bias.series_cap = matches(bias)[0].series_cmim
    return array, bias


def _resistance(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{label} {value!r} ohm is not a positive resistance")
    return float(value)


def codes(array, modes):
    order = sorted(array.weights, reverse=True)
    return {name: "".join("1" if weight in cells else "0" for weight in order) for name, cells in modes.items()}


# Crossings of the operating range that lie in no locked corner: slow and
# cold, fast and hot at low supply, both processes hot at high supply with
# their own passives, the passives that move the constant-gm current furthest
# against each process, and typical process hot at either supply.
CROSSINGS = (
    dict(name="ss_cold", process="ss", vdd=3.0, temp=-40, res="wcs", cap="wcs"),
    dict(name="ff_hot_low", process="ff", vdd=3.0, temp=85, res="bcs", cap="bcs"),
    dict(name="ss_hot_high", process="ss", vdd=3.6, temp=85, res="wcs", cap="wcs"),
    dict(name="ff_hot_high", process="ff", vdd=3.6, temp=85, res="bcs", cap="bcs"),
    dict(name="least_current", process="ff", vdd=3.0, temp=-40, res="wcs", cap="wcs"),
    dict(name="most_current", process="ss", vdd=3.6, temp=85, res="bcs", cap="bcs"),
    dict(name="tt_hot_low", process="tt", vdd=3.0, temp=85),
    dict(name="tt_hot_high", process="tt", vdd=3.6, temp=85),
)

# Power-up bench: the supply edge and how long each case runs after it
RAMP_EDGE = 10e-6
SETTLE = 20e-6
STEP = 10e-9

# Start of VN for the live operating point, about the diode's gate voltage,
# and the least live current, against I_REF, that counts as found. The
# crossings put the live current between 0.7 and 1.45 of I_REF.
LIVE_VN = 1.0
LIVE_FLOOR = 0.5

# rppd temperature terms of the kit's model card, about its 27 C
RPPD_TNOM = 27
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_TC1_END = -950e-6


def parked_devices(array, modes):
    """CG instances of the array that each mode parks, by name in its subcircuit."""
    names, finger = {}, 0
    spans = {}
    for weight in array.weights:
        count = weight * array.fingers
        spans[weight] = [f"xcg{finger + index + 1}" for index in range(count)]
        finger += count
    for name, cells in modes.items():
        names[name] = [device for weight in array.weights if weight not in cells for device in spans[weight]]
    return names


# S-parameter sweep: 0.1 GHz to 10 GHz in 50 MHz steps, so 2.45 GHz is a point
SWEEP = dict(points=199, start="0.1e9", stop="10e9", centre="2.45e9")


# most CS fingers that the replica may take
REPLICA_FINGERS = 8

# most coupling units per side
INPUT_UNITS = 8

# Compression sweep: available input power per level, coarse away from
# compression. Each level holds PERIODS periods of the tone, and the first
# SETTLE are dropped. The two lowest levels give the small-signal gain. The
# -10 dBm level went to pay for the crossings that CI runs, since no mode
# compresses by 1 dB under -4 dBm at any corner or crossing.
PCOMP = dict(frequency=2.45e9, periods=14, settle=6, points_per_period=48,
             levels_dbm=(-24, -16, -6, -4, -3, -2, -1, 0, 1, 2, 4),
             source_ohms=100.0, load_ohms=100.0)


def available_amplitude(dbm, ohms):
    """Open-circuit amplitude of a source of ohms that has dbm available."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def staircase(plan):
    """PWL points of the tone's amplitude: each level ramps in over one period."""
    period = 1 / plan["frequency"]
    points, start = ["0 0"], 0.0
    for dbm in plan["levels_dbm"]:
        amplitude = available_amplitude(dbm, plan["source_ohms"])
        points += [f"{start + period:.6e} {amplitude:.6e}", f"{start + plan['periods'] * period:.6e} {amplitude:.6e}"]
        start += plan["periods"] * period
    return " ".join(points)


def pcomp_plan(array, modes, plan=None):
    """The sweep that the pcomp deck runs and its post step reads, as one record."""
    plan = dict(PCOMP if plan is None else plan)
    plan["levels_dbm"] = list(plan["levels_dbm"])
    plan["modes"] = codes(array, modes)
    plan["weights"] = sorted(array.weights, reverse=True)
    plan["span"] = ["full", "low"]
    return plan


def sweep_values(plan):
    """What a deck needs of a stepped sweep: the tone's PWL, omega, the step and the stop time."""
    period = 1 / plan["frequency"]
    return dict(staircase=staircase(plan), omega=f"{2 * math.pi * plan['frequency']:.10e}",
                step=f"{period / plan['points_per_period']:.4e}",
                stop=f"{len(plan['levels_dbm']) * plan['periods'] * period:.6e}")


def write_record(build, name, record):
    folder = Path(build) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record, indent=2) + "\n")
    return folder


def render_pcomp(array, bias, build, values, plan=None, modes=None, name="drive_pcomp"):
    """The pcomp deck and its plan; modes and name give a shorter copy for the cross-checks."""
    plan = pcomp_plan(array, bias.modes if modes is None else modes, plan)
    folder = write_record(build, name, plan)
    return netlist.render("bench_pcomp.sp.j2", folder / f"{name}.sp", **{**values, "codes": plan["modes"]},
                          plan=plan, **sweep_values(plan))


# model cards of the kit's hv devices, as ngspice's expanded listing names them
HV_MODELS = {"sg13g2_hv_nmos_psp": "sg13_hv_nmos", "sg13g2_hv_pmos_psp": "sg13_hv_pmos"}

# Stress transient at the OCP1dB drive: the peaks are read over the last
# periods, at twice the sweep's points per period.
STRESS = dict(periods=16, settle=8, points_per_period=96, feed_rounds=2, rest_limit=0.010)


def sweep_windows(plan):
    """First and last sample of each level's window in the sweep, linearized at the sweep's step."""
    points, periods, settle = plan["points_per_period"], plan["periods"], plan["settle"]
    return [(index * periods * points + settle * points, (index + 1) * periods * points - 1)
            for index in range(len(plan["levels_dbm"]))]


def parked_probes(array, modes):
    """Drain-current vectors of the CG devices that each mode parks, on both sides."""
    parked = parked_devices(array, modes)
    return {name: [f"@n.xdut.xside_{side}.xarray.{device}.nsg13_hv_nmos[ids]" for side in ("p", "n")
                   for device in devices]
            for name, devices in parked.items()}


def parked_gates(array, modes):
    """Gate and drain net of every CG gate that each mode parks, as the deck names them."""
    return {name: [[f"xdut.cg{weight}_{side}", f"out{side}"] for side in ("p", "n")
                   for weight in sorted(array.weights) if weight not in cells]
            for name, cells in modes.items()}


def feed_ohms(parts):
    """DC resistance from the feed to the drain: the choke and the shunt inductor in parallel."""
    choke, shunt = parts.choke.series_r, parts.output_shunt.series_r
    return choke * shunt / (choke + shunt)


def render_stress(array, bias, build, values, plan=None, modes=None, name="drive_stress"):
    """The stress deck and its record; modes and name give a shorter copy for the cross-checks."""
    modes = bias.modes if modes is None else modes
    sweep = pcomp_plan(array, modes, plan)
    period = 1 / sweep["frequency"]
    probes = parked_probes(array, modes)
    record = dict(STRESS, frequency=sweep["frequency"], modes=sweep["modes"], weights=sweep["weights"],
                  top="xdut", supply="vdd", drains=["outp", "outn"], mids=["xdut.mid_p", "xdut.mid_n"],
                  parked_gates=parked_gates(array, modes), parked_probes=probes,
                  hv_models={model: dict(device=device, rated_length_um=RATED_LENGTH[device])
                             for model, device in HV_MODELS.items()},
                  sweep=sweep)
    folder = write_record(build, name, record)
    every_probe = sorted({probe for mode in probes.values() for probe in mode})
    return netlist.render(
        "bench_stress.sp.j2", folder / f"{name}.sp", **{**values, "codes": sweep["modes"]}, plan=sweep,
        **sweep_values(sweep), windows=sweep_windows(sweep), feed_ohms=f"{feed_ohms(values['inductors']):.6f}",
        feed_rounds=STRESS["feed_rounds"], parked_probes=every_probe,
        exact_step=f"{period / STRESS['points_per_period']:.4e}",
        exact_stop=f"{STRESS['periods'] * period:.6e}")


def matches(bias):
    """The output and input match of one side, sized for the tile's measured admittances and the
    bias's drain load.

    A load shunt sits across the load, so the output match is sized for the
    two in parallel and the drain keeps its load.
    """
    r_load = match.LOAD_R
    if bias.load_shunt is not None:
        r_load = r_load * bias.load_shunt / (r_load + bias.load_shunt)
    pin = match.PIN_ADMITTANCE if bias.pin_admittance is None else bias.pin_admittance
    return match.output_match(r_load=r_load, r_drain=bias.drain_load), match.input_match(pin_admittance=pin)


def inductors(bias):
    output, input_ = matches(bias)
    return SimpleNamespace(choke=output.choke, output_shunt=output.shunt_inductor,
                           input_shunt=input_.shunt_inductor, input_series=input_.series_inductor)


def render_bench_parts(bias, build):
    parts = inductors(bias)
    text = "* bench parts of the drive testbenches, written by ascstack block drive\n" + BALUN
    for part in vars(parts).values():
        text += part.subckt()
    path = Path(build) / "spice" / "bench_parts.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def render_benches(array, bias, build):
    values = dict(weights=sorted(array.weights), order=sorted(array.weights, reverse=True),
                  codes=codes(array, bias.modes), parked=parked_devices(array, bias.modes),
                  inductors=inductors(bias), drain_load=bias.drain_load, cg_knee=bias.cg_knee,
                  b=bias, zip=zip)
    folder = Path(build) / "benches"
    power_up = dict(i_ref=I_REF, ramp=_us(RAMP_EDGE), step=_us(STEP),
                    stop=dict(ramp=_us(RAMP_EDGE + SETTLE), held=_us(SETTLE)),
                    origin=dict(ramp=_us(RAMP_EDGE), held="0"), rs=reference_resistor(bias),
                    live_vn=LIVE_VN, live_floor=LIVE_FLOOR)
    render_bench_parts(bias, build)
    return [netlist.render("bench_op.sp.j2", folder / "drive_op.sp", **values),
            netlist.render("bench_sp.sp.j2", folder / "drive_sp.sp", **values, **SWEEP,
                           mu_start=sparams.MU_START,
                           mu_lines=sparams.mu_lines, mu_end=sparams.mu_end),
            netlist.render("bench_admittance.sp.j2", folder / "drive_admittance.sp", **values, **SWEEP),
            netlist.render("bench_power_up.sp.j2", folder / "drive_power_up.sp", **values, **power_up),
            render_pcomp(array, bias, build, values),
            render_stress(array, bias, build, values)]


def _us(seconds):
    return f"{seconds * 1e6:.6g}u"


def reference_resistor(bias):
    """Drawn size and model terms of the reference's rppd, for the bench's current reading."""
    resistor = bias.ref_resistor
    return dict(w=resistor.w, l=resistor.l, dw=RPPD_DW, end=RPPD_END, tnom=RPPD_TNOM,
                tc1=RPPD_TC1, tc2=RPPD_TC2, tc1_end=RPPD_TC1_END)


def render(array, bias, build):
    """Write build/spice/drive.spice and return its path."""
    array_text = netlist.text("array.spice.j2", cell=array, groups=array_generator.devices(array))
    return netlist.render(
        "drive.spice.j2", Path(build) / "spice" / "drive.spice",
        b=bias, array_netlist=array_text, array_name=array.core, weights=sorted(array.weights),
        array_weights=array.weights,
        legs=bias.legs, divider=bias.divider, gate_resistor=bias.gate_resistor,
        load_resistor=bias.load_resistor, trim_resistor=bias.trim_resistor, ladder=bias.ladder,
        select=bias.low_select, codes=codes(array, bias.modes), zip=zip)
