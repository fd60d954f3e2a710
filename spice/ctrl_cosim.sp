* ==============================================================================
* ctrl_cosim.sp  sram_ctrl co-simulated in Verilator, with bridges
* ==============================================================================

.subckt ctrl_cosim clk rst_n ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en
+ tgate_rise=0.54n tgate_fall=0.27n taddr=0.43n
+ twrite_rise=1.09n twrite_fall=0.27n tread_rise=0.81n tread_fall=0.86n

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
* the RTL, from the access bench on the routed gate-level netlist. Each is
* taken from the clock edge that launches it, less the 70 ps that the bridges
* and d_cosim add. wl_en and pre_b rise tgate_rise after the rising edge,
* behind the delay cells that hold them back to the address, and fall
* tgate_fall after the falling edge. The address and data land taddr after
* the rising edge. we_en rises twrite_rise after the rising edge and falls
* twrite_fall after the falling edge, and rd_en likewise with tread_rise and
* tread_fall. The input bridge samples only at
* accepted timepoints, so an output can land up to one maximum step later
* still.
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
awe_en we_en_q we_en_o ctrl_write_delay
ard_en rd_en_q rd_en_o ctrl_read_delay

.model ctrl_delay       d_buffer rise_delay={tgate_rise}  fall_delay={tgate_fall}
.model ctrl_addr_delay  d_buffer rise_delay={taddr}       fall_delay={taddr}
.model ctrl_write_delay d_buffer rise_delay={twrite_rise} fall_delay={twrite_fall}
.model ctrl_read_delay  d_buffer rise_delay={tread_rise}  fall_delay={tread_fall}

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
