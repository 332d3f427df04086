// =============================================================================
// ring_model.va  banded behavioural ring with hold and bias restart
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ring_model(vp, vn, b0, b1, b2, b3, enable, run, ring, q0, q1, q2, q3, vss);
    input vp, vn, b0, b1, b2, b3, enable, run;
    output ring, q0, q1, q2, q3;
    inout vss;
    electrical vp, vn, b0, b1, b2, b3, enable, run, ring, q0, q1, q2, q3, vss;
    electrical phase, starve;

    // Band curves, f = f0 + kvco*vd + k2*vd^2
    parameter real f0_0  = 4.600e9;  parameter real kvco_0  = 4.025e9;  parameter real k2_0  = 0.0;
    parameter real f0_1  = 4.209e9;  parameter real kvco_1  = 3.683e9;  parameter real k2_1  = 0.0;
    parameter real f0_2  = 3.851e9;  parameter real kvco_2  = 3.370e9;  parameter real k2_2  = 0.0;
    parameter real f0_3  = 3.524e9;  parameter real kvco_3  = 3.083e9;  parameter real k2_3  = 0.0;
    parameter real f0_4  = 3.224e9;  parameter real kvco_4  = 2.821e9;  parameter real k2_4  = 0.0;
    parameter real f0_5  = 2.950e9;  parameter real kvco_5  = 2.582e9;  parameter real k2_5  = 0.0;
    parameter real f0_6  = 2.700e9;  parameter real kvco_6  = 2.362e9;  parameter real k2_6  = 0.0;
    parameter real f0_7  = 2.470e9;  parameter real kvco_7  = 2.161e9;  parameter real k2_7  = 0.0;
    parameter real f0_8  = 2.260e9;  parameter real kvco_8  = 1.978e9;  parameter real k2_8  = 0.0;
    parameter real f0_9  = 2.068e9;  parameter real kvco_9  = 1.810e9;  parameter real k2_9  = 0.0;
    parameter real f0_10 = 1.892e9;  parameter real kvco_10 = 1.656e9;  parameter real k2_10 = 0.0;
    parameter real f0_11 = 1.731e9;  parameter real kvco_11 = 1.515e9;  parameter real k2_11 = 0.0;
    parameter real f0_12 = 1.584e9;  parameter real kvco_12 = 1.386e9;  parameter real k2_12 = 0.0;
    parameter real f0_13 = 1.450e9;  parameter real kvco_13 = 1.268e9;  parameter real k2_13 = 0.0;
    parameter real f0_14 = 1.326e9;  parameter real kvco_14 = 1.161e9;  parameter real k2_14 = 0.0;
    parameter real f0_15 = 1.214e9;  parameter real kvco_15 = 1.062e9;  parameter real k2_15 = 0.0;

    // Start-up and outputs
    parameter real    vdd       = 0.7;
    parameter real    restart   = 5e-9 from (0:inf);
    parameter real    delay     = 30e-12 from [0:inf);
    parameter real    settle    = 50e-12 from (0:inf);
    parameter integer outdiv    = 1 from [1:inf);
    parameter real    tedge     = 10e-12 from (0:inf);
    parameter real    cin       = 0.1e-15 from [0:inf);
    parameter real    edge_step = 0.1e-12 from (0:inf);

    // Phase in ring cycles against a 1 ns scale, so that the branch
    // currents stay near unit size.
    localparam real scale = 1e-9;

    real vd, f0, kvco, k2, freq, full, start, cycles, outer, live, lead, target, held;
    real k_ring, k_out, to_ring, to_out, to_edge, rate;
    integer band;

    analog begin
        // Band from the pins
        band = (V(b0, vss) > 0.5 * vdd) + 2 * (V(b1, vss) > 0.5 * vdd)
             + 4 * (V(b2, vss) > 0.5 * vdd) + 8 * (V(b3, vss) > 0.5 * vdd);
        case (band)
            0:  begin f0 = f0_0;  kvco = kvco_0;  k2 = k2_0;  end
            1:  begin f0 = f0_1;  kvco = kvco_1;  k2 = k2_1;  end
            2:  begin f0 = f0_2;  kvco = kvco_2;  k2 = k2_2;  end
            3:  begin f0 = f0_3;  kvco = kvco_3;  k2 = k2_3;  end
            4:  begin f0 = f0_4;  kvco = kvco_4;  k2 = k2_4;  end
            5:  begin f0 = f0_5;  kvco = kvco_5;  k2 = k2_5;  end
            6:  begin f0 = f0_6;  kvco = kvco_6;  k2 = k2_6;  end
            7:  begin f0 = f0_7;  kvco = kvco_7;  k2 = k2_7;  end
            8:  begin f0 = f0_8;  kvco = kvco_8;  k2 = k2_8;  end
            9:  begin f0 = f0_9;  kvco = kvco_9;  k2 = k2_9;  end
            10: begin f0 = f0_10; kvco = kvco_10; k2 = k2_10; end
            11: begin f0 = f0_11; kvco = kvco_11; k2 = k2_11; end
            12: begin f0 = f0_12; kvco = kvco_12; k2 = k2_12; end
            13: begin f0 = f0_13; kvco = kvco_13; k2 = k2_13; end
            14: begin f0 = f0_14; kvco = kvco_14; k2 = k2_14; end
            default: begin f0 = f0_15; kvco = kvco_15; k2 = k2_15; end
        endcase

        // Tuning curve
        vd = V(vp, vn);
        full = f0 + kvco * vd + k2 * vd * vd;
        if (full < 0.1 * f0)
            full = 0.1 * f0;

        // Starving current
        // It follows enable with the restart time constant both ways. A
        // faster decay made the node stiff against the long steps of
        // standby, and trap integration rang on it and held the step small.
        I(starve) <+ restart * ddt(V(starve)) + V(starve) - (V(enable, vss) > 0.5 * vdd);
        rate = max(V(starve), 0.0);
        live = full * rate;

        // Hold
        // While run is low the phase is pulled to a point delay * live
        // short of a rising edge of ring, the same point whatever phase the
        // ring stopped at. Released, the ring then gives that edge after
        // the restart delay, from its starving current of the moment.
        held = V(run, vss) <= 0.5 * vdd;
        freq = held ? 0.0 : live;
        lead = delay * live;

        // Phase
        // A bare integrator has no DC solution. The node is tied to zero at
        // time zero and both start terms are gone by the first time step.
        start = exp(-$abstime / 1e-18);
        target = floor(V(phase) + lead + 0.5) - lead;
        I(phase) <+ scale * ddt(V(phase)) - scale * freq * (1 - start) + start * V(phase)
                  + held * (1 - start) * scale * (V(phase) - target) / settle;
        cycles = V(phase);
        outer = cycles / outdiv;

        // Edge sharpness for a tedge 10-90 % edge at the full-rate frequency
        k_ring = 2.197 / (`M_TWO_PI * f0 * tedge);
        k_out  = k_ring * outdiv;

        // Outputs
        // q0 to q3 lag by quarter cycles of the output rate. With outdiv = 1
        // they are the ring's own quadrature taps.
        V(ring, vss) <+ 0.5 * vdd * (1 + tanh(k_ring * sin(`M_TWO_PI * cycles)));
        V(q0, vss)   <+ 0.5 * vdd * (1 + tanh(k_out * sin(`M_TWO_PI * outer)));
        V(q1, vss)   <+ 0.5 * vdd * (1 + tanh(k_out * sin(`M_TWO_PI * (outer - 0.25))));
        V(q2, vss)   <+ 0.5 * vdd * (1 + tanh(k_out * sin(`M_TWO_PI * (outer - 0.5))));
        V(q3, vss)   <+ 0.5 * vdd * (1 + tanh(k_out * sin(`M_TWO_PI * (outer - 0.75))));

        // Input load
        I(vp, vss) <+ cin * ddt(V(vp, vss));
        I(vn, vss) <+ cin * ddt(V(vn, vss));

        // Step bound
        // Each step is bounded to end just past the next crossing of any
        // output, so that the bridges downstream take every edge within
        // edge_step of its true time without a run of shrinking steps.
        if (freq > 1e6) begin
            to_ring = (1 - 2 * cycles + floor(2 * cycles)) / (2 * freq);
            to_out  = (1 - 8 * outer + floor(8 * outer)) * outdiv / (8 * freq);
            to_edge = min(to_ring, to_out);
            $bound_step(to_edge + edge_step);
        end
    end
endmodule
