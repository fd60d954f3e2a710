// =============================================================================
// routed_ctrl.v  routed-style fragment of sram_ctrl for test_write_gates
// =============================================================================

// A tap, a fill and a decap, a clock buffer, a flop with an escaped name and
// the wordline gate, as the flow writes them.
module sram_ctrl (clk,
    rst_n,
    wl_en,
    a);
 input clk;
 input rst_n;
 output wl_en;
 output [3:0] a;

 wire access_gate;
 wire clknet_0_clk;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_3 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_0 ();
 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \a[0]$_DFFE_PN0P_  (.CLK(clknet_0_clk),
    .D(rst_n),
    .RESET_B(rst_n),
    .Q(a[0]));
 sky130_fd_sc_hd__and2_2 wl_en_and (.A(clknet_0_clk),
    .B(access_gate),
    .X(wl_en));
endmodule
