=========================================
Coupled coils, LVS and the own extraction
=========================================

The input transformer ``lna_tin`` couples Lb, in series with the base of Q1, to Le, the emitter
degeneration. No field solver exists here, so each coil is simulated through the project's lumped model
and each coupling is estimated from the drawn coil outlines. The kit LVS deck decides which arrangements
can be drawn at all, and this study records the attempts in the order the plan asks for them.

How the kit deck sees a coil
============================

The kit deck makes one inductor device for each merged IND marker (27/0) that carries an ``inductor2``
text (63/0) and exactly two IND pins (27/2) touching the marker edge. TopMetal1 and TopMetal2 inside any
marker are the device core and are cut from routing. The deck measures w, s, d and nr_r from the
TopMetal2 inside the marker, and signoff compares them with the schematic (a d of 30 um in the schematic
against 40 um drawn failed LVS with both values printed, so the sizes are compared).

Coils of the project are drawn by ``layout/coil_draw.py`` in the kit style. A single octagonal turn of
TopMetal2 with d the inner diameter across flats, as the kit PCell measures it, two leads 2.1 um apart,
and an IND marker that follows the track by 0.5 to 1 um, covers both leads and the gap between them, and
is cut at the pin centre line so that each pin straddles the marker edge. A lead that must cross another
coil drops to Metal5 just past its own marker, through TopVia2 and TopVia1.

Attempts
========

Every attempt is drawn by ``study/coils/coil_study.py`` (``make coil-study``) and run with
``signoff run signoff/lna_coils.toml --only drc,lvs``. The coupling k of the study is the filament mutual
inductance M of ``aalna/passives.py`` along the drawn centre lines over the square root of the two Wheeler
inductances. Each centre line is walked from its first pin to its second, so the sign of k follows the
winding. The model K and the geometric k of ``lna_tin`` are given under `Coupling in the model`_.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Layout
     - DRC
     - LVS
     - k
   * - 1
     - kit inductor2 cells side by side, d 100 and 60 um, w 5 um, 120 um apart (an earlier version of
       the study script)
     - PWB.b and off-grid faults where the two square markers meet
     - port labels unread, the markers merged
     - not taken
   * - 1b
     - the same, 200 um apart
     - clean
     - 2 devices and 4 ports match
     - -0.003
   * - 2
     - one kit inductor3, d 100 um, w 5 um, two turns, its halves as the windings
     - clean
     - 1 device and 3 ports match
     - 0.6 in the model, 0.52 to 0.67 by the filament model of the halves. Not usable, because the centre
       tap joins the two windings and the base and emitter windings of the LNA share no node.
   * - 3
     - kit inductor2 cells placed concentric, d 100 and 60 um
     - clean
     - fails: the inner coil's pins lie inside the outer coil's marker, where TopMetal2 is cut, so its
       ports have no label on a shape. The inner cell's leads also overlap the outer cell's leads.
     - 0.25 (with the leads apart)
   * - 4
     - project-drawn coils, concentric, d 100 and 40 um, each marker following its own track, the inner
       leads up and out on Metal5 under the outer coil
     - clean
     - 2 devices and 4 ports match, w 4.999 and d 40.002 um extracted
     - -0.13
   * - 5 (``lna_tin``)
     - as 4, d 99 and 80 um, 2 um of TopMetal2 space at the bottom, Le 2.5 um below the centre of Lb so
       that its leads and via stack fit under the top of Lb, markers 0.5 um outside the tracks
     - clean
     - 2 devices and 4 ports match, through ``signoff run signoff/lna.toml`` as its own cell
     - -0.449

Concentric single turns cannot come closer than the 2 um TopMetal2 space, and Le's exit needs about
7 um at the top, so the mean-radius ratio stays near 0.8. At that ratio single turns couple by 0.45 to
0.49 for diameters of 80 to 120 um (``aalna/passives.py``, filament estimate). The goal of a k of at least
0.5 was not reached with single turns. A higher k needs interleaved multi-turn windings with TopMetal1
crossunders inside each marker, which is not drawn yet. The reference design's final transformer had
a k of 0.45 (its section 4.1.2).

The sign of k is negative as drawn, because Le is the mirror image of Lb and both are walked from pin p to
pin m. ``tests/test_coupling.py`` holds that drawing Le with its leads down instead, nets kept, reverses
the sign. The polarity that the input match needs is fixed when the transformer is sized, by choosing
which lead of Le goes to the emitter.

The coils of attempt 5 by the modified Wheeler formula are Lb 251 pH and Le 199 pH. These are the
study's sizes, not those of the input match. Attempt 5 is kept as the fixed case
``tests/cases/lna_sizes_case.toml``, and the ``lna_tin`` figures of the sections below up to `The chosen
transformer`_ are of that geometry, as drawn when they were taken.

Lumped model
============

``models/inductors.spice`` (written by ``aalna views`` from ``aalna/passives.py``) holds ``inductor``
and ``inductor3`` with the kit symbols' pins and parameters. L is the modified Wheeler value for an
octagonal spiral, R = 2 pi 20 GHz L / 12, and the substrate pin is left open because the extraction
holds the capacitance. The parameter ``lead`` adds the inductance of the coil's own leads. signoff takes
only kit devices, resistors and capacitors in an extracted netlist, so the own extraction puts the lead
inductance there.

