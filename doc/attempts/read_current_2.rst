.. ============================================================================
.. read_current_2.rst  macro read current on the drawn column, attempt 2
.. ============================================================================

==============================================
read_current attempt 2: straps where used
==============================================

1 Change
========

Each metal-3 strap now runs only from its lowest to its highest via stack
(pre_b over the precharge alone, vddp over the sense amplifier and
col_write alone, vdda over the array and the precharge), and over the array
pre and vbl move right into the room left by vddp and pre_b, 0.93 um from
their neighbours (commit a8345b6). The extracted wiring fell to 20.7 fF on
pre and 1.0 fF on pre_b. The same commit drives pre with a buf_16 and
we_en with a buf_8 and an inv_8.

2 Run
=====

``signoff sim signoff/microcache.toml read_current --corner tt`` on the
extracted column.

3 Result
========

The read current was 457.0 uA (72.5 uA from vdda, 384.5 uA from vddp),
still 107 uA over the limit. What remains over the schematic is the wiring
of nets inside col_write and sense_amp (pre between the vss and vbl straps
over col_write, set_b and rst_b along the sense-node tracks, the read-switch
gates, pd and pd_b, s and r), about 70 fF a column, which no strap change
removes. A further cut needs less gate and wire on the lines that switch in
every read, in particular the sense-node equalizer on pre (three lvt 2/0.5
devices, about 25 fF of gate a column).
