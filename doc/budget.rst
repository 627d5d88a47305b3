CI time budget
==============

CI must end within 60 minutes on a 2-core machine. The plan splits that time
as below, and each step's measured time is filled in when it lands. The
measurements come from a clean clone run as
``env -i PATH=... HOME=$(mktemp -d) PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run``,
whose whole run took 2 min 27 s on the commit that added the power-up bench,
3 min 43 s once the sp bench was in, 20 min 32 s once the pcomp and stress
benches and the halved-CG fault were in, and 22 min 1 s with the large-signal
study's design options and tests.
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
     - 3.6 in the clean-clone run that added the benches (1018 tests, 217 s), and 3.2 in the
       latest (1051 tests, 191 s), over the plan's line either way. The tile runs of the
       compression and stress cross-checks (``tests/test_pcomp_bench.py`` and
       ``tests/test_stress_bench.py``) take about 100 s of it and ``tests/test_sim.py`` about 60 s.
       The whole run stays far inside its 60 minutes, so the line was left as it is.
   * - ``signoff run`` of the primitives, with its faults
     - 6
     - about 0.7 (faults 21 s)
   * - ``signoff run`` of the driver: DRC, LVS, extraction
     - 8
     - not built (no layout); op and power-up benches 31 s at three corners, startup_removed fault 29 s
   * - sp bench, 3 corners and 40 mismatch samples
     - 6
     - about 0.7, inside the driver's spec check of 73 s (``taskset -c 0,1 signoff run signoff/drive.toml``, 1 min 44 s whole)
   * - pcomp and stress benches, 3 corners
     - 12
     - 6.7 (the driver's spec check rose from 73 s to 473 s when they landed, ``taskset -c 0,1
       signoff run signoff/drive.toml``; about 110 s per pcomp run and 125 s per stress run on one
       core, two runs at a time)
   * - planted faults of the driver
     - 10
     - 6.9 (416 s in the same run: ``halve_cg_largest``, whose build and stress bench at three
       corners take most of it, and ``startup_removed``)
   * - total
     - 50
     - 22.0 (whole clean-clone run with the study's design options; in it the unit tests took
       191 s for 1051 tests, the driver's spec check 535 s and its faults 503 s)
