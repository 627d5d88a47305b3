=============
Design review
=============

This table carries the findings of the design review of the ascstack plan into the project.
Each row gives the case that breaks the plan, how much it matters, what we changed (or why we
changed nothing) and the test or run that holds it. Build steps 1 to 5 are built: the stacked
cascode pair, the guard rings and the weighted cell array, with our closed-ring rule (``make
check-rings``) and the density comparison (``make density``) described in ``doc/primitives.rst``,
the driver schematic with its bias network, match and first benches, the sp bench, and the MiM
arrays, rppd ladders and RF straps, the compression and stress benches with the large-signal
study, and of step 7 the crossings of the operating range. Rows that name a later step are held
once that step is built.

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
     - The rated lengths are kept in ``layout/rules.py`` and every hv device is drawn at them or longer.
       Gain and area were budgeted again at the longer gate.
     - The generator test ``tests/test_cascode.py::test_refuses_gate_under_rated_length``, in which
       the generator refuses an hv gate under 0.6 um (NMOS) or 0.5 um (PMOS), the rated lengths held
       in ``src/ascstack/layout/rules.py``, and the stress bench, which prints the least drawn length of
       any hv device of the tile against its rated length and fails below it (0.5 um on the
       enable inverters' PMOS, exactly their rated length), build step 6.
   * - DR-2
     - At the fast corner the CG drain-source voltage goes past 3.3 V.
     - ff, 3.6 V, -40 C, full mode, CS and CG both 300 um at 0.6 um, CG gate at 0.85 VDD and 100 ohm
       per side. A half-circuit ngspice run put the CG Vds peak at 3.23 V at 0.9 dB compression and
       at 3.47 V at 1.3 dB, while the drain reached 5.0 to 5.2 V.
     - high
     - The CG levels are taken from a replica of the cascode instead of a fraction of VDD, and the
       CG is drawn wider than the CS (``--wcg``) to raise the mid node. A CG gate that partly follows
       the swing is kept in reserve.
     - The stress bench at every corner and mode and the ``stress_vds`` row, build step 6. On the
       schematic the CG peak is 4.080 V at fast and 3.444 V at typ in full mode, so the row is
       listed in ``signoff/pending`` until the large-signal study closes it.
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
     - pcomp at all three corners, build step 6, with the constant-gm reference of build step 3.
       Full-mode OCP1dB is 14.22, 13.15 and 15.27 dBm at typ, slow and fast on the schematic, so
       slow no longer runs out of current. The span of 2.19 to 2.32 dB is listed.
   * - DR-4
     - Parked CG devices still conduct, and no fixed fraction of VDD works as a park level.
     - With 100 um at 15 mA the low-mode mid node is at 0.63 V against a park level of 1.82 V, so the
       parked cells take about 22 % of the low-mode current. Turning them off at fast needs a park
       level below 0.44 VDD, but the oxide at the 5.06 V drain peak needs 0.49 VDD or more.
     - high
     - The park level is the mid node of the replica, which keeps an off CG near 0 V gate-source at
       every corner. As built, it sits 0.45 V above the replica's mid node (R3-1), and the parked
       fraction is at most 8.1e-07 (slow, low mode) on the schematic (``signoff run
       signoff/drive.toml``, doc/drive.rst).
     - The own row ``parked_fraction`` of the ``op`` bench (the current of the parked
       cells over the mode current, at most 0.01 at every corner, on the schematic until the layout
       exists), build step 3 (driver schematic, bias and match), and the parked-cell current that
       the stress bench prints at each mode's OCP1dB drive (at most 41 uA, at slow in mid mode),
       build step 6.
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
     - The sp bench per mode at the corners and over 40 mismatch samples (spread at most 1.945 dB
       at slow and 1.831 dB over the samples at typ, on the schematic of the large-signal study),
       and ``tests/test_input_capacitance.py``, which holds the CS gate
       capacitance per mode against a Miller estimate (1.667 pF in full mode, 0.5 % more in low
       mode), build step 4 (sp bench). The input stage study (``study/input_stage``) confirmed the
       finding from the other side: a 10 kohm gate feed with four coupling units raised the input's
       Q and S21 by about 1 dB, but full mode gained 0.13 dB more than low mode, so the tile keeps
       its 1 kohm feed and two units.
   * - DR-6
     - The CI time budget does not fit on 2 cores.
     - 12 transient decks (pcomp and stress at 3 corners, repeated for two halved-CG fault entries),
       3 modes each, 20 levels of 36 periods at 50 points, come to about 1.3 million time points.
       That is 54 to 108 minutes on 2 cores before DRC, LVS and extraction start.
     - high
     - The budget is written for 2 cores at 50 minutes. pcomp holds at most 12 levels of 14
       periods, stress stops at the first compressed level, and the halved-CG fault has one entry.
     - A timed 2-core run of ``.ci/run`` (``taskset -c 0,1``) as each bench lands, in
       doc/budget.rst. The pcomp and stress benches are built and timed (build step 6), and the
       layout steps are not built yet.
   * - DR-7
     - Conductors sized for full mode fail in low mode.
     - A low mode with fewer CG units can put 1.2 mA on a drain strip at 3.6 V and 85 C, while a
       minimum Metal1 finger carries 0.36 mA and a via 0.4 mA. The contacts pass, so a check of
       contacts alone would not see it. The mid-node strap carries up to 8.5 mA and had no budget.
     - medium
     - Every conductor is sized for the largest current per unit over the modes and the operating
       range. The strap check covers Metal1 fingers, every via level, contacts and straps.
     - The folded cell array's strap check (``src/ascstack/prim/folded.py``), which sizes and
       holds every conductor of the array for its greatest current over the modes, low mode's
       five CG units among them. ``tests/test_folded.py`` holds one conductor of each kind just
       under and just over its current, and ``ascstack prim array ... --fold 8 --report`` prints the
       current per conductor and mode (doc/drive.rst, Layout), build step 7, part 1.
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
       schematic, and per-fault rows in ``signoff/pending``, build step 7 (driver layout and sign-off).
   * - DR-9
     - The output match leaves out the drain capacitance.
     - About 250 fF at the drain (CG Cgd, junction and strap) is 3.9 mS next to a target of 12.5 mS.
       The drain then sees 73 ohm at -17 degrees instead of 80 ohm, which costs about 0.4 dB.
     - low
     - The match is sized for the drain admittance including the choke and is checked against it.
     - ``tests/test_match.py``, whose ``.ac`` run of the sized match holds the drain at 80 ohm
       within 1 % and 1 degree and catches a match sized without the drain capacitance (69 ohm at
       -30 degrees), build step 3 (driver schematic, bias and match).
   * - DR-10
     - The series R that the choke model takes from Q also drops DC voltage.
     - 10 nH at Q = 10 gives 15.4 ohm, which drops 0.23 V at 15 mA and takes about 0.25 V of drain
       headroom.
     - low
     - None to the model, because the specification prescribes it. The datasheet states the
       pessimism. The stress bench feed is handled in R2-3.
     - Not built yet: the inductor table of the datasheet, build step 8 (views, datasheet and
       crossings).
   * - DR-11
     - The PAE stretch row cannot be reached at the fast corner.
     - Full mode at fast draws 140 mW for no more than 17.4 mW out, which caps PAE at 11.4 %.
     - low
     - None. A current that holds over corners moves fast toward the typical figure, and the row
       gates nothing.
     - pcomp prints ``pae_full_pct`` at every corner, build step 6. On the schematic it reads
       15.84, 14.04 and 17.60 % at typ, slow and fast, so the cap of this estimate does not hold for
       the present bias, and slow is the corner that misses.
   * - DR-12
     - No row holds the drain-bulk voltage.
     - The safe-operating-area levels of the model card give 1.6 V drain-bulk, less than the 3.3 V
       that every drain at VDD sees, so they are warnings and not ratings. No kit document rates the
       junction.
     - low
     - None to the rows. The stress bench prints the drain-bulk and source-bulk peaks for the
       datasheet.
     - The stress bench prints ``vdb_peak_v`` and ``vsb_peak_v`` (5.47 V and 1.70 V at most on
       the schematic), build step 6.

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
     - Holds, and built. In the study of ``study/startup/`` (``sh study/startup/run.sh``) a
       beta multiplier held at zero current at full supply stayed there for 4.6 ms at tt and 1.3 ms
       at ff, -40 C. With a start-up branch of four hv devices it reached its operating-point current
       at tt, ss and ff, and the branch then drew 0.5 uA to 1.8 uA. The bias gets such a branch, and a
       transient bench powers the tile up from discharged nodes and requires the planned current at
       every corner and crossing. In the tile, ``signoff run signoff/drive.toml`` gives a ratio of
       1.0003, 1.0021 and 1.0072 at typ, slow and fast, and the ``startup_removed`` fault fails the
       row at all three. At the eight crossings of the operating range the ratio is 0.9998 to
       1.0000 (``sh study/crossings/run.sh 7 6``) once the row holds the end current against the
       live operating point at the run's corner (see X-1).
     - The ``power_up`` bench (``build/benches/drive_power_up.sp``, rendered by ``ascstack block drive``) in two cases: a ramp from discharged
       nodes with an edge of 10 us or more, and VDD up with the loop held dead by ``.ic`` and then
       released. The own row ``power_up`` in ``signoff/drive.toml`` holds the least end current over
       the live operating-point current at the run's corner between 0.95 and 1.05, and the planted fault
       ``startup_removed`` (``tests/faults/startup_removed.patch``) must fail that row at every
       corner. Build step 3 (driver schematic, bias and match).
   * - R2-2
     - The crossings run only the sp bench, which cannot see the current of a constant-gm bias move
       with temperature (about 1.9 times, following mobility, from 85 C to -40 C). Also, 3.6 V at
       85 C lies in no corner.
     - Built. ``ascstack sim drive --corners`` takes the eight crossings by name, ss and ff at 3.6 V
       and 85 C among them, and the crossings study ran power-up, op, sp, pcomp and stress at all
       of them (see X-1).
     - ``study/crossings`` and doc/crossings.rst, with three crossings held in CI as corners of
       ``signoff/drive.toml``
   * - R2-3
     - The series R of the choke carries the DC current, so the drain rests below VDD and the stress
       rows read low. For example, a 10 nH choke at Q 15 has 10.3 ohm and drops 0.18 V at 18 mA.
     - Built. In the stress bench only, the feed of each choke and output shunt inductor is raised
       by their DC current times their parallel series R, so the drain rests at VDD. The prescribed
       model is kept everywhere else.
     - The stress bench, which refuses a resting drain more than 10 mV from VDD, build step 6.
   * - R2-4
     - Enables that swing rail to rail at 3.6 V put 3.6 V across hv gates and across the off device
       of any inverter.
     - Holds by inspection, since 3.6 V is above the 3.3 V rating. Built: enables are divided by
       0.70 with rppd before they reach any gate, and the switch logic runs from an internal rail of
       three diodes on the reference current. ``dc_terminal_max`` reads 2.878 V at fast on the
       schematic. Area is planned for both.
     - The rppd enable dividers and the internal switch rail in the schematic, with the divider and
       rail values held by ``tests/test_bias.py``, and the own row ``dc_terminal_max`` of the ``op``
       bench (the greatest DC voltage across any terminal pair of any hv device over the modes, at
       most 3.3 V, computed by ``python3 -m ascstack.sim.terminals``). Build step 3 (driver
       schematic, bias and match). The stress rows hold every bias and switch device too, build
       step 6. The switch logic sets the gate-source and gate-bulk peaks at 2.83 V on the
       schematic.
   * - R2-5
     - Stepping the modes with ``alterparam``, with or without ``reset``, does not keep a mismatch
       sample from one mode to the next.
     - Holds in part, not built yet. The study of ``study/mode_stepping/``
       (``sh study/mode_stepping/run.sh``, three hv devices, ``.op``) showed that ``alterparam``
       without ``reset`` leaves the enables unchanged. With ``reset`` the draw was kept only while
       the seed came from ``.options seed`` in the deck, and was drawn again when the seed was set
       once. ``alter`` on the enable sources' DC values changed the enables and kept every draw. The
       benches will step the modes that way, with a check that the draw is kept and the enables move.
       The ``op`` bench does so, and ``tests/test_drive.py`` checks that its enables move. The check
       that a mismatch draw is kept belongs to the sp bench.
     - The ``op`` bench and ``tests/test_drive.py``, build step 3. The draw under mismatch by
       ``tests/test_sp_bench.py``, which runs the sp bench under signoff's seeding and finds one CS
       finger's threshold shift equal over the modes and different between two seeds, build step 4
       (sp bench). The pcomp and stress benches step their modes the same way, and their post steps
       read each mode's enables from its own waveforms and refuse a code that is not the mode's,
       build step 6.
   * - R2-6
     - The series capacitors of the output match sit on the tile, but the tile has no port for their
       load side.
     - Built in the schematic. Two ports are added for the load side of the series capacitors (LOADP
       and LOADN), and OUTP and OUTN stay the drain feeds. The benches, the symbol and the LEF carry the
       same ports.
     - The LOADP and LOADN ports of the schematic and the port test in ``tests/test_drive.py``,
       build step 3 (driver schematic, bias and match). Later also the symbol and the LEF, build
       step 8 (views, datasheet and crossings).

Review of the changes
=====================

Folding in the second review changed the bias, the benches and the build order, so the changed
parts of the plan were read again against the rest of it and the specification. Five cases came
out of that reading, two of them backed by short ngspice runs of a bare constant-gm loop, and the
plan was fixed for all five.

.. list-table::
   :header-rows: 1
   :widths: 6 18 30 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - A parked CG sees the largest gate-drain voltage on the shared drain.
     - ff, 3.6 V, -40 C, mid mode. The parked gate rests at the 1.4 V park level behind its bypass
       while the drain peaks near 4.9 V, so its Vgd is 3.5 V against about 3.2 V on the CGs that
       are on. In low mode it lands near 3.3 V.
     - high
     - The park level sits as far above the mid node as the threshold allows (a few hundred
       millivolts). In every mode that parks a cell the drain peak minus the park level must stay
       under 3.3 V. Where it cannot, the parked gate follows the drain at RF through a small
       capacitor to the mid node instead of a hard bypass to VSS.
     - The ``op`` bench, which prints each parked gate's estimated margin (3.3 V minus the
       expected drain peak of that mode and corner minus the park level), build step 3 (driver
       schematic, bias and match), and ``stress_vgd`` in mid and low mode with the parked
       gate-drain peak printed per mode, build step 6. That peak is 3.199 V at typ and 3.840 V at
       fast in mid mode on the schematic, so the row stays listed.
   * - R3-2
     - The power-up bench passes with the start-up branch deleted.
     - A bare constant-gm loop (hv PMOS 10/2 um, hv NMOS 5/2 and 20/2 um, 20 kohm) started within
       5 us of a 1 us ramp at tt, ff hot and ff cold, and within 0.1 ms of a 1 ms ramp at ss cold.
       A bench that only ramps the supply therefore shows nothing about the start-up.
     - high
     - The bench runs two cases, a ramp from discharged nodes and VDD already up with the loop held
       dead by ``.ic`` and then released. It prints the least end current over the current of the
       bias sizing, the time to 90 % of it and the start-up branch's own current. A planted fault
       deletes the start-up branch.
     - Not built yet: the ``power_up`` row and the ``startup_removed`` fault, build step 3 (driver
       schematic, bias and match).
   * - R3-3
     - The stress bench read its peaks past the OCP1dB drive.
     - With 2 dB steps the first level at least 1 dB compressed lies between 1 dB and about 2.5 dB
       of compression. The half-circuit study read 3.23 V at 0.9 dB and 3.47 V at 1.3 dB, so a
       design at 3.29 V at its true OCP1dB fails, and a met row can flip between landings.
     - medium
     - The bench first finds each mode's OCP1dB input power with the prescribed feed, then runs one
       transient at exactly that power with the raised feed.
     - The stress bench, build step 6. Its post step recomputes each mode's OCP1dB drive from the
       sweep's waveforms as pcomp does and refuses a transient whose drive differs by more than
       0.05 dB (the schematic runs differ by at most 0.0006 dB).
   * - R3-4
     - The crossings missed the extremes of a constant-gm current.
     - The current goes as 1/(mobility x Cox x R^2). The kit's corners make the hv oxide 4 % thicker
       at ss and 4 % thinner at ff, and give rppd 286 and 234 ohm/sq at wcs and bcs. The least
       current is at ff, wcs, 3.0 V, -40 C (about 11.8 mA) and the most at ss, bcs, 3.6 V, 85 C
       (about 37 mA). Neither was listed with its supply and temperature.
     - medium
     - Both are added to the crossings with their supply and temperature and are run first. The
       straps are sized from the second.
     - Not built yet: the crossings run, build step 8 (views, datasheet and crossings), and the
       strap sizing, build step 5 (MiM arrays, rppd ladders and RF straps).
   * - R3-5
     - The raised choke feed stayed at one mode's value.
     - The feed is set from the first operating point (low mode) and full mode is run after it. The
       drain then rests (I_full - I_low) x R under VDD, 0.06 V at fast and about 0.12 V at ss, bcs,
       3.6 V, 85 C.
     - medium
     - The feed is set again from each mode's own operating point whenever the enables change. The
       bench prints each mode's resting drain voltage and fails if it is more than 10 mV from VDD.
     - The stress bench, build step 6, whose feeds are set from each mode's own operating point in
       two rounds. Every mode's drains rest within 1 uV of VDD on the schematic, and
       ``tests/test_stress.py`` fails a drain 10.5 mV off.

