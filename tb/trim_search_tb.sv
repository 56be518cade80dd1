// Trim search testbench

`timescale 1ns / 1ps

module trim_search_tb;

    parameter int CLOSED_CYCLES = 2;
    parameter int WINDOW_CYCLES = 12;

    // Clock and sequence timing, ns
    localparam real CLOCK_PERIOD = 10000.0;
    localparam real MIN_CLOSED = 5000.0;
    localparam real MIN_WINDOW = 100000.0;
    localparam int  SEARCH_CYCLES = 6 * (CLOSED_CYCLES + WINDOW_CYCLES);

    // Open-loop amplifier model at ss, voltages in V, rates per 1 us step
    // The threshold sits 1 mV above the input, so a residual under about
    // 0.002 LSB reads as negative. Cases keep 0.01 LSB or more from a half step.
    localparam real INPUT_VOLTAGE = 0.9;
    localparam real SUPPLY = 1.62;
    localparam real SLOPE_PER_LSB = 4.0e-3;
    localparam real THRESHOLD = INPUT_VOLTAGE + 1.0e-3;
    localparam real CLOSED_SLEW = 0.5;
    localparam real TIE_MARGIN = 0.01;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       decision = 1'b0;
    logic       trim_mode;
    logic [5:0] code;
    logic       done;

    real     offset = 0.0;
    real     pin = INPUT_VOLTAGE;
    realtime code_time = 0.0;
    realtime rise_time = 0.0;
    realtime fall_time = 0.0;
    int      windows = 0;
    bit      window_open = 1'b0;
    bit      cut_allowed = 1'b0;
    int      failures = 0;
    int      searches = 0;
    int      seed = 1971;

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

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    function automatic int code_value(input logic [5:0] value);
        code_value = value[5] ? -int'(value[4:0]) : int'(value[4:0]);
    endfunction

    function automatic logic [5:0] encode(input int value);
        encode = (value < 0) ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    endfunction

    function automatic int rounded_correction(input real residual);
        int value;
        value = $rtoi($floor(0.5 - residual));
        if (value > 31) value = 31;
        if (value < -31) value = -31;
        rounded_correction = value;
    endfunction

    // Integrate the residual in trim mode, slew back to the input when closed
    // Steps fall midway between clock edges to avoid races with the sampling edge.
    initial begin
        real residual;
        #(CLOCK_PERIOD / 20.0);
        forever begin
            if (trim_mode === 1'b1) begin
                residual = offset + code_value(code) + (code[5] ? 0.5 : -0.5);
                pin = pin + SLOPE_PER_LSB * residual;
            end else if (pin > INPUT_VOLTAGE + CLOSED_SLEW) begin
                pin = pin - CLOSED_SLEW;
            end else if (pin < INPUT_VOLTAGE - CLOSED_SLEW) begin
                pin = pin + CLOSED_SLEW;
            end else begin
                pin = INPUT_VOLTAGE;
            end
            if (pin > SUPPLY) pin = SUPPLY;
            if (pin < 0.0) pin = 0.0;
            decision = (pin > THRESHOLD);
            #1000;
        end
    end

    // Check the closed and open intervals
    // A code change at the very edge that ends a window is expected, so only
    // a change strictly inside the window counts.
    always @(code) code_time = $realtime;

    always @(posedge trim_mode) begin
        if ($realtime - code_time < MIN_CLOSED || $realtime - fall_time < MIN_CLOSED) begin
            failures++;
            $display("FAIL %0t: loop closed for less than %0.1f us", $time, MIN_CLOSED / 1000.0);
        end
        rise_time = $realtime;
        window_open = 1'b1;
    end

    always @(negedge trim_mode) begin
        if (window_open) begin
            if ($realtime - rise_time < MIN_WINDOW && !cut_allowed) begin
                failures++;
                $display("FAIL %0t: compare window of %0.1f us", $time,
                         ($realtime - rise_time) / 1000.0);
            end
            if (code_time > rise_time && code_time < $realtime) begin
                failures++;
                $display("FAIL %0t: code changed during the compare window", $time);
            end
            windows++;
            window_open = 1'b0;
        end
        fall_time = $realtime;
    end

    // Pulse start for one clock
    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Wait for done and count the clocks from the start edge
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_CYCLES + 10) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    // Check the finished search against the rounded correction
    task automatic check_result(input real residual, input int cycles, input int expected_cycles,
                                input string label, input bit verbose);
        int   expected;
        logic ok;
        expected = rounded_correction(residual);
        ok = (done === 1'b1) && (trim_mode === 1'b0) && (code === encode(expected))
             && (windows == 6) && (cycles == expected_cycles);
        searches++;
        if (!ok) failures++;
        if (verbose || !ok)
            $display("%s %-10s offset %7.3f LSB: code %3d (%b) expected %3d, %0d windows, %0d clocks",
                     ok ? "ok  " : "FAIL", label, residual, code_value(code), code, expected,
                     windows, cycles);
    endtask

    // Run one search from idle and hold the result for a while
    task automatic run_search(input real residual, input string label, input bit verbose);
        int         cycles;
        logic [5:0] result;
        offset = residual;
        @(negedge clk);
        start = 1'b1;
        windows = 0;
        @(negedge clk);
        start = 1'b0;
        wait_done(cycles);
        check_result(residual, cycles, SEARCH_CYCLES, label, verbose);
        result = code;
        repeat (3) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== result || trim_mode !== 1'b0) begin
            failures++;
            $display("FAIL %0t: result not held after done", $time);
        end
    endtask

    // Start again while a search runs, after a given number of clocks
    task automatic run_restart(input real first, input real second, input int delay,
                               input string label);
        int cycles;
        offset = first;
        pulse_start();
        repeat (delay) @(posedge clk);
        #1;
        offset = second;
        cut_allowed = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1;
        if (trim_mode !== 1'b0 || code !== 6'd0 || done !== 1'b0) begin
            failures++;
            $display("FAIL %0t: restart did not return to code +0 with the loop closed", $time);
        end
        cut_allowed = 1'b0;
        windows = 0;
        @(negedge clk);
        start = 1'b0;
        wait_done(cycles);
        check_result(second, cycles, SEARCH_CYCLES, label, 1'b1);
    endtask

    initial begin
        int   cycles;
        real  residual;
        int   step;
        int   random_failures;

        $display("trim_search_tb: CLOSED_CYCLES=%0d WINDOW_CYCLES=%0d, %0d clocks a search",
                 CLOSED_CYCLES, WINDOW_CYCLES, SEARCH_CYCLES);

        // Release reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Run the worked examples
        $display("-- worked examples");
        run_search(-1.4, "example", 1'b1);
        run_search(1.4, "example", 1'b1);
        run_search(0.3, "example", 1'b1);
        run_search(0.7, "example", 1'b1);
        run_search(40.0, "example", 1'b1);
        run_search(-40.0, "example", 1'b1);
        run_search(0.0, "example", 1'b1);
        run_search(-0.3, "example", 1'b1);

        // Straddle every half step
        $display("-- both sides of every half step");
        for (step = -32; step <= 31; step++) begin
            run_search(step + 0.5 - 0.02, "half-step", 1'b0);
            run_search(step + 0.5 + 0.02, "half-step", 1'b0);
        end
        $display("   %0d searches, failures so far %0d", searches, failures);

        // Hit every whole step
        $display("-- every whole step");
        for (step = -33; step <= 33; step++)
            run_search(step, "whole", 1'b0);
        $display("   %0d searches, failures so far %0d", searches, failures);

        // Reach both ends of the range
        $display("-- ends of the range");
        run_search(30.45, "end", 1'b1);
        run_search(30.55, "end", 1'b1);
        run_search(31.45, "end", 1'b1);
        run_search(31.55, "end", 1'b1);
        run_search(-30.45, "end", 1'b1);
        run_search(-30.55, "end", 1'b1);
        run_search(-31.45, "end", 1'b1);
        run_search(-31.55, "end", 1'b1);
        run_search(200.0, "end", 1'b1);
        run_search(-200.0, "end", 1'b1);

        // Draw offsets with a fixed seed
        $display("-- random offsets, seed %0d", seed);
        random_failures = failures;
        for (int draw = 0; draw < 300; draw++) begin
            do begin
                residual = ($itor($random(seed) & 32'h7fff_ffff) / 2147483647.0) * 70.0 - 35.0;
            end while (residual - $floor(residual) > 0.5 - TIE_MARGIN
                     && residual - $floor(residual) < 0.5 + TIE_MARGIN);
            run_search(residual, "random", 1'b0);
            if ((draw + 1) % 100 == 0)
                $display("   %0d draws, %0d failed", draw + 1, failures - random_failures);
        end

        // Restart in every phase of a running search
        $display("-- start during a search");
        run_restart(5.2, -7.3, 1, "restart");
        run_restart(5.2, -7.3, CLOSED_CYCLES + 3, "restart");
        run_restart(-12.6, 3.4, CLOSED_CYCLES + WINDOW_CYCLES + 1, "restart");
        run_restart(-12.6, 3.4, 3 * (CLOSED_CYCLES + WINDOW_CYCLES) - 1, "restart");
        run_restart(21.3, -0.8, SEARCH_CYCLES - 2, "restart");

        // Hold start high for a whole search
        $display("-- start held high");
        offset = -9.7;
        @(negedge clk);
        start = 1'b1;
        windows = 0;
        @(posedge clk);
        #1;
        wait_done(cycles);
        check_result(offset, cycles, SEARCH_CYCLES, "level", 1'b1);
        repeat (2 * (CLOSED_CYCLES + WINDOW_CYCLES)) @(posedge clk);
        #1;
        if (windows != 6 || done !== 1'b1 || trim_mode !== 1'b0) begin
            failures++;
            $display("FAIL %0t: a start held high ran more than one search", $time);
        end
        @(negedge clk);
        start = 1'b0;

        // Reset during a search
        $display("-- reset during a search");
        offset = 14.2;
        pulse_start();
        repeat (2 * (CLOSED_CYCLES + WINDOW_CYCLES) + 3) @(posedge clk);
        #2000;
        cut_allowed = 1'b1;
        rst_n = 1'b0;
        #1;
        if (trim_mode !== 1'b0 || code !== 6'd0 || done !== 1'b0) begin
            failures++;
            $display("FAIL %0t: outputs not cleared by reset", $time);
        end else begin
            $display("ok   reset clears the outputs without a clock");
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        cut_allowed = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if (trim_mode !== 1'b0 || done !== 1'b0) begin
            failures++;
            $display("FAIL %0t: search resumed after reset", $time);
        end
        run_search(14.2, "after reset", 1'b1);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
