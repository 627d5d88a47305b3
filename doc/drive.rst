The drive tile
==============

``drive`` is a differential class-A cascode stage for 2.45 GHz. Each side
holds one weighted cell array (``core_drive_array``) of seven cascode units in
cells of 1, 2 and 4 units. The CS devices of a side share one gate and one mid
node, so they act as one 7-unit device, and the three cells differ only in
their CG gates. A cell is switched on by moving its CG gate from the park
level to the on level. The CS current of each mode is set by mirror legs that
the enables switch, so the mode changes gm and headroom together while the CS
device stays the same. In full mode alone a switched resistor from each CS
gate to the bias node trims the gain.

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
ladder (see Bias), which brings its CS knee, and so its OCP1dB, 4.3 to 4.7 dB
under full mode's (see Large signal). S21 falls with the current, since gm
goes with about its root, with fewer CG units on and with the lower on level.
Full mode alone switches in an input trim that takes some of its gain (see
Bias). The codes and the currents were chosen by the large-signal study
(``study/large_signal``), and the on levels by that study and the crossings
study (``study/crossings``). Large signal below gives what they do, and
``doc/crossings.rst`` gives the figures at the crossings of the operating
range.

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
shunt that the low-Q input match takes. In full mode the input trim below
lies in parallel with it.

**Replica and levels.** The levels hang from the gate (``vrep``) of a
diode-connected CG replica (14/0.6 um, the CG unit's current density in full
mode) that sits on two diode-connected CS fingers in parallel. Those run at
half the array's CS density, so the replica's mid node sits about a third of
an overdrive under the CS gate. A level ladder of ``rppd`` (140 kohm, 0.5 um
wide) hangs across the replica's CG from ``vrep`` down to its mid node, so
each tap is a fixed share of the replica CG's gate-source voltage, which
tracks the CS knee over process and temperature. The segments below are
those of the ``xladder`` lines that ``.venv/bin/ascstack block drive`` writes.

.. list-table::
   :header-rows: 1

   * - Tap
     - Share of vrep - vmid_replica
     - Segment above it
     - Serves
   * - ``von_rest``
     - 0.07 under ``vrep``
     - 9.8 kohm (0.5 x 19.025 um)
     - on level, full and mid mode
   * - ``von_low``
     - 0.22 under ``vrep``
     - 21.0 kohm (0.5 x 41.08 um)
     - on level, low mode
   * - ``vpark_rest``
     - 0.32 over ``vmid_replica``
     - 64.4 kohm (0.5 x 126.545 um)
     - park level, mid mode
   * - ``vpark_low``
     - 0.10 over ``vmid_replica``
     - 30.8 kohm (0.5 x 60.375 um), with 14.0 kohm (0.5 x 27.295 um) under it
     - park level, low mode

Full and mid mode take their on level from ``von_rest``, 0.07 of the replica
CG's gate-source voltage under ``vrep``, and the array's mid node follows the
on level down by one CG gate-source voltage. The crossings study lowered this
level from ``vrep`` itself so that the CG4 gates keep their gate-bulk and
gate-drain rating at ss, bcs passives, 3.6 V and 85 C (most_current in
``doc/crossings.rst``), where full mode's on level is highest. A lower on level also costs OCP1dB span, and low mode's
step was raised from 0.18 to 0.22 to give it back.

EN2 is off in low mode alone, so its inverted enable (``en2_b``) and a
second rail inverter (``en2_bb``) select the levels. Two PMOS switches
(2/0.5 um, well on ``vrep``) hand ``von_rest`` or ``von_low`` to the on level
``von``, and two NMOS switches (2/0.6 um) hand ``vpark_rest`` or
``vpark_low`` to the park level ``vpark``. The sizing finds the enable that
singles out low mode from the codes and refuses codes that have none. The
park level moves with low mode's lower mid node, so a parked CG sits 0.44 V
(low mode) and 0.54 V (mid mode) over the array's mid node at typ, under its
threshold. Before the crossings study both sat 0.45 to 0.46 V over it (case
``base`` of ``sh study/crossings/run.sh 1``). Mid mode's on level, and with it
its mid node, has since moved down by the on step while its park level
stayed. ``tests/test_drive_levels.py`` runs the op bench at the three locked
corners and the eight crossings of the operating range and holds every level
at its share within 0.01.

