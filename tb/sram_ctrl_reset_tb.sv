// =============================================================================
// sram_ctrl_reset_tb.sv  unknown-output test of sram_ctrl around reset
// =============================================================================

`timescale 1ns / 10ps

module sram_ctrl_reset_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real HALF_PERIOD  = 10.0;
    localparam real SAMPLE_STEP  = 0.25;
    localparam real SAMPLE_START = 0.13;
    localparam real CLOCK_START  = 3.0;
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES   = 60;
    localparam int  SHOWN        = 20;

    integer seed = 7717;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    // Every input starts unknown. rst_n is driven low by the sequence at time
    // 0 rather than by an initializer, because an initializer makes no negedge
    // and the registers would wait for a clock edge to reset.
    logic        clk;
    logic        rst_n;
    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;

    logic [3:0]  a;
    logic [15:0] d;
    logic        pre_b, wl_en, we_en, rd_en;

    sram_ctrl dut (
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

    // -------------------------------------------------------------------------
    // Unknown count
    // -------------------------------------------------------------------------

    integer samples  = 0;
    integer unknowns = 0;

    task automatic sample_output(input string name, input logic [15:0] value);
        samples = samples + 1;
        if ($isunknown(value)) begin
            unknowns = unknowns + 1;
            if (unknowns <= SHOWN)
                $display("UNKNOWN %0t rst_n=%b %s = %b", $time, rst_n, name, value);
        end
    endtask

    task automatic sample_all;
        sample_output("a",     {12'b0, a});
        sample_output("d",     d);
        sample_output("pre_b", {15'b0, pre_b});
        sample_output("wl_en", {15'b0, wl_en});
        sample_output("we_en", {15'b0, we_en});
        sample_output("rd_en", {15'b0, rd_en});
    endtask

    // The grid is offset from the 2.5 ns grid of every edge, so that no sample
    // races an edge. Every move of an output is sampled as well.
    initial begin
        #(SAMPLE_START);
        forever begin
            sample_all();
            #(SAMPLE_STEP);
        end
    end

    always @(a or d or pre_b or wl_en or we_en or rd_en)
        if ($realtime > 0.0) sample_all();

    // -------------------------------------------------------------------------
    // Drivers
    // -------------------------------------------------------------------------

    // Each bit of a scrambled input is 0, 1, x or z.
    function automatic logic [15:0] scrambled;
        logic [15:0] value;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            case ($unsigned($random(seed)) % 4)
                0: value[bit_index] = 1'b0;
                1: value[bit_index] = 1'b1;
                2: value[bit_index] = 1'bx;
                default: value[bit_index] = 1'bz;
            endcase
        return value;
    endfunction

    task automatic scramble_inputs;
        ce   = scrambled();
        we   = scrambled();
        addr = scrambled();
        din  = scrambled();
    endtask

    // In operation an idle cycle leaves we, addr and din unknown, because the
    // controller must ignore them while ce is low.
    task automatic command_inputs;
        ce = $random(seed);
        if (ce) begin
            we   = $random(seed);
            addr = $random(seed);
            din  = $random(seed);
        end else begin
            we   = 1'bx;
            addr = 'x;
            din  = 'x;
        end
    endtask

    // One clock period from the middle of a low phase, with the inputs
    // scrambled at the edges and in the middle of each phase
    task automatic scrambled_cycle;
        repeat (2) begin
            #(HALF_PERIOD / 2.0);
            clk = !clk;
            scramble_inputs();
            #(HALF_PERIOD / 2.0);
            scramble_inputs();
        end
    endtask

    // One clock period from the middle of a low phase, with the command set
    // there so that it is stable at the rising edge.
    task automatic command_cycle(input bit reset_in_high, input bit reset_in_low);
        command_inputs();
        #(HALF_PERIOD / 2.0);
        clk = 1'b1;
        if (reset_in_high) begin
            #(HALF_PERIOD / 2.0);
            rst_n = 1'b0;
            #(HALF_PERIOD / 2.0);
        end else begin
            #(HALF_PERIOD);
        end
        clk = 1'b0;
        if (reset_in_low) begin
            #(HALF_PERIOD / 4.0);
            rst_n = 1'b0;
            #(HALF_PERIOD / 4.0);
        end else begin
            #(HALF_PERIOD / 2.0);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    integer k;

    initial begin
        rst_n = 1'b0;
        scramble_inputs();

        // Unknown clock at power-up, then a running clock, both in reset
        #(CLOCK_START);
        clk = 1'b0;
        #(HALF_PERIOD / 2.0 - CLOCK_START);
        repeat (RESET_CYCLES) scrambled_cycle();

        // Release in the restore phase, run, reset in the access phase
        command_inputs();
        rst_n = 1'b1;
        repeat (RUN_CYCLES) command_cycle(1'b0, 1'b0);
        command_cycle(1'b1, 1'b0);
        repeat (RESET_CYCLES) scrambled_cycle();

        // Release in the access phase, run, reset in the restore phase
        command_inputs();
        #(HALF_PERIOD / 2.0);
        clk = 1'b1;
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b1;
        #(HALF_PERIOD / 2.0);
        clk = 1'b0;
        #(HALF_PERIOD / 2.0);
        repeat (RUN_CYCLES) command_cycle(1'b0, 1'b0);
        command_cycle(1'b0, 1'b1);
        repeat (RESET_CYCLES) scrambled_cycle();

        // Release with the clock stopped low, then run with random resets
        command_inputs();
        #(2.0 * HALF_PERIOD);
        rst_n = 1'b1;
        #(2.0 * HALF_PERIOD);
        for (k = 0; k < 4 * RUN_CYCLES; k = k + 1) begin
            command_cycle($unsigned($random(seed)) % 50 == 0,
                          $unsigned($random(seed)) % 50 == 0);
            if (!rst_n) begin
                scrambled_cycle();
                command_inputs();
                rst_n = 1'b1;
            end
        end

        $display("sram_ctrl_reset_tb: %0d samples, %0d unknown", samples, unknowns);
        $finish;
    end

endmodule
