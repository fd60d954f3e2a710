.. ============================================================================
.. read_current_3.rst  macro read current on the drawn column, attempt 3
.. ============================================================================

==========================================================
read_current attempt 3: precharge beside col_write, narrow
==========================================================

1 Change
========

A run of the read_current bench with a sensing source in the supply of each
consumer (an edited copy of the bench's run on the extracted column of
attempt 2, 460.5 uA) put 68.6 uA in the pre buffer, 42.6 uA in the columns'
vdda, which feeds the pd and pd_b lines of the precharge and the cells, and
51.5 uA in the read-switch gates. This attempt cuts the lines that switch in every read:

- The precharge block sits between col_write and the array instead of above
  the array, so the pre strap no longer crosses the array (extracted wire on
  pre 20.7 to 15.4 fF a column). Layout only.
- The equalizer goes from 4/0.5 to 2/0.5, the precharge switches to VBL
  from 2/0.5 to 1/0.5 and the sense-node equalizer from 2/0.5 to 0.84/0.5,
  because the pair residue at ss_cold was 0.75 mV against 10 mV.
- The read-share buckets go from 0.9/0.8 to 0.5/0.8, because with the
  narrower switches VBL ended reads 31 mV low at ss_cold (0.6/0.8 gave 24 mV
  low at ss_cold and 15 mV high at ff_hot).

Two further cuts were tried on the schematic offset bench at fs_cold (same
40 samples) and not kept: the read-switch pfets and their inverter removed
(25.3 uA less on the extracted column, offset sigma 8.62 to 9.55 mV, and an
unmatched channel charge on every switch edge) and the sae capacitors
halved (offset sigma 8.62 to 11.03 mV).

2 Run
=====

``signoff sim signoff/microcache.toml read_current --corner tt`` on the
extracted column, then the same run with a sensing source per consumer.
The other rows were checked with single-bench runs on the extracted column:
macro at ss_cold, ff_hot, fs_cold, sf_hot and tt, access at ss_cold and
fs_cold, sa_offset at ss_cold and fs_cold, and an operating point of
vbl_ref alone.

3 Result
========

The read current was 428.7 uA (67.7 uA from vdda, 361.1 uA from vddp),
79 uA over the limit. The other rows held: VBL within 22.7 mV of VDD/2
after every restore phase (ss_cold), pair residue 6.95 mV (ss_cold), access
4.42 ns at ss_cold and 3.78 ns at fs_cold, offset sigma 10.2 mV at fs_cold
and 8.8 mV at ss_cold.

The split by consumer, in uA, against the allocation of the architecture's
supply budget (section 4.4):

.. list-table::
   :header-rows: 1

   * - Consumer
     - Measured
     - Allocation
   * - pre and pre_b buffers, precharge NOR and delay
     - 55.3
     - 20 for all precharge and equalizer lines
   * - Columns on vdda: pd and pd_b lines, cells
     - 36.6
     -
   * - wl_timing: sae 34.6, rs 17.7, rs_b 10.9, chain and replica 24.0
     - 87.2
     - 50 with the wordline enable
   * - Sense amplifiers: latch 55.4, s and r 23.9, their inverters 4.7
     - 84.0
     - 65
   * - Read-switch gates: rd_on 34.4, rd_off 17.0
     - 51.4
     - none
   * - Restore drivers
     - 36.0
     - 16
   * - vbl_ref
     - 30.9
     - 15
   * - Outputs q and their loads
     - 24.3
     - 40
   * - Predecoders, rows, wordline enable
     - 15.0
     - 20
   * - Input buffers, write drivers
     - 7.8
     - 30

4 Why the rest is out of reach
==============================

The limit needs 79 uA less. The largest consumers left are each held by
another limit of the specification or by the architecture:

- The read-switch gates (51.4 uA) are not in the budget at all. The
  architecture keeps the switches closed while the StrongARM integrates and
  opens them for the restore, so both gates switch in every read. Their
  6 um width is set by the offset at ss_cold, and the pfet half carries the
  charge balance of each edge; without it the offset sigma at fs_cold rose
  by 0.9 mV on the schematic, with 1.8 mV left on the extracted column.
- The sense amplifiers and the sae line (about 118 uA) are sized by the
  offset limit: halving the sae capacitors alone took the sigma at fs_cold
  from 8.62 to 11.03 mV on the schematic.
- The full-rail restore (36.0 uA), which the architecture requires so that
  equalization returns VDD/2 with no charge from the reference, swings one
  bitline of about 30 fF by half the supply in each column.
- vbl_ref (30.9 uA) draws 23.4 uA at rest at tt, 18.3 uA of it in the
  follower, biased at eight times the chain current so that VBL holds within
  30 mV after restores at 1.5 V (operating point of the block on the
  schematic).
- The precharge lines (91.9 uA with the pd lines) now leave 6.95 mV of pair
  residue at ss_cold against 10 mV, and VBL 22.7 mV against 30 mV.

Meeting 350 uA would need a change of the read scheme itself (a restore
that does not swing the bitlines to full rail, or read switches that do
not switch in every read), which the architecture rules out.
