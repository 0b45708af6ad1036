..
   ===========================================================================
   benches.rst
   Schematic figures of cds_amp from the signoff benches
   ===========================================================================

===========================
cds_amp schematic figures
===========================

Every binding row of the specification is measured by a bench on the whole
block, ``cds_amp`` for the transient benches and ``cds_amp_probe`` for the
small-signal ones. No cell but ``input_pair`` is drawn yet, so signoff runs
the benches on the schematic netlists and judges each row as
``ROW/schematic``. The figures below come from ``signoff run
signoff/cds_amp.toml`` of 2026-12-21 on the committed sizing (unchanged since
commit 41b4446) and are the seed of the datasheet.


1 Figures against the predictions
=================================

The table gives each row at the three corners as the schematic figure and
the figure that ``jiago size`` predicted, in that order. ``none`` marks a run
that gave no figure, and ``--`` a row with no prediction.

.. include:: figures_table.rst

The gain agrees with the prediction within 0.8 dB, the unity-gain frequency
within 3.4% and the settling time within 15%. The differential margin is
11 deg to 13 deg higher than predicted; the cause has not been analysed. The
supply current is 19% above the prediction because the ``op`` bench averages
over a slot that begins with the 200 ns bias wait, during which the wake
assists of ``bp`` and ``vbcm`` draw current, while the prediction counts the
settled branches only. The ``wake`` figure holds the bench's fixed 200 ns
wait and 50 ns phi1, where the prediction starts phi1 as soon as the bias has
settled. The gated supply current is 1.5 to 2 times the predicted leakage,
still three decades under its limit; the cause has not been analysed.

Three rows are missed on the schematic and stay on the pending list:

* ``vocm_first`` and ``vocm_first_corners``. At the end of the first phi2
  the output common mode is 52.2 mV (tt), 12.6 mV (ss_hot) and 104.8 mV
  (ff_cold) from vocm, and 22.0 mV to 338.7 mV over the 20 mismatch samples
  at tt. Those netlists gave every array of m units the mismatch of one unit
  (see the design review, finding 21); with that mended, a signoff run of
  2026-12-21 on eight cores gave 24.4 mV to 311.0 mV. In the ``wake`` run at tt, ``cmc`` stays within 0.02 mV of vbcm
  through the preset, and after release the output common mode falls to
  -52 mV while ``cmc`` settles 3.6 mV below vbcm. The charge on the
  floating ``cmc`` multiplies the offset that the CMFB pair needs by about
  15 (design review, finding 21).
* ``settle_input_step``. The 1.0 V output ends 0.11% (tt) and 0.59%
  (ss_hot) short of twice the settled value of the 0.5 V step, outside the
  0.1% band, so no settling time is given. At ff_cold it settles in 20.3 ns
  with a final error of 0.021% and a slew rate of 100.4 V/us. The output
  stacks lose gain at 0.5 V a side (*cds_amp first sizing*, section 4), and
  at tt the low output common mode of the first phi2 takes outn 52 mV
  nearer vss.

The stretch row ``loop_ugf`` is missed with 55.0 MHz to 74.5 MHz, since the
gain-2 loop crosses near 0.45 times the OTA's unity-gain frequency. The
static output common mode of the ``ac``, ``loop`` and ``cmloop`` benches is
-3.8 mV (tt), +0.2 mV (ss_hot) and -7.7 mV (ff_cold) from vocm.


2 Planted faults
================

Both faults of the specification that need no layout are planted by signoff
in a copy of the project and caught.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Fault
     - Row
     - Result
   * - ``ccm_removed``
     - ``cmfb_pm``
     - 8.6 deg to 10.0 deg without Ccm, against 11.9 deg predicted.
   * - ``tail_halved``
     - ``ugf``
     - The halved tail moves the static output common mode 15 mV to 26 mV
       from vocm, so the ``ac`` bench gives no figure and the row fails. The
       unity-gain frequency computed from the waveforms of the same faulted
       runs is 82.1 MHz, 69.4 MHz and 95.2 MHz, against 80.5 MHz, 69.8 MHz
       and 91.6 MHz predicted.


3 Benches
=========

The transient benches start with 10 us of en low, with the ``ibias``
reference gated by en, then wait 200 ns for the bias, and run phi1 for 50 ns
(phi1e falls 2 ns earlier), a 2 ns non-overlap and phi2 for 250 ns, so the
settled value of every amplify phase is taken from its last 50 ns. ``op`` runs
one slot of 50 ns phases. Settling is the time from the phi2 edge to the last
exit from a band of 0.1% of the step around the settled value. The signal
must lie inside the band over the last fifth of the phase, or the bench
gives no figure. ``bigstep`` first runs the 0.25 V step and then the 0.5 V
step, and judges the second against twice the first's settled value, so a
clipped or compressed output shows as unsettled.

The static benches hold ``cds_amp_probe`` in phi2 (and, for ``cmloop``, in
phi1 too) with the preset pin low. ``cmc`` returns through 10 MOhm to a
source at vbcm plus the output common-mode error, the charge law of the
switched capacitors at DC. The OTA inputs return through 1e12 H inductors to
vcmi plus a servo that holds the differential output at zero and is filtered
far below 1 Hz. A trial with 1 TOhm there let the off switches' leakage lift
the inputs 276 mV at ff_cold, and an inductor at ``cmc`` let Newton
iteration settle with both outputs at vss, which is why the two paths
differ. A run whose operating point needed ngspice's transient fallback
gives no figure.

The loop gain comes from a double-injection probe with two AC runs, a
voltage source in the cut and a current source into its driven side,
combined by Middlebrook's formula. The differential probe drives both cuts
in antiphase and uses the differences. The probe's tests include an ideal
two-pole loop whose closed-form margin is 61.24 deg, measured at 61.23 deg,
and a positive-feedback loop that is reported as unstable.

One step run takes about 2.5 s of simulation, with the truncation tolerance
tightened (trtol = 1) and the time step limited to 5 ns. The settling time
of that setting at tt was 18.56 ns against 18.72 ns with a 0.05 ns step limit
and the gated time shortened to 1 us.
