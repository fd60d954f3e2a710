.. ============================================================================
.. model_agreement_1.rst  access model against transistors, attempt 1
.. ============================================================================

====================================================
model_agreement attempt 1: sense delay at a fast sae
====================================================

1 Change
========

The first model took the controller and sae delays from the path run, the
cell current at VBL as a constant current, the bitline capacitance from a
known charge, and the sense and output delays from a column run whose sae
rose through 500 ohm in 0.06 ns (20 to 80%).

2 Run
=====

The access bench at tt and ss_cold, single-bench runs
(``signoff sim signoff/microcache.toml access``), extracted column,
synthesised controller.

3 Figure
========

The model read 2.56 ns against 2.65 ns at tt (3.5%) and 3.76 ns against
4.42 ns at ss_cold (15.0%, at the limit). The StrongARM decided in 0.57 ns
in the block run against 0.99 ns in the macro at ss_cold, whose sae rises in
0.33 ns (20 to 80%) behind its driver and 16 columns.
