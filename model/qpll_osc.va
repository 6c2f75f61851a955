// ---------------------------------------------------------------------------
// qpll_osc.va  bounded quadrature oscillator at the divided rate
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// freq carries the oscillator frequency in GHz, so that the deck sets the
// tuning law (codes, vctrl, Kvco) and this block only integrates it.
module qpll_osc(freq, fb, vdd, vss);
    inout freq, fb, vdd, vss;
    electrical freq, fb, vdd, vss;
    electrical x, y;

    parameter real f_nominal = 8e9   from (0:inf);  // scale of the residuals, Hz
    parameter real n         = 32    from (0:inf);  // feedback division
    parameter real f_min     = 1e9   from (0:inf);  // floor, Hz
    parameter real phase     = 0;                   // fb phase at t = 0, cycles
    parameter real sharpness = 20    from (0:inf);  // fb edge steepness
    parameter real pull      = 0.02  from (0:1);    // amplitude pull per radian

    real w_nominal, w, radius2, growth;

    analog begin
        w_nominal = 2 * `M_PI * f_nominal / n;
        w = 2 * `M_PI * max(V(freq, vss) * 1e9, f_min) / n;

        // The radial term only restores the amplitude to 1 and leaves the
        // angle untouched, so the phase of fb is exactly the integral of w.
        radius2 = V(x) * V(x) + V(y) * V(y);
        growth = pull * w_nominal * (1 - radius2);

        // State equations, scaled to unit-sized residuals
        I(x) <+ (ddt(V(x)) + w * V(y) - growth * V(x)) / w_nominal;
        I(y) <+ (ddt(V(y)) - w * V(x) - growth * V(y)) / w_nominal;

        // Initial state on the unit circle. OpenVAF builds idt(x, ic) and
        // analysis() without effect here, so the operating point is pinned
        // through a conductance that exists only at time zero.
        if ($abstime <= 0) begin
            I(x) <+ 1e6 * (V(x) - cos(2 * `M_PI * phase));
            I(y) <+ 1e6 * (V(y) - sin(2 * `M_PI * phase));
        end

        // fb rises where the phase passes a whole cycle
        V(fb, vss) <+ V(vdd, vss) / 2 * (1 + tanh(sharpness * V(y)));
    end
endmodule
