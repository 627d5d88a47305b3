The drive tile
==============

``drive`` is a differential class-A cascode stage for 2.45 GHz. Each side
holds one weighted cell array (``core_drive_array``) of seven cascode units in
cells of 1, 2 and 4 units. The CS devices of a side share one gate and one mid
node, so they act as one 7-unit device, and the three cells differ only in
their CG gates. A cell is switched on by moving its CG gate from the park
level to the on level. The CS current of each mode is set by mirror legs that
the enables switch, so the mode changes gm and headroom together while the CS
device stays the same.

Every value below comes from ``src/ascstack/design/bias.py`` and is written
into ``build/spice/drive.spice`` by::

    .venv/bin/ascstack block drive --cells 1,2,4 --modes low=101,mid=110,full=111

The same command renders the benches into ``build/benches/``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - RF input, through 2 pF of ``cap_cmim`` to the CS gates
   * - OUTP, OUTN
     - output
     - drains of the cell arrays, fed through the off-tile chokes
   * - LOADP, LOADN
     - output
     - far plate of the on-tile 1.5 pF series capacitor of the output match
   * - EN1, EN2, EN4
     - input
     - cell enables, 0 V or VDD, divided on the tile before any gate
   * - VDD
     - supply
     - 3.3 V nominal, 3.0 V to 3.6 V
   * - VSS
     - supply
     - ground and substrate

Modes
-----

A mode is a named enable code, read as EN4 EN2 EN1. The tile knows the mode
names ``full``, ``mid`` and ``low``. An unknown name, a missing one, a code
with the wrong number of bits or other characters than 0 and 1, a code that
enables nothing and two modes with one code are refused, and nothing is
written.

.. list-table::
   :header-rows: 1

   * - Mode
     - Code
     - CG units on
     - CS current per side, sized (mA)
   * - full
     - 111
     - 7
     - 22.0
   * - mid
     - 110
     - 6
     - 19.4
   * - low
     - 101
     - 5
     - 18.5

The low mode draws 84 % of the full-mode CS current and the mid mode 88 %.
Low mode also takes its own, lower CG on level and park level from the level
ladder (see Bias), which brings its CS knee, and so its OCP1dB, about 4 dB
under full mode's. S21 falls with the current, since gm goes with about its
root, with fewer CG units on and with the lower on level. The codes, the
currents and the on levels were chosen by the large-signal study
(``study/large_signal``), and Large signal below gives what they do.

Bias
----

**Reference.** A constant-gm loop (``drive_reference``) sets one current,
I_REF. It is the loop of the start-up study (``study/startup``): an
``sg13_hv_pmos`` mirror of 32/1 um over ``sg13_hv_nmos`` devices of 12/1 um
and 48/1 um, with 1772 ohm of ``rppd`` (2 x 13.4 um) in the source of the wide
one. The square law gives 119 uA, and the study's operating point gave
94.9 uA, which is the I_REF that the sizing uses. The start-up branch
(``drive_startup``) pulls VP down and charges VN while the loop is dead and
turns off once VN is up.

**Mode legs.** NMOS legs on VN copy I_REF into a PMOS mirror (160/1 um). A
base leg is always on, and each enable that changes between the modes gets a
leg of its own, switched by an NMOS in its source whose gate is the divided
enable. For the mode table above the legs are 2.98, 0.50 and 0.66 times
I_REF (base, EN1, EN2). EN4 is on in every mode and has no leg. The sizing
solves the legs from the codes and refuses codes that would need a negative
leg. In full mode the mirror hands 393 uA to the CS bias diode and the same
to the replica.

**CS bias.** The bias diode is one CS finger (10/0.6 um), so the array's CS
of 560 um per side runs at 56 times its current. It is bypassed by 1 pF and
feeds each CS gate through 1 kohm of ``rppd``, which is also the input
shunt that the low-Q input match takes.

**Replica and levels.** The on level of full and mid mode is the gate
(``vrep``) of a diode-connected CG replica (14/0.6 um, the CG unit's current
density in full mode) that sits on two diode-connected CS fingers in
parallel. Those run at half the array's CS density, so the replica's mid node
sits about a third of an overdrive under the CS gate, and the array's mid
node follows it. A level ladder of ``rppd`` (140 kohm, 0.5 um wide) hangs
across the replica's CG from ``vrep`` down to its mid node, so each tap is a
fixed share of the replica CG's gate-source voltage, which tracks the CS
knee over process and temperature:

