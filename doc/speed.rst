..
   ===========================================================================
   speed.rst
   Time of jiago size on the cds_amp spec, before and after its speed-up
   ===========================================================================

=====================
jiago size speed
=====================

``jiago size specs/cds_amp.toml --topology folded_cascode`` sizes cds_amp
from the gm/ID tables of its three corners and of the ss_cold crossing.
This note gives where its time went at commit 4c1933f, what was changed,
what was held the same and the time before and after, measured once each.


1 Where the time went
=====================

The profile of one sizing at commit 4c1933f (section 6) spends its time in
two places. Loading the four tables takes 4.6 s of the profiled 26.5 s, 3.2 s
of it in zlib, which inflates every array of every ``CORNER.npz``. Nearly
all the rest is in scalar table look-ups, ``Tables.point``, ``gate`` and
``density``, called from the fixed-point solves of the bias network.

Those look-ups repeat. The counts of one sizing are below.

.. list-table::
   :header-rows: 1

   * - Look-up
     - Calls
     - Distinct calls
   * - ``Tables.point``
     - 43,488
     - 2,940
   * - ``Tables.gate``
     - 73,350
     - 8,675
   * - ``Tables.density``
     - 29,030
     - 4,931

The bias diodes of two candidates that differ only in the amplifier are the
same, and the search solves the same network again for each preset switch
width and each Ccm it tries.


2 Look-ups
==========

Each ``Tables`` keeps every point, gate voltage and current density it has
given, by its arguments and their types, since a numpy scalar asked for
gives numpy scalars back. A point is also kept by the sign of a zero VSB,
which it holds as asked. A record starts again when it reaches 50,000
entries, so that a long refinement stays bounded.

What is computed for a new look-up is the same interpolation, in the same
order. Each swept slice is kept once as lists of floats. ``np.interp`` on the
falling gm/ID branch and on the log of the current is replaced by
``_interpolate``, which takes numpy's steps on the lists: the same
neighbours, the same slope and the same fallbacks, so the same bits. The log
of the density asked for is still taken with ``np.log``, because
``math.log`` differs from it in the last bit for 10 of 200,000 random
densities on this machine.

There is no vectorised look-up. The look-ups come from fixed-point
iterations, each point depending on the one before, and the tail search
stops at the first candidate that meets its rows, so no batch of independent
points is asked at once. What recurs is the same point, so it is kept.


3 Bias network and search
=========================

``operating_point`` keeps each solved network for its table, by corner,
common modes and the 18 devices that the solution depends on, and hands out
copies of its records. 471 of the 831 solves of one sizing are distinct.
Within a solve, the reference diode, the four diodes it feeds and the tail
replica are kept by the devices and voltages they depend on, since they
recur across candidates.

The tail search reads the bias, the gain, the differential loop, the
settling and the supply current of each candidate, and nothing else.
``figures(..., loop_only=True)`` gives those alone and leaves out the
common-mode states, the mismatch, the wake, the noise and the leakage. With
the look-ups already kept, that cut the instructions of the sizing, its
table loading left out, by a quarter, from 4.17 to 3.16 billion (valgrind's
cachegrind). The designs of the tail search have no preset switches yet, so
of the parts left out only the leakage makes look-ups there, each device at
VGS 0, VSB 0 and the top of the VDS grid. For the cds_amp spec and the 21
size cases the outcome is the same (section 5).

The loop functions of ``figures`` write their poles out in place and take
the dominant pole once, with the same expressions.


4 Tables on disk
================

``make tables`` and ``make crossings`` still write ``CORNER.npz``, which
stays the table of record. ``tables.save`` now also writes
``CORNER.arrays/`` beside it: the members of the archive as plain ``.npy``
files and ``index.json``, which holds the archive's size and modification
time and the CRC and size of each member as the archive lists them. The
copy of tt takes 99 MB; its archive takes 83 MB.

``tables.load`` maps the copy's arrays into memory when its index matches the
archive and each file has its listed size. Otherwise it writes the copy
again from the archive first, which takes about 1.4 s for tt, once for a
table swept before this change. A copy that still cannot be read is written
again once. A damaged archive is a ``TableError`` as before, and a copy that
cannot be written is a ``TableError`` that names ``make tables`` (``make
crossings`` for ss_cold). A table given through a link is read through the
copy beside the file that the link names. Loading the four tables takes
under 0.1 s.


5 Checks
========

