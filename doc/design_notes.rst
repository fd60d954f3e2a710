.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

======================================
microcache-halfbitline design notes
======================================

Each failure met while the first transistor-level cut was built is listed
below with its cause and its fix. Figures come from schematic simulations.

1 Bitcell
=========

1. A minimum cell (every device 0.42/0.15) gave 165 mV of read SNM at sf_hot
   with no mismatch and a sigma of about 37 mV. At VDD/2 the low node still
   rose to 0.25 V, because the short-channel access device carries almost the
   same current at 0.5 V of drain voltage as at full rail. The access device
   was lengthened to 0.50/0.40 instead of widening the pull-down.
2. An access length of 0.22 um gave less SNM than 0.18 um, because the kit's
   models change parameter bin between those lengths. 0.40 um was kept.
3. Wider or longer pull-ups (0.84/0.15, or L from 0.5 to 1.0) took the write
   trip to 0 mV at sf_hot. The pull-up stays at minimum size.
4. The SNM extractor reported two metastable crossings on low-gain butterflies
   at fs_cold, which have a third stable point near the middle. Each lobe is
   now bounded by the outermost metastable crossing.
5. A write sweep run outside sign-off, without the hsa compatibility mode,
   jumped to the other stable state for one point and read a trip of 1934 mV.
   The trip is taken after the last point at which the cell still holds, and a
   test covers it.

2 Sense amplifier and column periphery
======================================

1. Read switches that opened as sae rose stalled the StrongARM. The floating
   input followed the falling tail through its gate capacitance (0.92 V to
   0.5 V at tt) and the pair starved. The switches now open a few gate delays
   after sae.
2. At ss_cold the isolated inputs were kicked down to about 0.56 V, the lvt
   pair turned off and the decision never finished. The switch delay chain
   got long-channel stages, so isolation comes late. Kickback therefore still
   reaches the bitlines.
3. A 2/0.15 tail pulled both StrongARM outputs to ground before the latch saw
   a difference, so the latch decided on its own mismatch. A 2/0.25 tail is
   the compromise between gain and resolution at ss_cold.
4. The NAND SR latch loaded the two StrongARM outputs unequally (nfet 1.2
   against 0.84). Both inputs now see the same load.
5. In the offset bench, vectors computed with let vanished when the plot
   changed, and steps close to the trip point left q part-way between rails.
   The decision now passes through a set variable and is taken at half the
   supply.
6. The offset read 28.7 mV sigma at ss_cold. At half supply and -40 C the
   pfet read switch is off and the 2/0.15 lvt switch sits near threshold, so
   the mismatch of its resistance turned the kickback into offset. The nfet
   switch was widened to 16/0.15 in four fingers.
7. The NAND SR latch loaded set_b and rst_b according to its own state, which
   gave about 7 mV of hysteresis at tt. It was replaced by matched inverters
   and a kept output pair.
8. At ss_cold the latch pair is in weak inversion, so a residue under 1 mV
   takes more than 1.5 ns to resolve, and the offset bench read q too early.
   The bench now reads q 2.4 ns after sae, and times the q delay only after
   q has started from a rail.

3 Bitline reference
===================

1. The first reference fed its NMOS diode through 3.4 Mohm into a VDD/2
   divider, with a follower of 50/2. After a 50 ns supply ramp VBL was still
   at 0.23 V 50 ns later, because the diode node charged the follower's 0.85 pF
   gate through 3.4 Mohm. A larger diode current would have shifted the
   divider node. The reference became a symmetric chain of two NMOS diodes
   between two 150 kohm resistors, with the follower and a diode bleeder at
   the chain's current density. Every NMOS device sits in a p-well of its own,
   so that the two halves see the same body bias. VBL now settles within
   about 100 ns of the ramp.
2. With the PMOS diode on the same middle node, the PMOS branch pulled that
   node 20 mV low at ff_hot and VBL followed it. The PMOS branch now has a
   divider of its own and runs at about 0.1 uA, so it clamps VBL from above
   without setting it.

