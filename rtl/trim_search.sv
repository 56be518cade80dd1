// Offset trim search

`timescale 1ns / 1ps

module trim_search #(
    parameter int CLOSED_CYCLES = 2,
    parameter int WINDOW_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    output logic       trim_mode,
    output logic [5:0] code,
    output logic       done
);

    localparam int LONGEST = (CLOSED_CYCLES > WINDOW_CYCLES) ? CLOSED_CYCLES : WINDOW_CYCLES;
    localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;
    localparam logic [COUNT_WIDTH-1:0] CLOSED_LOAD = COUNT_WIDTH'(CLOSED_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] WINDOW_LOAD = COUNT_WIDTH'(WINDOW_CYCLES - 1);

    // Reject empty phases
    if (CLOSED_CYCLES < 1 || WINDOW_CYCLES < 1) begin : empty_phase
        $error("trim_search needs at least one clock in each phase");
    end

    logic                   start_last;
    logic                   busy;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             trial_bit;
    logic                   keep;
    logic [4:0]             magnitude;

    // A bit stays set while the residual keeps the sign found first
    assign keep = (decision == code[5]);
    assign magnitude = keep ? code[4:0] : (code[4:0] & ~trial_bit);

    // Sequence decisions
    // A rising edge of start begins a search, and one during a search abandons
    // it and starts again from the sign, so a level held high runs one search.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            busy       <= 1'b0;
            count      <= '0;
            trial_bit  <= '0;
            trim_mode  <= 1'b0;
            code       <= '0;
            done       <= 1'b0;
        end else begin
            start_last <= start;

            if (start && !start_last) begin
                busy      <= 1'b1;
                count     <= CLOSED_LOAD;
                trial_bit <= '0;
                trim_mode <= 1'b0;
                code      <= '0;
                done      <= 1'b0;
            end else if (busy) begin
                if (count != '0) begin
                    count <= count - 1'b1;
                end else if (!trim_mode) begin
                    trim_mode <= 1'b1;
                    count     <= WINDOW_LOAD;
                end else begin
                    trim_mode <= 1'b0;
                    count     <= CLOSED_LOAD;

                    // Take the sign, then try the top magnitude bit
                    if (trial_bit == '0) begin
                        code      <= {decision, 5'b10000};
                        trial_bit <= 5'b10000;
                    end else begin
                        code[4:0] <= magnitude | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
