// Reset of the neuron's logic from unknown state: counts output bits left X or Z.

`timescale 1ns / 1ps

module reset_bench;

    localparam real        PERIOD_NS = 100.0;
    localparam int         WIDTH     = 16;
    localparam logic [4:0] UNTRIMMED = 5'd19;

    logic        clk        = 1'b0;
    logic        rst_n      = 1'b1;
    logic        start      = 1'b0;
    logic        spike      = 1'b0;
    logic        trim_write = 1'bx;
    logic [4:0]  trim_data  = 5'bx;
    logic        test_en;
    logic        busy;
    logic        done;
    logic [7:0]  count;
    logic [4:0]  leak_trim;

    neuron_logic dut (.*);

    initial forever #(PERIOD_NS / 2) clk = ~clk;

    wire  [WIDTH-1:0] outputs = {test_en, busy, done, count, leak_trim};
    logic [WIDTH-1:0] unknown = '0;
    int               wrong_trim = 0;

    // Output bits
    function automatic string bit_name(input int bit_index);
        case (bit_index)
            15:      return "test_en";
            14:      return "busy";
            13:      return "done";
            default: return bit_index >= 5 ? $sformatf("count[%0d]", bit_index - 5)
                                           : $sformatf("leak_trim[%0d]", bit_index);
        endcase
    endfunction

    task automatic sample(input string when);
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("%s is %b %s (%0t)", bit_name(bit_index), outputs[bit_index], when, $time);
            end
        if (!$isunknown(leak_trim) && leak_trim !== UNTRIMMED) begin
            if (wrong_trim == 0)
                $display("leak_trim is %0d %s, expected %0d (%0t)", leak_trim, when, UNTRIMMED, $time);
            wrong_trim++;
        end
    endtask

    // The outputs stay X while rst_n is high, since busy and the trim code
    // leave X only through reset. If they were known here, the test would
    // prove nothing. The trim strobe and data stay unknown until reset is
    // released, as from logic that is itself still in reset.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (2) @(negedge clk);
        if (!$isunknown(outputs[15:13]) || !$isunknown(leak_trim))
            $fatal(1, "reset_bench: outputs known before reset (%b)", outputs);

        rst_n = 1'b0;
        #1 sample("as reset is asserted");
        repeat (4) begin
            @(posedge clk) #1 sample("in reset");
            @(negedge clk) sample("in reset");
        end

        rst_n      = 1'b1;
        trim_write = 1'b0;
        repeat (16) begin
            @(posedge clk) #1 sample("after reset");
            @(negedge clk) sample("after reset");
        end

        // A wrong reset code is no unknown output, so it stops the test
        // without a figure rather than hide in the count.
        if (wrong_trim != 0)
            $fatal(1, "reset_bench: leak_trim is not the untrimmed code %0d in %0d samples", UNTRIMMED, wrong_trim);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