4 Controller and co-simulation
==============================

1. vlnggen names its library after a source ending in .v, and wrote
   build/rtl/.so for SystemVerilog sources. The Makefile gives it a .v link
   to the wrapper.
2. d_cosim keeps simulating with every output at 0 when its library fails to
   load, and ngspice still exits 0. The co-simulation test checks that the
   library exists and fails on a load message in the log.
3. ngspice expands no environment variable in the d_cosim library path, and a
   model inside a subcircuit cannot be overridden from the deck. The
   subcircuit uses the model name sram_ctrl_rtl, which each deck defines.
4. dac_bridge has no delay parameter. A d_buffer on every output carries the
   controller's delay.
5. A reset that arrives in the restore phase clears both flops of a phase pair
   at once, and their XOR could pulse wl_en and pre_b. The phase outputs are
   gated with rst_n.

5 Core timing and bitline restore
=================================

1. At tt the first access bench showed VBL falling by 150 mV after each
   write. Precharge turned on while the write drivers were still on, and the
   drivers pulled the rail through the precharge switches. Precharge is now a
   kit NOR of pre_b, the buffered we_en, wle and sae, so it waits for the
   drivers, the row and the sense amplifier to turn off.
2. The sense chain of six long-channel stages fired sae 1.3 ns after the
   wordline, when the cell had discharged its bitline to 0.5 V and the
   StrongARM common mode had fallen to 0.3 V. Resolution took 4.7 ns. The
   chain now follows a replica of the row driver and its wordline load, with
   two stages after it.
3. The StrongARM input pair, 3 um2 a side, draws a channel charge close to a
   bitline's own 25 fF when sae rises, and the cell keeps discharging its
   bitline until the row closes. At ss_cold each read left the rail about
   10 mV lower, VBL settled 80 mV below half supply, and every read after the
   first returned the previous word. Larger decoupling (12 pF) and a stronger
   follower did not close the gap. The column now restores the pair and the
   sense nodes to full rail from q late in every read, as a DRAM sense
   amplifier does, so that equalization returns VDD/2 and the rail supplies
   no read residue.
4. With the restore in place, VBL rose by about 20 mV with every read and
   ended 318 mV high at tt after sixteen reads. The restore drivers clear up
   to 0.5 ns after sae falls, and precharge began while they still drove the
   pair, so the high side pushed charge into the rail through the precharge
   pfets. sae now reaches the precharge NOR through a kit delay cell.
5. At ss_cold the precharge switches of 0.6/0.15 took about 20 ns to return a
   50 mV residue, because the pfets are off at half supply and the lvt nfets
   are near threshold with their sources at 0.75 V. The equalizer was widened
   to 4 um and the lvt precharge switches to 2 um.
6. The 16 um read switches toggled twice in every read, which cost about
   70 uA of the read current budget, and their late opening no longer served
   a purpose once the restore drove both sides. They now open only in
   writes, which also keeps the full-rail write swing off the sense nodes.
7. VBL still settles 31 to 82 mV above half supply after sixteen accesses,
   rising with writes and reads alike. Each switch edge leaves its channel
   charge on the pair, and the pair hands it to the rail at the next
   precharge. A variant without read switches, with matched restore switches
   and twice the bleeder current, kept VBL within 12 mV through writes at
   tt, but reads still pumped it 77 mV high, and at fs_cold the first read
   after a run of writes failed with VBL 36 mV low. The nonlinear gate
   capacitance of the StrongARM inputs on the bitlines moves the equalized
   level, and a read restore that starts before a slow decision drives the
   old q back into the pair. The variant was not kept, and the row stays
   open.

6 Macro benches
===============

1. The first macro stimulus held ce high while reset was released, so an
   access took place before the first scheduled cycle. Every input now stays
   low until the first cycle.
2. With ngspice's default sparse solver the macro bench ran for more than 15
   CPU minutes at tt. KLU is selected for every run of the configuration,
   which halved the time of a 180 ns section of the macro bench.