**Full-mode input trim.** Each side has an ``sg13_hv_nmos`` switch
(40/0.6 um, four fingers) from the CS gate (``gcs_p``, ``gcs_n``) to a node
``trim_p`` or ``trim_n``, and 1.5 kohm of ``rppd`` (2 x 11.335 um) from there
to the bias node ``vbias``. The switches' gates are on ``full_on``, which a
NOR (``drive_nor``, PMOS 4/0.5 um, NMOS 1/0.6 um) of ``en1_b`` and ``en2_b``
on the internal rail VR drives high in full mode alone. The switch reads
154 ohm on at typ (``study/crossings/README.md``). In full mode the trim
loads the CS gate in parallel with the 1 kohm feed, and the on switch's own
channel capacitance detunes the input match, so full mode loses gain ahead of
the CS and the S21 spread narrows. Mid and low mode see the off switch only.
The trim is there for the spread at 85 C, where low mode's CS nears its knee
and loses more gain than full mode's. Without it the spread read 2.04 to
2.21 dB at typical and fast process hot, against the 2 dB row (case ``base``
of ``sh study/crossings/run.sh 1``, see the README for the hand calculation).
With the trim, the on step and the low step of 0.22 together, full mode's
S21 at typ, slow and fast is 0.96, 1.01 and 0.86 dB under that case's, low
mode's 0.19, 0.23 and 0.15 dB, and the spread falls from 1.80, 1.95 and
1.64 dB to 1.03, 1.17 and 0.94 dB (case ``trim1.5k_k0.22_on0.07`` of
``sh study/crossings/run.sh 5 7``). The trim also raised full-mode OCP1dB in
the study, by a mechanism that was not isolated.

**Enables and switches.** Each enable is divided by 15 kohm over 35 kohm of
``rppd`` (0.70), so an enable at 3.6 V reaches a gate at 2.52 V and one at
3.0 V at 2.10 V. An inverter per enable and the trim's NOR run from the
internal rail VR, three diode-connected NMOS (80/1 um) on one reference
current, which gave 2.56 V to 3.09 V over tt, ss and ff from -40 C to 85 C at
3.0 V and 3.6 V in a scratch run of the rail alone. Each CG gate has a PMOS
switch to the on level, with its well on the on level, and an NMOS switch to
the park level, both driven by the inverted enable, and a 0.5 pF bypass to
VSS.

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
loop's ``rppd`` over its resistance at the run's corner and temperature.

A constant-gm current moves with the corner, from 0.71 (least_current) to
1.45 (most_current) times the 94.9 uA sizing current over the crossings, so
the end currents are held against the reference's live operating point at
the run's corner (``live_ua``). An ``op`` ahead of the two transients finds
it, with ``.nodeset v(xdut.vn)=1.0`` to start it away from the zero-current
solution. The row of our own ``power_up`` holds the lesser end current over
``live_ua`` between 0.95 and 1.05, and the bench also prints the same current
over the sizing current (``power_up_sizing_ratio``). It prints no ratio if the
live point was not found. The bench sets ``.option itl1=5000``, because at ss,
wcs passives and -40 C the held case's first point needs more Newton
iterations than ngspice's default, and with fewer the loop was not dead at
its release.

.. list-table:: Power-up, ``sh study/crossings/run.sh 7 6``, cases ``chosen_power_up_<corner>``
   :header-rows: 1

   * - Corner
     - Live (uA)
     - Ramp end (uA)
     - Held end (uA)
     - Ratio
     - Over sizing current
     - t90 after release (ns)
     - Start-up current (uA)
   * - typ
     - 94.9241
     - 94.9241
     - 94.924
     - 0.999999
     - 1.00025
     - 0.51
     - 0.95
   * - slow
     - 95.0958
     - 95.0957
     - 95.0957
     - 0.999999
     - 1.00206
     - 1.14
     - 0.47
   * - fast
     - 95.6085
     - 95.5883
     - 95.5883
     - 0.999789
     - 1.00725
     - 0.25
     - 1.83

In the ramp the reference passes 90 % of its live current 3.6 to 4.0 us
before the edge ends, with VDD near 2 V. The planted fault ``startup_removed``
(``tests/faults/startup_removed.patch``) deletes the start-up instance. On the
design before the crossings study, signoff's faults check saw the row fail at
all three corners: the held case stayed dead (0.8 pA to 13 pA after 20 us),
while the ramp still started the bare loop at every corner, which is the
reason for the second case. The held case must not run much longer, because
the bare loop leaves the dead state by leakage after 1.3 ms to 4.6 ms
(study/startup).

Operating point
---------------

The ``op`` bench (``build/benches/drive_op.sp``) runs in ``signoff run
signoff/drive.toml`` at the three locked corners and at the three crossings
that ``signoff/drive.toml`` adds as corners (ff_hot_high, ff_hot_low and
ss_cold, see ``doc/crossings.rst``), on the schematic until the layout exists.
The tables below come from ``sh study/crossings/run.sh 5 7``, case
``trim1.5k_k0.22_on0.07``, which runs the tile's defaults. The bench steps the
modes with ``alter`` on the enable sources' DC values and no ``reset``,
prints the enable voltages of every mode, and feeds each drain through the
modelled choke and output shunt inductor (see Match and inductors), with a
0 V meter in each feed for the CS current. The power-up bench has the same
feeds without the meters.

