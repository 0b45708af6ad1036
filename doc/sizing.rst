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
PMOS reference diode ``mpb0`` and the PMOS cascode diode ``mbpc``. The PMOS
mirrors from ``bpr`` feed the NMOS cascode diode ``mbnc``, the ``vbcm`` diode
``mbcm`` and the tail branch. The tail ``mt`` has its own one-finger diode
``mbt``, whose drain is held at the tail's VDS by ``mr``, a copy of the input
device at the pair's density with its gate on ``vcmi``.

The operating point is solved from this network at every corner. Each
mirror takes the gate voltage of its diode and its own VDS and VSB, the
sinks sit under the NMOS cascodes, and the common-mode loop sets each PMOS
source to half the tail current plus one sink. Mirrors share one finger
width with their reference device, so every ratio is a finger count and
every finger sits in the same model bin. Diodes are at least 2 um wide,
because narrow devices stray from the 5 um tables. The tail of the
common-mode pair is trimmed at the sizing corner so that each half carries
exactly what ``md`` needs with ``cmc`` at ``vbcm``.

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
   * - Common-mode pair (uA)
     - 9.4
     - 9.5
     - 9.2
   * - Bias branches without the reference (uA)
     - 68.4
     - 67.0
     - 70.1
   * - Supply, reference included (uA)
     - 439.7
     - 438.7
     - 442.3
   * - Output common-mode offset (mV)
     - -3.9
     - +0.1
     - -7.4


2 Predictions against ngspice
=============================

``make check-prediction`` renders ``cds_amp_probe`` from the sizing, holds it
in phi2 with the preset open, and runs an operating point, an open-loop AC
run and an open-loop slewing transient at each corner. Only the reference,
the supplies, the phase levels, the 1 pF loads and the DC paths of the
cut loops are ideal. Each figure must lie within 25% of the prediction, and
the output common mode within 10 mV of ``vocm``.

The worst ratio of predicted to simulated value for each figure over the
three corners is given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst ratio
     - Figure
     - Worst ratio
   * - gm of m1
     - 1.006
     - ro of m1
     - 0.897
   * - gm of mt
     - 1.028
     - ro of mt
     - 1.057
   * - gm of m3
     - 1.009
     - ro of m3
     - 1.069
   * - gm of m5
     - 0.990
     - ro of m5
     - 1.010
   * - gm of m7
     - 0.994
     - ro of m7
     - 0.970
   * - gm of m9
     - 0.996
     - ro of m9
     - 0.762
   * - gm of mca
     - 0.998
     - ro of mca
     - 0.888
   * - Tail current
     - 0.998
     - Unity-gain frequency
     - 0.967
   * - Source current
     - 0.991
     - Slew rate
     - 0.933
   * - Sink current
     - 0.985
     - Output common mode
     - -7.6 mV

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


3 Wake
======

The sizing predicts the wake from the rise of en until ``bp``, ``vbcm`` and
``cmc`` sit within 0.1% of their levels, with the assists on. The reference
first charges the gates on ``ibias``, the ``bpr`` mirror then charges the
PMOS gates on ``bpr``, and ``bp`` and ``vbcm`` follow. The predicted wake is
67 ns at tt and 68 ns at ss_hot, and ``jiago size`` adds phi1, the
non-overlap and the settling of the first phi2 to it (136 ns at tt).

A transient of the ``cds_amp`` schematic from en low, with every phase held
low, settled the three nodes within 1 mV in 67.0 ns at tt against the
predicted 67.4 ns (``tests/test_wake.py``, which holds the ratio between
0.67 and 1.5).

The output common-mode offset that the bias network leaves is checked the
same way. With the charge-balance law at ``cmc``, the prediction bench put
the output common mode 3.8 mV below ``vocm`` at tt against the predicted
3.9 mV.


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
