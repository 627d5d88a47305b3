Primitives
==========

Every primitive is one cell in one file, drawn by Python that writes Magic Tcl,
with a netlist rendered from the same parameters. Each passes the kit's DRC,
LVS and extraction on its own in ``signoff/prims.toml``. The stacked cascode
pair is described in ``doc/cascode.rst``. This page covers the guard ring, the
weighted cell array, our closed-ring rule and the density comparison with the
kit's own devices, the RF strap with its current-density check, the MiM
array and the rppd ladder.

Guard ring
----------

A guard ring is a closed band of contacted tap diffusion with Metal1 all
round. It is drawn in a cell of its own around a cell that is already built in
the same build folder, and the inner cell is placed in it at the origin::

    .venv/bin/ascstack prim ring --around cascode_10f --kind ptap --report

We measure the inner cell's GDS layer by layer and put each side of the ring
at the least distance that the rules allow from it, so the ring surrounds
exactly the cell that sign-off judges. For cascode_10f the ptap ring stands
Act.b (0.21 um) from the end ties on the left and right, and Gat.d (0.07 um)
from the gate-contact poly at the top and bottom, where Cnt.e binds at the
same place.

The ptap ring is thick-oxide tap, like the cascode's end ties. A thin tap
would have to keep TGO.b from the inner cell's thick oxide and would sit
0.54 um from the inner Activ instead of 0.21 um. The ring taps the substrate,
so it and the inner cell's B are one net. The ntap ring is thin tap in an
NWell of its own, on its own net NW, 0.86 um (NW.e + NW.d1 or NW.e + NW.f1)
from the inner Activ on every side. Contacts run along each side and stay out
of the corners, so that Metal1 runs past every cut at both ends. In the
schematic the ring is only its port, because LVS reads a tap as a wire.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Drawn (um2)
     - Rule minimum (um2)
   * - ring_ptap_cascode_10f
     - D GCG GCS S B
     - 127.836
     - 127.504
   * - ring_ntap_cascode_10f
     - D GCG GCS S B NW
     - 152.456
     - 152.456

The areas come from ``ascstack prim ring ... --report``. On the ptap ring the
0.26 % over the minimum is Magic's. In the ring cell the thick-oxide band over
each side is 0.84 um wide, and Magic widens it to TGO.f (0.86 um) on the left
and right. The ring is rectangular, so around an irregular inner cell it
leaves slack.

Weighted cell array
-------------------

The array holds the cascode cells of 1, 2 and 4 units of the driver on one
Activ strip of contacted finger pairs, inside a closed ptap ring. Sources,
drains, mid nodes and CS gates are common to all cells, and each cell has its
own stretch of the CG gate bus above the strip, so a cell is switched by its
CG gate alone. Sizes are given per unit, and a cell of weight k holds k units::

    .venv/bin/ascstack prim array --cells 1,2,4 --wcs 4u --fingers 1 --report

The strip is written as ``core_<name>`` and the ring around it under the
array's own name. Exactly three distinct weights are taken, one for each
enable. The closest CG buses of two cells sit across one drain column. At
0.6 um gate length their gap is 0.565 um against 0.18 um (M1.b), so no finger
has to move.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - D
     - Metal2
     - shared drain
   * - CG1, CG2, CG4
     - Metal1
     - CG gate of the cell of 1, 2 and 4 units (named after the weights)
   * - MID
     - Metal2
     - joined mid node of all cells
   * - GCS
     - Metal1
     - shared CS gate
   * - S
     - Metal2
     - shared source
   * - B
     - Metal1
     - substrate, the end ties and the ptap ring

For the cell of ``signoff/prims.toml`` (one 4 um finger pair a unit) the strip
is 73.849 um2 against a rule minimum of 73.849 um2, and the ringed array is
100.219 um2 against 99.932 um2 (``ascstack prim array --cells 1,2,4 --wcs 4u
--fingers 1 --report``).

Given the array current and the mode table, the command also prints the
current that each conductor carries in every mode (finding DR-7)::

    .venv/bin/ascstack prim array --cells 1,2,4 --wcs 4u --fingers 1 \
        --current 37m --modes low=101,mid=110,full=111

A parked cell carries no current and the on cells share it equally, which the
park level must make true. The greatest figures over the modes at 37 mA are:

