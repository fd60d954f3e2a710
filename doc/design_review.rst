.. ============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ============================================================================

=============================
microcache-halfbitline review
=============================

1 Findings
==========

The plan was reviewed before design work, against the specification alone, by
working concrete cases through it. A second reading of the plan added cases C1
to C3. Each finding is listed in the following table with the test or run that
covers it. Severity is that of the failing case had it gone unfixed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A single reference chain with an NMOS and a PMOS diode in series cannot
       conduct at 1.5 V and ss_cold, so both followers are off and VBL floats.
     - Separate NMOS and PMOS branches. The NMOS branch is a chain of two
       nfet_01v8_lvt diodes between equal resistors, whose middle node sits
       at VDD/2 by symmetry. A diode bleeder keeps the NMOS follower on, and
       the PMOS follower, on a divider of its own, clamps from above.
     - Rows vbl_idle and vbl_restore (macro bench, every corner), function,
       standby_current
   * - R2
     - high
     - If sae is taken after the wordline cut, wl_timing is an inverting ring
       and the sense amplifiers fire several times per read.
     - sae comes from the replica output ahead of the cut and stays high until
       wl_en falls.
     - Row sae_pulses (macro bench, every corner), read_current
   * - R3
     - high
     - The kit's sf section is fast NMOS with slow PMOS, so the corner first
       planned for read stability was the easy one.
     - Corners sf_hot and fs_cold.
     - read_snm and write_trip at all five corners
   * - R4
     - medium
     - A 1 um\ :sup:`2` input pair and minimum latch devices spend the whole
       offset budget.
     - Input devices of at least 3 um\ :sup:`2`, latch devices of at least
       0.5 um\ :sup:`2`, target 7 mV.
     - sa_offset
   * - R5
     - medium
     - The StrongARM resolves in 0.5 to 1.2 ns at ss_cold, not 0.25 ns.
     - 1.0 ns budgeted for resolution.
     - access_time, and the resolution time printed by the access bench
       (row sense_resolution, printed only)
   * - R6
     - medium
     - Back-to-back reads leave each pair 75 to 250 mV below VBL, which pulls
       a 1 pF rail down by over 100 mV.
     - Late in every read the column drives the pair back to full rail from
       the sense amplifier's output, so equalization returns VDD/2 and the
       rail supplies no read residue. 12 pF of MOS decoupling on the rail.
     - Row vbl_restore, function, read_current
   * - R7
     - medium
     - A reference sized for 2 uA at ss_cold takes up to 31 uA at ff_hot.
     - 30 uA allocated to vbl_ref, both branches sized at ss_cold and ff_hot
       together.
     - standby_current
   * - R8
     - medium
     - The first CPU budgets summed to 200 to 400 minutes against a two-core
       machine and a 120-minute limit.
     - An explicit maximum step in every transient, 15 CPU minutes for the
       macro bench, 180 CPU minutes for the whole run.
     - Section 3 of this document
   * - R9
     - none
     - Kind models judges neither DRC and LVS of the column nor the
       controller's slack.
     - A second configuration of kind analog for the drawn column, and a flow
       script that prints slack.
     - signoff/column.toml (DRC, LVS, extraction, column_reads); the ctrl_flow
       bench (flow/ctrl_flow.py on the routed controller) and its rows
       ctrl_setup_slow, ctrl_hold_slow, ctrl_setup_fast, ctrl_hold_fast and
       ctrl_route
   * - C1
     - high
     - A resistor, NMOS diode and resistor branch puts VBL at a fixed fraction
       of VDD less a diode drop, about 200 mV off at tt and ff_hot, and no row
       judged VBL.
     - A divider at the diode's source was tried first and settled too slowly
       after power-up. The diode now sits in a symmetric chain of two NMOS
       diodes, each in a p-well of its own, so that the middle node is at
       VDD/2 at every corner, and the follower and the bleeder run at the
       chain's current density.
     - Rows vbl_idle and vbl_restore, every corner
   * - C2
     - medium
     - A fixed 1.0 ns bridge delay leaves out the controller's clock tree and
       output buffer, so the access bench reads about 1.2 ns short.
     - The timing benches simulate the routed controller as kit transistors,
       so no bridge delay stands on the measured path. The flow bounds the
       clock pin to wl_en and pre_b by 2.0 ns and to the registered outputs
       by 3.0 ns at the slow Liberty.
     - access_time at every corner; ctrl_setup_slow and ctrl_setup_fast
   * - C3
     - medium
     - An address bit later than wl_en opens the previous row in a write.
     - The replica delay in wl_timing carries a 0.3 ns margin for the
       address. The flow checks a[3:0] against wl_en with that margin at
       both Liberty corners (a data check in flow/sram_ctrl.sdc), and the
       routed controller lands the address 0.05 ns ahead of wl_en at
       ss_cold, which the function benches' bridges follow.
     - ctrl_setup_slow and ctrl_setup_fast (the lag check is the worst
       setup path); function at every corner

