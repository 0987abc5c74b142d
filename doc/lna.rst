=========
Whole LNA
=========

The LNA is stage 1 (``lna_tin`` and ``lna_q1core``), the interstage ``lna_itx`` with stage 2
(``lna_q2core``), an output match and the bias cell ``lna_bias``. The top schematic ``lna`` places every
coil and capacitor of the transformers and of the matches flat, so that the K lines of
``models/lna_coupling.spice`` name the same instances (``xlb``, ``xle``, ``xl1``, ``xl2``, ``xl3``, ``xlt``
under ``xdut``) in the schematic and in an extraction that keeps schematic names (design review R1). The
cores and the bias cell are blocks.

.. list-table:: Ports of ``lna``
   :header-rows: 1

   * - Port
     - Connects to
   * - ``in``
     - the input pad: CIN, the DC block in front of Lb, and RIN, an rppd to ground
   * - ``out``
     - the output pad: COUT from the stage-2 collector, and ROUT, an rppd to ground
   * - ``vdd``
     - L1, LOUT, RL and ``lna_bias``
   * - ``gnd``
     - every ground

Output match
============

The stage-2 collector is fed from the supply through LOUT, a kit-style coil, and reaches the pad through
COUT, a series cap_cmim. The pad has an rppd of 5.79 kohm (0.5 x 11 um) to ground, so that |S22| does not
tend to 1 at low frequency and mu stays above 1 there (design review W1). The input pad has the same rppd
to ground for mu', in front of its DC block CIN (35 x 35 um, 1.84 pF, 4.3 ohm at 20 GHz).

``aalna sweep lna output-match`` runs the two-stage sp testbench with the match in place of its choke and DC
block, on the extracted cells (``lna_tin`` and both cores from the last signoff run, and the own extraction of
``lna_itx``), over a grid of coil diameters (240 to 400 um), coil widths (4 to 8 um) and cap sides (4 to 8 um)
at tt, fast_hot and slow_hot. It keeps the point of most margin of the two-stage S21 and rejection rows (table
``[lna_match]`` of ``design/lna.sizes.toml``).

.. list-table:: Output match (``aalna sweep lna output-match``, 75 points)
   :header-rows: 1

   * - Part
     - Size
   * - LOUT
     - 1 turn, d 320 um, w 4 um
   * - COUT
     - cap_cmim 6 x 6 um, 54.96 fF
   * - ROUT, RIN
     - rppd 0.5 x 11 um, 5.79 kohm
   * - CIN
     - cap_cmim 35 x 35 um, 1.84 pF

With the match, the two stages give at least 24.58 dB of S21 in the band and 24.31 dB of rejection at the
three corners, against 20.60 and 20.65 dB with the bench's choke and DC block. S22 stays at -1.44 dB or
worse, because the cascode's output resistance is far above 50 ohm and one section does not bring it down.
S22 is a stretch row.

Shunt load
----------

The whole LNA with every cell extracted (the cells view below) read mu 0.974 and mu' 0.874 at fast_cold, at
21.9 and 22 GHz, inside the band, with the match alone: the two stages give 32 dB there, S22 stood at -2.6
dB, and with |S22| near 1 the reverse path of the extracted cores is enough to bring mu under 1 (design
review I8). RL, an rppd from vdd to the stage-2 collector, lowers the collector's resistance, which lowers
the gain and brings S22 down.

RL also carries DC current. It stands in parallel with LOUT, and the coil model keeps its series resistance
for a Q of 12 at 20 GHz at DC as well (9.19 ohm for LOUT), so the stage-2 collector current divides between
that resistance and the 1000.6 ohm of RL. By that divider RL takes 0.91 % of it. At tt on the schematic RL
carries 23.7 uA of the 2.59 mA collector current, with 23.6 mV across it, which is 0.56 uW. Over the seven
corners it carries 20.1 (slow_cold) to 27.1 uA (fast_hot) on the schematic and 17.8 to 23.7 uA in the cells
view. These figures are from ``.venv/bin/python study/lna/rl_current.py``, with ``--cells`` for the cells
view. The study puts a 0 V source in series with RL and with LOUT and runs ``benches/lna_op.sp`` at each
corner. ``tests/test_rl_current.py`` holds RL's share at tt within 5 % of the divider.

``aalna sweep lna output-load`` tries five values, each on the schematic and in the cells view at the seven
corners, and keeps the one of most margin of the S21, rejection and S11 rows in the cells view among those
whose mu and mu' stay at 1.001 or more in both (table ``[lna_load]`` of ``design/lna.sizes.toml``).

