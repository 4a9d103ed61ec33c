// test_sequencer with one input and one output vector, for d_cosim
// vlnggen reorders scalar ports, so every port is packed into a vector
// whose most significant bit is the first node of the d_cosim instance.

module test_sequencer_cosim (
    input  wire [3:0]  inputs,   // clk rst_n start spike
    output wire [10:0] outputs   // test_en busy done count[7:0]
);

    test_sequencer sequencer (
        .clk     (inputs[3]),
        .rst_n   (inputs[2]),
        .start   (inputs[1]),
        .spike   (inputs[0]),
        .test_en (outputs[10]),
        .busy    (outputs[9]),
        .done    (outputs[8]),
        .count   (outputs[7:0])
    );

endmodule
