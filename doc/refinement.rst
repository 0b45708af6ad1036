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
was built from, written to 12 digits so that the devices rebuild exactly.
The refinement reads it back and rebuilds the design, and it refuses a file
whose devices do not follow from its choices. It varies the ten choices
below in scaled units, starting from the file's values. Each step of the
starting simplex is 0.25 of a scaled unit. Every value is clipped to its
bounds and rounded to its grid before the design is built.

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
   * - ``load_um``, length of the sinks
     - 0.5 to 2 um
     - 0.5 um
     - 0.05 um
   * - ``source_um``, length of the sources and the ``vbias`` diode
     - 0.25 to 2 um
     - 0.25 um
     - 0.05 um
   * - ``cascode_headroom_mv``, VDS of sources and sinks over their VDSAT
     - 30 to 150 mV
     - 20 mV
     - 1 mV
   * - ``ccm_ff``
     - 0 to 2000 fF
     - 200 fF
     - 10 fF
   * - ``cc_ff``
     - 25 to 200 fF
     - a factor of 2
     - 5 fF

Cf stays at the value that the noise row set in the first sizing, and the
width of the tail's reference chain and the ``vbias`` feed stay at the
first sizing's, which the static common-mode error set. The cascode length
stays at 0.5 um.

1.2 One evaluation
------------------

Each point goes through the sizer's own draft, grid snapping, ``vbias``
balance, preset switch and phase switch sizing (``jiago.refine.build``). The
seven signoff decks (``op``, ``ac``, ``loop``, ``cmloop``, ``step``,
``bigstep``, ``wake``) then run at the three corners: 21 runs in parallel,
one ngspice thread and one folder a run. Each deck holds the corner's model
files, included directly, and the schematic netlists. The corner's supply
goes last, as signoff puts it, since ngspice keeps the last ``.param`` of a
name. Each run starts with the kit's ngspice start-up settings
(``ngbehavior=hsa``), as signoff's runs do, and the posts of the signoff run
read the figures.

1.3 Objective and constraints
-----------------------------

The objective is the energy of one CDS sample at ss_hot. The wake bench
integrates the supply power from the rise of en to the end of the settled
first phi2: the bias wait, phi1, and phi2 up to the 0.1% point. It prints
this as ``wake.energy_pj``. A test holds the figure to the op bench's supply
current times the wake bench's on-time at 1.62 V, within 5%.

Each constraint is a relative shortfall against its target, 0 when met. The
targets carry the guard for extraction, 10% on the linear rows (the gain by
its linear ratio) and 5 deg on the phase margins:

- every binding row at every corner;
- the common-mode margin of the preset, phi1 and phi2 states, each at
  50 deg;
- the output common mode at the end of the first phi2 (the own row
  vocm_first) at 18.2 mV, with nominal devices; its 20 mismatch samples are
  left to signoff;
- the final error of the input step at 0.091% (the 0.1% band with the
  guard). The row gives no settling time while that error is outside the
  band, and this figure keeps the search informed there.

The penalised objective is the energy over 100 pJ, plus 10 times the sum of
the shortfalls, plus 1 for each figure that a run did not give. A point with
no design or no runs scores 1000.

The best point is the least-energy point that meets every constraint. The
20% design margin is a goal: between points of equal objective, the one with
the smaller shortfall against the 20% targets wins, and then the earlier
one. Every point that becomes the best prints each row's margin over its
limit at the worst corner. A point whose run failed, or that left any figure
out, is never the best. Only a point that meets every constraint is written
to ``sizing.toml`` and ``predictions.toml`` (re-predicted at the refined
sizes), and ``make refine`` then runs the prediction check on them. Where no
point meets every constraint, the least penalised complete point is reported
with its misses and the side-by-side table, nothing is written, and the
command exits with 3.


2 Result on the committed sizing
================================

.. include:: refine_table.rst

The table above comes from ``make refine`` on the committed sizing (the
first sizing with the redrawn common-mode loop, 2026-12-21, six cores).
None of the 60 evaluations met every constraint, so nothing was written,
the command exited with 3, and the committed sizing is still the first
sizing. The table sets the starting sizing beside the least penalised
complete evaluation, number 54. The same 60 points were first evaluated by
a run of the same commit on four cores, which took 24 minutes (23 s an
evaluation).

The input step's final error at ss_hot was short at every point, and the
points that came nearest its band gave up unity-gain frequency at ss_hot
for it. A second run of 60
evaluations started from the least penalised point of the first
(evaluation 53, its objective 6.44) on six cores, which took 20 minutes
(20 s an evaluation). It found no point that meets every constraint either.
Its least penalised point, evaluation 34, is given in section 3 with the
others.


3 The input step at 0.5 V a side
================================

The row settle_input_step moves each output 0.5 V from ``vocm``, to 1.31 V
and 0.31 V at ss_hot, and judges the final value against twice the settled
value of the 0.25 V step. The 0.1% band therefore asks that the loop gain at
0.5 V a side fall no further than about a third below its value at
0.25 V a side: at 60 dB and a feedback factor of 0.475 the step itself ends
about 0.2% short, and the larger step may end no more than 0.1% shorter.

