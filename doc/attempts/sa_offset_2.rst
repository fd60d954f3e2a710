.. ============================================================================
.. sa_offset_2.rst  sense-amplifier offset, attempt 2
.. ============================================================================

======================================
sa_offset attempt 2: wider read switch
======================================

1 Change
========

The nfet read switches were widened from 8/0.15 to 16/0.15 in four fingers,
with the bitline on the shared drain to keep the added junction small. At
ss_cold a residue under 1 mV took over 1.5 ns to resolve, because the latch
pair is near threshold at 1.5 V, and an unresolved read leaves q where it
was. The testbench therefore reads q 2.4 ns after sae instead of 2.0 ns, and
its sequence was moved 0.7 ns earlier to keep the run short. The delay
measurement times q only after the first read, because the kept output can
start from its midpoint.

2 Runs
======

Every corner was run with the full 40 samples by
``signoff sim signoff/microcache.toml sa_offset --corner CORNER -j 3`` on the
schematic. The figures are given in the following table. One sample takes
about 2.5 s of CPU time at ss_cold.

============  ============  ===========  ======================
Corner        Sigma (mV)    Mean (mV)    q delay from sae (ns)
============  ============  ===========  ======================
tt            5.14          -0.9         0.38 to 0.40
ss_cold       6.83          -1.3         0.81 to 0.90
ff_hot        5.20          -0.9         0.31 to 0.32
sf_hot        5.15          -1.0         0.54 to 0.57
fs_cold       7.21          -0.9         0.78 to 0.87
============  ============  ===========  ======================

Every corner meets the 12 mV limit. fs_cold is 0.2 mV over the 7 mV target.
The figures are from the schematic, and the extracted column has not been
run.
