======================================
Interstage notch transformer and stage 2
======================================

Stage 1 drives stage 2 through ``lna_itx``, a cell of three concentric coils and a fourth coil beside them.
L1 is the primary. It carries the stage-1 collector current from ``out1`` to ``vdd``. L2 is the secondary
and feeds the stage-2 base ``base2``, and its cold end is held at AC ground by CDEC. L3 is the tertiary. It
is closed by C3 and tied to ground at one end. At the notch its loop current cancels the mutual voltage of L1
on L2, so little of the stop band reaches stage 2. LT and CT form a parallel tank in the stage-2 emitter
(``emit2``). The tank is a high impedance near its resonance and degenerates stage 2 there. Stage 2 is the
cascode core ``lna_q2core``, drawn by the same layout code as ``lna_q1core``.

.. list-table:: Ports of ``lna_itx``
   :header-rows: 1

   * - Port
     - Connects to
   * - ``out1``
     - stage-1 collector (``out`` of ``lna_q1core``), L1
   * - ``vdd``
     - supply, the cold end of L1
   * - ``base2``
     - stage-2 base (``in`` of ``lna_q2core``), L2
   * - ``emit2``
     - stage-2 emitter (``emit`` of ``lna_q2core``), LT and CT
   * - ``gnd``
     - ground of L3, C3, CDEC, LT and CT

The coils are ordered from the inside out as L3, L1 and L2, so L3 never lies between L1 and L2. L2 is the
outermost coil because the match needs it about four times larger than L1 (see the first pass below). Each
coil is drawn in the kit inductor style with its own IND marker, as ``lna_tin`` is. The leads of L1 and L3
cross the coils around them on Metal5.

Notch frequency
===============

With L3 coupled to L1 alone, the tank that L3 and C3 reflect into the primary resonates at 1/sqrt(L3 C3).
Concentric coils also couple L3 to L2, and the transfer from the primary current to the secondary voltage
then has its zero where the mutual voltages of L1 and L3 on L2 cancel::

    w_z^2 = 1 / (C3 (L3 - M13 M23 / M12)) = 1 / (L3 C3 (1 - k13 k23 / k12))

Reversing the winding of any one coil flips the signs of two of the three couplings, so k13 k23 / k12 keeps
its sign and the zero always lies above 1/sqrt(L3 C3). The sizer takes C3 from the notch frequency with
this formula, with the lead inductance of L3 added to L3 and to the totals behind the mutuals.

