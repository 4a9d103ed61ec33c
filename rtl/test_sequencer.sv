// Production test sequencer for the neuron's spike-count test mode.
// A rising edge of start (synchronous to clk) opens a window of exactly 256
// clock cycles, in which test_en and busy are high and every rising edge of the
// synchronised spike input adds one to count. When the window closes, done
// rises and count holds its value until the next start. A start during a window
// is ignored, a start held high runs one window only, and count saturates at
// 255 (a window holds at most 128 spike edges).

module test_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       spike,
    output logic       test_en,
    output logic       busy,
    output logic       done,
    output logic [7:0] count
);

    logic       start_previous;
    logic       start_edge;
    logic       spike_meta;
    logic       spike_sync;
    logic       spike_previous;
    logic       spike_edge;
    logic [7:0] cycle;

    // Start edge
    // start_previous resets low, so a start already high when reset is
    // released opens a window on the first clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_previous <= 1'b0;
        else        start_previous <= start;
    end

    assign start_edge = start && !start_previous;

    // Spike synchroniser and edge detector
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            spike_meta     <= 1'b0;
            spike_sync     <= 1'b0;
            spike_previous <= 1'b0;
        end else begin
            spike_meta     <= spike;
            spike_sync     <= spike_meta;
            spike_previous <= spike_sync;
        end
    end

    assign spike_edge = spike_sync && !spike_previous;

    // Window and count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            done  <= 1'b0;
            cycle <= 8'd0;
            count <= 8'd0;
        end else if (!busy) begin
            if (start_edge) begin
                busy  <= 1'b1;
                done  <= 1'b0;
                cycle <= 8'd0;
                count <= 8'd0;
            end
        end else begin
            if (spike_edge && count != 8'hff) count <= count + 8'd1;
            cycle <= cycle + 8'd1;
            if (cycle == 8'hff) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    assign test_en = busy;

endmodule
