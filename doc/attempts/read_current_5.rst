.. ============================================================================
.. read_current_5.rst  macro read current, second way of the read scheme
.. ============================================================================

============================================================
read_current attempt 5: read switches opened by the decision
============================================================

1 Change
========

The second way of the architecture's read scheme (Operation), on edited
copies of the extracted column. The read switches stay, but their gate is a
NOR of we_en, s and r inside the column instead of a NOR of we_en and rs, so
they open when the StrongARM decides and close when s and r return low after
sae falls. The restore drivers take the same local pair rd_on and rd_off in
place of rs and rs_b. The rs and rs_b generation in wl_timing is removed and
its two outputs are tied off through 1 kohm, unloaded, and the 39 wiring
capacitors of rs and rs_b inside the column are dropped. The devices changed
in the extracted column are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - NOR pull-up on rs (pfet 1.68/0.15)
     - gate rs
     - gate s, in series with a new pfet 1.68/0.15 on r
   * - NOR pull-down on rs (nfet 0.84/0.15)
     - gate rs
     - gate s, with a new nfet 0.84/0.15 on r beside it
   * - restore enable pfets (2/0.15)
     - gate rs_b
     - gate rd_on
   * - restore enable nfets (1/0.15)
     - gate rs
     - gate rd_off

The new devices carry no extracted wiring, because the layout was not
redrawn. A variant, sae-gated, closed the switches and ended the restore as
sae falls, with rd_on the NOR of we_en and sae AND (s OR r), through one nfet
and one pfet of 1/0.15 on sae.

The script ``doc/attempts/read_current_5_edit.py`` writes the edited netlist
of a run folder.

2 Run
=====

Edited copies of the run folders of the whole run of commit 88c5125
(extracted column, the same decks, seeds and corner headers), each run with
ngspice alone and judged by ``measure.macro_check`` or, for the offset, the
sigma of the 40 printed samples. The unedited copies gave the whole run's
figures before any edited figure was taken. The current split used a
zero-volt source in the supply of each consumer.

3 Figure
========

The figures of both forms are given beside the present scheme in the
following table.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Present
     - Second way
     - Sae-gated
   * - read_current, tt
     - 428.8 uA
     - 407.1 uA
     - 421.1 uA
   * - macro, ss_cold: errors, VBL, residue
     - 0, 25.4 mV, 2.11 mV
     - 0, 20.9 mV, 6.20 mV
     - 0, 38.9 mV, 2.17 mV
   * - macro, ff_hot
     - 0, 20.6 mV, 0.19 mV
     - 0, 16.1 mV, 0.28 mV
     - not run
   * - macro, fs_cold
     - 0, 25.1 mV, 1.40 mV
     - not run
     - 0, 37.2 mV, 1.54 mV
   * - sa_offset sigma of 40, fs_cold
     - 10.22 mV
     - 10.31 mV
     - 9.79 mV
   * - sa_offset sigma of 40, ss_cold
     - 8.85 mV
     - 8.95 mV
     - 8.60 mV
   * - standby, ff_hot
     - 41.75 uA
     - 41.53 uA
     - 41.67 uA
   * - access, ss_cold
     - 4.759 ns
     - not run
     - 5.003 ns

The current split at tt, in uA, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Consumer
     - Present
     - Second way
     - Sae-gated
   * - read-switch gates, NOR and inverter
     - 51.3
     - 63.7
     - 68.2
   * - sense amplifiers, s and r, output latch
     - 104.4
     - 111.0
     - 110.3
   * - restore drivers with their enables and inverters
     - 40.9
     - 37.6
     - 38.8
   * - pd and pd_b drivers in the columns
     - 36.2
     - 36.1
     - 36.2
   * - pre and pre_b line drivers
     - 51.2
     - 51.0
     - 51.3
   * - sae driver
     - 34.8
     - 33.2
     - 37.0
   * - vbl_ref
     - 31.5
     - 29.3
     - 33.9
   * - rs and rs_b drivers
     - 25.1
     - none
     - none
   * - the rest
     - 53.2
     - 45.3
     - 45.5

4 Analysis
==========

The second way saves 21.7 uA and stays 57 uA over the limit. The rs and
rs_b drivers go, but rd_on and rd_off now also drive the four restore
enables, so the switch-gate group grows by 12 uA, and s and r carry the NOR
inputs. The sae-gated form left the charge that the sae capacitors and the
input pair put on the isolated sense nodes as sae falls (about -250 aC a
read at ss_cold), and VBL failed its 30 mV at ss_cold and fs_cold. The plain
form left the pair residue after the first write at 6.20 mV at ss_cold,
because the three pfets in series close the switches late after we_en
falls. Not run: the plain form's macro at fs_cold, sf_hot and tt, its
access run, and a bucket shrink. This way is dropped, because the switch
gates keep about 64 uA that no resizing within the offset limit removes.
