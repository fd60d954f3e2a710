.. ============================================================================
.. datasheet.rst  microcache-halfbitline macro datasheet
.. ============================================================================

=========================================
microcache-halfbitline 16 x 16 SRAM macro
=========================================

1 Description
=============

microcache-halfbitline is a single-port static RAM of 16 words of 16 bits on
SKY130, for the level-one cache of a low-power processor. It runs from one
clock at 50 MHz over 1.5 to 1.95 V and -40 to 125 C. Each bit is a 6T cell
whose bitlines idle at half the supply (VBL) instead of the full rail, which
lowers the bump that a read puts on the cell's low node. A DRAM-style
reference holds VBL, a StrongARM latch with an nfet_01v8_lvt input pair
senses at the 0.75 V common mode, and a SystemVerilog controller sequences
the core on the two clock phases: the high phase is the access and the low
phase restores the bitlines.

The macro contains the blocks shown in the following figure. There is one
column per bit and no column multiplexer.

::

   clk rst_n ce we addr[3:0] din[15:0]
        |
   +------------------------------+
   | sram_ctrl  (SystemVerilog)   |  a[3:0]  d[15:0]  pre_b  wl_en  we_en  rd_en
   +------------------------------+
        |                    |
   +-------------+  wl[15:0] |   +--------------------------------------+
   | row_decoder |-------------->| column  x16                          |
   +-------------+               |   bl_precharge  equalize to VBL      |
        ^ wle                    |   sram_cell     x16                  |
   +-------------+   sae         |   col_write     write, restore       |
   | wl_timing   |-------------->|   sense_amp     StrongARM, output    |--> dout[15:0]
   +-------------+               +--------------------------------------+
                                             ^ VBL
                                 +------------------------+
                                 | vbl_ref                |
                                 +------------------------+

Every figure in this datasheet names the run that made it and whether it
comes from the extracted column, the schematic or the model. Section 10
lists those runs.

2 Pins
======

The pins are listed in the following table. In SPICE each bus is spelled
bit by bit, most significant bit first.

======== ========= ==============================================================
Pin      Direction Description
======== ========= ==============================================================
clk      in        clock, 50 MHz, whose high phase is the access
rst_n    in        asynchronous reset, active low
ce       in        access enable, taken while clk is low and held at the rising edge
we       in        write when high, read when low, sampled at the rising edge
addr     in        word address, 4 bits, sampled at the rising edge
din      in        write data, 16 bits, sampled at the rising edge
dout     out       read data, 16 bits, held until the next read
vdda     supply    array, precharge and bitline reference
vddp     supply    decoder, timing, sense amplifiers and write drivers
vss      supply    ground
======== ========= ==============================================================

The controller has a supply of its own in the timing benches (vddc) so that
the macro's current is measured without it. It runs from vddp in use.

3 Operating conditions
======================

The macro is specified over the conditions in the following table. Both
supplies are at the same voltage.

=========================== ============ ============
Condition                   Minimum      Maximum
=========================== ============ ============
Supply vdda and vddp        1.5 V        1.95 V
Junction temperature        -40 C        125 C
Clock frequency             ..           50 MHz
Clock high and low phase    10 ns each   ..
=========================== ============ ============

The corners of sign-off are listed in the following table. Passives follow
the transistors at the slow and fast corners. The kit's sf section is fast
NMOS with slow PMOS.

========= ======= ====== ====== ============ ==========================================
Corner    Process VDD    Temp   Passives     Purpose
========= ======= ====== ====== ============ ==========================================
tt        tt      1.8 V  27 C   typical      nominal, supply current
ss_cold   ss      1.5 V  -40 C  high         headroom, access time, sense common mode
ff_hot    ff      1.95 V 125 C  low          standby leakage, races
sf_hot    sf      1.5 V  125 C  typical      read stability
fs_cold   fs      1.5 V  -40 C  typical      write margin
========= ======= ====== ====== ============ ==========================================

4 Timing
========

4.1 Read access
---------------

