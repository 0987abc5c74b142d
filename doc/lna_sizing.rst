===========================
LNA stage-1 sizing flow
===========================

The stage-1 core is sized by the flow of *17-21 GHz Low-Noise Amplifier with Embedded Interference
Rejection*, sections 4.1.1 to 4.1.3, carried out on npn13G2 by ``aalna size lna``. Each step is also a
command of its own (``aalna sweep lna nfmin-jc``, ``zopt-length``, ``y21-nk``), writes a CSV table and a PNG
plot under ``build/study/lna/``, and records its choice with the step that made it in
``design/lna.sizes.toml``. The flow's figures on this page are from ``aalna size lna`` on the typical HBT
model at 27 C, as recorded in that file and in the tables of ``build/study/lna/``. The other figures name
the command that gave them. The full flow is 27 ngspice runs
(108 ``.noise`` analyses and one ``.sp``), spread over the cores that the process may use (``--workers``
sets another number), about 2 s on 8 cores.

Noise figure method
===================

The bench is a cascode pair, Q1 and Q2 of equal size, with 100 pH of ideal degeneration, the cascode
base held at 1.7 V, and the collector fed through a choke into a noiseless 50 ohm load (``noisy=0``). The
base bias is found by a DC sweep to the wanted collector current and then fixed (``alter vbias dc =
$&vbx``). The source is an EMF behind a noiseless series R, L and C that give the wanted Zs at one
frequency. The noise factor is formed from the input-referred noise of that noiseless source::

    F = 1 + inoise^2 / (4 k T0 Re(Zs)),  T0 = 290 K

so the source counts exactly as a 290 K source. A resistor given ``temp=16.85`` is not used, because
ngspice 45 gave such a resistor a noise temperature of 317.0 K at every circuit temperature from -20 to
85 C (a 50 ohm divider probe, inoise^2/(4kR)), which would add 0.093 to F. With ``dtemp=-10.15`` it read
290.0 K at 27 C only.

NFmin, Zopt and Rn come from four ``.noise`` runs at Zs of 50, 100, 25+25j and 25-25j ohm, solved
exactly for F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs, where B = Rn, C = Rn abs(Yopt)^2, D = -2 Rn Bopt and
A = Fmin - 2 Rn Gopt. Unphysical results (Rn or Gopt^2 not positive, Fmin below 1) stop the flow.

Two checks hold the method. ``tests/test_noise.py`` simulates the cascode pair once more with the source at
the extracted Zopt, which must give NFmin within 0.1 dB, and at twice Zopt, which must give the value the
noise parameters predict within 0.1 dB. The second catches a halved Rn or a swapped Gopt and Bopt, which a
check at Zopt alone would not.

NF hand check at 1 GHz
======================

``aalna/checks/nf_hand.py`` (``make check-nf-hand``) simulates one npn13G2 with Nx=2 in common emitter at
1 mA and VCE of 1.0 V, from a 50 ohm source at 1 GHz, and works the noise factor by hand from the
operating point that ngspice prints (``gm``, ``ib``, ``ic``, ``gx``, ``gpi``, ``cbe``, the thermal node)
and the model's ``re``, ``rbx`` and ``rbp``::

    F = 1 + (T/T0)(rb + re)/Rs + (T/T0) re^2/(rbp Rs) + (Rs + rb + re)^2 2q Ib/(4kT0 Rs)
        + |(Rs + rb + re)/(gm Zpi) + 1/gm|^2 2q Ic/(4kT0 Rs)

with rb = rbx + 1/gx, 1/Zpi = gpi + j w cbe, and T the circuit temperature. The second term is not a
physical noise source. ngspice 45 evaluates the thermal noise of the VBIC parasitic base resistance RBP
across the nodes of RE, so a current of 4kT/rbp flows through re. The hand value with this term is called
the mirrored value, and the value without it the textbook value.