.. list-table:: Shunt loads (``aalna sweep lna output-load``, cells view and schematic at seven corners)
   :header-rows: 1

   * - RL
     - Least margin in the cells view
     - Least of mu and mu', both views
   * - 500 ohm
     - 0.39 dB
     - 1.0159
   * - 700 ohm
     - 0.61 dB
     - 1.0159
   * - 1000 ohm (chosen, rppd 2 x 7.45 um)
     - 0.83 dB
     - 1.0159
   * - 1400 ohm
     - 0.83 dB
     - 1.0159
   * - 2000 ohm
     - 0.71 dB
     - 1.0159

The least margin of every value is that of S11 (``build/study/lna/lna_cells/load/load.csv``), which RL moves
by 0.44 dB over the five values. 1000 and 1400 ohm differ by 0.001 dB. Without RL the least of mu and mu' in
the cells view was 0.874.

Bias cell
=========

``lna_bias`` feeds the base feeds of both cores (``vbias1``, ``vbias2``) and their shared cascode base
(``vcas``) from kit devices only. An sg13_hv pmos diode and an rppd of 31 kohm to ground set a reference of
15.6 uA at tt, and three mirror outputs of 12, 31 and 4 fingers feed the two replicas and the cascode stack.
Each replica is a one-emitter npn13G2, diode-connected through its own rppd base feed, and its collector,
which the mirror feeds, is the vbias of its stage. The stack is two diode-connected npn13G2 in series, one for
both cascode bases (design review W5). cap_cmim of 30 x 30 um decouples vbias1, vbias2, vcas and vdd.

.. list-table:: Devices of ``lna_bias`` (table ``[lna_bias]``)
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - MP0
     - sg13_hv pmos, 5/2 um, 1 finger
     - reference diode
   * - RREF
     - 2 rppd of 1 x 60 um in series, 31 kohm
     - sets the reference
   * - MP1, MP2, MP3
     - 12, 31 and 4 fingers of 5/2 um
     - feed vbias1, vbias2 and vcas
   * - QR1 with RF1
     - npn13G2 Nx=1, 4 rppd of 0.5 x 65.1 um
     - stage-1 replica
   * - QR2 with RF2
     - npn13G2 Nx=1, 2 rppd of 0.5 x 34.94 um
     - stage-2 replica
   * - QC1, QC2
     - npn13G2 Nx=1
     - cascode-base stack
   * - four cap_cmim
     - 30 x 30 um
     - decoupling

A follower between replica and vbias, as the testbenches' ideal buffer does, leaves the pmos mirror output
0.12 V or less at slow_cold, out of saturation, so the replicas are diode-connected and the cores' base
currents come out of the mirror current. The replica feeds are 4.2 (stage 1, 16 emitters) and 4.5 (stage 2, 4
emitters) times the emitter count times the core's 1990 ohm feed, which sets each replica below its stage's
current density by its own base-current drop. That drop follows 1/beta, and beta rises at the fast corners, so
the drop cancels most of the spread of the rppd and sg13_hv reference. It also keeps the cell inside its
current budget, because a stage-2 replica at the core's density alone would draw 0.725 mA. The stage currents
then follow the kit's HBT beta corners, and mismatch has not been simulated.

.. list-table:: Rows of ``lna_bias`` with both cores (``signoff run signoff/lna.toml``, bench ``bias_op``)
   :header-rows: 1

   * - Row
     - Limit
     - Least to greatest over the seven corners
   * - ``bias_ref_ma``
     - at most 0.94 mA
     - 0.641 (slow_cold) to 0.850 (fast_cold)
   * - ``bias_ic1_ma``
     - 4.0 to 6.0 mA
     - 4.590 to 5.029
   * - ``bias_ic2_ma``
     - 2.0 to 3.0 mA
     - 2.482 to 2.871
   * - ``bias_vbc1_q1_v``
     - at most 0.3 V
     - 0.065 to 0.136
   * - ``bias_vbc2_q1_v``
     - at most 0.3 V
     - 0.113 to 0.209

The limit of ``bias_ref_ma`` is the 0.8 mA budget at tt raised by the 18 % that an rppd and sg13_hv reference
gains at fast_cold. At tt the cell draws 0.736 mA and stage 2 runs at 2.70 mA, 7 % under the 2.9 mA that the
two-stage benches give it from their ideal bias, so that its fast corners stay under 3.0 mA. The fault
``bias_resistor_open`` cuts the first rppd of the stage-1 replica feed, and LVS catches it. Its second entry,
on ``spec:s21_min_db``, waits for the layout of the whole LNA: the fault cuts the layout of ``lna_bias``, which
the row's schematic item does not see, and its extracted item fails without the fault.

Figures of the sp testbench
===========================

