// =============================================================================
// clewlock_ctrl_cosim.sv  clewlock_ctrl on one input and one output vector
// =============================================================================

// vlnggen orders separate ports by their own rule, so the d_cosim instance
// sees exactly one input vector and one output vector.
//
// ngspice's Verilator shim tests each output bit with an int shifted by the
// bit index, which reads wrong above bit 31, so the output vector is kept to
// 32 bits. cal_fail is left off it and read as STATUS[2] on reg_rdata.
module clewlock_ctrl_cosim (
    input  logic [19:0] in,
    output logic [31:0] out
);

    clewlock_ctrl ctrl (
        .ref_clk     (in[0]),
        .div_clk     (in[1]),
        .rst_n       (in[2]),
        .standby     (in[3]),
        .slip        (in[4]),
        .dn          (in[5]),
        .window_edge (in[6]),
        .reg_we      (in[7]),
        .reg_addr    (in[11:8]),
        .reg_wdata   (in[19:12]),
        .band        (out[3:0]),
        .m_code      (out[6:4]),
        .run         (out[7]),
        .v2i_en      (out[21]),
        .hold        (out[8]),
        .preset      (out[9]),
        .pfd_clear   (out[10]),
        .restart     (out[11]),
        .slice_en    (out[19:12]),
        .bias_en     (out[20]),
        .locked      (out[22]),
        .ref_lost    (out[23]),
        .cal_fail    (),
        .reg_rdata   (out[31:24])
    );

endmodule
