// Sequencer reset test

// Every register starts unknown; en low must give every output a value at once, and none may go
// unknown again through a whole wake-up. Stimuli move on whole nanoseconds; samples sit 100 ps after.
`timescale 1ns / 100ps

module seq_reset_tb;

    // Clock: 3906 ns stands for 3906.25 ns (256 kHz)
    localparam int HALF_PERIOD = 1953;

    // Run past valid's edge (29) with margin
    localparam int WAKE_EDGES = 40;

    // Print at most this many unknown samples
    localparam int SHOWN_UNKNOWNS = 20;

    // Leave every input unknown at the start
    logic clk;
    logic en;
    logic bit_in;
    logic rst, valid, dout;

    seq dut (
        .clk   (clk),
        .en    (en),
        .bit_in(bit_in),
        .rst   (rst),
        .valid (valid),
        .dout  (dout)
    );

    int samples = 0;
    int unknown_outputs = 0;
    int registers_known = 0;
    bit watching = 1'b0;
    int seed = 2;

    // Sample one output
    task automatic sample_one(input string name, input logic value, input string where);
        samples = samples + 1;
        if ($isunknown(value)) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= SHOWN_UNKNOWNS)
                $display("seq_reset_tb: %s is %b at %0t %s", name, value, $realtime, where);
        end
    endtask

    task automatic sample_all(input string where);
        if (watching) begin
            sample_one("rst", rst, where);
            sample_one("valid", valid, where);
            sample_one("dout", dout, where);
        end
    endtask

    // Sample just after each clock edge
    always @(clk) begin
        #0.1;
        sample_all("after a clock edge");
    end

    // Sample on each change of an output
    always @(rst or valid or dout)
        sample_all("on an output change");

    // Count register bits that are not unknown
    function automatic int known_bits(input logic [7:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'bx)
                count = count + 1;
        return count;
    endfunction

    // Check that the registers start unknown
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #0;
        registers_known = known_bits(dut.synchroniser, 2) + known_bits(dut.count, 5) + known_bits(dut.rst, 1)
                        + known_bits(dut.valid, 1) + known_bits(dut.dout, 1);
        $display("seq_reset_tb: registers at 0 ns: synchroniser %b, count %b, rst %b, valid %b, dout %b",
                 dut.synchroniser, dut.count, dut.rst, dut.valid, dut.dout);
        $display("seq_reset_tb: %0d of 10 register bits known at 0 ns", registers_known);
    end

    // Run the clock from 100 ns, with en still unknown
    initial begin
        #100;
        clk = 1'b0;
        forever #HALF_PERIOD clk = ~clk;
    end

    initial begin : stimulus
        // Let three edges pass with en unknown, then drive en low between edges
        repeat (3) @(posedge clk);
        #500;
        en = 1'b0;
        bit_in = 1'b0;
        watching = 1'b1;
        #0.1;
        sample_all("after en fell");
        $display("seq_reset_tb: en driven low at %0t", $realtime - 0.1);

        // Drive bit_in at random from here
        fork
            forever begin
                #(1 + ($unsigned($random(seed)) % 1400));
                bit_in = $random(seed);
            end
        join_none

        // Hold en low over four cycles
        repeat (4) @(posedge clk);

        // Wake up between edges and run past valid
        #1000;
        en = 1'b1;
        $display("seq_reset_tb: en raised at %0t", $realtime);
        repeat (WAKE_EDGES) @(posedge clk);
        $display("seq_reset_tb: after %0d edges rst is %b and valid is %b", WAKE_EDGES, rst, valid);

        // Drop en and hold it low
        #700;
        en = 1'b0;
        repeat (4) @(posedge clk);

        $display("seq_reset_tb: %0d samples, %0d unknown", samples, unknown_outputs);
        if (registers_known != 0 || samples == 0) begin
            $display("seq_reset_tb: ERROR: the registers did not all start unknown, or nothing was sampled,",
                     " so the test shows nothing; no figure printed");
        end else begin
            $display("samples = %0d", samples);
            $display("unknown_outputs = %0d", unknown_outputs);
        end
        $finish;
    end

endmodule
