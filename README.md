# microcache-halfbitline

microcache-halfbitline is a 16-word by 16-bit single-port 6T SRAM macro for the
level-one cache of a low-power processor, on SKY130, for 1.5 to 1.95 V and -40
to 125 C. Its bitlines idle at half the supply (VBL) instead of the full rail,
which lowers the read disturb of the low storage node. A DRAM-style reference
holds the VBL rail, a StrongARM latch with an nfet_01v8_lvt input pair senses
at the 0.75 V common mode, and a SystemVerilog controller sequences the core
on the two phases of a 50 MHz clock.

The leaf cells are drawn xschem schematics and the upper levels are SPICE.
One bit column (16 cells, precharge and equalizer, write drivers, restore
drivers and the sense amplifier) is drawn in Magic by Tcl scripts
under layout/, and every macro-level bench simulates its extracted netlist.
The controller goes through the kit's stock OpenROAD flow onto
sky130_fd_sc_hd, and the timing benches (access, read_current) simulate the
routed netlist as the kit's transistor-level cells, so the read path is
transistors from the clock pin to dout. The function benches co-simulate the
controller's RTL in ngspice through d_cosim and Verilator, with bridge delays
taken from the routed controller's access run at ss_cold. A Python model of
access time and read failure rate takes its parameters from block runs at
each corner and is checked against the transistors. The datasheet is
doc/datasheet.rst.

## 1 Block diagram

The macro contains the blocks shown in the following figure.

```
 clk rst_n ce we addr[3:0] din[15:0]
      |
 +------------------------------+
 | sram_ctrl  (SystemVerilog)   |  a[3:0]  d[15:0]  pre_b  wl_en  we_en  rd_en
 +------------------------------+
      |                    |
 +-------------+  wl[15:0] |   +--------------------------------------------+
 | row_decoder |-------------->| column  x16                                |
 | 4 to 16     |               |   bl_precharge  equalizer, precharge to VBL|
 +-------------+               |   sram_cell     x16                        |
      ^ wle                    |   col_write     write, read restore          |
 +-------------+   sae         |   sense_amp     StrongARM, latch, buffer   |--> dout[15:0]
 | wl_timing   |-------------->|                                            |
 +-------------+               +--------------------------------------------+
                                           ^ VBL
                               +------------------------+
                               | vbl_ref                |
                               +------------------------+
```

## 2 Results

The figures below come from the whole run of `.ci/run` on a clean clone of
commit df0d395 on 2026-12-27 (`signoff run` on signoff/column.toml and
signoff/microcache.toml, fixed seeds). Every macro-level bench simulates the
extracted column, with the rest of the macro (decoder, wl_timing, vbl_ref,
kit buffers and the routed controller as kit transistor cells) from
schematic and kit SPICE netlists; signoff's table calls such a run "on the
schematic" because not every block is extracted. The kit SPICE netlists
carry no junction areas or wiring, and the access figures are for nominal
devices. The snm bench runs the schematic cell, as its rows ask. Figures
marked model come from model/access.py on block runs at the same corner.
Each row is the worst over the corners that it names.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, bit errors | 0 | 0 | tt | extracted column | met |
| function, bit errors | 0 | 0 | every corner | extracted column | met |
| function_1v4, bit errors (stretch) | 0 | 0 | tt, 1.4 V | extracted column | met |
| access_time | at most 5 ns | 4.37 ns | ss_cold, 1.5 V | extracted column | met |
| model_agreement | at most 15 % | 0.8 % | ff_hot, 1.5 V | model against extracted column | met |
| read_snm, lowest of 100 | at least 50 mV | 199.0 mV | sf_hot, 1.5 V | schematic cell | met |
| write_trip, lowest of 100 | at least 150 mV | 340.0 mV | ff_hot, 1.5 V | schematic cell | met |
| snm_gain, lowest of 100 (stretch) | at least 1.3 | 0.847 | ss_cold, 1.5 V | schematic cell | missed |
| sa_offset, sigma of 40 | at most 12 mV | 8.3 mV | ff_hot | extracted column | met |
| standby_current | at most 50 uA | 40.0 uA | ff_hot | extracted column | met |
| read_current | at most 350 uA | 324.3 uA | tt | extracted column | met |
| ctrl_bench, failures | 0 | 0 | RTL | Icarus | met |
| ctrl_reset, unknown outputs | 0 | 0 | RTL | Icarus | met |
| ctrl_setup_slow, ctrl_hold_slow | slack at least 0 | 0.260 ns, 0.547 ns | ss_n40C_1v44, 5% derate | routed controller, OpenSTA | met |
| ctrl_setup_fast, ctrl_hold_fast | slack at least 0 | 0.272 ns, 0.139 ns | ff_n40C_1v95, 5% derate | routed controller, OpenSTA | met |
| ctrl_route | no violation | 0 |  | routed controller | met |
| vbl_idle (own row) | at most 30 mV | 3.4 mV | ff_hot | extracted column | met |
| vbl_restore (own row) | at most 30 mV | 13.4 mV | ss_cold | extracted column | met |
| pair_residue (own row) | at most 10 mV | 3.62 mV | ss_cold | extracted column | met |
| sae_pulses (own row) | at most 1 | 1 | every corner | extracted column | met |
| near_offset_sign (own row) | 0 wrong bits | 0 | ss_cold, fs_cold | extracted column | met |
| near_offset_hold (own row) | at most 10 mV | 2.01 mV | fs_cold | extracted column | met |
| read_signal (own row) | at least 100 mV | 381 mV | ss_cold | model | met |
| sense_resolution (own row, stretch) | at most 1.0 ns | 0.80 ns | fs_cold, 1.5 V | extracted column | met |

