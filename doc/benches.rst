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
signoff/cds_amp.toml`` of 2026-12-21 on the committed sizing with the
redrawn common-mode loop (commit ec19393, four cores) and are the seed of the
datasheet. The common-mode loop and its runs are described in *cds_amp
common-mode loop*.


1 Figures against the predictions
=================================

The table gives each row at the three corners as the schematic figure and
the figure that ``jiago size`` predicted, in that order. ``none`` marks a run
that gave no figure, and ``--`` a row with no prediction.

.. include:: figures_table.rst

The gain agrees with the prediction within 0.8 dB, the unity-gain frequency
within 3.5% and the settling time within 18%. The differential margin is
11 deg to 13 deg higher than the prediction printed in the table, which held
a feedforward zero that belongs to the closed loop and not to the loop gain;
without it the prediction is 3.4 deg to 4.4 deg under the bench (*cds_amp
first sizing*, section 2). The
common-mode margin of the preset state agrees within 3 deg, while the
clocked states read 5 deg to 8 deg under the prediction, which leaves out
the second common-mode path that the output cut breaks. The supply current
over the slot is 8% to 9% under the settled current that the sizing
predicts, because the slot begins with the 200 ns bias wait. The ``wake``
figure holds the bench's fixed 200 ns wait and 50 ns phi1, where the
prediction starts phi1 as soon as the preset has settled. The gated supply
current is 12.8 nA to 23.0 nA, about 13 times the predicted leakage and two
decades under its limit; the cause has not been analysed.

One binding row is missed on the schematic and stays on the pending list:
``settle_input_step``. The 1.0 V output ends 0.52% short of twice the
settled value of the 0.5 V step at ss_hot, outside the 0.1% band, so no
settling time is given there. At tt and ff_cold it settles in 26.3 ns and
20.7 ns, with slew rates of 93.4 V/us and 100.2 V/us. The output stacks lose
gain at 0.5 V a side (*cds_amp first sizing*, section 4). The table keeps no
value for the row at any corner while one corner fails.

The own rows ``vocm_first`` and ``vocm_first_corners`` are met on the
schematic; with the drawn ``sc_cmfb`` extracted they fail. On the schematic
the output common mode at the end of the first phi2 is 1.42 mV, 1.55 mV and
2.16 mV from vocm, and 0.10 mV to 3.01 mV over the 20 mismatch samples at
tt.

The stretch row ``loop_ugf`` is missed with 54.5 MHz to 73.8 MHz, since the
gain-2 loop crosses near 0.45 times the OTA's unity-gain frequency. The
static output common mode of the ``ac``, ``loop`` and ``cmloop`` benches is
-0.66 mV (tt), -0.18 mV (ss_hot) and -1.33 mV (ff_cold) from vocm.



1.1 Stretch rows of the swing, mc and noise benches
---------------------------------------------------

The figures below come from the same ``signoff run signoff/cds_amp.toml``
(commit ec19393, four cores). The 1000-sample statistics of the first
version, from ``python3 -m jiago.mc --samples 1000``, have not been run
again on the redrawn loop.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Row
     - Limit
     - Schematic figure
   * - ``swing``
     - at least 1.4 V
     - Met: 2.217 V (tt), 1.701 V (ss_hot), 2.699 V (ff_cold).
   * - ``offset``
     - sigma at most 2 mV over 40 samples
     - Missed. Every sample gives a figure; the sigma is 3.23 mV, from
       -5.08 mV to +7.62 mV.
   * - ``cmrr``
     - at least 60 dB at 1 kHz, every sample
     - Missed: 55.6 dB at worst, 5 of the 40 samples under 60 dB.
   * - ``psrr``
     - at least 50 dB at 960 kHz, every sample
     - Met: 63.3 dB at worst.
   * - ``noise``
     - at most 300 uV
     - Missed: 370.5 uV (tt), 395.7 uV (ss_hot), 348.4 uV (ff_cold). The
       amplify phase gives 334.7 uV, 358.4 uV and 316.4 uV of it, and the
       charge sampled at the end of reset 158.8 uV, 167.7 uV and 145.9 uV.

The swing bench samples one level on both plates in phi1 and then, in a
10 us phi2, moves vres from 0.1 V above vss to 0.1 V below vdd while vsig
moves the other way. Each plate reaches the output with the slope Cs/Cf, so
the output follows vres - vsig with half the gain of a sample. The phi2
circuit and its feedback are those of a sample, so the gain's flatness
against the output level is the same. The span is where the incremental
gain stays within 1% of its value at zero input difference. A sweep whose
band reaches either end gives no figure, since the true span is then
unknown. A ramp twice as long moved the figure by 0.002% at tt and 0.008% at
ss_hot, in a trial on the working tree of the first version.

The mc bench holds ``cds_amp_probe`` in phi2 with the preset open, as the ac
bench does. The offset is read from the servo that nulls the differential
output: it drives the gates 2 v(dmheld) apart, so the input-referred offset
is -2 v(dmheld). Three AC runs follow, each with one stimulus, since an AC
analysis adds every source at each frequency: the differential one at the
gates, the common-mode one at the gates, and one on vdd. CMRR is the
differential gain over the common-mode-to-differential gain at 1 kHz, and
PSRR the differential gain over the supply-to-differential gain at 960 kHz.
With nominal devices both paths are rounding residue (258 dB and 228 dB at
tt), so a ratio above 160 dB gives no figure.

