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
was changed for every one of them. A second round after the first sizing found
nine more (section 3), a first transient trial of the whole schematic found
two more (section 4), the signoff benches found another two (section 5), and
the review of the redrawn common-mode loop and its runs found nine
(section 6).
Sections of the architecture are cited as the architecture now stands.

Schematic netlists of every cell (``input_pair``, ``fc_ota``, ``sc_cmfb``,
``cds_sw``, ``cds_amp`` and ``cds_amp_probe``) are rendered from Jinja2
templates by ``make netlist``. ``cds_amp_probe`` is ``cds_amp`` with the
differential loop cut at the OTA gates (xinp to ginp, xinn to ginn), the
common-mode loop cut at the gates of the sources (xcmc to gcmc), both loops
cut at the OTA outputs (youtp to outp, youtn to outn) and the preset latch
cut at its output (xpreset to preset). Findings 1 to 23 describe the first
common-mode loop (a CMFB pair driving a PMOS diode on ``bp``), which section
6 replaces.

The signoff benches (op, ac, loop, cmloop, step, bigstep and wake) are
ngspice decks rendered from Jinja2 templates by ``make benches`` and run by
``signoff run signoff/cds_amp.toml`` in CI. The transient benches (op, step,
bigstep and wake) instantiate ``cds_amp`` and the static benches (ac, loop
and cmloop) instantiate ``cds_amp_probe`` with the preset open. A transient
bench holds en low for 10 us, with the reference gated by en, and then gives
a 200 ns bias wait, a 50 ns phi1 (phi1e falls 2 ns earlier), 2 ns of
non-overlap and a 250 ns phi2. Figures that need the project's own
measurement (the double-injection loop gain, settling against the end of a
phase, final error and slew) are computed by ``python3 -m jiago.post`` after
each run.

Only ``input_pair`` has a layout, so every bench runs on the schematic
netlists and every row is judged on the schematic. No run uses an extracted
netlist yet. Figures in the tables are from the first signoff run on the
schematic (2026-12-21) unless a row names another run, and three figures are
given for tt, ss_hot and ff_cold in that order. Tests and runs that do not
exist yet are marked as not yet written.


1 Findings
==========

