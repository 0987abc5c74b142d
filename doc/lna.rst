=========
Whole LNA
=========

The LNA is stage 1, the unit ``lna_stage1`` (CIN, RIN, the input transformer Lb and Le, and
``lna_q1core``, drawn as one cell: ``doc/lna_sizing.rst``, Stage 1 drawn as one unit), the interstage
``lna_itx`` with stage 2 (``lna_q2core``), an output match and the bias cell ``lna_bias``. The top schematic
``lna`` places stage 1, core 2 and the bias cell as blocks and every coil and capacitor of the interstage and
of the output match flat, so that the K lines of ``models/lna_coupling.spice`` name the same instances
(``xl1``, ``xl2``, ``xl3``, ``xlt`` under ``xdut``, and ``xlb`` and ``xle`` under ``xdut.xstage1``) in the
schematic and in an extraction that keeps schematic names (design review R1).

On the tree of 9c0cbec, ``make signoff`` (``signoff run signoff/lna.toml``) meets every binding row of the
whole LNA on its schematic at every corner, and the LNA is not laid out yet (Rows, Noise and State, below). The
output match, the shunt load and the input coils were chosen while stage 1 was the separate cells ``lna_tin``
and ``lna_q1core``. Those steps are recorded with the trees they ran on. In issue 28 the studies
``study/lna/input_whole.py`` and ``study/lna/interstage_whole.py`` were moved to the unit, the cell
``lna_tin`` was removed, and the searches that chose the match and the load were run again on the unit's
netlists (Reruns, below).

.. list-table:: Ports of ``lna``
   :header-rows: 1

   * - Port
     - Connects to
   * - ``in``
     - the input port of ``lna_stage1``, a 10 x 10 um TopMetal2 land: CIN, the DC block in front of Lb, and
       RIN, an rppd to ground
   * - ``out``
     - the output port: COUT from the stage-2 collector, and ROUT, an rppd to ground
   * - ``vdd``
     - L1, LOUT, RL and ``lna_bias``
   * - ``gnd``
     - every ground

