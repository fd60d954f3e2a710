.. ============================================================================
.. model_agreement_4.rst  access model against transistors, attempt 4
.. ============================================================================

==============================================================
model_agreement attempt 4: the column's sense run in the cycle
==============================================================

1 Change
========

The column's sense run now follows the controller's cycle instead of a
sequence of its own. Probes of the macro at fs_cold (the whole run's deck of
commit 0da74b5 with the StrongARM's inputs and inner nodes saved) showed
three differences from the sense run of attempt 3:

- VBL stood 35 to 40 mV lower at sae in the macro, whose reference serves
  16 columns, than in the sense run, whose reference served one;
- the sense run drove pre, pre_b, rs, rs_b and the end of sae with a
  schedule of its own, while the controller drops pre 1.13 ns after the
  clock, raises rs 3.57 ns after it and holds sae until 11.31 ns;
- the StrongARM's inner nodes have no reset device, and a read that
  follows a read of the opposite data starts with them up to 180 mV apart
  (design notes, section 10, item 8), while the sense run read the same
  data twice in a row.

The path run now saves pre, pre_b, rs and rs_b as well as sae, and the sense
run replays all five through 10 ohm from the path run's waveforms, so that
precharge, restore and the end of sae fall where the controller puts them.
Each measured read follows a read of the opposite data, and the reference
carries, through a current-controlled source of gain 15, the current that
the column draws from VBL for each of the other 15 columns. No parameter
comes from the macro's own access run.

2 Run
=====

The access bench alone at fs_cold and at ss_cold on commit 02036ce,
extracted column (``signoff sim signoff/microcache.toml access --corner
fs_cold``, then ``--corner ss_cold``), and the model alone at the other
corners against the transistor figures of the whole run of commit d8b31d9.
Then the whole run of ``.ci/run`` on a clean clone of commit 88c5125,
extracted column.

3 Figure
========

At fs_cold the model read 3.98 ns against 4.12 ns on the transistors,
3.4% short (16.0% in attempt 3). The sense run's decision times at fs_cold
were 0.88 ns at 29 mV of bitline signal, 0.99 ns at 80 mV, 0.88 ns at
261 mV and 1.09 ns at 514 mV; the model's sense delay at the modelled
276 mV signal was 0.90 ns against 1.09 ns for the StrongARM in the macro.
At ss_cold the model read 4.77 ns against 4.76 ns, 0.3% long. At
the other corners the model alone read 2.91 ns at tt (2.91 ns on the
transistors), 2.19 ns at ff_hot (2.17 ns) and 2.49 ns at sf_hot (2.48 ns),
all within 0.6%. The whole run of commit 88c5125 gave the same figures at
every corner: 0.2% at tt, 0.3% at ss_cold, 0.6% at ff_hot, 0.5% at sf_hot
and 3.4% at fs_cold.

4 Analysis
==========

The row is met at every corner in these runs, and leaves signoff/pending.
The decision times do not fall monotonically with the signal at fs_cold.
The cause was not traced; the inner nodes' levels, which the read before
sets, are the likely one (design notes, section 10, item 8). The model
interpolates between these points, so its sense delay carries that
scatter.
