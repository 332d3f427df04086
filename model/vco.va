// =============================================================================
// vco.va  behavioural ring oscillator with built-in divider
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module vco(vp, vn, ring, div, vss);
    input vp, vn;
    output ring, div;
    inout vss;
    electrical vp, vn, ring, div, vss;
    electrical excess;

    // Tuning curve
    parameter real f0   = 4.0e9;
    parameter real kvco = 3.5e9;
    parameter real k2   = 0.0;

    // Divider and start phase
    parameter integer ndiv  = 16 from [1:inf);
    parameter real    phase = 0.0;

    // Outputs and input load
    parameter real    vdd       = 0.7;
    parameter real    tedge     = 20e-12 from (0:inf);
    parameter real    cin       = 0.1e-15 from [0:inf);
    parameter integer ring_on   = 0 from [0:1];
    parameter real    edge_step = 0.05e-12 from (0:inf);

    // The excess phase is integrated against a 1 ns scale so that its node
    // stays near unit size and the solver tolerances stay meaningful.
    localparam real scale = 1e-9;

    real start, vd, freq, cycles, divided, k_ring, k_div, to_edge, to_ring;

    analog begin
        // Frequency from the differential control
        vd = V(vp, vn);
        freq = f0 + kvco * vd + k2 * vd * vd;
        if (freq < 0.1 * f0)
            freq = 0.1 * f0;

        // Excess phase in ring cycles
        // A bare integrator has no DC solution. At time zero the node is tied
        // to zero and its input is cut, and both terms are gone by the first
        // time step, so the model runs with or without uic.
        start = exp(-$abstime / 1e-18);
        I(excess) <+ scale * ddt(V(excess)) - scale * (freq - f0) * (1 - start) + start * V(excess);

        // Total phase. The f0 part is kept out of the integrated node to
        // avoid a node that grows to tens of thousands of volts.
        cycles  = f0 * $abstime + V(excess) + ndiv * phase;
        divided = cycles / ndiv;

        // Edge sharpness for a tedge 10-90 % edge
        k_div  = 2.197 / (`M_TWO_PI * f0 / ndiv * tedge);
        k_ring = 2.197 / (`M_TWO_PI * f0 * tedge);

        // Outputs
        // The ring contribution is scaled rather than switched by ring_on,
        // because ngspice crashed on the switched branch in a DC solve with .ic.
        V(div, vss)  <+ 0.5 * vdd * (1 + tanh(k_div * sin(`M_TWO_PI * (divided - floor(divided)))));
        V(ring, vss) <+ ring_on * 0.5 * vdd * (1 + tanh(k_ring * sin(`M_TWO_PI * (cycles - floor(cycles)))));

        // Input load
        I(vp, vss) <+ cin * ddt(V(vp, vss));
        I(vn, vss) <+ cin * ddt(V(vn, vss));

        // Step bound. Steps shrink geometrically towards the next output
        // crossing so that the bridges downstream see it within edge_step.
        to_edge = (1 - 2 * divided + floor(2 * divided)) / (2 * freq / ndiv);
        if (ring_on) begin
            to_ring = (1 - 2 * cycles + floor(2 * cycles)) / (2 * freq);
            if (to_ring < to_edge)
                to_edge = to_ring;
        end
        $bound_step(max(edge_step, 0.3 * to_edge));
    end
endmodule
