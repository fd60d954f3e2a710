.. ============================================================================
.. read_current_1.rst  macro read current on the drawn column, attempt 1
.. ============================================================================

==============================================
read_current attempt 1: first drawn column
==============================================

1 Change
========

The schematic column read 340.4 uA at tt (58.5 uA from vdda, 281.9 uA from
vddp) with an estimated 1 fF of wire on each control line and 10 fF on each
bitline. The first drawn column (layout/column.tcl, commit aff1776) ran six
metal-3 straps (vss, pre, vbl, vddp, pre_b, vdda) over its whole 110 um
height, 0.3 um apart, and replaced the estimates with the extracted
netlist.

2 Run
=====

``signoff sim signoff/microcache.toml read_current --corner tt`` on the
extracted column.

3 Result
========

The read current was 518.4 uA (72.5 uA from vdda, 445.9 uA from vddp),
against at most 350 uA. The extracted wiring of one column carried 33.5 fF
on pre and 29.4 fF on pre_b, mostly to the straps beside them, 11 to 12 fF
on each of set_b and rst_b, 6 fF on sae and 8 fF on the read-switch gates.
Summed over the nets that switch once in every read, the added wiring
accounts for the 178 uA rise within a few percent (16 columns, 1.8 V,
50 MHz: 1.44 uA for each fF of a column).
