// Buffer amplifier model

`include "disciplines.vams"
`include "constants.vams"

module buffer_amplifier(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical mirror, integrator, pair, pair_rate;

    // Small signal, frequencies in Hz
    parameter real gain = 1e5 from (1:inf);
    parameter real dominant_pole = 30 from (0:inf);
    parameter real mirror_pole = 3e5 from (0:inf);
    parameter real mirror_zero = 6e5 from (0:inf);
    parameter real pair_frequency = 3e7 from (0:inf);
    parameter real pair_damping = 1 from (0:inf);
    parameter real input_capacitance = 0.3e-12 from [0:inf);

    // Large signal, slew in V/s
    parameter real slew_rise = 1e6 from (0:inf);
    parameter real slew_fall = 1e6 from (0:inf);
    parameter real offset = 0;
    parameter real headroom_high = 0.15 from [0:inf);
    parameter real headroom_low = 0.15 from [0:inf);

    // Numerics
    parameter real knee = 1e-3 from (0:inf);
    parameter real clamp_rate = 1e9 from (0:inf);
    parameter real out_resistance = 1 from (0:inf);
    parameter real state_capacitance = 1e-9 from (0:inf);

    real high, low, middle, difference, mirrored, error, rate, shaped;

    // Smooth ramp, ln(1 + e^z), written so that exp never overflows
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    // Smooth excess over the limits, zero well inside them
    analog function real beyond;
        input x, low, high, knee;
        real x, low, high, knee;
        begin
            beyond = knee * (softplus((x - high) / knee) - softplus((low - x) / knee));
        end
    endfunction

    analog begin
        high = V(vdd) - headroom_high;
        low = V(vss) + headroom_low;
        middle = (high + low) / 2;

        // Load the inputs and add the offset
        I(inp, vss) <+ input_capacitance * ddt(V(inp, vss));
        I(inn, vss) <+ input_capacitance * ddt(V(inn, vss));
        difference = V(inp, inn) + offset;

        // Pass the mirror's doublet, (1 + s/wz)/(1 + s/wp)
        I(mirror) <+ state_capacitance * (ddt(V(mirror)) - `M_TWO_PI * mirror_pole * (difference - V(mirror)));
        mirrored = mirror_pole / mirror_zero * difference + (1 - mirror_pole / mirror_zero) * V(mirror);

        // Integrate at the dominant pole, limited in slew by tanh so that the small signal sees no limit
        error = `M_TWO_PI * dominant_pole * (gain * mirrored - (V(integrator) - middle));
        if (error > 0)
            rate = slew_rise * tanh(error / slew_rise);
        else
            rate = slew_fall * tanh(error / slew_fall);

        // Clamp the integrator at the output limits, so that it does not wind up while the loop is open
        I(integrator) <+ state_capacitance * (ddt(V(integrator)) - rate + clamp_rate * beyond(V(integrator), low, high, knee));

        // Pass the pole pair of the fourth and third stages
        I(pair) <+ state_capacitance * (ddt(V(pair)) - `M_TWO_PI * pair_frequency * V(pair_rate));
        I(pair_rate) <+ state_capacitance * (ddt(V(pair_rate))
            - `M_TWO_PI * pair_frequency * (V(integrator) - V(pair) - 2 * pair_damping * V(pair_rate)));

        // Drive the pin within its limits
        shaped = V(pair) - beyond(V(pair), low, high, knee);
        I(out) <+ (V(out) - shaped) / out_resistance;
    end
endmodule
