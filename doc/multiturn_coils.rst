================
Multi-turn coils
================

A multi-turn coil is an octagonal TopMetal2 spiral of one to three turns in the kit ``inductor2`` style,
drawn by ``draw_spiral`` in ``layout/coil_draw.py`` from the geometry of ``spiral_shapes`` in
``layout/coils.py``. d is the inner diameter of the innermost turn across flats, w the track width and s
the spacing between turns. The single-turn coils of ``draw_coil`` are drawn as before, and ``lna_tin``
does not change.

Drawing
=======

Both leads leave the bottom flat of the outer turn, s apart, as on a single turn. The spiral winds in by
half turns: the left half of the outer turn, the right half of the next one, and so on, once round the
innermost turn, and back out over the halves it skipped. A turn hands over to the next one at the top
flat after the outer turn and at the bottom flat after the second, so that a 3-turn coil has one crossing
at the top and one at the bottom.

At a crossing the inward track stays on TopMetal2 as a 45 degree bridge. The outward track stops on each
side of the bridge and passes under it on a TopMetal1 crossunder of width w, which lands under each
TopMetal2 end on a w by w box holding as many TopVia2 cuts as fit (2 by 2 for w of 5 um). Each track end
stops 0.914 s + w / sqrt(2) from the crossing centre, rounded up to the 5 nm grid (5.455 um for w of
5 um and s of 2.1 um), so that it keeps s from the bridge.

The IND marker is the octagonal ring from 1 um outside the outer turn to 1 um inside the innermost turn,
and a box over both leads that stops at the pin centre line. It also holds the ``inductor2`` text, the
PWell block and the no-fill layers, as on a single turn.

.. list-table::
   :header-rows: 1

   * - Size
     - Rule
   * - w and s
     - at least 2.01 um, because a 45 degree edge whose corners are on the 5 nm grid can lose up to 4 nm
       against the 2.0 um of TM2.a and TM2.b
   * - d, w and s
     - multiples of 0.01 um, so that every half size lies on the 5 nm grid
   * - d
     - at least ``least_diameter_um``: the innermost flat holds the crossing and its via landing
       (50.49 um for w of 5 um and s of 2.1 um), or on a single turn the two leads
   * - turns
     - 1, 2 or 3

Every other size raises ``ValueError``. The least d is never above the kit PCell's own least d
(``passives.minimum_diameter_um``), so every coil that the model accepts can be drawn. For three turns the
kit's least d is larger (84.76 um for w of 5 um and s of 2.1 um), because the kit brings both ends out
from the innermost turn on TopMetal1 leads beside the bottom crossing.

How the kit deck measures a spiral
==================================

The kit deck merges TopMetal1 and TopMetal2 inside the marker into the device core. nr_r is the number
of separate TopMetal2 pieces in the core, so a spiral of n turns must have exactly n - 1 crossunders. w
and s are the least width and space of that TopMetal2, and d is the width of the core's bounding box less
2 n w and 2 (n - 1) s. signoff compares all four with the schematic within 1 %, so a schematic with nr_r=3
against a drawn 2-turn coil fails LVS, and so does d of 86 um against 85 um drawn.

Study cells
===========

``study/coils/multiturn_study.py`` writes each coil as a cell of its own, with a small TopMetal2 pad under
the port labels p and m, and a SPICE schematic holding one kit ``inductor`` instance. The drawn
inductance is the Greenhouse sum along the drawn centre line from LA to LB, with TopMetal2 3 um thick
(``tests/test_multiturn.py``).

.. list-table::
   :header-rows: 1

   * - Cell
     - d (um)
     - Turns
     - Leads
     - Extracted w, s, d (um)
     - DRC
     - LVS
     - Greenhouse (pH)
     - Wheeler (pH)
   * - ``coil_t2``
     - 60
     - 2
     - down
     - 4.999, 2.1, 60.004
     - clean
     - 1 device and 2 ports match
     - 453.9
     - 511.0
   * - ``coil_t3``
     - 85
     - 3
     - down
     - 4.999, 2.1, 85.006
     - clean
     - 1 device and 2 ports match
     - 1462.3
     - 1603.0
   * - ``coil_t3_up``
     - 100
     - 3
     - up
     - 4.999, 2.1, 100.006
     - clean
     - 1 device and 2 ports match
     - 1764.0
     - 1929.8

Every cell has w of 5 um and s of 2.1 um. Greenhouse is 8.6 % to 11.2 % below Wheeler, which is the spread
of the single turns too. Concentric octagons joined by radial steps (``passives.octagon_outline_um``) give
1 % to 2 % more than the drawn centre line.

The cells are built and checked with::

    export PDK=ihp-sg13g2
    klayout -zz -r study/coils/multiturn_study.py -rd out=build/study/multiturn
    signoff run signoff/lna_multiturn.toml --only drc,lvs -v
    .venv/bin/python -m pytest -q tests/test_multiturn.py

``signoff/lna_multiturn.toml`` has the name ``lna_multiturn``, so its run writes only
``build/signoff/lna_multiturn``.

Failed attempts
===============

Coils at the least d of each case were drawn and run through signoff outside the study cells. Two of
these runs failed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause and fix
   * - least d not rounded (50.485 um for 2 and 3 turns, 29.215 um for 1 turn)
     - DRC fails 3.1 Offgrid on every layer of the coil, and LVS of one cell finds no port labels
     - half of d lay off the 5 nm grid. The least d is now rounded up to 0.01 um, and d, w and s must be
       multiples of 0.01 um.
   * - w and s of 2.0 um
     - DRC fails TM2.a on the 45 degree sides, LVS clean
     - the grid rounding of the octagon corners narrows a 45 degree side by up to 4 nm. w and s must now
       be at least 2.01 um, and coils of w and s of 2.01 um at their least d are DRC and LVS clean.