The check prints both, with the script's value, as ``nf_script_db``, ``nf_hand_mirrored_db`` and
``nf_hand_textbook_db``. Its verdict and exit code follow the mirrored comparison only, because that is the
comparison that finds a fault in the script. The textbook comparison misses the 0.3 dB limit and is printed
as a listed miss on a line of its own, naming the pending row ``open:lna:check/nf_hand_textbook``. It is not
a pass.

The RBP term is also computed a second way. The check's ``.noise`` run gives ngspice's output noise of each
noise source (the RBP source of the device is ``onoise_q.xq.qnpn13g2_rbp``). That source's output noise,
referred to the input by the ratio of input to output noise and divided by 4kT0 Rs, is its share of F. It
must equal the hand term within 1 %.

.. list-table:: Hand check, from ``make check-nf-hand``
   :header-rows: 1

   * - Quantity
     - Value
   * - rb = rbx + 1/gx
     - 44.14 ohm
   * - re at the device temperature (306.2 K, self-heating 6.1 K)
     - 14.14 ohm
   * - rbp
     - 11.0 ohm
   * - gm, Ic, Ib, beta
     - 31.93 mS, 1.000 mA, 1.385 uA, 722
   * - term of rb and re
     - 1.2063
   * - term of rbp across re
     - 0.3763
   * - RBP share of F from ngspice's own noise sources (limit 1 % from the term above)
     - 0.3763 (ratio 1.0002)
   * - base shot noise term
     - 0.0065
   * - collector shot noise term
     - 0.3969
   * - NF from the script
     - 4.751 dB
   * - NF by hand, mirrored (limit 0.3 dB from the script)
     - 4.751 dB (difference +0.000 dB)
   * - NF by hand, textbook (listed miss)
     - 4.166 dB (difference +0.585 dB)

``tests/test_nf_hand.py`` holds the 0.3 dB limit on the mirrored value and the 1 % limit on the RBP
share. It also holds the textbook miss. The test fails if the script and the textbook value come within
0.3 dB of each other, or if the pending row does not carry the run's textbook and script values to 0.01 dB
as "4.17 against 4.75 dB", so the row is dropped or renewed when the figures move. The fault
``nf_noise_term_halved`` (half the noise power in the noise factor) makes the mirrored test fail.

RBP term at 20 GHz
------------------

Every NF of the flow carries the RBP noise of each device across its RE. Its size at the stage-1 core is
found by ``python -m aalna.checks.nf_hand --rbp-20g``, which runs the flow's cascode pair at the size and
bias of Q1 (16 emitters as two Nx=8 devices for each of Q1 and Q2, 4.9 mA, 100 pH) with the four source
impedances. The RBP output noise of all four devices is taken out of the input-referred noise before the
noise factors and noise parameters are formed.

.. list-table:: RBP term of the stage-1 core at 20 GHz, from ``python -m aalna.checks.nf_hand --rbp-20g``
   :header-rows: 1

   * - Quantity
     - With RBP across RE (as the flow)
     - Without
     - Term
   * - NFmin
     - 0.806 dB
     - 0.728 dB
     - 0.078 dB
   * - NF at 50 ohm
     - 1.209 dB
     - 1.055 dB
     - 0.154 dB

The values with the term equal the flow's own for 16 emitters (``tests/test_noise.py`` compares them with a
run of the flow's noise point within 0.001 dB). The other NF and NFmin figures of this page carry the
same kind of term, measured at this point only.

Step 1: NFmin against current density
=====================================

Eight emitters (one Nx=8 device for each transistor) are swept from 0.1 to 2.0 mA per emitter. The
emitter of npn13G2 is 0.07 x 0.9 um (0.063 um2).

.. list-table::
   :header-rows: 1

   * - mA per emitter
     - Jc (mA/um2)
     - NFmin (dB)
     - NF at 50 ohm (dB)
     - Zopt (ohm)
   * - 0.10
     - 1.59
     - 1.019
     - 2.672
     - 148 + 166j
   * - 0.20
     - 3.17
     - 0.845
     - 2.162
     - 166 + 151j
   * - 0.30
     - 4.76
     - 0.813
     - 1.983
     - 171 + 137j
   * - 0.35
     - 5.56
     - 0.811
     - 1.930
     - 172 + 131j
   * - 0.40
     - 6.35
     - 0.814
     - 1.890
     - 172 + 125j
   * - 0.60
     - 9.52
     - 0.850
     - 1.790
     - 167 + 104j
   * - 1.00
     - 15.87
     - 0.955
     - 1.709
     - 152 + 74j
   * - 2.00
     - 31.75
     - 1.251
     - 1.698
     - 116 + 36j