3. The whole run on the column of section 9, item 12, took 186.5 CPU
   minutes against 180. The change had not added Newton iterations to the
   macro bench (55,872 at ss_cold against 56,568 before it), but the macro
   runs took 105.4 CPU minutes against 93.8 in the whole run before. The
   access bench's 7,116 timepoints were all set by its 20 ps maximum step,
   so that step went to 40 ps after a comparison at every corner (section 4
   of the design review), and the next whole run took 151.1 CPU minutes.
4. Storing the access bench's two words with initial conditions instead of
   write cycles was tried to save CPU and dropped: without the writes the
   reads were faster (4.16 against 4.42 ns at ss_cold, 3.56 against 3.78 ns
   at fs_cold), so the writes set the worst case that the bench must see.

7 Read path repairs
===================

1. The registered wl_en took 1.07 ns from the clock pin at ss_cold in the
   gate-level controller, because a flop's clock-to-output and two gates lay
   on the path. wl_en is now the clock gated by a latch that captures ce in
   the low phase, which gives 0.205 ns. The kit's clock-gate cell has no
   reset, so a reset pulse in the access phase would reopen the row with the
   address cleared, and the gate is a reset latch and an AND instead.
2. Yosys turned the reset latch into a plain latch with its gate and data
   decoded from rst_n, and merged pre_b with wl_en behind a buffer. The RTL
   names the kit cells when it is synthesised, with one AND for each output.
3. With the controller on vddp, the read current bench counted about 19 uA of
   controller current, which the specification's row leaves out. The
   gate-level controller now has a supply of its own in the timing benches.
4. Benches that saved a sense-amplifier port by its inner name stopped with
   "no such vector" only at the end of a run, because ngspice names a port's
   node after the parent's net. The saves use the column's net names.
5. At ss_cold the lvt input pair is near threshold. A decision took 2 ns or
   more once the gates fell to 0.55 V, and a 6/0.5 device carries 0.05 uA at
   a 0.45 V gate, so no size resolves there. The read keeps the high-side
   input near VBL instead, and the pair became 10/0.3, the fastest shape of
   3 um2.
6. The reset devices on the StrongARM's inner nodes let the input pair pull
   both of them down before the latch could turn on. They were removed, and
   the inner nodes now precharge through the latch nfets, from the same level
   in every read within 3 mV.
7. As the tail turned on, the input channels pulled the sense nodes down by
   80 to 100 mV at ss_cold. Gate capacitors from sae onto the inputs (lvt
   3/0.5) return part of that charge, and a 60 mV read at 0.7 V resolves in
   0.29 ns instead of 0.44 ns.
8. Read switches of 4 um gave 11.6 mV of offset sigma at ss_cold, because
   mismatch of a near-threshold switch turns the StrongARM's input charge into
   offset. 6 um switches with the sae capacitors gave 6.35 mV.
9. With the restore enable devices on the pair side, their inner nodes kept
   the previous read's levels and were shared onto the pair when rs rose,
   85 mV toward the old data at ss_cold. The enable devices now sit at the
   rails and the decision devices on the pair.
10. 16 um read switches, or sense nodes restored to full rail, left the column
    pushing 6 to 8 fC into VBL per read and a residue of 41 to 57 mV at
    ss_cold. Balanced 6 um switches that open when rs rises cut this to 1 to
    2.4 fC and 8.3 mV.
11. A faster wordline enable did not bring sae earlier, because sae is timed
    by the replica row from the replica output. It widened the bitline signal
    from about 100 to 140 mV and lowered the StrongARM's common mode, so
    access at ss_cold went from 4.42 to 4.48 ns with the earlier StrongARM.
12. rd_en can fall before the replica output at the end of a read, and the
    wordline cut, taken from sae_b alone, then reopened the row for about
    0.6 ns at ss_cold. The cut is now held by a set-reset gate until the
    replica output falls.

8 Equalization and VBL
======================

