..
   ===========================================================================
   refinement.rst
   Refinement of the cds_amp sizing on ngspice runs
   ===========================================================================

=====================
cds_amp refinement
=====================

``jiago refine specs/cds_amp.toml --topology folded_cascode`` (``make
refine``) improves the committed sizing with scipy's Nelder-Mead, calling
ngspice on the signoff bench decks of the binding rows. This note gives the
method, the result of the full refinement on the first sizing and its cost.


1 Method
========

1.1 Free variables
------------------

The committed ``sizing.toml`` holds a ``[choices]`` table: what the design
was built from. The refinement reads it back and rebuilds the design, and it
refuses a file whose devices do not follow from its choices. It varies the
ten choices below in scaled units, starting from the file's values. Each
step of the starting simplex is 0.25 of a scaled unit. Every value is
clipped to its bounds and rounded to its grid before the design is built.

.. list-table::
   :header-rows: 1

   * - Choice
     - Bounds
     - Scaled unit
     - Grid
   * - ``tail_ua``, tail current
     - 60 to 260 uA
     - a factor of 1.5
     - 0.1 uA
   * - ``branch_ratio``, source over tail current
     - 1.2 to 1.8 (1.2 keeps the folding node up in a full slew)
     - 0.5
     - 0.005
   * - ``cascode_gm_id``, ``source_gm_id``, ``sink_gm_id``
     - 8 to 20, 6 to 18, 6 to 20 per V
     - 4 per V
     - 0.1 per V
   * - ``load_um``, length of sources and sinks
     - 0.5 to 2 um
     - 0.5 um
     - 0.05 um
   * - ``cmfb_pair_ua``, common-mode pair current
     - 5 to 60 uA
     - a factor of 2
     - 0.1 uA
   * - ``ccm_ff``
     - 100 to 3000 fF
     - a factor of 2
     - 10 fF
   * - ``cc_ff``
     - 25 to 200 fF
     - a factor of 2
     - 5 fF
   * - ``wake_ratio``, assist over ``md``
     - 2 to 20
     - 4
     - 0.5

Cf stays at the value that the noise row set in the first sizing. The
cascode length stays at 0.5 um.

1.2 One evaluation
------------------

Each point goes through the sizer's own draft, grid snapping, common-mode
balance and switch sizing (``jiago.refine.build``). The bias model balances
the common-mode pair at ss_hot only. A small error there moves the output
common mode by tens of mV once the loop runs, by the factor of finding 21 of
the design review. So the tail of the pair, ``mct``, is then trimmed on
simulation: the ``ac`` bench runs at the three corners at the current trim
and at 1.05 times it. The trim then takes one linear step along that slope
to where the middle of the static output common-mode errors over the
corners is zero. Where a run gives no figure, the trim stays.

In the ``make refine`` run of section 2, the first evaluation trimmed the
committed sizing by 1.0287. The static errors moved from -7.7 mV, -3.8 mV and
+0.2 mV (ff_cold, tt, ss_hot) to -4.4 mV, -0.04 mV and +4.5 mV. The output
common mode at the end of the first phi2 moved from 104.8 mV, 52.2 mV and
12.6 mV to 59.3 mV, 0.4 mV and 72.8 mV.

The seven signoff decks (``op``, ``ac``, ``loop``, ``cmloop``, ``step``,
``bigstep``, ``wake``) then run at the three corners: 21 runs in parallel,
one ngspice thread and one folder a run. Each deck holds the corner's model
files, included directly, and the schematic netlists. The corner's supply
goes last, as signoff puts it, since ngspice keeps the last ``.param`` of a
name. Each run starts with the kit's ngspice start-up settings
(``ngbehavior=hsa``), as signoff's runs do, and the posts of the signoff run
read the figures. For the committed sizing, the ac deck at ss_hot was
compared with signoff's own run, and it was the only deck compared. With the
kit's settings it gave signoff's 59.6187 dB and 118.924 MHz. Without them it
gave 59.887 dB and 118.96 MHz.

1.3 Objective and constraints
-----------------------------

The objective is the energy of one CDS sample at ss_hot. The wake bench
integrates the supply power from the rise of en to the end of the settled
first phi2: the bias wait with its wake assists, phi1, and phi2 up to the
0.1% point. It prints this as ``wake.energy_pj``. A test holds the figure
to the op bench's supply current times the wake bench's on-time at 1.62 V,
within 5%.

Each constraint is a relative shortfall against its target, 0 when met:

- every binding row at every corner, with the 20% design margin (the gain by
  the linear ratio);
- the common-mode margin in phi1 and in phi2, each at 54 deg;
- the output common mode at the end of the first phi2 (the own row
  vocm_first) at 16.7 mV, with nominal devices; its 20 mismatch samples are
  left to signoff;
