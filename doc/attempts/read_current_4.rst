.. ============================================================================
.. read_current_4.rst  macro read current, first way of the read scheme
.. ============================================================================

=========================================================
read_current attempt 4: StrongARM gates on the bitlines
=========================================================

1 Change
========

The first way of the architecture's read scheme (Operation), on edited
copies of the extracted column. The StrongARM's inputs sit on bl and blb,
with the wiring capacitance of the former sense nodes kept on the
bitlines. The read switches, the sense-node equalizer and the rd_on and
rd_off gate logic are removed. The restore drivers lose their rs and rs_b
series devices and are enabled by the decision alone. Their hold after sae
falls comes from a slow rising edge on s_b and r_b (inverter pull-ups from
0.84/0.15 to 0.42/0.35), which gate the restore pull-ups directly and the
pull-downs through two new inverters (pfet 0.84/0.15, nfet 0.42/0.15, 1 fF
of estimated wiring each, because the layout was not redrawn). The rs and
rs_b generation in wl_timing is removed and its outputs are tied off
through 1 kohm, unloaded. Five forms were run:

- A, the change above alone, with the write buckets and the StrongARM's
  sizes as they are (input pair 10/0.3, sae capacitors 2/0.5);
- B, A without the write buckets and their switches, with the input pair
  halved to 5/0.3 and the sae capacitors to 1/0.5, spending the offset
  margin that A showed;
- C, B with reset pfets of 0.42/0.15 on the StrongARM's inner nodes,
  gated by sae;
- D, B with the input pair at 10/0.3 and at 7.5/0.3;
- E, B with the sae capacitors back at 2/0.5, and the input pair at 5/0.3
  and at 3.5/0.3.

The script ``doc/attempts/read_current_4_edit.py`` writes the edited
netlist of a run folder (form A with ``--hold-length 0.35``, B with
``--no-write-bucket --pair-width 5 --sae-cap-width 1`` added, E with
``--no-write-bucket --pair-width 5``), and
``doc/attempts/read_current_4_split.py`` puts the sensing sources of the
current split into a read_current folder.

2 Run
=====

Edited copies of the run folders of the whole run of commit 88c5125
(extracted column, the same decks, seeds and corner headers), each run with
ngspice alone and judged by ``measure.macro_check`` or, for the offset, the
sigma of the 40 printed samples. The whole run's own outputs, read again by
the same measurements, gave its figures before any edited figure was
taken. The current split used a
zero-volt source in the supply of each consumer.

3 Figure
========

The figures of forms A and B are given beside the present scheme in the
following table.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Present
     - A
     - B
   * - read_current, tt
     - 428.8 uA
     - 367.8 uA
     - 323.0 uA
   * - macro, ss_cold: errors, VBL, residue
     - 0, 25.4 mV, 2.11 mV
     - 0, 37.1 mV, 6.98 mV
     - 0, 3.86 mV, 2.44 mV
   * - macro, ff_hot
     - 0, 20.6 mV, 0.19 mV
     - 0, 25.6 mV, 0.56 mV
     - 0, 13.4 mV, 0.49 mV
   * - macro, fs_cold
     - 0, 25.1 mV, 1.40 mV
     - not run
     - 0, 5.17 mV, 1.90 mV
   * - macro, sf_hot
     - 0, 14.0 mV, 0.26 mV
     - not run
     - 0, 10.2 mV, 0.33 mV
   * - sa_offset sigma of 40, fs_cold
     - 10.22 mV
     - 4.47 mV
     - 5.77 mV
   * - sa_offset sigma of 40, ss_cold
     - 8.85 mV
     - 4.49 mV
     - 5.96 mV
   * - standby, ff_hot
     - 41.75 uA
     - 41.16 uA
     - 39.54 uA
   * - access, ss_cold
     - 4.759 ns
     - 5.024 ns
     - 5.187 ns
   * - sae to decision, ss_cold
     - 0.962 ns
     - 1.235 ns
     - 1.158 ns

Every macro run gave one sae pulse a read. VBL at the end of the restore
phases after writes and after reads, signed, was -25.2 and -23.2 mV at
ss_cold on the present scheme, -37.1 and -14.7 mV in A and -3.8 and
-1.1 mV in B; at ff_hot -18.7 and +8.7 mV, -25.6 and +15.4 mV, and +6.4
and +13.2 mV.

