// Drives the model with a constant or ramped input and prints each spike's rising edge.

`timescale 1ns / 1ps

module rate_bench #(
    parameter PARAMETERS = "model_parameters.txt"
);

    real  i_in;
    real  i_start;
    real  i_slope;
    real  delay_ns;
    real  stop_ns;
    logic test_en;
    logic spike;
    real  v_mem;

    lif_model #(.PARAMETERS(PARAMETERS)) model (
        .i_in    (i_in),
        .test_en (test_en),
        .spike   (spike),
        .v_mem   (v_mem)
    );

    // +i_in in A, +slope in A/s for a ramp from +delay_ns, +stop_ns, +test_en
    initial begin
        if (!$value$plusargs("i_in=%e", i_start)) i_start = 0.0;
        if (!$value$plusargs("slope=%e", i_slope)) i_slope = 0.0;
        if (!$value$plusargs("delay_ns=%e", delay_ns)) delay_ns = 0.0;
        if (!$value$plusargs("stop_ns=%e", stop_ns)) $fatal(1, "rate_bench: no +stop_ns");
        test_en = $test$plusargs("test_en");
        i_in    = i_start;
        forever begin
            #1;
            if ($realtime > delay_ns) i_in = i_start + i_slope * ($realtime - delay_ns) * 1e-9;
        end
    end

    always @(posedge spike) $display("spike_ns = %.4f", $realtime);

    initial begin
        #(stop_ns);
        $display("stop_ns = %.1f", $realtime);
        $finish;
    end

endmodule
