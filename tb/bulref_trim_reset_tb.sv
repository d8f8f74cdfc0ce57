// Bulref trim register reset test
`timescale 1ns/1ps

module bulref_trim_reset_tb;

    localparam realtime CLK_PERIOD = 100ns;
    localparam int OUTPUTS = 13;

    // rst_n must fall after time zero, because a reset held low from time zero
    // gives Icarus no negedge and leaves every flop unknown.
    localparam realtime RESET_FALL = 230ns;
    localparam realtime RESET_RISE = 720ns;

    logic       rst_n = 1'b1;
    logic       clk = 1'b0;
    logic [5:0] fuse = 'z;
    logic       test_mode = 1'bz;
    logic       scan_in = 1'bz;
    logic       scan_load = 1'bz;
    logic       scan_out;
    logic [5:0] code;
    logic [5:0] code_n;

    int unknown_outputs = 0;

    bulref_trim dut (
        .rst_n     (rst_n),
        .clk       (clk),
        .fuse      (fuse),
        .test_mode (test_mode),
        .scan_in   (scan_in),
        .scan_load (scan_load),
        .scan_out  (scan_out),
        .code      (code),
        .code_n    (code_n)
    );

    // 10 MHz clock
    always #(CLK_PERIOD / 2) clk = ~clk;

    // count output pins at x or z
    function automatic int unknown_pins();
        logic [OUTPUTS-1:0] pins = {code, code_n, scan_out};
        int count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(pins[index])) count++;
        return count;
    endfunction

    task automatic check(input string what);
        int count = unknown_pins();
        unknown_outputs += count;
        $display("reset: %s, %0d of %0d outputs unknown (code %b, code_n %b, scan_out %b)",
                 what, count, OUTPUTS, code, code_n, scan_out);
    endtask

    initial begin
        // show the state before any reset
        #(RESET_FALL - 10ns);
        $display("reset: before the reset, %0d of %0d outputs unknown, not counted",
                 unknown_pins(), OUTPUTS);

        // reset with the inputs undriven
        #10ns;
        rst_n = 1'b0;
        #10ns;
        check("in reset, inputs undriven");

        // drive the inputs on a falling edge
        @(negedge clk);
        fuse = 6'b101101;
        test_mode = 1'b0;
        scan_in = 1'b0;
        scan_load = 1'b0;
        #10ns;
        check("in reset, inputs driven");

        // release between edges and pass the fuse load
        #(RESET_RISE - $realtime);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #10ns;
        check("after the fuse load");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