Coupling in the model
---------------------

A K line scales with the inductors that it names, and the ``l1`` of each model coil holds L plus its
``lead``. ``aalna views`` therefore writes

    K = M / sqrt((Lb + lead_b)(Le + lead_e))

into ``models/lna_coupling.spice``, so that the extracted ``lna_tin``, whose coils carry their leads,
simulates exactly the filament mutual M. The lead inductances come from ``lna_tin`` drawn in memory by
``layout/lna_tin.py`` and passed through the lead calculation of the own extraction, so the coupling file
and ``build/extracted/lna_tin.spice`` hold the same leads (``tests/test_coupling.py`` compares them). A
schematic netlist has ``lead=0`` and simulates M sqrt(Lb Le / ((Lb + lead_b)(Le + lead_e))), 5.4 % less
than M for ``lna_tin``.

The geometric k is M over the square root of the two Greenhouse self inductances of the drawn centre lines
(3 um TopMetal2). Both figures are written as comment lines in the coupling file. For ``lna_tin``
(``make views``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Lb
     - Le
     - Pair
   * - Wheeler L (pH)
     - 251.2
     - 198.8
     -
   * - Greenhouse self inductance of the centre line (pH)
     - 232.9
     - 179.0
     -
   * - Leads in series (pH)
     - 3.37
     - 20.32
     -
   * - Filament mutual M (pH)
     -
     -
     - -100.27
   * - Geometric k
     -
     -
     - -0.4910
   * - Model K
     -
     -
     - -0.4245

The K line held M / sqrt(Lb Le) = -0.4487 before, which leaves the leads out and overstates the simulated
mutual (by more than 4 % for leads of 3.4 and 20.3 pH in ``tests/test_passives.py``). With the committed
coupling file, the inductor models and the leads above, ngspice gives a mutual of -100.26 pH at 20 GHz
from the open-circuit voltage of Le (``pytest -s
tests/test_coupling.py::test_committed_k_simulates_the_mutual``).

Greenhouse and Wheeler
----------------------

The kit PCell's ``lEstim`` does not follow its geometry in this kit (every inductor2 reads 33.3 pH and
every inductor3 221.5 pH), so Wheeler is compared with it at the two default cells only (+5.5 % and
-2.8 %). A Greenhouse sum (segment self inductance plus signed Neumann mutuals) is the second calculation
for d of 40 to 150 um, 1.6 % to 11 % below Wheeler. The Neumann mutual of two coaxial 128-gon loops of
radius 50 and 40 um agrees with the closed form of two circular loops within 0.03 %
(``tests/test_passives.py``).

Own extraction
==============

``make extract`` runs ``aalna/extract.py`` on every cell that holds coils and writes
``build/extracted/CELL.spice``, which signoff takes as the cell's ``extracted`` netlist. Each IND marker
with its text and two pins is one coil. w and d are measured from the TopMetal2 inside the marker, and
each coil is named after the schematic inductor on the same two nets, so the K lines find it. Each wire
net gets:

- the series resistance of its metal by squares and sheet resistance, and of its cuts in parallel
  (Magic's typical values of the kit: Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and
  TopMetal2 0.011 ohm/sq; 9, 2.2 and 1.1 ohm for Via1 to Via4, TopVia1 and TopVia2),
- the capacitance to substrate by area and fringe, half at the port and half at the coil end,
- the inductance of its straight pieces (Greenhouse bar formula),
- capacitance to every other wire net, by overlap of metals one above the other and sidewall within 3 um.

Each merged polygon of a lead is taken as a bar along the longer side of its box, and a square polygon (a
via pad) as a pad without direction. The two leads of a coil carry opposite currents, so the coil's
``lead`` is L_a + L_b - 2 M_ab. M_ab sums Grover's mutual inductance of parallel filaments over every pair
of parallel bars of the two leads that lie side by side, at the geometric mean distance of the two strips.
Bars at right angles, bars on one line (end to end or stacked) and pads add no mutual. The same
calculation gives the leads of the coupling file.

The coil's own TopMetal2 inside the marker gets its area and fringe capacitance, half at each end. Two
coils get the TopMetal2 sidewall capacitance of the rules, 227.3 aF um / (gap + 1.893 um), summed over
every stretch of facing coil edges within 20 um, each at its own gap and over the shorter of the two
edges. Edges where the marker cuts the TopMetal2 are not sidewalls and are left out. The winding
capacitance is put half between each pair of ends. A wire net under the TopMetal2 of a coil couples to it
by the overlap rule, half to each end of the coil, from the wire's coil-side node.

``tests/test_extract.py`` holds a lone coil and coupled pairs (centred, offset, and either side of the
20 um reach) to hand values of these sums, and two opposite Metal5 bars to Grover's closed form.