The least NFmin, 0.811 dB, lies at 0.35 mA per emitter (5.56 mA/um2, or 0.39 mA per um of emitter
length). The curve is flat within 0.011 dB from 0.25 to 0.40 mA per emitter. This density is kept. These NFmin figures
include the RBP noise across RE, which is 0.078 dB of NFmin at Q1's 16 emitters and 4.9 mA (``python
-m aalna.checks.nf_hand --rbp-20g``, see the hand check above).

Step 2: Zopt against emitter length
===================================

At 0.35 mA per emitter the emitter count is swept from 2 to 30. Up to 10 emitters are one device, and
more are repeated devices of equal Nx. Re(Zopt) falls as the emitter grows, and NFmin stays near 0.80 dB.

.. list-table::
   :header-rows: 1

   * - Emitters
     - Length (um)
     - Ic (mA)
     - NFmin (dB)
     - Zopt (ohm)
   * - 8
     - 7.2
     - 2.8
     - 0.811
     - 172 + 131j
   * - 12
     - 10.8
     - 4.2
     - 0.805
     - 116 + 84j
   * - 14
     - 12.6
     - 4.9
     - 0.805
     - 101 + 70j
   * - 16
     - 14.4
     - 5.6
     - 0.805
     - 89 + 61j
   * - 20
     - 18.0
     - 7.0
     - 0.805
     - 73 + 47j
   * - 30
     - 27.0
     - 10.5
     - 0.801
     - 51 + 28j

Re(Zopt) reaches 50 ohm near 30 emitters (27 um), which would take 10.5 mA. The stage-1 current cap of
the budget is 9.2 - 3.0 - 0.8 = 5.4 mA (``specs/lna.toml``), so 14 emitters (12.6 um, two Nx=7 devices,
4.9 mA) are chosen, with Zopt of 101 + 70j ohm and NFmin of 0.805 dB. The input transformer ratio takes up
the rest of the transformation from 50 ohm. Step 4 later moves Q1 to 16 emitters at the same current.

Step 3: transformer ratio from Y21
==================================

The degenerated stage of step 2 gives Re(Y21) = 122.3 mS at 0.5 GHz. With
Zin = (1/gm)(n/k)^2/((n/k)+1) = 50 ohm, n/k = 6.99.

Step 4: input match
===================

n/k of 6.99 gives no input match with the stage-1 devices (case W3 of the review table), so the input
transformer is found by a search. ``aalna sweep lna input-match`` runs optuna's TPE sampler with one worker,
seed 20261222, and keeps the study as SQLite under ``build/study/lna/``. The attempts in the table below
drew each trial as the separate cell ``lna_tin`` could draw it (``layout/lna_tin.py``, since removed), with
Le inside or beside Lb. Since stage 1 is the unit ``lna_stage1``, the lumped search draws its candidates as the
unit does, Le under Lb with its emitter lead on the left, at a gap of 2 to 30 um and Le's diameter up to 60 um
above the least (the space of the pass on drawn feeds below), and still chooses Q1's emitter count. Its rerun
on this tree is given under `Reruns`_. The search space of the attempts was:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - turns of Lb
     - 1 to 3, s of 2.1 um
   * - width and inner diameter of Lb
     - 3 to 10 um, and from the least diameter for the turns to 150 um above it
   * - width and inner diameter of Le (one turn)
     - 3 to 10 um, and from the least diameter to 100 um above it
   * - placement of Le
     - inside Lb, 2 um above its inner bottom with its leads out on Metal5, or beside Lb at a gap of 2 to
       30 um
   * - lead of Le on the emitter
     - left or right, which sets the sign of k
   * - emitters of Q1 (first pass only)
     - 8 to 30, at the 4.9 mA of step 2