.. list-table::
   :header-rows: 1

   * - Tap
     - Share of vrep - vmid_replica
     - Segment above it
     - Serves
   * - ``von_low``
     - 0.18 under ``vrep``
     - 25.2 kohm (0.5 x 49.35 um)
     - on level, low mode
   * - ``vpark_rest``
     - 0.32 over ``vmid_replica``
     - 70.0 kohm (0.5 x 137.57 um)
     - park level, mid mode
   * - ``vpark_low``
     - 0.14 over ``vmid_replica``
     - 25.2 kohm (0.5 x 49.35 um), with 19.6 kohm (0.5 x 38.32 um) under it
     - park level, low mode

EN2 is off in low mode alone, so its inverted enable (``en2_b``) and a
second rail inverter (``en2_bb``) select the levels. Two PMOS switches
(2/0.5 um, well on ``vrep``) hand ``vrep`` or ``von_low`` to the on level
``von``, and two NMOS switches (2/0.6 um) hand ``vpark_rest`` or
``vpark_low`` to the park level ``vpark``. The sizing finds the enable that
singles out low mode from the codes and refuses codes that have none. The
park level moves with low mode's lower mid node, so a parked CG sits at about
0.3 of the replica CG's gate-source voltage in every mode, under its
threshold. ``tests/test_drive_levels.py`` runs the op bench at the three
corners and the six crossings of the operating range and holds every tap at
its share within 0.01.

**Enables and switches.** Each enable is divided by 15 kohm over 35 kohm of
``rppd`` (0.70), so an enable at 3.6 V reaches a gate at 2.52 V and one at
3.0 V at 2.10 V. An inverter per enable runs from the internal rail VR, three
diode-connected NMOS (80/1 um) on one reference current, which gave 2.56 V to
3.09 V over tt, ss and ff from -40 C to 85 C at 3.0 V and 3.6 V in a scratch
run of the rail alone. Each CG gate has a PMOS switch to the on level, with
its well on the on level, and an NMOS switch to the park level, both driven by
the inverted enable, and a 0.5 pF bypass to VSS.

**Capacitors.** Every capacitor is ``cap_cmim``. Units of 25.8 x 25.8 um
(1.0 pF) make 2 pF of input coupling per side, 1 pF on the bias node and 8 pF
across the supply. Each of the six CG gates has 0.5 pF (18.205 x 18.205 um).
The series capacitors of the output match are 48.79 x 48.79 um (3.58 pF),
as the match sizing gives them for the 51 ohm drain load.

Power-up
--------

