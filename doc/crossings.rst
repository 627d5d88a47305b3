Crossings of the operating range
================================

The locked corners of ``signoff/drive.limits.toml`` pair ss with 85 C and ff
with -40 C. The operating range (3.0 V to 3.6 V, -40 C to 85 C) also allows
a fast process hot, a slow process cold and 3.6 V at 85 C, and the
constant-gm current moves furthest where the passives work against the
transistors. These eight crossings are run by name with ``ascstack sim drive
--corners`` and are listed in ``CROSSINGS`` in ``src/ascstack/block/drive.py``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - VDD (V)
     - Temp (C)
     - Held in CI
   * - ss_cold
     - ss
     - wcs
     - 3.0
     - -40
     - yes
   * - ff_hot_low
     - ff
     - bcs
     - 3.0
     - 85
     - yes
   * - ss_hot_high
     - ss
     - wcs
     - 3.6
     - 85
     - no
   * - ff_hot_high
     - ff
     - bcs
     - 3.6
     - 85
     - yes
   * - least_current
     - ff
     - wcs
     - 3.0
     - -40
     - no
   * - most_current
     - ss
     - bcs
     - 3.6
     - 85
     - no
   * - tt_hot_low
     - tt
     - typ
     - 3.0
     - 85
     - no
   * - tt_hot_high
     - tt
     - typ
     - 3.6
     - 85
     - no

What was mended
---------------

The schematic of the large-signal study missed four rows at the crossings
(``sh study/crossings/run.sh 1 6``, case ``base``). The S21 spread read
2.205 dB at ff_hot_high, 2.163 dB at ff_hot_low and 2.04 to 2.08 dB at
typical process hot, because low mode's CS nears its knee when hot. The span
read 3.873 dB at ss_cold. The CG4 gates reached 3.396 V to bulk and 3.382 V
to the drain of their PMOS switch at most_current, where full mode's on
level is highest. The crossings study (``study/crossings/README.md``) mended
all four with three changes, which are now the tile's defaults:

* a full-mode input trim per side, an ``sg13_hv_nmos`` switch and 1.5 kohm
  of ``rppd`` from the CS gate to the bias node, on in full mode alone,
* low mode's step down the level ladder raised from 0.18 to 0.22, which
  gives span for some of the spread that the trim bought,
* full and mid mode's on level taken 0.07 of the replica CG's gate-source
  voltage under the replica's gate, from a new ladder tap, which keeps the
  CG gates inside gate-bulk at most_current.

Against case ``base``, the three together take 0.74 to 1.15 dB off full
mode's S21 and 0.13 to 0.31 dB off low mode's, at every corner and crossing.

Every binding row and every row of our own now holds at the three locked
corners and the eight crossings on the schematic. The narrowest margins,
from the tables below:

.. list-table:: Least margin of each row over typ, slow, fast and the eight crossings
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Margin
   * - ocp1db_full
     - least_current
     - 12.30 dBm
     - 0.30 dB
   * - ocp1db_span
     - ss_cold
     - 4.157 dB
     - 0.157 dB
   * - s21_min
     - slow, low mode
     - 10.27 dB
     - 0.27 dB
   * - s21_spread
     - ff_hot_high
     - 1.628 dB
     - 0.372 dB
   * - mu_min
     - ss_hot_high
     - 1.032
     - 0.032
   * - stress_vgs
     - most_current
     - 3.077 V
     - 223 mV
   * - stress_vgd
     - most_current, full mode, the CG4 switch PMOS of side N
     - 3.247 V
     - 53 mV
   * - stress_vgb
     - most_current, full mode, a CG4 finger of side N
     - 3.262 V
     - 38 mV
   * - stress_vds
     - fast, full mode, a CG1 finger of side P from OUTP to its mid node
     - 3.291 V
     - 9 mV
   * - power_up
     - fast
     - 0.9998
     - 0.0498
   * - parked_fraction
     - ff_hot_high, mid mode
     - 1.50e-05
     - 0.00999
   * - dc_terminal_max
     - most_current
     - 3.055 V
     - 245 mV

The CG drain-source peak at fast is the tightest row. It is a locked corner,
and the trim made it tighter: the trim raised full-mode OCP1dB, and the
stress rows are read at the OCP1dB drive. The 40 mismatch samples at typ
(``sh study/crossings/run.sh 7 6``, case ``chosen_mc``) give a spread of
1.002 to 1.066 dB and an S21 of at least 11.69 dB.

Which crossings CI holds
------------------------

