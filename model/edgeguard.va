// =============================================================================
// edgeguard.va  time-step bound while an input crosses mid-rail
// =============================================================================

`include "disciplines.vams"

module edgeguard(in, vss);
    input in;
    inout vss;
    electrical in, vss;

    parameter real vdd  = 0.7;
    parameter real step = 2e-12 from (0:inf);
    parameter real band = 0.45 from (0:0.5);

    analog begin
        // An adc_bridge takes an edge at the first time point past its
        // threshold, and a source ramp holds time points only at its corners.
        // Steps are bounded while the input is in the middle of its swing.
        // An earlier form extrapolated the crossing from ddt of the input,
        // and trap integration left that slope ringing on flat inputs, which
        // held the step near 1 ps for whole microseconds.
        if (abs(V(in, vss) - 0.5 * vdd) < band * vdd)
            $bound_step(step);
    end
endmodule
