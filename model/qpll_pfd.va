// ---------------------------------------------------------------------------
// qpll_pfd.va  phase-frequency detector from continuous-time latches
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Smooth switch from 0 to 1 as v passes the threshold
`define SWITCH(v, k, threshold) (0.5 * (1 + tanh((k) * ((v) - (threshold)))))

module qpll_pfd(ref, fb, up, dn, vdd, vss);
    inout ref, fb, up, dn, vdd, vss;
    electrical ref, fb, up, dn, vdd, vss;
    electrical up_master, up_slave, dn_master, dn_slave, overlap, reset_state;

    parameter real sharpness  = 40     from (0:inf);  // threshold steepness
    parameter real tau_latch  = 2e-12  from (0:inf);  // latch tracking time
    parameter real tau_reset  = 60e-12 from (0:inf);  // about 80 ps to reset
    parameter real reset_gain = 10     from (0:inf);  // reset against set
    parameter real leak       = 1e-6   from [0:1);    // hold leak towards 0

    // A closed latch has no other path to a fixed value, and without the
    // leak its operating point is singular.

    real supply, open_ref, open_fb, through_ref, through_fb, reset;

    analog begin
        supply = max(V(vdd, vss), 0.1);

        // Non-overlapping clocks. A master opens below 0.3 of the supply and
        // a slave above 0.7, so a set never leaks through on a falling edge.
        open_ref = 1 - `SWITCH(V(ref, vss) / supply, sharpness, 0.3);
        open_fb = 1 - `SWITCH(V(fb, vss) / supply, sharpness, 0.3);
        through_ref = `SWITCH(V(ref, vss) / supply, sharpness, 0.7);
        through_fb = `SWITCH(V(fb, vss) / supply, sharpness, 0.7);

        // Reset path. The overlap state follows up AND dn with tau_reset and
        // a Schmitt trigger turns reset on above 0.75 and off below 0.25.
        // Without the hysteresis the reset settles half-way, with both
        // outputs stuck near half the supply.
        reset = reset_gain * V(reset_state);

        // Master latches track a constant 1 while their clock is low
        I(up_master) <+ tau_latch * ddt(V(up_master))
            - (open_ref * (1 - V(up_master)) - (reset + leak) * V(up_master));
        I(dn_master) <+ tau_latch * ddt(V(dn_master))
            - (open_fb * (1 - V(dn_master)) - (reset + leak) * V(dn_master));

        // Slave latches track the master while their clock is high
        I(up_slave) <+ tau_latch * ddt(V(up_slave))
            - (through_ref * (V(up_master) - V(up_slave)) - (reset + leak) * V(up_slave));
        I(dn_slave) <+ tau_latch * ddt(V(dn_slave))
            - (through_fb * (V(dn_master) - V(dn_slave)) - (reset + leak) * V(dn_slave));

        I(overlap) <+ tau_reset * ddt(V(overlap))
            - (V(up_slave) * V(dn_slave) - V(overlap));
        I(reset_state) <+ tau_latch * ddt(V(reset_state))
            - (`SWITCH(V(reset_state) + 2 * V(overlap), sharpness, 1.5) - V(reset_state));

        V(up, vss) <+ V(vdd, vss) * V(up_slave);
        V(dn, vss) <+ V(vdd, vss) * V(dn_slave);
    end
endmodule
