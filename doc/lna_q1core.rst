=====================================
lna_q1core: stage-1 cascode core
=====================================

The core is the input stage of the LNA without its coils. Q1 (npn13G2, common emitter) drives Q2 (three
npn13G2 devices in parallel, common base). The base of Q1 is fed from the bias port through an rppd
resistor, and the cascode base is decoupled to ground by a cap_cmim. Q1 sits inside a contacted ptap guard
ring that is the ground port. The degeneration coil and the input transformer connect at ``emit`` and
``in`` when the whole LNA is built.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
     - Layer of the label
   * - ``in``
     - base of Q1, bias feed resistor
     - Metal2
   * - ``emit``
     - emitter of Q1, to the degeneration coil
     - Metal2
   * - ``out``
     - collectors of Q2, to the interstage transformer
     - Metal1
   * - ``vcas``
     - bases of Q2 and the top plate of the decoupling capacitor
     - Metal3
   * - ``vbias``
     - far end of the bias feed resistor, from the stage-1 mirror
     - Metal1
   * - ``gnd``
     - guard ring, substrate and the bottom plate of the decoupling capacitor
     - Metal1

Sizes
=====

The sizes in ``design/lna.sizes.toml`` are a hand estimate, to be replaced by the reference sizing flow.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Q1
     - one npn13G2, Nx=8 (7.2 um of emitter)
     - 5 mA at 0.625 mA per emitter. A probe of one emitter (VCE 1.0 V, typical model, 27 C) gave a
       peak fT of 417 GHz at 2.5 mA, and the noise optimum of a SiGe HBT at 20 GHz lies near a quarter of
       the peak-fT current density.
   * - Q2
     - three npn13G2, Nx=8 each
     - Three times the area of Q1, so its VBE is about 28 mV lower and the headroom deficit at
       slow_cold falls on Q2 (design review B3).
   * - RB
     - rppd, w 0.5 um, l 3.6 um (1990 ohm)
     - Adds about 50/2000 of the source noise power, near 0.1 dB of NF.
   * - CCAS
     - cap_cmim, 35 x 35 um (1.84 pF)
     - 4.3 ohm at 20 GHz at the cascode base.

Layout
======

``layout/lna_q1core.py`` places the kit PCells with klayout.db. Q1 is at the origin inside a ring of
Activ, pSD, Cont and Metal1, 0.62 um wide and 0.5 um outside the PCell's own uncontacted substrate ring,
with one row of contacts at a 0.36 um pitch. Every connection of Q1 leaves the ring on Metal2. The three
Q2 devices stand in a row above. Their emitters share a Metal2 bus that meets the collector of Q1 through a
3 um Metal2 band, their collectors share a Metal1 bus, and their bases are joined by a Metal3 plate. The
decoupling capacitor lies right of the ring under the Q2 row. Its top plate reaches the Metal3 plate
through a row of TopVia1 cuts on a Metal5 strip, and its bottom plate reaches the ring through a column of
via stacks on a wide Metal1 pad. The bias resistor hangs below the ring on the ``in`` band.

The first layout put the capacitor right of the Q2 row and returned its ground along a 0.62 um Metal1
strap about 55 um long. Magic's RC extraction gave 14 ohm in that ground return and 9 ohm in the
``vcas`` path, and the operating power gain of the core rose to 35.8 dB at fast_cold, a sign that the
input of the core was close to a negative resistance. The present placement brings those two resistances
to 1.6 and 1.0 ohm (``build/signoff/lna/netlists/lna_q1core.spice``), and the gain to the values below.

The guard ring is checked by ``aalna/checks/guard_ring.py`` (``make check-guard-ring``). The input device
is the TRANS box that holds a contact of the net labelled ``in``. It must lie in the hole of a merged ptap
polygon that is covered by Metal1, whose every point lies within 0.5 um of a contact, and whose contacts
are on the net labelled ``gnd``.

Testbenches
===========

Every bench is written by ``aalna views lna`` from ``templates/`` and feeds the core as the LNA will. Q1's
current comes from a one-emitter replica at 1/8 of the current, whose base is fed by a buffer through
eight times the base feed resistance, so the two base-current drops match. The cascode base comes from two
stacked diode-connected npn13G2 fed from vdd through 470 ohm, the VBE-tracking scheme of the plan.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - ``benches/lna_q1core_op.sp``
     - ``.op``
     - ``ic_ma``, ``vbc_q1_v``, ``vbc_q2_v``, ``vce_q1_v``
   * - ``benches/lna_q1core_sp.sp``
     - ``.sp`` at 20 GHz, 50 ohm ports through DC blocks, emitter grounded
     - ``y21_20g_ms``, ``s21_20g_db``, ``s11_20g_db``, ``gp_20g_db`` = \|S21\|\ :sup:`2`/(1-\|S11\|\ :sup:`2`)
   * - ``benches/lna_q1core_kick.sp``
     - ``.tran`` 1.5 ns, no RF input, 100 uA kicks of 5 ps into ``in`` and ``vcas``
     - ``kick_peak_mv``, ``kick_decay_ratio``

