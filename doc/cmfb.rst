..
   ===========================================================================
   cmfb.rst
   Common-mode loop of cds_amp, first and redrawn
   ===========================================================================

===========================
cds_amp common-mode loop
===========================

The PMOS sources M3 and M4 of the folded cascode take their gate from
``cmc``, the bottom plate of the sense capacitors Cc. Switched capacitors Cr
are charged to vocm - ``vbias`` in phi1 and placed beside Cc in phi2, where
``vbias`` is a PMOS diode at the sources' finger and density, fed by copies
of the reference diode. In steady state the output common mode sits at vocm
plus ``cmc`` - ``vbias``, the gate voltage that the sources need to carry the
tail and the sinks less the diode's.

A latch set by en and cleared by the rise of the first phi1 holds the preset.
While it is set, switches tie ``cmc`` to both OTA outputs, the output-side
plates of Cc sit at vocm and the OTA-side reset switches hold the OTA inputs
at ``vcmi``. The OTA then drives its own sources' gates, and ``cmc`` settles
at exactly the level that balances the currents, whatever their mismatch.
Cc stores vocm minus that level. The latch lets go of ``cmc`` before the
phase switches act, because those are driven four inverters deep, and Cc's
plates return to the outputs two gates after that. The charge on ``cmc`` is
then right, and the first phi1 moves the outputs to vocm. The latch is set
only while en and phi1 are both low, and nothing sets it at power-up, so the
wake must follow the order given in the opening section of *jiago*.

The first version drove a 10 uA NMOS pair and a one-finger PMOS diode
between ``cmc`` and the sources, with wake assists on both bias nodes, and
its preset forced ``cmc`` to a replica level (design review, finding 21).


1 Sizing
========

``jiago size`` chooses the common-mode loop after the amplifier itself. The
committed sizing gives the parts below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Tail's reference chain (mbn1, mpb0, mpb3, mbt)
     - twice the first cut's width
     - static error within 10 mV with three sigma of mismatch, least supply
   * - ``vbias`` feed and diode (mbvb, mvb)
     - 10 copies of the reference, 16 fingers of the sources' finger
     - as above, with the diode count that leaves the least systematic error
   * - Preset switches (preset_n, preset_p)
     - 2 um nfet_01v8_lvt, 4 um pfet_01v8_lvt, half-size dummies
     - least width that keeps the preset state at 54 deg predicted
   * - Cc, Cr, Ccm
     - 50 fF, 12.5 fF, none
     - no clocked state needs Ccm, and Ccm would slow the preset loop

The predictions of ``designs/cds_amp/predictions.toml`` for this loop are
given below, in the order tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
   * - Margin in the preset state, phi1 and phi2
     - 62.0 / 56.4 / 65.5 deg, 87.9 deg, 87.0 / 87.0 / 86.9 deg
   * - The same without Ccm
     - equal, since Ccm is zero
   * - Preset level (the outputs while the preset holds)
     - 0.701 V, 0.599 V, 0.821 V
   * - Static error, systematic
     - +0.33 mV, +1.13 mV, -0.28 mV
   * - Static error, sigma of mismatch
     - 2.99 mV, 2.95 mV, 3.03 mV
   * - Error at the end of the first phi2
     - 3.30 mV, 2.74 mV, 4.93 mV
   * - Supply current, settled
     - 530.4 uA, 528.2 uA, 534.4 uA

The error at the end of the first phi2 is the part of the preset switches'
channel charge that the dummies are taken to leave (a tenth of half the
channel), over 2 Cc + 2 Cr, plus the share Cr / (Cc + Cr) of the static
error with three sigma. The fraction left by the dummies is an estimate that
no run has measured apart.


2 Runs
======

The figures below come from ``signoff run signoff/cds_amp.toml`` of
2026-12-21 on the schematic netlists of commit ec19393 (four cores), except
the wake and settled supply current of the first version, which come from
``signoff sim signoff/cds_amp.toml wake --schematic`` on commit dac40d7.

The own rows vocm_first and vocm_first_corners are met on the schematic; with
the drawn sc_cmfb extracted they fail. The table below gives the schematic
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - First version
     - Redrawn
   * - Output common mode at the end of the first phi2, nominal
     - 52.2 mV, 12.6 mV, 104.8 mV
     - 1.42 mV, 1.55 mV, 2.16 mV
   * - The same over the 20 mismatch samples at tt
     - 24.4 mV to 311.0 mV, all over 20 mV
     - 0.10 mV to 3.01 mV, none over 20 mV
   * - Static output common mode of the mc bench, 40 samples
     - 17 samples more than 10 mV off
     - -6.7 mV to +5.3 mV, sigma 2.64 mV, none more than 10 mV off

