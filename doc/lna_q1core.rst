=====================================
lna_q1core: stage-1 cascode core
=====================================

The core is the input stage of the LNA without its coils. Q1 (two npn13G2 devices in parallel, common
emitter) drives Q2 (six npn13G2 devices in parallel, common base). The base of Q1 is fed from the bias port through an rppd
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

The sizes in ``design/lna.sizes.toml`` come from the reference sizing flow (``aalna size lna``, see
``doc/lna_sizing.rst``).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Q1
     - two npn13G2, Nx=8 each (14.4 um of emitter)
     - 4.9 mA, the current of 14 emitters at the density of least NFmin at 20 GHz, which is the length
       whose Re(Zopt) is nearest 50 ohm under the 5.4 mA cap. The input-match search (step 4) then
       chose 16 emitters at that current.
   * - Q2
     - six npn13G2, Nx=8 each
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

``layout/cascode.py`` places the kit PCells with klayout.db, for ``layout/lna_q1core.py`` and the stage-2
core alike. The Q1 devices stand side by side inside one ring of Activ, pSD, Cont and Metal1, 0.62 um wide
and 0.5 um outside the PCells' own uncontacted
substrate rings, with one row of contacts at a 0.36 um pitch. Their bases, collectors and emitters are
joined by buses across the devices, and every connection of Q1 leaves the ring on Metal2. The Q2 devices
stand in a row above, centred on Q1. Their emitters share a Metal2 bus that meets the collector bus of Q1
through one 3 um Metal2 band per Q1 device, their collectors share a Metal1 bus, and their bases are
joined by a Metal3 plate. The
decoupling capacitor lies right of the ring under the Q2 row. Its top plate reaches the Metal3 plate
through a row of TopVia1 cuts on a Metal5 strip, and its bottom plate reaches the ring through a column of
via stacks on a wide Metal1 pad. The bias resistor hangs below the ring on the ``in`` band.

With the hand-estimate sizes of the first layout (one Nx=8 Q1 and three Nx=8 Q2), the capacitor stood right of the Q2 row and returned its ground along a 0.62 um Metal1
strap about 55 um long. Magic's RC extraction gave 14 ohm in that ground return and 9 ohm in the
``vcas`` path, and the operating power gain of the core rose to 35.8 dB at fast_cold, a sign that the
input of the core was close to a negative resistance. The present placement brings those two resistances
to 1.6 and 1.0 ohm (``build/signoff/lna/netlists/lna_q1core.spice``), and the gain to the values below.

The guard ring is checked by ``aalna/checks/guard_ring.py`` (``make check-guard-ring``). The input device
is every TRANS box that holds a contact of the net labelled ``in``. Each must lie in the hole of a merged ptap
polygon that is covered by Metal1, whose every point lies within 0.5 um of a contact, and whose contacts
are on the net labelled ``gnd``.

Testbenches
===========

Every bench is written by ``aalna views lna`` from ``templates/`` and feeds the core as the LNA will. Q1's
current comes from a one-emitter replica at 1/14 of the current, whose base is fed by a buffer through
fourteen times the base feed resistance, so the two base-current drops match. The cascode base comes from two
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
     - At 0.3 V the reverse transport current of Q1 (IS 1.7e-16 A for 14 emitters, NR 1.01) is near
       20 pA at 27 C, so the junction of the input device injects nothing.
   * - ``core_vbc_q2_v``
     - at most 0.5 V
     - Q2 takes the deficit, and at 0.5 V its reverse transport current (42 emitters) is still near
       0.1 uA at 27 C.
   * - ``core_gp_20g_db``
     - at least 15 dB
     - Stage 1 owes 10 dB of s21_min_db, and 5 dB more covers the loss of the input transformer and the
       gain that emitter degeneration gives up.
   * - ``core_kick_decay``
     - at most 0.1
     - A ringing that holds or grows is an oscillation that ``.op`` and ``.sp`` linearise away.

Results
=======

From ``.ci/run`` on a clean clone of commit 71c4558 under ``taskset -c 0,1`` (signoff 1.6c, Magic RC
extraction), with Q1 of 16 emitters:

.. list-table::
   :header-rows: 1

   * - Corner
     - ic_ma
     - vbc_q1_v
     - vbc_q2_v
     - gp_20g_db
     - kick_decay_ratio
   * - tt
     - 4.940
     - -0.036
     - -0.148
     - 22.66
     - 0.0030
   * - typ_cold
     - 4.947
     - -0.004
     - -0.094
     - 24.18
     - 0.0029
   * - typ_hot
     - 4.938
     - -0.076
     - -0.218
     - 20.95
     - 0.0031
   * - fast_cold
     - 4.975
     - -0.010
     - -0.103
     - 26.03
     - 0.0026
   * - fast_hot
     - 4.964
     - -0.079
     - -0.233
     - 22.77
     - 0.0028
   * - slow_cold
     - 4.923
     - 0.003
     - -0.085
     - 22.34
     - 0.0032
   * - slow_hot
     - 4.915
     - -0.071
     - -0.202
     - 19.11
     - 0.0035

The same run gave DRC with no violation, LVS clean on both cells, an area of 5361 um2, and all three faults
caught. The figures of the 14-emitter core of commit 06255ef (LVS with 10 devices and 6 ports, 102.8 fF of
wiring, an area of 4973 um2, Y21 of 118.0 mS at 20 GHz at tt) are not repeated for 16 emitters here.

The kick bench was tried once against a known oscillator, with the hand-estimate sizes of commit 7f419c4.
The slow_hot run folder of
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
that run on the 16-emitter core of commit 71c4558 (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - ic_ma
     - vbc_q1_v
     - vbc_q2_v
     - gp_20g_db
   * - slow_cold, 1.71 V
     - 4.910
     - 0.047
     - -0.039
     - 22.26
   * - fast_hot, 1.71 V
     - 4.954
     - -0.052
     - -0.170
     - 22.70
   * - HBT bcs, RES and CAP wcs, -20 C
     - 4.980
     - -0.009
     - -0.103
     - 26.59
   * - HBT bcs, RES and CAP wcs, 85 C
     - 4.973
     - -0.079
     - -0.233
     - 23.20
   * - HBT wcs, RES and CAP bcs, -20 C
     - 4.908
     - 0.003
     - -0.085
     - 21.92
   * - HBT wcs, RES and CAP bcs, 85 C
     - 4.893
     - -0.071
     - -0.202
     - 18.78

The bias of these runs is the testbench's, so the crossings must be run again once the ``lna_bias`` cell
replaces it.

Not done yet
============

Mismatch was not simulated. The kick bench was not run at the crossings.
