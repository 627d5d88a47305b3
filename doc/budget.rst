CI time budget
==============

CI must end within 60 minutes on a 2-core machine. The plan splits that time
as below, and each step's measured time is filled in when it lands. The
measurements come from a clean clone run as
``env -i PATH=... HOME=$(mktemp -d) PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run``,
whose whole run took 2 min 27 s on the commit that added the power-up bench,
3 min 43 s once the sp bench was in, 20 min 32 s once the pcomp and stress
benches and the halved-CG fault were in, 22 min 1 s with the large-signal
study's design options and tests, 19 min 42 s with the study's chosen
point drawn (the tile of commit 1fb49a4), 33 min 26 s once the crossings
study added three corners to ``signoff/drive.toml`` (commit 2a19172), and
41 min 1 s once one side's cell array, its ring faults and the ``drive_side``
subcircuits landed (commit 735c83c).
Per-step times are read from the tools' own timings in that log.

.. list-table::
   :header-rows: 1

   * - Step
     - Plan (min)
     - Measured (min)
   * - install, build every cell and the driver
     - 5
     - about 0.9 (the rest of the run)
   * - unit tests
     - 3
     - 3.6 in the clean-clone run that added the benches (1018 tests, 217 s), 3.2 with the
       study's design options (1051 tests, 191 s), 4.1 with the study's chosen point (1149 tests,
       245 s), 4.4 with the crossings (1240 tests, 266 s) and 4.6 with the cell array (1418 tests,
       278 s), over the plan's line each time. The tile runs of the
       compression and stress cross-checks (``tests/test_pcomp_bench.py`` and
       ``tests/test_stress_bench.py``) take about 100 s of it and ``tests/test_sim.py`` about 60 s.
       The whole run stays far inside its 60 minutes, so the line was left as it is.
   * - ``signoff run`` of the primitives, with its faults
     - 6
     - about 0.7 (faults 21 s)
   * - ``signoff run`` of the driver: DRC, LVS, extraction
     - 8
     - 2.2 for the cell array alone (``drive_array``: DRC 11 s, LVS 1 s, extraction with
       resistance 119 s); the side, bias and top cells are not drawn yet
   * - sp bench, 3 corners and 40 mismatch samples
     - 6
     - about 0.7, inside the driver's spec check of 73 s (``taskset -c 0,1 signoff run signoff/drive.toml``, 1 min 44 s whole)
   * - pcomp and stress benches, 3 corners
     - 12
     - 6.7 when they landed (the driver's spec check rose from 73 s to 473 s, ``taskset -c 0,1
       signoff run signoff/drive.toml``, about 110 s per pcomp run and 125 s per stress run on one
       core, two runs at a time). The driver's whole spec check took 472 s at three corners and
       788 s at six, once the crossings ff_hot_high, ff_hot_low and ss_cold became corners. The
       -10 dBm level of the compression sweep was dropped to pay for part of that. With the
       ``drive_side`` subcircuits it took 1110 s. Other runs used the machine's other cores during
       that run, and the rise was not isolated.
   * - planted faults of the driver
     - 10
     - 6.9 when the halved-CG fault landed (416 s: ``halve_cg_largest``, whose build and stress
       bench at three corners take most of it, and ``startup_removed``), 6.4 with the
       large-signal study's point (384 s), 14.5 at six corners (871 s) and 16.2 with the two ring
       faults of the cell array (972 s; each rebuilds the driver with ``make drive``)
   * - total
     - 50
     - 41.0 (whole clean-clone run with the cell array drawn; in it the unit tests took 278 s for
       1418 tests, the driver's spec check 1110 s and its four faults 972 s)

The three crossing corners doubled the driver's spec and fault lines on the
schematic. The plan's layout budget assumes three corners and an extraction
slowdown of 2.4, which at six corners would take the spec and fault lines
of the last run (18.5 and 16.2 minutes) to about 44 and 39 minutes and the
whole run far past 60. The layout step must
therefore shorten the benches (the pcomp bench first) or hold fewer rows at
the crossing corners before every bench runs on the extracted netlist.

Area budget
===========

The driver is not laid out, so its area row (30000 um2, inductors excluded)
is held against this budget until the layout gives ``drive.area_um2``. The
plan's figures are estimates. Where the schematic now fixes a part, the
drawn area of that part comes from the project's own generators:
``ascstack prim cmim --c C --split 1 --report`` for each capacitor size and
``ascstack prim rppd --values 9.8k,21k,64.4k,30.8k,14k --width 0.5u --report``
for the level ladder with its on-step tap, ``ascstack prim rppd --values 3k
--width 2u --report`` for a load shunt and ``ascstack prim rppd --values 1.5k
--width 2u --report`` for a trim resistor. The cell arrays are drawn (``make drive``), and the
rings, devices and straps keep the plan's figures.

.. list-table::
   :header-rows: 1

   * - Part
     - Plan (um2)
     - Schematic now (um2)
   * - two cell arrays, 7 units each
     - 4500
     - 3617 (2 x 1808.6 um2 drawn with their ptap rings, ``ascstack prim array ... --fold 8
       --report``)
   * - ptap rings around the arrays and the tile
     - 1500
     - 1500 (plan; the arrays' own rings are now in the row above, and the line is kept for the
       bias cell's rings and the tile's)
   * - CG bypass
     - 4300 (6 x 1 pF)
     - 2259 (6 x 0.5 pF at 376.6 um2)
   * - VDD bypass, 8 pF
     - 5700
     - 5817 (8 x 1 pF at 727.1 um2)
   * - input coupling, 2 x 2 pF
     - 2900
     - 2908 (4 x 1 pF)
   * - bias node bypass, 1 pF
     - not listed
     - 727
   * - output series capacitors of the match
     - 2200 (2 x 1.5 pF)
     - 4403 (2 x 3.14 pF at 2201.5 um2, for the 51 ohm drain load)
   * - load shunts, 2 x 3 kohm
     - not listed
     - 119 (2 x 59.6 um2)
   * - reference with start-up, replica, ladders and mirror legs
     - 2000
     - 2182 (the level ladder draws 250.6 um2 where the park resistor drew 68.6 um2)
   * - full-mode input trim: two 1.5 kohm rppd, two 40/0.6 um switches and a NOR
     - not listed
     - 164 (2 x 31.7 um2 of rppd, and 100 um2 for the five devices, an estimate until the MOS
       primitive draws them)
   * - enable dividers, internal switch rail and CG switches
     - 600
     - 600 (plan; the four level switches and one inverter are 2 um devices)
   * - straps, routing, spacing
     - 6000
     - 6000 (plan)
   * - total
     - 29700
     - 30296

The budget is 296 um2 (1.0 %) over the row. The drain load of the
large-signal study is most of it: the output match reaches 51 ohm only with
3.14 pF in series, where 80 ohm took 1.34 pF, and 47 ohm would take 8.8 pF
(12280 um2 for both sides). The smaller CG bypass gives back 2041 um2 of
that. The plan names the VDD bypass as the first lever, to be set by
simulation, and no bench has a supply path that could set it yet. At 5 pF
the budget would be 28115 um2. Until such a bench sizes it, the area row
stays listed in ``signoff/pending`` with this figure.
