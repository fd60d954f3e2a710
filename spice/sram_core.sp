* ==============================================================================
* sram_core.sp  array, decoder, timing and reference of the macro
* ==============================================================================
* Typed out by spice/gen_netlists.py; edit the generator, not this file.

.subckt sram_core a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pre_b wl_en we_en rd_en q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdda vddp vss

* control line buffers
xbuf_a0 a0 vss vss vddp vddp ai0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1 vss vss vddp vddp ai1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2 vss vss vddp vddp ai2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3 vss vss vddp vddp ai3 sky130_fd_sc_hd__buf_2
xbuf_d0 d0 vss vss vddp vddp di0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1 vss vss vddp vddp di1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2 vss vss vddp vddp di2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3 vss vss vddp vddp di3 sky130_fd_sc_hd__buf_2
xbuf_d4 d4 vss vss vddp vddp di4 sky130_fd_sc_hd__buf_2
xbuf_d5 d5 vss vss vddp vddp di5 sky130_fd_sc_hd__buf_2
xbuf_d6 d6 vss vss vddp vddp di6 sky130_fd_sc_hd__buf_2
xbuf_d7 d7 vss vss vddp vddp di7 sky130_fd_sc_hd__buf_2
xbuf_d8 d8 vss vss vddp vddp di8 sky130_fd_sc_hd__buf_2
xbuf_d9 d9 vss vss vddp vddp di9 sky130_fd_sc_hd__buf_2
xbuf_d10 d10 vss vss vddp vddp di10 sky130_fd_sc_hd__buf_2
xbuf_d11 d11 vss vss vddp vddp di11 sky130_fd_sc_hd__buf_2
xbuf_d12 d12 vss vss vddp vddp di12 sky130_fd_sc_hd__buf_2
xbuf_d13 d13 vss vss vddp vddp di13 sky130_fd_sc_hd__buf_2
xbuf_d14 d14 vss vss vddp vddp di14 sky130_fd_sc_hd__buf_2
xbuf_d15 d15 vss vss vddp vddp di15 sky130_fd_sc_hd__buf_2
xbuf_we_en we_en vss vss vddp vddp we_en_line sky130_fd_sc_hd__buf_8
xinv_we_en we_en vss vss vddp vddp we_en_b_line sky130_fd_sc_hd__inv_8

* Precharge waits for the write drivers, the row and the read restore to turn
* off, so it never fights a driven bitline or an open cell. The restore holds
* the pair until the StrongARM has reset, up to 2.5 ns after sae falls at
* ss_cold, so sae reaches the NOR through a delay cell.
xdly_sae sae vss vss vddp vddp sae_late sky130_fd_sc_hd__dlygate4sd3_1
xnor_pre pre_b we_en_line wle sae_late vss vss vddp vddp pre_n sky130_fd_sc_hd__nor4_2
xbuf_pre pre_n vss vss vddp vddp pre_line sky130_fd_sc_hd__buf_8
xinv_pre_b pre_n vss vss vddp vddp pre_b_line sky130_fd_sc_hd__inv_8
xbuf_wl_en wl_en vss vss vddp vddp wl_en_i sky130_fd_sc_hd__buf_2
xbuf_rd_en rd_en vss vss vddp vddp rd_en_i sky130_fd_sc_hd__buf_2

* timing, decoder and reference
xtiming wl_en_i rd_en_i wle sae vddp vss wl_timing
xrows ai3 ai2 ai1 ai0 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss row_decoder
xref vbl vdda vss vbl_ref

* columns, one per bit
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di0 we_en_line we_en_b_line sae q0 vbl vdda vddp vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di1 we_en_line we_en_b_line sae q1 vbl vdda vddp vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di2 we_en_line we_en_b_line sae q2 vbl vdda vddp vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di3 we_en_line we_en_b_line sae q3 vbl vdda vddp vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di4 we_en_line we_en_b_line sae q4 vbl vdda vddp vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di5 we_en_line we_en_b_line sae q5 vbl vdda vddp vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di6 we_en_line we_en_b_line sae q6 vbl vdda vddp vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di7 we_en_line we_en_b_line sae q7 vbl vdda vddp vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di8 we_en_line we_en_b_line sae q8 vbl vdda vddp vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di9 we_en_line we_en_b_line sae q9 vbl vdda vddp vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di10 we_en_line we_en_b_line sae q10 vbl vdda vddp vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di11 we_en_line we_en_b_line sae q11 vbl vdda vddp vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di12 we_en_line we_en_b_line sae q12 vbl vdda vddp vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di13 we_en_line we_en_b_line sae q13 vbl vdda vddp vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di14 we_en_line we_en_b_line sae q14 vbl vdda vddp vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_line pre_b_line di15 we_en_line we_en_b_line sae q15 vbl vdda vddp vss column

.ends sram_core
