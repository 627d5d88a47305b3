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
     - far plate of the on-tile 3.14 pF series capacitor of the output match, with a 3 kohm
       ``rppd`` to VSS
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
The series capacitors of the output match are 45.725 x 45.725 um (3.14 pF),
as the match sizing gives them for the 51 ohm drain load and the load shunt.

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
     - 22.64
     - 46.79
     - 1.097
     - 2.486
     - 1.537
     - 0
   * - typ
     - mid
     - 20.02
     - 41.41
     - 1.039
     - 2.425
     - 1.499
     - 1.1e-08
   * - typ
     - low
     - 18.80
     - 38.93
     - 0.793
     - 2.163
     - 1.245
     - 9.5e-08
   * - slow
     - full
     - 22.00
     - 45.44
     - 1.144
     - 2.643
     - 1.629
     - 0
   * - slow
     - mid
     - 19.51
     - 40.33
     - 1.086
     - 2.583
     - 1.593
     - 1.0e-07
   * - slow
     - low
     - 18.29
     - 37.86
     - 0.824
     - 2.304
     - 1.321
     - 8.1e-07
   * - fast
     - full
     - 23.56
     - 48.68
     - 1.036
     - 2.318
     - 1.436
     - 0
   * - fast
     - mid
     - 20.79
     - 42.98
     - 0.985
     - 2.264
     - 1.404
     - 3.3e-10
   * - fast
     - low
     - 19.57
     - 40.51
     - 0.758
     - 2.022
     - 1.168
     - 3.3e-09

The row of our own ``parked_fraction`` (at most 0.01) holds the greatest
fraction over the modes and both sides. It is met at every corner, with
8.1e-07 at slow in low mode. Low mode's on level sits 0.26 to 0.34 V under
full mode's and its park level 0.27 to 0.31 V lower, so its mid node is
0.26 to 0.32 V lower. The op bench also prints each mode's mid node over the
PSP model's saturation voltage of one CS finger (``<mode>_cs_headroom_v``):
0.36, 0.34 and 0.38 V in low mode at typ, slow and fast and about 0.6 V in
the others, so the small-signal point of every mode has its CS in saturation.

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

The 272 hv devices include every array finger. The ``cap_cmim`` and ``rppd``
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
admittance and the choke, so that the drain sees the 51 ohm that the
large-signal study chose. A 3 kohm ``rppd`` (2 x 22.945 um) from each load pin
to VSS sits across the load, so the output match is sized for 50 ohm in
parallel with 3 kohm and the drain keeps its 51 ohm. The shunt is there for
mu at low frequency (see S-parameters). The input has an off-tile shunt
inductor at the source and a series inductor to INP, sized for the
admittance at the pin. Both admittances are inputs to the sizing and come
from the ``admittance`` bench at typ in full mode (``ascstack sim drive
--bench admittance --corners typ --load-shunt none``, since the output match
counts the shunt with the load). The bench gives INP a 1 Tohm path to ground,
because without it the operating point failed and left the drain at 0 V. The
tables below are printed by ``.venv/bin/python -m ascstack.design.match``.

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
     - 5
     - 241.4
     - 10
     - 5
     - 5.935
     - 15
     - 6.09
     - 70
   * - ``linshunt``
     - input match, source to VSS
     - 3
     - 147.1
     - 10
     - 5
     - 1.398
     - 15
     - 1.43
     - 30
   * - ``linseries``
     - input match, source to INP
     - 4
     - 191.4
     - 10
     - 5
     - 3.043
     - 15
     - 3.12
     - 60

.. list-table:: Match values, per side
   :header-rows: 1

   * - Value
     - At 2.45 GHz, typ, full mode
   * - drain admittance (input)
     - 1.17 + j7.18 mS
   * - pin admittance (input)
     - 0.957 + j14.090 mS
   * - series C, OUTP to LOADP
     - 3.144 pF
   * - series C as one cap_cmim
     - 45.725 x 45.725 um, 3.143 pF
   * - output shunt L, solved
     - 5.934 nH
   * - input shunt L, solved
     - 1.398 nH
   * - input series L, solved
     - 3.042 nH
   * - impedance at the drain, fitted spirals
     - 51.00 ohm at -0.00 deg
   * - impedance at the source, fitted spirals
     - 49.94 ohm at -0.13 deg
   * - output network loss, drain to load
     - 0.28 dB
   * - input network loss, source to pin
     - 3.13 dB
   * - input transfer loss, available power to pin
     - 3.128 dB
   * - least transfer loss of any two Q-15 inductors
     - 3.110 dB at 1.477 nH shunt, 3.049 nH series