The lead inductance of each coil comes from the candidate drawn in memory and the own extraction's lead
rule, and k from the filament mutual of the drawn centre lines with the leads counted. Each trial runs an
sp and a noise bench over the band every 0.25 GHz at tt, fast_cold and slow_hot. The cost is the worst S11
over -12 dB, plus twice the worst NF over 2.6 dB, plus a tenth of the worst NF. The first trial is the
flow's n/k: Le a single turn of the least diameter and Lb of two turns with (0.45 n/k)^2 times its
inductance, Le inside.

.. list-table:: Attempts, each run as named
   :header-rows: 1

   * - Attempt
     - Bench of each trial
     - Chosen
     - Search figures (3 corners)
     - Signoff on the extracted cells (7 corners)
   * - 1, ``make input-match`` (300 trials, 1 dropped where ngspice found no operating point)
     - lumped stage 1: the coil model with leads and a capacitance estimate, the flow's cascode with Q2 of
       three times Q1, bias by a DC sweep
     - trial 194: Lb two turns, d 75.5 um, w 6.5 um (644 pH), Le d 23 um, w 3.5 um (51 pH) inside with
       54 pH of Metal5 leads, k -0.080, Q1 of 16 emitters
     - S11 -16.2 to -12.0 dB, NF 1.30 to 2.43 dB
     - S11 -9.86 to -8.62 dB, NF 2.29 to 3.50 dB (``signoff run signoff/lna.toml`` on those sizes)
   * - 2, ``aalna sweep lna input-match --trials 150 --extracted-core ...``, first trial taken from attempt 1
     - the stage-1 benches on the own extraction of each candidate ``lna_tin`` and Magic's extraction of
       the 16-emitter ``lna_q1core``
     - trial 148: Lb two turns, d 51 um, w 3.5 um (442 pH), Le d 25.5 um, w 3.5 um (57 pH) beside it
     - S11 -15.4 to -12.3 dB, NF 1.54 to 2.54 dB
     - S11 -15.40 to -12.29 dB, NF 1.54 to 2.54 dB
   * - 3, ``make input-match-extracted`` (150 trials, 1 dropped), first trial from n/k
     - as attempt 2
     - trial 128: Lb one turn, d 165.5 um, w 5 um, Le d 20.5 um, w 3 um beside it at 3 um, emitter on the
       right lead, k +0.031 (geometric +0.035)
     - S11 -12.6 to -12.0 dB, NF 1.51 to 2.52 dB
     - S11 -13.12 to -11.63 dB (worst at fast_hot), NF 1.51 to 2.52 dB (worst at slow_hot)

The lumped bench of attempt 1 leaves out the extracted wiring of the core (its base and emitter feeds) and
the resistance of Le's Metal5 leads. On the extracted cells its choice lost 1.07 dB of NF and 3.4 dB of
S11 at the worst corners. Running
the benches themselves in the loop (attempts 2 and 3) closes that gap: the search's figures at its three
corners equal those of signoff. Attempt 2 met both rows but began from attempt 1's result, so a rerun from
the committed sizes would start elsewhere. Attempt 3 begins from n/k as step 4 requires, so it is the one
kept. Both searches on the extracted cells chose Le beside Lb, nearly uncoupled, over Le inside Lb. Inside,
Le's leads must run under Lb on Metal5, and their inductance and resistance come with the coupling. The
chosen n/k, sqrt(Lb/Le)/k, is 99 against the first pass of 6.99, a figure that means little at k of 0.03.

.. figure:: figures/input_match.png

   Attempt 3: worst S11 and NF of every trial, and S11 of trial 128 over the band at the three search
   corners (``make input-match-extracted``).

