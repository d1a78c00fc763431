// Vector-port view of the arm sequencer for ngspice d_cosim.
`timescale 1ns / 1ps

module kawmon_seq_cosim (
    input  logic [3:0] pins_in,   // clk rst_n arm range_in
    output logic [4:0] pins_out   // reset_store reset_hold range ready preset
);

    kawmon_seq sequencer (
        .clk        (pins_in[3]),
        .rst_n      (pins_in[2]),
        .arm        (pins_in[1]),
        .range_in   (pins_in[0]),
        .reset_store(pins_out[4]),
        .reset_hold (pins_out[3]),
        .preset     (pins_out[0]),
        .range      (pins_out[2]),
        .ready      (pins_out[1])
    );

endmodule