Read access time is taken from the clock pin at half supply to the last bit
of dout at half supply, over reads that flip every output bit, at 1.5 V.
Each dout is loaded by one kit inverter (sky130_fd_sc_hd__inv_1). The access
time at each corner is given in the following table, from the transistors
(extracted column, routed controller as kit transistor cells) and from the
model of section 8 at the same corner. The kit cells of the controller and
the core come from the kit's SPICE netlists, which carry no junction areas
or wiring, the clock has 0.2 ns edges through 200 ohm, and every device is
nominal. Each of these shortens the access.

========= =============== =========== =====================
Corner    Transistors     Model       Model against them
========= =============== =========== =====================
tt        2.92 ns         2.90 ns     -0.6 %
ss_cold   4.37 ns         4.38 ns     +0.2 %
ff_hot    2.22 ns         2.20 ns     -0.8 %
sf_hot    2.55 ns         2.53 ns     -0.8 %
fs_cold   3.53 ns         3.54 ns     +0.4 %
========= =============== =========== =====================

The limit is 5 ns at every corner, and the model must agree within 15%.

4.2 Controller inputs
---------------------

The inputs are registered on the rising edge of clk, except ce, which passes
a latch that is transparent while clk is low. Their setup and hold times at
the pins, from OpenSTA on the routed controller with a 5% derate, are given
in the following table (record runs/ctrl_inputs.txt). A negative hold time
means that the input may change before the edge.

========== ==================== ==================== =================
Input      Setup, slow Liberty  Setup, fast Liberty  Hold, either
========== ==================== ==================== =================
we         1.63 ns              0.28 ns              -0.11 ns
addr       1.65 ns              0.22 ns              -0.10 ns
din        1.79 ns              0.22 ns              -0.10 ns
========== ==================== ==================== =================

The slow Liberty is ss at -40 C and 1.44 V, below the macro's supply range,
and the fast one ff at -40 C and 1.95 V. ce must be valid 1.55 ns before the
falling edge at the slow Liberty, which is how the flow times the latch
without borrowing time from the low phase, and may change 0.28 ns before the
next rising edge at the earliest. rst_n is released between the rising and
the falling edge.

4.3 Timing diagram
------------------

A read of word A followed by a write of D to word B is drawn below. The
inputs change in the restore phase, at least the setup time before the
rising edge that samples them. dout changes in the access phase of a read
and holds through writes and idle cycles.

::

                   read A                       write D to B
               |<---- access ---->|<- restore ->|<---- access ---->|
   clk      ___/~~~~~~~~~~~~~~~~~~\_____________/~~~~~~~~~~~~~~~~~~\___
   ce       =X===== 1 ========================X===== 1 ================
   we       =X===== 0 ========================X===== 1 ================
   addr     =X===== A ========================X===== B ================
   din      =X===== any ======================X===== D ================
   dout     ========== previous ==X===== word A ========================
               |<----- tacc ----->|

5 Supply current
================

The supply current is given in the following table. Read current is the
average over back-to-back reads of opposite words at 50 MHz, at tt (1.8 V,
27 C), without the controller. Standby current is that of cells and
bitlines (vdda) with the macro idle and ce low, at ff_hot (1.95 V, 125 C).
Both come from the transistors on the extracted column.

===================== =============== =============== ===============
Current               Limit           Figure          Status
===================== =============== =============== ===============
Read, vdda and vddp   at most 350 uA  324.3 uA        met
Standby, vdda         at most 50 uA   40.0 uA         met
===================== =============== =============== ===============

Of the 324.3 uA of read current, 65.2 uA was drawn from vdda and 259.0 uA from
vddp, with the controller on a supply of its own. By consumer, the sense
amplifiers took 99.6 uA, the restore drivers 53.4 uA, the pd drivers
38.6 uA, sae and its driver 38.0 uA, the pre lines 27.6 uA and vbl_ref
26.4 uA, in a copy of the same run with a zero-volt source in each
consumer's supply. The read scheme
that reaches the limit, with the StrongARM's input pair on the bitlines and no
read switch, is recorded in doc/attempts/read_current_6.rst after the three
attempts at the former scheme and the comparison of two new ways
(read_current_1.rst to read_current_5.rst).