1. The StrongARM reset lifted the high sense node and its bitline to 1.85 V
   at ss_cold, and the pair then settled near 0.92 V, which an nfet switch
   with 0.75 V of gate drive drains slowly. The equalizer and precharge
   switches became nfet_01v8_lvt at L = 0.5, which at ss_cold carries about
   four times the current of L = 0.15 at the same width.
2. The precharge turn-off lagged pre by the long-channel inverter, and the
   write drivers and the opening row pulled VBL down by 120 mV at sf_hot
   through switches still on. pd_b now rises through a strong pfet, so only
   the turn-on of precharge is delayed.
3. Every access left charge on each pair, 14 to 26 fC at ss_cold and sf_hot,
   and the reference moved 75 mV when it sank 5 uA at ss_cold. Each bitline
   got a charge bucket, a MOS capacitor emptied to ground in the access phase
   and shared with the bitline in the restore phase, and the follower and
   bleeder were doubled.
4. Buckets emptied only in reads looked right while the late precharge
   turn-off still drained VBL into the write drivers. Once that was mended,
   writes left charge of their own, and the buckets are emptied in every
   access.
5. With the repaired sense path the reads no longer pushed charge into VBL
   at ss_cold, so buckets sized for the earlier column pulled VBL 42 mV low
   after back-to-back reads, while writes left it 8 mV high. Without buckets
   the writes pushed it 77 mV high, and with half-size buckets in every
   access writes ended 40 mV high at ss_cold and 49 mV high at sf_hot. The
   bitline buckets now take only the read share and col_write holds
   write-only buckets for the rest, emptied while we_en is high.
6. The long-channel switches, the read-switch gates and the sae capacitors
   took the read current to 357 uA at tt, over the specification's 350 uA,
   about 120 uA of it in the gate charge of the pre and pd lines. The
   precharge switches to VBL were halved to 2/0.5, because the equalizer
   does most of the work, and the sae capacitors went to 2/0.5, which gave
   340 uA. With the smaller switches the read share of the buckets was
   raised to 0.6/0.8, and VBL ended every restore phase within 18, 14 and
   25 mV of VDD/2 at ss_cold, sf_hot and ff_hot (macro bench, schematic).

9 Column layout
===============

1. The first standalone GDS of sense_amp held the kit's SRAM macro cell of
   the same name instead of the drawn block, because ``load sense_amp`` finds
   that cell on Magic's search path. Every layout script now creates its cell
   in memory with ``cellname create`` before loading it.
2. ``save build/layout/CELL`` renames the cell to the path, and the GDS then
   held no cell of the block's name. The scripts set the folder with
   ``cellname filepath`` and save by name.
3. The outline property FIXED_BBOX is read back in Magic's internal units
   (0.005 um) but written in the .mag file at 0.01 um, so outlines taken from
   ``box values`` came out twice the size. Each script gives the property in
   um times 100, and column.tcl reads block heights from the property, not
   from the bounding box, because the cell's shared rails overhang its
   outline by 0.31 um.
4. The cell's change of diffusion width from the 0.50 um access device to the
   0.42 um pull-down costs 0.045 um of height beyond two-gate spacing (poly.7
   and poly.4), and shapes at the shared top edge first failed metal-2
   spacing against their flipped neighbour. A shape at a shared edge now
   either reaches the edge and merges with its mirror or keeps half the
   spacing rule from it.
5. The first column ran all six metal-3 straps over its whole 110 um height.
   In the extracted column pre carried 33.5 fF and pre_b 29.4 fF of wiring
   against an estimate of 1 fF, most of it to the neighbouring straps 0.3 um
   away, and the macro's read current rose from 340.4 uA on the schematic
   to 518.4 uA at tt. Each strap now runs only between its lowest and
   highest via stack, and over the array pre and vbl move into the room
   that vddp and pre_b leave, which took pre to 20.7 fF and pre_b to 1.0 fF.
6. With the extracted load the pre line rose in about 4 ns at ss_cold, and
   the sense nodes ended the restore phase after a write up to 106 mV from
   VBL (pair_residue). The sense nodes had also followed the bitlines at the
   start of each write, because we_en rose in 2 ns and the read switches
   stayed closed until it did. we_en is now driven by a buf_8 and an inv_8.