.. list-table:: Operating point per side, ``sh study/crossings/run.sh 5 7``, case ``trim1.5k_k0.22_on0.07``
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
     - 22.49
     - 46.48
     - 1.017
     - 2.388
     - 1.537
     - 0
   * - typ
     - mid
     - 19.88
     - 41.13
     - 0.961
     - 2.330
     - 1.499
     - 2.2e-07
   * - typ
     - low
     - 18.69
     - 38.71
     - 0.750
     - 2.109
     - 1.191
     - 9.3e-08
   * - slow
     - full
     - 21.84
     - 45.12
     - 1.060
     - 2.539
     - 1.629
     - 0
   * - slow
     - mid
     - 19.36
     - 40.04
     - 1.004
     - 2.481
     - 1.593
     - 1.5e-06
   * - slow
     - low
     - 18.17
     - 37.62
     - 0.778
     - 2.246
     - 1.263
     - 7.9e-07
   * - fast
     - full
     - 23.41
     - 48.38
     - 0.961
     - 2.227
     - 1.436
     - 0
   * - fast
     - mid
     - 20.65
     - 42.72
     - 0.912
     - 2.175
     - 1.404
     - 1.2e-08
   * - fast
     - low
     - 19.47
     - 40.31
     - 0.717
     - 1.971
     - 1.118
     - 3.3e-09

The row of our own ``parked_fraction`` (at most 0.01) holds the greatest
fraction over the modes and both sides. It is met at every corner, with
1.5e-06 at slow in mid mode. Low mode's on level sits 0.26 to 0.29 V under
full mode's and its park level 0.32 to 0.37 V lower, so its mid node is
0.24 to 0.28 V lower. The op bench also prints each mode's mid node over the
PSP model's saturation voltage of one CS finger (``<mode>_cs_headroom_v``):
0.32, 0.30 and 0.34 V in low mode at typ, slow and fast and 0.51 to 0.56 V in
the others, so the small-signal point of every mode has its CS in saturation.

DC terminal voltages
--------------------

The op bench writes every node voltage of each mode (``terminals_<mode>.raw``
in its run folder), and its post step, ``python3 -m ascstack.sim.terminals``,
walks the netlist down from ``Xdut`` to every hv device and prints the
greatest magnitude of Vgs, Vgd, Vgb and Vds over the modes. The row of our own
``dc_terminal_max`` (at most 3.3 V) holds the greatest of the four. At fast,
3.6 V, it is what holds the enable dividers and the internal rail.

.. list-table:: Greatest DC terminal voltage, same run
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

The 278 hv devices include every array finger, the two trim switches and the
NOR. The ``cap_cmim`` and ``rppd`` instances are not MOS devices and carry no
rating in the row.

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
admittance bench has not been run again since the input trim was added, so
the input match is still sized for full mode's pin admittance without the
trim, which is now close to what mid and low mode present. The tables below
are printed by ``.venv/bin/python -m ascstack.design.match``.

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
spread at slow could not carry before the crossings study, so the input keeps
its 1 kohm feed and two units (see Large signal). The series capacitor is sized at cap_typ only, and the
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
``sh study/crossings/run.sh 5 7``, case ``trim1.5k_k0.22_on0.07``.

.. list-table:: S21, S11 and S22 at 2.45 GHz (dB), schematic
   :header-rows: 1

   * - Corner
     - full
     - mid
     - low
     - Spread
     - mu_min
   * - typ
     - 13.01 / -12.5 / -3.9
     - 12.88 / -16.8 / -4.1
     - 11.98 / -15.2 / -4.1
     - 1.032
     - 1.035
   * - slow
     - 11.44 / -11.4 / -3.7
     - 11.34 / -14.8 / -3.9
     - 10.27 / -13.4 / -3.8
     - 1.167
     - 1.032
   * - fast
     - 14.73 / -14.9 / -4.1
     - 14.53 / -20.6 / -4.2
     - 13.79 / -18.5 / -4.3
     - 0.937
     - 1.039

Over the 40 mismatch samples at typ (seeds 1 to 40, every mode of a sample on
the same draw, ``sh study/crossings/run.sh 7 6``, case ``chosen_mc``) the
spread lies between 1.002 dB and 1.066 dB. The rows ``s21_min`` (at least
10 dB), ``s21_spread`` and ``s21_spread_mismatch`` (at most 2 dB) and
``mu_min`` (at least 1) are met at every corner on the schematic. Of the
gain rows, low mode's S21 at slow, 10.27 dB, has the least margin. With the
drawn cell array in place of the schematic one, S21 falls under 10 dB at
slow in every mode, because of the array's CS gate feed resistance. Full
mode's S11 is the worst of the three modes, since the input match is sized
for full mode without the trim (see Match and inductors).