The rows of the core in ``signoff/lna.toml`` hold at every corner of the locked limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - ``core_ic_ma``
     - 4 to 6 mA
     - 5 mA at tt from the current budget, and at most 6 mA so that pdc_mw holds at fast_hot.
   * - ``core_vbc_q1_v``
     - at most 0.3 V
     - At 0.3 V the reverse transport current of an Nx=8 device (IS 9.6e-17 A, NR 1.01) is near 10 pA at
       27 C, so the junction of the input device injects nothing.
   * - ``core_vbc_q2_v``
     - at most 0.5 V
     - Q2 takes the deficit, and at 0.5 V its reverse transport current is still near 20 nA at 27 C.
   * - ``core_gp_20g_db``
     - at least 15 dB
     - Stage 1 owes 10 dB of s21_min_db, and 5 dB more covers the loss of the input transformer and the
       gain that emitter degeneration gives up.
   * - ``core_kick_decay``
     - at most 0.1
     - A ringing that holds or grows is an oscillation that ``.op`` and ``.sp`` linearise away.

Results
=======

From ``.ci/run`` on a clean clone of commit a86a2b3 under ``taskset -c 0,1`` (signoff 1.6c, Magic RC
extraction):

.. list-table::
   :header-rows: 1

   * - Corner
     - ic_ma
     - vbc_q1_v
     - vbc_q2_v
     - gp_20g_db
     - kick_decay_ratio
   * - tt
     - 5.048
     - 0.014
     - -0.148
     - 24.80
     - 0.0017
   * - typ_cold
     - 5.056
     - 0.040
     - -0.094
     - 26.06
     - 0.0017
   * - typ_hot
     - 5.044
     - -0.019
     - -0.218
     - 23.37
     - 0.0018
   * - fast_cold
     - 5.096
     - 0.031
     - -0.103
     - 27.82
     - 0.0015
   * - fast_hot
     - 5.083
     - -0.024
     - -0.233
     - 25.13
     - 0.0016
   * - slow_cold
     - 5.024
     - 0.050
     - -0.085
     - 24.30
     - 0.0018
   * - slow_hot
     - 5.012
     - -0.010
     - -0.202
     - 21.57
     - 0.0020

The same run gave DRC with no violation, LVS with 6 devices and 6 ports matched, 64.3 fF of wiring
capacitance, and the ``guard_ring_missing`` fault caught by ``make check-guard-ring``. The magnitude of Y21 at 20 GHz is
97.9 mS at tt against a DC gm of 193 mS, because the emitter resistance of the model (3.6 ohm for Nx=8)
and the base resistance take half of it.

The kick bench was tried once against a known oscillator. The slow_hot run folder of
``signoff sim signoff/lna.toml core_kick --corner slow_hot`` was copied and an inductor was put in series
with the three Q2 bases in its extracted netlist. The decay ratio was 0.0020 with no inductor, 0.017 with
0.3 nH, 1.93 with 1 nH and 5.1 with 3 nH, so the row fails on an oscillating cascode base. Removing the
decoupling capacitor instead left the ratio at 0.0020, because the testbench's diode stack holds the
cascode base low.

Crossings
=========

``make crossings`` runs the op and sp benches once, outside CI, where the corners cross: slow_cold and
fast_hot at 1.71 V, and fast HBTs (bcs, ff) against slow passives (RES and CAP wcs) and the reverse, each
at -20 and 85 C (``signoff/lna_crossings.toml``). Every row of the core held. The figures below are from
that run on commit a86a2b3 with this Makefile target added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ic_ma
     - vbc_q1_v
     - vbc_q2_v
     - gp_20g_db
   * - slow_cold, 1.71 V
     - 5.005
     - 0.095
     - -0.039
     - 24.25
   * - fast_hot, 1.71 V
     - 5.066
     - 0.003
     - -0.170
     - 25.09
   * - HBT bcs, RES and CAP wcs, -20 C
     - 5.099
     - 0.031
     - -0.103
     - 28.31
   * - HBT bcs, RES and CAP wcs, 85 C
     - 5.088
     - -0.024
     - -0.233
     - 25.53
   * - HBT wcs, RES and CAP bcs, -20 C
     - 5.013
     - 0.050
     - -0.085
     - 23.93
   * - HBT wcs, RES and CAP bcs, 85 C
     - 4.995
     - -0.010
     - -0.202
     - 21.28

The bias of these runs is the testbench's, so the crossings must be run again once the ``lna_bias`` cell
replaces it.

Not done yet
============

Mismatch was not simulated. The kick bench was not run at the crossings.