Review of the large-signal changes
==================================

A transient run of the first driver schematic, outside the project, showed the span near 2 dB and
the CG drain-source peak near 4.0 V at fast, so the plan gained its Large signal section, the
per-mode on level and more checks on the compression bench. Those changes were read against the
rest of the plan and the specification, with DC sweeps of single hv devices under the kit's corner
models. Seven cases came out, and the plan was fixed for all of them. The compression and stress
benches (build step 6) now run on the schematic, and their figures are in doc/drive.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 18 30 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - No drain load alone meets fast stress and slow OCP1dB, and the on level does not lower the CG
       peak at the OCP1dB drive.
     - The knee fixes the current amplitude at OCP1dB (20.6 mA at fast, 80 ohm). Bringing the fast
       CG peak from 3.98 V to 3.3 V needs at most 47 ohm, while 12 dBm at slow (13.4 dBm at 80 ohm)
       needs at least 58 ohm. 0.26 V more on level at typ gave 1.3 dB more and the same 3.3 V peak,
       and an on level that follows VDD loses about 1.5 dB at slow.
     - high
     - The on level does not follow VDD. The load line is paired with a higher on level or more
       current at slow, and the gain is taken back from the input match. A CG bypass sized as a
       divider, with gate-bulk held, is the stress lever.
     - The large-signal study (``study/large_signal``). Its first attempt (``sh
       study/large_signal/run.sh 1``) ran pcomp and stress at slow and fast over 80 to 47 ohm with a
       1 pF and a 0.5 pF bypass, and no pair closed both ends, as the finding says. Attempts 3 and
       7 paired a lower load with a higher on level (a 2-finger replica) and a smaller bypass. The
       tile is drawn at 51 ohm and 0.5 pF, and ``signoff run signoff/drive.toml`` on the schematic
       gives a CG peak of 3.254 V at fast and a full-mode OCP1dB of 12.36 dBm at slow. The gain
       was not taken back from the input match, because the input stage study found that the gain
       widens the spread (DR-5). S21 clears its row by 0.51 dB at slow.
   * - R4-2
     - Ladder steps made as the constant-gm current times an rppd resistance do not track the mid
       node.
     - I x R goes as 1/(mobility x R), 1.7 times larger at slow than at fast and 2.57 times across
       the crossings, so a 0.6 V step at typ is 0.44 V at fast and 0.74 V at slow. The low-mode mid
       node at slow falls onto the CS knee (0.62 V) with no drive, and at ss, bcs, 3.6 V, 85 C to
       0.47 V against a 0.69 V knee.
     - high
     - Each step is a resistor ratio times a voltage that tracks the CS knee, and the park level
       moves with the parking mode's mid node.
     - Built. An rppd ladder across the replica's CG gives every tap as a share of the replica
       CG's gate-source voltage, and EN2, which is off in low mode alone, selects low mode's on and
       park taps (doc/drive.rst, Bias). ``tests/test_drive_levels.py`` runs the op bench at the
       three corners and the six crossings of the plan and holds every tap at its share within
       0.01, the mid node 0.1 V or more over the CS saturation voltage in every mode (0.34 V or
       more in low mode), and the parked gates 0.25 V or more under the on gates. The op bench,
       which finds the same operating point as the sp bench's small-signal run, prints the mid
       node minus the CS saturation voltage per mode. The sp bench itself is not run at the
       crossings yet (``plan:drive:crossings``).
   * - R4-3
     - A lower low-mode on level drags the park level down, and the parked gate-drain voltage rises.
     - fast, low mode, 80 ohm, span met (Vsw 1.04 V). The park may sit at most 0.45 V over a 0.77 V
       mid node, so the parked gate-drain is 3.6 + 1.04 - 1.22 = 3.42 V. Follower capacitors on four
       gates need about 790 um2 against a 300 um2 margin.
     - medium
     - The parked-gate edge is in the window. The load comes down to about 71 ohm or less, or the
       parked gates follow the drain at RF, decided with the area budget.
     - The stress bench in mid and low mode at every corner prints the parked gate-drain peak and
       the parked cells' current (``<mode>_parked_vgd_peak_v``, ``<mode>_parked_ua``). With the
       51 ohm load and low mode's park level moving with its mid node, the peak is at most
       3.135 V (fast, mid mode) and 3.061 V in low mode, so the load is low enough and no follower
       capacitor is drawn (doc/drive.rst, Parked gates and the drain peak).
   * - R4-4
     - The halved-CG estimate assumed that the full-mode knee does not depend on CG width.
     - Under the CS-knee mechanism, 7 to 5 CG units in full mode and 5 to 3 in low mode lower OCP1dB
       by about 0.85 and 1.4 dB, so the span grows by about 0.5 dB and cannot catch the fault, while
       the CG peak moves about 10 mV.
     - medium
     - The estimate is redone for both kinds of mode code. The entry names the row that the run
       shows to move toward failing, and a miss is listed with the calculation. Codes are never
       chosen for the fault.
     - The ``halve_cg_largest`` entry in ``signoff/drive.toml`` (``tests/faults/halve_cg_largest.patch``)
       against ``spec:stress_vds``. On the large-signal study's schematic the row passes (3.254 V at
       fast) and the faulty copy fails it (3.327 V), so signoff's faults check catches the fault.
       doc/drive.rst prints the change in span, full-mode OCP1dB and CG peak next to the estimate.
   * - R4-5
     - The pcomp checks could not catch a factor of 2 in output power.
     - Compression is a ratio, and a single-ended clipping case misses a differential scale error.
       Power taken as the square of V(LOADP) - V(LOADN) over 2 x 50 ohm reads 3 dB high and passes
       both.
     - medium
     - A differential hand case with the bench's ports and 100 ohm load, available input power
       included, the lowest-level gain against the sp bench's S21 within 0.3 dB per mode, and a
       missing or swapped side that fails.
     - Built. ``tests/test_pcomp.py`` runs a behavioural cubic through the bench's own template,
       balun and 100 ohm load and holds gain, 1 dB input level and OCP1dB to the closed form
       within 0.1 dB (it reads them within 0.025 dB), and refuses a missing side and two sides in
       phase. ``tests/test_pcomp_bench.py`` holds the lowest-level gain of every mode to the sp
       bench's S21 within 0.3 dB at typ, slow and fast.
   * - R4-6
     - The budget still said that stress steps in 2 dB.
     - The stress bench now searches each mode's OCP1dB drive and runs one exact transient, and the
       fault line also holds the EN4 LVS run and the start-up fault.
     - low
     - The sentence is corrected, and the whole run is timed again on 2 cores whenever a bench or
       fault lands.
     - Built. doc/budget.rst gives the two benches' time from ``taskset -c 0,1 signoff run
       signoff/drive.toml`` and the whole clean-clone run of ``.ci/run`` under ``taskset -c 0,1``.
   * - R4-7
     - More low-mode current for the spread costs DC saving.
     - 6 to 12 % more low-mode current takes the saving at fast from about 33 % to 25 to 29 %.
     - low
     - The trade is stated in the plan and the datasheet.
     - pcomp prints ``dc_saving_pct`` at every corner. The study's fourth attempt measured the
       trade at slow (20.8, 16.1 and 11.3 % of saving for a low-mode share of 0.78, 0.84 and 0.90,
       for 0.18 and 0.33 dB of spread), and its seventh chose 0.84 with a larger low step, which
       leaves 16.67 % at slow and 16.79 % at typ and fast. doc/drive.rst (Large signal) states the
       trade.

