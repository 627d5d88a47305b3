"""The ascstack command."""

import math
import sys
from pathlib import Path

import click

from ascstack import KIT, DesignError
from ascstack.layout.gds import GdsError, drawn_area
from ascstack.layout.magic import MagicError
from ascstack.values import length_nm


DEFAULT_CELLS = "1,2,4"
DEFAULT_MODES = "low=101,mid=110,full=111"


def _fail(message):
    click.echo(f"ascstack: {message}", err=True)
    sys.exit(1)


def _check_kit(kit):
    if kit != KIT:
        raise DesignError(f"unknown kit '{kit}'; ascstack draws for {KIT} only")


def _area(gds, name):
    try:
        return drawn_area(gds, name)
    except GdsError as error:
        _fail(str(error))


def _report(gds, name, minimum, lines=()):
    """Drawn area of a written cell against its rule-derived minimum."""
    drawn = _area(gds, name)
    for line in lines:
        click.echo(line)
    click.echo(f"drawn area        {drawn:10.3f} um2")
    click.echo(f"rule minimum      {minimum:10.3f} um2")
    click.echo(f"drawn / minimum   {drawn / minimum:10.4f}")


def _shown(path):
    """A written file as the user will type it: relative below the working folder."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


@click.group()
def main():
    """Draw IHP SG13G2 primitives and the drive tile."""


@main.group()
def prim():
    """Draw one primitive cell."""


@prim.command()
@click.option("--wcs", required=True, help="total CS width, e.g. 40u")
@click.option("--wcg", default=None, help="total CG width (default: the CS width)")
@click.option("--fingers", required=True, type=int, help="CS/CG finger pairs")
@click.option("--l", "length", default="0.6u", show_default=True, help="gate length of both devices")
@click.option("--shared-diff", is_flag=True, help="leave the mid diffusion uncontacted")
@click.option("--name", default=None, help="cell name (default cascode_<fingers>f)")
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--report", is_flag=True, help="print drawn area against the rule-derived minimum")
def cascode(wcs, wcg, fingers, length, shared_diff, name, kit, build, report):
    """A stacked CS/CG pair of sg13_hv_nmos."""
    from ascstack.prim import cascode as generator
    from ascstack import netlist
    from ascstack.layout import magic

    try:
        _check_kit(kit)
        cell = generator.Cascode(
            name=name or f"cascode_{fingers}f",
            wcs=length_nm(wcs, "--wcs"),
            wcg=length_nm(wcg if wcg is not None else wcs, "--wcg"),
            fingers=fingers,
            length=length_nm(length, "--l"),
            shared_diff=shared_diff,
        )
        layout = generator.draw(cell)
    except DesignError as error:
        _fail(str(error))

    try:
        gds = magic.run(layout, build)
    except MagicError as error:
        _fail(str(error))
    spice = netlist.render("cascode.spice.j2", Path(build) / "spice" / f"{cell.name}.spice",
                           cell=cell, devices=generator.devices(cell))
    click.echo(f"{cell.name}: {_shown(gds)} {_shown(spice)}")

    if report:
        _report(gds, cell.name, generator.minimum_area(cell))


@prim.command()
@click.option("--cells", "weights", required=True, help="units of each cell along the strip, e.g. 1,2,4")
@click.option("--wcs", required=True, help="CS width of one unit, e.g. 4u")
@click.option("--wcg", default=None, help="CG width of one unit (default: the CS width)")
@click.option("--fingers", required=True, type=int, help="CS/CG finger pairs of one unit")
@click.option("--l", "length", default="0.6u", show_default=True, help="gate length of both devices")
@click.option("--name", default=None, help="cell name (default array_<weights>, e.g. array_1_2_4)")
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--report", is_flag=True, help="print drawn area against the rule-derived minimum")
@click.option("--current", default=None, help="array current, one for all modes (37m) or per mode (low=20m,...)")
@click.option("--modes", default=None, help="enable code of each mode, highest weight first (low=101,mid=110,full=111)")
@click.option("--sizes", is_flag=True, help="also print the least width or cut count of each conductor (needs --current)")
@click.option("--fold", type=int, default=None,
              help="finger pairs a row: fold the cells into mirrored rows with every conductor sized for "
                   "--current in each of --modes")
def array(weights, wcs, wcg, fingers, length, name, kit, build, report, current, modes, sizes, fold):
    """Cascode cells of weighted size with their mid nodes joined."""
    from ascstack.prim import array as generator
    from ascstack import modes as mode_table

    if fold is not None:
        _folded_array(weights, wcs, wcg, fingers, length, name, kit, build, report, current, modes, sizes, fold)
        return
    try:
        _check_kit(kit)
        units = generator.parse_weights(weights)
        cell = generator.Array(
            name=name or "array_" + "_".join(str(weight) for weight in units),
            weights=units,
            wcs=length_nm(wcs, "--wcs"),
            wcg=length_nm(wcg if wcg is not None else wcs, "--wcg"),
            fingers=fingers,
            length=length_nm(length, "--l"),
        )
        table = None
        if (current is None) != (modes is None):
            raise DesignError("--current and --modes go together")
        if sizes and current is None:
            raise DesignError("--sizes needs --current and --modes")
        if modes is not None:
            named = mode_table.parse_modes(modes, cell.weights)
            table = generator.current_table(cell, named, mode_table.parse_currents(current, named))
        generator.validate(cell)
    except DesignError as error:
        _fail(str(error))

    try:
        ringed, gds, spice = generator.build(cell, build)
    except (DesignError, MagicError) as error:
        _fail(str(error))
    click.echo(f"{cell.name}: {_shown(gds)} {_shown(spice)}")

    if report:
        from ascstack.prim import ring

        core = _area(Path(build) / "gds" / f"{cell.core}.gds", cell.core)
        _report(gds, cell.name, ring.minimum_area(ringed),
                [f"strip drawn area  {core:10.3f} um2",
                 f"strip minimum     {generator.minimum_area(cell):10.3f} um2"])

    if table is not None:
        _current_table(cell, named, *table)
    if sizes:
        _conductor_sizes(table[1])


def _folded_array(weights, wcs, wcg, fingers, length, name, kit, build, report, current, modes, sizes, fold):
    from ascstack import modes as mode_table
    from ascstack.prim import array as generator
    from ascstack.prim import folded

    try:
        _check_kit(kit)
        if sizes:
            raise DesignError("--sizes is for the unfolded array; a folded array prints its conductors with --report")
        if current is None or modes is None:
            raise DesignError("--fold needs --current and --modes, since every conductor is sized for them")
        units = generator.parse_weights(weights)
        named = mode_table.parse_modes(modes, units)
        cell = folded.Folded(
            name=name or "array_" + "_".join(str(weight) for weight in units),
            weights=units,
            wcs=length_nm(wcs, "--wcs"),
            wcg=length_nm(wcg if wcg is not None else wcs, "--wcg"),
            fingers=fingers,
            length=length_nm(length, "--l"),
            row=fold,
            modes=named,
            currents=mode_table.parse_currents(current, named),
        )
        folded.plan(cell)
    except DesignError as error:
        _fail(str(error))

    try:
        _, gds, spice, layout_plan = folded.build(cell, build)
    except (DesignError, MagicError) as error:
        _fail(str(error))
    click.echo(f"{cell.name}: {_shown(gds)} {_shown(spice)}")
    if report:
        _folded_report(cell, layout_plan, gds)


def _folded_report(cell, layout_plan, gds):
    from ascstack import currents
    from ascstack.layout.gds import bounding_box
    from ascstack.prim import folded
    from ascstack.prim.array import gate_net

    click.echo(f"rows of {cell.row} finger pairs, CS {cell.finger_cs / 1000:g} um and CG {cell.finger_cg / 1000:g} um "
               "a finger, from the bottom:")
    click.echo(f"  {'row':>3}  {'cell':<5} {'pairs':>5}  {'faces':<5}  {'y, um':>8}")
    for row in layout_plan.rows:
        click.echo(f"  {row.index:>3}  {gate_net(row.weight):<5} {cell.row:>5}  {'down' if row.down else 'up':<5}  "
                   f"{row.y / 1000:8.3f}")
    x0, y0, x1, y1 = bounding_box(gds, cell.name)
    click.echo(f"outline           {x1 - x0:.3f} x {y1 - y0:.3f} um")
    _report(gds, cell.name, folded.minimum_area(cell))

    names = list(layout_plan.table)
    click.echo(f"current per conductor, mA ({currents.SOURCE}, limits at {currents.TEMPERATURE_C} C)")
    head = "".join(f"{name:>9}" for name in names)
    click.echo(f"{'':<44}{head}")
    click.echo(f"{'array current':<44}" + "".join(f"{layout_plan.table[name]['current'] * 1e3:9.3f}"
                                              for name in names))
    click.echo(f"{'CG units on':<44}" + "".join(f"{layout_plan.table[name]['units_on']:9d}" for name in names))
    for key, text, _ in folded.CONDUCTORS:
        click.echo(f"{text:<44}" + "".join(f"{layout_plan.table[name][key] * 1e3:9.3f}" for name in names))
    click.echo(f"drawn conductors against the greatest current over the modes")
    click.echo(f"{'conductor':<52}{'drawn':>22}{'mA':>9}{'carries':>9}")
    for _, text, conductor, amps in folded.conductors(layout_plan, cell):
        carried = currents.carried(conductor) / 1e6
        click.echo(f"{text:<52}{str(conductor):>22}{amps * 1e3:9.3f}{carried:9.3f}")


def _current_table(cell, modes, rows, greatest):
    from ascstack.prim.array import FIGURES

    order = sorted(cell.weights, reverse=True)
    names = list(rows)
    width = max(8, *(len(name) for name in names))
    label = 26

    def line(head, cells, tail=""):
        click.echo(f"{head:<{label}}" + "".join(f"{text:>{width + 2}}" for text in cells) + tail)

    click.echo(f"current per unit, {cell.units} units of {cell.fingers} finger pair"
               f"{'s' if cell.fingers > 1 else ''}, mA")
    line("mode", names, f"  {'greatest':>10}  set by")
    enables = " ".join(f"EN{weight}" for weight in order)
    line(f"code ({enables})", ["".join("1" if weight in modes[name] else "0" for weight in order)
                                 for name in names])
    line("array current", [f"{rows[name]['current'] * 1e3:.3f}" for name in names])
    line("CG units on", [str(rows[name]["units_on"]) for name in names])
    for key, text in FIGURES:
        value, mode = greatest[key]
        line(text, [f"{rows[name][key] * 1e3:.3f}" for name in names], f"  {value * 1e3:>10.3f}  {mode}")


def _conductor_sizes(greatest):
    from ascstack import currents

    try:
        rows = currents.array_sizes(greatest)
    except DesignError as error:
        _fail(str(error))
    click.echo(f"least conductor at the greatest current, {currents.SOURCE} "
               f"(limits at {currents.TEMPERATURE_C} C)")
    click.echo(f"{'conductor':<28}{'layer':<10}{'mA':>9}  {'set by':<8}{'least':>12}")
    for text, layer, current, mode, least in rows:
        amount = f"{least.width / 1000:.3f} um" if least.width is not None else \
            f"{least.cuts} cut{'s' if least.cuts != 1 else ''}"
        click.echo(f"{text:<28}{currents.LIMITS[layer].title:<10}{current * 1e3:9.3f}  {mode:<8}{amount:>12}")


@prim.command()
@click.option("--around", "inner", required=True, help="the inner cell, already built in --build")
@click.option("--kind", required=True, help="ptap (substrate, port B) or ntap (own NWell, port NW)")
@click.option("--name", default=None, help="cell name (default ring_<kind>_<inner>)")
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--report", is_flag=True, help="print drawn area against the rule-derived minimum")
def ring(inner, kind, name, kit, build, report):
    """A closed guard ring of tap diffusion around a built cell."""
    from ascstack.prim import ring as generator

    try:
        _check_kit(kit)
        cell, gds, spice = generator.surround(inner, kind, build, name)
    except (DesignError, MagicError) as error:
        _fail(str(error))
    click.echo(f"{cell.name}: {_shown(gds)} {_shown(spice)}")

    if report:
        _report(gds, cell.name, generator.minimum_area(cell))


@prim.command()
@click.option("--current", required=True, help="current the strap carries, e.g. 8.5m")
@click.option("--layer", required=True, help="metal of the strap: metal1 to metal5, topmetal1 or topmetal2")
@click.option("--length", required=True, help="length from end to end, e.g. 20u")
@click.option("--to", "top", default=None, help="top metal of a via stack at the far end, e.g. topmetal1")
@click.option("--name", default=None, help="cell name (default strap_<layers>_<mA>, e.g. strap_m2_8m5)")
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--report", is_flag=True, help="print each conductor against the current it may carry")
def strap(current, layer, length, top, name, kit, build, report):
    """A straight strap at the least width for its current."""
    from ascstack.layout.gds import GdsError
    from ascstack.prim import strap as generator
    from ascstack.values import current_a

    try:
        _check_kit(kit)
        amperes = current_a(current, "--current")
        cell = generator.Strap(
            name=name or generator.default_name(amperes, layer, top),
            current=amperes,
            layer=layer,
            length=length_nm(length, "--length"),
            to=top,
        )
        generator.plan(cell)
    except DesignError as error:
        _fail(str(error))

    try:
        gds, spice = generator.build(cell, build)
    except (DesignError, MagicError, GdsError) as error:
        _fail(str(error))
    click.echo(f"{cell.name}: {_shown(gds)} {_shown(spice)}")

    if report:
        for line in generator.report_lines(cell):
            click.echo(line)
        click.echo(f"drawn area        {_area(gds, cell.name):10.3f} um2")


# design options of the drive tile, taken by block drive and sim drive alike
DESIGN_OPTIONS = [
    click.option("--drain-load", default=None, help="drain load of one side that the output match is sized for, "
                 "e.g. 48 (default: 51 ohm)"),
    click.option("--cg-bypass", default=None, help="bypass capacitor of each CG gate, e.g. 0.75p (default: 0.5 pF)"),
    click.option("--replica-fingers", type=int, default=None,
                 help="CS fingers of the replica that sets the on and park levels; fewer raise both (default: 2)"),
    click.option("--shares", default=None, help="CS current of a mode against full mode's, e.g. low=0.85 "
                 "(default: low=0.84,mid=0.88)"),
    click.option("--low-step", type=float, default=None,
                 help="low mode's on and park levels under the others', as a share of the replica's CG "
                 "gate-source voltage (default: 0.22)"),
    click.option("--on-step", type=float, default=None,
                 help="full and mid mode's on level under the replica's gate, as a share of the replica's CG "
                 "gate-source voltage (default: 0.07)"),
    click.option("--gate-resistance", default=None, help="bias feed of each CS gate, e.g. 2k (default: 1 kohm)"),
    click.option("--load-shunt", default=None, help="rppd from each load pin to VSS, e.g. 2.5k, or none (default: 3 kohm)"),
    click.option("--pin-admittance", default=None, help="pin admittance that the input match is sized for, "
                 "G+jB in mS as the admittance bench prints it, e.g. 0.915+j13.998 (default: match.PIN_ADMITTANCE)"),
    click.option("--input-units", type=int, default=None, help="1 pF cap_cmim units of each input coupling (default: 2)"),
    click.option("--full-trim", default=None, help="rppd from each CS gate to the bias node, switched in full mode "
                 "alone, e.g. 2.2k, or none (default: 1.5 kohm)"),
]


def design_options(command):
    for option in reversed(DESIGN_OPTIONS):
        command = option(command)
    return command


@main.group()
def block():
    """Compose a tile from the primitives."""


@block.command()
@click.option("--cells", "weights", default=DEFAULT_CELLS, show_default=True, help="weights of the three cells")
@click.option("--modes", default=DEFAULT_MODES, show_default=True,
              help="enable code of each mode, read as EN4 EN2 EN1")
@design_options
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
def drive(weights, modes, kit, build, **design):
    """The multimode differential cascode driver: schematic netlist."""
    from ascstack.block import drive as tile

    try:
        _check_kit(kit)
        array, bias = tile.plan(weights, modes, **_design_options(**design))
    except DesignError as error:
        _fail(str(error))
    spice = tile.render(array, bias, build)
    benches = tile.render_benches(array, bias, build)
    click.echo(f"drive: {_shown(spice)} {' '.join(_shown(path) for path in benches)}")
    for name in bias.modes:
        click.echo(f"  {name:<5} {tile.codes(array, bias.modes)[name]}  CS current per side "
                   f"{bias.mode_current(name) * 1e3:6.2f} mA")


def _design_options(drain_load, cg_bypass, replica_fingers, shares, low_step, on_step, gate_resistance,
                    load_shunt, pin_admittance, input_units, full_trim):
    """The design options of block drive as tile.plan takes them, each None when not given."""
    from ascstack.design import match
    from ascstack.prim import cmim, rppd

    def ohms(text, option):
        try:
            return None if text is None else rppd.parse_value(text)
        except DesignError as error:
            raise DesignError(f"{option}: {error}") from None

    farads = None if cg_bypass is None else cmim.capacitance_f(cg_bypass, "--cg-bypass")
    pin = None if pin_admittance is None else match.parse_admittance(pin_admittance)
    return dict(drain_load=ohms(drain_load, "--drain-load"), cg_bypass=farads, replica_fingers=replica_fingers,
                shares_text=shares, low_step=low_step, on_step=on_step,
                gate_resistance=ohms(gate_resistance, "--gate-resistance"),
                load_shunt=math.inf if load_shunt == "none" else ohms(load_shunt, "--load-shunt"),
                pin_admittance=pin, input_units=input_units,
                full_trim=math.inf if full_trim == "none" else ohms(full_trim, "--full-trim"))


@main.group()
def sim():
    """Characterise a tile's benches over corners and mismatch samples."""


