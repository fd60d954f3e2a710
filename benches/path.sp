* path  controller and row path from clock to sae
* ==============================================================================
* path.sp  controller and row path from clock to sae
* ==============================================================================

* Typed out by benches/gen_benches.py; edit the generator, not this file.

.include ../spice/sram16x16_gates.sp

* supplies, settled at the operating point
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1
vvddc vddc_src 0 {vdd}
rvddc vddc_src vddc 1

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 10.0n 0.2n 0.2n 9.8n 20.0n)
rclk clk_src clk 200
cclk clk 0 5f
vrst_n rst_n_src 0 pwl(0 0 5.0n 0 5.2n {vdd})
rrst_n rst_n_src rst_n 200
crst_n rst_n 0 5f

* command, address and data
vce ce_src 0 pwl(0 0 5.000n {0*vdd} 5.200n {1*vdd})
rce ce_src ce 200
cce ce 0 5f
vwe we_src 0 pwl(0 0)
rwe we_src we 200
cwe we 0 5f
vaddr3 addr3_src 0 pwl(0 0 25.000n {0*vdd} 25.200n {1*vdd})
raddr3 addr3_src addr3 200
caddr3 addr3 0 5f
vaddr2 addr2_src 0 pwl(0 0 25.000n {0*vdd} 25.200n {1*vdd})
raddr2 addr2_src addr2 200
caddr2 addr2 0 5f
vaddr1 addr1_src 0 pwl(0 0 5.000n {0*vdd} 5.200n {1*vdd} 25.000n {1*vdd} 25.200n {0*vdd})
raddr1 addr1_src addr1 200
caddr1 addr1 0 5f
vaddr0 addr0_src 0 pwl(0 0 5.000n {0*vdd} 5.200n {1*vdd} 25.000n {1*vdd} 25.200n {0*vdd})
raddr0 addr0_src addr0 200
caddr0 addr0 0 5f
vdin15 din15_src 0 pwl(0 0)
rdin15 din15_src din15 200
cdin15 din15 0 5f
vdin14 din14_src 0 pwl(0 0)
rdin14 din14_src din14 200
cdin14 din14 0 5f
vdin13 din13_src 0 pwl(0 0)
rdin13 din13_src din13 200
cdin13 din13 0 5f
vdin12 din12_src 0 pwl(0 0)
rdin12 din12_src din12 200
cdin12 din12 0 5f
vdin11 din11_src 0 pwl(0 0)
rdin11 din11_src din11 200
cdin11 din11 0 5f
vdin10 din10_src 0 pwl(0 0)
rdin10 din10_src din10 200
cdin10 din10 0 5f
vdin9 din9_src 0 pwl(0 0)
rdin9 din9_src din9 200
cdin9 din9 0 5f
vdin8 din8_src 0 pwl(0 0)
rdin8 din8_src din8 200
cdin8 din8 0 5f
vdin7 din7_src 0 pwl(0 0)
rdin7 din7_src din7 200
cdin7 din7 0 5f
vdin6 din6_src 0 pwl(0 0)
rdin6 din6_src din6 200
cdin6 din6 0 5f
vdin5 din5_src 0 pwl(0 0)
rdin5 din5_src din5 200
cdin5 din5 0 5f
vdin4 din4_src 0 pwl(0 0)
rdin4 din4_src din4 200
cdin4 din4 0 5f
vdin3 din3_src 0 pwl(0 0)
rdin3 din3_src din3 200
cdin3 din3 0 5f
vdin2 din2_src 0 pwl(0 0)
rdin2 din2_src din2 200
cdin2 din2 0 5f
vdin1 din1_src 0 pwl(0 0)
rdin1 din1_src din1 200
cdin1 din1 0 5f
vdin0 din0_src 0 pwl(0 0)
rdin0 din0_src din0 200
cdin0 din0 0 5f

* macro
xdut clk rst_n ce we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddp vddc 0 sram16x16

* output loads, one kit inverter each on a supply of their own
vload vload 0 {vdd}
xload0 dout0 0 0 vload vload load0 sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vload vload load1 sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vload vload load2 sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vload vload load3 sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vload vload load4 sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vload vload load5 sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vload vload load6 sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vload vload load7 sky130_fd_sc_hd__inv_1
xload8 dout8 0 0 vload vload load8 sky130_fd_sc_hd__inv_1
xload9 dout9 0 0 vload vload load9 sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vload vload load10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vload vload load11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vload vload load12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vload vload load13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vload vload load14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vload vload load15 sky130_fd_sc_hd__inv_1

.control
save v(clk) v(xdut.wl_en) v(xdut.xcore.sae) v(xdut.xcore.wl3) v(xdut.xcore.wl12) v(xdut.xcore.pre_line) v(xdut.xcore.pre_b_line)
tran 1n 50.0n 0 40p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata path.txt v(clk) v(xdut.wl_en) v(xdut.xcore.sae) v(xdut.xcore.wl3) v(xdut.xcore.wl12) v(xdut.xcore.pre_line) v(xdut.xcore.pre_b_line)
rusage all
.endc

.end