6 Cell margins
==============

The cell's margins over 100 fixed-seed mismatch samples at 1.5 V, from the
schematic cell, are given in the following table. Read SNM is the side of
the largest square in the butterfly with the wordline on and the bitlines at
VDD/2; the write trip is the bitline voltage at which a write flips the cell.

========= ================== ================== =================
Corner    Read SNM, lowest   Write trip, lowest snm_gain, lowest
========= ================== ================== =================
tt        253.4 mV           412.4 mV           0.965
ss_cold   227.0 mV           450.7 mV           0.847
ff_hot    248.6 mV           340.0 mV           0.981
sf_hot    199.0 mV           447.8 mV           0.890
fs_cold   283.2 mV           367.1 mV           1.010
========= ================== ================== =================

The limits are 50 mV of read SNM and 150 mV of write trip. snm_gain, the
ratio of the read SNM at VDD/2 to that of the same cell with full-rail
bitlines, is a stretch goal of 1.3 that the cell does not reach (three
sizings are recorded under doc/attempts/snm_gain_1.rst to snm_gain_3.rst).
The butterflies at ss_cold without mismatch are drawn in the following
figure, from a nominal run of the snm bench.

.. image:: butterfly.png

7 Sense amplifier offset
========================

The StrongARM's input offset, referred to the bitlines, was searched by
bisection on 40 fixed-seed mismatch samples of the extracted column at each
corner. Its sigma is given in the following table against a limit of 12 mV.

========= ===============
Corner    Offset sigma
========= ===============
tt        7.4 mV
ss_cold   6.6 mV
ff_hot    8.3 mV
sf_hot    7.2 mV
fs_cold   6.6 mV
========= ===============

The bisection drives the bitlines through 2 kohm and runs with the restore
live, as in the macro. A read near the offset was also run on the extracted
column at ss_cold and fs_cold (benches/near_offset.py). The pair is set
3 mV either side of zero as sae fires, after a read of the opposite data,
by a charge moved from one bitline to the other once the precharge has let
go. The results are given in the following table.

========= ========== ================ ======================== ===========
Corner    Wrong bits Pair toward the  Restore current before   Decision
                     previous data    the decision             after sae
========= ========== ================ ======================== ===========
ss_cold   0          1.96 mV          below 1 nA               0.57 to 0.60 ns
fs_cold   0          2.01 mV          below 1 nA               0.68 to 0.73 ns
========= ========== ================ ======================== ===========

With no charge moved the pair stood within 0.15 mV of zero as sae fired. At
tt, outside these rows, a read of -3 mV after a read of 1 went to 1 and one
of -4 mV went to 0, because the kept output biases the next decision
toward the previous data (doc/design_notes.rst, section 12).

8 Access model and read failure rate
====================================

model/access.py computes the access time and the read failure rate from
parameters that the access bench measures in block runs at the same corner,
none of them taken from the macro's own access run:

- the controller and row path (gate-level controller and the core's
  periphery, each column stood in for by its port loads): clock to wl_en,
  wl_en to the wordline and wl_en to sae, with the shape of the sae edge
- the cell read current with the bitlines at VBL and 0.3 V below it (the
  extracted column)
- the bitline capacitance from a known charge taken from bl (the extracted
  column)
- the sense delay and the output delay against the bitline signal at sae
  (the extracted column, with pre, pre_b, sae and the row cut as
  the path run has them, each measured read following a read of the
  opposite data, and the reference loaded with the other 15 columns'
  current)
- the offset sigma over 8 fixed-seed samples and the cell current spread
  over 32 cells of two columns

