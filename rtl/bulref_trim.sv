// Bulref trim register

module bulref_trim (
    input  logic       rst_n,
    input  logic       clk,
    input  logic [5:0] fuse,
    input  logic       test_mode,
    input  logic       scan_in,
    input  logic       scan_load,
    output logic       scan_out,
    output logic [5:0] code,
    output logic [5:0] code_n
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    logic [1:0] release_sync;
    logic       released;
    logic       fuse_loaded;
    logic [5:0] shift;
    logic [5:0] code_q;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign released = release_sync[1];

    // Load the fuses once, then serve the scan port
    // Every flop is cleared by the rst_n pin itself and holds its reset value
    // until released is high, so a pin release close to a clk edge cannot
    // upset any of them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fuse_loaded <= 1'b0;
            shift       <= 6'b000000;
            code_q      <= MID_CODE;
        end else if (released) begin
            if (!fuse_loaded) begin
                fuse_loaded <= 1'b1;
                code_q      <= fuse ^ MID_CODE;
            end else if (test_mode) begin
                if (scan_load) code_q <= shift;
                else           shift  <= {shift[4:0], scan_in};
            end
        end
    end

    // Drive the outputs
    // code_n is inverted from the code flops, not kept in a second bank.
    assign code     = code_q;
    assign code_n   = ~code_q;
    assign scan_out = shift[5];

endmodule
