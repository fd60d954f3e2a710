* ==============================================================================
* ctrl_cosim.sp  sram_ctrl co-simulated in Verilator, with bridges
* ==============================================================================

.subckt ctrl_cosim clk rst_n ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en
+ tctrl=0.48n tlag=-0.05n tphase=0.57n

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

ain [clk rst_n ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [clk_i rst_n_i ce_i we_i addr3_i addr2_i addr1_i addr0_i
+ din15_i din14_i din13_i din12_i din11_i din10_i din9_i din8_i
+ din7_i din6_i din5_i din4_i din3_i din2_i din1_i din0_i] ctrl_in

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* The first node of each list is the most significant bit of the wrapper's
* vector, so both lists follow the concatenation order in sram_ctrl_cosim.sv.
* The including deck defines sram_ctrl_rtl, because ngspice expands no
* variable in a model's library path and the deck knows its own folder:
*   .model sram_ctrl_rtl d_cosim simulation="$ROOT/build/rtl/sram_ctrl_cosim.so"
*   + delay=10p
actrl [clk_i rst_n_i ce_i we_i addr3_i addr2_i addr1_i addr0_i
+ din15_i din14_i din13_i din12_i din11_i din10_i din9_i din8_i
+ din7_i din6_i din5_i din4_i din3_i din2_i din1_i din0_i]
+ [a3_q a2_q a1_q a0_q
+ d15_q d14_q d13_q d12_q d11_q d10_q d9_q d8_q
+ d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q
+ pre_b_q wl_en_q we_en_q rd_en_q] sram_ctrl_rtl

* ------------------------------------------------------------------------------
* Clock-to-output delay
* ------------------------------------------------------------------------------

* The routed controller's delays at ss_cold are modelled here rather than in
* the RTL. They come from the access bench on the routed gate-level netlist
* (0.55 ns from the clock pin to wl_en, the address 0.05 ns ahead of wl_en,
* the phase outputs 0.57 ns after it). wl_en and pre_b come from the clock
* through a delay chain and a latch gate, tctrl after the clock pin. The
* address and data land tlag after wl_en, which is negative because the chain
* holds wl_en back, and we_en and rd_en land tphase after it.
* From clk to an output, both at vdd/2, the bridges and d_cosim add 70 ps to
* tctrl. The input bridge samples only at accepted timepoints, so an output
* can land up to one maximum step later still.
aa3 a3_q a3_o ctrl_addr_delay
aa2 a2_q a2_o ctrl_addr_delay
aa1 a1_q a1_o ctrl_addr_delay
aa0 a0_q a0_o ctrl_addr_delay

ad15 d15_q d15_o ctrl_addr_delay
ad14 d14_q d14_o ctrl_addr_delay
ad13 d13_q d13_o ctrl_addr_delay
ad12 d12_q d12_o ctrl_addr_delay
ad11 d11_q d11_o ctrl_addr_delay
ad10 d10_q d10_o ctrl_addr_delay
ad9  d9_q  d9_o  ctrl_addr_delay
ad8  d8_q  d8_o  ctrl_addr_delay
ad7  d7_q  d7_o  ctrl_addr_delay
ad6  d6_q  d6_o  ctrl_addr_delay
ad5  d5_q  d5_o  ctrl_addr_delay
ad4  d4_q  d4_o  ctrl_addr_delay
ad3  d3_q  d3_o  ctrl_addr_delay
ad2  d2_q  d2_o  ctrl_addr_delay
ad1  d1_q  d1_o  ctrl_addr_delay
ad0  d0_q  d0_o  ctrl_addr_delay

apre_b pre_b_q pre_b_o ctrl_delay
awl_en wl_en_q wl_en_o ctrl_delay
awe_en we_en_q we_en_o ctrl_phase_delay
ard_en rd_en_q rd_en_o ctrl_phase_delay

.model ctrl_delay       d_buffer rise_delay={tctrl}        fall_delay={tctrl}
.model ctrl_addr_delay  d_buffer rise_delay={tctrl+tlag}   fall_delay={tctrl+tlag}
.model ctrl_phase_delay d_buffer rise_delay={tctrl+tphase} fall_delay={tctrl+tphase}

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

aout [a3_o a2_o a1_o a0_o
+ d15_o d14_o d13_o d12_o d11_o d10_o d9_o d8_o
+ d7_o d6_o d5_o d4_o d3_o d2_o d1_o d0_o
+ pre_b_o wl_en_o we_en_o rd_en_o]
+ [a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en] ctrl_out

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends ctrl_cosim