The attempts below were simulated with every binding-row bench at the three
corners, each point built by ``jiago.refine.build`` from the choices shown
and run by ``jiago.refine.evaluate`` (2026-12-21). Room is the sizing's
predicted VDS over VDSAT of the worse output cascode at 0.5 V a side at
ss_hot. The figures are those of ss_hot, the corner that binds.

.. list-table::
   :header-rows: 1

   * - Point
     - Choices changed from the committed sizing
     - Room (mV)
     - Final error
     - Settling
     - UGF
     - Gain
   * - Committed sizing
     - none
     - -67
     - 0.514%
     - none
     - 118.3 MHz
     - 59.6 dB
   * - Attempt 1
     - cascode headroom 60 mV, sources at gm/ID 14, sinks at 18
     - 13
     - 0.184%
     - none
     - 114.4 MHz
     - 57.5 dB
   * - Attempt 2
     - as attempt 1, with 0.35 um sources and 175 uA of tail
     - 13
     - 0.225%
     - none
     - 126.5 MHz
     - 56.1 dB
   * - Attempt 3, first refinement, evaluation 54
     - tail 127.6 uA, branch ratio 1.215, cascodes at 14.9, sources at 14.4,
       sinks at 11.7, 0.6 um loads, 0.55 um sources, headroom 75 mV,
       Ccm 60 fF, Cc 35 fF
     - -9
     - 0.097%
     - 97.7 ns
     - 95.1 MHz
     - 60.1 dB
   * - Attempt 4, second refinement, evaluation 34
     - tail 121.5 uA, branch ratio 1.215, cascodes at 14.7, sources at 12.9,
       sinks at 13.3, 0.55 um loads, 0.6 um sources, headroom 77 mV,
       Ccm 60 fF, Cc 40 fF
     - not computed
     - 0.0965%
     - 68.8 ns
     - 98.3 MHz
     - 62.5 dB

The room at 0.5 V a side is not what binds. Attempts 1 and 2 hold the
output cascodes saturated there by their own prediction, yet their final
errors are 0.18% and 0.23%, because the higher gm/ID that buys the room
costs gain (57.5 dB and 56.1 dB). The points that end inside the band raise
the gain instead, with longer sources and sinks and less current (60 dB to
62.5 dB), and every such point in both refinements gave up unity-gain
frequency at ss_hot: the best reaches 98.3 MHz, under the 100 MHz limit
itself, and settles the input step in 68.8 ns, since its final value sits
just inside the band. Raising the tail of that family of points by 11%
(the second point of the second refinement) met the unity-gain frequency
and took the final error back out to 0.136%. Attempts 1 and 2 also drew
less current over the slot than predicted (334 uA to 367 uA against 459 uA
and 518 uA) and left the first-phi2 common mode off at ff_cold (35.9 mV and
43.0 mV), and so did attempt 3 (89.2 mV); the cause was not analysed.
Attempt 4 keeps it (9.9 mV at ff_cold).

The row is therefore unmet on the schematic. The four attempts and the two
refinements show the trade between the gain that the band needs and the
unity-gain frequency at ss_hot; they do not prove that no point of this
topology meets both, since each refinement moved only a few percent from
its start. The best figure is 68.8 ns with the UGF 1.7% under its own limit
(attempt 4), and the committed sizing keeps every other row.


4 Time
======

One evaluation builds the design and then runs the 21 bench runs. The times
below were taken on the working tree of 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Time
   * - One evaluation of the committed sizing (``jiago.refine.evaluate``
       with two workers, ``taskset -c 0,1``)
     - two
     - 44.5 s
   * - The same with eight workers, no ``taskset``, while one other job ran
     - eight
     - 17.0 s
   * - ``make refine``, 60 evaluations from the committed sizing
     - four
     - 24 minutes (23 s an evaluation)
   * - The second refinement, 60 evaluations
     - six
     - 20 minutes (20 s an evaluation)

No full refinement was run on two or on eight cores. At 44.5 s and 17.0 s
an evaluation, a full refinement would take about 45 minutes on two cores
and about 17 minutes on eight.


5 Misses
========

1. **No refined sizing.** Neither refinement found a point that meets every
   constraint, so no refined sizing, prediction check on it or fault run on
   it exists, and the committed sizing is the first sizing.
2. **The first-phi2 common mode with nominal devices only.** The search
   judges vocm_first at nominal devices. Its 20 mismatch samples would cost
   20 more transient runs an evaluation, so they are left to signoff.
3. **The slot's schedule is fixed.** The bias wait is the bench's 200 ns,
   so a faster wake is not rewarded, and a point whose wake draws little
   current during the wait is rewarded for it.
4. **A local search.** Nelder-Mead in ten dimensions with 60 evaluations
   moved each choice only a few percent from its start in both runs, and
   points whose bias network leaves the tables' model (attempt 1 drew
   334 uA over the slot against 459 uA predicted) are treated like any
   other.
5. **The starting simplex.** Each starting step goes up one quarter of a
   scaled unit. It goes down only where the start sits on its upper bound.
