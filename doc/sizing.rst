..
   ===========================================================================
   sizing.rst
   First sizing of cds_amp against ngspice
   ===========================================================================

=========================
cds_amp first sizing
=========================

``jiago size specs/cds_amp.toml --topology folded_cascode`` sizes the
folded-cascode OTA, its common-mode feedback and the switched-capacitor
network of ``cds_amp`` from the project's own gm/ID tables, and writes the
committed ``designs/cds_amp/sizing.toml`` and ``predictions.toml``. Every
figure below was printed by ``jiago size`` or ``make check-prediction`` on
that committed sizing, unless a section says otherwise.


1 Bias network
==============

All bias comes from the 10 uA ``ibias`` reference. The reference diode
``mb0`` sets the gate of the NMOS sinks and of the NMOS mirrors that feed the
PMOS reference diode ``mpb0``, the PMOS cascode diode ``mbpc`` and the
``vbias`` diode ``mvb``. The PMOS mirrors from ``bpr`` feed the NMOS cascode
diode ``mbnc`` and the tail branch. The tail ``mt`` has its own diode
``mbt``, whose drain is held at the tail's VDS by ``mr``, a copy of the input
device at the pair's density with its gate on ``vcmi``. The ``bpr`` leg and
the tail's diode are two units wide, and ``mvb`` is fed by ten copies of the
reference, so that the static output common-mode error stays within 10 mV
with three sigma of mismatch (*cds_amp common-mode loop*).

The operating point is solved from this network at every corner. Each
mirror takes the gate voltage of its diode and its own VDS and VSB, the
sinks sit under the NMOS cascodes, and the common-mode loop sets each PMOS
source to half the tail current plus one sink. Mirrors share one finger
width with their reference device, so every ratio is a finger count and
every finger sits in the same model bin. Diodes are at least 2 um wide,
because narrow devices stray from the 5 um tables. The ``vbias`` diode keeps
the sources' finger, and its finger count is the one that leaves the least
systematic difference between ``cmc`` and ``vbias`` over the corners.

The solved branch currents are listed below.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt
     - ss_hot
     - ff_cold
   * - Tail (uA)
     - 139.0
     - 136.2
     - 142.9
   * - Each PMOS source (uA)
     - 176.0
     - 176.1
     - 176.5
   * - Each NMOS sink (uA)
     - 106.5
     - 108.0
     - 105.0
   * - ``vbias`` diode (uA)
     - 99.6
     - 98.5
     - 101.1
   * - Bias branches without the reference, ``vbias`` included (uA)
     - 168.4
     - 166.0
     - 171.5
   * - Supply, reference included (uA)
     - 530.4
     - 528.2
     - 534.4
   * - Output common-mode offset, systematic (mV)
     - +0.3
     - +1.1
     - -0.3


2 Predictions against ngspice
=============================

The figures below are those of ``make check-prediction`` on the sizing of
commit 87fe304 with the redrawn common-mode loop (2026-12-21).

``make check-prediction`` renders ``cds_amp_probe`` from the sizing, holds it
in phi2 with the preset open, and runs an operating point, an open-loop AC
run and an open-loop slewing transient at each corner. A second copy of
``cds_amp_probe`` in the same deck has its loop closed at the OTA gates
through the balanced double-injection probe, with the DC paths of the loop
bench (*cds_amp schematic figures*, section 3), and the check takes its
phase margin and crossover from the probe's two AC runs with the loop
bench's own code. Only the reference, the supplies, the phase levels, the
1 pF loads and the DC paths of the cut loops are ideal. Each figure must lie
within 25% of the prediction, the phase margin within 5 deg, and the output
common mode within 10 mV of ``vocm``. A probe that gives no margin fails the
check.

