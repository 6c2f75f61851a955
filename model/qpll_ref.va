// ---------------------------------------------------------------------------
// qpll_ref.va  reference clock with a set frequency and stop time
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Step bounds towards rising edges, as in qpll_osc
`define RISE_STEP 3e-12
`define STEP_MAX  0.5e-9

// The edges are shaped from a sine of the reference phase, the same shape as
// fb. The phase is a function of time alone, so it carries no integration
// error however long the run. Time steps shrink towards each rising edge
// only while resolve is high, because nothing needs the edges exact while the
// detector is off.
module qpll_ref(ref, resolve, vdd, vss);
    inout ref, resolve, vdd, vss;
    electrical ref, resolve, vdd, vss;

    parameter real f_ref     = 250e6 from (0:inf);  // Hz
    parameter real delay     = 1e-9;                // first rising edge, s
    parameter real stop      = 1;                   // phase held from here on, s
    parameter real sharpness = 20    from (0:inf);

    real cycles, cycle, rising;

    analog begin
        cycles = f_ref * (min($abstime, stop) - delay);
        V(ref, vss) <+ V(vdd, vss) / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * cycles)));

        cycle = cycles - floor(cycles + 0.5);
        rising = abs(cycle) / f_ref;
        if ($abstime < stop && V(resolve, vss) > V(vdd, vss) / 4)
            $bound_step(min(max(0.7 * rising, `RISE_STEP),
                        `STEP_MAX));
        else
            $bound_step(`STEP_MAX);
    end
endmodule
