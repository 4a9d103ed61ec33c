// The leak trim register holds the 5-bit code that sets one neuron's leak OTA
// degeneration, and drives it straight onto leak_trim. A new code is taken from
// data on a rising clock edge at which write is high, and is held otherwise.
// Reset is asynchronous and active low, and returns the untrimmed code 19.

module trim_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [4:0] data,
    output logic [4:0] leak_trim
);

    localparam logic [4:0] UNTRIMMED = 5'd19;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     leak_trim <= UNTRIMMED;
        else if (write) leak_trim <= data;
    end

endmodule