The findings of the first round are listed below with the case that failed,
the change made to the architecture and the test or run that covers it. Cases
reported by more than one reviewer are merged into one row.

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
     - Loop-gain probe tests in ``tests/test_measure.py`` (written, run by
       ``make test``). An ideal two-pole loop in ngspice measures 61.23 deg
       against 61.24 deg from its closed-form loop gain, and the same loop
       with positive feedback raises Unstable. Step and wake benches (written, run in CI).
       In the first signoff run on the schematic both reached balance at
       every corner, and the step's gain error was 0.074%, 0.169% and
       0.137%.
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
     - DC-path screen in jiago's ngspice runner (``jiago/spice/run.py``).
       A run fails when its output shows a singular matrix, failed gmin or
       source stepping, or the start of ngspice's transient operating point,
       so a node with no DC level is an error and never a silent bias point.
       Its tests run decks that must fail (written, run by ``make test``).
       The screen applies to the prediction bench. The signoff benches are
       run by signoff, and ``jiago.post`` refuses a run whose log shows the
       transient-op fallback. A test in ``tests/test_benches.py`` runs a
       deck with a floating gate through ngspice, whose log shows the
       fallback, and the post refuses it (written, run by ``make test``).
       The op bench's post does only this screen.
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
     - Wake and step benches from 10 us with en low (written, run in CI).
       In the first signoff run on the schematic the first amplify phase of
       the wake bench settled 271.0 ns, 274.5 ns and 268.6 ns after the rise
       of en, with the 200 ns bias wait and the 50 ns phi1 included.
   * - 4
     - The block sinks 10 uA from ``ibias`` and the idd_off row counts
       that pin. Diverting the current inside the block left idd_off near
       10 uA against the specification's 1 uA.
     - high
     - The reference is gated with en outside the block, which is stated
       as a port requirement. The block clamps the pin to vss, and the op
       bench gates its source and counts the pin current (the architecture,
       sections 1.2 and 2.3).
     - Op bench with the gated reference and the idd_off row (written,
       run in CI). It averages the supply current over the last off
       microsecond for idd_off and from the rise of en to the end of phi2,
       with 50 ns phases, for idd. The first signoff run on the schematic
       gave an idd_off of 1.3 nA, 2.6 nA and 1.5 nA and an idd of
       525.0 uA, 527.5 uA and 525.6 uA.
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
     - cmloop bench in both phases (written, run in CI). In the first
       signoff run on the schematic the worst of the phases was 59.8 deg,
       61.1 deg and 59.1 deg, phi1 at every corner. Margin without Ccm
       predicted by ``jiago size`` for both phases (written, run by
       ``make size``). Ccm-removed planted fault (written, run in CI). In
       the same run it was caught by spec:cmfb_pm/schematic with 8.6 deg to
       10.0 deg against the 11.9 deg predicted.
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
       (written, run by ``make size``). Tail-halved planted fault, with MT
       at 6 fingers of 2.1 um in place of 14 of 1.8 um (written, run in
       CI). In the first signoff run on the schematic it was caught by
       spec:ugf/schematic through the ac bench's static check, which gave
       no ugf because the output common mode was 15 mV to 26 mV off. The
       unity-gain frequency computed from the waveforms of the same faulted
       runs was 82.1 MHz, 69.4 MHz and 95.2 MHz against 80.5 MHz, 69.8 MHz
       and 91.6 MHz predicted, all under the 100 MHz row.
   * - 7
     - Settling was judged against the end of a 50 ns phase. With
       tau = 8.7 ns the output reaches 0.1% at 60 ns, but v(50 ns) is itself
       0.32% short, so the last exit from the band falls at 47.6 ns and a
       circuit that misses the specification's 50 ns passes.
     - medium
     - phi2 lasts at least 250 ns in step and bigstep, and the reference is
       the value at its end (the architecture, section 3.2).
     - Settling-measure tests in ``tests/test_measure.py`` (written, run
       by ``make test``). A phase that ends before the signal settles raises
       NotSettled, and a late ring sets the last exit from the 0.1% band.
       Step and bigstep benches with a 250 ns phi2 (written, run in CI).
       The first signoff run on the schematic gave a step settling time of
       18.4 ns, 21.9 ns and 16.0 ns.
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
     - Corner-crossing study with the step bench (not yet written). The
       step bench itself runs in CI at tt, ss_hot and ff_cold.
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
     - Recorded times of a full CI run with the signoff benches. ``.ci/run``
       on a clean clone of commit 81ce495, limited to two cores, took
       504 s in all, of which the tests took 304 s and ``signoff run``
       took 63 s for the benches (21 step runs with mismatch included) and
       8 s for the two planted faults.
   * - 10
     - The charge frozen when phi1e opens gives about 250 uV to 270 uV
       differential, and the amplify phase about 210 uV to 230 uV, near
       350 uV in all against the 300 uV stretch row. A phi2 ``.noise`` run
       alone would report a pass.
     - low (stretch row)
     - The noise figure is the power sum of the phi1-sampled and phi2
       noise, compared at one point with a transient-noise run. The first
       cut is Cs = Cf = 0.55 pF (the architecture, sections 2.4 and 3.2).
     - Noise bench (written, run in CI): the power sum of the phi1-sampled
       and phi2 noise gave 372.9 uV, 400.5 uV and 350.1 uV (the sampled
       part 163.8 uV, 179.8 uV and 148.8 uV) in a trial on the working tree
       of 2026-12-21, and signoff's run gave the same 400.5 uV at ss_hot,
       so the row is missed. The summing code is tested
       against kT/C of one capacitor. ngspice has noise in transient only
       from independent sources, so the method is compared with a
       transient-noise run of ``cds_amp`` on a white source on vres
       (written, run in CI): 1164.9 uV against 1125.3 uV, with the sampled
       charge 53% of the power (*cds_amp schematic figures*, section 1.1).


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


3 Second round
==============

After the first sizing was committed, the architecture was examined again in
three ways: a set of cases filed from a second reading of the architecture, a
schematic run of the committed sizing with ideal references at three corners,
and an independent reading of the changed sections. Every finding was
confirmed by calculation or in simulation, and the architecture now carries each
fix. Cases 1 to 3 of the second reading are the same faults as findings 11,
12 and 13.