Zero current is a stable state of a constant-gm loop, and a bare loop often
starts in a supply ramp anyway through coupling, so the ``power_up`` bench
(``build/benches/drive_power_up.sp``) runs two cases in one deck. In the first,
VDD rises from 0 V in 10 us with every node discharged. In the second, VDD is
already up and the loop is held dead by ``.ic`` (VP at VDD, VN and the
resistor's top at 0 V) and then released. Each case runs 20 us after the edge
or the release. The reference current is read as the voltage across the
loop's ``rppd`` over its resistance at the run's corner and temperature, and
the row of our own ``power_up`` holds the lesser end current over I_REF
between 0.95 and 1.05.

.. list-table:: Power-up, ``signoff run signoff/drive.toml``, schematic
   :header-rows: 1

   * - Corner
     - Ramp end (uA)
     - Held end (uA)
     - Ratio
     - t90 after release (ns)
     - Start-up current (uA)
   * - typ
     - 94.924
     - 94.924
     - 1.0003
     - 0.53
     - 0.95
   * - slow
     - 95.096
     - 95.096
     - 1.0021
     - 1.19
     - 0.47
   * - fast
     - 95.588
     - 95.588
     - 1.0072
     - 0.26
     - 1.83

In the ramp the reference passes 90 % of I_REF about 4 us before the edge
ends, with VDD near 2 V. The planted fault ``startup_removed``
(``tests/faults/startup_removed.patch``) deletes the start-up instance, and
signoff's faults check sees the row fail at all three corners: the held case
stays dead (0.8 pA to 13 pA after 20 us), while the ramp still starts the bare
loop at every corner, which is the reason for the second case. The held case
must not run much longer, because the bare loop leaves the dead state by
leakage after 1.3 ms to 4.6 ms (study/startup).

Operating point
---------------

The ``op`` bench (``build/benches/drive_op.sp``) runs at the three corners in
``signoff run signoff/drive.toml``, on the schematic until the layout exists,
and the tables below come from that run. The bench steps the
modes with ``alter`` on the enable sources' DC values and no ``reset``,
prints the enable voltages of every mode, and feeds each drain through the
modelled choke and output shunt inductor (see Match and inductors), with a
0 V meter in each feed for the CS current. The power-up bench has the same
feeds without the meters.

.. list-table:: Operating point per side, schematic
   :header-rows: 1

   * - Corner
     - Mode
     - CS (mA)
     - Supply (mA)
     - Mid (V)
     - On (V)
     - Park (V)
     - Parked fraction
   * - typ
     - full
     - 22.22
     - 45.95
     - 0.980
     - 2.341
     - 1.423
     - 0
   * - typ
     - mid
     - 19.63
     - 40.63
     - 0.929
     - 2.288
     - 1.404
     - 3.7e-08
   * - typ
     - low
     - 17.69
     - 36.65
     - 0.877
     - 2.246
     - 1.389
     - 3.8e-07
   * - slow
     - full
     - 21.47
     - 44.39
     - 1.021
     - 2.486
     - 1.520
     - 0
   * - slow
     - mid
     - 19.00
     - 39.31
     - 0.965
     - 2.428
     - 1.499
     - 4.5e-07
   * - slow
     - low
     - 17.21
     - 35.64
     - 0.906
     - 2.384
     - 1.484
     - 4.3e-06
   * - fast
     - full
     - 23.30
     - 48.17
     - 0.935
     - 2.195
     - 1.329
     - 0
   * - fast
     - mid
     - 20.55
     - 42.52
     - 0.891
     - 2.149
     - 1.313
     - 8.4e-10
   * - fast
     - low
     - 18.43
     - 38.17
     - 0.845
     - 2.111
     - 1.299
     - 1.0e-08

The row of our own ``parked_fraction`` (at most 0.01) holds the greatest
fraction over the modes and both sides. It is met at every corner, with
4.3e-06 at slow in low mode.

DC terminal voltages
--------------------

The op bench writes every node voltage of each mode (``terminals_<mode>.raw``
in its run folder), and its post step, ``python3 -m ascstack.sim.terminals``,
walks the netlist down from ``Xdut`` to every hv device and prints the
greatest magnitude of Vgs, Vgd, Vgb and Vds over the modes. The row of our own
``dc_terminal_max`` (at most 3.3 V) holds the greatest of the four. At fast,
3.6 V, it is what holds the enable dividers and the internal rail.

.. list-table:: Greatest DC terminal voltage, same command
   :header-rows: 1

   * - Corner
     - Volts
     - Set by
   * - typ
     - 2.827
     - gate-source of the PMOS of the EN1 inverter, gate at 0 V and source on the rail
   * - slow
     - 2.813
     - the same device
   * - fast
     - 2.878
     - drain-source of the start-up load, drain at 0.72 V and source at 3.6 V

The 269 hv devices include every array finger. The ``cap_cmim`` and ``rppd``
instances are not MOS devices and carry no rating in the row.

Match and inductors
-------------------

The inductors are not drawn. They live in the testbenches, outside the tile,
as the lumped model of ``src/ascstack/design/inductor.py``: L from the
modified Wheeler formula for a square TopMetal2 spiral (Mohan et al., "Simple
accurate expressions for planar spiral inductances", IEEE Journal of
Solid-State Circuits, 1999), a series R from Q = 15 at 2.45 GHz, and a stated
capacitance from each end to the substrate. Each end capacitance is half the
spiral's TopMetal2 area at 3.1 aF/um2 with half again for fringe, rounded up
to 10 fF. Because the series R also carries the drain's DC current, the model
overstates the DC drop: in full mode at typ the choke alone would drop 0.22 V,
and with the shunt inductor in parallel to VDD the drop is 0.071 V.

Each side has a high-pass L-match at the drain: the on-tile series
``cap_cmim`` from OUTP to LOADP and an off-tile shunt inductor from OUTP to
VDD, sized with sympy (``src/ascstack/design/match.py``) for the drain's own
admittance and the choke, so that the drain sees 80 ohm (design review DR-9).
The input has an off-tile shunt inductor at the source and a series inductor
to INP, sized for the admittance at the pin. Both admittances are inputs to
the sizing and come from the ``admittance`` bench at typ in full mode
(``signoff sim signoff/drive.toml admittance --schematic --corner typ``).
The tables below are printed by ``.venv/bin/python -m ascstack.design.match``.

.. list-table:: Inductors, per side
   :header-rows: 1

   * - Name
     - Role
     - Turns
     - Outer (um)
     - Width (um)
     - Space (um)
     - L (nH)
     - Q
     - R (ohm)
     - End C (fF)
   * - ``choke``
     - drain feed, OUTP to VDD
     - 6
     - 288.2
     - 10
     - 5
     - 10.003
     - 15
     - 10.27
     - 120
   * - ``lshunt``
     - output match, OUTP to VDD
     - 4.5
     - 225.6
     - 10
     - 5
     - 4.729
     - 15
     - 4.85
     - 70
   * - ``linshunt``
     - input match, source to VSS
     - 3
     - 146.2
     - 10
     - 5
     - 1.381
     - 15
     - 1.42
     - 30
   * - ``linseries``
     - input match, source to INP
     - 4
     - 192.7
     - 10
     - 5
     - 3.087
     - 15
     - 3.17
     - 60

.. list-table:: Match values, per side
   :header-rows: 1

   * - Value
     - At 2.45 GHz, typ, full mode
   * - drain admittance (input)
     - 0.83 + j7.22 mS
   * - pin admittance (input)
     - 0.89 + j13.98 mS
   * - series C, OUTP to LOADP
     - 1.342 pF
   * - series C as one cap_cmim
     - 29.860 x 29.860 um, 1.342 pF
   * - output shunt L, solved
     - 4.729 nH
   * - input shunt L, solved
     - 1.380 nH
   * - input series L, solved
     - 3.087 nH
   * - impedance at the drain, fitted spirals
     - 80.00 ohm at +0.01 deg
   * - impedance at the source, fitted spirals
     - 49.96 ohm at -0.10 deg
   * - output network loss, drain to load
     - 0.53 dB
   * - input network loss, source to pin
     - 3.27 dB

The input network loses 3.27 dB at Q = 15, because the pin's real part is only
4.6 ohm, close to the series inductor's own 3.2 ohm. The 1 kohm gate
resistor keeps the gain, and S21 still clears its row, so the input is left
at a Q near 15 for now. The series capacitor is sized at cap_typ only, and the
match is not re-sized at the other corners.

S-parameters
------------

The ``sp`` bench (``build/benches/drive_sp.sp``) sweeps 0.1 GHz to 10 GHz in
50 MHz steps, so 2.45 GHz is a sweep point. Both ports are 100 ohm
differential, through ideal baluns in the testbench, with the chokes, the
shunt inductors and the input inductors of the tables above and no series
capacitor of the bench's own. The modes are stepped with ``alter`` on the
enable sources' DC values and no ``reset``, and the bench prints its figures
only when every mode's enable code differed from the one before. mu is the
Edwards-Sinsky factor, computed over the sweep in the control script and kept
at full precision in ngspice's const plot. The figures come from
``signoff run signoff/drive.toml`` on the schematic.

.. list-table:: S21, S11 and S22 at 2.45 GHz (dB), schematic
   :header-rows: 1

   * - Corner
     - full
     - mid
     - low
     - Spread
     - mu_min
   * - typ
     - 15.82 / -18.8 / -5.0
     - 14.95 / -17.5 / -5.2
     - 14.30 / -17.1 / -5.1
     - 1.52
     - 1.00024
   * - slow
     - 14.09 / -16.4 / -4.6
     - 13.24 / -15.6 / -4.8
     - 12.55 / -15.2 / -4.7
     - 1.54
     - 1.00029
   * - fast
     - 17.67 / -23.1 / -5.5
     - 16.79 / -20.9 / -5.9
     - 16.16 / -20.6 / -5.8
     - 1.51
     - 1.00019

Over the 40 mismatch samples at typ (seeds 1 to 40, every mode of a sample on
the same draw) the spread lies between 1.492 dB and 1.554 dB, and the least
S21 between 13.98 dB and 14.56 dB. The rows ``s21_min`` (at least 10 dB),
``s21_spread`` and ``s21_spread_mismatch`` (at most 2 dB) and ``mu_min``
(at least 1) are met on the schematic at every corner.

mu is least at the 0.1 GHz end of the sweep in every mode and corner, where
the match inductors are nearly lossless shorts and the two-port approaches a
lossless network, for which mu is exactly 1. The margin there is 2e-4, which
comes from the inductors' series R, not from the tile.

The low mode draws 78 % of the full-mode current. At 70 % a scratch run put
the spread at 2.0 dB, on the row, so the low mode was raised and the DC saving
fell to about 22 %, under the 30 % of the stretch row ``dc_saving``.

Characterisation runs
~~~~~~~~~~~~~~~~~~~~~

``ascstack sim drive`` runs the same benches on our side to show figures over
the corners and mismatch, without judging them. Each bench runs once at every
corner of ``signoff/drive.limits.toml`` without mismatch and, with ``--mc N``,
N more times at typ with the kit's mismatch sections and seeds 1 to N.
``taskset -c 0,1 .venv/bin/ascstack sim drive --bench sp --corners
typ,slow,fast --mc 40`` made 43 runs in 53 s and gave the same sp figures as
the signoff run above. The plot below is ``build/sim/plots/sp_typ.png`` of
that run, kept as ``doc/figures/drive_sp_typ.png``.

.. image:: figures/drive_sp_typ.png
   :alt: S21, S11 and S22 per mode against frequency at typ, and mu below

The reference current hardly moves between corners (94.92, 95.10 and
95.59 uA at typ, slow and fast), because in the constant-gm loop the fall of
k' and the rise of the rppd's resistance at slow offset each other. The square
law with k' fitted at each corner predicts 13 % more at slow than at typ, so
that hand model does not carry across corners, and ``tests/test_sim.py`` keeps
that comparison as a listed miss. The on level (2.34, 2.49 and 2.20 V) and the
full-mode CS current (22.2, 21.5 and 23.3 mA) are what show that each run got
its own corner. Over 40 samples at typ the power-up ratio runs from 0.948 to
1.050 (``ascstack sim drive --bench sp,op,power_up --corners typ,slow,fast
--mc 40``), because the mismatch moves the reference's own current against
the fixed sizing value. The ``power_up`` row is held without samples, and a
row that compares the end current with the same run's operating point would
stand up to mismatch better.

Cross-checks, all in ``tests/``:

- mu against Rollett's K and the magnitude of delta on the same data at every frequency, and
  against the transistor-stability example of Pozar, "Microwave Engineering"
  (amplifier design chapter), in ``test_sparams.py``.
- The bench's ``.sp`` S21 at 2.45 GHz in full mode against a two-port that
  scikit-rf builds from two independent ``.ac`` runs of the same circuit, in
  ``test_sp_bench.py``. They agree to 7e-7 dB and 6e-7 degree.
- A mismatch sample keeps its draw across the modes under signoff's seeding
  (``.option seed=N`` with the mismatch sections), shown on the threshold
  shift of one CS finger, equal over the modes and different between seeds 1
  and 2, in ``test_sp_bench.py``.
- The CS gate capacitance per side, from an ``.ac`` run, against a Miller
  estimate from the operating point: 1.667, 1.672 and 1.676 pF measured
  against 1.610, 1.617 and 1.630 pF estimated in full, mid and low mode
  (design review DR-5), in ``test_input_capacitance.py``. The change from full
  to low is 0.5 %, so the input match does not detune between the modes.

Compression
-----------

The ``pcomp`` bench drives the tile from a 100 ohm differential source
through the ideal balun and the input match, with the chokes, the output
shunt inductors and a 100 ohm differential load exactly as in the sp bench.
The tone at 2.45 GHz steps through 12 levels of available power, from
-24 dBm to +4 dBm, 1 dB apart around compression and coarser below it. Each
level is held for 14 periods at 48 points per period, and the first 6 are
dropped. One ``.tran`` runs per mode, and the modes are stepped with
``alter`` on the enables, so a mismatch sample keeps its draw. Each mode's
waveforms go to ``pcomp_<mode>.raw`` and the post step
(``python3 -m ascstack.sim.pcomp``) takes the fundamental of the source and
of the load by DFT over the last 8 periods of each level. It reads the
enables of each file at t = 0 and refuses a file whose code is not the
mode's.

The gain is the output power over the available input power, and OCP1dB is
the output power where it has fallen 1 dB below the lowest level's gain,
interpolated between levels. PAE uses the available input power and the
supply power averaged over the same periods, and the quiescent power is read
at the operating point with no drive. The figures below come from
``taskset -c 0,1 signoff run signoff/drive.toml`` on the schematic, and
``ascstack sim drive --bench pcomp,stress --corners typ,slow,fast`` gave the
same values.

.. list-table:: Compression per mode, schematic
   :header-rows: 1

   * - Corner
     - Mode
     - Gain (dB)
     - OCP1dB (dBm)
     - Input at OCP1dB (dBm)
     - PAE (%)
     - Quiescent (mW)
   * - typ
     - full
     - 15.79
     - 14.22
     - -0.57
     - 15.84
     - 151.6
   * - typ
     - mid
     - 14.93
     - 13.02
     - -0.91
     - 13.48
     - 134.1
   * - typ
     - low
     - 14.27
     - 11.90
     - -1.37
     - 11.49
     - 120.9
   * - slow
     - full
     - 14.07
     - 13.15
     - 0.08
     - 14.04
     - 133.2
   * - slow
     - mid
     - 13.21
     - 11.99
     - -0.22
     - 11.97
     - 117.9
   * - slow
     - low
     - 12.53
     - 10.86
     - -0.67
     - 10.11
     - 106.9
   * - fast
     - full
     - 17.65
     - 15.27
     - -1.38
     - 17.60
     - 173.4
   * - fast
     - mid
     - 16.77
     - 14.07
     - -1.70
     - 15.05
     - 153.1
   * - fast
     - low
     - 16.13
     - 13.08
     - -2.05
     - 13.28
     - 137.4

``ocp1db_full`` (at least 12 dBm) is met at every corner, with 13.15 dBm at
slow. The span from full to low mode is 2.32, 2.29 and 2.19 dB at typ, slow
and fast, about half of the 4 dB that ``ocp1db_span`` asks for. The stretch
rows miss as well: PAE in full mode is 14.04 % at slow against 15 %, and the
DC saving of low mode is 19.7 % to 20.8 % against 30 %. The large-signal study
(``study/large_signal``) is where the load line, the codes, the currents and
the on levels are chosen to close the span. Mismatch moves these figures
little: over three samples at typ (``ascstack sim drive --bench pcomp
--corners typ --mc 3``, seeds 1 to 3) the span ran from 2.27 to 2.34 dB and
full-mode OCP1dB from 14.21 to 14.51 dBm.

The plot is ``build/sim/plots/pcomp_typ.png`` of that ``ascstack sim`` run,
kept as ``doc/figures/drive_pcomp_typ.png``.

.. image:: figures/drive_pcomp_typ.png
   :alt: gain, PAE and supply power against output power per mode at typ

The waveforms of the stress bench at each mode's OCP1dB drive show the CS
knee setting compression at every corner. At the current peak the mid node
falls to 0.58, 0.64 and 0.52 V (full mode at typ, slow and fast) while the CS
gate rises to 1.60, 1.74 and 1.45 V. With the CS threshold at 0.64, 0.65 and
0.61 V, and the saturation voltage that the operating point gives at about
0.7 times the overdrive, the CS needs about 0.68, 0.77 and 0.59 V there, so
it is in triode at the peak. The CG keeps at least 1.0 V across it against
about 0.5 V that it needs, and the CS gate never falls below 0.84 V, well
above its threshold, so neither the CG knee nor current cutoff is reached.
This is why a narrower CG, which needs more gate-source voltage at the peak
and so pulls the mid node down, compresses earlier (see the halved-CG fault
below).

Cross-checks of the compression figures, all in ``tests/``:

- A behavioural cubic with the tile's ports, driven through the bench's own
  template, balun and 100 ohm load, gives the closed-form gain 20 log(a1/2),
  1 dB input level and OCP1dB within 0.025 dB in two modes
  (``test_pcomp.py``). A factor of 2 in power would be 3 dB off.
- The gain at the lowest level against the sp bench's S21 at 2.45 GHz, per
  mode at typ, slow and fast, within 0.3 dB (``test_pcomp_bench.py``). The
  two tables above and in S-parameters agree within 0.03 dB.
- A transient at exactly the interpolated full-mode OCP1dB drive at typ reads
  1 dB of compression within 0.2 dB, its supply power agrees with ngspice's
  own average of the supply current within 0.5 %, and its output power with
  the load's rms voltage within 0.2 dB (``test_pcomp_bench.py``).

Peak terminal voltages
----------------------

The ``stress`` bench finds each mode's OCP1dB drive with the same stepped
sweep and then runs one transient of 16 periods at exactly that drive, at
96 points per period, and takes the peaks over the last 8. For this
transient only, each choke and output shunt inductor is fed from VDD plus
their DC current times their parallel series R, set again from each mode's
own operating point, so that the drains rest at VDD. The post step
(``python3 -m ascstack.sim.stress``) reads the hv devices and their nets
from ngspice's own expanded listing of the deck, so the same bench serves an
extracted netlist. It refuses a drain that rests more than 10 mV from VDD, a
drive more than 0.05 dB from the sweep's OCP1dB, a device under its rated
length and any listing line or net that it cannot read. It prints the peak
of every terminal pair of the 269 hv devices and writes them per device and
mode to ``stress_peaks.csv``.

.. list-table:: Peak terminal voltages (V) at each mode's OCP1dB drive, schematic, same signoff run
   :header-rows: 1

   * - Corner
     - Mode
     - Vgs
     - Vgd
     - Vgb
     - Vds
   * - typ
     - full
     - 2.349
     - 2.628
     - 2.827
     - 3.444
   * - typ
     - mid
     - 2.827
     - 3.199
     - 2.828
     - 3.296
   * - typ
     - low
     - 2.827
     - 3.010
     - 2.830
     - 3.201
   * - slow
     - full
     - 2.487
     - 2.737
     - 2.810
     - 2.870
   * - slow
     - mid
     - 2.813
     - 2.813
     - 2.814
     - 2.814
   * - slow
     - low
     - 2.813
     - 2.815
     - 2.815
     - 2.815
   * - fast
     - full
     - 2.639
     - 3.132
     - 2.738
     - 4.080
   * - fast
     - mid
     - 2.738
     - 3.840
     - 2.739
     - 3.889
   * - fast
     - low
     - 2.738
     - 3.628
     - 2.741
     - 3.776

The CG devices set every Vds peak (drain at OUTP, source at the mid node) and
every Vgd peak above 3 V, where the parked cell's CG is the worst in mid and
low mode. The gate-source and gate-bulk peaks of about 2.8 V come from the
switch logic (the PMOS of the EN2 inverter, whose gate sees the divided
enable against the internal rail, and the NMOS of the EN2 switch), and they
hardly move with the drive. Where a mode's peaks all read about 2.81 V at slow, the switch
logic sets them too. ``stress_vgs`` and ``stress_vgb`` are met at every
corner. ``stress_vds`` misses at typ (3.444 V in full mode) and at fast
(4.080 V), and ``stress_vgd`` misses at fast (3.840 V, the parked CG1 gate in
mid mode). The drain-bulk peak, which holds no row, reaches 4.87, 4.32 and
5.47 V, and the source-bulk peak 1.70 V at the internal rail. The least drawn
length is 0.5 um, on the PMOS of the enable inverters, exactly their rated
length.

The parked cells carry 37.3 and 21.4 uA at typ (low and mid mode), 72.1 and
32.1 uA at slow and 18.9 and 17.0 uA at fast, averaged over the drive's
periods, against a CS current near 20 mA. The figure comes from the parked
CG devices' own current vectors, which only the schematic has (see
``signoff/pending``).

