`timescale 1ns / 1ps

// One input and one output vector, because d_cosim orders the pins of several vectors unreliably. The first pin of each vector on the instance line is its most significant bit.
module trim_search_cosim #(
    parameter int CLOSED_CYCLES = 2,
    parameter int WINDOW_CYCLES = 12
) (
    input  logic [3:0] pins_in,
    output logic [7:0] pins_out
);
    trim_search #(
        .CLOSED_CYCLES(CLOSED_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) core (
        .clk(pins_in[3]),
        .rst_n(pins_in[2]),
        .start(pins_in[1]),
        .decision(pins_in[0]),
        .trim_mode(pins_out[7]),
        .done(pins_out[6]),
        .code(pins_out[5:0])
    );
endmodule