The access time and the model's figure at each corner (1.5 V) are given in
the following table.

| Corner | Transistors | Model | Difference | Bitline signal at sae (model) |
|---|---|---|---|---|
| tt | 2.92 ns | 2.90 ns | 0.6 % | 376 mV |
| ss_cold | 4.37 ns | 4.38 ns | 0.2 % | 472 mV |
| ff_hot | 2.22 ns | 2.20 ns | 0.8 % | 312 mV |
| sf_hot | 2.55 ns | 2.53 ns | 0.8 % | 328 mV |
| fs_cold | 3.53 ns | 3.54 ns | 0.4 % | 396 mV |

The StrongARM's input pair sits on the bitlines, and the decision itself
turns the restore on and holds it until the StrongARM has reset, so a read
switches only the wordline, sae, the precharge lines, the StrongARM, its
decision and the restore. Of the 324.3 uA of read current, 65.2 uA was
drawn from vdda and 259.0 uA from vddp, and by consumer the sense
amplifiers took 99.6 uA, the restore 53.4 uA, the pd drivers 38.6 uA, sae
and its driver 38.0 uA, the pre lines 27.6 uA, vbl_ref 26.4 uA and the
cells, decoder and other buffers the remaining 40.7 uA. The two ways
of this scheme were compared on edited copies of the extracted column before
it was drawn (doc/attempts/read_current_4.rst and read_current_5.rst), and
the drawn scheme is recorded in doc/attempts/read_current_6.rst. Reads of
3 mV of either sign, each after a read of the opposite data, decide
correctly at ss_cold and fs_cold, and the pair moves at most 2.0 mV toward
the previous data before the decision. The sense-amplifier offset sigma is
6.6 to 8.3 mV over the five corners. `make crossings` on the same commit
held every row at six crossings of the ranges, with the column extracted,
except that one near-offset read at ff, 125 C and 1.95 V with high passives
followed the previous data (doc/design_review.rst, section 4; that row is
judged at ss_cold and fs_cold). Both configurations ended SIGNOFF PASS.
The whole run took 60 min of wall time and 282 CPU minutes, against the 180
CPU minutes of the architecture's simulation-time budget
(doc/design_review.rst, section 3), so signoff/pending lists that budget
beside two parts of the project's own that are not built. The whole run of
commit e443a9e gave the same figures in 261 CPU minutes, and its three
configurations, signoff/sense_amp.toml among them, ended SIGNOFF PASS.
The datasheet (doc/datasheet.rst) gives the model over the supply and
temperature grid.

## 3 Layout

The drawn column is 4.80 um wide and 98.87 um tall (474.6 um2). From the
bottom it stacks sense_amp (33.05 um), col_write (18.80 um), bl_precharge
(17.30 um) and sixteen cells of 1.67 um with alternate rows flipped so that
neighbours share their rails, with 1 um between blocks. The precharge sits
below the array so that the pre strap, which switches in every read, does
not cross the array. Each block is a Magic
Tcl script of plain geometry under layout/, and layout/column.tcl places and
joins them. The bitlines run on metal 2 at the column's edges, and the
wordlines and the column's own control lines cross it on metal 1. vss, vbl,
pre, vddp, pre_b and vdda reach the blocks on metal-3 straps, each of which
runs only between its lowest and highest via stack; only vss and vdda run
over the array. The StrongARM input pair
and latch pairs are mirrored about the centre line, with dummies at the
ends. Because the StrongARM's gates sit on the bitlines, every line that
switches between the end of the precharge and the decision couples to bl
and blb alike: pre, pd and pd_b within 0.015 fF, sae within 0.07 fF, and the
latch outputs set_b and rst_b 0.17 fF to their own bitline. The hold lines of
the restore pull-downs run beside the opposite bitline, where their edge
helps the decision (doc/design_notes.rst, section 12).

