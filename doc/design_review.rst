=============
Design review
=============

This table carries the findings of the design review of the ascstack plan into the project.
Each row gives the case that breaks the plan, how much it matters, what we changed (or why we
changed nothing) and the test or run that holds it. Only the stacked cascode pair of build step 1
is being built now, so most rows name the later step whose test or bench will hold the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 18 30 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The 3.3 V gate rating applies only at the rated gate lengths.
     - The SG13G2 Process Specification (sections 2.4 and 2.5) gives VGS max 3.3 V only for gates of
       at least 0.6 um (NMOS) and 0.5 um (PMOS). A pair drawn at the 0.45 um of ``Gat.a3`` has no
       rating at all, so the stress rows would be checked against a limit that does not hold for it.
     - high
     - The rated lengths are kept in ``rules.py`` and every hv device is drawn at them or longer.
       Gain and area were budgeted again at the longer gate.
     - The generator test ``tests/test_cascode.py::test_refuses_gate_under_rated_length``, in which
       the generator refuses an hv gate under 0.6 um (NMOS) or 0.5 um (PMOS), the rated lengths held
       in ``src/ascstack/rules.py``. Later also the least drawn length printed by the stress bench,
       build step 5 (pcomp and stress benches).
   * - DR-2
     - At the fast corner the CG drain-source voltage goes past 3.3 V.
     - ff, 3.6 V, -40 C, full mode, CS and CG both 300 um at 0.6 um, CG gate at 0.85 VDD and 100 ohm
       per side. A half-circuit ngspice run put the CG Vds peak at 3.23 V at 0.9 dB compression and
       at 3.47 V at 1.3 dB, while the drain reached 5.0 to 5.2 V.
     - high
     - The CG levels are taken from a replica of the cascode instead of a fraction of VDD, and the
       CG is drawn wider than the CS (``--wcg``) to raise the mid node. A CG gate that partly follows
       the swing is kept in reserve.
     - Not built yet: the stress bench at the fast corner in every mode and the ``stress_vds`` row,
       build step 5 (pcomp and stress benches).
   * - DR-3
     - A bias that tracks VDD and the rppd sheet resistance loses OCP1dB at slow and the span at fast.
     - A current set by (VDD - Vgs)/R falls to 0.785 of nominal at slow and rises to 1.26 at fast.
       At slow, full mode runs out of current (11.4 mA, 12.5 dBm at best before losses). At fast, full
       mode runs out of voltage while low mode runs out of current, and the span shrinks from 4.0 dB
       at slow to 0.6 dB at fast. A half-circuit ngspice run with a fixed gate bias at ss and 85 C
       reached only 5.5 dBm per side at 1 dB compression.
     - high
     - A constant-gm reference with a single rppd resistor sets the current. Switched mirror legs
       give the mode currents, and no enable drives a bias resistor.
     - Not built yet: pcomp at all three corners, build step 5 (pcomp and stress benches), with the
       constant-gm reference of build step 4 (driver schematic and sp bench).
   * - DR-4
     - Parked CG devices still conduct, and no fixed fraction of VDD works as a park level.
     - With 100 um at 15 mA the low-mode mid node is at 0.63 V against a park level of 1.82 V, so the
       parked cells take about 22 % of the low-mode current. Turning them off at fast needs a park
       level below 0.44 VDD, but the oxide at the 5.06 V drain peak needs 0.49 VDD or more.
     - high
     - The park level is the mid node of the replica, which keeps an off CG near 0 V gate-source at
       every corner.
     - Not built yet: a schematic test that parked current stays under 1 % of the mode current,
       build step 4 (driver schematic and sp bench), and the parked-cell current printed by the
       stress bench, build step 5 (pcomp and stress benches).
   * - DR-5
     - Switching CG units moves S21 through the Miller capacitance and the input match.
     - With a resonant input match tuned for one mode, going from 7 to 2 CG units adds about 23 % to
       the CS input capacitance and detunes it. A hand estimate then gives 14.0, 12.5 and 10.1 dB, a
       spread of 3.9 dB. An ngspice run with no input match shows only the direct effect, 0.7 dB from
       7 to 2 units and 0.06 dB from 7 to 5.
     - high
     - The input match is kept at low Q with an rppd resistor at each CS gate, and at least 5 of the
       7 CG units stay on in every mode until the per-mode budget shows otherwise. The span comes
       from the CS current and the CG on level.
     - Not built yet: the sp bench per mode at the corners and over 40 mismatch samples, and a hand
       check of the input capacitance per mode, build step 4 (driver schematic and sp bench).
   * - DR-6
     - The CI time budget does not fit on 2 cores.
     - 12 transient decks (pcomp and stress at 3 corners, repeated for two halved-CG fault entries),
       3 modes each, 20 levels of 36 periods at 50 points, come to about 1.3 million time points.
       That is 54 to 108 minutes on 2 cores before DRC, LVS and extraction start.
     - high
     - The budget is written for 2 cores at 50 minutes. pcomp holds at most 12 levels of 14
       periods, stress stops at the first compressed level, and the halved-CG fault has one entry.
     - Not built yet: a timed 2-core run of ``.ci/run`` (``taskset -c 0,1``) as each bench lands,
       build steps 4 to 6 (driver schematic to driver sign-off).
   * - DR-7
     - Conductors sized for full mode fail in low mode.
     - A low mode with fewer CG units can put 1.2 mA on a drain strip at 3.6 V and 85 C, while a
       minimum Metal1 finger carries 0.36 mA and a via 0.4 mA. The contacts pass, so a check of
       contacts alone would not see it. The mid-node strap carries up to 8.5 mA and had no budget.
     - medium
     - Every conductor is sized for the largest current per unit over the modes and the operating
       range. The strap check covers Metal1 fingers, every via level, contacts and straps.
     - Not built yet: the strap check tests, with a case just past each limit, build step 3 (MiM
       arrays, rppd ladders and RF straps).
   * - DR-8
     - The halved-CG fault moves no named row, and one pending row for the whole faults check would
       hide regressions.
     - With the mid node joined, the full-mode knee does not depend on CG width and the CG Vds peak
       moves by only about 25 to 50 mV. Two entries (span and stress) would each have to fail alone,
       and an uncaught entry listed as ``drive:faults`` would also mask a lost LVS or ring catch.
     - medium
     - The fault has one entry, with its outcome worked out on the schematic. A miss is listed
       under its own name, and the locked pending list names each fault.
     - Not built yet: the single halved-CG fault entry in ``drive.toml``, worked out on the
       schematic, and per-fault rows in ``signoff/pending``, build step 6 (driver layout and sign-off).
   * - DR-9
     - The output match leaves out the drain capacitance.
     - About 250 fF at the drain (CG Cgd, junction and strap) is 3.9 mS next to a target of 12.5 mS.
       The drain then sees 73 ohm at -17 degrees instead of 80 ohm, which costs about 0.4 dB.
     - low
     - The match is sized for the drain admittance including the choke and is checked against it.
     - Not built yet: the L-match test against an ``.ac`` run, build step 4 (driver schematic and sp
       bench).
   * - DR-10
     - The series R that the choke model takes from Q also drops DC voltage.
     - 10 nH at Q = 10 gives 15.4 ohm, which drops 0.23 V at 15 mA and takes about 0.25 V of drain
       headroom.
     - low
     - None to the model, because the specification prescribes it. The datasheet states the
       pessimism. The stress bench feed is handled in R2-3.
     - Not built yet: the inductor table of the datasheet, build step 7 (views, datasheet and
       crossings).
   * - DR-11
     - The PAE stretch row cannot be reached at the fast corner.
     - Full mode at fast draws 140 mW for no more than 17.4 mW out, which caps PAE at 11.4 %.
     - low
     - None. A current that holds over corners moves fast toward the typical figure, and the row
       gates nothing.
     - Not built yet: pcomp printing ``pae_full_pct`` at every corner, build step 5 (pcomp and
       stress benches).
   * - DR-12
     - No row holds the drain-bulk voltage.
     - The safe-operating-area levels of the model card give 1.6 V drain-bulk, less than the 3.3 V
       that every drain at VDD sees, so they are warnings and not ratings. No kit document rates the
       junction.
     - low
     - None to the rows. The stress bench prints the drain-bulk and source-bulk peaks for the
       datasheet.
     - Not built yet: the stress bench output, build step 5 (pcomp and stress benches).

