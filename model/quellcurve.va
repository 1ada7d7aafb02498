// ---------------------------------------------------------------------------
// quellcurve.va: behavioural model of the 1.24 V reference
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module quellcurve(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, VREF);
    inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, VREF;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, VREF;

    // -----------------------------------------------------------------------
    // Fitted parameters
    // -----------------------------------------------------------------------

    parameter real tnom        = 27.0;
    parameter real vdd_nominal = 3.3;

    // output VBE at the core's own current
    parameter real vg   = 1.17;
    parameter real vbe0 = 0.65;
    parameter real eta  = 4.0;

    // core difference V(A1) - V(B1) against 2 VT ln 8
    parameter real e0 = 0.0;
    parameter real e1 = 0.0;
    parameter real e2 = 0.0;
    parameter real e3 = 0.0;

    // output-branch current against the R0 current
    parameter real k0 = 1.0;
    parameter real k1 = 0.0;

    // systematic amplifier offsets, both at their inputs
    parameter real core_offset         = 0.0;
    parameter real core_offset_slope   = 0.0;
    parameter real buffer_offset       = 0.0;
    parameter real buffer_offset_slope = 0.0;

    // buffer gain, VREF over the divider tap
    parameter real buffer_gain       = 1.0625;
    parameter real buffer_gain_slope = 0.0;

    // R1 above S4, and one trim step, against R0 at -40, -25, ... 125 C
    parameter real fixed_0 = 4.4, fixed_1 = 4.4, fixed_2  = 4.4, fixed_3  = 4.4;
    parameter real fixed_4 = 4.4, fixed_5 = 4.4, fixed_6  = 4.4, fixed_7  = 4.4;
    parameter real fixed_8 = 4.4, fixed_9 = 4.4, fixed_10 = 4.4, fixed_11 = 4.4;
    parameter real step_0  = 0.074, step_1 = 0.074, step_2  = 0.074, step_3  = 0.074;
    parameter real step_4  = 0.074, step_5 = 0.074, step_6  = 0.074, step_7  = 0.074;
    parameter real step_8  = 0.074, step_9 = 0.074, step_10 = 0.074, step_11 = 0.074;

    // correction current times R0, VT (c0 + c1 dT + c2 dT^2 + c3 dT^3), and Rb against R0
    parameter real c0 = 0.16;
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real rb_ratio       = 3.5;
    parameter real rb_ratio_slope = 0.0;

    // R0 in Ohm, quadratic in temperature
    parameter real r0     = 43.0e3;
    parameter real r0_tc1 = 0.0;
    parameter real r0_tc2 = 0.0;

    // closed trim switch, 1 / Ron = beta (T/T0)^-exponent (VDD - threshold(T))
    parameter real switch_beta            = 2.0e-3;
    parameter real switch_exponent        = 1.5;
    parameter real switch_threshold       = 1.0;
    parameter real switch_threshold_slope = 0.0;

    // signed supply slope of VREF
    parameter real supply_slope = 0.0;

    // output resistance of VREF
    parameter real rout = 10.0 from (0:inf);

    // -----------------------------------------------------------------------
    // Mismatch draw of one part, zero for the typical part
    // -----------------------------------------------------------------------
    // Offsets add at their node with a slope of their own: the op-amp's and
    // the buffer's at their inputs, the array's at REF and the correction's
    // across Rb. The gain error is a relative error of the PTAT current
    // (source and return mismatch).

    (* type="instance" *) parameter real draw_core_offset         = 0.0;
    (* type="instance" *) parameter real draw_core_offset_slope   = 0.0;
    (* type="instance" *) parameter real draw_buffer_offset       = 0.0;
    (* type="instance" *) parameter real draw_buffer_offset_slope = 0.0;
    (* type="instance" *) parameter real draw_gain                = 0.0;
    (* type="instance" *) parameter real draw_gain_slope          = 0.0;
    (* type="instance" *) parameter real draw_array               = 0.0;
    (* type="instance" *) parameter real draw_array_slope         = 0.0;
    (* type="instance" *) parameter real draw_correction          = 0.0;
    (* type="instance" *) parameter real draw_correction_slope    = 0.0;

    // -----------------------------------------------------------------------
    // Table of 12 points, 15 C apart from -40 C, linear between points
    // -----------------------------------------------------------------------

    analog function real tabulated;
        input celsius, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11;
        real celsius, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11;
        real position, low, high;
        integer index;
        begin
            position = (celsius + 40.0) / 15.0;
            index = floor(position);
            if (index < 0)
                index = 0;
            if (index > 10)
                index = 10;
            case (index)
                0: begin low = y0; high = y1; end
                1: begin low = y1; high = y2; end
                2: begin low = y2; high = y3; end
                3: begin low = y3; high = y4; end
                4: begin low = y4; high = y5; end
                5: begin low = y5; high = y6; end
                6: begin low = y6; high = y7; end
                7: begin low = y7; high = y8; end
                8: begin low = y8; high = y9; end
                9: begin low = y9; high = y10; end
                default: begin low = y10; high = y11; end
            endcase
            tabulated = low + (high - low) * (position - index);
        end
    endfunction

    // TRIM pins are read against half the supply. The smooth step keeps the
    // model continuous, and at CMOS levels it is 0 or 1 to 1e-10.
    analog function real bit;
        input pin, supply;
        real pin, supply;
        begin
            bit = 1.0 / (1.0 + exp(-(pin - 0.5 * supply) / (0.02 * supply + 1.0e-3)));
        end
    endfunction

    // A segment of n steps, either in R1 or shorted by its switch
    analog function real segment;
        input opened, resistance, switch;
        real opened, resistance, switch;
        begin
            segment = opened * resistance + (1.0 - opened) * resistance * switch / (resistance + switch);
        end
    endfunction

    real temperature, celsius, dt, vt, supply;
    real vbe, difference, offset, fixed, step, resistor0, ron, switch, ratio;
    real ptat, ptat_typical, correction, correction_typical, current, gain, ref, vref;
    real drawn_gain, drawn_offset;

    analog begin
        temperature = $temperature;
        celsius = temperature - `P_CELSIUS0;
        dt = celsius - tnom;
        vt = `P_K * temperature / `P_Q;
        supply = V(VDD, VSS);

        // output VBE at the current of the core run
        vbe = vg - (vg - vbe0) * temperature / (tnom + `P_CELSIUS0)
              - eta * vt * ln(temperature / (tnom + `P_CELSIUS0));

        // core difference, with the op-amp offset across R0
        difference = 2.0 * vt * ln(8.0) * (1.0 + e0 + dt * (e1 + dt * (e2 + dt * e3)));
        drawn_offset = draw_core_offset + draw_core_offset_slope * dt;
        offset = core_offset + core_offset_slope * dt + drawn_offset;

        // Output-branch current and correction current, each times R0. The
        // core run held VB on A1, so its output branch carried the core
        // difference alone.
        drawn_gain = draw_gain + draw_gain_slope * dt;
        ptat_typical = (k0 + k1 * dt) * difference;
        ptat = (k0 + k1 * dt) * (1.0 + drawn_gain) * (difference + offset);
        correction_typical = vt * (c0 + dt * (c1 + dt * (c2 + dt * c3)));
        correction = correction_typical
                     + (draw_correction + draw_correction_slope * dt) / (rb_ratio + rb_ratio_slope * dt);

        // QO carries both currents, so its VBE moves by VT ln of their
        // change, and dV across Rb with it. One pass of that feedback is
        // enough, because the correction is a tenth of QO's current.
        current = ln((ptat + correction) / (ptat_typical + correction_typical));
        correction = correction + vt * current / (rb_ratio + rb_ratio_slope * dt);
        current = ln((ptat + correction) / (ptat_typical + correction_typical));
        vbe = vbe + vt * current;

        // R1 at the code, against R0
        fixed = tabulated(celsius, fixed_0, fixed_1, fixed_2, fixed_3, fixed_4, fixed_5,
                      fixed_6, fixed_7, fixed_8, fixed_9, fixed_10, fixed_11);
        step = tabulated(celsius, step_0, step_1, step_2, step_3, step_4, step_5,
                     step_6, step_7, step_8, step_9, step_10, step_11);
        resistor0 = r0 * (1.0 + dt * (r0_tc1 + dt * r0_tc2));
        ron = 1.0 / (switch_beta * pow(temperature / (tnom + `P_CELSIUS0), -switch_exponent)
                     * max(supply - switch_threshold - switch_threshold_slope * dt, 0.1));
        switch = ron / resistor0;
        ratio = fixed
                + segment(bit(V(TRIM0, VSS), supply), step, switch)
                + segment(bit(V(TRIM1, VSS), supply), 2.0 * step, switch)
                + segment(bit(V(TRIM2, VSS), supply), 4.0 * step, switch)
                + segment(bit(V(TRIM3, VSS), supply), 8.0 * step, switch);

        // REF: VBE and R1 at the code with both currents through it
        ref = vbe + ratio * (ptat + correction) + draw_array + draw_array_slope * dt;

        // buffer, its offset at the input
        gain = buffer_gain + buffer_gain_slope * dt;
        vref = gain * (ref + buffer_offset + buffer_offset_slope * dt
                       + draw_buffer_offset + draw_buffer_offset_slope * dt)
               + supply_slope * (supply - vdd_nominal);

        I(VREF, VSS) <+ (V(VREF, VSS) - vref) / rout;
    end
endmodule