Every row of this document is judged with an ideal source at ``vdd`` (1.8 V, save the crossings' 1.71 V) and
with the 50 ohm ports at ``in`` and ``out``, which carry no bond pad. The LNA decouples ``vdd`` by CVDD alone
(cap_cmim 30 x 30 um, in ``lna_bias``). Fed through a bond wire with no more decoupling, the LNA oscillates.
S21 at slow_hot keeps its row in the cells view only with 1.8 V held at the port: it misses 20 dB with the
supply at 1.71 V, and behind a bond wire with 15 pF of cap_cmim at ``vdd``. A bond pad's capacitance at ``in``
takes S11 above -10 dB at fast_cold. Every testbench of the LNA takes ``vdd`` from an ideal source at the port
and drives the ports with no pad, so none of them runs these cases (design review N8).

Output match
============

The stage-2 collector is fed from the supply through LOUT, a kit-style coil, and reaches the port through
COUT, a series cap_cmim. The port has an rppd of 5.79 kohm (0.5 x 11 um) to ground, so that |S22| does not
tend to 1 at low frequency and mu stays above 1 there (design review W1). The input port has the same rppd
to ground for mu', in front of its DC block CIN (35 x 35 um, 1.84 pF, 4.3 ohm at 20 GHz).

``aalna sweep lna output-match`` runs the two-stage sp testbench with the match in place of its choke and DC
block, on the extracted cells (the composed extraction of ``lna_stage1`` and the RC extraction of
``lna_q2core`` from the last signoff run, and the own extraction of ``lna_itx``), over a grid of coil diameters
(120 to 400 um), coil widths (4 to 8 um) and cap sides (4 to 8 um) at tt, fast_hot and slow_hot. It keeps the
point of most margin of the two-stage S21 and rejection rows (table ``[lna_match]`` of
``design/lna.sizes.toml``). The grid ranks S21, rejection and S22 only, so a point whose interstage leaves no
dip above the band is taken like any other. Before issue 28 such a point stopped the sweep, which then could
not run on the unit's netlists.

.. list-table:: Output match (``aalna sweep lna output-match``, 120 points, with the coil models that hold their
   own capacitance, on the netlist of ``lna_tin``, tree of f2b7a6e)
   :header-rows: 1

   * - Part
     - Size
   * - LOUT
     - 1 turn, d 200 um, w 4 um
   * - COUT
     - cap_cmim 7 x 7 um
   * - ROUT, RIN
     - rppd 0.5 x 11 um, 5.79 kohm
   * - CIN
     - cap_cmim 35 x 35 um, 1.84 pF

On that netlist the two stages gave at least 23.21 dB of S21 in the band and 24.00 dB of rejection at the three
corners with the match. S22 stayed at -2.80 dB or worse on that testbench, because the cascode's output
resistance is far above 50 ohm and one section does not bring it down. S22 is a stretch row. The same command
on the unit's netlists chooses another point (Reruns, below).

Shunt load
----------

The whole LNA with every cell extracted (the cells view below) read mu 0.974 and mu' 0.874 at fast_cold, at
21.9 and 22 GHz, inside the band, with the match alone: the two stages give 32 dB there, S22 stood at -2.6
dB, and with |S22| near 1 the reverse path of the extracted cores is enough to bring mu under 1 (design
review I8). RL, an rppd from vdd to the stage-2 collector, lowers the collector's resistance, which lowers
the gain and brings S22 down.

RL also carries DC current. It stands in parallel with LOUT, and the coil model keeps its series resistance for a Q
of 12 at 20 GHz at DC as well (5.65 ohm for LOUT), so the stage-2 collector current divides between that resistance
and the 1000.6 ohm of RL. By that divider RL takes 0.56 % of it. At tt on the schematic RL carries 14.0 uA of the
2.49 mA collector current, with 14.0 mV across it, which is 0.20 uW. Over the seven corners it carries 11.9
(slow_cold) to 16.0 uA (fast_hot) on the schematic (tree of ea9e3e2). The cells-view figures of the study were not
taken again for the re-swept LOUT. The figures are from ``.venv/bin/python study/lna/rl_current.py``, with
``--cells`` for the cells view. The study puts a 0 V source in series with RL and with LOUT and runs
``benches/lna_op.sp`` at each corner. ``tests/test_rl_current.py`` holds RL's share at tt within 5 % of the
divider.

``aalna sweep lna output-load`` tries five values, each on the schematic and in the cells view at the seven
corners, and keeps the one of most margin of the S21, rejection and S11 rows in the cells view among those
whose mu and mu' stay at 1.001 or more in both (table ``[lna_load]`` of ``design/lna.sizes.toml``). The
committed RL was chosen by the run below, on the separate cells ``lna_tin`` and ``lna_q1core``, before the
coil models held their own capacitance and before LOUT was re-swept (``[lna_load]`` came in with 59373f2).

.. list-table:: Shunt loads (``aalna sweep lna output-load``, cells view and schematic at seven corners, on the
   separate stage-1 cells, the run committed with 59373f2)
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

In that run the least margin of every value was that of S11 (``build/study/lna/lna_cells/load/load.csv``), which
RL moved by 0.44 dB over the five values, and 1000 and 1400 ohm differed by 0.001 dB. Without RL the least of mu
and mu' in the cells view was 0.874.

Reruns
------

Both sweeps were run again on the tree of c34010b, each on a copy of the sizes with two workers
(``aalna sweep lna output-match --workers 2`` and ``aalna sweep lna output-load --workers 2``), on the unit
``lna_stage1`` and the coil models that hold their own capacitance. Their records are
``doc/reruns/output_match.csv`` and ``doc/reruns/output_load.csv``. Neither makes the committed sizes again, and
both stand on ``signoff/pending`` as listed misses.

.. list-table:: Output match on the tree of c34010b (``doc/reruns/output_match.csv``, 120 points, worst of tt,
   fast_hot and slow_hot)
   :header-rows: 1

   * - Point
     - LOUT
     - COUT
     - S21
     - Rejection
     - S22
   * - chosen by the rerun
     - d 200 um, w 8 um
     - 6 x 6 um
     - 22.61 dB
     - 21.81 dB
     - -1.27 dB
   * - committed (chosen on the netlist of ``lna_tin``)
     - d 200 um, w 4 um
     - 7 x 7 um
     - 21.15 dB
     - 25.14 dB
     - -2.93 dB

The rerun's point gives 0.66 dB more of the lesser of S21 and rejection than the committed match, which read
23.21, 24.00 and -2.80 dB on the netlist of ``lna_tin`` (Output match, above). The committed match is kept, and
the miss is listed as ``open:lna:check/rerun_output_match``.

.. list-table:: Shunt loads on the tree of c34010b (``doc/reruns/output_load.csv``, cells view and schematic at
   seven corners)
   :header-rows: 1

   * - RL
     - Least margin in the cells view
     - Least of mu and mu', both views
   * - 500 ohm
     - -0.81 dB
     - 1.0159
   * - 700 ohm
     - -0.28 dB
     - 1.0159
   * - 1000 ohm (committed)
     - 0.12 dB
     - 1.0159
   * - 1400 ohm
     - 0.38 dB
     - 1.0159
   * - 2000 ohm (chosen by the rerun)
     - 0.55 dB
     - 1.0159

On the unit the least margin of every value is that of S21 in the cells view, which RL moves from 19.19 to
20.55 dB over the five values, while S11 stays between -10.78 and -10.72 dB. The sweep chooses 2000 ohm, where
the committed 1000 ohm was chosen at 0.83 dB on the separate cells and now holds 0.12 dB
(``open:lna:check/rerun_output_load``). The committed design keeps 1000 ohm. A change of RL is a design change,
and it is left to the floorplan issue that regains the S21 margin.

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

.. list-table:: Rows of ``lna_bias`` with both cores (``signoff run signoff/lna.toml``, bench ``bias_op``, on the
   tree of 9c0cbec)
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
at six of the seven corners (``python -m aalna.lna_cells`` on the tree of 9c0cbec).
``tests/test_post.py`` places a 3 MHz wide dip of mu and of mu' at 0.151 GHz, which the post script finds on
the bench's grid and 0.1 GHz steps miss.

Rows
====

The sp, noise, op and kick testbenches run in ``signoff/lna.toml`` with ``cell = "lna"``. The LNA has no layout
yet, so signoff judges each row on the schematic, as the item ROW/schematic, and the extracted item fails with
no netlist and stands on ``signoff/pending``.

Every coil instance of the schematic is the kit inductor symbol with the project's model
(``models/inductors.spice``). The model holds the modified Wheeler L, R for a Q of 12 at 20 GHz, and the
capacitance of the coil's own track: to the substrate pin (area and fringe of every turn, half at each end) and
between the ends (the sidewall between neighbouring turns, a 1/nr_r^2 share of it). The substrate pin is on
``gnd``, and a ptap with a via stack ties the substrate to ``gnd`` in ``lna_stage1`` and ``lna_itx``, so that LVS
sees the same net. Each instance also carries the leads of its cell as drawn (``lead``, ``rlead``, ``clead_p`` and
``clead_m``, from ``extract.lead_parasitics`` on the cell that ``aalna views`` draws in memory). The sp, noise
and kick testbenches hold the capacitance between coils (the ``cwind`` lines beside the K lines). The own
extraction writes the leads, the wiring and the capacitance between coils, and leaves the track to the model,
so nothing is counted twice. ``tests/test_coil_model.py`` holds one coil's model against the extraction of the
same coil drawn alone at 20 and 28.5 GHz (within 0.3 %, against a 3 % limit), the model's capacitance against
the formula, a coil just past a drawable limit and a garbled model line.

The **cells view** (``.venv/bin/python -m aalna.lna_cells``) runs the committed sp and op decks on the LNA with
every cell extracted. The flat coils and caps of ``lna_itx`` are replaced by the own extraction of that cell, under
the schematic's instance names. Stage 1 is the composed extraction of ``lna_stage1`` (the unit drawn, extracted
without its core and joined to signoff's RC extraction of ``lna_q1core``), and core 2 and the bias cell come from
signoff's RC extraction. All of these are taken from signoff's last run. It drops the ``cwind`` lines, because the
cells' extractions hold them. The wires between the cells are the schematic's, so the cells view does not stand in
for the layout's items. The command prints every row of both views at each corner with their difference, and the
notch of each view, taken as the deepest dip above the band of S21 over S21 with XC3 taken out.

.. list-table:: Rows of the whole LNA at the seven corners on the tree of 9c0cbec: both views from
   ``.venv/bin/python -m aalna.lna_cells --workers 4``, and the schematic's values, which are the same, from
   ``make signoff`` (``signoff run signoff/lna.toml``, ``build/signoff/lna/spec/values.csv``)
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, least to greatest
     - Cells view, least to greatest
   * - ``s21_min_db``
     - at least 20 dB
     - 20.98 (slow_hot) to 27.37
     - 20.12 (slow_hot) to 27.44
   * - ``s11_max_db``
     - at most -10 dB
     - -12.50 to -10.52 (fast_cold)
     - -12.27 to -10.75 (slow_hot)
   * - ``rejection_db``
     - at least 20 dB
     - 21.55 (fast_hot) to 26.94
     - 24.49 (fast_hot) to 29.15
   * - ``mu_min``
     - at least 1.001
     - 1.016 to 1.020
     - 1.016 to 1.020
   * - ``mu_prime_min``
     - at least 1.001
     - 1.047 to 1.059
     - 1.045 to 1.050
   * - ``pdc_mw``
     - at most 20 mW
     - 13.02 to 14.67
     - 12.92 to 14.56
   * - ``slope_max_db_per_ghz`` (stretch)
     - at most 2.5 dB/GHz
     - 1.05 to 2.76, missed at slow_cold and slow_hot
     - 1.46 to 3.65, missed at every corner but fast_cold and fast_hot
   * - ``s22_max_db`` (stretch)
     - at most -10 dB
     - -6.14 to -4.09, missed at every corner
     - -6.31 to -4.38, missed at every corner
   * - notch
     - within 3 % of the cells view
     - 0.36 % (fast corners) to 0.78 % (slow corners) above the cells view's
     -

Every binding row is met in both views at every corner. The thinnest margin of the cells view is that of S21 at
slow_hot (0.12 dB), where the schematic gives 0.86 dB more, and that of the schematic is S11 at fast_cold
(0.52 dB). The two views' S11 differ by at most 0.77 dB (typ_hot), and the cells view's rejection is 1.30 to
2.94 dB above the schematic's. The least mu' of the cells view lies at 60 GHz, the top of the sweep, at six of
the seven corners, and at 0.23 GHz at fast_cold.

On the tree of 906d5cf, with stage 1 as the separate cells, the two views' S11 differed by up to 2.5 dB. With
the cores alone put in as their RC extraction, the schematic's S11 at fast_cold moved from -8.94 to -10.10 dB
(one-off run of ``aalna.lna_cells.run_corner`` on the tree of ea9e3e2), while the coil cells moved it by under
0.1 dB, so the difference came from the input match meeting the core's wiring only in the cells view.

.. figure:: figures/lna_sp.png

   S21, S11, S22 and the least of mu and mu' at tt, fast_cold and slow_hot, the schematic dashed and the cells
   view solid, drawn by ``.venv/bin/python -m aalna.lna_cells --workers 4 --plot doc/figures/lna_sp.png`` on
   the tree of 9c0cbec, whose rows are those of the table above.

The coil models moved the rows, so the design was re-sized in four steps, each recorded here. The runs are
on the trees named, outside CI.

1. **Output match** (tree of f2b7a6e). LOUT's own capacitance (80 fF at d 320 um) left S22 at -1 dB and S21
   at 17.25 dB in the cells view at slow_hot. ``aalna sweep lna output-match``, with its grid of coil
   diameters opened down to 120 um (120 points), chose LOUT of d 200 um and w 4 um with COUT of 7 x 7 um
   on the netlist of ``lna_tin`` (table ``[lna_match]``). On the unit the same sweep chooses w 8 um with a
   6 um cap (Reruns, above).
2. **Notch caps** (tree of f2b7a6e). With that match the cells view met every row, and the schematic missed
   rejection at fast_cold and fast_hot (17.13 and 16.82 dB) and S11 at three corners.
   ``study/lna/schematic_notch.py`` ran C3 and CT over 3, 16 and 12 points (``build/study/lna_schematic_notch``,
   ``_2`` and ``_3``). C3 of 7.25 um and CT of 14 um square met rejection in both views (20.18 and 20.26 dB),
   and the committed ``lna_itx`` takes them. The grids moved the schematic's S11 by under 0.05 dB.
3. **Interstage** (trees of ea9e3e2 and f960b3f, the latter with the study scripts that 906d5cf commits).
   ``aalna sweep lna interstage --refine --trials 60`` met the two-stage rows of ``lna_itx`` (20.19 and
   20.50 dB), but on the whole LNA the schematic's rejection fell to 15.33 dB, and a grid of C3 and CT round it
   (12 points, ``build/study/lna_schematic_notch_4``) reached 19.40 dB on the schematic where the cells view
   gave 19.59 dB. That design is not committed. After the fix of design review M3,
   ``study/lna/interstage_whole.py`` ran the refinement again (150 trials, best 19.72 dB of two-stage S21 and
   19.77 dB of rejection) and the whole space (``--wide``, 300 trials, best 15.43 dB), so that no candidate met
   the two-stage rows (``doc/interstage.rst``). On the tree of 15bd4a4, with stage 1 as the unit,
   ``study/lna/interstage_whole.py --trials 150 --workers 2`` again found no trial that met the two-stage rows,
   so none ran on the whole LNA. Its best, trial 133 of its record
   (``build/study/interstage_whole/interstage_tank_extracted_refined.csv``), gave 19.61 dB of two-stage S21
   and 19.53 dB of rejection at worst.
4. **Input coils** (tree of f960b3f with the study scripts that 906d5cf commits). The whole LNA's S11 was
   highest at 17.7 GHz in both views, with the match centred near 23 GHz. ``study/lna/input_whole.py`` ran Lb
   and Le of ``lna_tin`` over 4, 12 and 6 points on both views (``build/study/input_whole``, ``_2`` and
   ``_3``). Lb of d 191 um and Le of d 22 um gave margins of 0.66 dB on the schematic and 0.59 dB in the cells
   view, and ``lna_tin`` took them. The stage-1 rows held (S11 -11.28 dB and NF 2.68 dB at slow_hot,
   ``signoff sim``).

The unit ``lna_stage1`` carries the transformer of the search on drawn feeds, Lb of d 183.5 um and Le of d 20 um
(``doc/lna_sizing.rst``, Stage 1 drawn as one unit). On the tree of 15bd4a4
``study/lna/input_whole.py --lb 180 183.5 187 --le 20 21 --workers 2`` ran a grid round it on both views
(``build/study/input_whole``). The margin is the least of those of the S21, rejection and S11 rows over the
seven corners. The committed point reads exactly what ``python -m aalna.lna_cells`` gives (S11 -10.52, S21
20.98 and rejection 21.55 dB on the schematic, and -10.75, 20.12 and 24.49 dB in the cells view).

.. list-table:: Lb and Le of ``lna_stage1`` on the whole LNA (``study/lna/input_whole.py``, tree of 15bd4a4)
   :header-rows: 1

   * - Lb, Le
     - Margin on the schematic
     - Margin in the cells view
   * - 180 um, 20 um
     - 0.22 dB
     - 0.17 dB
   * - 180 um, 21 um
     - 0.17 dB
     - 0.07 dB
   * - 183.5 um, 20 um (committed)
     - 0.52 dB
     - 0.12 dB
   * - 183.5 um, 21 um
     - 0.47 dB
     - 0.02 dB
   * - 187 um, 20 um
     - 0.84 dB
     - 0.07 dB
   * - 187 um, 21 um
     - 0.79 dB
     - -0.03 dB

No point of the grid gives both views more margin than the committed one. The cells view's margin is that of
S21 at every point, and the schematic's that of S11.

The two-stage S21 row of ``lna_itx`` (17.49 dB at slow_hot with stage 1 as the unit, ``make signoff`` on the
tree of 9c0cbec, and 17.98 dB on the separate cells) stands on ``signoff/pending`` with the attempts of step 3.

Crossings
---------

``make crossings`` ran once outside CI on the tree of 906d5cf: the cores' op and sp benches, the two-stage sp
bench, and the whole LNA's sp, noise, op and kick benches on its schematic, at slow_cold and fast_hot with
1.71 V, at cap_cmim bcs and wcs with typical transistors, and at the four corners where the HBT and the
resistors and caps cross (``build/crossings/report.txt``, ``twostage.txt`` and ``lna.txt``). Every binding row
of the whole LNA is met at all eight:

.. list-table:: The whole LNA's schematic at the eight crossings (``make crossings``, tree of 906d5cf)
   :header-rows: 1

   * - Row
     - Worst of the eight
     - At
   * - ``s21_min_db``
     - 23.12 dB
     - slow_cold, 1.71 V
   * - ``s11_max_db``
     - -10.46 dB
     - hbt_fast_rc_slow_cold
   * - ``rejection_db``
     - 20.54 dB
     - fast_hot, 1.71 V
   * - ``nf_max_db``
     - 2.59 dB
     - hbt_slow_rc_fast_hot
   * - ``mu_min``, ``mu_prime_min``
     - 1.0159, 1.0430
     - hbt_fast_rc_slow_hot, hbt_fast_rc_slow_cold
   * - ``pdc_mw``
     - 15.81 mW
     - hbt_slow_rc_fast_hot
   * - ``lna_kick_decay``
     - 1.5e-4
     - hbt_fast_rc_slow_cold

The stretch rows miss as at the corners: S22 at all eight (-6.67 to -4.23 dB) and the slope at slow_cold with
1.71 V (2.64 dB/GHz). The cores' rows are met at every crossing. The two-stage S21 row of ``lna_itx`` misses
at hbt_slow_rc_fast_hot (19.38 dB), as it does at slow_hot (``signoff/pending``). The run predates the unit
``lna_stage1``, so its stage 1 was the separate cells.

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

``nf_rbp_share`` is the output noise power of the RBP thermal noise of both instances of stage 1's Q1 (ngspice's
generators ``q.xdut.xstage1.xcore1.xq1_0.qnpn13g2_rbp`` and the same on ``xq1_1``) over the total output noise
power, at ``nf_max_ghz``. ngspice 45 places that noise across RE (``open:lna:check/nf_hand_textbook``). The source
is noiseless, so the total is the LNA's own noise, and the share is the share of F - 1. At tt it is 0.0400
of F - 1. F is 1.570 there, so the RBP noise adds 0.023 to F, which is 0.06 dB of the 1.96 dB.

