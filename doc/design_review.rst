============
Review table
============

This table holds every finding of the design review of the plan (R1 to R10 and B1 to B5),
every case of the second review of the plan (S1 to S4), and the cases of the third review
of the plan (W1 to W6) with its checks of the landed figures (C1 to C5), and the cases found while the
interstage, the bias cell and the whole-LNA schematic were built (I1 to I9), and the cases of a review
of the landed head by use and by recomputation (U1 to U6), the cases found when the coil models took
their own capacitance (M1 to M5), and the cases of the fourth review of the plan (the plan's design review, section Whole-LNA layout step)
that stage 1's unit answers (L1 and L4), and the cases of a review of the landed head with stage 1 as one unit,
by use as a new user would try it (N1 to N7), and a report of the conditions that the LNA's rows need (N8).
Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Where the covering test is not built yet, the row says so and its item stays in
``signoff/pending``. The figures of the W and C rows come from the short ngspice runs and
hand sums of the third review, not from the project's testbenches.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 25 10

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - R1
     - The K lines name coils by schematic instance path, but Magic flattens and renames
       instances (``x1/n`` becomes ``x1_n``) and a sub-cell testbench holds none of these
       coils. The first extracted run of the whole LNA then stops on an unknown inductor
       or loses its couplings without a message.
     - High
     - The coupled coils are placed flat in the ``lna`` top schematic, the own extraction
       keeps schematic instance names, and only the whole-LNA testbenches include the
       coupling file (the plan, Coils and coupling).
     - ``tests/test_coupling.py`` holds that every coil named by a K line of
       ``models/lna_coupling.spice`` is in the schematic netlist and in the own extracted
       netlist of ``lna_tin``, whose extraction names each coil after the schematic
       inductor on the same nets.
     - Built. ``test_every_coupled_coil_exists_in_both_netlists`` of the same file checks every K
       line against the ``lna`` top schematic, and ``tests/test_lna_cells.py`` checks the K lines
       of the sp testbench against the cells view.
   * - R2
     - Two kit inductor cells placed one inside the other merge their IND markers, and
       the kit LVS deck extracts one two-terminal device where the schematic has two.
       This was seen on a probe layout.
     - High
     - A coupled-coil study opens the transformer work. It tries kit cells side by side
       or inductor3 halves first, then coils drawn in kit style with disjoint markers,
       and records each attempt. LVS must pass, and a ``tool:`` row is written only for
       a fault of signoff itself (the plan, Coupled coils and LVS).
     - ``doc/coupled_coils.rst`` (five attempts) and the LVS item of ``lna_tin`` in
       ``signoff/lna.toml``, which passes with coils drawn by the project with disjoint
       markers.
     - Built. The input match drew ``lna_tin`` anew with its coils side by side (``doc/lna_sizing.rst``, step 4).
   * - R3
     - A ``make all`` that called signoff, followed by ``.ci/run`` calling it again,
       would run about 45 minutes of sign-off twice and break the 60 minute CI limit.
     - High
     - ``make all`` runs views, netlist, layout and extract and never signoff.
       ``make signoff`` runs ``signoff run`` once per configuration. The short form of
       ``p1db`` bisects between -35 and -5 dBm in at most eight runs per tone (the plan,
       Design flow and CI).
     - ``tests/test_make.py`` runs ``make -n all`` and fails if any line calls signoff.
       The README's CI table gives run counts and times measured under
       ``taskset -c 0,1``.
     - Built. The ``p1db`` short form comes with ``open:lna:bench/p1db``.
   * - R4
     - If ``aalna views`` overwrote the committed schematics, a stale view could never
       fail. An optuna result without its seed cannot be reproduced.
     - Medium
     - Views are written to ``build/views/`` and compared with the committed copies by
       ``[[rebuilt]]``. optuna runs one worker with a recorded seed, sampler and trial
       count, and CI re-runs each deterministic sweep in its short form against
       ``tests/cases/`` and re-simulates the committed sizes (the plan, Design flow).
     - ``aalna views lna`` writes ``build/views/``, and two ``[[rebuilt]]`` entries in
       ``signoff/lna.toml`` compare ``xschem/*.sch`` and ``benches/*.sp`` with it.
       ``tests/test_sweeps.py`` re-runs the short form of the first three sizing steps
       against ``tests/cases/`` and checks that the committed core sizes follow the
       committed choices. The input-match search (step 4) records its sampler, seed 20261222,
       trial count and chosen trial in ``[input_match]`` of ``design/lna.sizes.toml``, and
       ``tests/test_input_match.py`` runs its short form (``test_short_search_leaves_sizes_alone``).
     - Built for views and sizing steps 1 to 4. The optuna refinement of step 5 comes with
       ``open:lna:cell/interstage_transformer``.
   * - R5
     - Corners closed on the seven locked corners alone leave slow and cold, fast and
       hot at low supply, and passives skewed against transistors unsimulated.
     - Medium
     - Each block's shortest bench is run once outside CI at the crossings (slow and
       cold, fast and hot at 1.71 V and 0.76 V, HBT bcs with RES and CAP wcs and the
       reverse). A miss is mended and kept as a row, or listed (the plan, Sign-off).
     - The crossings run (``make crossings``) and its report in ``doc/``.
     - Run for the stage-1 core's op and sp benches by ``make crossings``, every row met (doc/lna_q1core.rst). Not run for the whole LNA, which is not built.
   * - R6
     - A pending row ``lna:faults:X`` with no fault X under it has nothing that fails,
       and signoff fails such a row.
     - High
     - ``signoff/pending`` holds a row ``lna:faults:X`` only once fault X exists and
       cannot be caught yet. Faults not yet planted stay as ``open:lna:fault/X``, and
       the locked list keeps every row (the plan, Pending list).
     - ``signoff run signoff/lna.toml``. The ``guard_ring_missing`` fault exists and is
       caught, and has no such row.
     - Built.
   * - R7
     - Next-release parts kept as ordinary ``open:`` rows read as blocking the sign-off
       of the first block.
     - Medium
     - They are keyed ``next:`` and stay in the list, which is empty only when they are
       built too. A row out of reach carries ``out_of_reach`` in the locked limits,
       written by the owner of the specification (the plan, Pending list).
     - ``signoff/pending`` as printed by ``.ci/run``.
     - Built.
   * - R8
     - An open bias resistor lowers the current. ``pdc_mw`` has only a maximum, and the
       fault passes that row.
     - High
     - The fault is held by LVS and by ``spec:s21_min_db`` (the plan, Faults).
     - Two fault entries for ``bias_resistor_open``.
     - Not built. Pending as ``open:lna:fault/bias_resistor_open``.
   * - R9
     - With eight cells on RBL and 1 ns to discharge, a strong read stack pulls the swing
       close to the rail. Doubling its L then still leaves more than 400 mV.
     - Medium
     - The read stack is sized for the swing rows alone and is not weakened to catch the
       fault. B5 gives the figures (the plan, Register file).
     - The ``read_stack_l_doubled`` fault entry, as in B5.
     - Not built, because the register file is not built. Pending as
       ``open:regfile:fault/read_stack_l_doubled``.
   * - R10
     - The coil model added an oxide capacitance while the extraction also carries the
       wiring capacitance of the coil. The extracted notch would then land low.
     - Medium
     - The model holds L and R only, and substrate capacitance comes from the
       extraction. The sizer's own pre-layout decks add an estimate (the plan, Coils and
       coupling).
     - ``models/inductors.spice`` holds L and R only, and the own extraction adds the
       coil metal's capacitance (``tests/test_extract.py``). The notch test of
       ``tests/test_interstage.py`` runs the sizer's lumped ``lna_itx`` and its own
       extraction in one isolated deck.
     - Met since issue 17. The model holds the track's own capacitance and the drawn leads'
       L, R and C, and the sizer's lumped cell adds the capacitance between coils of the drawn
       candidate. The isolated notch deck gives 26.89 GHz for the lumped cell and 26.79 GHz for
       the extraction, 0.4 % apart (``tests/test_interstage.py``, tree of 906d5cf). Before,
       the model held L and R only and the two lay 7.6 % apart.
   * - B1
     - One LNA pass is 189 runs at 7 corners, 168 of them ``p1db`` transients of 3 to
       5 s. Five faults that each repeat the pass would take 45 to 74 minutes against a
       budget of 30.
     - High
     - Each fault names the one row or check that it must break, and signoff simulates
       that row alone. Mismatch rows run 40 samples at tt only. The first whole run of
       each configuration is timed before the whole LNA is built (the plan, Faults and
       CI).
     - The README's CI table, measured under ``taskset -c 0,1``.
     - Partly built. The whole-LNA benches are not built.
   * - B2
     - Two equal stages of 5 mA with their reference branches draw 11.7 mA (21.1 mW) at
       tt and about 25 mW at fast_hot, over the 20 mW limit.
     - High
     - The budget is at most 9.2 mA at tt, with stage 2 at most 3 mA and references at
       most 0.8 mA. The emitter length is chosen under the stage-1 current cap, and step
       5 of sizing holds ``pdc_mw`` at fast_hot (the plan, Budgets and Reference sizing
       flow).
     - Row ``core_ic_ma`` of the stage-1 core in ``signoff/lna.toml`` (4 to 6 mA at
       every corner of ``signoff/lna.limits.toml``). The ``pdc_mw`` row of the whole LNA
       at fast_hot is not built.
     - Partly built. Pending as ``lna:spec:pdc_mw``.
   * - B3
     - Two VBE drops in 1.8 V leave the two base-collector voltages of a cascode summing
       to about zero at slow_cold. A stop-band tone at -20 dBm then saturates Q2 and the
       stop-band P1dB row is lost.
     - Medium
     - The cascode base is fed from a VBE-tracking replica, and the deficit is placed on
       Q2 with about three times the emitter area of Q1. The ``op`` testbench prints the
       base-collector voltage of every HBT at every corner (the plan, Topology and
       Budgets).
     - ``benches/lna_q1core_op.sp`` prints the base-collector voltage of Q1 and Q2 at
       every corner, held by rows ``core_vbc_q1_v`` (at most 0.3 V) and
       ``core_vbc_q2_v`` (at most 0.5 V). Its cascode base comes from two stacked
       diode-connected HBTs in the testbench. ``make crossings`` ran the core at slow_cold
       and 1.71 V with every row met. ``lna_bias`` feeds one stack to both cascode bases,
       and ``benches/lna_op.sp`` prints the base-collector voltage of every HBT of the whole
       LNA that is not diode-connected (``doc/lna.rst``, Rows).
     - Built on the schematic. The extracted whole LNA waits for ``open:lna:layout/whole``.
   * - B4
     - Feed resistance of 2 to 3 ohm in the base and emitter of Q1 adds 0.13 to 0.19 dB
       of NF. A design at 3.41 dB after a capacitance-only extraction is at 3.60 dB with
       it, over the 3.5 dB limit.
     - Medium
     - The own extraction adds series resistance on every net that carries RF current
       and is compared once with Magic's RC extraction on ``lna_q1core``. Pre-layout
       sizing aims at 3.2 dB at slow_hot (the plan, Extraction).
     - ``aalna/extract.py`` adds the series resistance of every wire net of a coil cell.
       Its per-net sums, with the coupling between nets, were compared once with Magic on
       ``lna_q1core`` (``doc/coupled_coils.rst``) and hold 53 % to 116 % of Magic's
       capacitance per net. ``lna_q1core`` keeps Magic's extraction.
     - Built for the coil cells.
   * - B5
     - A minimum read stack reaches 400 mV in 0.16 to 0.32 ns at ss and -20 C, and in
       0.29 to 0.58 ns with L doubled. The fault passes the 1 ns swing row unless the
       cell is weakened.
     - Medium
     - No fix in the cell, because a weaker cell would cost the design. The stack is
       sized for the swing rows alone, the fault is planted and run, and if it escapes,
       the case stays and the miss is listed with its figure (the plan, Register file).
     - The ``read_stack_l_doubled`` fault entry.
     - Not built. Pending as ``open:regfile:fault/read_stack_l_doubled``.
   * - S1
     - The leads that carry coil current outside the spiral (a Metal5 crossing under an
       outer coil, the C3 loop, emitter returns) are in neither the coil model nor the
       extraction. About 30 pH of leads on a 90 pH L3 moves the notch from 28.5 GHz to
       near 24.7 GHz, below the stop band, while the rows pass.
     - High
     - The own extraction adds series inductance for every RF lead outside a coil,
       including Metal5 crossings, the C3 loop and emitter returns, and sizing uses an
       estimate of it (the plan, Coils and coupling and Extraction).
     - The own extraction carries the inductance of every lead of a coil cell on the
       coil's ``lead`` parameter (28 pH on the Metal5 leads of Le in ``lna_tin``), tested
       against the bar formula in ``tests/test_extract.py``. The estimate in sizing, the
       C3 loop and the emitter returns come with their cells.
     - Held for the plan. Fixed for ``lna_tin``. The rest is pending as
       ``open:lna:cell/interstage_transformer``.
   * - S2
     - The K lines come from coil outlines, and a coil drawn flipped with its nets kept
       passes LVS with the same K sign while the real coupling reverses. Input match,
       gain and NF change, and every row still passes because both benches include the
       same coupling file.
     - High
     - Signed mutual inductance is computed along each drawn track from its extracted
       terminal 1 to terminal 2. A test flips one coil with its nets kept and requires
       the sign to reverse (the plan, Coils and coupling).
     - ``aalna views`` computes k along the drawn centre lines from pin p to pin m, and
       ``tests/test_coupling.py`` flips Le with its nets kept and requires the sign to
       reverse.
     - Held for the plan. Fixed.
   * - S3
     - An interstage oscillation, for example from inductance at the base of Q2, is not
       seen by ``.op`` or ``.sp``, which linearise about the unstable bias point. With
       nearly unilateral stages mu reduces to 1/\|S22\| and passes, and the only
       transient bench is the tone-driven stretch row ``p1db``.
     - High
     - A gating transient testbench runs at every corner on the extracted netlist with
       no RF input and a small current kick at the interstage and at each cascode base.
       It fails unless the ringing decays (the plan, Testbenches).
     - The rule is written into pending row ``open:lna:bench/sp``. The stage-1 core
       has its own kick bench now, row ``core_kick_decay`` in ``signoff/lna.toml``, which
       fails with 1 nH in series with the Q2 bases (doc/lna_q1core.rst).
     - Built for the whole LNA on its schematic: ``benches/lna_kick.sp``, row
       ``lna_kick_decay``, 6.1e-5 to 1.1e-4 at the seven corners (``doc/lna.rst``, Kick). With
       coil models of L and R only the schematic oscillated at 34 to 38 GHz. The run on the
       extracted netlist waits for the layout.
   * - S4
     - The kit deck takes TopMetal inside the IND marker as device core and cuts it from
       routing. Coil metal then gets no capacitance from the extraction, and capacitance
       between concentric windings is in neither part. About 30 fF missing on a 200 pH
       coil at 20 GHz moves its tuning by about 0.9 GHz.
     - Medium
     - The own extraction includes metal inside IND markers, with capacitance to
       substrate and between neighbouring windings split over the coil ends. It is tested
       on one lone coil and one coupled pair against hand values (the plan, Extraction).
     - ``aalna/extract.py`` puts the area and fringe capacitance of each coil's own
       TopMetal2 at its two ends and the TopMetal2 sidewall capacitance between concentric
       coils across their ends. ``tests/test_extract.py`` holds a lone coil and a coupled
       pair to hand values within 15 % and 10 %.
     - Held for the plan. Fixed.
   * - W1
     - With the usual output match (a coil to the supply and a series capacitor to the pad),
       \|S22\| tends to 1 at 0.1 GHz. mu reads 1.000003 at tt, fast_cold and slow_hot and
       stays under 1.001 up to 1.8 GHz at fast_cold, so ``mu_min`` fails on a stable design.
     - High
     - A resistive path to ground is placed at the output pad (2 kohm gives mu of 1.05 at
       0.1 GHz for 0.1 dB of gain), and likewise behind any series DC block at the input
       for mu'. The sp testbench starts at 0.1 GHz at every corner.
     - ``benches/lna_sp.sp`` from 0.1 to 60 GHz in ``signoff/lna.toml``: rppd of 5.79
       kohm at both pads, mu and mu' met on the schematic at every corner, mu least at 0.1 GHz
       and mu' at 0.1 to 0.3 GHz (``signoff run signoff/lna.toml``, ``doc/lna.rst``, Rows).
     - Built on the schematic. The extracted items wait for the layout, as
       ``lna:spec:mu_min`` and ``lna:spec:mu_prime_min``.
   * - W2
     - With concentric coils and k23 of 0.47, C3 chosen for 28.5 GHz by 1/sqrt(L3 C3) puts
       the notch at 33.6 GHz, outside the stop band. The zero lies at
       1/sqrt(L3 C3 (1 - k13 k23 / k12)), which is higher for any winding sense and 2.04
       times higher with L3 between L1 and L2. The bcs and wcs corners of cap_cmim alone
       move the notch from 27.1 to 30.0 GHz.
     - High
     - C3 is computed from the whole coupling matrix with the lead and loop of L3 counted,
       L3 is never placed between L1 and L2, and the stop band is held at the capacitor
       corners. A second notch is added where one notch cannot hold it. A test compares the
       formula with the simulated notch, and the rejection row runs at every corner.
     - ``tests/test_interstage.py`` holds the formula against the simulated zero within
       2 %, and the one-coupling formula and its factor. C3 is sized by the formula with the
       drawn leads counted, and L3 is the innermost coil. Row ``twostage_rejection_db``
       runs at every corner, and ``make crossings`` adds the cap_cmim corners against
       typical transistors.
     - Built. Row ``twostage_rejection_db`` is met at every corner on the extracted cells
       (least 20.65 dB at fast_hot). The whole LNA is pending as ``lna:spec:rejection_db``.
   * - W3
     - With the stage-1 devices, k of 0.45 and Q of 12, the best S11 at n/k of 7 is -8.9 dB
       at tt and -7.0 dB at fast_cold. A match needs Le(1 + n k) of 45 to 55 pH, so Le
       must be 10 to 25 pH at k of 0.45. That is shorter than the 28 pH of the present
       leads, and so small a turn couples to a 500 pH Lb by only 0.01 to 0.03.
     - High
     - n/k stays the first pass. An optuna search over drawable transformers with their
       leads counted, together with the emitter count and density of Q1, finds the match at
       tt, fast_cold and slow_hot. Stage-1 S11 and NF rows hold it at every corner.
     - ``aalna sweep lna input-match`` searches drawable transformers with Q1's emitter count
       (``doc/lna_sizing.rst``, step 4). Rows ``stage1_s11_max_db`` and ``stage1_nf_max_db``
       of ``signoff/lna.toml`` run the stage-1 benches on the extracted ``lna_tin`` and
       ``lna_q1core`` at every corner, and the fault ``emitter_length_halved`` is caught by
       the first.
     - Built for stage 1 (S11 -13.12 to -11.63 dB, NF 1.51 to 2.52 dB, from ``signoff run
       signoff/lna.toml``). The whole LNA is pending as ``lna:spec:s11_max_db`` and
       ``lna:spec:nf_max_db``.
   * - W4
     - ngspice 45 reads a resistor with ``temp=16.85`` at 317 K at every circuit
       temperature. That adds 0.093 to F, so a true NF of 3.32 dB reads above the 3.5 dB
       limit.
     - High
     - The noise testbench uses the method of the sizing flow. The source resistor is
       noiseless and 4kT0 Re(Zs) is added by the script. A testbench test against a matched
       attenuator checks the method.
     - The method is built in ``aalna/noise.py`` (``source_lines`` and ``noise_factor``).
       ``tests/test_noise.py`` checks the 4kT0 Re(Zs) reference in
       ``test_noise_factor_reference`` and simulates NF at Zopt and at twice Zopt with the
       noiseless source against the fitted noise parameters in
       ``test_nf_at_zopt_and_away``. ``tests/test_nf_hand.py`` holds the script to a hand
       sum at 1 GHz (``test_script_matches_hand_calculation``). The stage-1 noise testbench
       (row ``stage1_nf_max_db``) uses the same method, and ``tests/test_post.py`` runs its
       post script on a resistor in series with the noiseless source, against F = 1 + (R/Rs)
       (T/T0) by hand (``test_series_resistor_noise_by_hand``). The whole-LNA noise
       testbench ``benches/lna_noise.sp`` uses the same method, and ``tests/test_lna_noise.py``
       runs its deck on a matched 3 dB pad (3.000 dB at 290 K), measures a resistor's noise
       temperature in ngspice 45 (317 K with the instance's ``temp=16.85`` at 27, 16.85 and
       -20 C), and holds a noisy 290 K source on the schematic at tt to the bench within 0.05 dB.
     - Built for the sizing flow, stage 1 and the whole LNA, whose row ``nf_max_db`` is met on
       the schematic at every corner, 1.27 to 2.24 dB (``doc/lna.rst``, Noise).
   * - W5
     - The stack and replica of stage 1 take 0.66 mA of the 0.8 mA reference budget at tt,
       and the rppd and sg13_hv reference runs 18 % high at fast_cold. By hand, pdc_mw
       comes to about 19.4 mW, 0.6 mW from the limit.
     - Medium
     - One stack feeds both cascode bases from a mirrored current, and pdc_mw is held at
       fast_cold as well as at fast_hot. The op testbench runs at every corner and in the
       crossings.
     - Rows ``bias_ref_ma``, ``bias_ic1_ma`` and ``bias_ic2_ma`` of ``lna_bias`` at every
       corner, and ``pdc_mw`` on the whole LNA's schematic: 13.51 to 15.06 mW at the seven
       corners and 11.04 and 12.50 mW at 1.71 V in the crossings (``doc/lna.rst``).
     - Built on the schematic. The extracted item waits for the layout, as
       ``lna:spec:pdc_mw``.
   * - W6
     - A lumped probe of both stages (kit HBT, RES and CAP corners, coils of Q 12, every k
       at 0.5, C3 and the matching capacitors as cap_cmim), tuned for the worst rejection
       over nine corners, reached 21.8 dB with one notch at 21.0 dB of least in-band S21.
       The notch sat at or above 30 GHz at most corners, and the rejection came from a
       steep passband edge (5.7 dB/GHz). The 1.8 dB of margin over the 20 dB row is likely
       lost at k of 0.45 or after extraction.
     - High
     - A second notch is designed in from the start, a parallel L and C tank in the
       emitter of stage 2, which gave 28.5 dB in the same probe. The two-stage rejection
       row runs at every corner and in the capacitor crossings. The gain slope stretch row
       stands against the steep edge and is expected to be missed.
     - ``aalna sweep lna interstage`` with and without the tank (``doc/interstage.rst``,
       Attempts), and rows ``twostage_s21_min_db``, ``twostage_rejection_db`` and
       ``twostage_kick_decay`` of ``signoff/lna.toml`` on the extracted cells.
     - Confirmed and fixed for two stages. One notch reached 17.37 dB on the lumped
       interstage. With the tank, after seven recorded attempts, the extracted cells give
       20.60 dB of least S21 and 20.65 dB of rejection at their worst corners. The whole LNA
       is pending as ``lna:spec:rejection_db``, and the slope row as
       ``open:lna:stretch/slope_max_db_per_ghz``.
   * - C1
     - The four-run noise parameters were recomputed on an asymmetric lossy network and on
       3 and 6 dB attenuators and agree with passive-network theory (F = 1/Ga) within
       0.0001 dB and 0.001 ohm.
     - Low
     - None needed, because the figures agree.
     - The check was made outside the project's code by the third review, and no project
       test repeats it yet. ``tests/test_noise.py`` (``test_parameters_recovered``) checks
       only the four-point solve on noise factors formed from known parameters.
     - Agreed. No fix.
   * - C2
     - The NF hand check meets the script only with a term that mirrors the placement of
       the RBP noise across RE in ngspice. The textbook hand value is 0.59 dB below the
       script (4.17 against 4.75 dB at 1 GHz), beyond the 0.3 dB limit.
     - Medium
     - The check prints both hand values and the textbook miss is listed with its figure.
       The RBP-across-RE term is measured on the stage-1 cascode at 20 GHz.
     - ``aalna/checks/nf_hand.py`` (``make check-nf-hand``) prints the mirrored and the
       textbook value. ``tests/test_nf_hand.py`` keeps the mirrored comparison in
       ``test_script_matches_hand_calculation``, which the fault ``nf_noise_term_halved``
       breaks, and a further test in the same file asserts that the textbook miss is still
       there and that ``signoff/pending`` holds its row with the figure. The term on the
       stage-1 cascode at 20 GHz is measured from the noise of each source in ngspice and
       printed in ``doc/lna_sizing.rst``.
     - Miss listed as ``open:lna:check/nf_hand_textbook``.
   * - C3
     - Modified Wheeler is 7 to 10 % above a filament sum with the 3 um metal thickness on
       the ``lna_tin`` coils, and the Greenhouse check is within 2.3 % of that sum. The
       filament M agrees within 0.01 %, but divided by the Wheeler L it gives k of 0.45
       where the filament sum alone gives 0.50. The extraction also adds the lead
       inductance to the coil, so the K line overstates M by 7.6 %.
     - Medium
     - K values hold the filament M with the leads included, lead pairs carry their
       mutual, and the geometric k is printed beside the model k.
     - ``tests/test_passives.py`` holds a K line rescaled by a lead
       (``test_k_rescaled_by_lead``), its simulated mutual (``test_k_with_leads_simulates_mutual``)
       and two opposite bars against Grover (``test_opposite_bars_against_grover``).
       ``tests/test_coupling.py`` holds the committed K line to the filament mutual in ngspice
       (``test_committed_k_simulates_the_mutual``) and the coupling file's leads to the
       extraction (``test_leads_equal_the_extraction``).
     - Fixed. Both k figures are in ``models/lna_coupling.spice``.
   * - C4
     - The extracted capacitance of one net agrees to four digits with a hand sum from the
       Magic table of the kit. The winding capacitance uses the least gap over the whole
       run (16.7 fF where the local gaps give 11.1 fF), and Metal5 leads under a coil get
       no coupling to it.
     - Medium
     - The winding capacitance is taken over the local gaps, and the overlap of each lead
       with the coil above it is extracted.
     - ``tests/test_extract.py`` holds the winding capacitance over local gaps
       (``test_winding_from_local_gaps``, ``test_winding_reach``) and the overlap of leads
       under a coil (``test_leads_under_a_coil``) to hand sums.
     - Fixed. The sidewall capacitance between a lead and a coil that it passes is still
       left out (``doc/coupled_coils.rst``, Not done yet).
   * - C5
     - The operating power gain of the stage-1 core at tt was recomputed with a second deck
       and agrees within 0.05 dB.
     - Low
     - None needed, because the figures agree.
     - The check was made outside the project's code by the third review, and no project
       test repeats it yet. The figure itself is held by row ``core_gp_20g_db`` in
       ``signoff/lna.toml`` (at least 15 dB at every corner).
     - Agreed. No fix.
   * - I1
     - The conjugate match from Zout1 (4.58 - j62.3 ohm) to stage 2 (45.3 + j212.3 ohm)
       needs L2 about 3.6 times L1 (338.3 and 1213.5 pH at k12 0.396 and k13 0.344), so
       the secondary cannot sit inside the primary.
     - Medium
     - L2 is the outermost coil, L1 lies inside it and L3 innermost, which keeps L3 out of
       the space between L1 and L2. L3's leads cross L1 and L2 on Metal5, and their
       inductance (56.2 pH on the committed cell) is counted when C3 is sized.
     - ``[interstage_first_pass]`` of ``design/lna.sizes.toml``, ``layout/lna_itx.py`` and
       signoff's DRC and LVS of ``lna_itx``.
     - Fixed.
   * - I2
     - A loop of L3 and C3 with no DC path to ground leaves ngspice a singular matrix (seen
       on a probe, "singular matrix: check node n3a"), and any ngspice error voids a run.
     - Medium
     - L3 is tied to ground at one end, and C3 closes the loop to ground.
     - The two-stage testbenches run at every corner on the extracted ``lna_itx``.
     - Fixed.
   * - I3
     - The parallel tank in the stage-2 emitter is a capacitance above its resonance, which
       gives stage 2 a negative input resistance. The first cell of the lumped search rang
       at 43 GHz on the extraction, with a kick decay ratio of up to 19.7 at fast_hot.
     - High
     - Every trial that would lead the search is kicked at tt, fast_hot and slow_cold, and
       a ringing one is put behind every stable one. LT starts at the least coil that holds
       its leads. Row ``twostage_kick_decay`` holds the kick at every corner.
     - ``aalna/interstage.py`` (the kick in ``run_search``) and row ``twostage_kick_decay``
       (at most 0.00033 on the committed cells).
     - Fixed.
   * - I4
     - The own extraction split the winding capacitance between the two coils' ends in the
       order of their schematic pins. Where the lead sides of two coils differ, that joins
       ends that do not face each other.
     - Medium
     - The ends are paired by their side in the layout, left with left. The lead sides of
       the three transformer coils are searched, because they decide whether a hot end
       faces a hot end.
     - ``aalna/extract.py`` (the winding capacitance in ``write``), and the extracted
       netlists of ``lna_tin`` and ``lna_itx`` in signoff's runs.
     - Fixed.
   * - I5
     - The winding capacitance between L1 and L3 fills the transformer's notch when the
       capacitor end of L3 faces the out1 end of L1. On the best cell of attempt 3 the
       extraction then had no dip from 20 to 40 GHz against 27.44 GHz in the lumped cell,
       and turning L3 round gave a dip at 26.45 GHz.
     - High
     - The capacitor end of L3 always faces the supply end of L1, and every trial of the
       later searches runs on the extraction. The sizer's lumped estimate still leaves the
       winding capacitance out, which design review R10 finds.
     - ``aalna/interstage.py`` (``FACING``), the two-stage rows on the extracted cells, and
       the R10 notch test of ``tests/test_interstage.py``.
     - Fixed for the committed cell. The estimate's gap is pending with R10 as
       ``open:lna:cell/interstage_transformer``.
   * - I6
     - A buffer between the replica and vbias, as in the testbenches, leaves the sg13_hv
       mirror output 0.12 V or less at slow_cold, out of saturation. With the plain replica
       ratio, stage 2 rose 12 % at fast_hot and 18 % at fast_cold above tt, which breaks its
       3.0 mA row for any tt current within 10 % of 2.9 mA.
     - Medium
     - The replicas are diode-connected through base feeds of 4.2 and 4.7 times the scaled
       feed, so their base-current drop, which follows 1/beta, cancels most of the reference
       spread. Stage 2 runs at 2.70 mA at tt from the cell.
     - Rows ``bias_ic1_ma``, ``bias_ic2_ma``, ``bias_vbc1_q1_v``, ``bias_vbc2_q1_v`` and
       ``bias_ref_ma`` of ``signoff/lna.toml`` at every corner (``doc/lna.rst``).
     - Fixed. The stage currents now follow the kit's beta corners, and mismatch is not
       simulated.
   * - I7
     - The lna schematic holds no coil capacitance, which the extraction carries and on which
       the interstage was tuned. On the schematic with a stand-in bias the whole LNA gave only
       9.6 to 17.7 dB of rejection, and mu fell to 0.79 at fast_cold.
     - High
     - Not fixed on the schematic, and the coil model keeps L and R only (R10). The sp and op
       testbenches judge the schematic in signoff, where rejection_db gives 8.76 to 16.93 dB.
       Three attempts at C3 and CT (``study/lna/schematic_notch.py``) reach 18.21 dB on the
       schematic at best, and then the cells view falls to 14.89 dB. Until the LNA is laid
       out, ``python -m aalna.lna_cells`` runs the same testbenches on the LNA with every cell
       extracted (the cells view), where the row gives 22.50 dB or more.
     - ``signoff run signoff/lna.toml`` (rejection_db/schematic), ``doc/lna.rst`` (Rows, and
       Rejection on the schematic).
     - Open. Pending as ``lna:spec:rejection_db/schematic`` with its best figure, and the whole
       layout as ``open:lna:layout/whole``.
   * - I8
     - In the cells view the whole LNA read mu 0.974 and mu' 0.874 at fast_cold at 21.9 and
       22 GHz, in the band: the output match left S22 at -2.6 dB and the gain at 32 dB, and
       the extracted cores' reverse path was enough. The schematic also fell to mu 0.92 and
       mu' 0.58 at fast_cold, at 23.9 and 25 GHz.
     - High
     - RL, an rppd from vdd to the stage-2 collector, chosen by ``aalna sweep lna
       output-load`` at 1000 ohm over five values in both views. It costs about 2 dB of gain.
       It stands beside LOUT, whose model resistance also holds at DC, so it carries 23.7 uA of
       the stage-2 current at tt (``study/lna/rl_current.py``). The least of mu and mu' is now
       1.0159 in both views.
     - ``signoff run signoff/lna.toml`` (mu_min/schematic, mu_prime_min/schematic), the cells
       view, and ``tests/test_lna_cells.py`` for the choice.
     - Fixed on the schematic and in the cells view. The extracted items wait for the layout.
   * - I9
     - The DC drop of the emitter coils lowers the stage currents: ``lna_bias_op`` grounds both
       emitters, and in the LNA LE and LT carry them, with the coil model's R (Q 12 at 20 GHz)
       standing at DC. At tt the schematic's emitters sit at 2.25 and 2.71 mV, and pdc_mw is
       4 % below 1.8 V times the currents of ``lna_bias_op``. In the cells view the stage-2
       emitter current also crosses the 2.76 ohm gnd lead of the ``lna_itx`` extraction, the
       emitter sits at 9.0 mV and stage 2 runs at 2.26 mA, 12 % under the schematic's 2.57 mA.
     - Low
     - No fix. The model's R at DC is above the winding's own: LE has 0.48 ohm in the model
       (2.25 mV at 4.70 mA) against about 0.29 ohm by hand (26 squares of TopMetal2 at
       0.011 ohm), so the simulated stage currents lie a few percent low, on the side of less
       power. ``pdc_mw`` is compared with the sum of the bias testbench's currents, below it by
       less than 6 %. The gnd of the whole layout must return stage 2's emitter current
       without the cell's long lead. Since M3 the extraction gives LT's own gnd lead 0.81 ohm,
       and the 2.76 ohm above was the whole gnd net's.
     - ``tests/test_lna_cells.py`` (``test_pdc_equals_the_sum_of_the_branch_currents``); the
       layout of the whole LNA for the gnd lead.
     - Open for the gnd lead, which waits for ``open:lna:layout/whole``.
   * - U1
     - Tried as a new user would, 13 bad inputs ended in a traceback, in an error that named no
       file or key, or were taken: a negative ``ie_ma`` ran ngspice at -4.9 mA and rewrote
       ``[transformer_nk]``, ``make layout`` with a missing sizes file kept a stale GDS, a small
       ``lb_d_um`` or a missing ``[lna_q2core] ic_ma`` raised a Python error, and the checks of
       ``--extracted-core``, ``--refine`` and ``--plot`` came after the runs they guard.
     - Medium
     - Every number and file that a step reads is checked before its first run, with one line
       that names the file and key or the flag. The coil diameters of ``lna_tin`` and
       ``lna_itx`` are held to the larger of the drawing's and the kit inductor's least d, so
       that ``make layout`` and ``aalna views`` refuse the same sizes. ``make`` refuses a missing
       sizes file and a ``PDK_ROOT`` without the kit, and takes an empty ``PDK`` as ``aalna``
       does.
     - ``tests/test_bad_inputs.py`` on the cases of ``tests/cases/bad_inputs.toml``, with the
       limits of ``tests/cases/itx_sizes_cases.toml``.
     - Fixed.
   * - U2
     - mu' of the whole LNA dips between 0.18 and 0.23 GHz, which the 0.1 GHz grid of the sp
       testbench steps over (1.0532 on the grid, 1.0468 on a 0.01 GHz grid at fast_cold in the
       cells view).
     - Medium
     - The sp testbench sweeps 50 points a decade from 0.1 to 1 GHz and 0.1 GHz steps above, and
       mu and mu' are taken over both sweeps. The post script refuses a sweep with fewer than 50
       points a decade below 1 GHz, so a deck on the old grid fails rather than passing unseen.
       On the schematic mu' now reads 1.0491 at 0.25 GHz at fast_cold, against 1.0582 at 0.3 GHz
       on the old grid (``signoff run signoff/lna.toml``).
     - ``tests/test_lna_post.py`` and ``tests/test_post.py``: a dip of mu' and one of mu 3 MHz wide
       at 0.151 GHz, between two points of a 0.1 GHz grid, found at their hand value, and sweeps
       just under 50 points a decade, overlapping, with a gap or from two runs refused.
     - Fixed.
   * - U3
     - ``notch_cap_halved_rejection`` cannot be caught, because its patch breaks LVS and signoff
       then gives the rejection row no value.
     - Medium
     - The entry stays with its listed miss. ``notch_cap_halved_design`` halves C3 in the sizes,
       so the schematic and the layout both change.
     - ``signoff run signoff/lna.toml`` (faults): caught by ``spec:twostage_rejection_db``, 14.78
       dB at fast_cold and 14.78 to 19.65 dB over the seven corners.
     - Fixed.
   * - U4
     - ``doc/lna.rst`` and row I8 said that RL carries no DC current. It stands beside LOUT,
       whose model resistance holds at DC, so it carries 23.7 uA of the stage-2 current at tt.
     - Low
     - The documents give the current, measured by ``study/lna/rl_current.py``.
     - ``tests/test_rl_current.py`` against the divider of LOUT's model resistance and RL.
     - Fixed.
   * - U5
     - ``bias_resistor_open`` failed to build in one ``signoff run``: the kit's PCell library
       writes its preprocessed modules to one fixed name in the temp folder and deletes them,
       and two KLayout runs of the fault builds shared that folder.
     - Medium
     - ``make`` gives each KLayout run of the layout a temp folder of its own under ``build/tmp``.
     - ``signoff run signoff/lna.toml`` (faults), whose builds run side by side.
     - Fixed.
   * - U6
     - ``make crossings`` stopped the whole-LNA sp and op runs at the first corner, slow_cold at
       1.71 V, because ``signoff sim`` exits 1 on the missed rejection row, and ``tee`` hid that
       exit from make, which reported success with one corner of sixteen written.
     - Medium
     - A run that exits 1 and names a missed row is recorded and the next corner follows; any
       other failure stops the target, and ``pipefail`` carries it past ``tee``.
     - ``make crossings``, outside CI: 16 runs in ``build/crossings/lna.txt``, every row but
       rejection_db met (``doc/lna.rst``, Crossings).
     - Fixed.
   * - M1
     - The schematic's coils held L and R only, so the lna schematic's notch sat 19 to 23 %
       above the cells view's and its rejection read 8.76 dB against 22.50 dB.
     - High
     - ``models/inductors.spice`` holds each coil's own capacitance, from the area, fringe
       and gap formulas of the own extraction (``extract.coil_capacitance_f``), with the
       substrate pin on gnd and a ptap tying the substrate to gnd in each coil cell. The
       extraction writes only what the drawn track holds beyond the model, and the benches
       of the whole LNA hold the capacitance between coils beside the K lines.
     - ``tests/test_coil_model.py`` (one coil's model against the extraction of the same
       coil drawn alone, within 0.3 % at 20 and 28.5 GHz), ``python -m aalna.lna_cells``
       (the notch of the two views 0.0 to 0.4 % apart on the tree of 906d5cf).
     - Fixed.
   * - M2
     - With the track's capacitance alone, the schematic still read 4.5 dB more S21 than the
       cells view at tt, because the Metal5 leads of L1 and L3 carry 5.6 and 6.1 ohm and
       L3's lead to C3 holds 7.3 fF, none of which the schematic had. The fix changes the
       plan's split between schematic and extraction. This row was written after the fix was
       built, not before.
     - High
     - The coil model takes the drawn leads' resistance and the capacitance of each lead
       beside their inductance (``rlead``, ``clead_p``, ``clead_m``). ``aalna views`` reads them
       from the cell drawn in memory with ``extract.lead_parasitics``, and the extraction sets
       only ``lead``, because its own elements hold the rest.
     - ``python -m aalna.lna_cells``: S21 of the two views within 0.15 to 0.98 dB at every
       corner (tree of 906d5cf).
     - Fixed.
   * - M3
     - The own extraction gave a net that holds the leads of several coils one resistance,
       from the squares of the merged leads. gnd of ``lna_itx`` read 2.76 ohm, where the
       leads of L3 and LT one by one read 3.74 and 0.81 ohm, and the cells view shared it
       between the notch loop and the tank, so the rejection of the two views differed by up
       to 6 dB.
     - Medium
     - Each coil's lead on such a net runs from the port to a node of its own, with the
       resistance and half the capacitance of that lead alone, as the schematic's ``rlead``
       and ``clead`` take it.
     - ``tests/test_extract.py`` (``test_each_coil_on_a_shared_net_has_its_own_lead``), and
       ``python -m aalna.lna_cells``, where the notch of the two views then lies 0.0 to 0.4 %
       apart.
     - Fixed.
   * - M4
     - Once the coils hold their own capacitance, the two-stage rows of ``lna_itx`` and the
       whole LNA's rows pull the interstage apart: a refinement that met the two-stage rows
       left the whole LNA's rejection on the schematic at 15.33 dB.
     - Medium
     - The committed C3 and CT, and Lb and Le, are chosen on the whole LNA in both views
       (``doc/lna.rst``, Rows). Three searches of the interstage are recorded in
       ``doc/interstage.rst``.
     - ``signoff run signoff/lna.toml``: every binding row met on the schematic;
       twostage_s21_min_db 17.98 dB at slow_hot.
     - Open for the two-stage S21 row, pending as ``lna:spec:twostage_s21_min_db`` with its
       attempts. ``notch_cap_halved_design`` was caught again, at 19.77 dB; since stage 1 is the unit
       ``lna_stage1`` it escapes at 20.29 dB, a listed miss (``lna:faults:notch_cap_halved_design``).
   * - M5
     - The whole LNA's rejection row had no fault of its own on the schematic, because the
       extracted item of every whole-LNA row waits for the layout.
     - Low
     - ``notch_cap_halved_schematic`` halves C3 in the sizes and names
       ``spec:rejection_db/schematic``.
     - ``signoff run signoff/lna.toml`` (faults): caught, 17.89 dB at fast_hot.
     - Fixed.
   * - L1
     - Stage 1's feeds break S11 in any placement of the separate cells: ``lna_tin`` put Lb's
       base pin 127 um from Le's emitter pin, and ``lna_q1core`` its base 23 um from its
       emitter, so about 100 um of feed was left; a 120 um base feed gave S11 -9.35 dB at
       slow_hot (fourth review).
     - High
     - Stage 1 is drawn as one unit, ``lna_stage1`` (``layout/lna_stage1.py``): the core turned
       by 180 degrees, Le under Lb with its emitter lead on a stack at the end of Q1's emitter
       strap and its cold lead on a substrate tie strapped to Q1's guard ring, and Lb's base
       lead run down past Le onto a stack on the core's base landing. Every wire from a coil's
       TopMetal2 lead to its terminal (the feed) is printed with its length, R, L and C, and the
       leads as drawn, however long, are carried in the coil's ``lead``. The input-match search
       draws each candidate unit and runs the stage-1 benches on its composed extraction.
     - ``tests/test_stage1.py`` (``test_committed_feeds_are_within_the_limit``,
       ``test_a_feed_just_past_the_limit_is_named``,
       ``test_gnd_feed_agrees_with_a_hand_calculation``), and the stage-1 rows on the composed
       extraction of the unit at seven corners in ``signoff run signoff/lna.toml``.
     - Fixed: both stage-1 rows met at seven corners on the unit (S11 -11.56 dB at worst, NF 2.88 dB
       at worst, ``doc/lna_sizing.rst``, Stage 1 drawn as one unit); the NF row at the crossing
       hbt_slow_rc_fast_hot is a listed miss (``open:lna:check/crossing_stage1_nf``).
   * - L4
     - The own extraction wrote coils, caps and one R per coil net, with no HBT, rppd or core,
       so it could not extract a cell that holds the core.
     - High
     - ``aalna/stage1.py`` composes one flat netlist: the own extraction of the unit with the
       core's instance left out (coils, CIN, RIN, the unit's wires and stacks, each lead's L on
       its coil), and ``signoff extract``'s RC extraction of ``lna_q1core`` with its nodes and
       elements under ``xcore1_``. The composer checks its netlist against the schematic (every
       kit device on its nets, sizes within 1 %); until N1 it did so after the write. signoff takes it as the
       unit's ``extracted`` netlist.
     - ``tests/test_stage1.py`` (``test_composed_extraction_matches_the_schematic``,
       ``test_a_dropped_device_is_refused``, ``test_two_joined_nets_are_refused``,
       ``test_a_size_just_past_one_percent_is_refused``,
       ``test_composed_core_alone_agrees_with_signoff_in_gain``), and pex and LVS of
       ``lna_stage1`` in ``signoff run signoff/lna.toml``.
     - Fixed for stage 1; the whole LNA's composed extraction waits for its layout
       (``open:lna:layout/whole``).
   * - N1
     - A refused composition of stage 1 replaced ``build/extracted/lna_stage1.spice``, and the next
       ``make extract`` took it as built. With ``[lna_tin] le_d_um = 80`` the first run wrote the refused file,
       the second said nothing to be done. The make rule also ran the feed check after the extraction.
     - High
     - Every writer of a build product (``aalna.stage1 extract`` with its own-extraction file,
       ``aalna.extract``, ``aalna views``, the GDS and netlist rules) writes temporary files beside the
       targets and renames them only after every check has passed (``kit.staged``). The feed check runs before
       the extraction. A refusal leaves the earlier file as it was, so make runs the rule again.
     - ``tests/cases/bad_inputs.toml`` (``le_d_um = 80`` and ``le_d_um = 30`` through ``make extract`` twice,
       a core of nx 4 through ``aalna.stage1 extract --out`` on the good file and through ``make extract``,
       ``pad_w_um = 1.0`` over a good GDS), each with the good file's hash after the run.
     - Fixed.
   * - N2
     - The searches started without a kit, with a garbled core netlist or with ``[lna_match] cin_um`` deleted,
       and dropped every trial or ended after 300 trials with "none of the 300 trials could be drawn". One Q1
       device at nx 4 beside its nx 8 twin passed the device comparison.
     - Medium
     - Every search checks the kit, each netlist it reads (an extracted core against its schematic's devices,
       nets and sizes, each device paired once) and every sizes key of its candidates before the first trial,
       by drawing the least candidate with the trials' own code. A trial that fails re-runs the checks, and a
       fault that holds for every trial stops the search and is not counted as dropped.
     - ``tests/cases/search_inputs.toml`` with ``tests/test_search_inputs.py`` (39 cases, 13 through make).
     - Fixed.
   * - N3
     - ``aalna.stage1 feeds``, ``aalna.stage1 extract`` and ``aalna.extract`` accepted ``PDK=nokit`` and a
       PDK_ROOT without the kit. So did the post script, the guard-ring and NF hand checks and four studies.
     - Low
     - Every command refuses a PDK other than ``ihp-sg13g2``, and each that reads the kit a PDK_ROOT without
       it. The post script and ``study/lna/nf_band.py`` read only raw files and need no PDK_ROOT.
     - ``tests/cases/bad_inputs.toml`` (the kit cases of each command).
     - Fixed.
   * - N4
     - A feed over 20 um was reported without the sizes file or the key, ``pad_w_um`` under a table
       ``[output_match]`` that the sizes file does not have, and ``aalna views lna`` wrote views with a long
       feed.
     - Low
     - Each feed records the size that sets its length (``le_d_um`` for the emit and gnd feeds), and the
       refusal names the sizes file and that key; ``aalna views`` refuses before it writes.
     - ``tests/cases/bad_inputs.toml`` (``le_d_um`` of 62.34 taken and 62.36 refused, and 80).
     - Fixed.
   * - N5
     - The input-match search on drawn feeds, run again as the README gives it, chose trial 170 (Lb d 180 um)
       where the committed sizes are trial 273 (d 183.5 um), because its first trial was the committed
       transformer, which each committed run moved.
     - High
     - The first trial is fixed (``UNIT_START``, the separate cells' transformer), and ``--refine`` searches
       round the point recorded in ``[interstage_refined]``. The trials are written beside the sizes.
     - ``make input-match-extracted WORKERS=2`` on the tree of c34010b chose trial 273 again;
       ``tests/test_search_repeat.py`` (the record against the sizes, and two short searches, the second on
       the first one's sizes).
     - Fixed for the transformer. The reruns of the lumped search, the refinement, the output match and the
       load choose other sizes on today's models, listed misses (``doc/lna_sizing.rst``, Reruns).
   * - N6
     - ``aalna/passives.py`` imported ``aalna/extract.py`` inside two functions for the metal table, while
       ``extract.py`` imports ``passives.py``.
     - Low
     - The kit's metal table and the coil-track constants are in ``aalna/kit.py``.
     - ``tests/test_imports.py`` (no module below ``extract.py`` imports it).
     - Fixed.
   * - N7
     - ``study/lna/input_whole.py`` and ``study/lna/interstage_whole.py`` still composed the cells view with
       ``lna_tin`` and failed; the output-match grid stopped on a point with no dip above the band.
     - Medium
     - Both studies run on the unit, and ``layout/lna_tin.py`` is removed with its placements. The grid takes
       a point without a dip, because it ranks S21, rejection and S22 only.
     - ``study/lna/input_whole.py --lb 180 183.5 187 --le 20 21`` gives the committed row exactly as
       ``python -m aalna.lna_cells``; ``tests/test_interstage.py``
       (``test_output_match_takes_a_response_without_a_dip``).
     - Fixed.
   * - N8
     - No document said that the rows hold with an ideal 1.8 V source at ``vdd`` and ports without bond
       pads; behind a bond wire the LNA oscillates.
     - Medium
     - The conditions are stated below the ports table of ``doc/lna.rst`` and in the README.
     - None; documents only.
     - Stated.
