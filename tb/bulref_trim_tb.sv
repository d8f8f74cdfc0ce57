// Bulref trim register testbench
`timescale 1ns/1ps

module bulref_trim_tb;

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam realtime CLK_PERIOD = 100ns;

    // sample points after the rising edge
    localparam realtime SAMPLE_DELAY = 10ns;

    // supply ramp of the model
    localparam real VDDA = 3.3;
    localparam realtime RAMP_TIME = 10us;

    // settling of the model
    // Code 0 is read while the model still starts up, so the wait covers the
    // start-up delay and more than ten time constants of about 10 us.
    localparam realtime SETTLE_TIME = 150us;
    localparam realtime SETTLE_CHECK = 10us;
    localparam real SETTLED_LSB = 0.01;

    // step window in LSB
    // Every tap is one equal unit of the string, so a code step outside half an
    // LSB of nominal means a skipped, repeated or reversed tap.
    localparam real STEP_MIN_LSB = 0.5;
    localparam real STEP_MAX_LSB = 1.5;

    // VREF window of a started model, the range that the trim accepts as a reading
    localparam real VREF_LOW = 0.9;
    localparam real VREF_HIGH = 1.5;

    // test words
    // The scan words are not palindromes, so a reversed shift shows.
    localparam logic [5:0] FUSE_WORDS[6] = '{6'b000001, 6'b011111, 6'b100000, 6'b111111,
                                             6'b010101, 6'b101010};
    localparam logic [5:0] SCAN_WORDS[5] = '{6'b110100, 6'b000001, 6'b100000, 6'b011110,
                                             6'b101101};
    localparam realtime RELEASE_OFFSETS[3] = '{20ns, 50ns, 80ns};

    logic       rst_n = 1'b1;
    logic       clk = 1'b0;
    logic [5:0] fuse = 6'b000000;
    logic       test_mode = 1'b0;
    logic       scan_in = 1'b0;
    logic       scan_load = 1'b0;
    logic       scan_out;
    logic [5:0] code;
    logic [5:0] code_n;

    real vdda = 0.0;
    real temp = 27.0;
    real iload = 0.0;
    real vref;

    real lsb;
    int  failures = 0;
    int  checks = 0;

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

    bulref_model model (
        .vdda  (vdda),
        .temp  (temp),
        .iload (iload),
        .code  (code),
        .vref  (vref)
    );

    // 10 MHz clock
    always #(CLK_PERIOD / 2) clk = ~clk;

    // ramp VDDA in 100 steps
    initial begin
        for (int step = 1; step <= 100; step++) begin
            #(RAMP_TIME / 100);
            vdda = VDDA * step / 100.0;
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("logic: FAIL %s (code %b, code_n %b, scan_out %b at %.3f us)",
                     what, code, code_n, scan_out, $realtime / 1us);
        end
    endtask

    task automatic check_code(input logic [5:0] expected, input string what);
        check(code === expected && code_n === ~expected,
              $sformatf("%s: expected code %b", what, expected));
    endtask

    // wait for a rising edge and sample after it
    task automatic edge_and_sample();
        @(posedge clk);
        #(SAMPLE_DELAY);
    endtask

    // move to the falling edge, where every input changes
    task automatic to_falling();
        @(negedge clk);
    endtask

    // reset through the pin, released at an offset after a rising edge
    task automatic reset_pulse(input realtime release_offset, input string what);
        to_falling();
        rst_n = 1'b0;
        #1ns;
        check_code(MID_CODE, {what, ", in reset"});
        check(scan_out === 1'b0, {what, ", shift register cleared in reset"});
        repeat (2) @(posedge clk);
        #(release_offset);
        rst_n = 1'b1;
    endtask

    // count the edges of the fuse load
    task automatic fuse_load(input logic [5:0] word, input realtime release_offset);
        string what = $sformatf("fuse word %b", word);

        to_falling();
        fuse = word;
        reset_pulse(release_offset, what);

        edge_and_sample();
        check_code(MID_CODE, {what, ", first edge after release"});
        edge_and_sample();
        check_code(MID_CODE, {what, ", second edge after release"});
        edge_and_sample();
        check_code(word ^ MID_CODE, {what, ", third edge after release"});
        repeat (3) begin
            edge_and_sample();
            check_code(word ^ MID_CODE, {what, ", after the fuse load"});
        end
    endtask

    // shift a word in MSB first, code held until the load
    task automatic scan_word(input logic [5:0] word);
        logic [5:0] held = code;

        to_falling();
        test_mode = 1'b1;
        scan_load = 1'b0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            to_falling();
            scan_in = word[bit_index];
            edge_and_sample();
            check_code(held, $sformatf("scan %b, code held while shifting bit %0d", word, bit_index));
        end
        check(scan_out === word[5], $sformatf("scan %b, MSB on scan_out after six shifts", word));
    endtask

    // load the shift register, holding scan_load for several edges
    task automatic load_word(input logic [5:0] word, input int edges);
        to_falling();
        scan_load = 1'b1;

        // drive scan_in against the last bit, so a shift during the load shows
        scan_in = ~word[0];
        repeat (edges) begin
            edge_and_sample();
            check_code(word, $sformatf("scan %b, loaded with scan_load high", word));
            check(scan_out === word[5], $sformatf("scan %b, shift register held during the load", word));
        end
        to_falling();
        scan_load = 1'b0;
    endtask

    // read the shift register back on scan_out, MSB first
    // This starts on the falling edge where the load ended, before any shift.
    task automatic read_back(input logic [5:0] word);
        logic [5:0] read;

        scan_in = 1'b0;
        read[5] = scan_out;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            edge_and_sample();
            read[bit_index] = scan_out;
            check_code(word, $sformatf("scan %b, code held during the read-back", word));
        end
        check(read === word, $sformatf("scan %b, read back as %b", word, read));
    endtask

    // scan a code and load it for one edge
    task automatic set_code(input logic [5:0] word);
        scan_word(word);
        load_word(word, 1);
    endtask

    // settled VREF after a code change
    task automatic settled_vref(input logic [5:0] word, output real value);
        real early;

        #(SETTLE_TIME - SETTLE_CHECK);
        early = vref;
        #(SETTLE_CHECK);
        value = vref;
        check(value - early < SETTLED_LSB * lsb && early - value < SETTLED_LSB * lsb,
              $sformatf("code %0d, VREF settled (%.6f V then %.6f V)", word, early, value));
    endtask

    initial begin
        real vref_by_code[64];
        real step_lsb;

        if (!$value$plusargs("lsb=%f", lsb) || lsb <= 0.0) begin
            $display("logic: the nominal LSB must be given as +lsb=VOLTS");
            $fatal(1);
        end
        $display("logic: nominal LSB %.4f mV", lsb * 1e3);

        // blank fuses
        $display("logic: blank fuses");
        fuse_load(6'b000000, 30ns);

        // fuse load on the third edge
        $display("logic: fuse load on the third edge after release");
        foreach (FUSE_WORDS[index])
            fuse_load(FUSE_WORDS[index], RELEASE_OFFSETS[index % 3]);

        // scan port closed outside test mode
        $display("logic: scan port with test_mode low");
        to_falling();
        test_mode = 1'b0;
        scan_load = 1'b1;
        scan_in = 1'b1;
        repeat (8) begin
            edge_and_sample();
            check_code(FUSE_WORDS[5] ^ MID_CODE, "test_mode low, code held");
            check(scan_out === 1'b0, "test_mode low, shift register held");
        end
        to_falling();
        scan_load = 1'b0;
        scan_in = 1'b0;

        // scan, load and read back
        $display("logic: scan in MSB first, load and read back");
        foreach (SCAN_WORDS[index]) begin
            scan_word(SCAN_WORDS[index]);
            load_word(SCAN_WORDS[index], 4);
            read_back(SCAN_WORDS[index]);
        end

        // reset in test mode
        $display("logic: reset in test mode");
        set_code(6'b010011);
        fuse_load(6'b001100, 50ns);
        set_code(6'b111000);

        // VREF over every code
        $display("logic: VREF over every code, vdda %.1f V, temp %.0f C, iload %.0f A",
                 VDDA, temp, iload);
        for (int value = 0; value < 64; value++) begin
            set_code(6'(value));
            settled_vref(6'(value), vref_by_code[value]);
            if (value == 32)
                check(vref_by_code[value] > VREF_LOW && vref_by_code[value] < VREF_HIGH,
                      $sformatf("VREF %.6f V at mid-code", vref_by_code[value]));
            if (value > 0) begin
                step_lsb = (vref_by_code[value] - vref_by_code[value - 1]) / lsb;
                check(step_lsb > STEP_MIN_LSB && step_lsb < STEP_MAX_LSB,
                      $sformatf("code %0d, step %.3f LSB from the code below", value, step_lsb));
            end
            if (value % 8 == 7)
                $display("logic:   codes up to %0d, VREF %.6f V", value, vref_by_code[value]);
        end
        $display("logic: VREF %.6f V at code 0, %.6f V at code 63, mean step %.3f LSB",
                 vref_by_code[0], vref_by_code[63],
                 (vref_by_code[63] - vref_by_code[0]) / 63.0 / lsb);

        $display("logic: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
