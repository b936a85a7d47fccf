// roamod VCSEL driver model

`include "constants.vams"
`include "disciplines.vams"

module vcsel_driver_model(VDD, VSS, INP, INN, ANODE, IREF, MOD4, MOD3, MOD2, MOD1, MOD0, BIAS3, BIAS2, BIAS1, BIAS0);
    inout VDD, VSS, INP, INN, ANODE, IREF, MOD4, MOD3, MOD2, MOD1, MOD0, BIAS3, BIAS2, BIAS1, BIAS0;
    electrical VDD, VSS, INP, INN, ANODE, IREF, MOD4, MOD3, MOD2, MOD1, MOD0, BIAS3, BIAS2, BIAS1, BIAS0;
    electrical vterm, drive, stage;

    // input termination
    parameter real term_resistance = 50 from (0:inf);
    parameter real term_level = 1.5;

    // preamplifier, differential at the switch bases
    parameter real drive_offset = 0;
    parameter real drive_swing = 0.5 from (0:inf);
    parameter real drive_gain = 5 from (0:inf);
    parameter real drive_tau = 5e-12 from [0:inf);

    // degenerated output stage, R_e and C_e of the whole pair
    parameter real stage_gm = 0.1 from (0:inf);
    parameter real stage_re = 66 from (0:inf);
    parameter real stage_ce = 0.5e-12 from (0:inf);

    // tail and anode currents, measured at one code each
    parameter real tail_current = 6e-3 from (0:inf);
    parameter real tail_code = 15 from [0:31];
    parameter real tail_step = 0.1e-3 from [0:inf);
    parameter real anode_current = 7.56e-3 from (0:inf);
    parameter real anode_code = 8 from [0:15];
    parameter real anode_step = 0.14e-3 from [0:inf);
    parameter real anode_level = 1.65;
    parameter real anode_conductance = 0 from [0:inf);
    parameter real anode_capacitance = 100e-15 from [0:inf);

    // reference pin and code decoding
    parameter real iref_resistance = 17e3 from (0:inf);
    parameter real logic_width = 0.05 from (0:inf);
    parameter real clamp_width = 0.01 from (0:inf);

    real supply, mod_code, bias_code, tail, gain_low, tau_zero, tau_pole;
    real target, steered, shunt, high;

    // smooth logic level of a code pin
    analog function real level;
        input pin, supply, width;
        real pin, supply, width;
        level = 0.5 * (1 + tanh((pin - 0.5 * supply) / width));
    endfunction

    // smooth max(x, 0)
    analog function real ramp;
        input x, width;
        real x, width;
        ramp = 0.5 * (x + sqrt(x * x + width * width));
    endfunction

    analog begin
        // decode the code pins
        supply = V(VDD, VSS);
        mod_code = 16 * level(V(MOD4, VSS), supply, logic_width) + 8 * level(V(MOD3, VSS), supply, logic_width)
                 + 4 * level(V(MOD2, VSS), supply, logic_width) + 2 * level(V(MOD1, VSS), supply, logic_width)
                 + level(V(MOD0, VSS), supply, logic_width);
        bias_code = 8 * level(V(BIAS3, VSS), supply, logic_width) + 4 * level(V(BIAS2, VSS), supply, logic_width)
                  + 2 * level(V(BIAS1, VSS), supply, logic_width) + level(V(BIAS0, VSS), supply, logic_width);
        tail = tail_current + tail_step * (mod_code - tail_code);

        // terminate the inputs to the internal level
        I(INP, vterm) <+ V(INP, vterm) / term_resistance;
        I(INN, vterm) <+ V(INN, vterm) / term_resistance;
        V(vterm, VSS) <+ term_level;

        // limit in the preamplifier, then its pole
        target = drive_offset + drive_swing * tanh(drive_gain * V(INP, INN) / drive_swing);
        I(drive) <+ V(drive) - target;
        I(drive) <+ drive_tau * ddt(V(drive));

        // apply the stage's zero at 1/(R_e C_e) and pole at (1 + g_m R_e/2)/(R_e C_e), as a share of the tail
        gain_low = stage_gm / (1 + stage_gm * stage_re / 2) / 2;
        tau_zero = stage_re * stage_ce;
        tau_pole = tau_zero / (1 + stage_gm * stage_re / 2);
        steered = gain_low * V(drive) / tail;
        I(stage) <+ V(stage) - steered - tau_zero * ddt(steered);
        I(stage) <+ tau_pole * ddt(V(stage));

        // limit the shunt to between zero and the tail after the pole and zero; a high drive turns it off
        shunt = tail * (ramp(0.5 - V(stage), clamp_width) - ramp(-0.5 - V(stage), clamp_width));

        // source the anode from the BIAS array, whose current falls as the anode rises
        high = anode_current + anode_step * (bias_code - anode_code) - anode_conductance * (V(ANODE, VSS) - anode_level);
        I(VDD, ANODE) <+ high;
        I(ANODE, VSS) <+ shunt;
        I(ANODE, VSS) <+ anode_capacitance * ddt(V(ANODE, VSS));

        // take the reference current
        I(IREF, VSS) <+ V(IREF, VSS) / iref_resistance;
    end
endmodule