2 Findings on the first cut and the revised plan
================================================

The first transistor-level cut and the revised plan were read once more.
Each finding is listed in the following table with its fix and the row or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - high
     - At ss_cold the restore phase left 45 to 55 mV between the bitlines and
       100 to 120 mV between the sense nodes, always against the next read of
       opposite data.
     - Equalizer and precharge switches of nfet_01v8_lvt at L = 0.5 with
       their bulks at vss, and an equalizer and precharge to VBL for the
       sense nodes.
     - Row pair_residue (macro bench, every corner): 7.09 mV worst, at
       ss_cold, on the extracted column in the whole run of section 3,
       against 217.7 mV on the first cut (the narrower switches of D7 raised
       it from 1.79 mV)
   * - R11
     - high
     - Access read 6.50 ns at ss_cold, 2.28 ns of it one fixed bridge delay
       and 1.69 ns the StrongARM with its inputs at 0.64 and 0.45 V.
     - The timing benches simulate the gate-level controller, wl_en is the
       clock gated by a reset latch, the read switches stay closed while the
       StrongARM integrates, the row is cut at sae and the StrongARM was
       resized.
     - access_time at every corner: 4.42 ns at ss_cold on the extracted
       column in the whole run of section 3 (3.66 ns on the schematic
       column with estimated loads); sense_resolution (stretch), 1.07 ns at
       fs_cold
   * - R12
     - high
     - Each of the 16 columns held its own sae and restore chains, which drew
       about 100 uA in back-to-back reads.
     - One sae chain and one restore pulse chain in wl_timing, buffered to
       the columns.
     - read_current, printed for vdda and vddp apart: 340.4 uA at tt
       (58.5 and 281.9 uA) on the schematic column, and 428.7 uA (67.7 and
       361.1 uA) on the extracted column in the whole run of section 3,
       which misses the limit (section 5, D1 and D7)
   * - R13
     - medium
     - VBL rose about 10 mV per read at tt, because the switches left net
       positive charge on every pair.
     - Balanced read switches that open at rs, a faster precharge turn-off,
       charge buckets on the bitlines and a stronger follower.
     - Row vbl_restore (macro bench, every corner): 22.8 mV worst, at
       ss_cold, and 5.8 mV at tt on the extracted column in the whole run of
       section 3
   * - R14
     - medium
     - The cell read 0.867 times its own full-rail margin at ss_cold.
     - Three sizings were tried and recorded under doc/attempts (snm_gain 1
       to 3). None reached 1.3, and the first-cut cell is kept.
     - snm_gain (stretch), read_snm, write_trip
   * - R15
     - medium
     - Eight macro-level runs of about 3 GB each nearly filled the memory,
       and the kernel killed three.
     - The Makefile gives signoff run a -j from the available memory and a
       3.5 GB peak for each run.
     - Section 3 of this document
   * - R16
     - low
     - Every leaf schematic is a row of symbols joined by labels.
     - Every leaf is a drawn xschem schematic, with the size and reason of
       each device beside it, and the generator is gone.
     - netgen on the netlists of each drawn schematic and the generated one
       it replaced, run once and recorded under runs/schematics (every cell
       matches uniquely, with equal devices and properties); LVS of the
       column in signoff/column.toml
   * - R17
     - high
     - A p-well at VBL would be forward-biased by VDD/2 whenever a bitline is
       driven to ground.
     - Every switch keeps its bulk at vss, and the residue is met by width,
       length and timing.
     - pair_residue, vbl_restore, function
   * - R18
     - medium
     - Equalizing while sae is still high would share the input channels'
       charge onto the pair.
     - Precharge waits for a delayed sae, so equalization starts after the
       StrongARM's tail is off.
     - vbl_restore, pair_residue
   * - R19
     - high
     - Sense nodes isolated at sae lose most of the signal to the tail's
       channel charge, and a restore that follows q writes old data back into
       an undecided column.
     - The read switches stay closed through integration, and the restore
       drivers take set_b and rst_b, both high until a decision.
     - access_time, function; rows near_offset_sign and near_offset_hold
       (benches/near_offset.py), which took the place of restore_hold once
       the read switches and the restore pulse went (section 6): the pair
       moved at most 2.01 mV toward the previous data (fs_cold) on the
       extracted column in the whole run of section 3
   * - R20
     - medium
     - The supply budget did not account for the chains' column loads and the
       full-rail restore of the sense nodes.
     - Sense nodes left out of the full-rail restore, the controller on a
       supply of its own in the timing benches.
     - read_current
   * - R21
     - none
     - A two-core machine with 7 to 8 GB would fit one macro run at a time.
     - No change, because every machine of this project has at least 24 GiB.
     - The memory column of section 3