mu is least at the 0.1 GHz end of the sweep in every mode and corner. There
the chokes and the shunt inductor short the drain and the series capacitor
leaves the load port nearly lossless, and with S12 S21 near -190 dB mu is
1/\|S22\|. Before the load shunt it was 1.002, and no loss at the gate or the
drain could move it. The 3 kohm shunt at each load pin gives \|S22\| = 0.968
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
corner of ``signoff/drive.limits.toml``, or at the corners and crossings named
with ``--corners``, without mismatch and, with ``--mc N``, N more times at typ
with the kit's mismatch sections and seeds 1 to N. The figures of this page
come from two scripts of the crossings study. ``sh study/crossings/run.sh 5 7``
runs the op, sp, pcomp and stress benches at the three locked corners and the
eight crossings, and its case ``trim1.5k_k0.22_on0.07`` is the tile's
defaults. ``sh study/crossings/run.sh 7 6`` runs the power-up bench at each
corner and crossing (cases ``chosen_power_up_<corner>``) and the sp bench with
40 mismatch samples at typ (case ``chosen_mc``). No figure on this page
comes from a ``signoff run`` of this design. The plots kept in
``doc/figures`` are copies of ``sp_typ.png``, ``pcomp_typ.png`` and
``stress_fast_full_p.png`` in ``build/study/crossings/trim1.5k_k0.22_on0.07/sim/plots``.

.. image:: figures/drive_sp_typ.png
   :alt: S21, S11 and S22 per mode against frequency at typ, and mu below

The reference current hardly moves between corners (``live_ua`` 94.92, 95.10
and 95.61 uA at typ, slow and fast), because in the constant-gm loop the fall
of k' and the rise of the rppd's resistance at slow offset each other. The
square law with k' fitted at each corner predicts 13 % more at slow than at
typ, so that hand model does not carry across corners, and
``tests/test_sim.py`` keeps that comparison as a listed miss. The full-mode on
level (2.39, 2.54 and 2.23 V) and CS current (22.5, 21.8 and 23.4 mA) are what
show that each run got its own corner. Over 40 samples at typ the power-up
ratio to the sizing current ran from 0.948 to 1.050 on the schematic before
the large-signal study (``ascstack sim drive --bench sp,op,power_up --corners
typ,slow,fast --mc 40``), because the mismatch moves the reference's own
current against the fixed sizing value. The ``power_up`` row now holds the
end current against the same run's live operating point, which the mismatch
moves with it. The row is held without samples, and the power-up bench has
not been run with mismatch on this design.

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
  to low is 0.5 %, so the CS alone does not detune the input match between
  the modes. The input trim's switch adds its channel capacitance to the gate
  in full mode alone (see Bias).

Compression
-----------

The ``pcomp`` bench drives the tile from a 100 ohm differential source
through the ideal balun and the input match, with the chokes, the output
shunt inductors and a 100 ohm differential load exactly as in the sp bench.
The tone at 2.45 GHz steps through 11 levels of available power (-24, -16,
-6, -4, -3, -2, -1, 0, 1, 2 and 4 dBm), 1 dB apart around compression and
coarser below it. Each level is held for 14 periods at 48 points per period,
and the first 6 are dropped. One ``.tran`` runs per mode, and the modes are stepped with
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

The plot kept as ``doc/figures/drive_pcomp_typ.png`` is ``pcomp_typ.png`` of
case ``trim1.5k_k0.22_on0.07``.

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
of every terminal pair of the 278 hv devices and writes them per device and
mode to ``stress_peaks.csv``.

The peaks per mode and corner, with the device that sets each, are in the
table of Large signal below. The drain-bulk peak, which holds no row, reaches
4.33, 3.96 and 4.76 V at typ, slow and fast, and the source-bulk peak 2.03,
1.97 and 1.92 V, on the NOR's series PMOS between its inner node and its well
on the rail, in mid mode. The least drawn length is 0.5 um, on the PMOS of
the inverters, the NOR and the CG and level switches, exactly their rated
length. The parked
cells carry 75 and 3 uA at typ (mid and low mode), 85 and 9 uA at slow and
75 and 1 uA at fast, averaged over the drive's periods, against a CS current
near 20 mA. Mid mode's parked CG now sits higher over the mid node (see
Bias), and its figure is about twice that of case ``base``. The figure comes
from the parked CG devices' own current vectors, which only the schematic has
(see ``signoff/pending``). The figures of this section are
those of case ``trim1.5k_k0.22_on0.07`` of ``sh study/crossings/run.sh 5 7``.

The plot kept as ``doc/figures/drive_stress_fast.png`` is
``stress_fast_full_p.png`` of case ``trim1.5k_k0.22_on0.07``. It shows the
drain, the mid node and the CG gates of side P in full mode at fast, where
``stress_vds`` has its peak of 3.291 V (3.254 V before the crossings study).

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
in low mode (low=011) cost spread and parked current in the study. The
crossings study (``doc/crossings.rst``) then added the full-mode input trim,
raised low mode's step to 0.22 and took full and mid mode's on level 0.07
under the replica's gate (see Bias).

.. list-table:: Modes as chosen, typ, ``sh study/crossings/run.sh 5 7``, case ``trim1.5k_k0.22_on0.07``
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
     - 2.388
     - (nothing parked)
     - 1.017
   * - mid
     - 110
     - 19.4
     - 2.330
     - 1.499
     - 0.961
   * - low
     - 101
     - 18.5
     - 2.109
     - 1.191
     - 0.750