``benches/lna_sp.sp`` runs two sweeps: 50 points a decade from 0.1 to 1 GHz into ``lna_sp_low.raw``, and
0.1 GHz steps from 1 to 60 GHz into ``lna_sp.raw``, on which every edge of the band and the stop band falls.
``.venv/bin/python -m aalna.post lna-sp`` reads both files with spicelib, joins them at 1 GHz (kept once), and
forms a scikit-rf Network. From the Network it takes the least S21 and highest S11 and S22 in the band, the
rejection (least S21 in the band less highest S21 in the stop band) and the largest slope of S21 between
neighbouring points in the band. The rows ``mu_min`` and ``mu_prime_min`` are the least mu and mu' over the
whole joined sweep, worked by the Edwards-Sinsky formulas in numpy on the Network's S-parameters
(``edwards_sinsky`` in ``aalna/rf.py``), because scikit-rf has no mu of its own::

    mu  = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
    mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)

``tests/test_lna_post.py`` works mu and mu' by hand at one frequency from printed S-parameters, turns the
network round to show that mu and mu' swap, and checks rejection and slope on cases with a known answer.
A sweep that does not reach from 0.1 to 60 GHz, or that skips the band or the stop band, is refused. So are
two files that overlap, leave a gap or differ at 1 GHz, and a sweep with fewer than 50 points a decade below
1 GHz, because 0.1 GHz steps pass over the least mu' of the schematic, which lies between 0.16 and 0.26 GHz
at six of the seven corners.
``tests/test_post.py`` places a 3 MHz wide dip of mu and of mu' at 0.151 GHz, which the post script finds on
the bench's grid and 0.1 GHz steps miss.

Rows
====

The sp and op testbenches (``benches/lna_sp.sp``, ``benches/lna_op.sp``) run in ``signoff/lna.toml`` with
``cell = "lna"``. The LNA has no layout yet, so signoff judges each row on the schematic, as the item
ROW/schematic, and the extracted item fails with no netlist and stands on ``signoff/pending``. The schematic's
coils are L and R only (design review R10), and the bias is the ``lna_bias`` cell, with no ideal element.

The **cells view** (``.venv/bin/python -m aalna.lna_cells``) runs the same two committed decks on the LNA with
every cell extracted: the flat coils and caps of ``lna_tin`` and ``lna_itx`` are replaced by the project's own
extraction of those cells, under the schematic's instance names so that the K lines still find them, and the
cores and the bias cell come from signoff's RC extraction of its last run. The wires between the cells are the
schematic's, with no parasitics, so the cells view is not the layout of the whole LNA and does not stand in
for its items. Its coil cells are the extraction on which the interstage was tuned, and it is the nearest view
to the chip until the layout exists.

.. list-table:: Rows of the whole LNA at the seven corners: the schematic (``signoff run signoff/lna.toml``) and
   the cells view (``.venv/bin/python -m aalna.lna_cells``), both on the tree of 59373f2; the clean CI run of
   05be419 gave the same schematic values. ``mu_prime_min`` is from both runs again on the tree of b84ab7d, whose
   sweep holds 50 points a decade below 1 GHz
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, least to greatest
     - Worst corner
     - Cells view, least to greatest
   * - ``s21_min_db``
     - at least 20 dB
     - 32.60 to 37.14
     - slow_hot
     - 23.41 to 29.97
   * - ``s11_max_db``
     - at most -10 dB
     - -19.73 to -12.26
     - fast_cold
     - -11.48 to -10.83
   * - ``rejection_db``
     - at least 20 dB
     - **8.76** to 16.93, missed at every corner
     - fast_cold
     - 22.50 to 26.90
   * - ``mu_min``
     - at least 1.001
     - 1.0159 to 1.0197
     - slow_hot
     - 1.016 to 1.020
   * - ``mu_prime_min``
     - at least 1.001
     - 1.0491 to 1.0626
     - fast_cold
     - 1.047 to 1.060
   * - ``pdc_mw``
     - at most 20 mW
     - 13.51 to 15.06
     - typ_hot
     - 12.90 to 14.49
   * - ``slope_max_db_per_ghz`` (stretch)
     - at most 2.5 dB/GHz
     - 1.11 to 1.86
     - slow_cold
     - 1.09 to 2.92, missed at slow_cold and slow_hot
   * - ``s22_max_db`` (stretch)
     - at most -10 dB
     - -9.35 to -5.03, missed at every corner
     - slow_hot
     - -6.48 to -3.50, missed at every corner

