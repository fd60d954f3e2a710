.. ============================================================================
.. sa_offset_1.rst  sense-amplifier offset, attempt 1
.. ============================================================================

==================================
sa_offset attempt 1: output stage
==================================

1 Change
========

The first cut read 28.7 mV of offset sigma at ss_cold over 8 samples, with a
mean of -16.2 mV. With mismatch switched off it read 2.5 mV, so the spread
came from mismatch that acts only when cold. Two causes were found and
changed in this attempt.

- The NAND SR latch loaded set_b and rst_b by the state of its own stacks,
  so the amplifier favoured the previous result by about 7 mV at tt (+7.4 mV
  with q low before the search, -7.1 mV with q high, no mismatch). The
  latch was replaced by matched inverters and a kept output pair driven from
  set_b and rst_b.
- The read switches carry the StrongARM kickback while the input pair
  integrates. At ss_cold the 2/0.15 nfet_01v8_lvt switch sits near threshold
  at half supply and the pfet is off, so its resistance mismatch turned the
  kickback into offset. With the switches shorted in a diagnostic run, the
  same ss_cold samples read 5.1 mV. The nfet switch was widened to 8/0.15.

2 Runs
======

Both cold corners were run with 8 samples by
``signoff sim signoff/microcache.toml sa_offset --corner CORNER --samples 8``
on the schematic. The figures are given in the following table.

============  ============  ===========  ======================
Corner        Sigma (mV)    Mean (mV)    q delay from sae (ns)
============  ============  ===========  ======================
ss_cold       8.94          -3.1         0.88 to 0.93
fs_cold       10.21         -2.5         0.87 to 0.93
============  ============  ===========  ======================

The q delay at ss_cold fell from 1.25 ns to about 0.9 ns. Both cold corners
were still over the 7 mV target.
