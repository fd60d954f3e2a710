.. ============================================================================
.. model_agreement_2.rst  access model against transistors, attempt 2
.. ============================================================================

==========================================================
model_agreement attempt 2: replayed sae edge and row cut
==========================================================

1 Change
========

The path run records the shape of the sae edge and the row cut after sae,
and the column's sense run replays both. The cell current is taken at VBL
and 0.3 V below it, so that the signal follows the current's fall with the
bitline. The column's VBL comes from vbl_ref instead of a source.

2 Run
=====

The access bench at every corner, single-bench runs on the first routed
controller (commit e10a436's files), and the whole run of commit 3732811,
extracted column.

3 Figure
========

The model read within 0.9% at tt, ff_hot and sf_hot, and 9.4% short at
ss_cold (4.14 against 4.57 ns) and 11.8% short at fs_cold (3.40 against
3.85 ns). The column's sense run with its VBL 50 mV low decided in 0.90 ns
against 0.60 ns at ss_cold, so the cold corners' gap follows the common
mode at sae, which the macro holds 20 to 30 mV lower.
