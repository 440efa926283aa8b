// ============================================================================
// terlok_ctrl_cosim.sv   controller with one input and one output vector
// ============================================================================

// The ngspice shim built by vlnggen lists ports in its own order, so the
// controller's ports are packed into one vector each way.
module terlok_ctrl_cosim (
    input  logic [24:0] in_bits,
    output logic [30:0] out_bits
);

    terlok_ctrl ctrl (
        .clk_ref     (in_bits[0]),
        .rst_n       (in_bits[1]),
        .div_clk     (in_bits[2]),
        .lock_window (in_bits[3]),
        .reg_we      (in_bits[4]),
        .reg_addr    (in_bits[8:5]),
        .reg_wdata   (in_bits[24:9]),
        .band        (out_bits[3:0]),
        .nsel        (out_bits[6:4]),
        .hold        (out_bits[7]),
        .loop_en     (out_bits[8]),
        .bias_en     (out_bits[9]),
        .div_rst     (out_bits[10]),
        .lock        (out_bits[11]),
        .lol         (out_bits[12]),
        .cal_done    (out_bits[13]),
        .cal_fail    (out_bits[14]),
        .reg_rdata   (out_bits[30:15])
    );

endmodule
