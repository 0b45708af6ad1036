..
   ===========================================================================
   layout.rst
   Drawn cells of cds_amp
   ===========================================================================

=================
cds_amp layout
=================

Every drawn cell is made by its own gdstk generator from the committed
sizing, with the project's own SKY130 layer map, and no kit cell or PCell is
used. ``make layout`` writes ``build/gds/CELL.gds``; ``signoff run
signoff/cds_amp.toml`` checks each drawn cell in the kit's KLayout DRC deck
and Magic's full rules, matches it against its schematic in LVS with ports
and sizes, and extracts it with resistance and capacitance.


1 Cells
=======

The drawn cells and their sizes are listed below. The outlines of
``cds_sw`` and ``sc_cmfb`` are those of the generators' own record, and the
area of ``input_pair`` is signoff's ``input_pair.area_um2``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Size (um)
     - Area (um2)
   * - ``input_pair``
     - M1, M2 and the tail in a common centroid with dummies, P+ guard ring
     -
     - 294.6
   * - ``cds_sw``
     - Cs and Cf array (58.45 x 73.63 um) over the switch and logic block
       (109.49 x 22.74 um)
     - 109.49 x 101.97
     - 11164.7
   * - ``sc_cmfb``
     - Cc and Cr array (26.75 x 39.78 um) over the switch block
       (47.75 x 17.275 um)
     - 47.75 x 65.255
     - 3115.9

The switch and logic block of ``cds_sw`` sets its width, so about 25 um by
74 um on each side of the capacitor array is empty. The three cells take
14575 um2 of the 25,000 um2 stretch row, before the OTA is drawn.


2 Capacitor arrays
==================

Cs and Cf of both sides share one centroid: a 4 x 4 core in ABBA rows, each
row holding one unit of each of Cs+, Cs-, Cf+ and Cf-, inside a ring of 20
dummy units whose plates are tied to vss. The unit is the sizing's own
7.35 um square; the kit's MIM mismatch of about 2.8% over the square root
of the area gives about 0.2% for four such units, and larger units grow the
array faster than they improve the match. Top plates (capm, through via3 to
met4) carry the OTA inputs, bottom plates (met3) the driven nodes.

Every net has units on both sides of the array's axis, so its wiring must
cross the axis. Each pair of nets (xinn and xinp, csp and csn, outp and
outn) is therefore joined outside the dummy ring by two met3 bars of equal
length and vias that sit side by side between vss shields and differ in
height by one pitch. Everything else mirrors exactly. In the extraction of
the array alone, each net's coupling matches its partner's (csp to outn and
csn to outp 0.295 fF, xinn and xinp to vss 11.21 fF and 11.23 fF).

In ``sc_cmfb`` the Cc pair sits over the Cr pair, each pair mirrored about
the cell's axis and in its own dummy ring, which keeps the neighbours of the
2.35 um Cr units alike. Ccm is drawn only when the sizing holds one.


3 Transistor blocks
===================

The transistors are drawn from the rendered netlist in an NMOS row and a
PMOS row, with taps under the supply rails. Every device terminal is a pin
on its own met2 column, and every net takes one met3 track in the channel
between the rows, packed left edge first. Ports end as labelled met2
columns at the block's ends, in mirror-image pairs. The OTA inputs take a
track of their own with a cleared track beside it and vss columns on both
sides, because an earlier placement let phi1b couple 4.7 fF into xinp and
0.1 fF into xinn. After that change the phase nets couple less than 0.3 fF
into either input.


4 Checks
========

The figures below come from ``signoff run signoff/cds_amp.toml --only
drc,lvs,pex`` on two cores (2026-12-21), in a copy of the working tree that
became commit 345a905.

.. list-table::
   :header-rows: 1

   * - Check
     - ``cds_sw``
     - ``sc_cmfb``
   * - DRC (both decks)
     - no violation
     - no violation
   * - LVS
     - 58 devices and 23 ports match
     - 36 devices and 15 ports match
   * - PEX (rc)
     - 837.8 fF and 4276 resistors of wiring
     - 274.8 fF and 653 resistors of wiring

The three checks overlap in signoff; the whole run took 15.9 s.

``make check-guard-ring`` passes on all three cells: ``input_pair`` has its
P+ ring, and ``cds_sw`` and ``sc_cmfb`` declare none, since they sit inside
the outer ring of ``cds_amp``.