The input network loses 3.13 dB at Q = 15, because the pin's own Q (about 15)
is as high as the spirals'. The least that any pair of Q-15 spirals can give
for this pin, matched or not, is 3.110 dB, so the match is within 0.02 dB of
what the inductor model allows in this topology. The input stage study
(``study/input_stage``) found 1 dB more S21 from a 10 kohm gate feed and four
coupling units, but full mode gained 0.13 dB more than low mode, which the
spread at slow cannot carry, so the input keeps its 1 kohm feed and two units
(see Large signal). The series capacitor is sized at cap_typ only, and the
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
     - 13.97 / -19.5 / -3.8
     - 13.04 / -17.8 / -4.0
     - 12.17 / -16.1 / -4.0
     - 1.798
     - 1.035
   * - slow
     - 12.45 / -16.8 / -3.7
     - 11.53 / -15.7 / -3.9
     - 10.51 / -14.2 / -3.8
     - 1.945
     - 1.032
   * - fast
     - 15.59 / -25.3 / -3.9
     - 14.66 / -21.9 / -4.1
     - 13.94 / -19.7 / -4.2
     - 1.645
     - 1.039

Over the 40 mismatch samples at typ (seeds 1 to 40, every mode of a sample on
the same draw) the spread lies between 1.764 dB and 1.831 dB. The rows
``s21_min`` (at least 10 dB), ``s21_spread`` and ``s21_spread_mismatch`` (at
most 2 dB) and ``mu_min`` (at least 1) are met on the schematic at every
corner. The spread at slow, 1.945 dB, is the row with the least margin.

mu is least at the 0.1 GHz end of the sweep in every mode and corner. There
the chokes and the shunt inductor short the drain and the series capacitor
leaves the load port nearly lossless, and with S12 S21 near -190 dB mu is
1/|S22|. Before the load shunt it was 1.002, and no loss at the gate or the
drain could move it. The 3 kohm shunt at each load pin gives |S22| = 0.968
and mu = 1.03 there for 0.08 dB of S21 at 2.45 GHz (``study/input_stage``).
The 40 samples move mu by 0.0002 only, since passive parts set it.

In one mismatch sample (seed 23 at typ) ngspice's direct Newton step settled
on a false operating point in low mode, with a CS gate at -1e17 V and 10 A of
supply current, and gave a spread of 59 dB. The bench now asks for gmin
stepping (``.option noopiter``), which finds the true point, and it prints no
figure if any mode draws under 1 mA or over 500 mA of supply current.
``tests/test_sp_false_point.py`` holds that stop just inside and just past
both bounds.

Characterisation runs
~~~~~~~~~~~~~~~~~~~~~

``ascstack sim drive`` runs the same benches on our side to show figures over
the corners and mismatch, without judging them. Each bench runs once at every
corner of ``signoff/drive.limits.toml`` without mismatch and, with ``--mc N``,
N more times at typ with the kit's mismatch sections and seeds 1 to N.
``.venv/bin/ascstack sim drive --bench op,pcomp,stress,sp --corners
typ,slow,fast`` gave the same figures as the signoff run above, and the plots
below come from that run (``build/sim/plots``), kept in ``doc/figures``.

.. image:: figures/drive_sp_typ.png
   :alt: S21, S11 and S22 per mode against frequency at typ, and mu below