The large-signal study (``study/large_signal``) and the input stage study
(``study/input_stage``) changed the schematic as follows, each change against
the finding it answers.

.. list-table::
   :header-rows: 1

   * - Change
     - Answers
   * - 51 ohm drain load in place of 80 ohm, and a 0.5 pF CG bypass in place of 1 pF
     - R4-1 and DR-2 (the CG drain-source peak at fast), with R4-3 (the parked gate-drain peak)
   * - 2-finger replica, which raises the on and park levels
     - R4-1 (full-mode OCP1dB at slow, which the lower load and smaller bypass cost)
   * - Level ladder with low mode's own on and park taps, selected by EN2
     - R4-2 (taps that track the CS knee) and R4-3 (a park level that moves with the mid node)
   * - Low mode at 84 % of full mode's current
     - R4-7 (the spread at slow, paid for in DC saving)
   * - Input kept at a 1 kohm feed and two coupling units
     - DR-5 (a higher-Q input gained about 1 dB of S21 but 0.13 dB more in full mode than in low)
   * - 3 kohm rppd from each load pin to VSS
     - No finding of this review. The plan asked for a low-frequency loss at the gate or drain to
       lift mu off 1.0002 at 0.1 GHz, but mu there is 1/\|S22\|, which only a loss on the load side
       can move. The shunt gives 1.032 at slow for 0.08 dB of S21.
   * - Full-mode input trim, low step 0.22 and the on step of 0.07 (crossings study)
     - X-1 and C-2 (the hot spread, the span at ss_cold and the CG gate's crest at most_current)

Review of the crossings
=======================

A run of the chosen schematic's sp bench at the crossings, outside the
project, found the S21 spread over its row at 85 C (X-1). The plan's
paragraphs on the crossings and their mend were then read by one reviewer
who had the specification, the plan and the schematic (C-1 to C-5). The
crossings study (``study/crossings``) ran every bench at the eight crossings
and chose the mend.

.. list-table::
   :header-rows: 1
   :widths: 6 18 30 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X-1
     - The S21 spread exceeds its row at 85 C for every process but ss, which the locked corners
       do not cover.
     - ff, bcs, 3.0 V, 85 C: S21 of 11.23, 12.49 and 13.39 dB in low, mid and full mode, a spread of
       2.16 dB. At ff, 3.6 V, 85 C low mode's CS headroom is 0.26 V against 0.36 V at typ.
     - high
     - The crossings ran before any cell was drawn. The spread read 2.205 dB at ff_hot_high,
       2.163 at ff_hot_low and 2.04 to 2.08 at typical process hot (``sh study/crossings/run.sh 1
       6``, case ``base``). The study found the span at ss_cold (3.873 dB) and the CG4 gates at
       most_current (3.396 V to bulk) missing too. A full-mode input trim, low mode's step at 0.22
       and full and mid mode's on level 0.07 under the replica's gate hold every row at every
       corner and crossing, with the spread at 1.628 dB at worst.
     - doc/crossings.rst, from ``sh study/crossings/run.sh 5 7`` (case ``trim1.5k_k0.22_on0.07``),
       and the corners ff_hot_high, ff_hot_low and ss_cold of ``signoff/drive.toml``, where
       ``signoff run`` holds every row.
   * - C-1
     - With a mid node per cell, a parked cell cannot be parked within the stress rows.
     - The parked cell's CS carries no current, so its own mid node falls toward VSS. At a 1.22 V
       park level the CG conducts (about 1.2 V gate-source against the 0.45 V limit), and with the
       gate at 0.45 V the CG holds about 4.3 V at low-mode OCP1dB at ff, 3.6 V.
     - high
     - A mid node per cell was dropped as a mend. The cells keep one mid node per side.
     - The plan's lever list. Not run in the project, since the mend was never drawn.
   * - C-2
     - A kept row that holds only the spread, at one temperature, misses the span that every mend
       trades at the same crossing.
     - The worst spread is at ff, bcs, 3.6 V, 85 C, the worst span at ff, bcs, 3.0 V, 85 C; a step
       that shrinks the spread took 0.52 to 0.62 dB of span elsewhere.
     - high
     - ff_hot_high and ff_hot_low are corners of ``signoff/drive.toml``, so every row, span and
       spread among them, holds at both, and ss_cold, where the span was thinnest in the study
       (4.157 dB), is a corner too. The CI time is in doc/budget.rst.
     - ``signoff run signoff/drive.toml`` at its six corners.
   * - C-3
     - The full-mode level has no supply room at 3.0 V.
     - The level sits about 0.42 V under VDD at 3.0 V and 85 C, fed by a 160 um PMOS mirror output
       with a saturation voltage of about that much, so a rise puts it in triode.
     - high
     - No level was raised. The study lowered the full and mid level by 0.07 of the replica CG's
       gate-source voltage. The level still falls 51 mV (ff) and 58 mV (ss) from 3.6 V to 3.0 V at
       85 C, with the mirror output at 0.476 V and 0.357 V of drain-source at 3.0 V.
     - doc/crossings.rst (Full-mode level at low supply), from the op bench of case
       ``trim1.5k_k0.22_on0.07``.
   * - C-4
     - A mid node per cell cannot hold the spread.
     - With 5 of 7 CS units active at a 0.84 share, gm goes as sqrt(5/7 x 0.84), -2.22 dB against
       -0.76 dB with the joined node, so the spread rises by about 1.46 dB at every corner.
     - medium
     - The alternative was dropped.
     - The plan's lever list. Not run in the project.
   * - C-5
     - The DC-saving trade came from an older current share.
     - Low mode runs at 0.84 of full mode's current, so the saving is about 16 %, and 10 % at 0.90.
     - low
     - The plan's figures were corrected. The study kept the 0.84 share, so each candidate's saving
       stayed at 16.58 to 17.66 %.
     - pcomp's ``dc_saving_pct`` in every case of ``study/crossings`` (16.72, 16.63 and 16.68 % at
       typ, slow and fast for the chosen point).