7. The stronger pre buffer (buf_16) sharpened the precharge turn-off, and
   at ss_cold the read slowed from 4.97 to 5.36 ns on the extracted column,
   because the sense nodes entered integration lower. With we_en on a buf_8
   the sense nodes no longer follow a write, so the pair residue at ss_cold
   was 3.3 mV with pre back on a buf_8, and the buf_8 was kept.
8. On the extracted column the StrongARM resolved slowly at ss_cold: set_b
   and rst_b carried 10 to 11 fF of wire to the restore inverters in
   col_write, and with the sense nodes near 0.64 and 0.41 V at sae the latch
   stalled near 0.4 and 1.2 V for about a nanosecond before s released the
   output keeper. Access read 4.97 ns at ss_cold against 3.85 ns on the
   schematic column with no wire loads. The restore drivers now take s and r
   from the sense amplifier's own inverters, so the column wire hangs on
   inverter outputs and set_b and rst_b stay inside sense_amp.
9. The sense-amplifier offset sigma over 40 samples rose on the extracted
   column to 14.5 mV at fs_cold (9.07 mV on the schematic column with no
   wire loads, same seeds). Runs of the same 40 samples on edited extracted
   netlists traced it to two causes: the latch pfets drawn as two 0.75 um
   fingers (12.4 mV with each merged into one 1.5 um device) and the wire on
   set_b and rst_b (11.9 mV without it, 10.2 mV without both). Taking out
   every wiring capacitor left 14.7 mV, so the wire on the sense nodes was
   not the cause. The latch pfets are now single 1.5 um fingers and the
   restore drivers take s and r, which gave 11.0 mV at fs_cold and 9.2 mV at
   ss_cold.
10. The read-share buckets, sized on the schematic column's estimated
    loads, left VBL 35.3 mV high after reads at ff_hot on the extracted
    column. They went to 0.9/0.8 (23.2 mV at ff_hot, 17.8 mV at ss_cold;
    item 12 gives their present size), which grew bl_precharge by 0.30 um,
    because the wider capacitors pushed the equalizer pfet into the n-well
    tap.
11. Diffusion 0.2 um from a side edge, as the first floorplan allowed, puts
    the implants 0.075 um from the edge, so two abutting columns would fail
    implant spacing. col_write keeps its diffusion 0.315 um from the side
    edges. Via stacks to the straps, 0.63 um apart, leave no room for a
    metal-2 track between them, so tracks in col_write jog around them.
12. The read current stayed at 460.5 uA at tt on the extracted column after
    the strap change of item 5. A run with a sensing source in the supply of
    each consumer (an edited copy of the read_current run, extracted column)
    put 68.6 uA in the pre buffer alone, with 20.7 fF of wire on pre in each
    column, whose strap crossed the 26.7 um array to reach the precharge at
    the top. The precharge now sits between col_write and the array, so that
    pre, pre_b and vbl stay in the periphery (pre 15.4 fF of wire). The pair residue at ss_cold was 0.75 mV against 10 mV, so the
    equalizer went from 4/0.5 to 2/0.5, the precharge switches to VBL from
    2/0.5 to 1/0.5 and the sense-node equalizer from 2/0.5 to 0.84/0.5.
    These return less channel charge to the pair when they turn on, and VBL
    then ended reads 31 mV low at ss_cold (limit 30 mV) with the 0.9/0.8
    read-share buckets; at 0.6/0.8 it was 24 mV low at ss_cold and 15 mV
    high at ff_hot, and the buckets are now 0.5/0.8. The read current fell
    to 428.7 uA, still over the limit (doc/attempts/read_current_3.rst).
13. Two further cuts were tried on the schematic sense-amplifier offset
    bench at fs_cold with the same 40 samples and dropped: the read-switch
    pfets with their inverter removed (about 25 uA less read current, offset
    sigma 8.62 to 9.55 mV, and an unmatched channel charge on every switch
    edge that VBL would have to absorb) and the sae capacitors halved
    (offset sigma 8.62 to 11.03 mV).