The reference current hardly moves between corners (94.92, 95.10 and
95.59 uA at typ, slow and fast), because in the constant-gm loop the fall of
k' and the rise of the rppd's resistance at slow offset each other. The square
law with k' fitted at each corner predicts 13 % more at slow than at typ, so
that hand model does not carry across corners, and ``tests/test_sim.py`` keeps
that comparison as a listed miss. The on level (2.49, 2.64 and 2.32 V) and the
full-mode CS current (22.6, 22.0 and 23.6 mA) are what show that each run got
its own corner. Over 40 samples at typ the power-up ratio ran from 0.948 to
1.050 on the schematic before the large-signal study (``ascstack sim drive
--bench sp,op,power_up --corners typ,slow,fast --mc 40``), because the mismatch moves the reference's own current against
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
  estimate from the operating point (on the schematic before the large-signal
  study): 1.667, 1.672 and 1.676 pF measured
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
at the operating point with no drive.

The figures per mode and corner are in the table of Large signal below.

The plot is ``build/sim/plots/pcomp_typ.png`` of the ``ascstack sim`` run
named under Characterisation runs, kept as ``doc/figures/drive_pcomp_typ.png``.

.. image:: figures/drive_pcomp_typ.png
   :alt: gain, PAE and supply power against output power per mode at typ

The waveforms of the stress bench at each mode's OCP1dB drive show the CS
knee setting compression at every corner. On the schematic before the
large-signal study (80 ohm, 1 pF bypass), at the current peak the mid node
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
  tables of S-parameters and Large signal agree within 0.03 dB.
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

The peaks per mode and corner, with the device that sets each, are in the
table of Large signal below. The drain-bulk peak, which holds no row, reaches
4.38, 3.97 and 4.82 V at typ, slow and fast, and the source-bulk peak 1.70 V
at the internal rail. The least drawn length is 0.5 um, on the PMOS of the
enable inverters, exactly their rated length. The parked cells carry 35 and
6 uA at typ (mid and low mode), 41 and 13 uA at slow and 36 and 2 uA at
fast, averaged over the drive's periods, against a CS current near 20 mA.
The figure comes from the parked CG devices' own current vectors, which only
the schematic has (see ``signoff/pending``).

The plot is ``build/sim/plots/stress_fast_full_p.png`` of the same
``ascstack sim`` run, kept as ``doc/figures/drive_stress_fast.png``. It shows
the drain, the mid node and the CG gates of side P in full mode at fast,
where ``stress_vds`` has its peak of 3.254 V.

.. image:: figures/drive_stress_fast.png
   :alt: drain, mid node and CG gates of side P at fast, full mode, at OCP1dB

``tests/test_stress.py`` holds the post step to a one-device deck whose six
peaks are known in closed form, within 5 mV (it reads them within 0.2 mV),
and ``tests/test_stress_bench.py`` holds the full-mode CG Vds peak at typ to
the drain minus the mid node read from a pcomp run at the same drive, within
10 mV once the feed drop of the pcomp bench is added back.

Large signal
------------

The large-signal study (``study/large_signal``) chose the load line, the
codes, the currents and the on levels that put every mode inside the stack's
window at typ, slow and fast: a 51 ohm drain load per side, a 0.5 pF CG
bypass, a 2-finger replica, low mode's levels 0.18 of the replica CG's
gate-source voltage under the others' and low mode at 84 % of full mode's
current. The codes stay as they were built, because parking the 4-unit cell
in low mode (low=011) cost spread and parked current in the study.

.. list-table:: Modes as chosen, typ
   :header-rows: 1

   * - Mode
     - Code (EN4 EN2 EN1)
     - CS current per side, sized (mA)
     - On level (V)
     - Park level (V)
     - Mid node (V)
   * - full
     - 111
     - 22.0
     - 2.486
     - (nothing parked)
     - 1.097
   * - mid
     - 110
     - 19.4
     - 2.425
     - 1.499
     - 1.039
   * - low
     - 101
     - 18.5
     - 2.163
     - 1.245
     - 0.793

The table below gives, per mode and corner, the small-signal gain and OCP1dB
of the pcomp bench, the PAE at the mode's OCP1dB, the quiescent supply power
and the four peak terminal voltages of the stress bench at the mode's OCP1dB
drive, each with the device that sets it. It comes from ``.venv/bin/ascstack
sim drive --bench op,pcomp,stress,sp --corners typ,slow,fast``, and
``taskset -c 0-3 signoff run signoff/drive.toml`` on the same schematic gave
the same row figures.