3 Simulation time
=================

The CPU time and peak memory of each bench were taken from the whole run of
`.ci/run` on a clean clone of commit df0d395, in which `signoff run -j 6`
shared eight cores, with every macro-level bench on the extracted column.
Every ngspice deck of a bench ends with `rusage all`, so the time is
ngspice's own elapsed time of each run and the memory its "Maximum ngspice
program size". The access, read_margin and near_offset benches are commands;
their time is the sum of ngspice's elapsed time over the command's runs. The
snm and sa_offset logs print no program size; their memory is from single
runs of the same decks (near_offset 164 MB, sa_offset 156 MB). The
following table lists the benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Total
     - Peak memory
     - Budget
   * - macro
     - 6
     - 1785.4 s (tt)
     - 170.3 min
     - 2900 MB
     - 15 CPU min a run, missed by up to 14.8 min
   * - access
     - 50
     - 594.3 s (ss_cold transistor run)
     - 55.8 min
     - 3145 MB
     - 
   * - read_current
     - 1
     - 653.0 s (tt)
     - 10.9 min
     - 3140 MB
     - 
   * - standby
     - 1
     - 202.8 s (ff_hot)
     - 3.4 min
     - 2896 MB
     - 
   * - read_margin
     - 9
     - 63.4 s (ss_cold path run)
     - 1.9 min
     - 1108 MB
     - 
   * - sa_offset
     - 200
     - 7.5 s (ss_cold)
     - 18.6 min
     - 156 MB
     - 4 s a sample, missed (5.6 s on average)
   * - snm
     - 500
     - 1.1 s (fs_cold)
     - 6.9 min
     - 32 MB
     - 2 s a sample, met
   * - near_offset
     - 6 (three a corner, two corners)
     - 15.3 s (fs_cold)
     - 1.1 min
     - 164 MB
     - 
   * - sense_cycle (column.toml)
     - 3
     - 19.7 s (ss_cold)
     - 0.9 min
     - about 170 MB
     - 
   * - sense_amp_decide (sense_amp.toml)
     - 3
     - 5.0 s (ss_cold)
     - 0.2 min
     - 51 MB
     - 
   * - ctrl_sim, ctrl_flow
     - 2
     - a few s
     - under 0.2 min
     - not recorded
     - OpenSTA and Icarus

The planted faults reran the near_offset bench at ss_cold and fs_cold, the
read_margin bench at ss_cold and the controller bench (173 s of wall time in
signoff's report of the macro), and LVS of the column in its own
configuration. The whole run took 59 min 39 s of wall time and 281.9 CPU
minutes of user time by /usr/bin/time, against 180 CPU minutes (R8), which
it misses by 102 minutes. The macro bench alone took 170.3 min. Its six
runs took 46,400 to 48,100 Newton iterations each, about as many as the
fifth form of the read scheme on an edited netlist (46,783 at sf_hot), but
each iteration's device evaluation took about 46% longer (1157 s of matrix
load at sf_hot against 793 s), with eleven macro-level runs sharing the
machine for the first half hour. The previous whole run of commit 88c5125
took 255.4 CPU minutes and 151.8 min for the macro bench. A run on two
cores, where fewer runs contend for memory, has not been made, so the CPU
time on the two-core machine of section 4.7 of the architecture is not
known. The largest run held 3145 MB, so the Makefile's 3.5 GB for each
parallel run (R15) still holds.