``signoff/drive.toml`` adds ff_hot_high, ff_hot_low and ss_cold as corners,
so ``signoff run`` holds every row there as at the locked corners: the hot
spread at 3.6 V, the span at 3.0 V in the same corner, and the span at
ss_cold, the one crossing whose miss had a cause of its own. The other five
crossings are held only in the study's runs. Typical process hot misses the
spread by the same mechanism as ff hot, and read 0.13 to 0.31 dB under
ff_hot_high in every case of the study (0.13 to 0.16 dB before the trim,
0.24 to 0.31 dB with it). most_current was mended through
the on level and is not in CI, so a change that lifts full mode's on level
must run it again. signoff runs the 40 mismatch samples of
``s21_spread_mismatch`` at the typical corner only, so the hot spread is
held at ff_hot_high without mismatch.

Full-mode level at low supply
-----------------------------

The full and mid level is fed from the replica's gate ``vrep``, which the
160 um PMOS mirror output drives, so its room at 3.0 V is VDD minus
``vrep``. From the op bench of case ``trim1.5k_k0.22_on0.07``:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - vrep (V)
     - Full-mode on level (V)
     - Mirror output drain-source (V)
   * - ff_hot_low
     - 3.0
     - 2.524
     - 2.424
     - 0.476
   * - ff_hot_high
     - 3.6
     - 2.577
     - 2.475
     - 1.023
   * - slow
     - 3.0
     - 2.643
     - 2.539
     - 0.357
   * - ss_hot_high
     - 3.6
     - 2.704
     - 2.597
     - 0.896

The level falls 51 mV (ff, 85 C) and 58 mV (ss, 85 C) from 3.6 V to 3.0 V,
so the mirror output is near its saturation edge at 3.0 V. The study lowered
the level rather than raising it, so no rise is capped.

Power-up
--------

The power-up row holds the least end current of the ramp and the held case
against the reference's live operating point at the run's corner. The live
current moves from 67.3 uA (least_current) to 137.2 uA (most_current),
against the 94.9 uA of the bias sizing, as a constant-gm current must, so a
ratio to the sizing current would only measure that. At every corner and
crossing the ratio is 0.9998 to 1.0000 (``sh study/crossings/run.sh 7 6``).
At ss_cold the held case needs ``.option itl1=5000`` to start from the dead
state. With the start-up removed (the ``startup_removed`` fault, in the
clean-clone CI run of commit 2a19172) even that was not enough there: the
held case released with VP at 2.46 V, so the bench printed no ratio at
ss_cold. The fault was caught by the figure at the five other corners
(ratios under 2e-6), but signoff named the missing value at ss_cold first.

Tables per corner
-----------------

Every row at each corner and crossing, with its worst mode or device. The
tables were printed by ``python3 study/crossings/table.py`` over the run
folders of ``sh study/crossings/run.sh 5 7`` (case
``trim1.5k_k0.22_on0.07``) and ``sh study/crossings/run.sh 7 6`` (cases
``chosen_power_up_*``). The stretch rows ``pae_full`` and ``dc_saving`` miss
nearly everywhere and gate nothing.

The devices are named as in the flat schematic that these runs simulated.
Since the schematic places one ``drive_side`` per side, ``xdut.xarray_p.xcg1``
of these tables is ``xdut.xside_p.xarray.xcg1`` today, and likewise for side N.