The findings of the second round are listed below in the form of section 1,
numbered on from the first round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The ac, loop, cmloop and bigstep benches joined sub-cells that were
       extracted one by one, with ideal MIM models. The capacitance of the
       switches and the routing, tens of fF per node, never reached the
       ugf, gain, pm, cmfb_pm and settle_input_step rows. A crossover of
       105 MHz with 1.35 pF falls to 98 MHz with 0.1 pF more, below the
       100 MHz row, and the bench would still report a pass.
     - high
     - Every bench runs on the whole extracted block. Transient benches
       use ``cds_amp``, and small-signal benches use ``cds_amp_probe``, the
       same layout with the loops cut at pins (the architecture, sections
       3.2, 5.1 and 6.1).
     - Netlists of ``cds_amp`` and ``cds_amp_probe`` (written, rendered by
       ``make netlist``). Benches of the binding rows on the whole block
       (written, run in CI). They run on the schematic netlists until the
       block is drawn, so no figure carries the switch and routing
       capacitance yet. The first signoff run on the schematic gave a ugf
       of 140.9 MHz, 118.9 MHz and 164.6 MHz and a loop margin of 85.3 deg,
       86.3 deg and 84.7 deg. Layout of the whole block for DRC, LVS and
       extraction (not yet written).
   * - 12
     - The common-mode loop is open during the first phi1. The mismatch
       between source and sink currents (about 4 uA) flows through a
       43 kOhm output preset switch and leaves the outputs 160 mV from
       vocm. Cc stores that error, and each phi2 removes only about 20% of
       it.
     - high
     - The output-side preset switches are sized for an error of at most
       5 mV. The project adds its own row vocm_first, which allows at most
       20 mV at the end of the first phi2 after enable on 20 mismatch
       samples (the architecture, sections 2.2 and 3.2). In ``cds_sw`` these
       switches are lvt transmission gates sized by ``jiago size`` so that
       2% of the PMOS source current gives at most 5 mV at vocm at every
       corner and at the ss_cold crossing. The committed sizing gives
       3 x 3.72 um of nfet_01v8_lvt, with the PMOS twice as wide.
     - Switch sizing against the 5 mV bound at every corner and the
       ss_cold crossing (written, run by ``make size``). Row vocm_first on
       the step bench with 20 fixed-seed mismatch samples at tt, and row
       vocm_first_corners at the three corners with nominal devices
       (written, run in CI). In the first signoff run on the schematic
       both failed, with 22.0 mV to 338.7 mV over the samples and 52.2 mV,
       12.6 mV and 104.8 mV at the corners. The cause is finding 21.
   * - 13
     - Once the wake time is counted, a 10 uA CMFB pair needs about 98 ns
       to pull ``bp`` down. A 60 uA pair, which reaches 58 deg to 64 deg
       with no Ccm, would then cost less energy. The least-energy objective
       would choose it, and the Ccm-removed fault would pass.
     - high
     - The energy of a sample counts the wake time and the assist current.
       A wake assist at the same current density keeps the lean branch the
       cheaper choice, with Ccm load-bearing. The sizing and the cmloop
       bench give the margin with and without Ccm. The first sizing gave
       61.5 deg to 63 deg with Ccm and 10 deg to 11 deg without it in a
       schematic run (the architecture, sections 2.2 and 4.4).
     - Common-mode margin without Ccm printed by ``jiago size`` from the
       gm/ID equations and not simulated (written, run by ``make size``).
       It gives 11.9 deg at the committed sizing against 45 deg. cmloop
       bench and Ccm-removed planted fault (written, run in CI). In the
       first signoff run on the schematic the worst of the phases was
       59.8 deg, 61.1 deg and 59.1 deg with Ccm, and the planted fault was
       caught by spec:cmfb_pm/schematic with 8.6 deg to 10.0 deg without
       it.
   * - 14
     - The tail mirror carried 62% of its design current. MT is sized at a
       gm/ID of 10 but shared its gate with the sinks' diode at a gm/ID of
       12, and it sits at 0.25 V VDS against 0.74 V on that diode. A
       schematic run gave a tail current of 83 uA to 85 uA against
       135.5 uA and a unity-gain frequency of 82 MHz to 106 MHz against
       124 MHz to 155 MHz predicted. The 100 MHz row failed at tt and ss,
       and the slew rate was 0.61 times its prediction.
     - high
     - The tail has its own one-finger diode (mbt). Its drain is held at
       the tail's VDS by a replica of the input device (mr, gate on vcmi).
       ``jiago size`` solves the operating point from the bias network at
       every corner (the architecture, sections 2.1 and 4.3).
     - ``make check-prediction`` (written, run in CI). It runs an op, ac
       and transient bench of the ``cds_amp_probe`` schematic at tt, ss_hot
       and ff_cold. It compares gm and ro of m1, mt, m3, m5, m7, m9 and mca,
       the tail, source and sink currents, the unity-gain frequency with
       the gain-2 loading and the slew rate with the predictions, and it
       fails beyond 25%. On the sizing before the repair it failed, with a
       tail current of 84.5 uA against 135.5 uA and a unity-gain frequency
       of 94.5 MHz against 139.8 MHz at tt. On the committed sizing it
       passes at all three corners, and the largest error is 23.8% (ro of
       m9, mostly the narrow-width effect of its 2.5 um fingers against
       the 5 um fingers of the tables).
   * - 15
     - A wake assist that adds current into md moves ``bp``. M3 and M4
       copy md about 34 times, so they ask for far more current than the
       sinks can take. At 45 uA the outputs rise by about 0.5 V at ss, and
       the preset stores that level.
     - high
     - A switched diode in parallel with md runs at the same current
       density, so only the impedance of ``bp`` changes (the architecture,
       section 2.2). In ``fc_ota`` the diode mda is nine md fingers wide
       and is joined to ``bp`` through a transmission gate while the preset
       is asserted. A switched sink mwa, nine times the md current, is fed
       from the ibias mirror. ``vbcm`` has the same assist (mva beside
       mbcm, fed from mpva).
     - Wake of ``bp``, ``vbcm`` and ``cmc`` predicted by ``jiago size``
       and compared with a transient of ``cds_amp`` at tt, 67.4 ns
       predicted against 67.0 ns (written, run by ``make test``). Wake
       bench printing the output common mode at preset release (written,
       run in CI), which does not print ``bp``. In the first signoff run on
       the schematic the preset released 250.6 ns, 250.7 ns and 250.5 ns
       after the rise of en, with the output common mode 4.1 mV, 6.4 mV and
       3.4 mV from ``vocm``.
   * - 16
     - ``cmc`` could not reach ``vbcm`` before the preset opened. Its
       1.6 pF through a 43 kOhm switch gives 69 ns, and ``vbcm`` starts at
       vss. An error of ``cmc`` reaches the output common mode multiplied
       by (2 Cc + Ccm) / (2 Cc), about 16, so the outputs would rail in the
       first phi2.
     - high
     - The ``cmc`` preset switch is sized for a time constant under 10 ns,
       with a dummy for its charge injection, and ``vbcm`` gets the
       same-density assist. The wake bench prints ``cmc`` minus ``vbcm``
       and the output common mode at preset release (the architecture,
       section 2.2). In ``sc_cmfb`` the preset transmission gate is sized
       for that time constant on the whole ``cmc`` node at the ss_cold
       crossing, with a half-size dummy driven in antiphase.
     - Wake bench printing ``cmc`` minus ``vbcm`` at preset release
       (written, run in CI). In the first signoff run on the schematic the
       difference was 0.51 mV, 1.90 mV and 1.92 mV, and at tt ``cmc``
       stayed within 0.02 mV of ``vbcm`` through phi1. Rows vocm_first and
       vocm_first_corners (written, run in CI), which fail on the schematic
       because of finding 21.
   * - 17
     - With 1 TOhm from ``cmc`` to a fixed level, the common-mode loop was
       open at DC. The gain from ``cmc`` to the output common mode is about
       130, so an error of 0.4 mV used up the whole 50 mV saturation margin.
       The ac, loop, cmloop and mc benches would be read at a wrong
       operating point.
     - high
     - The bench DC paths follow the DC law of the switched network
       through controlled sources. Every static bench prints its output
       common mode and differential output and fails when either is more
       than 10 mV off (the architecture, section 3.2). The prediction bench
       connects ``cmc`` to a controlled source at ``vbcm`` plus the output
       common-mode error, and a servo filtered far below 1 Hz holds the
       differential output at zero through the OTA gates. A schematic trial
       showed that the 1 TOhm path named in the architecture is swamped at
       ``cmc`` by the leakage of the off switches (about 0.5 pA at tt), which
       left the output common mode 452 mV low. That bench therefore uses
       10 MOhm, whose pole with the 1.6 pF on ``cmc`` lies near 10 kHz, far
       below the common-mode crossover.
     - Output common mode and differential output printed and bounded by
       the prediction bench (written, run by ``make check-prediction``).
       A test in ``tests/test_check_prediction.py`` replaces the ``cmc``
       law with a fixed level at ``vbcm`` and shows that the check then
       fails the 10 mV bound (written, run by ``make test``). The same
       ``cmc`` path and bound in the ac, loop and cmloop benches, whose post
       gives no figure when either is more than 10 mV off (written, run in
       CI). In the first signoff run on the schematic the ac bench's output
       common mode was -3.8 mV, +0.16 mV and -7.7 mV from ``vocm``. The
       bound caught the tail-halved fault of finding 6.
   * - 18
     - phi1 shorts the outputs, so a 0.5 V input at gain 2 moves each
       output by 0.5 V (to 1.31 V and 0.31 V at ss/1.62 V). That is past
       the 0.35 V a side that the output stacks were sized for. Measured
       against its own end value, the clipped output looks settled.
     - high
     - Settling is measured against twice the settled value of the step
       bench. The output stacks are sized for 0.5 V a side at ss, or the
       row is declared out of reach after three attempts (the architecture,
       sections 3.1 and 3.2). The sizing now reports, per corner, the
       VDS over VDSAT of the output cascodes at 0.5 V a side. At ss_hot
       the committed sizing leaves -67 mV against the 50 mV margin, so the
       stacks are not sized for the bigstep swing. Three attempts to hold
       it are recorded in *cds_amp first sizing*, section 4. The bigstep
       bench has since measured the shortfall, which is finding 22.
     - Saturation room at 0.5 V a side reported by ``jiago size`` (written,
       run by ``make size``). Bigstep bench, judged against twice the
       step's settled value (written, run in CI). In the first signoff run
       on the schematic it gave no settling time at tt and ss_hot
       (finding 22).
       Clipped-output test of the settling measure, which raises NotSettled
       (written, run by ``make test``).
   * - 19
     - The preset is held by a latch, so a static phi1 state has two DC
       solutions. The preset can be closed, with a loop gain far below 1 and
       no crossover, or open.
     - medium
     - The output of the preset latch is cut in ``cds_amp_probe`` and set
       by a pin. Every static run states its preset state (the
       architecture, sections 2.2 and 3.2).
     - Separate pins for the latch output (xpreset) and the preset control
       (preset) in the ``cds_amp_probe`` netlist (written, rendered by
       ``make netlist``). The prediction bench drives preset low (open) and
       states it in its title and comments (written, run by
       ``make check-prediction``). The ac, loop and cmloop benches drive
       the preset pin low (open) and print it (written, run in CI), and
       ``tests/test_benches.py`` checks both in each deck (written, run by
       ``make test``).


