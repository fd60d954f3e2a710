.. ============================================================================
.. snm_gain_3.rst  read SNM gain of half-VDD bitlines, attempt 3
.. ============================================================================

=========================================
snm_gain attempt 3: widest pull-up
=========================================

1 Change
========

The pull-up of attempt 2 was widened further to 1.68/0.15, with the access
device at 0.50/0.15 and the pull-down at 0.42/0.15, the sizing of the grid
with the best gain at the worst corner that still wrote at fs_cold without
mismatch. Longer access devices (0.50/0.25 and 0.50/0.40 with pull-ups of
0.84 to 1.68 um) were run without mismatch too and gave a lowest-corner
gain of 1.00 to 1.01.

2 Runs
======

The sizing was run with 100 samples at each of the five corners at 1.5 V by
``signoff sim -j 2 signoff/microcache.toml snm`` on the schematic. The
following table gives the figures.

=========  ==================  ==================  ===================
Corner     snm_gain (lowest)   read_snm (lowest)   write_trip (lowest)
=========  ==================  ==================  ===================
tt         1.011               221.7 mV            197.8 mV
ss_cold    0.927               214.7 mV            239.0 mV
ff_hot     1.029               209.7 mV            161.9 mV
sf_hot     0.908               150.0 mV            258.5 mV
fs_cold    1.057               282.7 mV            108.6 mV
=========  ==================  ==================  ===================

3 Result
========

The lowest gain rose to 0.908, still far from 1.3, and the write trip fell
to 108.6 mV at fs_cold, under the specification's 150 mV, so the sizing
cannot be used.

4 Analysis
==========

In this kit at 1.5 V the access device is velocity saturated whether its
drain sits at VDD or at VDD/2, so halving the bitline level lowers the read
bump on the low node by only 30 to 45 mV. At VDD/2 the same device pulls the
high node toward VBL, and the two effects nearly cancel in the butterfly.
Over all three attempts the best nominal gain at the worst corner was 1.06,
and mismatch spreads the per-sample gain by a sigma of 0.01 to 0.07, so no
sizing reached 1.3 at every corner. A pull-up strong enough to raise the gain
takes the write trip under 150 mV. The first cut's cell, with a lowest gain
of 0.867, a read SNM of 167.6 mV and a write trip of 330 mV, is kept.