signoff/column.toml judges the column alone (kind analog): DRC in the kit's
KLayout deck and in Magic's full rules, LVS against the schematic column,
capacitance extraction and one row, column_reads (the one-column bench
benches/sense_cycle.sp at tt, ss_cold and ff_hot). The macro's configuration
lists the column with its layout, so every macro-level bench simulates the
extracted column. signoff/sense_amp.toml judges the sense amplifier by
itself, drawn by the same script, with DRC, LVS against its own schematic,
extraction, one row on four reads of 30 mV of both signs
(benches/sense_amp_decide.sp at the same corners) and its width on the
column pitch. The extracted wiring on the main nets of one column is
given in the following table (signoff extract, capacitance only).

| Net | Wiring | Net | Wiring |
|---|---|---|---|
| bl | 21.7 fF | blb | 19.7 fF |
| s | 5.7 fF | r | 5.6 fF |
| set_b | 5.3 fF | rst_b | 5.4 fF |
| s_h | 3.1 fF | r_h | 2.9 fF |
| pre | 5.4 fF | pre_b | 1.1 fF |
| sae | 5.7 fF | wl (each) | 1.5 fF |

The picture below is made by `make plots` (doc/plot_layout.py) from the
column's GDS. The column is cut into four slices set side by side, the
bottom slice (sense amplifier) on the left and the top slice (array) on the
right.

![Drawn column](doc/column_layout.png)

## 4 Ports

The macro's ports are listed in the following table. In SPICE each bus is
spelled bit by bit, most significant bit first (addr3 to addr0).

| Port | Direction | Description |
|---|---|---|
| clk | in | clock, 50 MHz, high phase is the access |
| rst_n | in | asynchronous reset, active low |
| ce | in | access enable, sampled on the rising edge |
| we | in | write when high, read when low |
| addr[3:0] | in | word address |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, held until the next read |
| vdda | supply | array, precharge and reference |
| vddp | supply | periphery |
| vss | supply | ground |

The block ports are those of the plan, except that sense_amp sends col_write
s and r, the inverted StrongARM outputs, in place of set_b and rst_b, so that
the column wire hangs on inverter outputs rather than on the latch. The
StrongARM's input pair sits on the bitlines themselves, with no read switch.
The restore drivers in col_write take the pair to full rail from s and r as
soon as the StrongARM has decided. Both StrongARM outputs stay high until it
decides, and the s and r inverters switch only once an output is well below
mid-supply, so a column that has not resolved drives nothing. When sae falls,
s_b and r_b rise through weak pull-ups and hold inverters keep the
pull-downs on, so the restore holds the pair until the StrongARM has reset
(up to 2.5 ns at ss_cold). The sae chain exists once, in wl_timing. Inside
sram_core the precharge enable is a kit NOR4 of pre_b, the buffered we_en, wle
and a delayed sae, so that precharge never overlaps a driven bitline, an open
row or a read restore.

## 5 Getting started

Two commands set up and run the design. The first builds everything and runs
the macro bench at the typical corner. The second is the test command, which
continuous integration runs too: it builds everything from source, runs the
pytest tests, runs `signoff run` on each configuration in signoff/, and
prints signoff/pending.

    make bench BENCH=macro CORNER=tt
    make check

A whole `make check` took 60 minutes on eight cores and 282 CPU
minutes in all.

## 6 Tools

The project needs these tools on PATH: `signoff` (the sign-off), ngspice 45
with KLU and d_cosim, xschem, Yosys, OpenROAD with the stock flow (ORFS)
under `$FLOW_HOME`, Verilator, Icarus, Magic, netgen, Python 3 with numpy,
scipy, matplotlib and pytest, and the SKY130 PDK under `$PDK_ROOT`. `make`
checks the tools and installs the Python packages where they are missing.
`signoff run` prints its verdict on its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending.

## 7 Source tree

The folders follow the views of the macro.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, drawn, with the size and reason of each device beside it |
| layout/ | Magic Tcl scripts of the column's blocks and of the column, with the drawing helpers that bl_precharge and sense_amp share (block_draw.tcl) |
| spice/ | upper levels, typed out by gen_netlists.py, the controller bridges and the gate-level top |
| rtl/ | sram_ctrl, its co-simulation wrapper, the Yosys script and the gate-level netlist writer |
| flow/ | the controller's stock OpenROAD flow: configuration, constraints, run script and slack bench |
| benches/ | ngspice decks, macro-level ones typed out by gen_benches.py, and the access bench with the model's block runs |
| model/ | the access and read-failure model |
| measure/ | SNM extractor, waveform measurements, block-run figures and the cycle schedules |
| signoff/ | configurations, locked limits, the list of open items, and the crossings and grid configurations |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, attempt records, plots and their scripts |
| runs/ | records of the longer make targets and of one-off runs |