@sim.command("drive")
@click.option("--bench", "bench_names", required=True,
              help="benches to run, e.g. sp,pcomp,stress")
@click.option("--corners", default=None, help="corners of signoff/drive.limits.toml or crossings of "
              "the operating range, e.g. typ,slow,ff_hot_low (default: every locked corner)")
@click.option("--mc", type=int, default=None,
              help="mismatch samples with seeds 1 to N, run at the typical corner only "
              "(leave out for none, 0 is refused)")
@click.option("--jobs", type=int, default=None, help="ngspice runs at a time (default: the cores present)")
@click.option("--extracted", type=click.Path(), default=None,
              help="netlist to simulate in place of the schematic, e.g. from signoff extract")
@click.option("--modes", default=DEFAULT_MODES, show_default=True, help="as for block drive")
@design_options
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--out", default=None, type=click.Path(file_okay=False), help="results folder (default: BUILD/sim)")
def sim_drive(bench_names, corners, mc, jobs, extracted, modes, kit, build, out, **design):
    """Run the drive benches over corners and mismatch samples.

    Each bench runs once at every corner without mismatch, and MC more times at
    the typical corner with the kit's mismatch sections. Every run has its own
    folder under OUT/runs, and the least, mean and greatest of every figure go
    to OUT/results.csv, the nominal runs apart from the samples. The sp, pcomp
    and stress benches also write PNG plots to OUT/plots, the sp bench the
    typical corner's Touchstone files to OUT/touchstone and the stress bench
    each corner's table of peaks to OUT. Nothing is held against a limit here.
    """
    import shutil
    from ascstack.block import drive as tile
    from ascstack.sim import runner

    # every refusal comes before anything is written
    try:
        root = runner.kit_root(kit)
        if mc is not None and mc < 1:
            raise runner.SimError(f"--mc {mc}: give one sample or more, or leave --mc out for nominal runs only")
        if jobs is not None and jobs < 1:
            raise runner.SimError(f"--jobs {jobs}: give one job or more")
        benches = runner.parse_benches(bench_names)
        defined = runner.read_corners()
        chosen = runner.pick_corners(corners, runner.with_crossings(defined, tile.CROSSINGS)) \
            if corners is not None else list(defined.values())
        typical = runner.typical_corner(defined, required=bool(mc))
        if mc and typical not in chosen:
            raise runner.SimError(f"--mc runs its samples at the typical corner {typical.name}, "
                                  "which --corners leaves out")
        runner.check_sections(root, chosen, mc)
        if extracted is not None and not Path(extracted).is_file():
            raise runner.SimError(f"--extracted {extracted} is not a file")
        plots = runner.load_plots() if any(bench.name in runner.PLOTTED for bench in benches) else None
        if shutil.which("ngspice") is None:
            raise runner.SimError("ngspice is not on PATH")
        array, bias = tile.plan(DEFAULT_CELLS, modes, **_design_options(**design))
    except (runner.SimError, DesignError) as error:
        _fail(str(error))

    schematic = tile.render(array, bias, build)
    tile.render_benches(array, bias, build)
    out = Path(out) if out is not None else Path(build) / "sim"
    netlist = Path(extracted) if extracted is not None else schematic
    try:
        tasks = runner.plan(benches, chosen, mc or 0, typical, build, out, netlist, root, list(bias.modes),
                            extracted=extracted is not None)
    except runner.SimError as error:
        _fail(str(error))
    jobs = jobs or runner.default_jobs()
    samples = f", {mc} mismatch samples at {typical.name}" if mc else ""
    click.echo(f"sim: {len(tasks)} runs of {', '.join(bench.name for bench in benches)} at "
               f"{', '.join(corner.name for corner in chosen)}{samples}, {min(jobs, len(tasks))} at a time, "
               f"on {_shown(netlist)}", err=True)

    with click.progressbar(length=len(tasks), label="runs", file=sys.stderr, show_pos=True) as bar:
        try:
            runs = runner.run_all(tasks, jobs, lambda: bar.update(1))
        except runner.SimError as error:
            _fail(str(error))

    rows = runner.summarise(runs, [bench.name for bench in benches], [corner.name for corner in chosen])
    for line in runner.table_lines(rows):
        click.echo(line)
    # plots first, so that a failed plot leaves no results table
    written = []
    if plots is not None:
        try:
            written, notes = runner.write_plots(plots, runs, out, typical if typical in chosen else None, build)
        except runner.SimError as error:
            _fail(str(error))
        for note in notes:
            click.echo(f"sim: {note}", err=True)
    written = [runner.write_csv(rows, out / "results.csv"), runner.write_run_figures(runs, out / "runs.csv"),
               *written]
    click.echo(f"sim: {' '.join(_shown(path) for path in written)}", err=True)