Review of the full-mode input trim
==================================

The trim was read against the runs of the crossings study once it was drawn.
Three cases came out.

.. list-table::
   :header-rows: 1
   :widths: 6 18 30 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - The trim is weakest where the spread is widest.
     - Most of its gain step comes from the switch's own channel capacitance, which detunes the
       input match in full mode (128 fF on one side's gate at typ). It took 0.65 dB off the spread
       at ff_hot_high against 0.83 dB at slow (``sh study/crossings/run.sh 2 6``, 1.5 kohm, against
       case ``base``).
     - medium
     - None to the trim. The low step was set for the spread that is left at ff_hot_high, which
       CI holds as a corner.
     - ``tests/test_input_capacitance.py`` (the trim adds 20 to 150 fF in full mode alone) and the
       ff_hot_high corner of ``signoff/drive.toml``.
   * - T-2
     - The drawn trim raises full-mode OCP1dB, so every stress row is read at a larger drive.
     - Full-mode OCP1dB rose from 12.36 to 13.02 dBm at slow and from 14.19 to 14.36 dBm at fast
       (case ``trim1.5k_pcomp``). With step 0.20 the fast CG drain-source peak rose from 3.254 to
       3.271 V. The ideal resistor of the plan's outside run did not move OCP1dB, and the mechanism
       was not isolated.
     - high
     - The on step of 0.07 lowered full mode's level and its OCP1dB again. The fast CG
       drain-source peak is left at 3.291 V, 9 mV under its row.
     - The stress rows at the six corners of ``signoff/drive.toml``. The narrow margin goes into
       the layout step, where extraction moves it.
   * - T-3
     - The trim switch's gate sits on the internal rail.
     - ``full_on`` is the rail, up to 3.1 V, with the switch's bulk at VSS. The switch's greatest
       terminal voltage is 3.105 V at most_current in full mode (stress bench, case
       ``trim1.5k_k0.22_on0.07``).
     - low
     - None. The rail stays under 3.3 V at every corner and crossing.
     - The stress bench and the op bench's ``dc_terminal_max``, which list the trim's devices like
       every other hv device.

Review of the layout plan
=========================

The plan's layout of the driver (three placed cells, the folded array, the capacitors over the
devices, probes and rc extraction, the layout faults and the margins after extraction) was read
against the specification and the schematic of that time, before the crossings study. Five
faults came out, and each was checked against the project's own figures before the plan was
fixed. Two stand in a narrower form than first reported. The halved-CG fault was caught on the
schematic with more to spare than the plan's estimate, so what stands of L-3 is the risk that
extraction takes the catch away. The power-up ratio comes from the voltage across the reference
resistor and not from a device vector, so what stands of L-4 is that the decks' device probes
void a run on an extracted netlist. Where a finding quotes a margin that the crossings mend has
since moved, the row gives the figure of the crossings study's chosen point (Crossings of the operating range).

