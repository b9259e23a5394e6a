.. ----------------------------------------------------------------------------
.. layout_rules.rst  own measurement of LU.b and wide-line spacing
.. ----------------------------------------------------------------------------

=======================================
escmerge layout rules measured in-house
=======================================

1. Rules
========

Two of the PDK's rules are measured on the drawn GDS by the project's own
script, ``tools/check_layout_rules.py``, besides the PDK's DRC deck. It reads
one cell with klayout.db, flattens it and derives its layers as the deck does.
N+ is Activ outside pSD and the nSD block layer, and outside NWell. A substrate
tie is P+ Activ (Activ and pSD) outside NWell that holds a contact covered by
Metal1. A wide line is the part of a metal shape that survives shrinking and
regrowing by half the width in the table, so it is strictly wider than that
width. The rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Rule
     - Layers
     - Line wider than
     - Parallel run above
     - Figure
   * - LU.b
     - N+ to substrate tie
     -
     -
     - every part within 20 um
   * - M1.e
     - Metal1
     - 0.30 um
     - 1 um
     - space of at least 0.22 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - space of at least 0.24 um
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - space of at least 0.6 um
   * - TM2.bR
     - TopMetal2 outside the inductor layer
     - 5 um
     - 50 um
     - space of at least 5 um

The farthest distance of N+ from a tie is found by growing the ties with an
inscribed 256-point disk and halving the radius until every N+ area is
covered, to 5 nm. The closest space beside a wide line is reported up to twice
the rule value. The script prints one line per rule and layer with the count
of violations and the worst distance, and exits with 1 on a violation and with
2 when its input cannot be read (no file, no such cell, or no shape on any of
its layers).

``make layout-rules`` runs it on ``build/gds/cap_array.gds``, cell cap_array.

2. Differences from the PDK's deck
==================================

The drawn test cases of the pytest file were also run through the PDK's DRC
deck (``run_drc.py`` with the tables metal1, metaln, topmetal2 and latchup).
Both agree on every metal case just above and just below a limit. They differ
in two cases, where the project's script is the stricter one.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - PDK deck
     - Own script
   * - N+ area from 20 to 21 um beyond a tie
     - passes, because it flags only N+ areas that lie wholly beyond 20 um
     - LU.b, 21.00 um
   * - Two 0.5 um Metal2 lines 0.22 um apart over 5 um
     - passes, because its wide-line spacing check is shielded by the line
       that the wide region was derived from
     - M2.e, 0.22 um

3. Results
==========

The DAC array is not drawn in this tree yet, so ``make layout-rules`` fails
for want of its GDS. The pytest cases draw M1.e, M3.e, M2.f and TM2.bR with a
space just above and just below the limit, LU.b at 19 and 21 um, and the
unreadable inputs.
