* ==============================================================================
* sram16x16_gates.sp  macro top with the gate-level controller
* ==============================================================================

.include sram_core.sp
.include row_decoder.sp
.include column.sp
.include ../build/rtl/sram_ctrl_routed.spice

.subckt sram16x16 clk rst_n ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdda vddp vddc vss

* The controller has a supply of its own, so that the macro's read current is
* measured without it.
xctrl clk rst_n ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en vddc vss sram_ctrl_gates

* analog core
xcore a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdda vddp vss sram_core

.ends sram16x16