.. list-table::
   :header-rows: 1

   * - Conductor
     - Greatest (mA)
     - Set by
   * - per CG unit and per CG finger
     - 7.400
     - low
   * - per drain contact column and per Metal1 drain strip
     - 14.800
     - low
   * - per CS finger
     - 5.286
     - every mode
   * - mid-node strap, all MID straps together
     - 8.457
     - low

A drain column's figure counts the whole column's current through its one
Metal1 strip. 14.8 mA on a 4 um Metal1 strip is far above what the SG13G2
Process Specification (section 2.15) allows, which is fine for a sign-off test
cell, but the driver's finger count must come from the strap check.

Closed-ring rule
----------------

Extraction cannot tell whether a guard ring is there, so we check it with our
own rule in KLayout Python. ``make check-rings`` runs
``python -m ascstack.checks.rings`` over every ``build/gds/array_*.gds`` and
fails when there is none. The array is every hv gate of the cell (GatPoly over
Activ under ThickGateOx, flattened), so an array placed in a larger top cell
is found too. Each gate must lie in a hole of one merged ptap polygon (Activ
in pSD, outside NWell, nBuLay and PWell block). The Metal1 over that polygon
must form a closed loop around the gate. The ring needs a contact under
Metal1 on each of its four sides, and no point of it may lie more than 6 um
(LU.d1) from one, measured along the ring. A one-grid gap in Activ, pSD or
Metal1 opens the ring, and end ties may touch or merge with it. A GDS with no
hv gate fails as "no array found", and a missing, empty or unreadable file
fails. Each file gets one line, for example::

    build/gds/array_1_2_4.gds: pass, 14 hv gates inside 1 closed ptap ring

Known limits of the rule: the four sides are taken from the bounding box of
the hole, which is exact only for a rectangular hole. Square growth reaches
about 8.5 um instead of 6 um along a 45 degree ring. A contact under a Metal1
island that is not part of the closed strap still counts. Ring width and
spacing are left to DRC. Every hv gate counts as array, so an hv PMOS in NWell
in the driver would also need a ptap ring around it, and the rule must be
narrowed before it runs on the driver.

Density against the kit's devices
---------------------------------

``make density`` draws the CS and CG devices of each cell again as two
``nmosHV`` instances of the kit's KLayout library ``SG13_dev``, with the same
total width, finger count and gate length, and checks that every instance is
whole. The pair is placed both in a row, Act.b (0.21 um) apart, and stacked,
with the gate end caps Gat.b (0.18 um) apart, and the smaller of the two
counts. With an even finger count both ends of a PCell are its source, so the
two devices cannot share a diffusion. For a like-for-like figure the kit pair
also gets a ``ptap1`` tie at each end, drawn as ours (0.30 um wide, 0.21 um
away, inside ThickGateOx). Areas are bounding boxes of all drawn layers, and
the ratio is ours over the kit's.

.. list-table::
   :header-rows: 1

   * - Cell
     - ascstack (um2)
     - kit with ties (um2)
     - Ratio
     - kit bare (um2)
     - Ratio
   * - cascode_2f
     - 15.125
     - 19.122
     - 0.791
     - 15.624
     - 0.968
   * - cascode_10f
     - 95.558
     - 110.729
     - 0.863
     - 101.931
     - 0.937
   * - cascode_10f_mid
     - 101.720
     - 110.729
     - 0.919
     - 101.931
     - 0.998
   * - cascode_20f
     - 220.760
     - 248.507
     - 0.888
     - 236.695
     - 0.933
   * - cascode_4f_wcg
     - 36.353
     - 38.032
     - 0.956
     - 31.321
     - 1.161

The table comes from ``make density``. Two things pull in opposite
directions. The kit pair has no gate contacts, gate buses or Metal2 straps,
while ours carries all of them. The PCell draws its ThickGateOx 0.52 um past
Activ along the gates, where the rules need only TGO.a (0.27 um), which
inflates the kit's areas. Only cascode_4f_wcg is larger than the bare kit
pair, because its contacted mid diffusion and the step to the wider CG cost
more than two separate devices. Odd finger counts are not measured.

RF strap
--------

A strap is a straight wire drawn at the least width that carries its current,
with an optional via stack at its far end::

    .venv/bin/ascstack prim strap --current 8.5m --layer metal2 --length 20u --report
    .venv/bin/ascstack prim strap --current 8.5m --layer metal2 --length 20u --to topmetal1 --report