4 Findings of the first transient trial
=======================================

Once every cell had a netlist, one transient of the whole ``cds_amp``
schematic was run at tt, ss_hot and ff_cold with a deck kept outside the
project. The bench held en low for 2 us, gave 300 ns of wake, one 50 ns
phi1 and a 250 ns phi2 with vres - vsig = 0.25 V, with 1 pF on each output.
The differential output settled at 0.4997 V (tt) and 0.4993 V (ss_hot and
ff_cold) against the ideal 0.5 V, and the preset released at the end of the
first phi1. The two faults below were found, and the second is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The wake assist of ``vbcm`` had its switch in the drain of mpva,
       which carries nine times the 20 uA of the ``vbcm`` diode. The switch
       dropped about 0.5 V, so the assisted ``vbcm`` sat 8.4 mV below its
       unassisted level and the preset stored that error on ``cmc``. The
       output common mode at the end of the first phi2 was 77 mV off at
       tt. A first repair ended the assists with phi1 itself, which pulsed
       them on between the fall of phi1 and that of the preset and pulled
       ``vbcm`` down to 0.34 V.
     - high
     - Every assist device is switched at its gate, so no switch carries
       its current. The assists run while the preset is closed and stop at
       the latched start of the first phi1, so ``bp`` and ``vbcm`` settle
       unassisted for the whole phi1 before the preset opens. The trial
       then gave ``cmc`` equal to ``vbcm`` within 0.1 mV at the release
       and the output common mode within 1.5 mV of ``vocm`` at the end of
       the first phi1 (tt).
     - Wake bench printing ``cmc`` - ``vbcm`` and the output common mode
       at preset release (written, run in CI). The figures of the first
       signoff run on the schematic are given under findings 15 and 16.
   * - 21
     - After the preset opens, ``cmc`` floats, and the common-mode loop
       moves it to the level that balances the sources and sinks. The
       output common mode moves by that offset times
       (2 Cc + 2 Cr + Ccm + Cg) / (2 Cc + 2 Cr), about 15 with the
       committed Cc and Ccm. The bias network leaves ``cmc`` 3.7 mV below
       ``vbcm`` at tt and 7.4 mV below at ff_cold, as ``jiago size``
       predicts, so the output common mode at the end of the first phi2
       was 51 mV low at tt and 102 mV low at ff_cold (14 mV high at
       ss_hot), against the 20 mV of the row vocm_first. Mismatch of the
       common-mode pair is multiplied the same way.

       The first signoff run on the schematic confirmed it. The step bench
       left the output common mode 52.2 mV, 12.6 mV and 104.8 mV from
       ``vocm`` at the end of the first phi2, and the 20 mismatch samples
       of vocm_first at tt gave 22.0 mV to 338.7 mV, all over 20 mV. In
       the wake bench of that run at tt, ``cmc`` stays within 0.02 mV of
       ``vbcm`` through phi1. After the release the output common mode
       falls to -52 mV while ``cmc`` - ``vbcm`` settles at -3.6 mV, which
       is the bias network's ``cmc`` offset multiplied by about 15.

       Those netlists wrote an array of m units as ``m=N`` alone. The
       kit's models scale each device's mismatch by 1/sqrt(W L mult), and
       ngspice's ``m`` copies one instance with one draw, so every array had
       the mismatch of a single unit. The netlists now write ``mult=N m=N``
       (netgen's setup drops ``mult``). A signoff run of 2026-12-21 on eight
       cores then gave 24.4 mV to 311.0 mV over the same 20 samples, so
       the one-unit devices of the loop (MCa, MCb and md) dominate, as
       suspected below.
     - high
     - Closed by the redrawn loop of section 6, where the figures of the
       new circuit are given. What follows is the record of the first loop.
       A ``vbcm`` made by a replica of the balanced
       common-mode loop, a smaller ratio of Ccm to Cc, or a larger
       common-mode pair that needs no Ccm would each reduce it. Each
       changes the architecture, section 2.2, so it is put to a design
       review before it is built.

       The error at the end of the first phi2 is the ``cmc`` offset that
       the common-mode loop needs, divided by the divider of finding 5. A
       larger pair lowers the divider loss. The first recorded attempts
       were two sizings with the CMFB pair at 30 uA (Ccm = 555 fF,
       21.7 deg predicted without Ccm) and at 60 uA (Ccm = 240 fF,
       32.8 deg predicted without Ccm) in place of 10 uA. Trial runs of the
       step, cmloop and op benches on the schematic at the three corners
       gave the figures below.

       - Output common mode at the end of the first phi2: 94.6 mV, 121.1 mV
         and 75.9 mV (30 uA), and 64.0 mV, 84.6 mV and 49.5 mV (60 uA).
       - Static output common mode of the cmloop bench: 11.7 mV to 21.1 mV
         off at every corner in both trials, so the bench gave no margin.
       - idd: 585 uA to 591 uA (30 uA) and 659 uA to 670 uA (60 uA).

       The bias network's ``cmc`` offset in the sizing grew in both trials.
       Both were worse than the committed 10 uA sizing at tt and ss_hot,
       drew more current and gave no common-mode margin, and neither is
       committed.

       The error at the end of the first phi2 is about the current that the
       loop must correct, divided by the common-mode crossover times the
       output capacitance, so only a faster common-mode loop lowers it
       within this architecture. The ``bp`` pole limits that loop. A
       candidate for review is to let the CMFB steer only a small part of
       the source current through devices of their own, so that ``bp``
       carries a fraction of the M3/M4 gate capacitance and its pole rises.
       It changes the architecture, section 2.2, and has not been tried. The
       spread over the mismatch samples points at the loop's smallest
       matched devices as well: MCa and MCb are 2.725 um by 0.5 um each, and
       md is one finger that M3 and M4 copy 41 times, so their offsets reach
       the output common mode multiplied by the same factor. Which of them
       dominates has not been simulated.

       The third recorded attempt is the 60-evaluation ``make refine`` of
       2026-12-21 (*cds_amp refinement*). It varied the pair current, Ccm,
       Cc and the stacks, and it trimmed the pair's tail by simulation so
       that the static common-mode error is centred over the corners. Eight
       of its points met 20 mV at all three corners with nominal devices
       (11.5 mV at best), but with common-mode margins of 26.9 deg to
       35.9 deg, under the 45 deg row. Of the points that kept 45 deg, the
       best gave 31.7 mV at its worst corner (evaluation 57). The mismatch
       samples were not run on any of them. By the estimate
       above, a sample whose correction current is 20 uA needs a
       common-mode crossover near 150 MHz for 20 mV, above the differential
       loop's own. The analysis and the three attempts show both rows out
       of reach, with the common-mode margin kept, within the architecture
       of section 2.2. They stay printed as unmet with their best figures
       until the architecture changes.
     - Rows vocm_first and vocm_first_corners on the step bench (written,
       run in CI). With the redrawn loop both are met on the schematic:
       0.10 mV to 3.01 mV over the 20 samples at tt, and 1.42 mV, 1.55 mV
       and 2.16 mV at the three corners.


5 Findings of the signoff benches
=================================

The first signoff run on the schematic and a trial of the static benches
before it found the two faults below. Finding 22 is still open.

Each static bench gives its DC paths as follows. ``cmc`` is tied through
10 MOhm to a source at ``vbcm`` plus the output common-mode error, as in the
prediction bench (finding 17). In the loop and cmloop benches each OTA input
is tied through a 1e12 H inductor to a servo level at ``vcmi``, plus or minus
a filtered high-gain servo on the differential output.

The findings are listed below in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The bigstep bench steps vres - vsig by 0.25 V and then by 0.5 V,
       and judges the second against twice the first's settled value. At
       0.5 V a side the output stacks lose gain. In the first signoff run on
       the schematic the 1.0 V output ended 0.11% short at tt and 0.59%
       short at ss_hot, outside the 0.1% band, and no settling time was
       given. At tt the output common mode, 52 mV low by finding 21, takes
       ``outn`` 52 mV nearer vss. ff_cold settled in 20.3 ns with a final
       error of 0.021% and a slew rate of 100.4 V/us.
     - medium
     - Still open. The three attempts to size the output stacks for 0.5 V
       a side are recorded in *cds_amp first sizing*, section 4. The
       committed densities leave -67 mV of room at ss_hot, and the other
       two fall short of the 20% margin on the loop phase margin. The
       60-evaluation ``make refine`` of 2026-12-21, which varied the stacks'
       gm/ID, the load length and the currents on ngspice runs, found no
       point that ends inside the 0.1% band at ss_hot. Its least final
       error there was 0.219% (evaluation 59), so the row stays printed as
       unmet with that figure (*cds_amp refinement*).
       With the redrawn common-mode loop of section 6 the output common
       mode no longer sits low in the first phi2. The bigstep bench then
       settled in 26.3 ns at tt and 20.7 ns at ff_cold, while ss_hot still
       ended 0.52% short, so the row stays unmet on the schematic.
       With the loop margin predicted without the closed-loop zero, two
       attempts that hold 0.5 V a side were simulated, with 0.184% and
       0.225% of final error at ss_hot, and two refinements of 60
       evaluations each with the guard for extraction found points inside
       the band only with the unity-gain frequency under its limit at
       ss_hot. The best settled in 68.8 ns with 98.3 MHz (*cds_amp
       refinement*, section 3). The row stays unmet.
     - Bigstep bench, row settle_input_step (written, run in CI), which
       fails on the schematic and is listed in ``signoff/pending``.
   * - 23
     - The architecture, section 3.2, gives the OTA inputs a 1 TOhm DC
       path. In a trial of the static benches on the schematic with that
       path, the leakage of the off switches lifted the OTA inputs to
       1.276 V at ff_cold, 276 mV above ``vcmi``, and left the output
       common mode 10.2 mV off.
     - low
     - The OTA inputs are tied to the servo level through the inductors
       described above, which carry the leakage with no DC drop. ``cmc``
       keeps its 10 MOhm path, since an inductor there let Newton iteration
       settle with both outputs at vss, 900 mV below ``vocm``.
     - Static checks of the loop and cmloop benches, which give no figure
       when the output common mode or the differential output is more than
       10 mV off (written, run in CI). In the first signoff run on the
       schematic both benches gave margins at every corner.


6 Third round: the common-mode loop redrawn
===========================================

Finding 21 left the first common-mode loop short of its own rows, so the
loop was redrawn and the change went through the same review. Two
intermediate fixes (a pair steering a fraction of the sources, and a direct
drive of a fraction with the rest on a fixed bias) were each put to one
reviewer who had no part in them, and an independent probe of the schematic
benches was added. The findings below are those of that round, in the
project's own terms. The architecture, section 2.2, now drives the whole
sources from ``cmc``, makes ``vbias`` with a PMOS diode at the sources'
density, and holds the balance charge with a preset that ties ``cmc`` to the
OTA outputs while the OTA inputs are held at ``vcmi``. Finding 31 was found
by the project's own runs of the new circuit.

Unless a row names another run, the figures below come from ``signoff sim
signoff/cds_amp.toml BENCH --schematic`` on the sizing of commit 87fe304
(2026-12-21), in the order tt, ss_hot and ff_cold, with nominal devices.
The predicted figures are those of ``jiago size`` for the same sizing
(``designs/cds_amp/predictions.toml``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With the loop closed, the circuit that drives ``cmc`` must supply the
       imbalance current delta between the sources and the sinks plus the
       tail, so ``cmc`` settles delta / G from its reference. A pair on a
       fraction f of the sources has G = f x 1.65 mS, and the preset state
       limits f to about 0.29. The systematic delta of 6.1 uA (tt) and
       12.2 uA (ff_cold) then gives 12.7 mV and 25 mV of output error with
       nominal devices, against the 20 mV of vocm_first.
     - high
     - The sources are driven directly from ``cmc`` (G of 3.6 mS to 4.5 mS
       in the sizing), the bias branches are sized for matching, and the
       sizing holds the systematic error plus three sigma of the kit's
       mismatch within 10 mV at every corner (``jiago/mismatch.py``). The
       committed sizing widens the tail's reference chain twice and feeds
       the ``vbias`` diode with ten copies of the reference. It predicts
       +0.3 mV, +1.1 mV and -0.3 mV of systematic error and 3.0 mV sigma.
     - The step bench gave 1.42 mV, 1.55 mV and 2.16 mV at the end of the
       first phi2 (vocm_first_corners), and 0.10 mV to 3.01 mV over the 20
       mismatch samples at tt (vocm_first), both in CI. The mc bench's 40
       samples held their static output common mode between -6.7 mV and
       +5.3 mV (sigma 2.64 mV), so every sample gives offset, CMRR and PSRR.
   * - 25
     - A wake assist of a lean bias diode must be switched off when ``cmc``
       freezes. That steps the fixed current (sigma 29 uA in a kit mismatch
       run, k = 4), which the frozen loop turns into an output error. With
       only the feed switched, the fixed part falls to 1 / (1 + k) and the
       outputs go to vss. The block has no time reference between en and
       phi1 that could end an assist earlier.
     - high
     - No fixed part and no assist. The whole sources sit on ``cmc``, which
       the OTA itself drives during the preset.
     - The netlist tests hold that ``cmc`` is the gate of M3 and M4. The
       wake bench prints ``cmc`` at the latch clear: 2.33 mV, 2.15 mV and
       2.33 mV from the level it holds at the end of the second slot.
   * - 26
     - With every phase low the OTA inputs float and Cf sits in series
       with them, so the output node falls from about 1.45 pF to 1.1 pF and
       the loop gain of the wake rises 1.32 times over the preset state.
     - medium
     - The OTA inputs are held at ``vcmi`` through the whole preset (finding
       28), so the wake is the preset state. Its margin is predicted by the
       sizing and measured by cmloop as the project's row cmfb_pm_preset.
     - cmloop in the preset state: 61.0 deg, 57.7 deg and 63.1 deg, against
       62.0 deg, 56.4 deg and 65.5 deg predicted. The project's row
       cmfb_pm_preset holds it to at least 45 deg in CI.
   * - 27
     - A common-mode cut at one gate misses the second common-mode path
       through Cf, the input common mode, the pair, the tail and the fold
       nodes. An independent probe that cut both OTA outputs gave 55.6 deg,
       56.6 deg and 55.2 deg in phi2 where the cut at the MCa gate gave
       60.5 deg, 62.6 deg and 59.5 deg on the first loop.
     - medium
     - cmloop measures every state at the ``cmc`` cut and at the OTA-output
       cut, and takes the lower. ``cds_amp_probe`` gains the output cut
       (youtp to outp, youtn to outn).
     - cmloop at both cuts. In phi2 the output cut reads about 2 deg under
       the ``cmc`` cut (81.87 deg against 83.76 deg at tt); in the preset
       and phi1 states the two agree within 0.1 deg. Post tests pick the
       lower cut and the worse clocked state in both orders, and a state
       with no figure gives no figure for its row.
   * - 28
     - The latch spans the wake, while the OTA inputs float and follow the
       outputs through Cf. At ss/85 C the outputs sit at the preset level
       (0.56 V), the inputs fall from 1.0 V to 0.77 V, the tail's VDS from
       0.245 V to 0.085 V and its current from 121 uA to 71 uA. The charge
       frozen at the latch clear is then wrong by about 50 uA / G, 24 mV to
       30 mV at the first phi2.
     - high
     - The OTA-side reset switches are driven by phi1e or the latch, so the
       inputs sit at ``vcmi`` through the wake.
     - The wake bench prints, at the latch clear, the OTA input common mode
       (0.56 mV, 0.47 mV and 0.37 mV from ``vcmi``) and the tail's VDS
       (0.253 V, 0.261 V and 0.248 V). ``tests/test_wake.py`` runs the wake
       at tt with the tail current saved and holds the input common mode
       within 20 mV of ``vcmi`` and the tail current within 10% of its
       settled value from 50 ns after en to the first phi1 (3.8 mV and 2.0%
       in its run).
   * - 29
     - Holding three sigma of delta / G within 10 mV needs bias diodes at
       their copies' density of 961 uA at f = 0.3, 346 uA at f = 0.5 and
       176 uA at f = 0.7, against 700 uA of supply.
     - high
     - f = 1, and the sizing chooses the width of the tail's reference chain
       and of the ``vbias`` feed with the least supply that keeps the
       static error within 10 mV, its currents counted in the budget.
     - The op bench gave 484.1 uA, 481.2 uA and 486.8 uA over the slot (the
       idd row), and the wake bench 534.4 uA, 531.5 uA and 538.5 uA with
       the amplifier settled, against 530 uA, 528 uA and 534 uA predicted.
   * - 30
     - In the preset the output node reaches ``cmc`` through the preset
       switches, which puts a pole inside a loop of unity sense ratio. With
       1 um lvt switches the pole sits near 195 MHz against a 235 MHz
       crossover, about 36 deg.
     - medium
     - The sizing picks the least preset switch that keeps the preset
       state's margin at its target at every corner, with the switch
       resistance in the predicted loop, and gives each switch a half-size
       dummy driven in antiphase. The committed sizing has 2 um lvt
       switches (764 ohm, 1362 ohm and 460 ohm predicted).
     - cmloop in the preset state, row cmfb_pm_preset (figures under
       finding 26).
   * - 31
     - The new OTA-side reset takes phi1e or the preset through a NOR. In
       the first run of the new netlist the NOR's minimum-size output drove
       the PMOS gates of both reset switches (50 um each) directly, so at
       ss_hot they opened several nanoseconds after phi1e fell, when phi1
       was already opening the input switches. Bottom-plate sampling was
       lost, and the step bench's differential output ended 2.23% above
       2 x (vres - vsig) at ss_hot (0.14% at tt).
     - medium
     - Two inverters of the phase drivers' size follow the NOR, and the
       phase switches are driven four inverters deep, so the reset opens
       first. The same run then gave 0.12%, 0.18% and 0.14%.
     - Step bench, whose gain error is printed at every corner (CI). The
       netlist tests hold the drive of the reset switches.
   * - 32
     - en high during the supply ramp or rising in phi1 leaves the preset
       clear; a high-impedance column slows settling; drawn ``sc_cmfb``
       couples lines into ``cmc``.
     - medium
     - Documents state each limit.
     - The pending list keeps the two vocm_first rows open.