14. Two copies of the column side by side at its pitch failed nwell.2a: the
    n-wells of sense_amp and bl_precharge ended 0.2 um inside each side
    edge, so the wells of neighbouring columns stood 0.4 um apart against
    1.27 um. They now reach both edges and merge with the neighbour's, as
    col_write's already did, and the pair passed KLayout's and Magic's
    decks.

10 Access model and controller flow
===================================

The figures below come from single-bench runs of the access bench
(``signoff sim signoff/microcache.toml access``) on the extracted column,
with the model's block runs in the same bench.

1. The first model took its sense delay from a column run whose sae rose in
   0.06 ns (20 to 80%) through 500 ohm, while the macro's sae rises in
   0.26 ns at tt and 0.33 ns at ss_cold behind its driver and 16 columns.
   The StrongARM decided in 0.28 ns in the block run against 0.51 ns in the
   macro at tt, and the model read 7% short there. The path run now records
   the shape of the sae edge as the core drives it, and the column's sense
   run replays that shape. The row cut, 0.19 ns after sae at ss_cold, is
   replayed the same way.
2. The cell current falls as its bitline falls, so a constant current gave
   347 mV of bitline signal at sae at ss_cold against about 250 mV in the
   macro. The cell current is now taken at VBL and 0.3 V below it, and the
   signal follows the resulting exponential approach.
3. At the cold corners the StrongARM's decision depends strongly on the
   common mode at its inputs. The column's sense run at ss_cold with its VBL
   held 50 mV low decided in 0.90 ns against 0.60 ns, about 6 ps per mV. The
   model read 9.4 and 11.8% short at ss_cold and fs_cold in the whole run of
   commit 3732811, and 11.6 and 16.0% short in that of commit d8b31d9,
   against the 15% limit (doc/attempts/model_agreement_1.rst to
   model_agreement_3.rst). Probes of the macro at fs_cold found three
   causes: VBL 35 to 40 mV lower at sae than in the sense run, because one
   reference serves 16 columns; a precharge, restore and sae end scheduled
   by the sense run itself rather than by the controller; and reads of the
   same data twice in a row, where the macro's worst read follows one of
   the opposite data (item 8). The sense run now replays pre, pre_b, sae,
   rs and rs_b from the path run, reads the opposite data before each
   measured read, and loads the reference with 15 times the column's own
   current from VBL. The model then read 3.4% short at fs_cold
   (doc/attempts/model_agreement_4.rst).
4. Eight columns in one deck, each with its own mismatch draw, took 66 s for
   their offset search against 34 s for eight decks of one column, because
   the step control follows the union of their edges. Each offset sample of
   the model is its own deck.
5. The flow could not meet the address lag check (a[3:0] no later than wl_en
   plus the 0.3 ns margin of the replica) at the slow Liberty with wl_en
   taken straight from the clock gate, because the address registers' clock
   to output is longer than the AND gate's. Three clkbuf_1 ahead of each
   clock-gate AND met it, but they delayed both edges, and the flow's
   mapping of the phase outputs (an XOR, an AND and a buf_4 on we_en) was
   slower than Yosys's. wl_en and pre_b fell 0.35 ns later and we_en 0.4 ns
   later after the falling edge, which shortened the restore phase, and the
   sense nodes ended the first write 20.0 mV from VBL at ss_cold in the
   whole run of commit 3732811 (pair_residue, limit 10 mV; 7.09 mV before).
   The clock now enters each clock-gate AND twice, on pin A directly and on
   pin B behind the delay cells, so only the rising edge waits, and OpenSTA
   times the AND through pin B alone, which is exact for the rise that the
   lag check needs. Giving the phase outputs the gates of Yosys's mapping
   still left we_en 1.14 ns after the falling edge at ss_cold, because the
   falling-edge flop's clock to Q and the port buffer stood in the path, so
   we_en now also passes an AND with the clock and falls 0.36 ns after the
   falling edge. The same AND on rd_en delayed its rise, which gates sae,
   and the access time at ss_cold went from 4.52 to 4.75 ns, so rd_en keeps
   the two gates alone; the precharge does not wait for it.
