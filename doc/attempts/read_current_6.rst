.. ============================================================================
.. read_current_6.rst  macro read current, first way drawn
.. ============================================================================

===============================================================
read_current attempt 6: the StrongARM on the bitlines, drawn
===============================================================

1 Change
========

The fifth form of the first way (doc/attempts/read_current_4.rst) drawn in
the column's layout and schematics. The read switches, their rd_on and rd_off
gates, the sense-node equalizer, the write buckets and the rs and rs_b series
devices of the restore drivers are gone from col_write, and the rs and rs_b
chain from wl_timing. The StrongARM's input pair (5/0.3) sits on bl and blb.
The restore drivers take s_b and r_b and, through two hold inverters, s_h
and r_h, so the decision turns them on and the slow rise of s_b and r_b
(0.42/0.35 pull-ups) holds them until the StrongARM has reset. col_write is
18.80 um tall instead of 31.00 um.

The near-offset bench found five faults on the drawn column before the
design settled (doc/design_notes.rst, section 12), and the sense amplifier
gained an lvt inner-node equalizer (0.42/0.35 on sae) and decision inverters
of 0.42/0.15 pfet and 1.0/0.15 nfet. The set_b and rst_b tracks, the hold
lines and the precharge wiring were moved so that the lines which switch
before the decision couple to both bitlines alike.

2 Run
=====

The whole run of ``.ci/run`` on a clean clone of commit df0d395 on
2026-12-27, extracted column, fixed seeds. The split by consumer comes from a
copy of that run's read_current folder with a zero-volt source in the supply
of each consumer, written by ``doc/attempts/read_current_6_split.py``, which
groups the column's devices by the net that their supply terminal feeds,
and run with ngspice alone.

3 Figure
========

read_current 324.3 uA at tt (65.2 uA vdda, 259.0 uA vddp), against at most
350 uA: met, and 104.5 uA below the 428.8 uA of the former scheme. The split
is given in the following table.

.. list-table::
   :header-rows: 1

   * - Consumer
     - Current
   * - sense amplifiers with their inner-node equalizers, s and r, output
     - 99.6 uA
   * - restore drivers, decision and hold inverters
     - 53.4 uA
   * - pd and pd_b drivers in the columns
     - 38.6 uA
   * - sae driver and its stages in wl_timing
     - 38.0 uA
   * - pre and pre_b line drivers
     - 27.6 uA
   * - vbl_ref
     - 26.4 uA
   * - write data inverters
     - 1.6 uA
   * - the rest (cells, decoder and wordlines, other buffers and wl_timing)
     - 39.1 uA

The rest is the total less the sensed branches. The run with sensors read
the same total, 324.26 uA, as the run without them.

The figures of the other rows that the scheme touches are given in the
following table, each the worst over the corners that its row names.

====================== ============ ============== ==================
Row                    Limit        Figure         Corner
====================== ============ ============== ==================
access_time            5 ns         4.37 ns        ss_cold
sense_resolution       1.0 ns       0.80 ns        fs_cold
sa_offset, sigma       12 mV        8.3 mV         ff_hot
vbl_restore            30 mV        13.4 mV        ss_cold
pair_residue           10 mV        3.62 mV        ss_cold
standby_current        50 uA        40.0 uA        ff_hot
near_offset_hold       10 mV        2.01 mV        fs_cold
near_offset_sign       0            0              ss_cold, fs_cold
====================== ============ ============== ==================

Every row of the macro was met at every corner, and both configurations
ended SIGNOFF PASS.
