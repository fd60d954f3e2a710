// =============================================================================
// sram_ctrl_cosim.sv  sram_ctrl with vector ports for d_cosim
// =============================================================================

// vlnggen reorders scalar ports, so the controller is seen through one input
// vector and one output vector. The leftmost bit is the first node of each
// bracketed list on the d_cosim instance line.
module sram_ctrl_cosim (
    input  logic [23:0] ports_in,
    output logic [23:0] ports_out
);

    logic        clk, rst_n, ce, we;
    logic [3:0]  addr, a;
    logic [15:0] din, d;
    logic        pre_b, wl_en, we_en, rd_en;

    assign {clk, rst_n, ce, we, addr, din} = ports_in;
    assign ports_out = {a, d, pre_b, wl_en, we_en, rd_en};

    sram_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .a     (a),
        .d     (d),
        .pre_b (pre_b),
        .wl_en (wl_en),
        .we_en (we_en),
        .rd_en (rd_en)
    );

endmodule