6. With the sense chain started from the replica's row select, the planted
   fault of this part, sae fires before the selected row opens, and the
   wordline cut then holds the row shut. The path measurement first stopped
   there with an error. A row that never opens is now measured as no
   integration time, so the model gives no bitline signal and the
   read_signal row fails, instead of the bench failing to run.
7. With the restore phase starting earlier (item 5), the whole run of commit
   d8b31d9 read VBL at the end of the restore phases up to 23.3 mV from
   half supply at tt and 25.4 mV at ss_cold, against 5.8 and 22.8 mV in the
   whole run of commit 4865932 (limit 30 mV), while the pair residue fell
   from 7.09 to 2.11 mV at ss_cold. The earlier precharge leaves the pairs
   closer together but moves more charge onto VBL, and the read scheme's
   buckets were sized for the later start. This margin was not restored.
8. The StrongARM's inner nodes, the drains of the input pair, have no reset
   device since section 7, item 6, and precharge only through the latch
   nfets, which turn off once the nodes reach about a threshold below VDD.
   In the probes of item 3 at fs_cold they stood up to 180 mV apart at the
   next sae after a read of the opposite data or a write, and the decision
   first has to undo that imbalance: the column's sense run decided in
   0.88 ns at 29 mV of bitline signal but 1.09 ns at 514 mV. The 3 mV of
   section 7, item 6 therefore does not hold for a read after the opposite
   data at fs_cold. The access model now reads after the
   opposite data, which is the slow case, and the reset of the inner nodes
   belongs to the change of the read scheme that the read current needs;
   it is not changed here.

11 Read scheme comparison
=========================

The two ways of the read scheme were compared on edited copies of the
extracted column of commit 88c5125 (doc/attempts/read_current_4.rst and
read_current_5.rst). The figures below come from those runs.

1. Read switches opened by the column's own decision saved 21.7 uA, to
   407.1 uA at tt. The rs and rs_b drivers went, but the local rd_on and
   rd_off now also drove the four restore enables, so the switch-gate group
   grew from 51.3 to 63.7 uA. The way was dropped.
2. Closing those switches as sae falls, instead of when s and r return low,
   left the charge of the sae capacitors and the input pair on the
   isolated sense nodes, about -250 aC a read at ss_cold, and VBL ended
   the restore phases 38.9 mV from half supply at ss_cold and 37.2 mV at
   fs_cold. The switches must stay closed until the restore has driven
   the sense nodes.
3. With the StrongARM's gates on the bitlines and the write buckets kept,
   VBL ended the restore phases 37.1 mV low after writes at ss_cold,
   because the writes now swing the StrongARM's gates and wiring and the
   write buckets sank too much. Without the write buckets VBL stayed within
   13.4 mV at every corner run.
4. Reset pfets of 0.42/0.15 on the StrongARM's inner nodes, gated by sae,
   cleared the levels that the previous read leaves there (27 mV apart to
   none in a column run at fs_cold) but let the input pair pull both nodes
   down before the latch turned on, as section 7, item 6 found, and access
   at ss_cold went from 5.19 to 5.98 ns. They were dropped.
5. With the StrongARM's gates on the bitlines, the input pair at 5/0.3 and
   the sae capacitors halved to 1/0.5, access read 5.19 ns at ss_cold
   against the 5 ns limit, and a larger pair only slowed the read
   (5.25 ns at 7.5/0.3, 5.74 ns at 10/0.3). With the capacitors kept at
   2/0.5 and the pair at 5/0.3 the read took 4.44 ns. Their kick as sae
   rises probably lifts the StrongARM's common mode; that was not
   measured.

12 Drawn read scheme
====================

