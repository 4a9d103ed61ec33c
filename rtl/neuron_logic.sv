// Logic beside one neuron: the production test sequencer and the leak trim register.

module neuron_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       spike,
    input  logic       trim_write,
    input  logic [4:0] trim_data,
    output logic       test_en,
    output logic       busy,
    output logic       done,
    output logic [7:0] count,
    output logic [4:0] leak_trim
);

    test_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .spike   (spike),
        .test_en (test_en),
        .busy    (busy),
        .done    (done),
        .count   (count)
    );

    trim_register trim (
        .clk       (clk),
        .rst_n     (rst_n),
        .write     (trim_write),
        .data      (trim_data),
        .leak_trim (leak_trim)
    );

endmodule