The plot is ``build/sim/plots/stress_fast_full_p.png`` of the same
``ascstack sim`` run, kept as ``doc/figures/drive_stress_fast.png``. The CG
gates swing about 0.34 V in phase with the drain through their bypass, and
the drain peak of 5.47 V against a mid node of 1.39 V at the same instant
gives the 4.08 V of ``stress_vds``.

.. image:: figures/drive_stress_fast.png
   :alt: drain, mid node and CG gates of side P at fast, full mode, at OCP1dB

``tests/test_stress.py`` holds the post step to a one-device deck whose six
peaks are known in closed form, within 5 mV (it reads them within 0.2 mV),
and ``tests/test_stress_bench.py`` holds the full-mode CG Vds peak at typ to
the drain minus the mid node read from a pcomp run at the same drive, within
10 mV once the feed drop of the pcomp bench is added back.

The halved-CG fault
-------------------

The planted fault ``halve_cg_largest`` (``tests/faults/halve_cg_largest.patch``)
draws every CG finger of the 4-unit cell at half its width, so full mode runs
on 5 CG units' worth and low mode on 3. Each narrower CG needs more
gate-source voltage at the current peak, which pulls the mid node onto the CS
knee sooner. The fault is entered against ``stress_vds``, because the span
grows under it. The pcomp rows below come from ``ascstack sim drive --bench
pcomp --corners typ,slow,fast`` run in a copy of the project with the patch
applied (``patch -p1``), and the CG peak from signoff's own fault run in
``taskset -c 0,1 signoff run signoff/drive.toml``.