The worst ratio of predicted to simulated value for each figure over the
three corners is given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst ratio
     - Figure
     - Worst ratio
   * - gm of m1
     - 1.007
     - ro of m1
     - 0.897
   * - gm of mt
     - 1.028
     - ro of mt
     - 1.067
   * - gm of m3
     - 1.003
     - ro of m3
     - 1.075
   * - gm of m5
     - 0.990
     - ro of m5
     - 1.067
   * - gm of m7
     - 0.994
     - ro of m7
     - 0.967
   * - gm of m9
     - 0.996
     - ro of m9
     - 0.762
   * - gm of mvb
     - 1.007
     - Unity-gain frequency
     - 1.035
   * - Tail current
     - 0.998
     - Slew rate
     - 0.946
   * - Source current
     - 0.990
     - Output common mode
     - -1.3 mV
   * - Sink current
     - 0.984
     -
     -

The largest error is the output resistance of the sinks. A direct ngspice
run of the sink at its operating point gave 17% less gds with 2.5 um fingers
than with the 5 um fingers of the tables, so most of that error is the
narrow-width effect.

Before the bias network was solved, the same check on the sizing of that
time failed at every corner. Its main misses at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Tail current (uA)
     - 135.5
     - 84.5
   * - Unity-gain frequency (MHz)
     - 139.8
     - 94.5
   * - Slew rate (V/us)
     - 49.6
     - 31.4
   * - Output common mode (V)
     - 0.900
     - 0.565

The tail shared its gate with the sinks, and the common-mode pair's diode
ran at a density set for a different VSD than that of the sources, so the
common-mode loop could not balance at ``vocm``. At ss_hot and ff_cold the
outputs sat near a rail.

The DC path of ``cmc`` in the bench is 10 MOhm, not the 1 TOhm of the
architecture, section 3.2. The off switches on ``cmc`` leak about 0.5 pA at
tt, and through 1 TOhm that put the output common mode 452 mV low in a
trial. With the 1.6 pF on ``cmc`` the 10 MOhm path has its pole near 10 kHz.

The loop bench read a differential margin 11 deg to 13 deg above the
prediction. The error was the feedforward zero gm1/(2 pi Cf), which the
sizing had put into the loop gain. The probe cuts the loop at the OTA
gates, and the feedforward through Cf runs from the Cs/Cf node, so it is a
zero of the closed-loop response and not of the loop gain. Without it the
predicted margin rose from 73.1 deg, 73.5 deg and 72.7 deg to the figures
below, which ``make check-prediction`` printed on the sizing of commit
39e9e1f; its predictions have left the zero out since commit 49b0543.

.. list-table::
   :header-rows: 1

   * - Figure, predicted / simulated
     - tt
     - ss_hot
     - ff_cold
   * - Phase margin (deg)
     - 81.8 / 85.5
     - 82.3 / 86.7
     - 81.5 / 84.8
   * - Loop crossover (MHz)
     - 68.2 / 64.0
     - 59.4 / 54.5
     - 77.4 / 73.8

The probe's copy reads the same margin and crossover, to 0.001 deg and
1 kHz, as the loop bench run on its own at the three corners. The margin
stays 3.4 deg to 4.4 deg under the simulation, and at tt most of that comes
from the non-dominant poles. The sizing places the folding pole, gm plus
gmb of m5 over the folding node's capacitance, at 580 MHz at tt, and a
second pole at the source of the NMOS cascode m7 at 2.50 GHz, and puts both
into the open-loop and the loop gain. At 64 MHz the two take 7.8 deg of
phase.

For the comparison, the tt run of the prediction bench was repeated with
its open-loop AC (40 points a decade, 1 Hz to 10 GHz) written out with the
folding nodes and the NMOS cascode sources, and the poles were read from the
phases by a script that is not part of the project. ngspice's pole-zero
analysis would not take the gates' ideal drive as its input port; with the
stimulus sources replaced by the port, it returned 675 real poles, 636 of
them in the right half plane of a stable circuit, and was not used. The
poles at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Pole
     - Sizing
     - ngspice
     - Read from
   * - Dominant
     - 135 kHz
     - 120.5 kHz
     - Open-loop phase at -45 deg
   * - Folding node
     - 580 MHz
     - 1.02 GHz
     - One pole fitted to the folding-node voltage from 20 MHz to 1 GHz,
       with a term for the output's pull through m5
   * - Source of the NMOS cascode
     - 2.50 GHz
     - Not in the path
     - The node moves by 0.7% of the output
   * - Output node
     - None
     - 2.7 GHz to 2.9 GHz
     - Phase of the output over the folding node, 580 MHz to 5 GHz
   * - Phase of the non-dominant poles at 64 MHz
     - 7.8 deg
     - 4.9 deg
     - Open-loop phase beyond the dominant pole