The first way was drawn with the sizes of its fifth form. The near-offset
bench (benches/near_offset.py), which reads about 3 mV of either sign after a
read of the opposite data, then found the faults below on the extracted
column. Items 1 to 4 were each confirmed on an edited copy of that run's
extracted netlist before the layout changed, and the figures are from
single-bench runs of the bench.

1. The set_b track of sense_amp ran 0.21 um beside the bitline track for
   14 um (1.46 fF set_b to bl, 0.02 fF to blb, and the same for rst_b and
   blb). As set_b falls in a decision for bl it pulls bl down, so the latch
   fed its own output back against its input, and a 7 mV read at ss_cold
   stalled with both outputs near 0.6 V. The tracks were reordered to bl, s,
   set_b, rst_b, r, blb, which leaves 0.17 fF on each side.
2. The inner nodes xp and xn have no reset and kept up to 80 mV of the
   previous decision, which kicked the pair by several mV toward the previous
   data as sae rose. A pfet between them, on while sae is low, clears it. At
   0.42/0.15 with standard threshold it barely conducts at ss and -40 C,
   where xp and xn sit near 0.9 V, and a read of -3 mV after a read of 1 still
   went to 1. It is an lvt pfet of 0.42/0.35.
3. In a slow decision set_b and rst_b fall together, and the s and r
   inverters (0.84/0.42) both rose part way, which turned on the restore of
   both bitlines before the decision: up to 435 uA at fs_cold, with the pair
   driven 1 V toward the previous data. The inverters are now 0.42/0.15 pfet
   and 1.0/0.15 nfet, so they switch only once an output is well below
   mid-supply, and the restore's current before the decision is below 1 nA.
4. The precharge left the pair 5.5 mV apart (bl low) as sae fired, because
   pre and pd_b coupled to the two bitlines unequally (0.21 against 0.10 fF
   and 0.14 against 0.24 fF). The pre strap was widened over the column's
   centre and the pd_b wiring mirrored, and the pair now starts within
   0.15 mV.
5. The gate line of each restore pull-down ran beside the bitline it pulls
   down (0.86 fF), so a rising r_h lifted bl by about 14 mV just as the
   decision for r was being made. The hold lines now run beside the other
   bitline, where their edge helps the decision.
6. At tt the kept output still biases the next decision toward the previous
   data. The q and qx drivers take their gates from set_b and rst_b, and the
   one that must switch pulls back on its gate as the outputs fall together.
   A read of -3 mV after a read of 1 went to 1, and one of -4 mV went to 0.
   The near-offset rows are judged at ss_cold and fs_cold, where both signs
   of 3 mV read correctly, and the kept output was left as it is. The same
   read went to 1 at the crossing ff, 125 C, 1.95 V with high passives
   (runs/crossings.txt).
7. The d track passes beside bl (1.83 fF, 0.03 fF to blb). d changes only on
   the rising clock edge, while the precharge still holds the bitlines, so it
   leaves nothing on the pair at sensing. q couples 1.41 fF to blb and
   switches only after the decision.
8. The scheme's target of 320 uA of read current at tt was missed by
   4.3 uA: the whole run of commit df0d395 read 324.3 uA on the extracted
   column, within the 350 uA limit (the fifth form had read 330.7 uA on its
   edited netlist). The split by consumer is in
   doc/attempts/read_current_6.rst. The other targets were met in that run:
   VBL within 13.4 mV of half supply after every restore phase, offset sigma
   at most 8.3 mV, access 4.37 ns at ss_cold and standby 40.0 uA at ff_hot.
9. The sense_amp layout labelled eight of its ten schematic ports. The
   set_b and rst_b tracks, which end at the s and r inverter gates, had no
   label, so the leaf alone extracted without those two ports and could not
   be matched against its own schematic. The column, matched as a whole,
   takes both names from its schematic, and its configuration never
   extracts the leaf. Both tracks are now ports of the leaf, and
   signoff/sense_amp.toml matches the leaf by itself. The column's netlist
   from ``signoff extract signoff/column.toml column`` is the same, byte for
   byte, before and after the labels.