The noise bench runs ``cds_amp_probe`` in the phi1 and the phi2 state, as
cmloop does, with both loops closed at their cuts. In phi2 it takes the
``.noise`` of the differential output. In phi1 it takes the ``.noise`` of a
controlled source equal to the difference of the two OTA-input islands'
charges (Cs and Cf terms, with the kit's capacitor values read from the
operating point) over Cf, which is the output error that the charge frozen
when phi1e opens leaves in phi2. The post integrates each density from
1 kHz to 10 GHz and sums the two parts in power. The gate capacitance of the
input devices, 4% to 5% of Cs + Cf, is left out of the island charge; in a
one-off run it raised the sampled part by 3.5% at tt. The sampled part is
85% of the estimate sqrt(kT (Cs + Cf)) / Cf times sqrt(2) at tt (191.9 uV).
14% of the amplify-phase power lies below 1 MHz, mostly flicker noise that
the row's 1 kHz edge counts. The summing code is tested against kT/C of one
capacitor (64.34 uV against 64.37 uV).

ngspice makes noise in transient only from independent sources, so the
method is compared with a transient-noise run of ``cds_amp`` on one such
source (tests/test_noise_transient.py, tt, seed 1). A ``trnoise`` source of
1 mV rms, sampled every 9.9 ns, sits on vres, with vres = vsig. The method
side runs the noise deck with an AC stimulus in place of each noise
analysis, and integrates the two transfers over the source's density,
2 NA^2 NT sinc^4(f NT), since ngspice joins the source's samples with
straight lines. The transient side runs 130 slots of the step bench's
sequence and takes the differential output at the end of each phi2 after the
first ten. The method gave 1125.3 uV, of which the sampled charge is 52.6% of
the power, and the 120 transient values gave 1164.9 uV, a ratio of 1.035.
Leaving out the sampled part would give 1.50, leaving out the phi2 part 1.43,
and a factor of 2 in power 1.46 or 0.73, all outside the test's 0.75 to 1.33.
The run takes about 55 s on one core.

On two cores (``taskset -c 0,1 signoff sim signoff/cds_amp.toml BENCH
--schematic``, 2026-12-21), swing took 10.2 s for its three corners, noise
4.8 s for its three corners and mc 27.9 s for its 40 samples.


2 Planted faults
================

The one fault of the specification that needs no layout and can be planted
is caught.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Fault
     - Row
     - Result
   * - ``tail_halved``
     - ``ugf``
     - The halved tail moves the static output common mode 15.5 mV to
       19.5 mV from vocm, so the ``ac`` bench gives no figure and the row
       fails on that bound. The unity-gain frequency computed from the
       waveforms of the same faulted runs is 81.4 MHz, 68.9 MHz and
       94.3 MHz, against 80.5 MHz, 69.8 MHz and 91.6 MHz predicted, so the
       row would fail on it as well (``signoff run --only faults`` on
       commit ec19393).

The fault that removes Ccm cannot be planted, because the redrawn loop needs
no Ccm (*cds_amp common-mode loop*, section 3).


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

vres and vsig are ideal sources in every bench, so the settling figures hold
for a column buffer of low output impedance. The column's output impedance
adds to the settling time, and a 10 kOhm column fails the settling row.

The static benches hold ``cds_amp_probe`` in phi2 with the preset pin low;
``cmloop`` also holds it in phi1 and with the preset set, and ``noise`` in
phi1. ``cmc`` returns through 10 MOhm to a source at ``vbias`` plus the
output common-mode error, the charge law of the switched capacitors at DC;
with the preset set the source follows the outputs, which the preset
switches tie to ``cmc``. The OTA-output cut is closed by 0 V sources except
where cmloop probes it. The OTA inputs return through 1e12 H inductors to
vcmi plus a servo that holds the differential output at zero and is filtered
far below 1 Hz. A trial with 1 TOhm there let the off switches' leakage lift
the inputs 276 mV at ff_cold, and an inductor at ``cmc`` let Newton
iteration settle with both outputs at vss, which is why the two paths
differ. A run whose operating point needed ngspice's transient fallback
gives no figure.

The loop gain comes from a double-injection probe with two AC runs, a
voltage source in the cut and a current source into its driven side,
combined by Middlebrook's formula. The differential probe drives both cuts
in antiphase and uses the differences. The common-mode probe at the output
cut drives both sides in phase and uses the mean voltage and the summed
current; on an ideal loop of two identical halves it reads 61.23 deg against
61.24 deg in closed form. The probe's tests include an ideal
two-pole loop whose closed-form margin is 61.24 deg, measured at 61.23 deg,
and a positive-feedback loop that is reported as unstable.

One step run takes about 2.5 s of simulation, with the truncation tolerance
tightened (trtol = 1) and the time step limited to 5 ns. The settling time
of that setting at tt was 18.56 ns against 18.72 ns with a 0.05 ns step limit
and the gated time shortened to 1 us.