The signal current of the input pair reaches the outputs through the PMOS
cascode m5; m7 and the sink m9 only load the outputs, so the sizing's
second pole has no place in the differential gain. The output node lags as
a pole near 2.8 GHz would, a lag that has not been traced to a device. The
folding pole and that lag give 4.9 deg at 64 MHz, as the open-loop phase
does, and the difference to the sizing's 7.8 deg is most of the 3.6 deg by
which the predicted margin lies under the loop bench at tt.


3 Wake
======

The sizing predicts the wake from the rise of en until the outputs and
``cmc`` sit within 0.1% of the preset level. The reference first charges the
gates on ``ibias``, then the sinks pull both outputs and ``cmc`` down from
vdd, where the power-down switch left ``cmc``, and the preset loop settles
at its crossover. The predicted wake is 45 ns at tt, and ``jiago size`` adds
phi1, the non-overlap and the settling of the first phi2 to it (113 ns at
tt).

A transient of the ``cds_amp`` schematic at tt (``tests/test_wake.py``)
settled the outputs and ``cmc`` in 68.3 ns, a ratio of 0.665 against the
test's floor of 0.67, so the test is a listed miss. The outputs fall past
the preset level to about 0.30 V 50 ns after en and recover by 70 ns, and
the prediction leaves that undershoot out.

The output common-mode offset that the bias network leaves is checked by
the prediction bench with the charge-balance law at ``cmc``: -0.7 mV,
-0.2 mV and -1.3 mV from ``vocm``, against +0.3 mV, +1.1 mV and -0.3 mV
predicted.


4 Output swing of the input step
================================

The bigstep row moves each output 0.5 V from ``vocm``. At ss_hot that takes
``outp`` to 1.31 V and ``outn`` to 0.31 V. The sizing holds a saturation
margin of 50 mV over VDSAT on every stacked device at the pixel swing of
0.35 V a side. At 0.5 V a side the committed sizing leaves the output
cascodes with -67 mV of VDS over VDSAT at ss_hot.

Three ways of holding 0.5 V a side were tried on the tables of the three
corners, with the sizer's own functions called from scripts that are not
part of the project. The second attempt ran the whole sizing search with
the room at 0.5 V as an added condition. The third evaluated drafts at tail
currents of 150 uA, 175 uA and 200 uA. The attempts are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Room at 0.5 V (mV)
     - Predicted result
   * - Committed densities: sources at gm/ID 10, sinks at 12, cascodes at
       14, cascode bias 80 mV over VDSAT
     - -67
     - Every binding row with its 20% margin
   * - Cascode bias 60 mV over VDSAT, sources at gm/ID 14, sinks at 18
     - 55
     - The whole sizing search ends in phase_margin, and the best loop
       margin is near 64 deg against the 72 deg that the 20% margin asks
   * - As the second, with 0.25 um or 0.35 um sources to cut the folding
       node capacitance
     - 60 to 66
     - Loop margin 61 deg to 65 deg and DC gain 54.7 dB to 56.6 dB at
       150 uA to 200 uA of tail

The committed sizing keeps the margins of the other binding rows. Whether
the output stacks clip at 0.5 V a side is left to the bigstep bench, which
measures settling against the ideal final value, and the row stays pending
until then.

The second and third of these were later remade on the redrawn common-mode
loop and simulated with every binding-row bench, once the loop margin was
predicted without the closed-loop zero (*cds_amp refinement*, section 3).