The limits come from the SG13G2 Process Specification, section 2.15. They hold
for 11 years at 105 C (Attachment A, item A.v), so we use them unchanged at our
85 C corners. Where the document differs from the plan's summary we follow the
document: Metal2 to Metal5 carry a fixed 0.6 mA from 0.2 um to 0.3 um wide and
2 mA/um only above that, and the document also rates TopMetal2 and TopVia2.

.. list-table::
   :header-rows: 1

   * - Conductor
     - Limit (section 2.15)
     - Least size
   * - Metal1
     - 0.36 mA up to 0.36 um, 1 mA/um above
     - M1.a, 0.16 um
   * - Metal2 to Metal5
     - 0.6 mA from 0.2 um to 0.3 um, 2 mA/um above
     - M2.a and Mn.a, 0.20 um
   * - TopMetal1
     - 15 mA/um
     - TM1.a, 1.64 um
   * - TopMetal2
     - 16 mA/um
     - TM2.a, 2.00 um
   * - Cont
     - 0.3 mA a cut
     - 1 cut
   * - Via1 to Via4
     - 0.4 mA a cut
     - 1 cut
   * - TopVia1
     - 1.4 mA a cut
     - 1 cut
   * - TopVia2
     - 10 mA a cut
     - 1 cut

``src/ascstack/currents.py`` holds the table, sizes a conductor for a current
on the 5 nm grid and never under the layer's minimum width, and refuses a
width or a cut count under what the current needs. The strap runs along x on
``--layer``. With ``--to`` its far end becomes a pad on every metal up to that
layer, as wide as the widest metal of the stack needs, with the least cut
count at each level. A strap wider than Slt.c (30 um) is refused, because we
draw no slits.

A strap is one net, so both ends carry the one port A, and its schematic holds
only that port. signoff's LVS refuses a schematic with no device, so the strap
cells stand in ``signoff/pending`` with a ``tool:`` reason. In their place,
``ascstack prim strap`` reads the written GDS back and fails unless it holds
only metal and cuts, forms one net through every cut, has pin A at both ends,
and has every metal as wide and every cut level as full as the current needs.
The cells pass the kit's DRC and extraction.

.. list-table:: Straps of ``signoff/prims.toml`` (``ascstack prim strap ... --report``)
   :header-rows: 1

   * - Cell
     - Strap
     - Cuts
     - Drawn (um2)
   * - strap_m2_8m5
     - Metal2 4.25 um wide, 20 um long
     - none
     - 85.0
   * - strap_m2_tm1_8m5
     - Metal2 4.25 um, pad 2.10 x 4.25 um
     - 22 Via2, 22 Via3, 22 Via4, 7 TopVia1
     - 85.0
   * - strap_m1_m2_1m85
     - Metal1 1.85 um, pad 0.70 x 1.85 um
     - 5 Via1
     - 18.5
   * - strap_tm1_tm2_37m
     - TopMetal1 2.47 um, pad 7.78 x 2.47 um
     - 4 TopVia2
     - 49.4

With ``--current``, ``--modes`` and ``--sizes``, ``ascstack prim array`` also
prints the least conductor for every figure of its current table at that
figure's greatest current over the modes. For the drive array
(``--cells 1,2,4 --wcs 80u --wcg 112u --fingers 8 --current 37m --modes
low=101,mid=110,full=111 --sizes``) the low mode sets every figure. A drain
strip carries 1.85 mA and needs 1.85 um of Metal1, 5 Via1 cuts and 7 contacts,
and the mid-node crossing of 8.46 mA needs 4.23 um of Metal2 as one strap. The
cascode strip as drawn today has 0.21 um Metal1 columns and twelve 0.205 um MID
straps, so the driver layout must take the current up column by column. The
limits are DC limits, and the RF current on the drain straps is not included.

MiM array
---------

The MiM array splits one capacitance into equal square ``cap_cmim`` units
that share both plates. The units stand MIM.b (0.6 um) apart in columns and
rows on one Metal5 bottom plate, which reaches MIM.c (0.6 um) past the outer
units. One TopMetal1 plate covers every unit and the gaps between them. We
merge it over the gaps because two TopMetal1 plates 0.6 um apart would break
TM1.b. Each unit reaches the top plate through its own field of top vias,
0.42 um inside the MIM edge::

    .venv/bin/ascstack prim cmim --c 2p --split 4 --report

