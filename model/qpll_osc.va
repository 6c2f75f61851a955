// ---------------------------------------------------------------------------
// qpll_osc.va  bounded quadrature oscillator at the divided rate
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// The state turns at 1/SUBRATE of the fb rate and fb is taken from its
// SUBRATE-th power. A slow state keeps the error of trapezoidal integration,
// (w*h)^2/12 of the frequency, below 2e-5 for steps up to 0.5 ns.
`define SUBRATE 64
`define SQUARINGS 6

// Step bounds towards rising fb edges, in seconds. Falling edges only re-arm
// the detector, which has half a cycle for it, and are left to the solver.
`define RISE_STEP 3e-12
`define STEP_MAX  0.5e-9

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

    real w_nominal, f_fb, w, radius2, growth, re, im, re_next, scale, cycle, rising;
    integer k;

    analog begin
        w_nominal = 2 * `M_PI * f_nominal / n / `SUBRATE;
        f_fb = max(V(freq, vss) * 1e9, f_min) / n;
        w = 2 * `M_PI * f_fb / `SUBRATE;

        // The radial term only restores the amplitude to 1 and leaves the
        // angle untouched, so the phase of fb is exactly SUBRATE times the
        // integral of w.
        radius2 = V(x) * V(x) + V(y) * V(y);
        growth = pull * w_nominal * (1 - radius2);

        // State equations, scaled to unit-sized residuals
        I(x) <+ (ddt(V(x)) + w * V(y) - growth * V(x)) / w_nominal;
        I(y) <+ (ddt(V(y)) - w * V(x) - growth * V(y)) / w_nominal;

        // Initial state on the unit circle. OpenVAF builds idt(x, ic) and
        // analysis() without effect here, so the operating point is pinned
        // through a conductance that exists only at time zero.
        if ($abstime <= 0) begin
            I(x) <+ 1e6 * (V(x) - cos(2 * `M_PI * phase / `SUBRATE));
            I(y) <+ 1e6 * (V(y) - sin(2 * `M_PI * phase / `SUBRATE));
        end

        // fb phase from the state raised to the SUBRATE-th power
        re = V(x);
        im = V(y);
        for (k = 0; k < `SQUARINGS; k = k + 1) begin
            re_next = re * re - im * im;
            im = 2 * re * im;
            re = re_next;
        end
        scale = max(pow(radius2, `SUBRATE / 2), 1e-12);

        // fb rises where the phase passes a whole cycle
        V(fb, vss) <+ V(vdd, vss) / 2 * (1 + tanh(sharpness * im / scale));

        // Time steps shrink towards each rising fb edge, so that the detector
        // and the edge times see it resolved wherever it falls.
        cycle = atan2(im, re) / (2 * `M_PI);
        rising = abs(cycle) / f_fb;
        $bound_step(min(max(0.7 * rising, `RISE_STEP),
                    `STEP_MAX));
    end
endmodule