The table below gives, per mode and corner, the small-signal gain and OCP1dB
of the pcomp bench, the PAE at the mode's OCP1dB, the quiescent supply power
and the four peak terminal voltages of the stress bench at the mode's OCP1dB
drive, each with the device that sets it. The NOR is the trim's full-mode
select (``xfull_select``), and the select inverter makes ``en2_bb``.

.. list-table:: Large signal per mode, ``sh study/crossings/run.sh 5 7``, case ``trim1.5k_k0.22_on0.07``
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
     - 12.99
     - 12.87
     - 10.96
     - 153.4
     - 2.840 (NOR series PMOS)
     - 2.853 (NOR NMOS on en1_b)
     - 2.855 (trim switch, side P)
     - 2.855 (NOR NMOS on en1_b)
   * - typ
     - mid
     - 12.86
     - 11.25
     - 8.66
     - 135.7
     - 2.833 (select inverter PMOS)
     - 2.834 (select inverter PMOS)
     - 2.833 (select inverter PMOS)
     - 2.837 (EN4 inverter PMOS)
   * - typ
     - low
     - 11.95
     - 8.47
     - 4.98
     - 127.7
     - 2.830 (NOR PMOS on the rail)
     - 2.830 (NOR PMOS on the rail)
     - 2.830 (NOR PMOS on the rail)
     - 2.835 (EN4 inverter PMOS)
   * - slow
     - full
     - 11.42
     - 12.39
     - 10.72
     - 135.4
     - 2.828 (NOR series PMOS)
     - 2.890 (CG4 switch PMOS, side N)
     - 2.906 (CG4 gate, side N)
     - 2.869 (NOR NMOS on en1_b)
   * - slow
     - mid
     - 11.32
     - 10.45
     - 7.99
     - 120.1
     - 2.815 (NOR NMOS on en1_b)
     - 2.816 (NOR NMOS on en1_b)
     - 2.815 (NOR NMOS on en1_b)
     - 2.818 (EN4 inverter PMOS)
   * - slow
     - low
     - 10.25
     - 7.67
     - 4.54
     - 112.8
     - 2.814 (select inverter NMOS)
     - 2.816 (NOR series PMOS)
     - 2.814 (select inverter NMOS)
     - 2.817 (NOR series PMOS)
   * - fast
     - full
     - 14.71
     - 13.75
     - 11.96
     - 174.2
     - 2.751 (NOR series PMOS)
     - 2.758 (NOR NMOS on en1_b)
     - 2.757 (trim switch, side P)
     - 3.291 (CG, side P)
   * - fast
     - mid
     - 14.51
     - 12.22
     - 9.60
     - 153.8
     - 2.745 (select inverter PMOS)
     - 3.070 (parked CG1 gate, side P)
     - 2.745 (select inverter PMOS)
     - 3.169 (CG, side P)
   * - fast
     - low
     - 13.76
     - 9.48
     - 5.63
     - 145.1
     - 2.741 (NOR PMOS on the rail)
     - 3.074 (parked CG2 gate, side P)
     - 2.741 (NOR PMOS on the rail)
     - 3.204 (CG, side P)

Every binding row of these benches holds at every corner on the schematic.
With the drawn cell array, the CG drain-source peak at fast in full mode
exceeds 3.3 V. Full-mode OCP1dB is least at slow (12.39 dBm) and the span
least at fast (4.28 dB). The CG sets the Vds peak at fast (3.291 V, drain at
OUTP against the mid node), 9 mV under its row, and the parked CG2 gate the
Vgd peak in low mode (3.074 V). The CG4 gate's own RF swing over its 0.5 pF
bypass sets the Vgb peak at slow (2.906 V, gate against the grounded bulk).
The other peaks come from the switch logic on the internal rail, which now
includes the trim's NOR and the trim switches' gates on ``full_on``, and
hardly move with the drive. The load is low enough that the parked gates
hold their gate-drain rating with a hard bypass, so no follower capacitors
are drawn. Against case ``base``, full-mode OCP1dB is 0.37 dB lower at typ,
0.02 dB higher at slow and 0.44 dB lower at fast. The trim raised it in the
study, and the lower on level takes it down again.

The DC saving and the spread pull against each other (design review R4-7).
Low mode's lower on level gives the span for less gain than a lower current
would, but it still takes gain, and low mode's current was raised from 78 %
to 84 % of full mode's to hold the spread at slow under 2 dB. That takes the
DC saving from about 21 % to 16.7 % (``dc_saving_pct``, 16.63 % at slow to
16.72 % at typ in case ``trim1.5k_k0.22_on0.07``), against the 30 % of the
stretch row. The large-signal study's attempt 4 measured the slope: 0.06 of
share buys about 0.18 dB of spread and costs about 4.5 points of saving. The
stretch row ``pae_full`` misses too (10.7 % at slow to 12.0 % at fast against
15 %), because the smaller bypass and the lower load line that the stress
rows need lower the full-mode OCP1dB, and the trim takes full-mode gain.
Neither stretch row gates anything.