The cmloop bench measures each state at the ``cmc`` cut and at the
OTA-output cut, and the lower figure stands. The margins are given below in
degrees, with the crossover of the figure that stands.

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss_hot
     - ff_cold
   * - preset (``cmc`` cut / output cut)
     - 61.00 / 61.02, 132 MHz
     - 57.71 / 57.75, 113 MHz
     - 63.12 / 63.13, 150 MHz
   * - phi1
     - 83.47 / 83.51, 20 MHz
     - 81.88 / 81.97
     - 84.02 / 84.04
   * - phi2
     - 83.76 / 81.87, 30 MHz
     - 81.33 / 79.43, 31 MHz
     - 84.72 / 82.76, 29 MHz

The row cmfb_pm (the worse of phi1 and phi2) reads 81.87 deg, 79.43 deg and
82.76 deg, and the project's row cmfb_pm_preset 61.00 deg, 57.71 deg and
63.12 deg. The preset state agrees with the prediction within 3 deg. The
clocked states read 5 deg to 8 deg under it, most of that in phi2 at the
output cut, which carries the second common-mode path through Cf and the
input pair that the prediction leaves out.

All 40 mismatch samples of the mc bench now give offset, CMRR and PSRR. The
offset sigma is 3.23 mV against the 2 mV stretch row, CMRR is 55.6 dB at
worst with 5 samples under 60 dB, and PSRR is 63.3 dB at worst, which meets
its row.

The energy of one sample and the supply currents of both versions are given
below. The energy is the supply energy from the rise of en to the settled
first phi2 (wake bench), the slot current is the op bench's average from the
rise of en to the end of phi2 with 50 ns phases (the idd row), and the
settled current is the wake bench's average over the settled part of the
second phi2. Both wake figures hold the bench's fixed 200 ns bias wait.

.. list-table::
   :header-rows: 1

   * - Figure
     - First version (tt, ss_hot, ff_cold)
     - Redrawn (tt, ss_hot, ff_cold)
   * - Energy of one sample
     - 260.8 pJ, 238.1 pJ, 284.4 pJ
     - 233.4 pJ, 212.3 pJ, 255.8 pJ
   * - Supply current over the slot
     - 525.0 uA, 527.5 uA, 525.6 uA
     - 484.1 uA, 481.2 uA, 486.8 uA
   * - Supply current, settled
     - 444.0 uA, 442.1 uA, 446.6 uA
     - 534.4 uA, 531.5 uA, 538.5 uA
   * - Time to the first settled phi2
     - 271.0 ns, 274.5 ns, 268.6 ns
     - 271.1 ns, 275.0 ns, 268.5 ns
   * - Latch clear after the rise of en
     - 250.6 ns (end of the first phi1)
     - 200.4 ns (rise of the first phi1)

The redrawn loop draws about 90 uA more when settled, the cost of the wider
tail chain and ``vbias`` feed that hold the static error within 10 mV, and
less over the slot, since the wake assists of the first version are gone.
The energy of one sample falls by about 10% at every corner. The time to the
first settled phi2 is set by the bench's fixed wait in both versions; in a
transient of ``tests/test_wake.py`` at tt the outputs and ``cmc`` settle
68 ns after en, after falling past the preset level to about 0.30 V. The
sizing predicts 45 ns because it leaves out that undershoot, which is a
listed miss of that test.

The gated supply current rose from 1.3 nA to 2.6 nA to 12.8 nA to 23.0 nA;
its cause has not been analysed, and it stays two decades under the 1 uA
row.


3 Planted faults
================

The tail-halved fault is caught by the row ugf on the schematic. With half
the tail the static output common mode of the ac bench sits 17.5 mV,
19.5 mV and 15.5 mV off, past its 10 mV bound, so the bench gives no figure
and the row fails on that bound first. The open-loop gain that the same runs
wrote crosses unity at 81.4 MHz, 68.9 MHz and 94.3 MHz, so the row would
fail on the unity-gain frequency itself too (80.5 MHz, 69.8 MHz and
91.6 MHz predicted).

The Ccm-removed fault cannot be planted, because the redrawn loop needs no
Ccm and the sizing writes none. Its entry is on the pending list with each
state's margin. A Ccm added only so that removing it could fail a row would
weaken the preset state, so none is added.
