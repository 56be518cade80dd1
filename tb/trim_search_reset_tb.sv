// Trim search reset test

`timescale 1ns / 1ps

module trim_search_reset_tb;

    parameter int CLOSED_CYCLES = 2;
    parameter int WINDOW_CYCLES = 12;

    localparam real CLOCK_PERIOD = 10000.0;
    localparam int  SEARCH_CYCLES = 6 * (CLOSED_CYCLES + WINDOW_CYCLES);

    logic       clk = 1'b0;
    logic       clock_enable = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       decision = 1'bx;
    logic       trim_mode;
    logic [5:0] code;
    logic       done;

    bit         checking = 1'b0;
    int         unknown_outputs = 0;
    int         reset_value_errors = 0;
    int         samples = 0;

    trim_search #(
        .CLOSED_CYCLES(CLOSED_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .decision(decision),
        .trim_mode(trim_mode),
        .code(code),
        .done(done)
    );

    always #(CLOCK_PERIOD / 2.0) if (clock_enable) clk = ~clk;

    // Sample the outputs every 250 ns and on every change
    // Samples are offset by 125 ns so that none coincides with a stimulus step.
    initial begin
        #125;
        forever begin
            #250;
            if (checking) begin
                samples++;
                if (^{trim_mode, code, done} === 1'bx) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("FAIL %0t: outputs trim_mode=%b code=%b done=%b", $time,
                                 trim_mode, code, done);
                end
                if (rst_n === 1'b0 && {trim_mode, code, done} !== 8'd0) begin
                    reset_value_errors++;
                    if (reset_value_errors <= 10)
                        $display("FAIL %0t: outputs not zero in reset", $time);
                end
            end
        end
    end

    always @(trim_mode or code or done) begin
        #0;
        if (checking && ^{trim_mode, code, done} === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("FAIL %0t: output went unknown (trim_mode=%b code=%b done=%b)", $time,
                         trim_mode, code, done);
        end
    end

    // Drive decision from a fixed pattern once a search runs
    task automatic drive_pattern(input logic [5:0] pattern);
        for (int index = 5; index >= 0; index--) begin
            decision = pattern[index];
            @(negedge trim_mode);
            #1000;
        end
    endtask

    initial begin
        $display("trim_search_reset_tb: CLOSED_CYCLES=%0d WINDOW_CYCLES=%0d",
                 CLOSED_CYCLES, WINDOW_CYCLES);

        // Assert reset with the clock stopped
        #1;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        #20000;
        $display("-- reset without a clock: %0d unknown, %0d not zero",
                 unknown_outputs, reset_value_errors);

        // Cycle start and decision through 0, 1, X and Z in reset
        clock_enable = 1'b1;
        for (int state = 0; state < 16; state++) begin
            @(negedge clk);
            case (state % 4)
                0: start = 1'b0;
                1: start = 1'b1;
                2: start = 1'bx;
                default: start = 1'bz;
            endcase
            case (state / 4)
                0: decision = 1'b0;
                1: decision = 1'b1;
                2: decision = 1'bx;
                default: decision = 1'bz;
            endcase
        end
        $display("-- every input state in reset: %0d unknown, %0d not zero",
                 unknown_outputs, reset_value_errors);

        // Release reset with decision unknown and sit idle
        @(negedge clk);
        start = 1'b0;
        decision = 1'bx;
        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            @(negedge clk);
            case (cycle % 4)
                0: decision = 1'bx;
                1: decision = 1'bz;
                2: decision = 1'b1;
                default: decision = 1'b0;
            endcase
            if (trim_mode !== 1'b0 || done !== 1'b0 || code !== 6'd0) begin
                reset_value_errors++;
                $display("FAIL %0t: idle outputs left zero before start", $time);
            end
        end
        $display("-- idle after reset with decision 0, 1, X and Z: %0d unknown", unknown_outputs);

        // Run a search, then float decision while the result is held
        decision = 1'bx;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        drive_pattern(6'b100101);
        decision = 1'bx;
        wait (done === 1'b1);
        repeat (10) @(negedge clk);
        decision = 1'bz;
        repeat (10) @(negedge clk);
        $display("-- search then decision X and Z after done: code %b done %b, %0d unknown",
                 code, done, unknown_outputs);

        // Reset in the middle of a search with decision unknown
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        decision = 1'b1;
        repeat (CLOSED_CYCLES + WINDOW_CYCLES + 4) @(negedge clk);
        decision = 1'bx;
        #3000;
        rst_n = 1'b0;
        repeat (5) @(negedge clk);
        $display("-- reset during a search: %0d unknown, %0d not zero",
                 unknown_outputs, reset_value_errors);

        // Hold start high through the release of reset
        start = 1'b1;
        decision = 1'bx;
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        drive_pattern(6'b011010);
        wait (done === 1'b1);
        start = 1'b0;
        decision = 1'bx;
        repeat (10) @(negedge clk);
        $display("-- start high across reset release: code %b done %b, %0d unknown",
                 code, done, unknown_outputs);

        checking = 1'b0;
        $display("samples = %0d", samples);
        $display("reset_value_errors = %0d", reset_value_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