The sense_amp_decide row comes from a single `signoff run
signoff/sense_amp.toml` of the deck as committed. The whole run of `.ci/run`
on a clean clone of commit e443a9e, also with `signoff run -j 6` on eight
cores, gave every figure of the run above again and took 55 min 24 s of
wall time and 261.0 CPU minutes of user time.

4 Crossings, step checks and runs not made
==========================================

Each block's shortest bench (snm, sa_offset, near_offset, standby and the
macro bench, which is the only bench of the decoder, wl_timing and vbl_ref)
was run once at six crossings of the specification's ranges by ``make
crossings`` on commit df0d395, with the extracted column: ss at -40 C and
1.5 V with typical and with low passives, ff at 125 C and 1.5 V with low
passives, ff at 125 C and 1.95 V with high passives, sf at -40 C and fs at
125 C, both at 1.5 V. The record is runs/crossings.txt. Every row held at
every crossing except near_offset_sign, whose rows are judged only at
ss_cold and fs_cold: at ff, 125 C, 1.95 V with high passives, the read of
-3 mV after a read of 1 went to 1, which is the kept output's bias of
doc/design_notes.rst, section 12, item 6; the pair moved 3.6 mV toward the
previous data there, and the restore drew 0.11 uA before the decision. VBL
ended the restore phases at most 12.5 mV from half supply (ss, typical
passives; 21.7 mV in the crossings run of commit 110f1d7, on the former
scheme), the pair residue was at most 3.9 mV (7.3 mV then), the offset sigma at most 8.3 mV and standby at most
32.6 uA. The lowest read SNM, 132.3 mV, and the lowest snm_gain, 0.54, were
both at sf at -40 C. At 1.4 V, outside the specification's range, no bit
was wrong at any crossing and the pair residue reached 18.7 mV at ss with
low passives (190 mV in that run).

The access bench was compared with a run at a 10 ps maximum step on the same
deck at ss_cold, over its first read, before the StrongARM reached its final
sizes. dout crossed half supply 3.7639 ns after the clock at a 20 ps step
and 3.7635 ns at 10 ps, and sae and rs moved by less than 2 ps. Every one of
the bench's 7,116 timepoints was then set by the 20 ps maximum, so the step
went to 40 ps, after runs at both steps at every corner on the column of
commit 7ba2fdc (the 20 ps runs are those of a whole run of `.ci/run`, the
40 ps runs single-bench runs). At 40 ps the access time was 0.03 to 0.66%
longer (4.4241 against 4.4208 ns at ss_cold, 1.9473 against 1.9346 ns at
ff_hot), the sense resolution within 0.6%, clock to wl_en within 3.5 ps and
the address lag within 2.3 ps, with 3,617 timepoints and about half the
CPU time.
The macro bench's 150 ps step has not been compared with a 10 ps run, which
would take more than an hour of CPU, and stays listed in signoff/pending.

The one-column bench benches/sense_cycle.sp runs at a 10 ps maximum step,
because at 20 ps it stopped with "timestep too small" at sf_hot.

5 Findings on the drawn column
==============================