The layout of build step 7 lands in three parts, and the top cell follows them:

* Part 1 draws the folded cell array of one side in its ptap ring, with conductors sized for
  every mode, the closed-ring rule narrowed to the array, the ring faults and the array signed
  off alone, and splits the schematic into placed cells (the ``drive_side`` subcircuit).
* Part 2 draws the side cell ``drive_side`` with its capacitors, signs it off alone and runs its
  extracted netlist inside the schematic driver.
* Part 3 draws the MOS primitive and the bias cell, and runs the extracted bias inside the
  driver.

.. list-table::
   :header-rows: 1
   :widths: 6 18 30 7 24 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - Re-sizing the on-tile series capacitor for the extracted drain capacitance costs more gain
       than the detuning does.
     - The drain node has a Q of about 1, so 50 fF left untuned costs 0.008 dB. Cancelling it with
       the series capacitor (3.14 to 3.66 pF) moves the drain load to 56 ohm and costs 0.15 dB, and
       0.27 dB for 100 fF. The larger plate also changes the strap it was sized from. The review
       set this against 0.51 dB of S21 margin at slow. At the chosen point S21 reads 10.27 dB at
       slow against at least 10 dB, so a re-sized capacitor would take all of the 0.27 dB left.
     - medium
     - The match is solved again only where the untuned loss exceeds 0.05 dB, with the series
       capacitor held and the off-tile shunt inductor taking up the added capacitance (5.93 nH to
       about 5.54 nH for 50 fF), so nothing is redrawn.
     - Not run yet. The admittance bench on the extracted side inside the schematic driver, with
       the loss of the untuned match printed next to it, build step 7, part 2.
   * - L-2
     - Landing the top cell with rows that the extracted driver misses turns a row met on the
       schematic into a miss.
     - The review named margins of 55 mdB of spread at slow, 46 mV on the fast CG drain-source
       peak and 0.16 dB of span at fast, against strap capacitance and gate-bus resistance. At the
       chosen point the least margins are a spread of 1.628 dB at ff_hot_high against at most
       2 dB, a fast CG drain-source peak of 3.291 V against at most 3.3 V (9 mV), a span of
       4.157 dB at ss_cold against at least 4 dB, and S21 of 10.27 dB at slow against at least
       10 dB.
     - high
     - The side cell is extracted and simulated inside the otherwise schematic driver first. Every
       row is closed on a full local extraction before the top cell and its benches land. A row
       that the extracted driver misses is mended with the levers of the plan's large-signal
       section, and is listed only after three recorded attempts cannot close it.
     - The drawn cell array, extracted and run inside the schematic driver, fails S21 at slow in
       every mode through its CS gate feed resistance, and its CG drain-source peak at fast in
       full mode exceeds 3.3 V. Not run yet: the extracted side inside the schematic driver at
       typ, slow, fast and the three crossings held as corners (``ascstack sim drive`` with the
       extracted side), build step 7, part 2. The extracted bias inside the driver, part 3. Then
       every row closed on a full local extraction (``ascstack sim drive --extracted``) before
       the top cell lands.
   * - L-3
     - The halved-CG catch can be lost after extraction.
     - On the schematic before the crossings study the faulty copy read 3.327 V at fast against
       the 3.3 V row and the good design 3.254 V, so the catch stood 27 mV over the limit. The
       span grows under the fault (by 0.92 to 1.09 dB), so the span row cannot catch it, and
       extraction moves the fast CG peak. The good design now reads 3.291 V at fast, and the
       faulty copy has not been run again on the chosen point (The drive tile, The
       halved-CG fault).
     - medium
     - The catch is shown again on the extracted netlist, and a lost catch is listed under its
       own name with the figures. No entry is made against the span while the run shows it moving
       the passing way, and codes are never chosen for the fault.
     - Not run yet. The ``halve_cg_largest`` entry on the extracted driver, with the change in CG
       Vds, span and full-mode OCP1dB printed at every corner, build step 7, part 3.
   * - L-4
     - Device probes void runs on the extracted netlist, so a fault could be caught through a run
       that cannot be read.
     - The power-up, op and stress decks save ``@n.xdut...[ids]`` vectors of named devices, which
       signoff renumbers in an extracted netlist, so the good design's run errors. The start-up
       fault deletes the nets that a replay of its devices would need. On the schematic that fault
       is already caught through a missing figure at ss_cold, where the held case printed no ratio
       and signoff named the missing value (Crossings of the operating range, Power-up).
     - medium
     - No deck saves or measures a device vector on the extracted netlist. Device figures come from
       replaying the device's terminal voltages on one device of the same size. The start-up fault
       opens the kick device's drain instead of deleting the branch, so the row fails through its
       figure.
     - Not run yet. The replay of terminal voltages in place of device vectors, which also closes
       the stress bench's parked-current reading (``plan:drive:stress_parked_current`` in
       the pending list), with the benches run on the extracted side without an ngspice error,
       build step 7, part 2. The start-up fault that opens the kick device's drain, with its run
       printing a ``power_up_ratio`` under 0.95, part 3.
   * - L-5
     - The faults line of the time budget was too low for the extraction slowdown that the plan
       itself assumes.
     - At a slowdown S of 2.4, pcomp and stress went from 6.7 to 16 minutes and the 6.4 minutes
       of faults to 15.3. The layout faults add at least one DRC, LVS and extraction pass, so the
       total reached 60.3 minutes. The crossings study has since held three more corners, and the
       clean-clone run on 2 cores took 33.4 minutes on the schematic, 13.1 of them in the driver's
       spec check and 14.5 in its faults. At S = 2.4 those two lines come to about 31 and 35
       minutes, and the whole run passes 60 (CI time budget).
     - medium
     - The faults line is S times the schematic's fault time plus one DRC, LVS and extraction pass
       (20 minutes and 53 in total at three corners). Where the measured S is over 2.4 the pcomp
       bench is shortened first, and nothing is added while the total is over 50 minutes. At six
       corners the benches must be shortened, or fewer rows held at the crossing corners, before
       every bench runs on the extracted netlist.
     - The clean-clone run of ``.ci/run`` timed on 2 cores and entered in the CI time budget, build
       step 7, part 1. The slowdown S of each bench on the extracted side on 2 cores, part 2. The
       run is timed again whenever a cell, bench or fault lands.
