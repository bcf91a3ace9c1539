// Sequencer self-checking bench

// Stimuli move on whole nanoseconds; the 100 ps precision lets checks sit just before and just after
// each clock edge without racing it. seq.sv keeps its own 1 ns precision.
`timescale 1ns / 100ps

module seq_tb;

    // Clock: 3906 ns stands for 3906.25 ns (256 kHz)
    localparam int HALF_PERIOD = 1953;

    // Rules of the wake-up
    localparam int SYNCHRONISER_STAGES = 2;
    localparam int RESET_CYCLES        = 6;
    localparam int DISCARD_CYCLES      = 20;

    // The counter starts on the edge after the synchroniser's output rises, and each flag moves on the
    // edge after its count is reached: rst falls on edge 9 after en, valid rises on edge 29
    localparam int RELEASE_EDGE = SYNCHRONISER_STAGES + RESET_CYCLES + 1;
    localparam int VALID_EDGE   = RELEASE_EDGE + DISCARD_CYCLES;

    // Print at most this many mismatches
    localparam int SHOWN_MISMATCHES = 20;

    // Stimulus points, in ns after a rising edge; 1952 and 1954 sit 1 ns either side of the falling edge
    int RISE_OFFSETS[]   = '{1, 2, 3, 400, 977, 1500, 1952, 1954, 1955, 2500, 2930, 3500, 3904, 3905};
    int GLITCH_EDGES[]   = '{0, 1, 2, 3, 5, 7, 8, 9, 10, 18, 27, 28, 29, 30, 36};
    int GLITCH_OFFSETS[] = '{1, 977, 1952, 1954, 2930, 3905};
    int GLITCH_LENGTHS[] = '{1, 2, 7, 100, 1000, 1952, 1954, 3906, 5000, 7812};

    // Bounces toggle en every 2 ns: an odd start straddles the rising edge, an even one the falling edge
    int BOUNCE_OFFSETS[] = '{1, 1946, 3899};

    logic clk = 1'b0;
    logic en;
    logic bit_in = 1'b0;
    logic rst, valid, dout;

    seq dut (
        .clk   (clk),
        .en    (en),
        .bit_in(bit_in),
        .rst   (rst),
        .valid (valid),
        .dout  (dout)
    );

    // Reference model state
    int   model_edges = 0;
    logic model_dout  = 1'b0;

    // Tallies
    int  checks = 0;
    int  failures = 0;
    int  wake_ups = 0;
    int  glitches_before_release = 0;
    int  glitches_before_valid = 0;
    int  glitches_after_valid = 0;
    int  planned_wake_ups = 0;
    bit  checking = 1'b0;
    int  seed = 1;

    // Run the clock
    always #HALF_PERIOD clk = ~clk;

    // Model: count rising edges that see en high
    always @(posedge clk)
        if (en === 1'b1 && model_edges < VALID_EDGE)
            model_edges = model_edges + 1;

    // Model: retime bit_in on the falling edge
    always @(negedge clk)
        if (en === 1'b1)
            model_dout = bit_in;

    // Model: clear at once when en falls
    always @(negedge en) begin
        model_edges = 0;
        model_dout  = 1'b0;
    end

    function automatic logic model_rst();
        return model_edges < RELEASE_EDGE;
    endfunction

    function automatic logic model_valid();
        return model_edges >= VALID_EDGE;
    endfunction

    // Compare one output; X or Z on the design's side fails
    task automatic compare_one(input string name, input logic observed, input logic expected, input string where);
        checks = checks + 1;
        if (observed !== expected) begin
            failures = failures + 1;
            if (failures <= SHOWN_MISMATCHES)
                $display("seq_tb: mismatch at %0t %s: %s is %b, model %b (edge count %0d)",
                         $realtime, where, name, observed, expected, model_edges);
        end
    endtask

    task automatic compare_all(input string where);
        if (checking) begin
            compare_one("rst", rst, model_rst(), where);
            compare_one("valid", valid, model_valid(), where);
            compare_one("dout", dout, model_dout, where);
        end
    endtask

    // Check just after each clock edge
    always @(clk) begin
        #0.1;
        compare_all("after a clock edge");
    end

    // Check just before each clock edge
    initial begin
        #(HALF_PERIOD - 0.1);
        forever begin
            compare_all("before a clock edge");
            #(HALF_PERIOD);
        end
    end

    // Check just after each change of en
    always @(en) begin
        #0.1;
        compare_all("after en changed");
    end

    // Fail any stimulus that lands on a clock edge: the model can't call that race
    always @(en or bit_in)
        if ($realtime == $time && $time % HALF_PERIOD == 0 && $time > 0) begin
            failures = failures + 1;
            $display("seq_tb: stimulus on a clock edge at %0t", $realtime);
        end

    // Move a phase off the clock edges
    function automatic int off_edge(input int phase);
        return (phase % HALF_PERIOD == 0) ? phase + 1 : phase;
    endfunction

    // Toggle bit_in at random points, several times a cycle
    initial begin : random_bits
        int step;
        forever begin
            step = 1 + ($unsigned($random(seed)) % 1400);
            if (($time + step) % HALF_PERIOD == 0)
                step = step + 1;
            #(step);
            bit_in = $random(seed);
        end
    end

    // Tally where a glitch lands
    task automatic tally_glitch();
        if (model_rst())
            glitches_before_release = glitches_before_release + 1;
        else if (!model_valid())
            glitches_before_valid = glitches_before_valid + 1;
        else
            glitches_after_valid = glitches_after_valid + 1;
    endtask

    // Run one wake-up: en rises rise_offset after a rising edge, may glitch low, runs past valid, then falls.
    // The glitch starts glitch_offset after the glitch_edge-th rising edge after en rose (after en itself for 0).
    task automatic wake_up(input int rise_offset, input int glitch_edge, input int glitch_offset,
                           input int glitch_length, input int fall_offset);
        int start;
        int length;

        // Hold en low for three cycles
        repeat (3) @(posedge clk);

        // Raise en
        #(rise_offset);
        en = 1'b1;

        // Glitch en low
        if (glitch_length > 0) begin
            start = (glitch_edge == 0) ? rise_offset : 0;
            repeat (glitch_edge) @(posedge clk);
            #(off_edge(start + glitch_offset) - start);
            start  = off_edge(start + glitch_offset);
            length = off_edge(start + glitch_length) - start;
            tally_glitch();
            en = 1'b0;
            #(length);
            en = 1'b1;
        end

        // Run to valid and four edges beyond
        repeat (VALID_EDGE + 4) @(posedge clk);

        // Drop en between edges
        #(fall_offset);
        en = 1'b0;
        wake_ups = wake_ups + 1;
    endtask

    task automatic report(input string stage);
        $display("seq_tb: %s done at %0t: %0d wake-ups, %0d checks, %0d failed", stage, $realtime, wake_ups,
                 checks, failures);
    endtask

    initial begin : stimulus
        int index;

        planned_wake_ups = $size(RISE_OFFSETS) + $size(GLITCH_EDGES) * $size(GLITCH_OFFSETS) * $size(GLITCH_LENGTHS)
                         + $size(BOUNCE_OFFSETS);

        // Print times in ns
        $timeformat(-9, 1, " ns", 0);

        // Start with en low; checks begin once it has cleared the design
        en = 1'bx;
        #5;
        en = 1'b0;
        #1;
        checking = 1'b1;

        // Sweep en's rise over the clock's phase
        foreach (RISE_OFFSETS[i])
            wake_up(RISE_OFFSETS[i], 0, 0, 0, RISE_OFFSETS[$size(RISE_OFFSETS) - 1 - i]);
        report("phase sweep");

        // Glitch en low at each point, for each length
        index = 0;
        foreach (GLITCH_EDGES[e]) begin
            foreach (GLITCH_OFFSETS[o])
                foreach (GLITCH_LENGTHS[l]) begin
                    wake_up(RISE_OFFSETS[index % $size(RISE_OFFSETS)], GLITCH_EDGES[e], GLITCH_OFFSETS[o],
                            GLITCH_LENGTHS[l], RISE_OFFSETS[(index * 5 + 3) % $size(RISE_OFFSETS)]);
                    index = index + 1;
                end
            report($sformatf("glitches after edge %0d", GLITCH_EDGES[e]));
        end

        // Bounce en as it rises, across each edge
        foreach (BOUNCE_OFFSETS[b]) begin
            repeat (3) @(posedge clk);
            #(BOUNCE_OFFSETS[b]);
            repeat (4) begin
                en = 1'b1;
                #2;
                en = 1'b0;
                #2;
            end
            en = 1'b1;
            repeat (VALID_EDGE + 2) @(posedge clk);
            #(BOUNCE_OFFSETS[b]);
            en = 1'b0;
            wake_ups = wake_ups + 1;
        end
        report("bounce");

        // Hold en low over several cycles at the end
        repeat (4) @(posedge clk);
        #(HALF_PERIOD / 2);

        // Fail the wake-ups that did not run
        if (wake_ups != planned_wake_ups) begin
            $display("seq_tb: ran %0d of %0d wake-ups", wake_ups, planned_wake_ups);
            failures = failures + (planned_wake_ups - wake_ups);
        end

        $display("seq_tb: glitches before rst fell %0d, between rst and valid %0d, after valid %0d",
                 glitches_before_release, glitches_before_valid, glitches_after_valid);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
