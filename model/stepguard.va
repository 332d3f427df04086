// =============================================================================
// stepguard.va  time-step bound while pump gates ramp
// =============================================================================

`include "disciplines.vams"

module stepguard(up, dn, vss);
    input up, dn;
    inout vss;
    electrical up, dn, vss;

    parameter real vdd  = 0.7;
    parameter real step = 0.5e-12 from (0:inf);

    real margin;

    analog begin
        // The XSPICE bridge puts a time point at the start of each ramp but
        // not at its end. Steps are bounded while a gate is mid-ramp so that
        // the pumped charge is not lost when the solver steps over the corner.
        margin = 1e-6 * vdd;
        if ((V(up, vss) > margin && V(up, vss) < vdd - margin) ||
            (V(dn, vss) > margin && V(dn, vss) < vdd - margin))
            $bound_step(step);
    end
endmodule
