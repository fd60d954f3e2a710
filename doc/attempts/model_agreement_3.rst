.. ============================================================================
.. model_agreement_3.rst  access model against transistors, attempt 3
.. ============================================================================

=======================================================
model_agreement attempt 3: controller of commit d8b31d9
=======================================================

1 Change
========

The model is that of attempt 2. The controller's clock gates now delay only
their rising edge and we_en ends at the falling clock edge, so the restore
phase starts earlier, and the model's path run follows the routed netlist
(clock pin to wl_en 0.61 ns at ss_cold).

2 Run
=====

The whole run of ``.ci/run`` on a clean clone of commit d8b31d9, extracted
column.

3 Figure
========

The model read within 1.9% at tt, ff_hot and sf_hot, 11.6% short at ss_cold
(4.21 against 4.76 ns) and 16.0% short at fs_cold (3.46 against 4.12 ns),
over the 15% limit. The transistor read at fs_cold slowed by 0.27 ns with
the controller change, its StrongARM taking 1.09 ns against 0.99 ns, while
VBL ended the restore phases up to 25 mV from half supply at fs_cold
(18 mV before). The model's column runs, whose VBL comes from one
reference serving one column, do not see that shift, and the gap at the
cold corners grew.

4 Analysis
==========

The three attempts show the cause rather than a limit of the method. The
sense delay at the cold corners moves by about 6 ps per millivolt of common
mode at sae, and the model takes its common mode from a column that does
not carry the other 15 columns' charge on VBL. A block run of vbl_ref under
the column's measured charge per access, feeding the column's sense run its
VBL, is the next step. The row stays open.