.. list-table:: NF of the schematic LNA at every corner: ``make signoff`` (``signoff run signoff/lna.toml``) on the
   tree of 9c0cbec (``build/signoff/lna/spec/values.csv``, and each corner's ``post.log``), as
   ``.venv/bin/python study/lna/nf_band.py`` prints it from that run's raw files
   :header-rows: 1

   * - Corner
     - nf_max_db
     - nf_max_ghz
     - nf_rbp_share
   * - tt
     - 1.96
     - 21.2
     - 0.0400
   * - typ_cold
     - 1.63
     - 21.2
     - 0.0491
   * - typ_hot
     - 2.39
     - 21.2
     - 0.0316
   * - fast_cold
     - 1.47
     - 21.2
     - 0.0310
   * - fast_hot
     - 2.13
     - 21.2
     - 0.0204
   * - slow_cold
     - 1.86
     - 21.2
     - 0.0651
   * - slow_hot
     - **2.76**
     - 21.2
     - 0.0404

The row (at most 3.5 dB) is met on the schematic at every corner, by 0.74 dB at slow_hot, and the worst point
is the top of the band at every corner. Issue 17 gives 1.84 (tt), 1.35 (fast_cold) and 2.66 dB (slow_hot) from
an own noise deck on the cells view of an earlier design, and the cells view's NF has not been run since.

.. figure:: figures/lna_nf.png

   NF across the band at the seven corners, from the raw files of the run above, drawn by
   ``.venv/bin/python study/lna/nf_band.py --plot doc/figures/lna_nf.png`` on the tree of 9c0cbec. The dots
   mark each corner's nf_max_db, and the dashed line is the limit.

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

.. list-table:: NF of the schematic LNA at tt, noisy source against the bench: the decks of
   ``tests/test_lna_noise.py`` with the W4 case added, run and printed once outside CI on the tree of 9c0cbec
   :header-rows: 1

   * - Run
     - nf_max_db
   * - the bench at tt (27 C), noiseless source plus 4kT0 50 ohm
     - 1.9586
   * - noisy source, ``dtemp=-10.15`` (290 K) at 27 C
     - 1.9586
   * - noisy source, the whole circuit at 16.85 C (``.options temp=16.85``)
     - 1.8865
   * - the bench's method, the whole circuit at 16.85 C
     - 1.8865
   * - noisy source with ``temp=16.85`` on the instance (317 K) at 27 C, the W4 hazard
     - 2.2088

The bench's figure at tt is that of signoff (Noise, above). A noisy source with the circuit at 16.85 C is a
290 K source, but it also cools the LNA by 10.15 K. It reads 0.072 dB under the bench at tt, which is more than
0.05 dB, and all of that gap is the LNA's own temperature, because the bench's method at 16.85 C agrees with it
to 1e-6 dB. The tests hold the noisy source to the bench within 0.05 dB at the LNA's own temperature both ways,
with the source at 290 K through ``dtemp`` at tt and with the whole circuit at 16.85 C. The instance
``temp=16.85`` of W4 reads 0.25 dB high.

``make crossings`` runs the noise bench beside sp, op and kick (Crossings, above).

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

.. list-table:: ``kick`` at the seven corners, on the tree of 38d239a, whose coil models held L and R only: the
   schematic from ``signoff sim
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

With those models the schematic oscillated at every corner. Between 1.0 and 1.5 ns ``out2`` swings 0.43 (slow_hot) to 0.89 V
(fast_cold) peak to peak, so the ringing has grown to a limit cycle, and the row is missed by a factor of 19 to
151. mu_min and mu_prime_min pass on the same schematic, because they are taken from the linearised network. The
cells view decays at every corner, by four orders of magnitude. One-off runs of the committed deck on the tree of
38d239a narrow the difference down to ``lna_itx``. With only its own extraction in place of its flat coils and
capacitors the schematic decays (1.16e-4 at tt, 1.09e-4 at fast_cold, 8.4e-5 at slow_hot). With only that of
``lna_tin`` it oscillates as before (4.77 at tt). Neither the lead inductances of the ``lna_itx`` extraction put
on the schematic's coils (2.21 at tt) nor its 2.76 ohm gnd lead put in series with the stage-2 returns (7.60 at
tt) stop the ringing. The capacitance of the interstage coils and wiring, which the schematic's coil model does
did not hold, was therefore the likely difference.