.. list-table:: Large signal per mode, schematic
   :header-rows: 1

   * - Corner
     - Mode
     - Gain (dB)
     - OCP1dB (dBm)
     - PAE (%)
     - Quiescent (mW)
     - Vgs peak (V)
     - Vgd peak (V)
     - Vgb peak (V)
     - Vds peak (V)
   * - typ
     - full
     - 13.95
     - 13.24
     - 11.99
     - 154.4
     - 2.833 (select inverter PMOS)
     - 2.869 (CG4 switch PMOS, side N)
     - 2.880 (CG4 gate, side N)
     - 2.838 (EN4 inverter PMOS)
   * - typ
     - mid
     - 13.02
     - 11.90
     - 9.86
     - 136.7
     - 2.834 (select inverter PMOS)
     - 2.834 (select inverter PMOS)
     - 2.834 (select inverter PMOS)
     - 2.838 (EN4 inverter PMOS)
   * - typ
     - low
     - 12.15
     - 9.00
     - 5.57
     - 128.5
     - 2.829 (select inverter NMOS)
     - 2.829 (select inverter PMOS)
     - 2.829 (select inverter NMOS)
     - 2.836 (EN4 inverter PMOS)
   * - slow
     - full
     - 12.43
     - 12.36
     - 11.01
     - 136.3
     - 2.811 (select inverter PMOS)
     - 2.998 (CG4 switch PMOS, side N)
     - 3.012 (CG4 gate, side N)
     - 2.816 (EN4 inverter PMOS)
   * - slow
     - mid
     - 11.50
     - 11.07
     - 9.05
     - 121.0
     - 2.814 (select inverter PMOS)
     - 2.924 (CG4 switch PMOS, side N)
     - 2.939 (CG4 gate, side N)
     - 2.818 (EN4 inverter PMOS)
   * - slow
     - low
     - 10.48
     - 8.16
     - 5.04
     - 113.6
     - 2.814 (select inverter NMOS)
     - 2.814 (select inverter PMOS)
     - 2.814 (select inverter NMOS)
     - 2.816 (EN4 inverter PMOS)
   * - fast
     - full
     - 15.57
     - 14.19
     - 13.15
     - 175.2
     - 2.745 (select inverter PMOS)
     - 2.744 (select inverter PMOS)
     - 2.745 (select inverter PMOS)
     - 3.254 (CG, side P)
   * - fast
     - mid
     - 14.63
     - 12.83
     - 10.83
     - 154.7
     - 2.746 (select inverter PMOS)
     - 3.135 (parked CG1 gate, side P)
     - 2.746 (select inverter PMOS)
     - 3.141 (CG, side P)
   * - fast
     - low
     - 13.92
     - 10.03
     - 6.31
     - 145.8
     - 2.740 (select inverter NMOS)
     - 3.061 (parked CG2 gate, side P)
     - 2.740 (select inverter NMOS)
     - 3.186 (CG, side P)

Every binding row holds at every corner. Full-mode OCP1dB is least at slow
(12.36 dBm) and the span least at fast (4.16 dB). The CG sets the Vds peak
at fast (3.254 V, drain at OUTP against the mid node) and the parked CG1 gate
the Vgd peak in mid mode (3.135 V). The CG4 gate's own RF swing over its
0.5 pF bypass sets the Vgb peak at slow (3.012 V, gate against the grounded
bulk). The rest come from the switch logic on the internal rail and hardly
move with the drive. The load is low enough that the parked gates hold their
gate-drain rating with a hard bypass, so no follower capacitors are drawn.

The DC saving and the spread pull against each other (design review R4-7).
Low mode's lower on level gives the span for less gain than a lower current
would, but it still takes gain, and low mode's current was raised from 78 %
to 84 % of full mode's to hold the spread at slow under 2 dB. That takes the
DC saving from about 21 % to 16.7 % (``dc_saving_pct``, 16.67 % at slow and
16.79 % at typ and fast), against the 30 % of the stretch row. The study's
attempt 4 measured the slope: 0.06 of share buys about 0.18 dB of spread and
costs about 4.5 points of saving. The stretch row ``pae_full`` misses too
(11.0 % at slow to 13.2 % at fast against 15 %), because the smaller bypass
and the lower load line that the stress rows need lower the full-mode
OCP1dB. Neither stretch row gates anything.

