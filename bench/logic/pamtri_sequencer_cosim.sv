`timescale 1ns / 1ps

// d_cosim binds one packed input and one packed output vector, first net to the left bit
module pamtri_sequencer_cosim (
    input  logic [0:3] pins_in,
    output logic [0:4] pins_out
);

    pamtri_sequencer sequencer (
        .clk        (pins_in[0]),
        .reset      (pins_in[1]),
        .sw         (pins_in[2]),
        .qout       (pins_in[3]),
        .ms1        (pins_out[0]),
        .ms2        (pins_out[1]),
        .pre        (pins_out[2]),
        .frame_valid(pins_out[3]),
        .overrange  (pins_out[4]),
        .count      ()
    );

endmodule
