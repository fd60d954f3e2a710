# microcache-halfbitline

microcache-halfbitline is a 16-word by 16-bit single-port 6T SRAM macro for the
level-one cache of a low-power processor, on SKY130, for 1.5 to 1.95 V and -40
to 125 C. Its bitlines idle at half the supply (VBL) instead of the full rail,
which lowers the read disturb of the low storage node. A DRAM-style reference
holds the VBL rail, a StrongARM latch with an nfet_01v8_lvt input pair senses
at the 0.75 V common mode, and a SystemVerilog controller sequences the core
on the two phases of a 50 MHz clock.

The leaf cells are xschem schematics, the upper levels are SPICE, and the
controller is co-simulated in ngspice through d_cosim and Verilator. This is a
first cut on transistors. The column is not drawn yet, so every figure below
comes from schematic netlists.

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
      ^ wle                    |   col_write     write, read restore, switches|
 +-------------+   sae         |   sense_amp     StrongARM, latch, buffer   |--> dout[15:0]
 | wl_timing   |-------------->|                                            |
 +-------------+               +--------------------------------------------+
                                           ^ VBL
                               +------------------------+
                               | vbl_ref                |
                               +------------------------+
```

## 2 Results

RESULTS_TABLE

## 3 Ports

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

The block ports are those of the plan, with one change. col_write also
takes the sense amplifier's output q, because late in every read it drives
the pair, and through the read switches the sense amplifier inputs, back to
full rail from q. Equalization then returns the pair to half the supply, so
the reference supplies no read residue. The read switches open only in
writes. Inside sram_core the precharge enable is a kit NOR4 of pre_b, the
buffered we_en, wle and a delayed sae, so that precharge never overlaps a
driven bitline, an open row or a read restore.

## 4 Getting started

Two commands set up and run the design. The first builds everything and runs
the macro bench at the typical corner. The second is the test command, which
continuous integration runs too: it builds everything from source, runs the
pytest tests, runs `signoff run` on each configuration in signoff/, and
prints signoff/pending.

    make bench BENCH=macro CORNER=tt
    make check

A whole `make check` took about 23 minutes on eight cores and about 145 CPU
minutes in all.

## 5 Tools

The project needs these tools on PATH: `signoff` (the sign-off), ngspice 45
with KLU and d_cosim, xschem, Verilator, Python 3 with numpy, scipy and pytest,
and the SKY130 PDK under `$PDK_ROOT`. `signoff run` prints its verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on signoff/pending.

## 6 Source tree

The folders follow the views of the macro.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, typed out by schgen.py from the device tables in desc/ |
| spice/ | upper levels, typed out by gen_netlists.py, and the controller bridges |
| rtl/ | sram_ctrl and its co-simulation wrapper |
| benches/ | ngspice decks, macro-level ones typed out by gen_benches.py |
| model/ | SNM extractor, waveform measurements and the cycle schedules |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | pytest tests and their cases |
| doc/ | design review, design notes and attempt records |