The unit side is the 5 nm grid value that brings the units closest to the
request at cap_typ, 1.5 fF/um2 and 0.04 fF/um of perimeter (SG13G2 Process
Specification, section 2.12). A unit is at least 1.64 um a side, because its
TopMetal1 stays on the MIM and must be TM1.a wide, and at most 75 um, by
MIM.g. Within these limits the grid misses a request by at most 0.3 %, and a
request that it misses by more than 1 % is refused. The rows and columns
always fill every place, so a prime split gives one row. We never set Magic's
``guard``, which would turn a ``cap_cmim`` into a ``cap_rfcmim``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Plate
   * - PLUS
     - TopMetal1
     - top, first in the netlist
   * - MINUS
     - Metal5
     - bottom, labelled on the edge left of the units

.. list-table:: MiM cells of ``signoff/prims.toml`` (``ascstack prim cmim ... --report``)
   :header-rows: 1

   * - Cell
     - Units
     - Capacitance (fF)
     - Drawn (um2)
     - Rule minimum (um2)
   * - cmim_2p_4
     - 4 of 18.205 um, 2 x 2
     - 2000.183
     - 1460.004
     - 1460.004
   * - cmim_1p_1
     - 1 of 25.765 um
     - 999.875
     - 727.111
     - 727.111

The rule minimum is the units at MIM.b apart and the Metal5 plate MIM.c past
them, which is exactly what is drawn, so the density row only catches a
drawing that grows later. Magic writes the MIM's top vias as Vmim (129/0),
which the kit's DRC deck does not hold to the TopVia1 rules, so
``tests/test_cmim.py`` holds every unit's cuts inside MIM.d and TV1.d. The
MINUS pin sits on the 0.6 um Metal5 edge, where only a Via4 down to Metal4
fits, and a tile that reaches it from above needs a wider Metal5 tab.

rppd ladder
-----------

The ladder is a row of straight ``rppd`` segments in series on one GatPoly
strip, for the bias dividers. Each body is sized from its value with the kit's
formula at res_typ and 27 C, 260 ohm/sq over the width plus 12 nm and 35 ohm um
at each head, and drawn on the 5 nm grid. The heads between bodies are shared
and carry one row of square contacts (no bar contacts) exactly Rppd.c from
each body, under a Metal1 tap. A substrate tie beyond T0 gives the resistors'
third terminal its own port::

    .venv/bin/ascstack prim rppd --values 2k,1k,1k --report

Values are in ohms, with k or meg allowed, and run from T0 on. ``--width``
sets every body's width (default 1 um, at least 0.5 um by Rppd.a). A value at
or under the two heads' resistance (70 ohm at 1 um), or one that needs a body
shorter than Rppd.e, is refused.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - T0
     - left end of the first segment
   * - T1 to Tn
     - taps between segments, Tn the right end
   * - B
     - bulk of every segment (substrate tie)

The drawn area is (0.85 + 2 x 0.43 + (n - 1) x 0.56 + sum of l + 0.18) um by
(w + 0.4) um: the tie and its space, the end and shared heads, and EXTBlock and
SalBlock past the poly. That is also the rule minimum that ``--report``
prints, for example 24.864 um2 for ``rppd_2k_1k_1k``, which ``signoff run
signoff/prims.toml`` measured too. The example draws 1999.4, 1000.0 and
1000.0 ohm (``--report``), and an ngspice run of its netlist at res_typ gave
1999.45, 1000.04 and 1000.04 ohm.

Magic writes rppd without EXTBlock (111/0), and without it the kit's LVS finds
no device. After Magic, the command adds EXTBlock with KLayout over every
GatPoly shape that carries a body (GatPoly under pSD and SalBlock), grown by
Rppd.d (0.18 um), closes gaps under EXTB.b and writes the GDS back in place.
``python -m ascstack.layout.extblock build/gds/rppd_2k_1k_1k.gds rppd_2k_1k_1k``
checks a GDS. EXTBlock lives only in the GDS, never in the ``.mag``, so the
GDS is what sign-off must read. LVS does not compare resistor bodies, so
``tests/test_rppd.py`` computes each segment's value from the drawn GDS and
holds it within 1 % of the schematic. Values are sized at res_typ and 27 C
only, and one segment is always one straight body, so a large value gets long.