@prim.command()
@click.option("--c", "capacitance", required=True, help="total capacitance at cap_typ, e.g. 2p")
@click.option("--split", required=True, type=int, help="equal cap_cmim units that make it up")
@click.option("--name", default=None, help="cell name (default cmim_<c>_<split>, e.g. cmim_2p_4)")
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--report", is_flag=True, help="print drawn area against the rule-derived minimum")
def cmim(capacitance, split, name, kit, build, report):
    """Equal cap_cmim units with shared plates."""
    from ascstack.prim import cmim as generator

    try:
        _check_kit(kit)
        cell = generator.plan(generator.capacitance_f(capacitance), split, name)
    except DesignError as error:
        _fail(str(error))

    try:
        gds, spice = generator.write(cell, build)
    except MagicError as error:
        _fail(str(error))
    click.echo(f"{cell.name}: {_shown(gds)} {_shown(spice)}")

    if report:
        side = f"{cell.side / 1000:g}"
        _report(gds, cell.name, generator.minimum_area(cell),
                [f"units             {cell.split} of {side} x {side} um, {cell.columns} x {cell.rows}",
                 f"unit capacitance  {cell.unit_farads * 1e15:10.3f} fF",
                 f"total             {cell.total_farads * 1e15:10.3f} fF",
                 f"request           {cell.farads * 1e15:10.3f} fF",
                 f"total / request   {cell.total_farads / cell.farads:10.6f}"])