- the final error of the input step at 0.083% (the 0.1% band with the
  margin). The row gives no settling time while that error is outside the
  band, and this figure keeps the search informed there.

The penalised objective is the energy over 100 pJ, plus 10 times the sum of
the shortfalls, plus 1 for each figure that a run did not give. A point with
no design or no runs scores 1000.

The best point is the least-energy point that meets every constraint, and
where there is none, the least penalised one. A point whose run failed, or
that left any figure out, is never the best. Of equal objectives the earlier
point wins. When no point gives every figure, nothing is written and the
command exits with 3. Otherwise the best point is written to ``sizing.toml``
and ``predictions.toml`` (re-predicted at the refined sizes), and ``make
refine`` runs the prediction check on them. The predicted common-mode margin
without Ccm is printed for every point that becomes the best, but it
constrains nothing.


2 Result on the first sizing
============================

.. include:: refine_table.rst

The table above comes from ``make refine`` on the committed first sizing
(2026-12-21, eight cores, 12.7 minutes). None of the 60 evaluations gave
every figure, so nothing was written, the command exited with 3, and the
committed sizing is still the first sizing. The table sets the starting
sizing beside the least penalised evaluation, number 52.

- **The input step.** Every evaluation left the input step at ss_hot without
  a settling time. Its final error there ran from 0.219% (evaluation 59) to
  1.42%, against the 0.1% band, so no point could be the best (finding 22 of
  the design review).
- **The first-phi2 common mode against the common-mode margin.** The search
  found how to trade one for the other: less pair current, less Ccm and more
  Cc. Eight evaluations met vocm_first's 20 mV at all three corners with
  nominal devices, the best with 11.5 mV (evaluation 59). Their common-mode
  margins were 26.9 deg to 35.9 deg, against the 45 deg limit. Of the points
  that kept 45 deg, the least worst-corner error was 31.7 mV
  (evaluation 57). This is the trade that finding 21 predicts, since the
  error falls only as the common-mode crossover rises.
- **Energy.** The energies ran from 148 pJ to 251 pJ. Evaluation 52 drew
  435 uA at ss_hot, 18% less than the starting sizing's 528 uA, at about the
  same UGF x C_load / I (271 against 268 MHz pF / mA). It gave up margins
  for that: its UGF at ss_hot is 99.1 MHz, under the limit, and its
  common-mode margin is 30.8 deg.
- **Margin without Ccm.** No point became the best, so none printed it.
  The first sizing predicts 11.9 deg to 12.4 deg without Ccm.
- **The two faults.** Both faults were run on the committed first sizing only,
  since no refined sizing was written. They are run by ``signoff run`` in CI
  (*cds_amp schematic figures*).


3 Time
======

One evaluation builds the design, runs the two trim batches (three static
runs each) and then the 21 bench runs. The times below were taken on two
cores with ``taskset -c 0,1`` on the working tree of 2026-12-21.

- The three-evaluation test of CI (``tests/test_refine.py``) took 161 s at
  commit 6e3ac1a, before the runs took the kit's start-up settings. That
  holds the run of the starting sizing (38 s), three evaluations of 36 s to
  43 s each, and the rebuild of the start.
- At about 40 s an evaluation, a full refinement on two cores would take
  about 40 minutes. It was not run on two cores. The run above used eight
  cores and took 12.7 minutes.


4 Misses
========

1. **No refined sizing.** The refinement found no point that gives every
   figure, so the refined sizing, its prediction check and the re-run of
   the two faults on it do not exist yet. Both rows that block it are out of
   reach within this architecture and sizing space, and they are printed as
   unmet (findings 21 and 22 of the design review).
2. **The first-phi2 common mode with nominal devices only.** The search
   judges vocm_first at nominal devices. Its 20 mismatch samples would cost
   20 more transient runs an evaluation, so they are left to signoff.
3. **The slot's schedule is fixed.** The bias wait is the bench's 200 ns,
   so a faster wake is not rewarded. The wake-assist ratio changes only the
   current drawn in that wait, and the release errors of the wake bench are
   not constraints.
4. **A rough landscape.** The choices are rounded to their grids, and the
   bias model goes wrong for some combinations of gm/ID. In a trial
   evaluation on the working tree (tail 170 uA, cascodes at 14, sources at
   14 and sinks at 16 per V, 0.75 um loads), the supply drew 313 uA at tt
   where the design asks for at least 425 uA for the sources alone.
   Nelder-Mead treats such a point like any other, and in 60 evaluations
   it moved little: each choice stayed within 8% (the wake-assist ratio) to
   37% (Ccm) of its bounded range.
5. **The starting simplex.** Each starting step goes up one quarter of a
   scaled unit. It goes down only where the start sits on its upper bound.