``sizing.toml`` and ``predictions.toml`` are identical, byte for byte, to
those of commit 4c1933f, and so is the printed report. Each of the 21
``tests/cases/size_*.toml`` specs gives the same exit code, output, errors
and files as at that commit.

``tests/test_lookup.py`` holds the kept look-ups to the plain interpolation
that they replaced (numpy slices, ``np.interp``, nothing kept), to the last
bit and of the same types, on a grid of lengths, VDS, VSB and biases at and
between grid points and at its ends, and ``_interpolate`` to ``np.interp``
on rising curves with flat runs. ``tests/test_tables.py`` holds the copy to
the archive, and checks that a missing, older, truncated or garbled copy is
written again, that a copy that cannot be written names ``make tables`` and
that a linked table is read through the copy beside its archive. No test
asserts a time.


6 Measurements
==============

Both runs were made on one machine, with 8 virtual cores of an Intel Xeon
at 2.00 GHz, Python 3.11.7 and numpy 2.4.6, on core 7, on 2026-12-21 at
10:21 UTC. Each is one run, after one untimed run that brought the tables
into the page cache. The command was the one below, in an export of commit
4c1933f for the time before and in the tree of this change for the time
after.

``/usr/bin/time taskset -c 7 build/venv/bin/python -m jiago.cli size
specs/cds_amp.toml --topology folded_cascode --out DIR``

The times are below.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (s)
     - User (s)
     - System (s)
   * - Before, commit 4c1933f
     - 16.22
     - 15.33
     - 0.83
   * - After
     - 3.37
     - 3.21
     - 0.13

In that run the goal of 3 s was not reached. Importing ``jiago.cli`` took
about 1.3 s (``python -X importtime``), 0.9 s of it in ``jiago.plots``,
which brings in ``matplotlib.pyplot`` for the ``plot-gmid`` command alone.
The tables load in under 0.1 s and the sizing takes 1.4 to 1.8 s. The
command now imports ``jiago.plots`` only for ``plot-gmid``. One run after
that change, with ``time taskset -c 6`` at 10:40 UTC the same day and the
same output byte for byte, took 2.49 s wall (2.37 s user). Times on this
shared machine vary by about a third from run to run.

The profiles were taken with ``python -m cProfile -o FILE`` in front of the
same command, once each, on the same core and date. Their top lines by own
time are below, before the change, of 26.52 s and 12,315,562 calls under
the profiler.

.. list-table::
   :header-rows: 1

   * - Function
     - Calls
     - Own (s)
     - With callees (s)
   * - ``zlib.Decompress.decompress``
     - 1,728
     - 3.24
     - 3.24
   * - ``lookup.py:63(_at_vgs)``
     - 139,363
     - 3.24
     - 4.16
   * - ``lookup.py:114(point)``
     - 43,488
     - 2.00
     - 10.32
   * - ``lookup.py:51(_bracket)``
     - 488,902
     - 1.23
     - 1.58
   * - ``lookup.py:176(_slices)``
     - 326,544
     - 1.11
     - 2.30
   * - ``lookup.py:208(_vgs_at_density)``
     - 212,640
     - 1.09
     - 2.78
   * - ``_function_base_impl.py:1538(interp)``
     - 225,750
     - 0.70
     - 1.78
   * - ``lookup.py:219(_vgs_at_gm_id)``
     - 13,110
     - 0.69
     - 2.88

After the change, of 5.87 s and 3,268,155 calls under the profiler, the top
lines are below. ``inspect.cleandoc`` and ``compile`` belong to the import
of matplotlib.

.. list-table::
   :header-rows: 1

   * - Function
     - Calls
     - Own (s)
     - With callees (s)
   * - ``lookup.py:169(_figures)``
     - 2,937
     - 0.28
     - 0.82
   * - ``figures.py:94(open_loop)``
     - 100,455
     - 0.26
     - 0.26
   * - ``inspect.cleandoc``
     - 8,112
     - 0.22
     - 0.35
   * - ``figures.py:20(_crossover)``
     - 1,764
     - 0.20
     - 0.60
   * - ``lookup.py:54(_bracket)``
     - 54,657
     - 0.17
     - 0.22
   * - ``lookup.py:75(_blend)``
     - 96,753
     - 0.15
     - 0.21
   * - ``builtins.compile``
     - 343
     - 0.13
     - 0.13
   * - ``lookup.py:209(_slices)``
     - 16,543
     - 0.13
     - 0.42
