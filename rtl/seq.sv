// Iglarn wake-up sequencer

// Keep the precision at 1 ns: ngspice's Icarus bridge reports a time reversal, which voids the run,
// whenever ngspice steps back by more than one precision tick after an event.
`timescale 1ns / 1ns

module seq (
    input  logic clk,
    input  logic en,
    input  logic bit_in,
    output logic rst,
    output logic valid,
    output logic dout
);

    // Count from the second synchroniser edge: rst falls on edge 9 after en, valid on edge 29
    localparam int RESET_CYCLES   = 6;
    localparam int DISCARD_CYCLES = 20;

    logic [1:0] synchroniser;
    logic [4:0] count;

    // Synchronise en, count, release
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            synchroniser <= 2'b00;
            count        <= '0;
            rst          <= 1'b1;
            valid        <= 1'b0;
        end else begin
            synchroniser <= {synchroniser[0], 1'b1};
            if (synchroniser[1] && !valid)
                count <= count + 1'b1;
            if (synchroniser[1] && count == 5'(RESET_CYCLES))
                rst <= 1'b0;
            if (synchroniser[1] && count == 5'(RESET_CYCLES + DISCARD_CYCLES))
                valid <= 1'b1;
        end
    end

    // Retime the comparator bit on the falling edge, where it is stable
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            dout <= 1'b0;
        else
            dout <= bit_in;
    end

endmodule

// Co-simulation wrapper: ngspice's d_cosim maps one input and one output vector, most significant bit first
module seq_cosim (
    input  logic [2:0] digital_in,
    output logic [2:0] digital_out
);

    seq core (
        .clk   (digital_in[2]),
        .en    (digital_in[1]),
        .bit_in(digital_in[0]),
        .rst   (digital_out[2]),
        .valid (digital_out[1]),
        .dout  (digital_out[0])
    );

endmodule