.. list-table:: The schematic's rows at each corner (``signoff run signoff/lna.toml``,
   ``build/signoff/lna/spec/values.csv``; mu_prime_min from the run on b84ab7d)
   :header-rows: 1

   * - Corner
     - s21_min_db
     - s11_max_db
     - rejection_db
     - mu_min
     - mu_prime_min
     - pdc_mw
   * - tt
     - 36.26
     - -16.41
     - 14.03
     - 1.0176
     - 1.0571
     - 14.44
   * - typ_cold
     - 37.14
     - -15.90
     - 14.01
     - 1.0177
     - 1.0530
     - 13.64
   * - typ_hot
     - 35.05
     - -16.58
     - 13.99
     - 1.0174
     - 1.0602
     - 15.06
   * - fast_cold
     - 36.68
     - -12.26
     - 8.76
     - 1.0197
     - 1.0491
     - 13.99
   * - fast_hot
     - 34.71
     - -12.65
     - 8.91
     - 1.0194
     - 1.0548
     - 14.92
   * - slow_cold
     - 35.50
     - -19.69
     - 16.93
     - 1.0161
     - 1.0575
     - 13.51
   * - slow_hot
     - 32.60
     - -19.73
     - 16.18
     - 1.0159
     - 1.0626
     - 15.03

The op testbench also prints the base-collector voltage of every HBT that is not diode-connected. At tt on
the schematic (``signoff sim signoff/lna.toml op --corner tt``) the common-emitter Q1 of stage 1 and stage 2
sit at 0.084 and 0.141 V, both cascode Q2 at -0.25 V, and the bias cell's replicas QR1 and QR2 at -0.030 and
-0.023 V.

.. figure:: figures/lna_sp.png

   S21, S11, S22 and the least of mu and mu' at tt, fast_cold and slow_hot: the schematic (dashed, from the
   raw files of ``signoff run signoff/lna.toml``) and the cells view (solid), drawn by ``.venv/bin/python -m
   aalna.lna_cells --plot doc/figures/lna_sp.png``, both runs on the tree of ad5806c. The band is green, the
   stop band red, and the gray lines are the limits of the S21, S11, S22 and mu rows.

On the schematic the notches sit above the stop band (figure), because its coils carry none of the winding and
wire capacitance of the extraction: 101 fF on the two ends of L2, 39 fF on L1 and 36 fF on L3 in the
extraction of ``lna_itx``, and 22 fF of winding between L1 and L2 and L3 and L1; nor do they carry the leads
that the extraction puts in series with each coil (56 pH with L3, 31 pH with L1). In the cells view they sit
where the interstage was tuned, and the rejection holds by 2.50 dB at fast_cold. S11 holds by 0.83 dB in the
cells view, against 2.26 dB on the schematic: the extraction of ``lna_tin`` adds 45 fF on the ends of Lb.
pdc_mw is 0.7 mW lower in the cells view at tt (13.74 against 14.44 mW). A run of the op deck at tt that
printed the coil currents and emitter voltages gives the reason: in the cells view the stage-2 emitter current
returns through LT and the gnd lead of the ``lna_itx`` extraction (2.76 ohm), whose far end sits at 6.3 mV, so
the stage-2 emitter stands at 9.0 mV against 2.7 mV on the schematic. The stage-2 collector current, LOUT's
and RL's together, is 2.28 mA against 2.59 mA (``study/lna/rl_current.py``), and stage 1 runs at 4.62 against
4.69 mA. The gnd of the whole layout decides how much of that stays (design review I9).

Crossings
---------

``make crossings`` runs the sp and op testbenches on the schematic once outside CI where the corners cross:
slow_cold and fast_hot at 1.71 V, cap_cmim at bcs and at wcs against typical transistors, and the four
corners where HBTs and passives part (``build/crossings/lna.txt``). Every row but rejection_db is met at all
eight; the rejection lies at 9.08 (fast_hot, 1.71 V) to 16.78 dB (slow_cold, 1.71 V) there, and pdc_mw at
11.04 and 12.50 mW at 1.71 V. On the sweep that is dense below 1 GHz, mu' is least at hbt_fast_rc_slow_cold
(1.0444), and mu at hbt_fast_rc_slow_hot (1.0159), in a run of ``make crossings`` on the tree of 2a47fcd. A
missed row makes ``signoff sim`` exit 1, and ``make crossings`` records such a run and goes on to the
next corner; any other failure stops it. The cells view at the six crossings of ``signoff/lna_crossings.toml`` (a run of
``aalna.lna_cells.run`` with those corners) meets every row: S21 24.82 dB or more, S11 -10.06 dB or less
(hbt_fast_rc_slow_cold, 0.06 dB from the limit), rejection 23.11 dB or more, mu and mu' 1.016 or more and
pdc_mw at most 15.41 mW. A second such run on the tree of b84ab7d, with the sweep dense below 1 GHz, gives mu'
of 1.0422 or more there.

Rejection on the schematic
--------------------------

The rejection row is missed on the schematic at every corner. Three attempts are recorded, each run on the
schematic and in the cells view at the seven corners (``study/lna/schematic_notch.py``, with the shunt load
in place):