``tests/test_interstage.py`` holds the formula. A current drives L1 from a source of 850 ohm and 127 fF,
L2 is open and L3 is closed by C3. The simulated zero lies within 2 % of the formula, and with k23 set to
zero the zero falls to 1/sqrt(L3 C3). The ratio of the two simulated zeros equals the factor
1/sqrt(1 - k13 k23 / k12) within 2 % (1.242 for the test's coils). With coils of Q 12 the zero moves by
less than 2 %.

Sizing step 5
=============

First pass
----------

``aalna sweep lna interstage`` (``make interstage``) first finds the impedances on both sides of the
interstage at 20 GHz. The stage-1 output impedance Zout1 comes from the stage-1 testbench at tt on the
extracted ``lna_tin`` and ``lna_q1core`` of the last signoff run, with the bench's choke removed. The stage-2
source impedance Zs2 is the conjugate of the input impedance of the chosen stage-2 core. The equivalent
circuit of the reference design (sections 2.2.1 and 4.1.3), Leq in series with L'12 - M and R1, M in
shunt, and L2 - M in series, is then solved for L1 and L2 at the couplings of a first geometry (L1 of
110 um, single turns of 5 um, L2 of two turns, 7 um between coils, drawn, with their leads). The root of
least L1 is taken.

.. list-table:: First pass at 20 GHz, notch at 28.5 GHz, stage 2 at 2.9 mA, beside the reference design's values
   :header-rows: 1

   * - Quantity
     - aalna-sizer
     - Reference design
   * - Zout1 (ohm)
     - 4.58 - j62.3
     - 5 - j100
   * - Zs2 (ohm)
     - 45.3 + j212.3
     - 4 + j4
   * - k12, k13
     - 0.396, 0.344
     - 0.34, 0.36
   * - L1 (pH)
     - 338.3
     - 670
   * - L2 (pH)
     - 1213.5
     - 1460
   * - Leq (pH)
     - 79.1
     - 240
   * - L'12 - M (pH)
     - 27.7
     - 225
   * - M (pH)
     - 270.4
     - 360
   * - L2 - M (pH)
     - 943.0
     - 1100

The figures are from the last run of the step, ``make interstage-refined`` (table
``[interstage_first_pass]`` of ``design/lna.sizes.toml``). The reference design matched its stage 2 near its noise optimum of a few ohms,
so its secondary sees a much lower impedance than ours. ``tests/test_interstage.py`` also works the
reference design's own first values through the equivalent circuit and gets its trajectory (Leq 240 pH,
L'12 - M 225 pH, M 360 pH and L2 - M 1100 pH) within 2 %.

Stage 2 takes the shortest emitter whose operating power gain at 20 GHz lies within 1 dB of the best, at
its current of 2.9 mA (table ``[stage2_emitters]``). A short emitter has the least Cmu, which bounds the gain
that is left at a notch. The current was 2.5 mA until attempt 7 below, and 2.9 mA keeps the current budget
(at most 3 mA for stage 2).

.. list-table:: Stage-2 emitter sweep, tt, 20 GHz (``aalna size lna``)
   :header-rows: 1

   * - Emitters
     - Gp at 2.5 mA (dB)
     - Gp at 2.9 mA (dB)
   * - 2
     - 18.76
     -
   * - 3
     - 20.20
     -
   * - 4 (chosen)
     - 20.92
     - 21.54
   * - 6
     - 21.43
     - 22.24 (the best)
   * - 8
     - 21.35
     -

At 2.9 mA the chosen core has an input impedance of 45.3 - j212.3 ohm. The cells left blank were not
printed by the run, which keeps only the chosen row and the best gain.

Search
------

The first pass gives no drawable coils by itself, because L, k and the lead of each coil follow from the
drawing together. A TPE search (optuna, seed 20261222) therefore draws candidates of ``lna_itx`` with
``layout/lna_itx.py`` and takes their leads from the drawing: the diameter and width of L1, the width of L3,
the turns and width of L2, the gap between coils, the lead side of each transformer coil, the notch
frequency, and for the tank the width of LT, its diameter above the least that holds its leads, and its
frequency. C3 and CT follow from the frequencies as squares of cap_cmim, with the lead of each coil
counted in the formula. Each trial runs the two-stage testbench at nine corners, the seven of the
specification and typical transistors against cap_cmim at bcs and at wcs. The cost is the least margin of
the two rows at the worst corner. A trial that would lead the search is also kicked (the kick testbench at
tt, fast_hot and slow_cold), and one that rings is put behind every stable one.

The first pass of the search (``make interstage``) runs on a lumped ``lna_itx`` (coil model, drawn leads,
filament couplings, an estimate of each coil's capacitance) and the schematic of ``lna_q2core``. The second
(``make interstage-extracted``) runs every trial on the own extraction of its drawn ``lna_itx`` and on the
Magic extraction of ``lna_q2core`` from the last signoff run. Stage 1 is in both the extracted netlist of
the last signoff run. The second pass chose the committed cell.

.. list-table:: Committed ``lna_itx`` (``make interstage-refined``, trial 110 of 150)
   :header-rows: 1

   * - Coil or cap
     - Drawn
     - Model
   * - L1, primary
     - 1 turn, d 158.0 um, w 3.5 um, leads 13.3 um apart
     - 424.0 pH, lead 30.9 pH
   * - L2, secondary
     - 2 turns, d 188.0 um, w 4.5 um, s 2.1 um
     - 1879.7 pH, lead 6.8 pH
   * - L3, tertiary
     - 1 turn, d 121.0 um, w 7.0 um
     - 303.1 pH, lead 56.2 pH
   * - LT, tank
     - 1 turn, d 45.0 um, w 7.0 um, 20 um beside L2
     - 99.5 pH, lead 9.2 pH
   * - C3
     - cap_cmim 7.5 x 7.5 um
     - 85.6 fF
   * - CT
     - cap_cmim 12.605 x 12.605 um
     - 240.3 fF
   * - CDEC
     - cap_cmim 35 x 35 um
     - 1843.1 fF

L is the modified Wheeler value of the coil model and the lead is that of the drawn cell. Capacitances are
at the typical corner of cap_cmim. C3 is sized by the formula for a transformer notch at 32.15 GHz (32.18 GHz
once its side is on the grid) and CT for a tank at 31.15 GHz (table ``[interstage_refined]``). The model
couplings are k12 -0.407, k13 -0.345 and k23 0.241, so the third coupling raises the notch by a factor of
1.12 over 1/sqrt(L3 C3). The lead of L3's capacitor end faces the supply end of L1 (see below).

Layout and extraction
=====================

The coils are drawn in the kit inductor style, each with an IND marker that follows its own track, so the
kit LVS deck sees four inductors with the drawn w, s, d and nr_r. L1's leads leave upwards on Metal5 across
L2, and L3's leads leave upwards on Metal5 between L1's, past the ports to C3. L2's leads leave downwards on
TopMetal2, with CDEC hung below its cold end. LT stands beside the transformer with CT below its leads. A
TopMetal2 bus round the left side joins the grounds of C3, CDEC and CT. The least gap between coils that
holds a lead, its via stack down to Metal5 and the TopMetal2 space is 6.9 um, and ``aalna/sizes.py``
refuses less. The cell is 91956 um2.

The own extraction (``aalna/extract.py``) finds the four coils and the three cap_cmim, and adds the lead
inductance and resistance of each coil, the capacitance of the leads and coil metal, and the winding
capacitance between coils. The winding capacitance is split between the two pairs of leads that face each
other, left with left, whatever the schematic order of the pins. Before this was fixed the pairs followed
the schematic order, which joined a hot end to a cold end wherever the lead sides differ. The K lines come
from the drawn centre lines walked from the first schematic pin to the second, so flipping one coil
reverses the signs of its three K values (``tests/test_lna_itx.py``).

The notch of ``lna_itx`` on its own is measured in a deck of ``aalna/interstage.py`` that drives L1 from
a source of 850 ohm and 127 fF (stage 1) and loads L2 with 47 ohm and 37 fF in series (stage 2). The
transfer into the stage-2 base is divided by the same transfer with C3 taken out, so that the roll-off of
the secondary does not hide the notch, and the deepest dip of the ratio is the notch. With coil models of L
and R only, the committed cell's schematic (no leads, no wiring capacitance) notched at 35.39 GHz, the sizer's
lumped cell at 29.04 GHz and the own extraction at 26.83 GHz, 7.6 % apart against the 3 % of design review
R10. The coil models with their own capacitance meet R10 (Coil models with their own capacitance, below).

The winding capacitance between L1 and L3 decides whether the transformer notch is seen at all. On the best
cell of attempt 3, where the capacitor end of L3 faced the out1 end of L1, the plain transfer of the
extraction had no dip from 20 to 40 GHz, against 27.44 GHz in the lumped cell. Turning L3 so that its
capacitor end faced the supply end of L1 gave a dip at 26.45 GHz in the extraction, and removing the
winding capacitance from the extraction of the first cell gave one at 26.96 GHz. These three runs used the
plain transfer, before the ratio above. Since attempt 5 the capacitor end of L3 always faces the supply end
of L1.

Stage 2
=======

``lna_q2core`` is drawn by the layout code of ``lna_q1core`` (``layout/cascode.py``) from the table
``[lna_q2core]``: Q1 of four emitters (one npn13G2 of Nx=4) at 2.9 mA, Q2 of three times its area, the
rppd base feed and the cascode-base cap_cmim, with a guard ring. Its rows come from the core testbenches of
stage 1 with the stage-2 bias.

.. list-table:: Stage-2 rows on the extracted ``lna_q2core`` (``signoff run signoff/lna.toml``)
   :header-rows: 1

   * - Row
     - Limit
     - Least to greatest over the seven corners
   * - ``core2_ic_ma``
     - 2.0 to 3.0 mA
     - 2.905 to 2.937
   * - ``core2_vbc_q1_v``
     - at most 0.3 V
     - -0.012 to 0.062
   * - ``core2_vbc_q2_v``
     - at most 0.5 V
     - -0.233 to -0.084
   * - ``core2_gp_20g_db``
     - at least 15 dB
     - 18.79 (slow_hot) to 24.00 (fast_cold)
   * - ``core2_kick_decay``
     - at most 0.1
     - 0.0011 to 0.0013

Two stages over the corners
===========================

.. list-table:: Two-stage rows on the extracted cells (``signoff run signoff/lna.toml``)
   :header-rows: 1

   * - Corner
     - ``twostage_s21_min_db``
     - ``twostage_rejection_db``
     - ``notch_ghz``
     - ``twostage_kick_decay``
   * - tt
     - 24.75
     - 23.06
     - 27.2
     - 0.00031
   * - typ_cold
     - 26.04
     - 23.21
     - 27.2
     - 0.00033
   * - typ_hot
     - 23.20
     - 22.89
     - 27.2
     - 0.00029
   * - fast_cold
     - 27.81
     - 20.66
     - 28.2
     - 0.00027
   * - fast_hot
     - 25.25
     - 20.65
     - 28.2
     - 0.00031
   * - slow_cold
     - 23.68
     - 21.24
     - 26.3
     - 0.00031
   * - slow_hot
     - 20.60
     - 20.80
     - 26.3
     - 0.00026
   * - limit
     - at least 20
     - at least 20
     -
     - at most 0.1

Every row is met at every corner, the S21 row by 0.60 dB at slow_hot and the rejection row by 0.65 dB at
fast_hot. ``notch_ghz`` is the deepest dip of S21 above the band. At the fast corners the notches move up
with cap_cmim at bcs and the low edge of the stop band (27 GHz) sets the rejection, and at slow_hot the
stage-2 gain is least. The margins are thin, so extraction of the whole LNA can take them.

.. figure:: figures/interstage.png

   S21 of the committed interstage at the nine corners of the search, the band in green and the stop band in
   red (``make interstage-refined``, trial 110).

The two-stage response peaks near 11.5 GHz, below the band, and falls steeply from 21 to 26 GHz (figure
above), so part of the rejection comes from that edge. The peak below the band is for the stability rows
of the whole LNA to hold. The output match of the next step is not in this testbench.

Crossings
---------

``make crossings`` runs the two-stage sp testbench once outside CI where the corners cross: slow_cold and
fast_hot at 1.71 V, cap_cmim at bcs and at wcs against typical transistors, and the four corners where
transistors and passives part (``signoff/lna_crossings.toml``). Every one meets both rows.

.. list-table:: Two-stage crossings (``signoff sim``, the figures of the committed cells)
   :header-rows: 1

   * - Crossing
     - S21 in band (dB)
     - Rejection (dB)
   * - slow_cold at 1.71 V
     - 23.58
     - 21.25
   * - fast_hot at 1.71 V
     - 25.21
     - 20.72
   * - cap_fast (typical HBT, cap_cmim bcs)
     - 25.04
     - 21.34
   * - cap_slow (typical HBT, cap_cmim wcs)
     - 24.41
     - 20.82
   * - hbt_fast_rc_slow_cold
     - 27.44
     - 20.31
   * - hbt_fast_rc_slow_hot
     - 24.84
     - 20.09
   * - hbt_slow_rc_fast_cold
     - 24.19
     - 21.53
   * - hbt_slow_rc_fast_hot
     - 21.12
     - 21.26

The least rejection, 20.09 dB, is at fast transistors against slow passives and hot.

Fault
=====

``notch_cap_halved`` (``tests/faults/notch_cap_halved.patch``) draws C3 at half its length, so at about half
its capacitance, while the schematic keeps its size. Signoff's LVS of ``lna_itx`` catches it. Its second
entry, ``notch_cap_halved_rejection``, asks the rejection row to fail under the same patch, and is not
caught: signoff gives the row no value, because the extraction of the patched layout no longer belongs to
the schematic (C3 of 28.125 against 56.25 um2). The project's own run of the two-stage sp testbench on the
own extraction of the patched layout gives a rejection of 14.78 (fast_cold) to 19.65 dB (slow_cold), below
20 dB at every corner, with the notch up at 29.9 to 32.1 GHz. The miss stands on ``signoff/pending`` as
``lna:faults:notch_cap_halved_rejection``, and the design is not changed to catch it.


Attempts
========

.. list-table:: Attempts on the two-stage rows, worst of the nine search corners
   :header-rows: 1

   * - Attempt
     - Trials
     - Least S21 in band (dB)
     - Least rejection (dB)
     - Result
   * - 1. Transformer notch alone, lumped interstage
     - 200
     - 17.42 (slow_hot)
     - 17.37 (fast_cold)
     - Missed. The notch spans 26.7 to 29.1 GHz over the corners, and coils of Q 12 leave the stop band
       within 20 dB of the passband.
   * - 2. With the stage-2 emitter tank, lumped interstage
     - 300
     - 21.03 (slow_hot)
     - 21.21 (fast_hot)
     - Met on the lumped cell (trial 229), missed on the extraction. The signoff run of that cell gave
       16.11 and 8.64 dB, and its kick row read up to 19.7 at fast_hot, a ring at 43 GHz. Above its
       resonance the tank is a capacitance in the emitter, which gives stage 2 a negative input resistance.
       With the emitter grounded the same deck decayed to 0.00013.
   * - 3. Tank, every trial on the extraction, kick on leading trials, LT at least 20 um across
     - 150
     - 17.82 (slow_hot)
     - 18.12 (fast_hot)
     - Missed, stable.
   * - 4. As 3, LT from the least coil that holds its leads, lead sides searched
     - 200
     - 18.26 (slow_hot)
     - 18.22 (fast_hot)
     - Missed, stable. The signoff run gave 18.24 and 18.23 dB. With the tank's emitter grounded the same
       cells gave 23.51 dB of S21 at slow_hot, so the tank cost 5.3 dB in band.
   * - 5. As 4, with C3's end of L3 facing the supply end of L1 and the notch searched up to 42 GHz
     - 200
     - 17.24 (slow_hot)
     - 17.23 (fast_cold)
     - Missed, stable.
   * - 6. As 5, in a box round the cell of attempt 4
     - 150
     - 19.67 (slow_hot)
     - 19.67 (cap_slow)
     - Missed by 0.33 dB. The signoff run gave 19.67 and 19.74 dB.
   * - 7. As 6 round the cell of attempt 6, stage 2 at 2.9 mA
     - 150
     - 20.60 (slow_hot)
     - 20.65 (fast_hot)
     - Met. Committed.

The tables of the last run of each kind are in ``design/lna.sizes.toml``: attempt 1 is
``[interstage_one_notch]``, attempt 2 ``[interstage]``, attempt 4 ``[interstage_extracted]`` and attempt 7
``[interstage_refined]``, which records the centre of its box. The other attempts are recorded on this
page only, because later runs replaced their tables. Attempts 1 to 6 ran on the code of their day.
Attempts 1 and 2 searched neither the lead sides nor LT below 20 um, and ``make interstage`` has not been
run again on the committed code. Between attempts 5 and 6, a grid of 20 points over the notch and tank
frequencies on the cell of attempt 4 with L3 turned reached 19.40 and 18.93 dB, which led to the box of
attempt 6. The third review of the plan found the same tendency on a probe with every k at 0.5 (21.8 dB with
one notch, 28.5 dB with the tank).

The chain of attempts does not repeat from the committed tree by one command. Attempts 4 and 6 ran with
stage 2 at 2.5 mA, which the committed flow no longer sizes. The centre of attempt 7 is recorded as the
``around_`` keys of ``[interstage_refined]`` with its seed and trial count, and since issue 28
``make interstage-refined`` searches round that recorded point, where it took the committed cell before, so
that a run on its own committed choice repeats itself. Without the keys it searches round the committed cell.

Reruns
======

``make interstage-refined`` was run again on a copy of the sizes on the tree of c34010b (two workers, 150
trials), round the recorded point. It chose trial 105: S21 19.54 dB (slow_hot) and rejection
19.67 dB (fast_hot) at worst of the nine corners, notch 27.90 to 31.00 GHz, where the committed cell is trial 110
of attempt 7. Attempt 7 ran on the separate stage-1 cells and on coil models of L and R only, and today's
search runs on the unit ``lna_stage1`` and on coil models with their own capacitance, so the committed cell is
not made again. The rerun's trials are in ``doc/reruns/interstage_tank_extracted_refined.csv``, and the miss is
listed as ``open:lna:check/rerun_interstage_refined``. Neither trial meets both two-stage rows on today's
models (``lna:spec:twostage_s21_min_db``).

Coil models with their own capacitance
======================================

Since issue 17 the coil model holds the capacitance of each coil's own track and the drawn leads' L, R and C
(``doc/lna.rst``, Rows), and the sizer's lumped ``lna_itx`` adds the capacitance between coils of the drawn
candidate. The isolated notch deck then puts the lumped cell's notch at 26.89 GHz and the extraction's at
26.79 GHz, 0.4 % apart, and the schematic with the testbenches' coupling lines at 26.89 GHz too (design review
R10, ``tests/test_interstage.py``, tree of 906d5cf). L2's two turns face each other across 2.1 um of
TopMetal2, which puts 9.2 fF between its ends.

The committed interstage was found with coil models of L and R only, and its C3 and CT were then set for the
whole LNA's rows (``doc/lna.rst``, Rows). On the new models the two-stage rows of ``signoff/lna.toml`` give
17.98 dB of S21 at slow_hot, the only corner under 20 dB, and 21.92 dB of rejection at worst (``signoff run
signoff/lna.toml``, tree of 906d5cf). Three searches were recorded, each outside CI:

.. list-table:: Attempts at the two-stage rows on the coil models with their own capacitance
   :header-rows: 1

   * - Run
     - Best two-stage S21 and rejection (nine corners)
     - Whole LNA
   * - ``aalna sweep lna interstage --refine --trials 60 --extracted-core2 ...`` on the extraction that gave a
       net one lead resistance for all its coils (tree of ea9e3e2, ``build/study/refine``)
     - 20.19 and 20.50 dB (trial 32)
     - schematic rejection 15.33 dB; 19.40 dB at best over 12 points of C3 and CT
   * - ``study/lna/interstage_whole.py --trials 150`` on the corrected extraction (tree of f960b3f with the script that 906d5cf commits,
       ``build/study/interstage_whole``)
     - 19.72 and 19.77 dB
     - no candidate met the two-stage rows
   * - ``study/lna/interstage_whole.py --wide --trials 300`` (tree of f960b3f with the script that 906d5cf commits,
       ``build/study/interstage_whole_wide``)
     - 15.43 and 15.53 dB
     - no candidate met the two-stage rows

The row stands on ``signoff/pending`` with its figure. The whole LNA's S21 meets its row in both views.