.. list-table:: typ: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 12.87 dBm
     - 0.871 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.402 dB
     - 0.402 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 11.98 dB
     - 1.979 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.032 dB
     - 0.968 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.035
     - 0.035
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.840 V
     - 0.460 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.853 V
     - 0.447 V
     - full, xdut.xfull_select.xna (gate xdut.en1_b, drain xdut.full_on)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.855 V
     - 0.445 V
     - full, xdut.xtrim_p (gate xdut.full_on, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.855 V
     - 0.445 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 10.96 %
     - -4.038 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.72 %
     - -13.277 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 2.198e-07
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.827 V
     - 0.473 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At typ: full-mode on level 2.388 V, low-mode CS headroom 0.3196 V.

.. list-table:: slow: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 12.39 dBm
     - 0.388 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.715 dB
     - 0.715 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 10.27 dB
     - 0.272 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.167 dB
     - 0.833 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.032
     - 0.032
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.828 V
     - 0.472 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.890 V
     - 0.410 V
     - full, xdut.xsw4n.xp (gate xdut.en4_b, drain xdut.cg4_n)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.906 V
     - 0.394 V
     - full, xdut.xarray_n.xcg25 (gate xdut.cg4_n, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.869 V
     - 0.431 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 10.72 %
     - -4.284 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.63 %
     - -13.367 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 1.468e-06
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.813 V
     - 0.487 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At slow: full-mode on level 2.539 V, low-mode CS headroom 0.2954 V.

.. list-table:: fast: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 13.75 dBm
     - 1.755 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.276 dB
     - 0.276 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 13.79 dB
     - 3.792 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 0.9374 dB
     - 1.063 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.039
     - 0.039
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.751 V
     - 0.549 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 3.074 V
     - 0.226 V
     - low, xdut.xarray_p.xcg9 (gate xdut.cg2_p, drain outp)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.757 V
     - 0.543 V
     - full, xdut.xtrim_p (gate xdut.full_on, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 3.291 V
     - 0.009 V
     - full, xdut.xarray_p.xcg1 (drain outp, source xdut.mid_p)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 11.96 %
     - -3.043 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.68 %
     - -13.319 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 1.221e-08
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.878 V
     - 0.422 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 0.9998
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At fast: full-mode on level 2.227 V, low-mode CS headroom 0.3362 V.

.. list-table:: ss_cold: misses dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 13.06 dBm
     - 1.059 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.157 dB
     - 0.157 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 12.20 dB
     - 2.196 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 0.7268 dB
     - 1.273 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.033
     - 0.033
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.918 V
     - 0.382 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.933 V
     - 0.367 V
     - full, xdut.xfull_select.xna (gate xdut.en1_b, drain xdut.full_on)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.940 V
     - 0.360 V
     - full, xdut.xtrim_p (gate xdut.full_on, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.940 V
     - 0.360 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 15.26 %
     - 0.259 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.64 %
     - -13.364 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 3.349e-10
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.909 V
     - 0.391 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At ss_cold: full-mode on level 2.356 V, low-mode CS headroom 0.4205 V.

.. list-table:: ff_hot_low: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 12.54 dBm
     - 0.538 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.320 dB
     - 0.320 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 10.93 dB
     - 0.933 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.597 dB
     - 0.403 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.038
     - 0.038
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.630 V
     - 0.670 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.811 V
     - 0.489 V
     - full, xdut.xsw4n.xp (gate xdut.en4_b, drain xdut.cg4_n)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.827 V
     - 0.473 V
     - full, xdut.xarray_n.xcg25 (gate xdut.cg4_n, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.655 V
     - 0.645 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 9.052 %
     - -5.948 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 17.18 %
     - -12.818 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 1.451e-05
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.613 V
     - 0.687 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At ff_hot_low: full-mode on level 2.424 V, low-mode CS headroom 0.2051 V.

.. list-table:: ss_hot_high: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 12.85 dBm
     - 0.847 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.641 dB
     - 0.641 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 10.57 dB
     - 0.573 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.174 dB
     - 0.826 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.032
     - 0.032
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.949 V
     - 0.351 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.974 V
     - 0.326 V
     - full, xdut.xfull_select.xna (gate xdut.en1_b, drain xdut.full_on)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.979 V
     - 0.321 V
     - full, xdut.xtrim_p (gate xdut.full_on, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.993 V
     - 0.307 V
     - low, xdut.xarray_p.xcg1 (drain outp, source xdut.mid_p)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 9.418 %
     - -5.582 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.83 %
     - -13.173 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 1.458e-06
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.930 V
     - 0.370 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At ss_hot_high: full-mode on level 2.597 V, low-mode CS headroom 0.3042 V.

.. list-table:: ff_hot_high: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 13.19 dBm
     - 1.192 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.430 dB
     - 0.430 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 11.23 dB
     - 1.227 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.628 dB
     - 0.372 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.038
     - 0.038
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.670 V
     - 0.630 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.926 V
     - 0.374 V
     - low, xdut.xarray_n.xcg9 (gate xdut.cg2_n, drain outn)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.896 V
     - 0.404 V
     - full, xdut.xarray_n.xcg25 (gate xdut.cg4_n, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 3.095 V
     - 0.205 V
     - full, xdut.xarray_p.xcg1 (drain outp, source xdut.mid_p)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 8.250 %
     - -6.750 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 17.35 %
     - -12.646 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 1.497e-05
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.985 V
     - 0.315 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At ff_hot_high: full-mode on level 2.475 V, low-mode CS headroom 0.2117 V.

.. list-table:: least_current: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 12.30 dBm
     - 0.296 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.269 dB
     - 0.269 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 12.17 dB
     - 2.168 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 0.7396 dB
     - 1.260 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.033
     - 0.033
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.653 V
     - 0.647 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.663 V
     - 0.637 V
     - full, xdut.xfull_select.xna (gate xdut.en1_b, drain xdut.full_on)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.666 V
     - 0.634 V
     - full, xdut.xtrim_p (gate xdut.full_on, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.666 V
     - 0.634 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 13.37 %
     - -1.630 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.78 %
     - -13.217 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 5.943e-09
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.642 V
     - 0.658 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At least_current: full-mode on level 2.080 V, low-mode CS headroom 0.3455 V.

.. list-table:: most_current: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 13.94 dBm
     - 1.936 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.484 dB
     - 0.484 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 11.12 dB
     - 1.118 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.454 dB
     - 0.546 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.038
     - 0.038
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 3.077 V
     - 0.223 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 3.247 V
     - 0.053 V
     - full, xdut.xsw4n.xp (gate xdut.en4_b, drain xdut.cg4_n)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 3.262 V
     - 0.038 V
     - full, xdut.xarray_n.xcg25 (gate xdut.cg4_n, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 3.105 V
     - 0.195 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 9.405 %
     - -5.595 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.93 %
     - -13.074 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 3.063e-06
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 3.055 V
     - 0.245 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 1.000
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At most_current: full-mode on level 2.796 V, low-mode CS headroom 0.2770 V.

.. list-table:: tt_hot_low: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 12.43 dBm
     - 0.428 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.512 dB
     - 0.512 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 10.67 dB
     - 0.668 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.354 dB
     - 0.646 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.035
     - 0.035
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.741 V
     - 0.559 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.846 V
     - 0.454 V
     - full, xdut.xsw4n.xp (gate xdut.en4_b, drain xdut.cg4_n)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.862 V
     - 0.438 V
     - full, xdut.xarray_n.xcg25 (gate xdut.cg4_n, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 2.772 V
     - 0.528 V
     - full, xdut.xfull_select.xna (drain xdut.full_on, source 0)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 9.889 %
     - -5.111 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 16.88 %
     - -13.124 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 4.453e-06
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.726 V
     - 0.574 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 0.9999
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At tt_hot_low: full-mode on level 2.479 V, low-mode CS headroom 0.2514 V.

.. list-table:: tt_hot_high: misses pae_full (stretch), dc_saving (stretch)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Margin
     - Worst
   * - ocp1db_full
     - pcomp.ocp1db_full_dbm
     - min 12 dBm
     - 13.04 dBm
     - 1.041 dBm
     - full
   * - ocp1db_span
     - pcomp.ocp1db_span_db
     - min 4 dB
     - 4.596 dB
     - 0.596 dB
     - full - low
   * - s21_min
     - sp.s21_min_db
     - min 10 dB
     - 10.96 dB
     - 0.964 dB
     - low
   * - s21_spread
     - sp.s21_spread_db
     - max 2 dB
     - 1.375 dB
     - 0.625 dB
     - full - low
   * - mu_min
     - sp.mu_min
     - min 1
     - 1.035
     - 0.035
     - low
   * - stress_vgs
     - stress.vgs_peak_v
     - max 3.3 V
     - 2.810 V
     - 0.490 V
     - full, xdut.xfull_select.xpb (gate xdut.en2_b, source xdut.xfull_select.x)
   * - stress_vgd
     - stress.vgd_peak_v
     - max 3.3 V
     - 2.918 V
     - 0.382 V
     - full, xdut.xsw4n.xp (gate xdut.en4_b, drain xdut.cg4_n)
   * - stress_vgb
     - stress.vgb_peak_v
     - max 3.3 V
     - 2.931 V
     - 0.369 V
     - full, xdut.xarray_n.xcg25 (gate xdut.cg4_n, bulk 0)
   * - stress_vds
     - stress.vds_peak_v
     - max 3.3 V
     - 3.041 V
     - 0.259 V
     - full, xdut.xarray_p.xcg1 (drain outp, source xdut.mid_p)
   * - pae_full (stretch)
     - pcomp.pae_full_pct
     - min 15 %
     - 8.946 %
     - -6.054 %
     -
   * - dc_saving (stretch)
     - pcomp.dc_saving_pct
     - min 30 %
     - 17.05 %
     - -12.946 %
     -
   * - parked_fraction
     - op.parked_fraction
     - max 0.01
     - 4.530e-06
     - 0.010
     - mid
   * - dc_terminal_max
     - op.dc_terminal_max
     - max 3.3 V
     - 2.944 V
     - 0.356 V
     -
   * - power_up
     - power_up.power_up_ratio
     - 0.95 to 1.05
     - 0.9998
     - 0.050
     -

Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2 is no figure of a simulated bench).

At tt_hot_high: full-mode on level 2.532 V, low-mode CS headroom 0.2589 V.