1. The committed interstage, tuned on the extraction in seven attempts (``doc/interstage.rst``): 8.76 dB on
   the schematic at fast_cold, 22.50 dB in the cells view.
2. A grid of C3 (7 to 11 um square, 9 sides) and CT (12.5 to 16.5 um, 5 sides), 45 points. The best on the
   schematic is 17.53 dB (C3 9.5 um, CT 13.5 um), where the cells view falls to 15.50 dB. The best of both
   views together is 15.86 and 15.85 dB (C3 9.5 um, CT 12.5 um).
3. A finer grid round that point (C3 9 to 10 um in 0.25 um, CT 12.75 to 14.25 um in 0.25 um), 35 points. The
   best on the schematic is 18.21 dB (C3 9.75 um, CT 13.5 um), where the cells view gives 14.89 dB and
   S21 17.86 dB. The best of both views is 16.21 and 15.96 dB.

No C3 and CT meet the row in both views, and none meets it on the schematic alone. The deepest dip of S21
above the band lies at 33.0, 34.8 and 31.5 GHz on the schematic at tt, fast_cold and slow_hot, and at 27.3,
28.2 and 26.4 GHz in the cells view (the raw files of the two runs above), 19 to 23 % apart, twice the 10 %
width of the stop band. A design that holds 20 dB in both views would need notches far less sensitive to the
coils' capacitance and leads. The row
stays on ``signoff/pending`` as ``lna:spec:rejection_db/schematic`` with the committed design's 8.76 dB and
the best schematic figure of 18.21 dB; the layout of the whole LNA, where the row is signed off, is the next
step.

Noise
=====

``benches/lna_noise.sp`` (written by ``aalna views`` from ``templates/lna_noise.sp.j2``) drives the LNA as
``xdut``, with the K lines of the sp testbench, from a noiseless 50 ohm source (``noisy=0``) into a noiseless
50 ohm load, and runs ``.noise`` over the band of ``specs/lna.toml``: 36 points, 0.1 GHz apart, both edges
included. It writes the input-referred and the output noise, and the RBP noise of stage 1's Q1, to
``lna_noise.raw``. ``.venv/bin/python -m aalna.post lna-noise`` reads that file with spicelib, adds the source's
own noise as 4kT0 Re(Zs) with T0 = 290 K at every point of the band::

    F = 1 + inoise^2 / (4 k T0 50 ohm)

and prints the highest NF over the band as ``nf_max_db`` (the row), where it lies as ``nf_max_ghz``, and
``nf_rbp_share``. The source is noiseless because ngspice 45 does not give a resistor with ``temp=16.85`` a
noise temperature of 290 K (design review W4). ``tests/test_lna_noise.py`` measures a 50 ohm resistor's noise
temperature in ngspice 45. The circuit temperature sets it: ``.options temp=16.85`` and ``.temp 16.85`` both
give 290.00 K. An instance's ``temp=16.85`` gives 317.00 K with the circuit at 27, 16.85 or -20 C, and
``dtemp=-10.15`` with the circuit at 27 C gives 290.00 K.

