// =============================================================================
// sram_ctrl_tb.sv  self-checking testbench of sram_ctrl
// =============================================================================

`timescale 1ns / 10ps

module sram_ctrl_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real HALF_PERIOD   = 10.0;
    localparam real SETTLE        = 0.5;
    localparam int  RANDOM_CYCLES = 3000;
    localparam int  SHOWN         = 20;

    // Input changes are kept this far from every clock and reset edge, because
    // a zero-delay simulation orders an edge and a change at one time by race.
    localparam real MARGIN = 1.0;

    integer seed = 20240611;
    integer random_cycles;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        ce    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = '0;
    logic [15:0] din   = '0;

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
    // Reference model
    // -------------------------------------------------------------------------

    // The command taken at a rising edge holds for the high phase only, and
    // the address and data registers load on ce alone.
    logic [3:0]  model_a;
    logic [15:0] model_d;
    logic        model_access, model_write, model_read;

    task automatic model_reset;
        model_a      = '0;
        model_d      = '0;
        model_access = 1'b0;
        model_write  = 1'b0;
        model_read   = 1'b0;
    endtask

    task automatic model_rise;
        if (rst_n === 1'b1) begin
            if (ce) begin
                model_a = addr;
                model_d = din;
            end
            model_access = ce;
            model_write  = ce && we;
            model_read   = ce && !we;
        end
    endtask

    task automatic model_fall;
        model_access = 1'b0;
        model_write  = 1'b0;
        model_read   = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    integer cycles   = 0;
    integer checks   = 0;
    integer failures = 0;
    string  where;

    task automatic report(input string name, input logic [15:0] seen, input logic [15:0] wanted);
        failures = failures + 1;
        if (failures <= SHOWN)
            $display("MISMATCH %0t cycle %0d %s: %s = %h, expected %h",
                     $time, cycles, where, name, seen, wanted);
    endtask

    task automatic check(input string label);
        where  = label;
        checks = checks + 1;
        if (a     !== model_a)      report("a",     {12'b0, a},     {12'b0, model_a});
        if (d     !== model_d)      report("d",     d,              model_d);
        if (pre_b !== model_access) report("pre_b", {15'b0, pre_b}, {15'b0, model_access});
        if (wl_en !== model_access) report("wl_en", {15'b0, wl_en}, {15'b0, model_access});
        if (we_en !== model_write)  report("we_en", {15'b0, we_en}, {15'b0, model_write});
        if (rd_en !== model_read)   report("rd_en", {15'b0, rd_en}, {15'b0, model_read});
    endtask

    // Every output may move only at a clock or reset edge. The driver stamps
    // each such edge before it makes it.
    realtime edge_time = 0.0;

    task automatic moved(input string name);
        if ($realtime != edge_time) begin
            failures = failures + 1;
            if (failures <= SHOWN)
                $display("MISMATCH %0t cycle %0d: %s moved between edges", $time, cycles, name);
        end
    endtask

    always @(a)     moved("a");
    always @(d)     moved("d");
    always @(pre_b) moved("pre_b");
    always @(wl_en) moved("wl_en");
    always @(we_en) moved("we_en");
    always @(rd_en) moved("rd_en");

    // -------------------------------------------------------------------------
    // Drivers
    // -------------------------------------------------------------------------

    task automatic drive(input logic next_ce, input logic next_we,
                         input logic [3:0] next_addr, input logic [15:0] next_din);
        ce   = next_ce;
        we   = next_we;
        addr = next_addr;
        din  = next_din;
    endtask

    task automatic drive_random;
        drive($random(seed), $random(seed), $random(seed), $random(seed));
    endtask

    task automatic set_reset(input logic level);
        edge_time = $realtime;
        rst_n     = level;
        if (!level) model_reset();
        #(SETTLE);
        check(level ? "reset release" : "reset assertion");
    endtask

    // Kinds of disturbance placed inside a phase
    typedef enum {NONE, NOISE, ASSERT, RELEASE, PULSE} event_kind;

    task automatic disturb(input event_kind kind);
        case (kind)
            NONE:    #(HALF_PERIOD - 2.0 * SETTLE);
            NOISE: begin
                #(MARGIN);
                drive_random();
                #(HALF_PERIOD - 2.0 * SETTLE - MARGIN);
            end
            ASSERT: begin
                #(MARGIN);
                set_reset(1'b0);
                #(HALF_PERIOD - 3.0 * SETTLE - MARGIN);
            end
            RELEASE: begin
                #(MARGIN);
                set_reset(1'b1);
                #(HALF_PERIOD - 3.0 * SETTLE - MARGIN);
            end
            PULSE: begin
                #(MARGIN);
                set_reset(1'b0);
                #(MARGIN);
                set_reset(1'b1);
                #(HALF_PERIOD - 4.0 * SETTLE - 2.0 * MARGIN);
            end
        endcase
    endtask

    // One clock period, from the middle of a low phase, with the command
    // applied before the rising edge and optional events in each phase.
    task automatic cycle(input logic next_ce, input logic next_we,
                         input logic [3:0] next_addr, input logic [15:0] next_din,
                         input event_kind high_event = NONE,
                         input event_kind low_event  = NONE);
        drive(next_ce, next_we, next_addr, next_din);
        #(HALF_PERIOD / 2.0 - SETTLE);
        check("before rise");

        #(SETTLE);
        edge_time = $realtime;
        clk = 1'b1;
        model_rise();
        #(SETTLE);
        check("after rise");

        disturb(high_event);
        check("before fall");

        #(SETTLE);
        edge_time = $realtime;
        clk = 1'b0;
        model_fall();
        #(SETTLE);
        check("after fall");

        // Back to the middle of the low phase
        if (low_event == NONE) begin
            #(HALF_PERIOD / 2.0 - SETTLE);
        end else begin
            #(MARGIN);
            case (low_event)
                ASSERT:  set_reset(1'b0);
                RELEASE: set_reset(1'b1);
                default: begin
                    drive_random();
                    #(SETTLE);
                end
            endcase
            #(HALF_PERIOD / 2.0 - 2.0 * SETTLE - MARGIN);
        end
        cycles = cycles + 1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    integer    k;
    integer    pick;
    event_kind high_event, low_event;

    initial begin
        random_cycles = RANDOM_CYCLES;
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d", seed);
        if ($value$plusargs("cycles=%d", random_cycles))
            $display("%0d random cycles", random_cycles);

        // Reset held over two cycles
        #(MARGIN);
        set_reset(1'b0);
        #(HALF_PERIOD / 2.0 - MARGIN - SETTLE);
        cycle(1'b1, 1'b1, 4'hA, 16'hA5C3);
        cycle(1'b1, 1'b0, 4'h5, 16'h3C5A, NONE, RELEASE);

        // Idle with live address and data
        cycle(1'b0, 1'b1, 4'hF, 16'hFFFF);
        cycle(1'b0, 1'b0, 4'h3, 16'h1234);

        // Writes and reads back to back
        cycle(1'b1, 1'b1, 4'hA, 16'hA5C3);
        cycle(1'b1, 1'b1, 4'h5, 16'h5A3C);
        cycle(1'b1, 1'b0, 4'hA, 16'h0000);
        cycle(1'b1, 1'b0, 4'h5, 16'hFFFF);
        cycle(1'b1, 1'b1, 4'h0, 16'h0000);
        cycle(1'b1, 1'b0, 4'hF, 16'hFFFF);
        cycle(1'b1, 1'b1, 4'hF, 16'hFFFF);
        cycle(1'b0, 1'b0, 4'h0, 16'h0000);
        cycle(1'b1, 1'b0, 4'h0, 16'h0000);

        // Walking one on the data and address
        for (k = 0; k < 16; k = k + 1)
            cycle(1'b1, k[0], k[3:0], 16'b1 << k);

        // Inputs moving inside both phases
        cycle(1'b1, 1'b1, 4'h9, 16'h0F0F, NOISE, NOISE);
        cycle(1'b1, 1'b0, 4'h6, 16'hF0F0, NOISE, NOISE);
        cycle(1'b0, 1'b1, 4'h2, 16'h1111, NOISE, NOISE);

        // Reset asserted in the access phase of a write and of a read
        cycle(1'b1, 1'b1, 4'hC, 16'hBEEF, ASSERT);
        cycle(1'b1, 1'b1, 4'h3, 16'hDEAD, NONE, RELEASE);
        cycle(1'b1, 1'b0, 4'hC, 16'hCAFE, ASSERT);

        // Release in the access phase, then a short pulse in each phase
        cycle(1'b1, 1'b0, 4'h7, 16'h7777, RELEASE);
        cycle(1'b1, 1'b1, 4'h8, 16'h8888);
        cycle(1'b1, 1'b1, 4'h1, 16'h0001, PULSE);
        cycle(1'b1, 1'b0, 4'h2, 16'h0002);
        cycle(1'b1, 1'b0, 4'h4, 16'h0004, NONE, ASSERT);
        cycle(1'b1, 1'b1, 4'h4, 16'h0004, NONE, RELEASE);
        cycle(1'b1, 1'b1, 4'hE, 16'hE00E);

        // Random cycles
        for (k = 0; k < random_cycles; k = k + 1) begin
            high_event = NONE;
            low_event  = NONE;
            pick = $unsigned($random(seed)) % 100;
            if (rst_n !== 1'b1) begin
                if (pick < 50) low_event = RELEASE;
            end else if (pick < 2)
                high_event = ASSERT;
            else if (pick < 3)
                low_event = ASSERT;
            else if (pick < 4)
                high_event = PULSE;
            else if (pick < 20)
                high_event = NOISE;
            cycle($unsigned($random(seed)) % 100 < 75, $random(seed),
                  $random(seed), $random(seed), high_event, low_event);
        end

        $display("sram_ctrl_tb: %0d cycles, %0d checks, %0d failures", cycles, checks, failures);
        $finish;
    end

endmodule