With the coil models that hold their own capacitance and the drawn leads (Rows, above), the schematic decays at
every corner: ``kick_decay_ratio`` is 5.9e-5 (slow_hot) to 1.1e-4 (typ_cold), with ``kick_peak_mv`` of 5.14 to
7.68 (``make signoff`` on the tree of 9c0cbec, each corner's ``run.log`` of the kick bench). The row is met on the
schematic.

``make crossings`` runs the kick testbench at all eight crossings with sp, noise and op (Crossings, above).

Shared ground strap
-------------------

The row was run once outside CI, on the tree of 38d239a, on an LNA made to oscillate by the shared ground strap
of design review L2. The schematic of that tree already oscillated, so the strap was put into the cells view.
``study/lna/kick_strap.py`` moved the returns of stage 1 (Le, core 1 and the extraction of ``lna_tin``) to a node
that the shared inductance joins to the gnd pin, and the returns of stage 2 (CDEC, L3, C3, LT, CT, core 2 and the
extraction of ``lna_itx``) to a node a further 40 pH on. Since issue 28 the study moves the returns of the unit
``lna_stage1`` as stage 1, and the runs below predate that. The ports' rppd and the bias cell
stay on the pin, and the straps are ideal inductors. Each strapped netlist is a copy under
``build/study/lna_kick_strap/``, and the design is not changed.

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

.. list-table:: The reference design's simulated figures beside this LNA's (cells view and schematic, seven
   corners, on the tree of 9c0cbec)
   :header-rows: 1

   * - Figure
     - Reference Design 1
     - Reference Design 2
     - This LNA, cells view
     - This LNA, schematic
   * - Gain in the band
     - 28.8 dB (peak)
     - 26.8 dB (peak)
     - 20.12 dB least (slow_hot)
     - 20.98 dB least (slow_hot)
   * - Small-signal rejection
     - more than 21.7 dB (24 to 30 GHz)
     - 31.8 dB (27 to 30 GHz)
     - 24.49 dB least (27 to 30 GHz)
     - 21.55 dB least
   * - Input return loss in the band
     - below -12 dB
     - below -12 dB
     - -10.75 dB worst
     - -10.52 dB worst
   * - Output return loss in the band
     - below -10 dB
     - below -8 dB
     - -4.38 dB worst
     - -4.09 dB worst
   * - Gain slope in the band
     - below 3 dB/GHz
     - below 2.5 dB/GHz
     - 3.65 dB/GHz worst
     - 2.76 dB/GHz worst
   * - DC power
     - 13.8 mW
     - 14.9 mW
     - 12.92 to 14.56 mW
     - 13.02 to 14.67 mW

The reference design's figures are at its typical corner, and this LNA's at seven corners from -20 to 85 C.
The reference's gains are peaks, and this LNA's the least over the band. The whole LNA's noise figure is
measured on the schematic only so far, 1.47 to 2.76 dB (Noise, above). This LNA's columns are from
``.venv/bin/python -m aalna.lna_cells --workers 4`` and ``make signoff`` on the tree of 9c0cbec, the runs of the
Rows table.

State
=====

The state on the tree of 9c0cbec, from ``make signoff`` (SIGNOFF OPEN, every failing item on
``signoff/pending``) and ``.venv/bin/python -m aalna.lna_cells --workers 4``:

- The sp, noise, op and kick testbenches judge the schematic in signoff. Every binding row (s21_min_db,
  nf_max_db, s11_max_db, rejection_db, mu_min, mu_prime_min, pdc_mw) and lna_kick_decay is met on it at every
  corner (Rows), with the thinnest margin on S11 (0.52 dB, fast_cold). Every extracted item waits for the
  layout of the whole LNA.
- The cells view meets every binding row that it runs at every corner, with the thinnest margins on S21 (0.12
  dB, slow_hot) and S11 (0.75 dB, slow_hot), and its notch lies within 0.8 % of the schematic's.
- The two-stage S21 row of ``lna_itx`` is missed at slow_hot (17.49 dB with stage 1 as the unit) since the coil
  models hold their own capacitance (``signoff/pending``).
- The output match and the shunt load are not made again by their own sweeps on the unit's netlists (Reruns),
  and both misses are listed (``open:lna:check/rerun_output_match`` and ``open:lna:check/rerun_output_load``).
  The committed RL of 1000 ohm is kept until the floorplan issue that regains the S21 margin.
- The whole-LNA P1dB testbench is not built, nor the layout of the whole LNA (``signoff/pending``).