For ``lna_tin``, ``make extract`` (``python -m aalna.extract build/gds/lna_tin.gds --cell lna_tin
--schematic build/netlist/lna_tin.spice --out build/extracted/lna_tin.spice``) prints the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lb (``in``, ``base``)
     - Le (``emit``, ``gnd``)
   * - Resistance of each lead (ohm)
     - 0.057
     - 2.48
   * - Inductance of each lead (pH)
     - 1.68
     - 14.08
   * - Mutual of the two leads (pH)
     - 0
     - 3.92
   * - Leads in series, the coil's ``lead`` (pH)
     - 3.37
     - 20.32

The Metal5 pair of Le runs 19.1 um side by side at a pitch of 7.1 um, which gives its mutual. Outside its
marker each lead of Lb is a piece 5 um wide and 1 um long, taken as a bar across the lead, and the two
such bars lie on one line, so they have none. The winding capacitance of Lb to Le
is 11.12 fF by the local gaps, where the least gap (2 um) over the whole run gave 16.7 fF. Each Metal5
lead of Le adds 0.071 fF to Lb. The netlist holds 65.92 fF of wiring and coil capacitance in all (the sum
of its capacitors, printed by the same command). The least-gap rule gave 71.4 fF.

The capacitance moves the tuning as the second review feared. Seen from its ports at 20 GHz, Le of the
extracted ``lna_tin`` (198.8 pH of model L and 20.3 pH of leads) looks like 234.3 pH in ngspice, because of
the 19.3 fF on its emitter side. The hand value L / (1 - w^2 L C) is 234.8 pH (``pytest -s
tests/test_extract.py::test_extracted_coil_cell_simulates``).

The same sums were compared once with Magic's RC extraction of ``lna_q1core`` (``python -m aalna.extract
build/gds/lna_q1core.gds --cell lna_q1core --compare-magic build/signoff/lna/netlists/lna_q1core.spice``,
after the coupling between nets was added). For the comparison the own figures of each labelled net add its
capacitance to substrate and to the other labelled nets: the overlap of metals one above the other, outside
the MIM plates, and the sidewall capacitance within 3 um on one metal, with Magic's typical values.

.. list-table::
   :header-rows: 1

   * - Net
     - Own C (fF)
     - Magic C (fF)
     - Own R (ohm)
     - Magic R (ohm)
   * - emit
     - 14.20
     - 15.29
     - 6.30
     - 0
   * - gnd
     - 28.99
     - 54.53
     - 15.87
     - 16896
   * - in
     - 13.77
     - 11.87
     - 19.58
     - 24.10
   * - out
     - 11.00
     - 15.60
     - 25.99
     - 0
   * - vbias
     - 0.17
     - 0.24
     - 0.37
     - 15.22
   * - vcas
     - 44.52
     - 56.12
     - 74.11
     - 1.19

Every net holds at least half of Magic's capacitance (``gnd`` 53 %, the least). Magic's figures also hold
the coupling to the unlabelled net ``mid`` (6.1 fF to ``gnd``), which the comparison leaves out. Before the
coupling between nets was added, ``emit`` and ``gnd`` held 44 % and 47 %. The own resistance is the squares
of the whole net, which overstates a net that is a wide plate or a bus (``vcas``). Magic extracts no
resistance in wires to an npn13G2 and lumps the substrate under the bias resistor into ``gnd``, so neither
resistance column checks the other. ``lna_q1core`` keeps Magic's extraction in signoff.

The chosen transformer
======================

The input-match search (``doc/lna_sizing.rst``, step 4) drew ``lna_tin`` anew: Lb is one turn of 5 um
TopMetal2 with an inner diameter of 165.5 um, and Le one turn of 3 um with 20.5 um, placed beside Lb 3 um
from its outer edge with both sets of leads down. The emitter takes Le's right lead. The cell passes
DRC and LVS through ``signoff run signoff/lna.toml``, and ``make views`` and ``make extract`` give:

.. list-table::
   :header-rows: 1

   * - Figure
     - Lb
     - Le
   * - modified Wheeler L
     - 436.6 pH
     - 45.7 pH
   * - Greenhouse L of the drawn centre line
     - 436.9 pH
     - 36.8 pH
   * - leads in series (own extraction)
     - 3.37 pH
     - 1.62 pH
   * - filament mutual M
     - 4.49 pH
     -
   * - geometric k and model K
     - +0.0354 and +0.0311
     -

The wiring and coil capacitance of the cell is 53.45 fF, and the winding capacitance between the two coils
1.41 fF. Note that Wheeler and the Greenhouse sum differ by 24 % on this small Le, against 7 to 11 % on
the larger coils, so Le carries more model error than Lb. Multi-turn coils are drawn
(``doc/multiturn_coils.rst``), and the search weighed two and three turns of Lb, but the kept design has one.

Not done yet
============

A test that compares a notch frequency of the schematic and the extracted netlist (design review R10)
is not built.

The sidewall capacitance between a lead and a coil that it passes is not taken. In ``lna_tin`` the
TopMetal2 ends of Le's leads of the study geometry, outside its marker, lie 2.1 um from the inner edge of Lb.
