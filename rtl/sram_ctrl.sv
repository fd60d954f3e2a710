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

    // Each phase output is the XOR of a toggle flop on the rising edge and its
    // follower on the falling edge. Only one XOR input moves at each edge, so
    // the outputs cannot glitch, and clk never reaches them through a gate.
    logic access_rise, access_fall;
    logic write_rise,  write_fall;
    logic read_rise,   read_fall;

    // ---------------------------------------------------------------------------
    // Rising edge
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a           <= '0;
            d           <= '0;
            access_rise <= 1'b0;
            write_rise  <= 1'b0;
            read_rise   <= 1'b0;
        end else begin
            if (ce) begin
                a <= addr;
                d <= din;
            end
            access_rise <= access_rise ^ ce;
            write_rise  <= write_rise  ^ (ce & we);
            read_rise   <= read_rise   ^ (ce & ~we);
        end
    end

    // ---------------------------------------------------------------------------
    // Falling edge
    // ---------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            access_fall <= 1'b0;
            write_fall  <= 1'b0;
            read_fall   <= 1'b0;
        end else begin
            access_fall <= access_rise;
            write_fall  <= write_rise;
            read_fall   <= read_rise;
        end
    end

    // ---------------------------------------------------------------------------
    // Phase outputs
    // ---------------------------------------------------------------------------

    // Reset clears both flops of a pair at once when it arrives in the restore
    // phase, and their XOR could pulse. Gating with rst_n holds the outputs low
    // before the flops' reset-to-Q delay has passed.
    logic access_phase, write_phase, read_phase;

    assign access_phase = (access_rise ^ access_fall) & rst_n;
    assign write_phase  = (write_rise  ^ write_fall)  & rst_n;
    assign read_phase   = (read_rise   ^ read_fall)   & rst_n;

    assign pre_b = access_phase;
    assign wl_en = access_phase;
    assign we_en = write_phase;
    assign rd_en = read_phase;

endmodule
