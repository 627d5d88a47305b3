# ascstack

ascstack draws the active devices of 2.45 GHz transmit tiles on IHP SG13G2.
Each primitive is one cell, drawn by Python that writes Magic Tcl and
netlisted from a Jinja2 template with the same parameters. Every cell passes
the kit's DRC and LVS alone. The first primitive is the stacked CS/CG pair of
`sg13_hv_nmos`, and the first client is `drive`, a multimode differential
cascode driver.

## Commands

Draw the default cell, a 10-finger pair with a shared mid diffusion, and print
its drawn area against the area that the layout rules force:

    make run

Run the tests:

    make test

Both work in a clean clone with the system's own `python3`. The system Python
refuses packages outside a virtual environment, so the first `make` target
creates `.venv`, installs the package with its test extras into it, and every
target runs from there (`.venv/bin/ascstack prim cascode ...` for other
cells). Debian needs `python3-venv` for this.

The cell is written to `build/tcl/`, `build/mag/`, `build/gds/` and
`build/spice/`, and the command prints the GDS and netlist paths relative to
the working folder. `make cells` builds every cell of `signoff/prims.toml`,
and `make density` then prints each cell's area next to the same CS and CG
devices drawn with the kit's own `nmosHV` PCells (KLayout library `SG13_dev`).
`make check-rings` runs our closed-ring rule over every built cell array
(`build/gds/array_*.gds` and the driver's `build/gds/drive_array.gds`) and
fails when an array is missing. The rule holds only the gates of the array
cells (`core_*`), so hv devices outside them, such as the bias cell's PMOS,
are not held to it.

| Option | Meaning | Default |
|---|---|---|
| `--wcs` | total CS width | required |
| `--wcg` | total CG width, at least the CS width | the CS width |
| `--fingers` | CS/CG finger pairs | required |
| `--l` | gate length of both devices, at least the rated 0.6 um | 0.6u |
| `--shared-diff` | leave the mid diffusion uncontacted, gates at Gat.b1 | contacted, with a MID port |
| `--name` | cell name | `cascode_<fingers>f` |
| `--report` | drawn area, rule-derived minimum and their ratio | off |

The weighted cell array of the driver is drawn with `ascstack prim array`.
Its sizes are given per unit, and a cell of weight k holds k units:

    .venv/bin/ascstack prim array --cells 1,2,4 --wcs 4u --fingers 1 --report

Given the array current and the mode table, it also prints the current that
each conductor carries in every mode and the greatest over the modes:

    .venv/bin/ascstack prim array --cells 1,2,4 --wcs 4u --fingers 1 \
        --current 37m --modes low=101,mid=110,full=111

| Option | Meaning | Default |
|---|---|---|
| `--cells` | weights of the three cells, in order along the strip | required |
| `--wcs`, `--wcg` | CS and CG width of one unit | `--wcg` as `--wcs` |
| `--fingers` | CS/CG finger pairs of one unit | required |
| `--l`, `--report`, `--kit`, `--build` | as for the pair | |
| `--name` | cell name | `array_<weights>` |
| `--modes` | enable code of each mode, highest weight first (EN4 EN2 EN1) | none |
| `--current` | array current, one value (`37m`) or one per mode (`low=20m,mid=30m,full=37m`) | none |

A guard ring is drawn around a cell that is already built in the same build
folder, and goes into a cell of its own (`ring_<kind>_<cell>` unless `--name`
is given) with the inner cell placed in it:

    .venv/bin/ascstack prim ring --around cascode_10f --kind ptap --report

A `ptap` ring is a thick-oxide substrate tap on the cell's `B` net. An `ntap`
ring sits in an NWell of its own, with the port `NW`.

The MiM array, the rppd ladder and the RF strap are drawn the same way:

    .venv/bin/ascstack prim cmim --c 2p --split 4 --report
    .venv/bin/ascstack prim rppd --values 2k,1k,1k --report
    .venv/bin/ascstack prim strap --current 8.5m --layer metal2 --length 20u --to topmetal1 --report

`prim rppd` adds EXTBlock to the GDS after Magic, and `prim strap` sizes every
conductor from the current-density limits of the SG13G2 Process Specification
(section 2.15) and reads its GDS back. doc/primitives.rst describes each.

The driver's schematic netlist and its benches are rendered from the bias
sizing (`src/ascstack/design/bias.py`) and the mode table:

    .venv/bin/ascstack block drive --cells 1,2,4 --modes low=101,mid=110,full=111

It writes `build/spice/drive.spice` and the benches under `build/benches/`, and
prints the CS current of each mode. The design options change the tile from
the point that the large-signal study (`study/large_signal/`) and the input
stage study (`study/input_stage/`) chose, with the full-mode input trim and
low-mode step of the crossings study (`study/crossings/`), which the defaults
draw:

| Option | Default | What it sets |
|---|---|---|
| `--drain-load` | 51 | drain load of one side that the output match is sized for (ohm) |
| `--cg-bypass` | 0.5p | bypass capacitor of each CG gate |
| `--replica-fingers` | 2 | CS fingers of the replica that sets the on and park levels; fewer raise both |
| `--shares` | low=0.84,mid=0.88 | CS current of a mode against full mode's |
| `--low-step` | 0.22 | low mode's on and park levels under the others', as a share of the replica CG's gate-source voltage |
| `--on-step` | 0.07 | full and mid mode's on level under the replica's gate, as the same share |
| `--gate-resistance` | 1k | rppd bias feed of each CS gate |
| `--input-units` | 2 | 1 pF cap_cmim units of each input coupling |
| `--load-shunt` | 3k | rppd from each load pin to VSS, or none |
| `--pin-admittance` | the admittance bench's | pin admittance that the input match is sized for, G+jB in mS |
| `--full-trim` | 1.5k | rppd from each CS gate to the bias node, switched on in full mode alone, or none |

`make drive` does the same with these defaults and also draws one side's
cell array, `drive_array`, folded into seven rows of eight finger pairs in a
ptap ring, with every conductor sized for the side's current in each mode
(`ascstack prim array ... --fold 8 --current ... --modes ...`, doc/drive.rst,
Layout). `signoff run signoff/drive.toml` checks that array alone in DRC and
LVS and holds the schematic to the rows of `signoff/drive.toml` until the
driver's top cell is laid out. `make density` adds the array against the same
finger pairs drawn with the kit's `nmosHV` PCells in a ptap ring.

The benches are characterised over the corners of `signoff/drive.limits.toml`
and over mismatch samples with `ascstack sim`, run from the project's root:

    .venv/bin/ascstack sim drive --bench sp,op,power_up --corners typ,slow,fast --mc 40

It renders the netlist and the benches as `ascstack block drive` does, writes
one run folder per bench, corner and sample under `build/sim/runs/` (for
example `runs/sp/slow` and `runs/sp/typ_sample_7`) and runs them with
`ngspice -b` on a pool of local processes, one thread each. Each bench runs
once at every corner without mismatch. `--mc N` adds N runs at the typical
corner (`typ`) with the kit's `_mismatch` sections and `.option seed=1` to
`N`, as signoff runs its sample rows. Without `--mc` only the nominal runs are
made, and `--mc 0` is refused so that a sample count cannot silently come out
as zero. Each deck holds the bench's title line, the corner's sections of
`cornerMOShv.lib`, `cornerMOSlv.lib`, `cornerRES.lib` and `cornerCAP.lib`,
`.temp`, `.param vdd=`, the bench parts and the netlist (the schematic, or the
file given with `--extracted`), and then the bench body. The kit's `.spiceinit`
is copied into every folder. The post steps of the op, pcomp and stress
benches run in each folder after ngspice, as signoff runs them.

`--corners` also takes the crossings of the operating range by name. They
are listed in `CROSSINGS` in `src/ascstack/block/drive.py`, and
doc/crossings.rst gives their conditions and what the benches read there:

    .venv/bin/ascstack sim drive --bench sp,pcomp --corners ff_hot_high,ff_hot_low,ss_cold

The table printed at the end is also written to `build/sim/results.csv`. A
corner's nominal run has a row of its own and the samples have another, since
the nominal run has no mismatch and would pull the mean of the samples.
`build/sim/runs.csv` holds every figure of every run, sample 0 being the
nominal run. The sp bench adds `build/sim/plots/sp_<corner>.png`, a histogram
of `s21_spread_db` over the samples, and the typical corner's Touchstone files
in `build/sim/touchstone/`. These rows of the sp bench's figures come from
`taskset -c 2,3 .venv/bin/ascstack sim drive --bench sp --corners typ,slow,fast --mc 40`,
which made 43 runs in 48 s on two cores with the crossings study's defaults:

    bench  figure         corner  runs           count     least      mean  greatest
    sp     s21_min_db     typ     nominal            1   11.9794   11.9794   11.9794
    sp     s21_min_db     typ     mismatch 1-40     40   11.6918   11.9694    12.232
    sp     s21_min_db     slow    nominal            1   10.2722   10.2722   10.2722
    sp     s21_min_db     fast    nominal            1   13.7919   13.7919   13.7919
    sp     s21_spread_db  typ     nominal            1    1.0317    1.0317    1.0317
    sp     s21_spread_db  typ     mismatch 1-40     40    1.0022   1.03197    1.0663
    sp     s21_spread_db  slow    nominal            1    1.1671    1.1671    1.1671
    sp     s21_spread_db  fast    nominal            1    0.9374    0.9374    0.9374
    sp     mu_min         typ     nominal            1   1.03513   1.03513   1.03513
    sp     mu_min         typ     mismatch 1-40     40   1.03496   1.03509   1.03519
    sp     mu_min         slow    nominal            1     1.032     1.032     1.032
    sp     mu_min         fast    nominal            1   1.03899   1.03899   1.03899

The whole table has every figure that the bench prints, per mode as well.
The pcomp bench adds `plots/pcomp_<corner>.png` (gain, PAE and supply power
against output power per mode), and the stress bench adds
`plots/stress_<corner>_full_p.png` (drain, mid node and CG gates of side P at
full-mode OCP1dB) and `stress_peaks_<corner>.csv`, the peak of every terminal
pair of every hv device per mode. `taskset -c 4,5 .venv/bin/ascstack sim drive
--bench pcomp,stress --corners typ,slow,fast --jobs 2` made those 6 runs in
6.8 minutes.
The plot of the typical corner of the same design (case
`trim1.5k_k0.22_on0.07` of `sh study/crossings/run.sh 5 7`) is kept as
`doc/figures/drive_sp_typ.png` (S21, S11 and S22 per mode above, mu below,
with 2.45 GHz marked):

![S-parameters and mu of drive at typ](doc/figures/drive_sp_typ.png)

`ascstack sim` never holds a figure against a limit, because that is what
`signoff` is for. A run ends the command with an error that names its folder
when ngspice exits non-zero, prints an error line or drops a deck line, when a
figure that the deck prints is missing from the log or does not read as one
number, or when the run takes more than 600 s. The first failure cancels the
runs that have not started. The plan's option of sending runs to a Dask
cluster is not built.

| Option | Meaning | Default |
|---|---|---|
| `--bench` | benches, out of op, power_up, sp, admittance, pcomp and stress | required |
| `--corners` | corners of `signoff/drive.limits.toml` or crossings of the operating range | every locked corner |
| `--mc` | mismatch samples at the typical corner, at least 1 | none |
| `--jobs` | ngspice runs at a time, at least 1 | the cores that the process may use |
| `--extracted` | netlist to simulate in place of the schematic | the schematic |
| `--modes` and the design options above | as for `block drive` | as there |
| `--kit`, `--build` | as for the pair | |
| `--out` | results folder | `BUILD/sim` |

## Tools

The project needs Magic, KLayout, netgen and ngspice with the IHP SG13G2 PDK
under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's
sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. What is
not met yet is listed in `signoff/pending`. CI (`.ci/run`) builds every cell
and the driver's netlist from source, runs the closed-ring rule and the tests,
and then `signoff run` on `signoff/prims.toml` and `signoff/drive.toml`.

## Documents

- `doc/cascode.rst`: the stacked pair, its ports and its density figures.
- `doc/primitives.rst`: the guard ring, the weighted cell array, the closed-ring
  rule and the density comparison with the kit's own devices.
- `doc/drive.rst`: the driver's circuit, ports, modes, bias values,
  operating point and the layout of its cell array.
- `doc/crossings.rst`: every row at the crossings of the operating range.
- `doc/budget.rst`: the CI time budget on two cores, planned and measured.
- `doc/design_review.rst`: the findings on the plan and where each is covered.
- `study/`: short simulations behind the second review's cases.