Layout
------

One side's cell array is drawn as the cell ``drive_array``, which places
``core_drive_array`` in a closed ptap ring. The 56 finger pairs of the three
cells (CS 10 um and CG 14 um a finger, 0.6 um long) are folded into seven
rows of eight finger pairs. Each row holds the fingers of one cell, the
smallest cell at the bottom, and is drawn as the cascode strip is but
without its end ties, because the ring ties the substrate. ``make drive``
draws the array into ``build/gds/drive_array.gds``. The rows, the outline
and the currents below come from the same command with ``--report``::

    .venv/bin/ascstack prim array --cells 1,2,4 --wcs 80u --wcg 112u --fingers 8 --fold 8 \
        --name drive_array --current low=27m,mid=30m,full=34m --modes low=101,mid=110,full=111 --report

.. list-table:: Rows from the bottom, ``ascstack prim array ... --fold 8 --report``
   :header-rows: 1

   * - Row
     - Cell
     - Faces
     - Finger pairs
     - Diffusion bottom (um)
   * - 0
     - CG1
     - down
     - 8
     - 0.000
   * - 1
     - CG2
     - up
     - 8
     - 14.540
   * - 2
     - CG2
     - down
     - 8
     - 28.980
   * - 3
     - CG4
     - up
     - 8
     - 43.520
   * - 4
     - CG4
     - down
     - 8
     - 57.960
   * - 5
     - CG4
     - up
     - 8
     - 72.500
   * - 6
     - CG4
     - down
     - 8
     - 86.940

A row that faces down has its CS gate contact row above it and its CG gate
contact row, on the drain side, below it. A row that faces up is the mirror
image. Since the rows alternate, rows 0 and 1 share the CS gate contact row
between them, as do rows 2 and 3 and rows 4 and 5, and rows 1 and 2 share a
CG gate contact row, as do rows 3 and 4 and rows 5 and 6. Row 0's CG contact
row at the bottom and row 6's CS contact row at the top stand alone. A
shared CS contact row lies in a gap of 0.54 um, which the CG end caps of the
two rows set (twice Gat.c plus Gat.b), and a shared CG contact row in a gap
of 0.44 um (twice Cnt.e plus Cnt.a). A CG contact row is one cell's gate, so
the two rows beside it must hold the same cell. The generator refuses a
``--fold`` that breaks this, which is why the 1-unit cell has row 0 to
itself.

Every source, mid and drain column of contacts is taken up through Via1 to a
Metal2 column over it, as wide as its current needs (0.61, 0.2 and
0.675 um). The drain columns run on past the CG edge of their row to the
middle of the CG contact row, where the columns of the two rows meet under a
Metal3 drain strap and Via2 joins them to it. The two rows beside a CG
contact row therefore share one drain strap, and the lone CG contact row at
the bottom has a strap of its own. In the CS part of each row a Metal3
source strap runs along the CS edge and a Metal3 mid strap along the far
side, each joined to its columns by Via2. Three kinds of Metal4 line run up
the array:

- The CS gate line, 1 um wide near the middle of the rows, takes every CS
  gate bus up through a via stack. It is fed at its GCS pin on the bus
  between rows 4 and 5, the third of the four buses from the bottom.
- The mid crossing, 3.09 um wide to the right of the gate line, lies over
  every row's mid strap and is joined to each by a Via3 array. It carries
  the difference between the CS and CG currents of the rows, which is zero
  in full mode.
- One CG line for each cell, 0.38 um wide at the left edge. Each CG gate bus
  runs out to a pickup left of the strip, where a via stack takes it up to
  its cell's line.

The drain straps end in D pins on Metal3 at the right edge and the source
straps in S pins on Metal3 at the left edge. These are labelled pieces that
the side cell's rails will join (signoff's ``joined``). Part 2 of the
layout (Design review, Review of the layout plan) will draw those rails in
the side cell ``drive_side``. GCS, MID, CG1, CG2 and CG4 are
pins on Metal4, and the ring is B on Metal1. ``signoff run
signoff/drive.toml`` checks the array alone in DRC and LVS (cell
``drive_array``, with D and S joined), while every row of the specification
is still held on the schematic until the driver's top cell is laid out.
Run inside the schematic driver, the drawn array already fails S21 at slow
and the drain-source rating at fast.

Area
~~~~

