// =============================================================================
// edgeguard.va  time point just past each mid-rail crossing
// =============================================================================

`include "disciplines.vams"

module edgeguard(in, vss);
    input in;
    inout vss;
    electrical in, vss, slope;

    parameter real vdd       = 0.7;
    parameter real edge_step = 0.1e-12 from (0:inf);
    parameter real near      = 2e-12 from (0:inf);

    real level, rate, to_cross;

    analog begin
        // Slope of the input in V/ps on an internal node
        I(slope) <+ V(slope) - ddt(1e-12 * V(in, vss));

        // An adc_bridge takes an edge at the first time point past its
        // threshold, and a source ramp holds time points only at its corners.
        // The crossing is extrapolated from the slope, and steps halve
        // towards it until it is near, then end just past it.
        level = 0.5 * vdd;
        rate = V(slope) / 1e-12;
        to_cross = -1;
        if (rate > 1e6 && V(in, vss) < level)
            to_cross = (level - V(in, vss)) / rate;
        if (rate < -1e6 && V(in, vss) > level)
            to_cross = (level - V(in, vss)) / rate;
        if (to_cross > near)
            $bound_step(0.5 * to_cross);
        else if (to_cross >= 0)
            $bound_step(to_cross + edge_step);
    end
endmodule