``nf_rbp_share`` is the output noise power of the RBP thermal noise of both instances of stage 1's Q1
(ngspice's generators ``q.xdut.xcore1.xq1_0.qnpn13g2_rbp`` and the same on ``xq1_1``) over the total output noise
power, at ``nf_max_ghz``. ngspice 45 places that noise across RE (``open:lna:check/nf_hand_textbook``). The
source is noiseless, so the total is the LNA's own noise, and the share is the share of F - 1. At tt it is
0.0774 of F - 1, which is 0.036 of F and 0.11 dB of the 1.65 dB.

.. list-table:: NF of the whole LNA at every corner. These figures are from the **schematic with today's coil
   models** (L and R only, design review R10), which will change once the coils carry their own
   capacitances. ``signoff run signoff/lna.toml --only spec -v`` on the tree of 708f0e4, and the same values
   again on e5a5c7e (``build/signoff/lna/spec/values.csv``, and each corner's ``post.log``;
   ``.venv/bin/python study/lna/nf_band.py`` prints them again from the run's raw files)
   :header-rows: 1

   * - Corner
     - nf_max_db
     - nf_max_ghz
     - nf_rbp_share
   * - tt
     - 1.65
     - 17.7
     - 0.077
   * - typ_cold
     - 1.39
     - 17.7
     - 0.093
   * - typ_hot
     - 1.98
     - 17.7
     - 0.063
   * - fast_cold
     - 1.27
     - 17.7
     - 0.057
   * - fast_hot
     - 1.82
     - 17.7
     - 0.039
   * - slow_cold
     - 1.54
     - 21.2
     - 0.104
   * - slow_hot
     - **2.24**
     - 21.2
     - 0.066

The row (at most 3.5 dB) is met on the schematic at every corner, by 1.26 dB at slow_hot. Issue 17 gives 1.84
(tt), 1.35 (fast_cold) and 2.66 dB (slow_hot) from an own noise deck on the cells view. The schematic reads 0.19,
0.08 and 0.42 dB lower than that. NF varies by 0.02 to 0.05 dB across the band at each corner (figure), and the
worst point falls on a band edge.

.. figure:: figures/lna_nf.png

   NF across the band at the seven corners, from the raw files of the run above, drawn by
   ``.venv/bin/python study/lna/nf_band.py --plot doc/figures/lna_nf.png``. The dots mark each corner's
   nf_max_db, and the dashed line is the limit.

Checks of the method
--------------------

``tests/test_lna_noise.py`` runs the committed deck's own text with hand-known networks standing in for the LNA.
Each stand-in holds the six coils that the K lines name and the two kit HBTs of Q1, all tied to ground, so that
the deck runs unchanged. The tests:

- a matched 3 dB T pad at 16.85 C reads 3.000 dB. At 27 C it reads 3.075 dB, which is 1 + (L - 1) T/T0 by hand,
  so the script refers to 290 K and not to the circuit's temperature;
- a series coil or capacitor followed by a 100 ohm shunt has F = 1 + |50 + jX|^2 / (100 x 50) by hand, worst
  at 21.2 GHz with the coil and at 17.7 GHz with the capacitor, within 1e-4 dB;
- a sweep that starts at 17.71 or 17.8 GHz, or stops at 21.19 or 21.1 GHz, is refused;
- a missing raw file fails, and so do files cut short in the header or the data, and garbled ones: header
  counts that do not fit the data, a renamed trace, one of Q1's two RBP traces missing, bytes that are not a
  raw file. Each prints an error and no figure. ``rf.read_raw`` refuses a binary file whose data does not
  fill its header's points times variables exactly, because spicelib reads a header that counts fewer points
  than the data holds without a word;
- hand-made raw files put the worst point first, last and in the middle, with RBP traces that differ at every
  point. The share is (10^2 + 5^2)/20^2 = 0.3125 by hand, where one instance alone would give 0.25 and
  unsquared values 0.75.

The same file runs the schematic LNA at tt with a noisy 50 ohm source, whose noise ngspice counts itself, so that
F = inoise^2 / (4 k T0 50 ohm) with nothing added:

.. list-table:: NF of the schematic LNA at tt, noisy source against the bench (``tests/test_lna_noise.py``)
   :header-rows: 1

   * - Run
     - nf_max_db
   * - the bench at tt (27 C), noiseless source plus 4kT0 50 ohm
     - 1.6478
   * - noisy source, ``dtemp=-10.15`` (290 K) at 27 C
     - 1.6478
   * - noisy source, the whole circuit at 16.85 C (``.options temp=16.85``)
     - 1.5911
   * - the bench's method, the whole circuit at 16.85 C
     - 1.5911
   * - noisy source with ``temp=16.85`` on the instance (317 K) at 27 C, the W4 hazard
     - 1.9160

A noisy source with the circuit at 16.85 C is a 290 K source, but it also cools the LNA by 10.15 K. It reads
0.057 dB under the bench at tt, which is more than 0.05 dB, and all of that gap is the LNA's own temperature: the
bench's method at 16.85 C agrees with it to 1e-6 dB. The tests hold the noisy source to the bench within 0.05 dB
at the LNA's own temperature both ways, with the source at 290 K through ``dtemp`` at tt and with the whole
circuit at 16.85 C. The instance ``temp=16.85`` of W4 reads 0.27 dB high.

``make crossings`` runs the noise bench beside sp and op. One run, ``signoff sim signoff/lna_crossings.toml
noise --corner hbt_slow_rc_fast_hot``, gives 2.30 dB at 21.2 GHz (share 0.067), and ``signoff sim
signoff/lna.toml noise --corner slow_cold --at vdd=1.71`` gives 1.56 dB. The whole crossings run has not been
made with the noise bench yet.

Kick
====

The sp testbench linearises the LNA about its operating point, so it cannot show an oscillation (second review,
case S3). ``benches/lna_kick.sp`` therefore gives the LNA no RF input, terminates both ports in 50 ohm, takes the
K lines of the sp testbench, and at 20 ps injects two current pulses of 100 uA for 5 ps: one into ``out1``, the
stage-1 collector at L1 (the interstage), and one into ``vcas``. Both cores take their cascode base from the one
net ``vcas`` of ``lna_bias``, so that net is kicked once. ``aalna views`` takes the kicked nets from the table of
blocks in ``aalna/views.py`` from which it also writes the ``lna`` schematic, and kicks each distinct cascode
base net once.

.. list-table:: Figures of ``benches/lna_kick.sp``
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``kick_peak_mv``
     - peak deviation of ``out2`` from its operating point between 20 and 520 ps
   * - ``kick_decay_ratio``
     - peak deviation of ``out2`` between 1.0 and 1.5 ns over ``kick_peak_mv``

``out2``, the stage-2 collector, is watched rather than port 2, because COUT into 50 ohm passes little of a
ringing below the band to the port. Row ``lna_kick_decay`` of ``signoff/lna.toml`` holds ``kick_decay_ratio``
to at most 0.1 at every corner. The LNA has no layout yet, so signoff judges it as ``lna_kick_decay/schematic``.

The transient runs in steps of 0.25 ps to 1.5 ns. The deviation is taken from the operating point at t = 0 and
needs no settling time, because ``out2`` has no slow tail. The slowest pole is that of the decoupled ``vcas``,
which in the cells view at tt still holds 59 uV of its 351 uV peak between 5 and 6 ns, while ``out2`` falls from
10.5 mV in the first 0.5 ns to 1.3 uV between 1.0 and 1.5 ns and to 0.02 uV between 5 and 6 ns. Steps of 0.05
ps and gear integration move the ratio by at most 1 %: 4.719, 4.709 and 4.765 on the schematic at tt, and
1.369e-4, 1.365e-4 and 1.369e-4 in the cells view at fast_cold. These checks, and the ringing frequencies in the
table below, come from one-off runs of the committed deck with its tran line changed or a wrdata line added, on
the tree of 38d239a. They were not kept as a script.

.. list-table:: ``kick`` at the seven corners, on the tree of 38d239a: the schematic from ``signoff sim
   signoff/lna.toml kick --corner C``, and the cells view from ``.venv/bin/python study/lna/kick_strap.py --cells
   --corners tt typ_cold typ_hot fast_cold fast_hot slow_cold slow_hot --strap 20 40 --workers 3`` (its
   unmodified rows)
   :header-rows: 1

   * - Corner
     - Schematic ``kick_peak_mv``
     - Schematic ``kick_decay_ratio``
     - Schematic ringing
     - Cells view ``kick_peak_mv``
     - Cells view ``kick_decay_ratio``
   * - tt
     - 77.24
     - **4.719**
     - 35.8 GHz
     - 10.53
     - 1.25e-4
   * - typ_cold
     - 140.29
     - **2.993**
     - 36.0 GHz
     - 11.01
     - 1.51e-4
   * - typ_hot
     - 27.44
     - **10.511**
     - 35.5 GHz
     - 9.92
     - 1.23e-4
   * - fast_cold
     - 254.63
     - **1.869**
     - 38.3 GHz
     - 12.72
     - 1.37e-4
   * - fast_hot
     - 59.44
     - **5.569**
     - 37.8 GHz
     - 11.34
     - 1.15e-4
   * - slow_cold
     - 66.68
     - **5.608**
     - 34.0 GHz
     - 9.56
     - 2.07e-4
   * - slow_hot
     - 15.92
     - **15.095**
     - 34.0 GHz
     - 8.68
     - 9.91e-5

The schematic oscillates at every corner. Between 1.0 and 1.5 ns ``out2`` swings 0.43 (slow_hot) to 0.89 V
(fast_cold) peak to peak, so the ringing has grown to a limit cycle, and the row is missed by a factor of 19 to
151. mu_min and mu_prime_min pass on the same schematic, because they are taken from the linearised network. The
cells view decays at every corner, by four orders of magnitude. One-off runs of the committed deck on the tree of
38d239a narrow the difference down to ``lna_itx``. With only its own extraction in place of its flat coils and
capacitors the schematic decays (1.16e-4 at tt, 1.09e-4 at fast_cold, 8.4e-5 at slow_hot). With only that of
``lna_tin`` it oscillates as before (4.77 at tt). Neither the lead inductances of the ``lna_itx`` extraction put
on the schematic's coils (2.21 at tt) nor its 2.76 ohm gnd lead put in series with the stage-2 returns (7.60 at
tt) stop the ringing. The capacitance of the interstage coils and wiring, which the schematic's coil model does
not hold, is therefore the likely difference, and the row is likely to move when the coil models carry their own
capacitance.

At the crossing hbt_slow_rc_fast_hot (``signoff sim signoff/lna_crossings.toml kick --corner
hbt_slow_rc_fast_hot``, tree of 38d239a) the schematic rings down, with a peak of 17.81 mV and a ratio of 0.0917,
just under the limit. ``make crossings`` runs the kick testbench at all eight crossings with sp and op. It was not
run for this part.

Shared ground strap
-------------------

The row was run once outside CI on an LNA made to oscillate by the shared ground strap of design review L2. The
schematic already oscillates, so the strap is put into the cells view. ``study/lna/kick_strap.py`` moves the
returns of stage 1 (Le, core 1 and the extraction of ``lna_tin``) to a node that the shared inductance joins to
the gnd pin, and the returns of stage 2 (CDEC, L3, C3, LT, CT, core 2 and the extraction of ``lna_itx``) to a
node a further 40 pH on. The pads' rppd and the bias cell stay on the pin, and the straps are ideal inductors.
Each strapped netlist is a copy under ``build/study/lna_kick_strap/``, and the design is not changed.

.. list-table:: The cells view with straps at fast_cold (``.venv/bin/python study/lna/kick_strap.py --cells
   --workers 3``, tree of 38d239a)
   :header-rows: 1

   * - Shared, onward
     - ``kick_peak_mv``
     - ``kick_decay_ratio``
   * - none (unmodified)
     - 12.72
     - 1.37e-4
   * - 20 pH, 40 pH
     - 13.59
     - 1.21e-4
   * - 40 pH, 40 pH
     - 14.81
     - 0.0204
   * - 50 pH, 40 pH
     - 15.84
     - **0.167**
   * - 60 pH, 40 pH
     - 17.92
     - **1.012**
   * - 100 pH, 40 pH
     - 246.44
     - **5.894**

The row fails from 50 pH of shared inductance, by 1.7 times its limit, and at 60 pH, where design review L2 found
mu below zero, the ringing holds its amplitude and the ratio is 10 times the limit. At 100 pH it grows to 246 mV
within the first 0.5 ns. The strap of 20 and 40 pH, which design review L2 found to cost 8 dB of S11, does not
make the cells view ring at any of the seven corners (1.1e-5 to 1.2e-4, in the run of the corner table above).
On the schematic the same straps at fast_cold give 0.93 to 1.65 against 1.87 unmodified
(``.venv/bin/python study/lna/kick_strap.py --workers 3 --out build/study/lna_kick_strap_schematic``, tree of
38d239a).

The reference design
====================

The reference design is the two LNAs of the thesis *17 - 21 GHz Low-Noise Amplifier with Embedded Interference
Rejection* (section 4.3, Table 4.4), drawn in the reference design's process and simulated with full
electromagnetic models of the passives. Its Design 1 is single-ended like this LNA, and its Design 2 rejects
27 to 30 GHz like this one.

.. list-table:: The reference design's simulated figures beside this LNA's (cells view and schematic, seven corners)
   :header-rows: 1

   * - Figure
     - Reference Design 1
     - Reference Design 2
     - This LNA, cells view
     - This LNA, schematic
   * - Gain in the band
     - 28.8 dB (peak)
     - 26.8 dB (peak)
     - 23.41 dB least (slow_hot), 28.15 dB least at tt
     - 32.60 dB least
   * - Small-signal rejection
     - more than 21.7 dB (24 to 30 GHz)
     - 31.8 dB (27 to 30 GHz)
     - 22.50 dB least (27 to 30 GHz)
     - 8.76 dB least
   * - Input return loss in the band
     - below -12 dB
     - below -12 dB
     - -10.83 dB worst
     - -12.26 dB worst
   * - Output return loss in the band
     - below -10 dB
     - below -8 dB
     - -3.50 dB worst
     - -5.03 dB worst
   * - Gain slope in the band
     - below 3 dB/GHz
     - below 2.5 dB/GHz
     - 2.92 dB/GHz worst
     - 1.86 dB/GHz worst
   * - DC power
     - 13.8 mW
     - 14.9 mW
     - 12.90 to 14.49 mW
     - 13.51 to 15.06 mW

The reference design's figures are at its typical corner, and this LNA's at seven corners from -20 to 85 C.
The reference's gains are peaks, and this LNA's the least over the band. The whole LNA's noise figure is
measured on the schematic only so far, 1.27 to 2.24 dB (Noise, above).

State
=====

- The sp and op testbenches judge the schematic in signoff. s21_min_db, s11_max_db, mu_min, mu_prime_min and
  pdc_mw are met on it at every corner; rejection_db is missed (above), and every extracted item waits for
  the layout of the whole LNA.
- The cells view meets all six rows at every corner, with the thinnest margin on S11 (0.83 dB, fast_cold).
- The noise testbench judges the schematic in signoff: nf_max_db is met at every corner, 1.27 to 2.24 dB.
- The kick testbench runs in signoff, and its row is missed on the schematic at every corner, which
  oscillates at 34 to 38 GHz, while the cells view decays at every corner (Kick).
- The whole-LNA P1dB testbench is not built, nor the layout of the whole LNA
  (``signoff/pending``).
