.. ============================================================================
.. snm_gain_2.rst  read SNM gain of half-VDD bitlines, attempt 2
.. ============================================================================

=========================================
snm_gain attempt 2: stronger pull-up
=========================================

1 Change
========

At VDD/2 the access device pulls the high node toward VBL, so the pull-up
must hold it. This attempt widened the pull-up to 1.26/0.15 and shortened
the access device to 0.50/0.15, so that the full-rail read disturbs the low
node more while the high node holds at VDD/2. The pull-down stayed at
0.42/0.15. A grid of 42 sizings without mismatch (pull-up 0.84 to 2.0 um,
access 0.42/0.15 to 0.84/0.15 and 0.60/0.25, pull-down 0.42 to 0.70 um) was run first, and
its best lowest-corner gain was 1.06.

2 Runs
======

The chosen sizing was run with 100 samples at each of the five corners at
1.5 V by ``signoff sim -j 2 signoff/microcache.toml snm`` on the schematic.
The following table gives the figures.

=========  ==================  ==================  ===================
Corner     snm_gain (lowest)   read_snm (lowest)   write_trip (lowest)
=========  ==================  ==================  ===================
tt         0.995               213.8 mV            255.8 mV
ss_cold    0.917               211.3 mV            277.9 mV
ff_hot     1.012               192.3 mV            239.0 mV
sf_hot     0.839               127.3 mV            331.2 mV
fs_cold    1.057               282.1 mV            161.5 mV
=========  ==================  ==================  ===================

3 Result
========

The nominal gain rose by about 0.06, but the lowest sample fell to 0.839 at
sf_hot, below the first cut's 0.867, because the gain's spread over
mismatch grew to a sigma of 0.071 there. The lowest write trip fell from
330.0 mV to 161.5 mV (fs_cold). The sizing was not kept.