The access time is the controller and sae delays plus the sense delay at
the modelled bitline signal plus the output delay. The bitline signal is the
cell current integrated on the bitline capacitance from the wordline to sae.
A read fails when the signal, spread by the cell current, loses to the
offset. With normal tails and independent cells the failure rate per read
is Q(dV / sqrt((sigma_I dV)^2 + sigma_os^2)), and the macro's yield is that
of 256 independent cells. Both are assumptions. Mismatch is not known to
stay normal that far into its tails, and the 16 cells of a column share
their sense amplifier's offset.

At the cold corners the StrongARM's decision depends on the common mode at
sae and on the levels that the previous read left on its inner nodes, which
is why the sense run takes VBL under the load of all 16 columns and reads
after the opposite data. The model's
figures over the supply and temperature grid at tt are drawn in the
following figure (records runs/grid.txt and runs/yield.txt, from
``make grid`` and ``make yield``).

.. image:: model_grid.png

The model's access time over the grid at tt, from ``make grid`` on commit
df0d395 (record runs/grid.txt), is given in the following table. At 1.5 V
the read is slowest when cold, because the lvt input pair and the periphery
lose more overdrive at -40 C than the cell gains in current. From 1.8 V up
the access time barely moves with temperature.

========== ========== ========== ========== ==========
VDD        -40 C      27 C       85 C       125 C
========== ========== ========== ========== ==========
1.50 V     3.26 ns    2.90 ns    2.71 ns    2.63 ns
1.65 V     2.36 ns    2.24 ns    2.19 ns    2.17 ns
1.80 V     1.89 ns    1.86 ns    1.86 ns    1.86 ns
1.95 V     1.60 ns    1.61 ns    1.64 ns    1.66 ns
========== ========== ========== ========== ==========

The bitline signal at sae for a cell 4 sigma weak in read current, from
``make yield`` on commit df0d395 (record runs/yield.txt, 40 offset samples
and 96 cell-current samples at each point), is given in the following
table. The offset sigma over those samples was 6.7 to 8.3 mV at every point.

========== ========== ========== ========== ==========
VDD        -40 C      27 C       85 C       125 C
========== ========== ========== ========== ==========
1.50 V     395 mV     314 mV     269 mV     250 mV
1.65 V     416 mV     341 mV     304 mV     281 mV
1.80 V     457 mV     376 mV     332 mV     310 mV
1.95 V     492 mV     406 mV     364 mV     348 mV
========== ========== ========== ========== ==========

The modelled failure rate per read is below 7e-104 at every grid point (the
highest at 1.5 V and -40 C), and the macro's yield rounds to 1. Rates this
small say only that the signal stands more than 20 sigma clear of the
offset. They lie far outside the range where normal tails can be trusted,
and they are not a measured failure rate.

9 Layout and area
=================

One column is drawn in Magic: 4.80 um wide and 98.87 um tall (474.6 um2),
from the bottom sense_amp, col_write, bl_precharge and sixteen cells of
1.67 um. Sixteen columns side by side take 76.8 um by 98.87 um (7593 um2).
The row decoder, wl_timing and vbl_ref are not drawn. The routed controller
takes 1120 um2 of cells in an 80 um by 80 um block. Every macro-level figure
of this datasheet simulates the extracted column, with capacitance only.

.. image:: column_layout.png

One read at tt and 1.5 V on the transistors is drawn in the following
figure, from the access bench of the whole run in section 10.

.. image:: read_waveforms.png

10 Runs
=======

The figures of this datasheet come from the runs listed in the following
table.

================================================== =========================================
Run                                                Sections
================================================== =========================================
Whole run of ``.ci/run`` on a clean clone of       4.1, 5, 6, 7, the read waveforms of 9
commit df0d395 (extracted column, schematic cell,
model at the same corners)
OpenSTA on the routed controller of commit         4.2
d8b31d9, record runs/ctrl_inputs.txt
``make grid`` and ``make yield`` on commit         8
df0d395, records runs/grid.txt and runs/yield.txt
Nominal snm run at ss_cold, ``make plots``         6 (butterflies)
Magic layout of the column, ``make plots``         9
================================================== =========================================
