`include "constants.vams"
`include "disciplines.vams"

module osaline(VDD, VSS, IOUT, VREF, TRIM3, TRIM2, TRIM1, TRIM0, IOUT2, EN, ICLK);
    inout VDD, VSS, IOUT, VREF, IOUT2, ICLK;
    input TRIM3, TRIM2, TRIM1, TRIM0, EN;
    electrical VDD, VSS, IOUT, VREF, TRIM3, TRIM2, TRIM1, TRIM0, IOUT2, EN, ICLK;

    // defaults from the model bench at tt on the three extracted cells, before trim
    parameter real i0 = 5.049e-9 from (0:inf);
    parameter real temp_exponent = 0.012;
    parameter real line_slope = 0.0079;
    parameter real headroom_knee = 0.733 from (0:inf);
    parameter real headroom_softness = 0.057 from (0:inf);
    parameter real saturation_voltage = 0.1 from (0:inf);
    parameter real trim_softness = 0.02 from (0:inf);
    parameter real second_ratio = 1.0 from (0:inf);
    parameter real enable_rising = 0.652 from (0:1);
    parameter real enable_falling = 0.424 from (0:1);
    parameter real enable_softness = 0.1e-3 from (0:inf);
    parameter real enable_delay = 1e-6 from (0:inf);
    parameter real jk = 20 from (1:inf);
    parameter real vref_offset = 0.85e-3;
    parameter real quiescent_current = 30.95e-9 from [0:inf);
    parameter real white_noise_density = 2.63e-5 from [0:inf);
    parameter real flicker_noise_density = 1.42e-4 from [0:inf);
    parameter real flicker_exponent = 1.18 from (0:3);

    // clock current, from the model bench at tt with all four cells extracted
    parameter real clock_current = 5.075e-9 from (0:inf);
    parameter real clock_temp_exponent = 0.933;
    parameter real clock_line_slope = 0.0081;
    parameter real clock_dropout = 0.041 from (0:inf);
    parameter real clock_dropout_softness = 0.027 from (0:inf);

    localparam real t0 = 300.15;
    localparam real nominal_supply = 1.5;

    // input stage state, 0 off and 1 on
    electrical enabled;

    real supply, half, code, thermal, line, headroom, threshold, enable, current;
    real clock_thermal, clock_line, compliance, clock;

    analog begin
        supply = V(VDD, VSS);
        half = 0.5 * supply;

        // trim code, TRIM3 the most significant bit
        code = 8 * 0.5 * (1 + tanh((V(TRIM3, VSS) - half) / trim_softness))
            + 4 * 0.5 * (1 + tanh((V(TRIM2, VSS) - half) / trim_softness))
            + 2 * 0.5 * (1 + tanh((V(TRIM1, VSS) - half) / trim_softness))
            + 0.5 * (1 + tanh((V(TRIM0, VSS) - half) / trim_softness));

        thermal = pow($temperature / t0, temp_exponent);
        line = 1 + line_slope * (supply - nominal_supply);
        // logistic in the supply, written as tanh so that it cannot overflow
        headroom = 0.5 * (1 + tanh((supply - headroom_knee) / (2 * headroom_softness)));
        // Schmitt input: the state sets its own threshold, so it holds between
        // the falling and the rising share of the supply
        threshold = supply * (enable_rising - (enable_rising - enable_falling) * V(enabled));
        I(enabled) <+ V(enabled) - 0.5 * (1 + tanh((V(EN, VSS) - threshold) / (2 * enable_softness)));
        I(enabled) <+ ddt(enable_delay * V(enabled));
        enable = V(enabled);
        current = i0 * thermal * line * (21 + code) / 28 * headroom * enable;

        // outputs
        I(IOUT, VSS) <+ current * tanh(V(IOUT, VSS) / saturation_voltage);
        I(IOUT, VSS) <+ white_noise(pow(white_noise_density * current, 2), "white");
        I(IOUT, VSS) <+ flicker_noise(pow(flicker_noise_density * current, 2), flicker_exponent, "flicker");
        I(IOUT2, VSS) <+ second_ratio * current * tanh(V(IOUT2, VSS) / saturation_voltage);
        I(IOUT2, VSS) <+ white_noise(pow(white_noise_density * second_ratio * current, 2), "white2");
        I(IOUT2, VSS) <+ flicker_noise(pow(flicker_noise_density * second_ratio * current, 2), flicker_exponent, "flicker2");

        V(VREF, VSS) <+ ($vt * ln(jk) + vref_offset) * enable;

        I(VDD, VSS) <+ quiescent_current * headroom * enable;

        // clock current, sourced from VDD, so the supply carries it too
        clock_thermal = pow($temperature / t0, clock_temp_exponent);
        clock_line = 1 + clock_line_slope * (supply - nominal_supply);
        // ICLK halves once its pin comes within clock_dropout of VDD, where the stacks and their cascode run out of drain voltage
        compliance = 0.5 * (1 + tanh((V(VDD, ICLK) - clock_dropout) / (2 * clock_dropout_softness)));
        clock = clock_current * clock_thermal * clock_line * headroom * enable;
        I(VDD, ICLK) <+ clock * compliance;
    end
endmodule