@prim.command()
@click.option("--values", "values", required=True, help="ohms of each segment from T0 on, e.g. 2k,1k,1k")
@click.option("--width", default="1u", show_default=True, help="body width of every segment")
@click.option("--name", default=None, help="cell name (default rppd_<values>, e.g. rppd_2k_1k_1k)")
@click.option("--kit", default=KIT, show_default=True, help="process kit")
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--report", is_flag=True, help="print drawn area against the rule-derived minimum")
def rppd(values, width, name, kit, build, report):
    """A ladder of straight rppd segments in series, tapped between segments."""
    from ascstack.prim import rppd as generator

    try:
        _check_kit(kit)
        ladder = generator.plan(name or generator.default_name(values), length_nm(width, "--width"),
                                generator.parse_values(values))
    except DesignError as error:
        _fail(str(error))

    try:
        gds, spice = generator.build(ladder, build)
    except (MagicError, GdsError) as error:
        _fail(str(error))
    click.echo(f"{ladder.name}: {_shown(gds)} {_shown(spice)}")

    if report:
        _report(gds, ladder.name, generator.minimum_area(ladder),
                [f"T{index}-T{index + 1}  {ladder.values[index]:10.1f} ohm asked, "
                 f"{ladder.drawn_ohms(index):10.1f} drawn, l = {length / 1000:g} um"
                 for index, length in enumerate(ladder.lengths)])