Second review
=============

The cases below came from a second reading of the plan and the specification (issue 7).

.. list-table::
   :header-rows: 1
   :widths: 7 33 40 20

   * - ID
     - Case
     - Outcome
     - Where it is held
   * - R2-1
     - The constant-gm reference has no start-up circuit, and no bench powers the tile up from 0 V,
       so a reference that stays at zero current would go unnoticed.
     - Holds, not built yet. In the study of ``study/startup/`` (``sh study/startup/run.sh``) a
       beta multiplier held at zero current at full supply stayed there for 4.6 ms at tt and 1.3 ms
       at ff, -40 C. With a start-up branch of four hv devices it reached its operating-point current
       at tt, ss and ff, and the branch then drew 0.5 uA to 1.8 uA. The bias gets such a branch, and a
       transient bench powers the tile up from discharged nodes and requires the planned current at
       every corner and crossing.
     - Pending row ``plan:drive:startup``
   * - R2-2
     - The crossings run only the sp bench, which cannot see the current of a constant-gm bias move
       with temperature (about 1.9 times, following mobility, from 85 C to -40 C). Also, 3.6 V at
       85 C lies in no corner.
     - Not built yet. The crossings run sp, pcomp and stress, and ss and ff at 3.6 V and 85 C are
       added to them.
     - Pending row ``plan:drive:crossings``
   * - R2-3
     - The series R of the choke carries the DC current, so the drain rests below VDD and the stress
       rows read low. For example, a 10 nH choke at Q 15 has 10.3 ohm and drops 0.18 V at 18 mA.
     - Not built yet. In the stress bench only, the feed of each choke is raised by its DC current
       times its series R, so the drain rests at VDD. The prescribed model is kept.
     - Pending row ``plan:drive:stress_choke_feed``
   * - R2-4
     - Enables that swing rail to rail at 3.6 V put 3.6 V across hv gates and across the off device
       of any inverter.
     - Holds by inspection, since 3.6 V is above the 3.3 V rating. Not built yet. Enables are divided
       with rppd before they reach any gate, and the switch logic runs from an internal rail below
       3.3 V at every corner. Area is planned for both.
     - Pending row ``plan:drive:enable_levels``
   * - R2-5
     - Stepping the modes with ``alterparam``, with or without ``reset``, does not keep a mismatch
       sample from one mode to the next.
     - Holds in part, not built yet. The study of ``study/mode_stepping/``
       (``sh study/mode_stepping/run.sh``, three hv devices, ``.op``) showed that ``alterparam``
       without ``reset`` leaves the enables unchanged. With ``reset`` the draw was kept only while
       the seed came from ``.options seed`` in the deck, and was drawn again when the seed was set
       once. ``alter`` on the enable sources' DC values changed the enables and kept every draw. The
       benches will step the modes that way, with a check that the draw is kept and the enables move.
     - Pending row ``plan:drive:mode_stepping``
   * - R2-6
     - The series capacitors of the output match sit on the tile, but the tile has no port for their
       load side.
     - Not built yet. Two ports are added for the load side of the series capacitors (LOADP and
       LOADN), and OUTP and OUTN stay the drain feeds. The benches, the symbol and the LEF carry the
       same ports.
     - Pending row ``plan:drive:load_ports``
