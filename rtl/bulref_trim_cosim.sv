// Bulref trim register for d_cosim

// vlnggen reorders the ports of the top module, so the register is wrapped
// with one input and one output vector. Bit 10 of din and bit 12 of dout are
// the first node of each d_cosim port list.
//   din  = {fuse[5:0], scan_load, scan_in, test_mode, clk, rst_n}
//   dout = {code_n[5:0], code[5:0], scan_out}
module bulref_trim_cosim (
    input  logic [10:0] din,
    output logic [12:0] dout
);

    // Start the model in reset
    // A Verilator model sees no negedge on an rst_n that is low from time
    // zero, and its flops would then start at 0 instead of mid-code. The
    // reset seen by the register starts high and follows din[0] from the
    // first evaluation, which gives that edge.
    /* verilator lint_off PROCASSINIT */
    logic reset_n = 1'b1;
    always @* reset_n = din[0];
    /* verilator lint_on PROCASSINIT */

    bulref_trim trim (
        .rst_n     (reset_n),
        .clk       (din[1]),
        .test_mode (din[2]),
        .scan_in   (din[3]),
        .scan_load (din[4]),
        .fuse      (din[10:5]),
        .scan_out  (dout[0]),
        .code      (dout[6:1]),
        .code_n    (dout[12:7])
    );

endmodule
