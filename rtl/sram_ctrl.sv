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
    // with its gate and data decoded from rst_n. The clock enters each AND
    // twice: the flow delays pin B until the address leads wl_en, and pin A
    // ends the access at the falling edge without that delay, so the restore
    // phase keeps its length.
    sky130_fd_sc_hd__dlrtn_1 gate_latch (.D(ce), .GATE_N(clk), .RESET_B(rst_n), .Q(access_gate));
    sky130_fd_sc_hd__and3_2  wl_en_and  (.A(clk), .B(clk), .C(access_gate), .X(wl_en));
    sky130_fd_sc_hd__and3_2  pre_b_and  (.A(clk), .B(clk), .C(access_gate), .X(pre_b));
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

    // we_en also passes an AND with the clock, so that it ends at the falling
    // edge itself and not a flop's clock to Q later, because the precharge
    // waits for it to fall. The pair toggles only at the edges that open or
    // have already closed that AND, so it cannot glitch. rd_en keeps the
    // shorter path, because it gates sae and the precharge does not wait for it.
`ifdef SYNTHESIS
    logic write_hold_n, read_hold_n, write_armed;

    sky130_fd_sc_hd__o21ai_1 write_hold (.A1(write_rise), .A2(write_fall), .B1(rst_n), .Y(write_hold_n));
    sky130_fd_sc_hd__a21oi_2 write_gate (.A1(write_rise), .A2(write_fall), .B1(write_hold_n), .Y(write_armed));
    sky130_fd_sc_hd__and2_4  write_and  (.A(clk), .B(write_armed), .X(write_phase));
    sky130_fd_sc_hd__o21ai_1 read_hold  (.A1(read_rise),  .A2(read_fall),  .B1(rst_n), .Y(read_hold_n));
    sky130_fd_sc_hd__a21oi_2 read_gate  (.A1(read_rise),  .A2(read_fall),  .B1(read_hold_n),  .Y(read_phase));
`else
    assign write_phase  = (write_rise  ^ write_fall)  & rst_n & clk;
    assign read_phase   = (read_rise   ^ read_fall)   & rst_n;
`endif

    assign we_en = write_phase;
    assign rd_en = read_phase;

endmodule