The current split of A and B at tt, in uA, is given in the following table.
The present scheme's split is that of read_current attempt 3, whose groups
differ slightly.

.. list-table::
   :header-rows: 1

   * - Consumer
     - A
     - B
   * - sense amplifiers with their reset pfets, s and r, output
     - 119.0
     - 100.0
   * - restore drivers and hold inverters
     - 57.9
     - 49.3
   * - pd and pd_b drivers in the columns
     - 36.2
     - 35.9
   * - pre and pre_b line drivers
     - 45.7
     - 41.2
   * - sae driver and its stages
     - 36.3
     - 29.9
   * - vbl_ref
     - 31.9
     - 25.8
   * - write data inverter
     - 1.6
     - 1.6

Access at ss_cold in the forms that vary the StrongARM is given in the
following table (transistor access run, ss_cold, 1.5 V).

.. list-table::
   :header-rows: 1

   * - Form
     - Input pair
     - sae capacitors
     - Access
     - sae to decision
   * - A
     - 10/0.3
     - 2/0.5
     - 5.024 ns
     - 1.235 ns
   * - B
     - 5/0.3
     - 1/0.5
     - 5.187 ns
     - 1.158 ns
   * - C, B with inner-node reset
     - 5/0.3
     - 1/0.5
     - 5.980 ns
     - 1.615 ns
   * - D
     - 10/0.3
     - 1/0.5
     - 5.742 ns
     - 1.445 ns
   * - D
     - 7.5/0.3
     - 1/0.5
     - 5.248 ns
     - 1.186 ns
   * - E
     - 5/0.3
     - 2/0.5
     - 4.441 ns
     - 0.838 ns
   * - E
     - 3.5/0.3
     - 2/0.5
     - 4.637 ns
     - 0.936 ns

Form C drew 327.0 uA at tt. Form E with the 5/0.3 pair drew 330.7 uA at
tt (62.1 uA from vdda, 268.6 uA from vddp), its offset sigma over the 40
samples was 5.92 mV at fs_cold and 5.90 mV at ss_cold, and its macro runs
gave no bit error and one sae pulse a read at every corner. VBL ended the
restore phases within 4.39, 13.2, 5.84, 9.69 and 4.07 mV of half supply at
ss_cold, ff_hot, fs_cold, sf_hot and tt, with pair residues of 2.64, 0.49,
2.08, 0.33 and 0.06 mV, and standby at ff_hot was 39.6 uA. The other forms' current, offset and macro runs were not
made.

4 Analysis
==========

The first way meets the read current on the extracted wiring. The
read-switch gates (51.4 uA) and the rs and rs_b lines (28.6 uA) are gone,
while the restore now also swings the input gates (49.3 uA in B against
36.0 uA). The sense amplifiers' group read 119.0 uA in A and 100.0 uA in
B, against 84.0 uA in attempt 3's grouping and 104.4 uA in that of attempt
5, so that group is not compared one to one. Form A failed VBL at ss_cold
because the writes now swing the StrongARM's gates and wiring, and the
write buckets then sank too much; without them (B) VBL stayed within
13.4 mV of half supply at every corner run.

Access at ss_cold followed the sae capacitors more than the input pair:
halving them (B) cost 0.75 ns against E at the same pair. The likely cause,
not measured, is that their kick as sae rises lifts the common mode at the
StrongARM's gates. A larger pair slowed the read (D), and the
reset pfets of form C let the input pair pull both inner nodes down before
the latch turned on, as design notes section 7, item 6 found for the first
cut, and slowed the read by 0.8 ns; they are dropped. Form E with the
5/0.3 pair read 4.44 ns at ss_cold, 0.32 ns faster than the present
scheme, with 5.9 mV of offset sigma and 330.7 uA, 19 uA under the limit
and 11 uA over the 320 uA target.

Not run: the macro at 1.4 V in any form, access at the other corners, a
shrink of the read-share buckets, and the crossings. Form E is the one to
draw, and the read_current row stays open on signoff/pending until the
drawn column meets it in the whole run.