The stage-1 rows (S11 at most -10 dB, NF at most 3.0 dB over the band) hold on the extracted cells at
every corner, from ``.ci/run`` on a clean clone of commit 71c4558:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``stage1_s11_max_db``
     - ``stage1_nf_max_db``
   * - tt
     - -12.61 dB
     - 1.91 dB
   * - typ_cold
     - -12.77 dB
     - 1.60 dB
   * - typ_hot
     - -12.20 dB
     - 2.31 dB
   * - fast_cold
     - -12.02 dB
     - 1.51 dB
   * - fast_hot
     - -11.63 dB
     - 2.18 dB
   * - slow_cold
     - -13.12 dB
     - 1.74 dB
   * - slow_hot
     - -12.45 dB
     - 2.52 dB

The fault ``emitter_length_halved`` (Q1 of one Nx=8 device, through the sizes into the schematic and the
layout) moves S11 to -6.41 to -5.02 dB and is caught by ``stage1_s11_max_db``.

Stage 1 drawn as one unit
=========================

The table of attempts above chose the transformer on the separate cells ``lna_tin`` and ``lna_q1core``, with
no wire between them. In any placement of those cells about 100 um of feed was left between Lb's base pin and
Q1's base (design review L1). Stage 1 is now the unit ``lna_stage1`` (``layout/lna_stage1.py``): the drawn
core turned by 180 degrees, so that its base landing and its emitter strap face the coils; Le under Lb,
right of Lb's base lead, its emitter lead on a via stack at the end of Q1's emitter strap and its cold lead
on a substrate tie that a Metal1 strap joins to Q1's guard ring; Lb's base lead run down past Le onto a stack
on the core's base landing; CIN left of the core with its bottom plate on Lb's input lead through a stack,
and RIN beside it with a TopMetal2 gnd bus under the core to the tie. The unit's gnd port is labelled at Le's
cold end. A feed is what takes a coil's TopMetal2 lead down to its terminal: the stack and its landing.
Every lead as drawn, however long, is carried in its coil's ``lead``, ``rlead`` and ``clead`` by the own
extraction's lead rule.

The committed unit's feeds, as ``python -m aalna.stage1 feeds`` prints them from the drawing (R of the pieces'
squares and of each cut level, L by the bar formula, C by area and fringe, all from the kit's Magic table):

