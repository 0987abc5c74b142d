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
     - L1, LOUT and ``lna_bias``
   * - ``gnd``
     - every ground

Output match
============

The stage-2 collector is fed from the supply through LOUT, a kit-style coil, and reaches the pad through
COUT, a series cap_cmim. The pad has an rppd of 5.79 kohm (0.5 x 11 um) to ground, so that |S22| does not
tend to 1 at low frequency and mu stays above 1 there (design review W1). The input's DC block CIN
(35 x 35 um, 1.84 pF, 4.3 ohm at 20 GHz) has the same rppd behind it for mu'.

``aalna sweep lna output-match`` runs the two-stage sp testbench with the match in place of its choke and DC
block, on the extracted cells of the last signoff run, over a grid of coil diameters (240 to 400 um), coil
widths (4 to 8 um) and cap sides (4 to 8 um) at tt, fast_hot and slow_hot. It keeps the point of most margin
of the two-stage S21 and rejection rows (table ``[lna_match]`` of ``design/lna.sizes.toml``).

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

Bias cell
=========

``lna_bias`` feeds the base feeds of both cores (``vbias1``, ``vbias2``) and their shared cascode base
(``vcas``) from kit devices only. An sg13_hv pmos diode and an rppd of 31 kohm to ground set a reference of
15.6 uA at tt, and three mirror outputs of 12, 31 and 4 fingers feed the two replicas and the cascode stack.
Each replica is a one-emitter npn13G2, diode-connected through its own rppd base feed, and its base node is
the vbias of its stage. The stack is two diode-connected npn13G2 in series, one for both cascode bases
(design review W5). cap_cmim of 30 x 30 um decouples vbias1, vbias2, vcas and vdd.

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
currents come out of the mirror current. The replica feeds are 4.2 (stage 1) and 4.7 (stage 2) times the
emitter count times the core's 1990 ohm feed, which sets each replica below its stage's current density by
its own base-current drop. That drop follows 1/beta, which rises at the fast corners, and cancels most of the
spread of the rppd and sg13_hv reference. It also keeps the cell inside its current budget, because a
stage-2 replica at the core's density alone would draw 0.725 mA. The stage currents then follow the kit's
HBT beta corners, and mismatch has not been simulated.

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
``bias_resistor_open`` cuts the first rppd of the stage-1 replica feed, and LVS catches it. Its second entry
waits for the whole-LNA sp testbench.

Figures of the sp testbench
===========================

``python -m aalna.post lna-sp`` reads the raw file of ``benches/lna_sp.sp`` (0.1 to 60 GHz every 0.1 GHz)
with spicelib and forms the figures with scikit-rf: the least S21 and highest S11 and S22 in the band, the
rejection (least S21 in the band less highest S21 in the stop band), the largest slope of S21 between
neighbouring points in the band, and the least mu and mu' over the whole sweep by the Edwards-Sinsky
formulas::

    mu  = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
    mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)

``tests/test_lna_post.py`` works mu and mu' by hand at one frequency from printed S-parameters, turns the
network round to show that mu and mu' swap, and checks rejection and slope on cases with a known answer.
A sweep that does not reach from 0.1 to 60 GHz, or that skips the band or the stop band, is refused.

State
=====

The bias cell, the top schematic and the sp and op testbenches exist as views, and the rows of the
specification are not yet measured on the schematic. On the schematic netlist with a stand-in for the bias
(ideal sources, outside the repository) at tt, slow_hot and fast_cold, the whole LNA gave 34.4 to 38.8 dB of least S21 but only 9.6 to
17.7 dB of rejection, and mu fell to 0.79 at fast_cold. The schematic holds no capacitance of the coils,
which the extraction carries and on which the interstage was tuned, so its notches lie far above those of
the extracted cells. Judging the rows on the schematic therefore needs the coil capacitance in it, or the
rows wait for the whole layout. The items stand on ``signoff/pending``.
