..
   ===========================================================================
   design_review.rst
   Design review of the cds_amp architecture
   ===========================================================================

=====================
cds_amp design review
=====================

The architecture of ``cds_amp`` was put to a design review before any design
work started. The reviewers had no part in writing it and were given only the
requirements and the architecture. They tried to break it by working concrete
cases through it at the worst corner, with real loads and parasitics, some of
them in small ngspice decks on the SKY130 models, and they recomputed its
budgets. Ten faults were found, each with a failing case, and the architecture
was changed for every one of them. Section numbers below refer to the
architecture as it now stands.

Only the ``input_pair`` cell is built so far. None of the tests and runs that
cover the findings exists yet, and each is named as it is planned.


1 Findings
==========

The findings are listed below with the case that failed, the change made to
the architecture and the test or run that will cover it. Cases reported by
more than one reviewer are merged into one row.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A common-source NMOS on ``cmc`` drew current from the PMOS diode, so
       a rise of the output common mode lowered ``bp`` and raised the M3/M4
       current. At tt, ``cmc`` at 0.55 V, 0.60 V and 0.65 V gave 1.8 uA,
       5.2 uA and 14.3 uA in M3, which is positive feedback. The outputs
       latch to a rail, yet ``.op`` still finds the unstable balance and a
       probe can print a plausible margin.
     - high
     - ``cmc`` and ``vbcm`` drive an NMOS pair (MCa, MCb) with the PMOS
       diode in the drain of MCb, which makes the loop negative (the
       architecture, section 2.2).
     - Loop-gain probe test with a positive-feedback loop that must be
       reported as unstable (not yet written). Step and wake benches that
       must reach balance (not yet written).
   * - 2
     - ``cmc`` touches only Cc, Cr, Ccm and a gate, and in phi2 the OTA
       inputs touch only capacitors and gates. ngspice stopped with
       "singular matrix: check node cmc" and both gmin steppings failed.
       Its transient-op fallback then left ``cmc`` at 0.12 V to 0.14 V
       (-14 V in one deck) with no error, so gain, ugf, pm, cmfb_pm and idd
       would be measured at a dead bias point.
     - high
     - Such nodes get bench-only DC paths (a large inductor, or 1 TOhm to
       the level that the switched network holds at balance). The
       transient-op fallback is switched off, and supply current is measured
       in a transient slot (the architecture, section 3.2).
     - DC-path test with a floating-node deck that must fail (not yet
       written). Operating point reached by Newton iteration in every bench
       (not yet written).
   * - 3
     - While en is low the bias is off and ``vbcm`` sits at vss, so the
       preset stored vocm minus 0 V on Cc. After en rises the output common
       mode must move about 2.4 V. Cr removes about 20% of the error per
       slot, so about 21 slots (2.2 us) pass before the error is under 1%.
       This misses the 1 us wake row (a stretch row) and defeats power gating per slot.
     - high
     - The preset switches stay closed from the rise of en to the end of
       the first phi1. Benches of the whole ``cds_amp`` start from the
       en-low preset (10 us off in step and wake), and the wake figure
       includes the bias start-up (the architecture, sections 2.2 and 3.2).
     - Wake bench from 10 us with en low (not yet written). Step bench
       from en low (not yet written).
   * - 4
     - The block sinks 10 uA from ``ibias`` and the idd_off row counts
       that pin. Diverting the current inside the block left idd_off near
       10 uA against the specification's 1 uA.
     - high
     - The reference is gated with en outside the block, which is stated
       as a port requirement. The block clamps the pin to vss, and the op
       bench gates its source and counts the pin current (the architecture,
       sections 1.2 and 2.3).
     - Op bench with the gated reference and the idd_off row (not yet
       written).
   * - 5
     - Both outputs drive ``cmc``, so the divider is
       (2 Cc + Cr_on) / (2 Cc + Cr_on + Ccm + Cg). Moving the common-mode
       crossover from 140 MHz to 30 MHz needed a 9.6x cut, and
       Ccm = 0.3 pF gave 2.4x in phi2. The loop crossed near 83 MHz with
       32 deg to 43 deg against the folding-node pole, under the
       specification's 45 deg.
     - high
     - The divider is computed for both phases, Ccm is sized from phi2 and
       the common-mode margin is a refinement constraint (the architecture,
       section 2.2). A later schematic check (ideal bias, Cc = 50 fF, phi1
       state) found less loop gain than the 140 MHz assumed, so the
       reviewers' 1.4 pF to 1.8 pF was not adopted. With a 10 uA CMFB pair
       the loop crossed at 40 MHz to 42 MHz with 37 deg to 41 deg, and
       Ccm = 100 fF raised that to 51 deg to 59 deg. A 60 uA pair reached
       58 deg to 64 deg with no Ccm. Ccm is therefore about two to four
       times Cc and carries the margin only while the CMFB branch current
       stays small, which the least-energy objective ensures.
     - cmloop bench in both phases (not yet written). Margin without Ccm
       predicted by ``jiago size`` for both phases (written, run by
       ``make size``). Ccm-removed planted fault, with an escape listed as
       a miss (not yet written).
   * - 6
     - The tail and output branches both flow through M3/M4, so the supply
       current is 2 I_B plus bias, about 410 uA and not the 610 uA counted.
       I_B = 180 uA was below I_T = 200 uA, which collapses the folding node
       in a full slew. A refinement that maximised UGF up to 583 uA would
       reach 250 MHz to 300 MHz at ss, and with the tail halved (gm x 0.57)
       would still pass ugf (143 MHz to 169 MHz) and bigstep (about 28 ns).
       The tail fault would escape.
     - high
     - Supply current is counted as 2 I_B plus bias with I_B >= 1.2 I_T
       (2 x 190 uA with I_T = 160 uA, 430 uA in all). The refinement
       minimises the energy of one CDS sample with every binding row at 20%
       margin, which puts UGF at ss near 120 MHz and near 68 MHz with the
       fault. jiago prints the faulted figures, and an escape is listed as a
       miss rather than cured by a weaker design (the architecture, sections
       2.1, 4.4 and 6.4).
     - Figures with the tail width halved, predicted by ``jiago size``
       (written, run by ``make size``). Tail-halved planted fault (not yet
       written).
   * - 7
     - Settling was judged against the end of a 50 ns phase. With
       tau = 8.7 ns the output reaches 0.1% at 60 ns, but v(50 ns) is itself
       0.32% short, so the last exit from the band falls at 47.6 ns and a
       circuit that misses the specification's 50 ns passes.
     - medium
     - phi2 lasts at least 250 ns in step and bigstep, and the reference is
       the value at its end (the architecture, section 3.2).
     - Settling-measure test with a phase that ends before the signal
       settles, which must fail (not yet written). Step and bigstep benches
       with a 250 ns phi2 (not yet written).
   * - 8
     - At ss/-20 C/1.62 V a minimum-length 01v8 transmission gate of 1 um
       measured 3 kOhm at 0.5 V, 182 kOhm at vocm, 442 kOhm at 0.9 V and
       86 kOhm at vcmi. A switch sized for 6.4 kOhm at ss_hot becomes
       88 kOhm there. With Cs that is a time constant of 15 ns to 26 ns, and
       settling takes more than 100 ns.
     - medium
     - Signal and reset switches use nfet_01v8_lvt and pfet_01v8_lvt (about
       18 kOhm um worst case), sized so that their RC stays under a tenth of
       the settling time constant. The corner-crossing study runs the step
       bench (the architecture, sections 2.4 and 3.3).
     - Corner-crossing study with the step bench (not yet run).
   * - 9
     - Loading sky130.lib.spice costs about 8 s to 9 s per ngspice start,
       while a 6,700-point sweep adds 1.5 s. Ten refinement evaluations of
       six benches at three corners are 180 starts and 12 minutes on 2 cores.
       CI came to at least 63 minutes against the 60-minute limit.
     - medium
     - One deck per corner holds every short bench, CI runs a
       three-evaluation refinement with the full one under ``make refine``,
       and the time budget counts ngspice starts. A later check found that
       including the corner's model files directly, as signoff does, loads
       in 0.4 s instead of 8.7 s with an identical result. Every ngspice run
       except the gm/ID tables now loads the models that way, and CI is
       estimated at 39 minutes (the architecture, sections 4.2, 4.4
       and 6.5).
     - Recorded times of the first full CI run (not yet run).
   * - 10
     - The charge frozen when phi1e opens gives about 250 uV to 270 uV
       differential, and the amplify phase about 210 uV to 230 uV, near
       350 uV in all against the 300 uV stretch row. A phi2 ``.noise`` run
       alone would report a pass.
     - low (stretch row)
     - The noise figure is the power sum of the phi1-sampled and phi2
       noise, compared at one point with a transient-noise run. The first
       cut is Cs = Cf = 0.55 pF (the architecture, sections 2.4 and 3.2).
     - Noise-sum test against a transient-noise run (not yet written).


2 Budgets that held
===================

The reviewers recomputed the following budgets and found them sound.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Budget
     - Recomputed figure
   * - DC gain at ss/1.62 V/85 C, with the real gm*ro
     - near 62 dB
   * - Tail VDS at vcmi = 1.0 V
     - near 0.2 V
   * - PMOS source bias ``bp``
     - 0.53 V to 0.59 V, with the pfet_01v8 threshold at 0.90 V (ss, 85 C)
   * - 0.1% settling at ss
     - near 25 ns to 35 ns
   * - Output common-mode error from CMFB charge injection
     - near 5 mV
   * - Area of ``cds_amp``
     - well under 25,000 um2
   * - Swapped-plate sampling
     - zero common-mode step at the OTA inputs, gain 2 Cs/Cf