The halved-CG fault
-------------------

The planted fault ``halve_cg_largest`` (``tests/faults/halve_cg_largest.patch``)
draws every CG finger of the 4-unit cell at half its width, so full mode runs
on 5 CG units' worth and low mode on 3. Each narrower CG needs more
gate-source voltage at the current peak, which pulls the mid node onto the CS
knee sooner. The fault is entered against ``stress_vds``, because the span
grows under it. ``taskset -c 0-3 signoff run signoff/drive.toml`` runs it and
sees the row fail on the faulty copy, at 3.327 V at fast against 3.254 V on
the good schematic. The table comes from ``ascstack sim drive --bench
pcomp,stress --corners typ,slow,fast`` run in a copy of the project with the
patch applied (``patch -p1``), against the same command on the schematic.

.. list-table:: Change under the fault, faulty copy minus the schematic (faulty figure in brackets)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Plan's estimate
   * - ``ocp1db_span_db``
     - +1.08 (5.33)
     - +0.92 (5.12)
     - +1.09 (5.26)
     - about +0.5
   * - ``ocp1db_full_dbm``
     - -0.56 (12.68)
     - -0.73 (11.64)
     - -0.34 (13.85)
     - about -0.85
   * - low-mode OCP1dB (dBm)
     - -1.64 (7.36)
     - -1.65 (6.52)
     - -1.43 (8.60)
     - about -1.4
   * - full-mode ``vds_peak_v``
     - -0.004 (2.834)
     - -0.004 (2.812)
     - +0.072 (3.327)
     - about +0.010

The span grows, as the plan expects, so it cannot catch the fault. The CG
peak at fast rises by 72 mV, seven times the plan's n Vt ln(7/5). The
estimate takes only the CG's gate-source shift at the current peak, but the
Vds peak comes at the drain's crest, where the mid node follows the CG gate,
and with half the gate-drain capacitance the CG4 gate swings less through its
bypass. At typ and slow the full-mode peak is set by the switch logic, not
the CG, so it does not move. The faulty copy also takes full-mode OCP1dB at
slow under its 12 dBm row (11.64 dBm), a second row that would catch it.

Parked gates and the drain peak
-------------------------------

A parked CG gate is the lowest gate on the shared drain, so it sees the
largest gate-drain voltage of the stack. The op bench prints, for every mode
that parks a cell, the margin 3.3 V - (expected drain peak - park level). The
expected peak is VDD plus the swing that the 51 ohm drain load per side takes
from the mode's CS current, or the swing down to the CG's knee (mid node plus
0.3 V) where that is less.

.. list-table:: Park margin, ``ascstack sim drive --bench op,pcomp,stress,sp --corners typ,slow,fast``
   :header-rows: 1

   * - Corner
     - Mode
     - Expected peak (V)
     - Margin (V)
     - Parked gate-drain peak at OCP1dB (V)
   * - typ
     - mid
     - 4.321
     - 0.478
     - 2.635
   * - typ
     - low
     - 4.259
     - 0.286
     - 2.608
   * - slow
     - mid
     - 3.995
     - 0.898
     - 2.160
   * - slow
     - low
     - 3.933
     - 0.688
     - 2.178
   * - fast
     - mid
     - 4.660
     - 0.044
     - 3.135
   * - fast
     - low
     - 4.598
     - -0.130
     - 3.061

The estimate is negative only at fast in low mode. The stress bench measures
the parked gate-drain peak at each mode's OCP1dB drive
(``<mode>_parked_vgd_peak_v``, last column), which holds 3.3 V in every mode
and corner, because at OCP1dB the drain peaks lower than the estimate takes
and the parked gate rises with it through its bypass. Low mode's park level
moves down with its mid node (see Bias), and the 51 ohm load keeps the swing
small enough, so the parked gates keep their hard bypass and no follower
capacitor is drawn.