.. list-table:: Change under the fault, faulty copy minus the schematic
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Plan's estimate
   * - ``ocp1db_span_db``
     - +0.84 (3.16)
     - +0.76 (3.05)
     - +0.76 (2.95)
     - about +0.5
   * - ``ocp1db_full_dbm``
     - -0.57 (13.65)
     - -0.74 (12.41)
     - -0.32 (14.95)
     - about -0.85
   * - low-mode OCP1dB (dBm)
     - -1.41 (10.49)
     - -1.50 (9.36)
     - -1.08 (12.00)
     - about -1.4
   * - full-mode CG ``vds_peak_v``
     - +0.034 (3.478)
     - +0.027 (2.897)
     - +0.062 (4.142)
     - about +0.010

The span grows, as the plan expects, so it cannot catch the fault. The CG
peak rises by 27 to 62 mV, three to six times the plan's n Vt ln(7/5). The
estimate takes only the CG's gate-source shift at the current peak, but the
Vds peak comes at the drain's crest, where the mid node follows the CG gate.
With half the gate-drain capacitance the CG4 gate swings less through its
bypass (its crest is 2.41 V against 2.53 V at fast), so the mid node's crest
falls from 1.41 V to 1.30 V while the drain's falls only from 5.47 V to
5.41 V. ``stress_vds`` already fails on the schematic at typ
and fast, so signoff's faults check reports that the row can catch nothing,
and the fault stands in ``signoff/pending`` under its own name until the row
passes on the good design.