.. list-table::
   :header-rows: 1

   * - Feed
     - Coil
     - Length
     - R
     - L
     - C
   * - base (stack on the core's base landing)
     - Lb
     - 1.50 um
     - 0.481 ohm
     - 0.36 pH
     - 0.734 fF
   * - emit (stack on Q1's emitter strap, widened over the ring's arm)
     - Le
     - 3.00 um
     - 0.630 ohm
     - 1.10 pH
     - 0.395 fF
   * - gnd (substrate tie and Metal1 strap to the guard ring)
     - Le
     - 6.60 um
     - 1.631 ohm
     - 3.33 pH
     - 0.988 fF
   * - rfin (stack and Metal5 bridge to CIN's bottom plate)
     - Lb
     - 2.00 um
     - 0.263 ohm
     - 0.54 pH
     - 0.263 fF

Lb's base lead is 47.5 um long as drawn (it passes Le) and its input lead with the rfin wire 84.5 um; Le's
leads are 3.4 um. The gnd feed lies on the gnd net, which the composed extraction takes as the bench's ground,
so its resistance is printed and not simulated.

The search on drawn feeds (``make input-match-extracted``) draws each candidate unit round the committed
core's GDS, extracts it without the core, joins it to ``signoff extract``'s RC extraction of the core, and runs
the stage-1 benches on that netlist at tt, fast_cold and slow_hot. Its first trial is fixed
(``UNIT_START`` in ``aalna/input_match.py``): the transformer of the separate cells, Lb one turn of d 191 um and
w 5 um, Le d 22 um and w 3 um, drawn as a unit at a gap of 3 um. Until issue 28 the first trial was the
committed transformer, so a run that committed its choice moved the start of the next run, and the same command
chose another trial (trial 170, Lb d 180 um and w 5.5 um, when the committed sizes were run again). Le is under Lb with its emitter lead on the left; the space is Lb's turns, width and diameter as
above, Le's width (3 to 10 um) and diameter (up to 60 um above the least), and the gap from Le to Lb (2 to
30 um). The aim is 1.5 dB of margin on the stage-1 S11 row, for the wiring of the top. Three attempts were
run, each with seed 20261222:

.. list-table:: Attempts on drawn feeds, each run as named
   :header-rows: 1

   * - Attempt
     - Aims and drawing
     - Chosen
     - Search figures (3 corners)
   * - 1, 150 trials (``aalna sweep lna input-match --trials 150 --extracted-core build/extracted/lna_q1core.spice``)
     - S11 -11.5 dB, NF 2.7 dB; emitter stack 4.5 by 5 um
     - trial 144: Lb d 184.5 um, w 6 um, Le d 24 um, w 3.5 um, gap 15.5 um
     - S11 -12.84 to -11.20 dB (fast_cold), NF 1.84 to 2.92 dB
   * - 2, 150 trials, as attempt 1
     - S11 -11.5 dB, NF 2.95 dB; emitter stack 4.5 by 5 um
     - trial 145: Lb d 194 um, w 8 um, Le d 25.5 um, w 3.5 um, gap 16.5 um
     - S11 -13.14 to -11.49 dB (fast_cold), NF 1.87 to 2.97 dB
   * - 3, ``make input-match-extracted`` (300 trials, none dropped)
     - S11 -11.5 dB, NF 2.95 dB; emitter stack widened over the ring's arm and down to the cascode's Metal3
       plate (Le's ``rlead`` 0.52 ohm where it was 0.89)
     - trial 273: Lb one turn, d 183.5 um, w 6.5 um, Le d 20 um, w 3 um, gap 24.5 um, k -0.009 (geometric
       -0.013)
     - S11 -13.11 to -11.56 dB (fast_cold), NF 1.81 to 2.88 dB
   * - 4, 300 trials, as attempt 3 with hbt_slow_rc_fast_hot as a fourth search corner
     - as attempt 3, on a drawing whose Metal2 base landing ran 6 um up over the base feed rppd (Lb's
       ``rlead`` 1.10 ohm where it is 1.41)
     - trial 225: Lb d 179 um, w 5.5 um, Le d 20 um, w 3 um, gap 23.5 um
     - S11 -13.23 to -11.50 dB (fast_cold), NF 1.78 to 3.03 dB (hbt_slow_rc_fast_hot)

Attempts 1 and 2 ran on the first drawing, whose emitter stack held fewer cuts; the committed unit is attempt
3's, and the committed drawing and search are those of attempt 3. Attempt 4 asked whether the crossing where
the noise is worst could be met as well: its best trial keeps 1.50 dB of S11 margin and reads 3.03 dB of NF
there, so that row stays a listed miss; it was not kept, because its S11 margin is below attempt 3's. With Le 24.5 um below Lb the two coils are nearly uncoupled, as on the separate cells. The committed
transformer of the separate cells, drawn as a unit, read S11 -11.08 dB at slow_hot and NF 2.95 dB on the first
drawing (``signoff sim`` of both stage-1 benches), and -12.01 and 2.93 dB on the widened stack (attempt 3's
first trial).

On the composed extraction of the committed unit both stage-1 rows hold at the seven corners of
``signoff run signoff/lna.toml`` on the tree that this section's commit carries: S11 -13.79 to -11.56 dB, worst
at fast_cold, 1.56 dB of margin; NF 1.81 to 2.88 dB, worst at slow_hot. At the crossings (``signoff sim`` of
both benches, ``build/crossings/stage1.txt``) S11 reads -14.10 to -11.37 dB and NF 1.65 to 3.06 dB: the NF
row is missed at hbt_slow_rc_fast_hot by 0.06 dB, a listed miss (``open:lna:check/crossing_stage1_nf``). The
fault ``emitter_length_halved`` (Q1 of one device) is caught on the unit by ``stage1_s11_max_db``, which reads
-6.84 to -5.19 dB under it (``signoff run signoff/lna.toml``, faults).

.. figure:: figures/input_match_unit.png

   Attempt 3 on drawn feeds: worst S11 and NF of every trial, and S11 of trial 273 over the band at the three
   search corners (``make input-match-extracted WORKERS=2`` on the tree of c34010b, which repeats attempt 3).

Reruns
======

Each search that chose committed sizes was run again on the tree of c34010b, two workers each. A search's
trials are written beside the sizes that it changes, so ``design/input_match_extracted.csv`` is the record of
the committed transformer, and ``tests/test_search_repeat.py`` holds that the committed ``[lna_tin]`` and
``[input_match]`` are the least-cost trial of that record. The same test runs a four-trial search on drawn feeds
twice, the second time on the sizes that the first wrote, and asserts the same trials and sizes. The records of
the other reruns are in ``doc/reruns/``.

.. list-table:: Reruns on the tree of c34010b
   :header-rows: 1

   * - Search
     - Chose
     - Committed
     - Result
   * - ``make input-match-extracted WORKERS=2`` (300 trials)
     - trial 273, cost 0.2878, S11 -13.11 to -11.56 dB, NF 1.81 to 2.88 dB
     - trial 273
     - the same trial, sizes and figures; ``design/lna.sizes.toml`` left untouched
   * - ``make input-match`` on a copy of the sizes (300 trials, 1 dropped)
     - trial 158: 14 emitters, Lb two turns of d 61.5 um and w 5.5 um, Le d 20 um and w 3 um at a gap of
       4 um, cost 0.2303
     - 16 emitters, from the run of 31ca742 on the separate cells and the coil model of that day
     - a listed miss (``open:lna:check/rerun_input_match``)
   * - ``make interstage-refined`` on a copy (150 trials)
     - trial 105
     - trial 110
     - a listed miss, ``doc/interstage.rst``
   * - ``aalna sweep lna output-match`` and ``output-load`` on a copy
     - LOUT w 8 um with a 6 um cap, and 2000 ohm
     - w 4 um with a 7 um cap, and 1000 ohm
     - listed misses, ``doc/lna.rst``

The lumped search with the old placements (Le inside or beside Lb), run once during issue 28 before its
candidates moved to the unit, also chose 14 emitters (trial 216, cost 0.2421). The coil model changed after the
lumped run that chose 16 emitters (it now holds the coil's own capacitance), so the committed core can no longer
be made again by that command. The 16-emitter core is kept, because the stage-1 rows on the unit hold with it at
the seven corners.

Reference design
================

The reference design's values are printed here for comparison and are not used as pass marks. Its process
is the reference design's process, with an emitter width of 0.12 um.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Reference design
     - Section
     - This flow on npn13G2
   * - frequency and degeneration of the sweep
     - 20 GHz, 100 pH
     - 4.1.1
     - 20 GHz, 100 pH
   * - density of least NFmin
     - 0.36 mA/um
     - 4.1.1
     - 0.39 mA/um (0.35 mA per emitter)
   * - NFmin there
     - 1.2 dB
     - 4.1.1
     - 0.81 dB
   * - length for Re(Zopt) of 50 ohm
     - about 30 um
     - 4.1.1
     - about 27 um
   * - length chosen, current
     - 32 um, 5.64 mA (below its optimum density, 0.1 dB of NF given up)
     - 4.1.1
     - 12.6 um, 4.9 mA (at its optimum density, Zopt left above 50 ohm)
   * - gm from low-frequency Y21
     - 0.15 S
     - 4.1.2
     - 0.122 S
   * - first-pass n/k
     - 8.4
     - 4.1.2
     - 6.99

The reference design reached Re(Zopt) of 50 ohm by running a long emitter below its optimum density. The
flow here keeps the density and shortens the emitter under the current cap, as the plan asks. Whether the
long emitter at lower density gives the lower NF once the transformer loss is counted is not settled by
these three steps.

Stage-1 core
============

The core runs the 4.9 mA of step 2 with the emitter count of step 4: Q1 is two npn13G2 of Nx=8 and Q2 six
of Nx=8 (three times the area of Q1). ``aalna size lna`` keeps that count once step 4 has recorded it. The core's own rows and layout are in
``doc/lna_q1core.rst``.