The column was drawn, extracted and put back into the macro. Before the
whole run, each macro-level bench was run on the extracted column with
``signoff sim signoff/microcache.toml BENCH --corner CORNER`` at the corners
where a row was at risk, and the offset findings were traced by rerunning
the same 40 fs_cold samples on edited copies of the extracted netlist. The
findings are listed in the following table. Every figure is from the
extracted column, and the final figures are those of section 2 and of the
whole run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Six metal-3 straps over the whole column put 33.5 fF on pre and
       29.4 fF on pre_b, and the read current rose to 518.4 uA at tt
       (340.4 uA on the schematic column).
     - Straps run only between their via stacks, and pre and vbl move apart
       over the array (20.7 and 1.0 fF).
     - read_current, still missed and listed in signoff/pending with
       doc/attempts/read_current_1.rst to read_current_3.rst (D7)
   * - D2
     - high
     - The sense nodes followed the bitlines at the start of each write,
       because we_en rose in 2 ns, and after writes they ended the restore
       phase up to 106 mV from VBL at ss_cold.
     - we_en on a buf_8 and an inv_8.
     - pair_residue (macro bench, every corner)
   * - D3
     - high
     - With 10 to 11 fF of column wire on set_b and rst_b the StrongARM
       stalled before regenerating at ss_cold, and access read 4.97 ns. A
       faster precharge turn-off (buf_16 on pre) lowered the inputs further
       and gave 5.36 ns.
     - pre stays on a buf_8, and col_write takes s and r from the sense
       amplifier's inverters (access 4.81 ns at ss_cold, 4.35 ns at fs_cold).
     - access_time (every corner)
   * - D4
     - high
     - The offset sigma over 40 samples rose to 14.5 mV at fs_cold. Reruns
       of the same samples on edited extracted netlists put it on the latch
       pfets drawn as two 0.75 um fingers and on the wire on set_b and rst_b.
     - Latch pfets drawn as single 1.5 um fingers, and the s and r change of
       D3 (11.0 mV at fs_cold, 9.2 mV at ss_cold).
     - sa_offset (40 samples, every corner)
   * - D5
     - medium
     - VBL ended 35.3 mV high after reads at ff_hot, because the buckets were
       sized on the schematic column's estimated loads.
     - Read-share buckets 0.9/0.8 (23.2 mV at ff_hot, 17.8 mV at ss_cold),
       0.5/0.8 since D7.
     - vbl_restore (macro bench, every corner)
   * - D6
     - medium
     - The standalone block checks let diffusion come 0.2 um from a side
       edge, so two abutting columns would fail implant spacing.
     - col_write keeps diffusion 0.315 um from its side edges, and the
       n-wells of sense_amp and bl_precharge reach both side edges. Two
       copies of the whole column side by side at the 4.80 um pitch, placed
       by a scratch Magic script, first failed nwell.2a where those wells
       stood 0.4 um apart; with the wells to the edges the pair passed the
       kit's KLayout deck (sky130A_mr) and Magic's full rules with no
       marker.
     - Not covered by the flow, because only one column is drawn; the
       scratch pair run is not part of CI
   * - D7
     - high
     - With the straps of D1 the read current was 460.5 uA at tt. A run with
       a sensing source per consumer put 68.6 uA in the pre buffer, whose
       strap crossed the array to the precharge at the top, and the pair
       residue at ss_cold was 0.75 mV against 10 mV.
     - The precharge sits between col_write and the array; equalizer 2/0.5,
       precharge switches 1/0.5, sense-node equalizer 0.84/0.5, read-share
       buckets 0.5/0.8 (VBL had ended reads 31 mV low at ss_cold with the
       0.9/0.8 buckets). Read current 428.7 uA; the split by consumer is in
       doc/attempts/read_current_3.rst.
     - read_current (still missed), pair_residue and vbl_restore (macro
       bench, every corner)
   * - D8
     - medium
     - The redrawn column changed the side edges of col_write, sense_amp and
       bl_precharge, so D6 had to be repeated.
     - Diffusion stays at least 0.315 um from the side edges, and the
       n-wells of sense_amp and bl_precharge still reach both edges. Two
       copies of the column of commit df0d395 side by side at the 4.80 um
       pitch, placed by a scratch Magic script, passed the kit's KLayout
       deck (sky130A_mr, one thread) and Magic's full rules with no marker.
       A pair of an earlier cut of the same layout at a 4.50 um pitch gave
       247 markers in the KLayout deck, so the deck does see the abutment.
     - Not covered by the flow, because only one column is drawn; the
       scratch pair run is not part of CI
   * - D9
     - low
     - The sense_amp layout left set_b and rst_b unlabelled, so the leaf
       alone could not be matched against its own schematic.
     - Both tracks labelled as ports of the leaf.
     - LVS of the leaf (signoff/sense_amp.toml)

6 Findings on the read scheme
=============================