Parked gates and the drain peak
-------------------------------

A parked CG gate is the lowest gate on the shared drain, so it sees the
largest gate-drain voltage of the stack. The op bench prints, for every mode
that parks a cell, the margin 3.3 V - (expected drain peak - park level). The
expected peak is VDD plus the swing that the planned drain load of 80 ohm per
side (design review DR-9) takes from the mode's CS current, or the swing down
to the CG's knee (mid node plus 0.3 V) where that is less.

.. list-table:: Park margin, same run
   :header-rows: 1

   * - Corner
     - Mode
     - Expected peak (V)
     - Margin (V)
   * - typ
     - mid
     - 4.870
     - -0.166
   * - typ
     - low
     - 4.715
     - -0.026
   * - slow
     - mid
     - 4.520
     - 0.280
   * - slow
     - low
     - 4.377
     - 0.407
   * - fast
     - mid
     - 5.244
     - -0.631
   * - fast
     - low
     - 5.074
     - -0.475

The estimate is negative at typ and at fast in both parking modes. The
stress bench measures the parked gate-drain peak at each mode's OCP1dB drive
(``<mode>_parked_vgd_peak_v``): 3.199 and 3.010 V at typ (mid and low mode),
2.609 and 2.451 V at slow, and 3.840 and 3.628 V at fast. At OCP1dB the
drain peaks lower than the estimate takes (4.66 V against 4.87 V at typ in mid
mode), and the parked gate rises about 0.07 V with it through its bypass, so
the estimate was pessimistic at typ, where both modes hold 3.3 V. The misses
at fast stand under
``stress_vgd`` in ``signoff/pending``. The fix that the plan keeps for this
case, a parked gate that follows the drain at RF through a small capacitor to
the mid node, is weighed in the large-signal study.
