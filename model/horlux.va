`include "disciplines.vams"
`include "constants.vams"

module horlux(in, outp, outn, lo, inj_on, unit1, unit2);
    inout in;
    output outp, outn;
    input lo, inj_on, unit1, unit2;
    electrical in, outp, outn, lo, inj_on, unit1, unit2;
    electrical state, slope, noise_voltage, noise_current;

    // transimpedance, differential, each range
    parameter real z_high = 3162.0 from (0:inf);
    parameter real z_low = 316.2 from (0:inf);

    // two poles of each range, as a natural frequency and a quality factor
    parameter real f0_high = 1.6e9 from (0:inf);
    parameter real q_high = 0.6 from (0:inf);
    parameter real f0_low = 1.6e9 from (0:inf);
    parameter real q_low = 0.6 from (0:inf);

    // input noise current density, i_white^2 + (i_f2 f)^2 in A^2/Hz, each range
    parameter real i_white = 5e-12 from [0:inf);
    parameter real i_f2 = 1e-20 from [0:inf);
    parameter real i_white_low = i_white from [0:inf);
    parameter real i_f2_low = i_f2 from [0:inf);

    // output compression, vsat tanh(v / vsat)
    parameter real vsat_high = 0.5 from (0:inf);
    parameter real vsat_low = 0.5 from (0:inf);

    // injector, a unit current of each range times its gain
    parameter real inj_gain = 1.0 from (0:inf);
    parameter real inj_gain_low = inj_gain from (0:inf);
    parameter real i_unit_high = 10e-6 from (0:inf);
    parameter real i_unit_low = 50e-6 from (0:inf);

    // pins
    parameter real r_in = 50.0 from (0:inf);
    parameter real v_in = 0.9;
    parameter real v_cm = 3.0;
    parameter real v_logic = 0.6;
    parameter real v_edge = 0.02 from (0:inf);

    // The rising noise is a white voltage across c_noise, so its current grows as 2 pi f c_noise.
    parameter real c_noise = 1e-12 from (0:inf);

    localparam real scale = 1e-10;

    real low, on, levels, z, f0, q, vsat, gain, i_noise, i_rising, i_sense, drive, w0, e_noise;

    analog begin
        // control levels
        low = 0.5 * (1.0 + tanh((V(lo) - v_logic) / v_edge));
        on = 0.5 * (1.0 + tanh((V(inj_on) - v_logic) / v_edge));
        levels = 0.5 * (1.0 + tanh((V(unit1) - v_logic) / v_edge))
              + 0.5 * (1.0 + tanh((V(unit2) - v_logic) / v_edge));

        // range
        z = z_high + (z_low - z_high) * low;
        f0 = f0_high + (f0_low - f0_high) * low;
        q = q_high + (q_low - q_high) * low;
        vsat = vsat_high + (vsat_low - vsat_high) * low;
        gain = inj_gain + (inj_gain_low - inj_gain) * low;
        i_noise = i_white + (i_white_low - i_white) * low;
        i_rising = i_f2 + (i_f2_low - i_f2) * low;

        // input node and injector
        I(in) <+ (V(in) - v_in) / r_in;
        I(in) <+ -gain * (i_unit_high + (i_unit_low - i_unit_high) * low) * levels * on;

        // input noise
        I(in) <+ white_noise(i_noise * i_noise, "white");
        // The capacitor is a branch of its own and its current reaches the input through a 1 Ohm node,
        // because a ddt() of another node's voltage added to I(in) gave no noise in ngspice's .noise.
        // The 1 Ohm node stays flat to 1 / (2 pi 1 Ohm c_noise), far above the band.
        e_noise = i_rising / (2.0 * `M_PI * c_noise);
        V(noise_voltage) <+ white_noise(e_noise * e_noise, "rising");
        I(noise_voltage, noise_current) <+ ddt(c_noise * V(noise_voltage, noise_current));
        I(noise_current) <+ V(noise_current);
        I(in) <+ V(noise_current);

        // two poles
        // The equations are scaled by a fixed time rather than by 1/w0. A ddt() divided by w0 made
        // OpenVAF add implicit equations, on which ngspice stopped with 'Timestep too small' under a
        // PRBS, and a charge of V(state)/w0 would make the state jump when the range changes w0.
        i_sense = (V(in) - v_in) / r_in;
        drive = z * i_sense;
        w0 = 2.0 * `M_PI * f0;
        I(state) <+ ddt(scale * V(state)) - scale * w0 * V(slope);
        I(slope) <+ ddt(scale * V(slope)) - scale * w0 * (drive - V(state) - V(slope) / q);

        // compression
        V(outp) <+ v_cm + 0.5 * vsat * tanh(V(state) / vsat);
        V(outn) <+ v_cm - 0.5 * vsat * tanh(V(state) / vsat);
    end
endmodule
