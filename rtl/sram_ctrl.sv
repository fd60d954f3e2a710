// =============================================================================
// sram_ctrl.sv  input registers and clock-phase sequencing
// =============================================================================

module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        pre_b,
    output logic        wl_en,
    output logic        we_en,
    output logic        rd_en
);

    // we_en and rd_en are each the XOR of a toggle flop on the rising edge and
    // its follower on the falling edge. Only one XOR input moves at each edge,
    // so neither can glitch.
    logic write_rise,  write_fall;
    logic read_rise,   read_fall;

    // ---------------------------------------------------------------------------
    // Rising edge
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a           <= '0;
            d           <= '0;
            write_rise  <= 1'b0;
            read_rise   <= 1'b0;
        end else begin
            if (ce) begin
                a <= addr;
                d <= din;
            end
            write_rise  <= write_rise  ^ (ce & we);
            read_rise   <= read_rise   ^ (ce & ~we);
        end
    end

    // ---------------------------------------------------------------------------
    // Falling edge
    // ---------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_fall  <= 1'b0;
            read_fall   <= 1'b0;
        end else begin
            write_fall  <= write_rise;
            read_fall   <= read_rise;
        end
    end

    // ---------------------------------------------------------------------------
    // Wordline enable gate
    // ---------------------------------------------------------------------------

    // wl_en is the clock itself, gated by ce as it stood at the rising edge, so
    // that no register lies between the clock pin and the wordline. The latch
    // has an asynchronous reset because a reset pulse inside the access phase
    // must not reopen the row with the address register cleared.
    logic access_gate;

`ifdef SYNTHESIS
    // Kit cells by name, because Yosys turns a reset latch into a plain latch
    // with its gate and data decoded from rst_n.
    sky130_fd_sc_hd__dlrtn_1 gate_latch (.D(ce), .GATE_N(clk), .RESET_B(rst_n), .Q(access_gate));
    sky130_fd_sc_hd__and2_2  wl_en_and  (.A(clk), .B(access_gate), .X(wl_en));
    sky130_fd_sc_hd__and2_2  pre_b_and  (.A(clk), .B(access_gate), .X(pre_b));
`else
    always_latch begin
        if (!rst_n)
            access_gate = 1'b0;
        else if (!clk)
            access_gate = ce;
    end

    assign wl_en = clk & access_gate;
    assign pre_b = wl_en;
`endif

    // ---------------------------------------------------------------------------
    // Phase outputs
    // ---------------------------------------------------------------------------

    // Reset clears both flops of a pair at once when it arrives in the restore
    // phase, and their XOR could pulse. Gating with rst_n holds the outputs low
    // before the flops' reset-to-Q delay has passed.
    logic write_phase, read_phase;

    assign write_phase  = (write_rise  ^ write_fall)  & rst_n;
    assign read_phase   = (read_rise   ^ read_fall)   & rst_n;

    assign we_en = write_phase;
    assign rd_en = read_phase;

endmodule