The sections "Review of the drawn column" and "Review of the revised read
scheme" of the Design review of the architecture gave findings R22 to R31,
which led to the present
read scheme: the StrongARM's input pair on the bitlines, the restore
enabled and held by the decision, and no read switch. R26 concerns the
output load and is not covered yet. Every figure below is from the whole
run of `.ci/run` on a clean clone of commit df0d395 on the extracted
column, unless the entry names another run. The findings are listed in the
following table with the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - high
     - Back-to-back reads drew 428.7 uA at tt against 350 uA, about
       130 uA of it in lines that served the read scheme rather than the
       sensing.
     - Read switches, their gate logic, the sense-node equalizer, the write
       buckets and the rs and rs_b chain removed (doc/attempts/read_current_6.rst).
       324.3 uA at tt (65.2 uA vdda, 259.0 uA vddp), of which the sense
       amplifiers take 99.6 uA, the restore 53.4 uA and the precharge lines
       and pd drivers 66.2 uA
     - read_current on the extracted column, met
   * - R23
     - medium
     - VBL in back-to-back reads ended 22.7 mV low at ss_cold, because
       buckets of one size cancel a charge that moves with the corner.
     - Write buckets removed; the read-share buckets (0.5/0.8) kept. VBL
       ended the restore phases at most 13.4 mV from half supply (ss_cold;
       12.0 mV at fs_cold, 6.3 mV at tt, 4.6 mV at ff_hot and sf_hot).
       At the six crossings of ``make crossings`` on the same commit, at
       most 12.5 mV (ss, -40 C, typical passives).
     - vbl_restore at every corner; runs/crossings.txt
   * - R24
     - medium
     - Offset sigma of 10.2 mV at fs_cold, whose 95% upper bound from 40
       samples was 13.1 mV.
     - No read switch, a 5/0.3 input pair. Sigma over the same 40 samples
       with the restore live: 7.4 mV at tt, 6.6 mV at ss_cold, 8.3 mV at
       ff_hot, 7.2 mV at sf_hot and 6.6 mV at fs_cold; the 95% bound at
       ff_hot is 10.7 mV. The baseline of 10.2 mV was taken with the restore
       held off by rs, which no longer exists.
     - sa_offset, 40 samples at every corner
   * - R25
     - low
     - col_write kept an unused pre_b port and a floating metal-3 piece.
     - Port and metal removed, with pre, vbl, rs, rs_b, sa_bl and sa_blb.
     - LVS of the column (signoff/column.toml)
   * - R27
     - high
     - With the StrongARM's gates on the bitlines, a restore that lets go
       before the inner nodes and the tail have risen leaves their gate
       charge on floating bitlines.
     - s_b and r_b rise through 0.42/0.35 pull-ups, and two hold inverters
       keep the pull-downs on, so the restore holds the pair about 2.5 ns
       after sae falls at ss_cold, 1.5 ns at fs_cold and 0.7 ns at ff_hot
       (s_h through 0.75 V in single runs of the near_offset deck), and the
       precharge returns 3.2 ns after sae falls at ss_cold. Pair residue at most 3.6 mV
       (ss_cold), VBL as in R23.
     - vbl_restore and pair_residue at every corner; the net charge of the
       compared forms in doc/attempts/read_current_4.rst
   * - R28
     - high
     - Without buckets the bleeder of vbl_ref can sink only 2 to 3 fC a
       column per access, and cannot grow within the standby limit.
     - vbl_ref unchanged. Standby 40.0 uA at ff_hot.
     - vbl_restore, standby_current
   * - R29
     - medium
     - The first allocation of the read current (264 to 279 uA) left out
       switches, the restore of the input gates and the charge-return
       capacitors.
     - Allocation restated; target 320 uA, missed by 4.3 uA (324.3 uA, a
       design note rather than a row).
     - read_current, split by consumer in doc/attempts/read_current_6.rst
   * - R30
     - high
     - Choosing the scheme on the schematic column, where every figure at
       stake moved by more than its margin on drawing.
     - Both ways judged on edited copies of the extracted column
       (doc/attempts/read_current_4.rst and read_current_5.rst), then the
       chosen way drawn and judged in the whole run. The near-offset bench
       found five more faults on the drawn column, each fixed in the layout
       or the sense amplifier (doc/design_notes.rst, section 12).
     - The comparison's records; the whole run
   * - R31
     - high
     - The restore_hold bench, the offset bench and the planted fault
       write_bucket_reset_phase depended on rs and the write buckets.
     - restore_hold replaced by near_offset_sign and near_offset_hold:
       reads of 3 mV of both signs after reads of the opposite data at
       ss_cold and fs_cold, no wrong bit, the pair 2.0 mV at most toward the
       previous data before the decision, the restore's current before the
       decision below 1 nA. The offset bench runs with the restore live. The
       planted fault equalizer_standard_vt draws the inner-node equalizer
       as a standard-threshold pfet and fails near_offset_sign.
     - near_offset_sign, near_offset_hold, sa_offset, the faults check
