// ---------------------------------------------------------------------------
// qpll_pfd.va  phase-frequency detector from continuous-time latches
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Smooth switch from 0 to 1 as v passes the threshold
`define SWITCH(v, k, threshold) (0.5 * (1 + tanh((k) * ((v) - (threshold)))))

`define EDGE_STEP 3e-12
`define SCALE 1e-12

module qpll_pfd(ref, fb, en, up, dn, vdd, vss);
    inout ref, fb, en, up, dn, vdd, vss;
    electrical ref, fb, en, up, dn, vdd, vss;
    electrical up_armed, up_state, dn_armed, dn_state, both, resetting;

    parameter real sharpness  = 20      from (0:inf);  // threshold steepness
    parameter real tau_latch  = 10e-12  from (0:inf);  // latch tracking time
    parameter real tau_arm    = 40e-12  from (0:inf);  // arming, a whole half cycle long
    parameter real overlap    = 100e-12 from (0:inf);  // time both outputs are on
    parameter real reset_gain = 4       from (0:inf);  // reset against set
    parameter real leak       = 1e-6    from [0:1);    // hold leak towards 0

    // A closed latch has no other path to a fixed value, and without the
    // leak its operating point is singular.

    real supply, enabled, low_ref, low_fb, high_ref, high_fb, up_out, dn_out;
    real tau_reset, trigger, cleared, reset;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        enabled = `SWITCH(V(en, vss) / supply, sharpness, 0.5);

        // Non-overlapping clocks. A latch arms below 0.3 of the supply and
        // passes its armed state on above 0.7, so that a falling edge never
        // sets an output. A disabled detector arms nothing.
        low_ref = enabled * (1 - `SWITCH(V(ref, vss) / supply, sharpness, 0.3));
        low_fb = enabled * (1 - `SWITCH(V(fb, vss) / supply, sharpness, 0.3));
        high_ref = `SWITCH(V(ref, vss) / supply, sharpness, 0.7);
        high_fb = `SWITCH(V(fb, vss) / supply, sharpness, 0.7);

        up_out = `SWITCH(V(up_state), sharpness, 0.5);
        dn_out = `SWITCH(V(dn_state), sharpness, 0.5);

        // Reset path. both follows up AND dn with tau_reset and fires the
        // reset latch at half-way, ln(2) time constants after the later
        // edge; the latches add about 7 ps. The reset latch holds until both
        // states are cleared, so that it never stops half-way.
        tau_reset = max(overlap - 7e-12, 1e-12) / ln(2.0);
        trigger = `SWITCH(V(both), 60, 0.5);
        cleared = (1 - `SWITCH(V(up_state), sharpness, 0.1)) * (1 - `SWITCH(V(dn_state), sharpness, 0.1));
        reset = reset_gain * (V(resetting) + 1 - enabled) + leak;

        // Each state equation is scaled to a charge of 1 pC per unit, so that
        // the truncation check holds the states to about 1% and not to reltol.
        // Armed latches track a constant 1 while their clock is low
        I(up_armed) <+ `SCALE * (ddt(V(up_armed))
            - low_ref * (1 - V(up_armed)) / tau_arm + reset * V(up_armed) / tau_latch);
        I(dn_armed) <+ `SCALE * (ddt(V(dn_armed))
            - low_fb * (1 - V(dn_armed)) / tau_arm + reset * V(dn_armed) / tau_latch);

        // Output latches track the armed state while their clock is high
        I(up_state) <+ `SCALE * (ddt(V(up_state))
            - (high_ref * (V(up_armed) - V(up_state)) - reset * V(up_state)) / tau_latch);
        I(dn_state) <+ `SCALE * (ddt(V(dn_state))
            - (high_fb * (V(dn_armed) - V(dn_state)) - reset * V(dn_state)) / tau_latch);

        I(both) <+ `SCALE * (ddt(V(both)) - (up_out * dn_out - V(both)) / tau_reset);
        I(resetting) <+ `SCALE * (ddt(V(resetting))
            - (trigger * (1 - cleared) * (1 - V(resetting)) - cleared * V(resetting)) / tau_latch);

        V(up, vss) <+ V(vdd, vss) * up_out;
        V(dn, vss) <+ V(vdd, vss) * dn_out;

        // short steps while an output or the reset moves, and towards the
        // reset threshold while both rises
        if ((up_out > 0.02 && up_out < 0.98) || (dn_out > 0.02 && dn_out < 0.98))
            $bound_step(`EDGE_STEP);
        else if (V(both) > 0.02 && V(both) < 0.55 && up_out * dn_out > V(both))
            $bound_step(max(`EDGE_STEP, 0.5 * tau_reset * (0.5 - V(both)) / (1 - V(both))));
    end
endmodule
