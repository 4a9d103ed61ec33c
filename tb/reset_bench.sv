// Reset of test_sequencer from unknown state: counts output bits left X or Z.

`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD_NS = 100.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        spike = 1'b0;
    logic        test_en;
    logic        busy;
    logic        done;
    logic [7:0]  count;

    test_sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .spike   (spike),
        .test_en (test_en),
        .busy    (busy),
        .done    (done),
        .count   (count)
    );

    initial forever #(PERIOD_NS / 2) clk = ~clk;

    wire  [10:0] outputs = {test_en, busy, done, count};
    logic [10:0] unknown = '0;

    // Output bits
    function automatic string bit_name(input int bit_index);
        case (bit_index)
            10:      return "test_en";
            9:       return "busy";
            8:       return "done";
            default: return $sformatf("count[%0d]", bit_index);
        endcase
    endfunction

    task automatic sample(input string when);
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("%s is %b %s (%0t)", bit_name(bit_index), outputs[bit_index], when, $time);
            end
    endtask

    // The outputs stay X while rst_n is high, since busy leaves X only through
    // reset. If they were known here, the test would prove nothing.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (2) @(negedge clk);
        if (!$isunknown(outputs)) $fatal(1, "reset_bench: outputs known before reset (%b)", outputs);

        rst_n = 1'b0;
        #1 sample("as reset is asserted");
        repeat (4) begin
            @(posedge clk) #1 sample("in reset");
            @(negedge clk) sample("in reset");
        end

        rst_n = 1'b1;
        repeat (16) begin
            @(posedge clk) #1 sample("after reset");
            @(negedge clk) sample("after reset");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