The outline is 17.560 x 102.995 um, so the array takes 1808.592 um2 against
1806.357 um2 that the rules force for the same finger pairs, contact rows
and ring, 1.0012 times the rule minimum (``--report``). The row
``density_drive_array`` of ``signoff/drive.toml`` allows at most 5 % over
that minimum. ``make density`` draws the same rows with the kit's ``nmosHV``
PCells, one CS and one CG instance a row with their gate end caps Gat.b
apart, the rows stacked the same way, in a closed ptap ring at our ring's
clearances. The kit's
drawing has no gate contacts, gate buses or straps (Primitives, Density
against the kit's devices).

.. list-table:: Array against the kit's devices, ``make density``, row drive_array
   :header-rows: 1

   * - Drawing
     - Area (um2)
     - Ours over it
   * - ours, in the ring
     - 1808.592
     -
   * - kit, in the ring
     - 1717.094
     - 1.053
   * - kit, without the ring
     - 1528.201
     - 1.183

Currents
~~~~~~~~

Every conductor is sized for the side's current in each mode and checked
against the limits of the SG13G2 Process Specification, section 2.15. They
hold for 11 years at 105 C, and the hottest corner is 85 C. The currents are
those of most_current (ss, bcs, 3.6 V, 85 C), the crossing with the highest
side current, in case ``trim1.5k_k0.22_on0.07`` of ``sh study/crossings/run.sh
5 7``. At rest the op bench gives 26.43, 28.25 and 31.88 mA in low, mid and
full mode. Under drive the average side current falls in low mode but rises
in mid and full mode, so the array is sized for 27, 30 and 34 mA (see below).
The CS current divides evenly over the 56 CS fingers in every mode, while the
CG current divides over the fingers of the cells that are on. The drain
conductors therefore carry most in low mode, with 5 of the 7 units on, the
source conductors most in full mode, and the mid node carries the difference,
which is zero in full mode. Each conductor is drawn at the least width or cut
count on the 5 nm grid that carries its greatest current.

.. list-table:: Current per conductor and mode (mA), ``ascstack prim array ... --fold 8 --report``
   :header-rows: 1

   * - Conductor
     - Drawn
     - Low
     - Mid
     - Full
     - Carries
   * - array current
     -
     - 27.000
     - 30.000
     - 34.000
     -
   * - CG units on
     -
     - 5
     - 6
     - 7
     -
   * - drain column, contacts
     - 40 Cont cuts
     - 1.350
     - 1.250
     - 1.214
     - 12.000
   * - drain column, Metal1 between Via1 cuts
     - Metal1 0.21 um
     - 0.082
     - 0.076
     - 0.074
     - 0.360
   * - drain column, Via1
     - 33 Via1 cuts
     - 1.350
     - 1.250
     - 1.214
     - 13.200
   * - drain column, Metal2
     - Metal2 0.675 um
     - 1.350
     - 1.250
     - 1.214
     - 1.350
   * - drain columns, Via2 to their strap
     - see drain straps
     - 2.700
     - 2.500
     - 2.429
     - see drain straps
   * - drain strap, Metal3
     - see drain straps
     - 10.800
     - 10.000
     - 9.714
     - see drain straps
   * - source column, contacts
     - 28 Cont cuts
     - 0.964
     - 1.071
     - 1.214
     - 8.400
   * - source column, Metal1 between Via1 cuts
     - Metal1 0.21 um
     - 0.080
     - 0.089
     - 0.101
     - 0.360
   * - source column, Via1
     - 24 Via1 cuts
     - 0.964
     - 1.071
     - 1.214
     - 9.600
   * - source column, Metal2
     - Metal2 0.61 um
     - 0.964
     - 1.071
     - 1.214
     - 1.220
   * - source column, Via2 to its strap
     - 6 Via2 cuts
     - 0.964
     - 1.071
     - 1.214
     - 2.400
   * - source strap, Metal3
     - Metal3 2.43 um
     - 3.857
     - 4.286
     - 4.857
     - 4.860
   * - mid column, contacts
     - 28 Cont cuts
     - 0.482
     - 0.536
     - 0.000
     - 8.400
   * - mid column, Metal1 between Via1 cuts
     - Metal1 0.21 um
     - 0.040
     - 0.045
     - 0.000
     - 0.360
   * - mid column, Via1
     - 24 Via1 cuts
     - 0.482
     - 0.536
     - 0.000
     - 9.600
   * - mid column, Metal2
     - Metal2 0.2 um
     - 0.482
     - 0.536
     - 0.000
     - 0.600
   * - mid column, Via2 to its strap
     - 5 Via2 cuts
     - 0.482
     - 0.536
     - 0.000
     - 2.000
   * - mid strap of a row, Metal3
     - Metal3 2.145 um
     - 3.857
     - 4.286
     - 0.000
     - 4.290
   * - mid strap, Via3 to the crossing
     - 30 Via3 cuts
     - 3.857
     - 4.286
     - 0.000
     - 12.000
   * - mid-node crossing, Metal4
     - Metal4 3.09 um
     - 6.171
     - 4.286
     - 0.000
     - 6.180

Each drain strap is sized for the rows beside it, for the greatest current
over the modes, which is low mode's but for the CG2 strap, where it is mid
mode's. Where the drain columns of two rows meet under a strap, their Via2
cuts carry both columns, 2.700 mA in low mode. The generator takes that
figure at every shared strap, the CG2 strap included, although the CG2 cell
is off in low mode and its columns carry at most 2.500 mA there (mid mode).

.. list-table:: Drain straps, same report
   :header-rows: 1

   * - Centre y (um)
     - Rows
     - Metal3 width (um)
     - Strap (mA)
     - Strap carries (mA)
     - Via2 cuts a column
     - Via2 (mA)
     - Via2 carries (mA)
   * - -0.22
     - 0
     - 2.7
     - 5.400
     - 5.400
     - 5
     - 1.350
     - 2.000
   * - 28.76
     - 1 and 2
     - 5
     - 10.000
     - 10.000
     - 12
     - 2.700
     - 4.800
   * - 57.74
     - 3 and 4
     - 5.4
     - 10.800
     - 10.800
     - 13
     - 2.700
     - 5.200
   * - 86.72
     - 5 and 6
     - 5.4
     - 10.800
     - 10.800
     - 13
     - 2.700
     - 5.200

The op current is the greatest average current in low mode only. At
most_current the pcomp bench draws less supply power at OCP1dB than at rest
in low mode (193.0 against 197.1 mW), but more in mid mode (212.0 against
210.5 mW) and in full mode (244.8 against 237.3 mW). A copy of that bench's
deck with a 0 V meter in each side's drain feed, run by hand outside the
project's commands, gave the side current averaged over the same periods as
the bench's supply power. Low mode's falls from 26.43 mA at rest to
25.17 mA at the top level (4 dBm available), mid mode's rises to 28.56 mA,
and full mode's rises to 32.86 mA at 2 dBm and 33.19 mA at 4 dBm. The array
is therefore sized for 30 mA in mid mode and 34 mA in full mode. At the
other corners and crossings the rise of the pcomp bench's supply power over
its rest value, put wholly on the two sides, leaves every mode under these
currents.

Pictures
~~~~~~~~

The pictures are drawn by ``make figures`` from the GDS that ``make drive`` writes, in the kit's
layer colours and with every level of the hierarchy shown. The Metal3
straps are red, the Metal4 lines light green, Metal1 light blue and Metal2
grey. The whole array in its ring comes from::

    .venv/bin/python -m ascstack.layout.png build/gds/drive_array.gds drive_array \
        doc/figures/drive_array.png --width 400

.. image:: figures/drive_array.png
   :width: 300px
   :alt: the folded array of seven rows in its ptap ring, with the drain straps and Metal4 lines

Rows 1 and 2 (cell CG2), with the CG contact row and drain strap that they
share and the shared CS contact rows below and above them, come from::

    .venv/bin/python -m ascstack.layout.png build/gds/drive_array.gds drive_array \
        doc/figures/drive_array_rows.png --width 600 --box=-1,13.8,17,44.2

.. image:: figures/drive_array_rows.png
   :alt: rows 1 and 2 of the array with their shared drain strap, source and mid straps and contact rows

The halved-CG fault
-------------------

The planted fault ``halve_cg_largest`` (``tests/faults/halve_cg_largest.patch``)
draws every CG finger of the 4-unit cell at half its width, so full mode runs
on 5 CG units' worth and low mode on 3. Each narrower CG needs more
gate-source voltage at the current peak, which pulls the mid node onto the CS
knee sooner. The fault is entered against ``stress_vds``, because the span
grows under it. ``taskset -c 0-3 signoff run signoff/drive.toml`` ran it and
saw the row fail on the faulty copy, at 3.327 V at fast against 3.254 V on
the good schematic. The table comes from ``ascstack sim drive --bench
pcomp,stress --corners typ,slow,fast`` run in a copy of the project with the
patch applied (``patch -p1``), against the same command on the schematic.
The figures of this section are of the design before the crossings study and
have not been run again on this design.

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

.. list-table:: Park margin, ``sh study/crossings/run.sh 5 7``, case ``trim1.5k_k0.22_on0.07``
   :header-rows: 1

   * - Corner
     - Mode
     - Expected peak (V)
     - Margin (V)
     - Parked gate-drain peak at OCP1dB (V)
   * - typ
     - mid
     - 4.314
     - 0.485
     - 2.575
   * - typ
     - low
     - 4.253
     - 0.238
     - 2.630
   * - slow
     - mid
     - 3.987
     - 0.905
     - 2.108
   * - slow
     - low
     - 3.927
     - 0.636
     - 2.209
   * - fast
     - mid
     - 4.653
     - 0.050
     - 3.070
   * - fast
     - low
     - 4.593
     - -0.175
     - 3.074

The estimate is negative only at fast in low mode. The stress bench measures
the parked gate-drain peak at each mode's OCP1dB drive
(``<mode>_parked_vgd_peak_v``, last column), which holds 3.3 V in every mode
and corner, because at OCP1dB the drain peaks lower than the estimate takes
and the parked gate rises with it through its bypass. Low mode's park level
moves down with its mid node (see Bias), and the 51 ohm load keeps the swing
small enough, so the parked gates keep their hard bypass and no follower
capacitor is drawn.
