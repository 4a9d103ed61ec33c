// Self-checking testbench of the neuron logic around the neuron model.

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS   = 100.0;
    localparam int  WINDOW      = 256;
    localparam int  MAX_EDGES   = 1 << 16;
    localparam real LIMIT_NS    = MAX_EDGES * PERIOD_NS;
    localparam logic [4:0] UNTRIMMED = 5'd19;

    logic       clk            = 1'b0;
    logic       rst_n          = 1'b1;
    logic       start          = 1'b0;
    logic       directed       = 1'b0;
    logic       directed_spike = 1'b0;
    real        i_in           = 0.0;
    logic       trim_write     = 1'b0;
    logic [4:0] trim_data      = 5'd0;

    logic       model_spike;
    real        v_mem;
    logic       spike;
    logic       test_en;
    logic       busy;
    logic       done;
    logic [7:0] count;
    logic [4:0] leak_trim;

    assign spike = directed ? directed_spike : model_spike;

    // typical parameters written by make model, path from the project's root
    lif_model #(.PARAMETERS("model/parameters_tt.txt")) neuron (
        .i_in    (i_in),
        .test_en (test_en),
        .spike   (model_spike),
        .v_mem   (v_mem)
    );

    neuron_logic dut (.*);

    // Clock
    // The model moves spike on its 0.25 ns step grid, so the clock edges are
    // placed 0.1 ns off that grid. A spike then never changes in the time step
    // of a sampling edge, and the RTL and the reference see the same value.
    initial begin
        #0.1;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Reference
    // Sampled edge m is a rise of spike between the samples taken at clock
    // edges m-1 and m. It reaches spike_sync at edge m+1 and is added to count
    // at edge m+2. The window opened by the start edge sampled at edge W has its
    // cycle c between edges W+c and W+c+1, so cycle c counts sampled edge
    // W+c-1, and cycles 0 to 255 cover sampled edges W-1 to W+254. The first
    // spike to count rises between edges W-2 and W-1, and the last between
    // edges W+253 and W+254.
    bit         spike_sampled [0:MAX_EDGES-1];
    bit         start_sampled [0:MAX_EDGES-1];
    int         edge_number = -1;
    int         window_open = 0;
    int         window_cycle;
    logic       expect_busy  = 1'b0;
    logic       expect_done  = 1'b0;
    logic [7:0] expect_count = 8'd0;
    logic [4:0] expect_trim  = UNTRIMMED;

    function automatic bit sampled_rise(input int m);
        return m >= 1 && spike_sampled[m] && !spike_sampled[m - 1];
    endfunction

    // Reset empties the synchroniser and the start flop, which then hold the
    // last samples at 0.
    always @(negedge rst_n) begin
        for (int m = edge_number - 2; m <= edge_number; m++)
            if (m >= 0) begin
                spike_sampled[m] = 1'b0;
                start_sampled[m] = 1'b0;
            end
        expect_busy  <= 1'b0;
        expect_done  <= 1'b0;
        expect_count <= 8'd0;
        expect_trim  <= UNTRIMMED;
    end

    always @(posedge clk) begin
        edge_number++;
        if (edge_number == MAX_EDGES) $fatal(1, "logic_bench: more than %0d clock edges", MAX_EDGES);
        spike_sampled[edge_number] = rst_n && spike;
        start_sampled[edge_number] = rst_n && start;

        if (rst_n && trim_write) expect_trim <= trim_data;

        if (rst_n) begin
            if (expect_busy) begin
                window_cycle = edge_number - window_open - 1;
                if (sampled_rise(window_open + window_cycle - 1) && expect_count != 8'hff)
                    expect_count <= expect_count + 8'd1;
                if (window_cycle == WINDOW - 1) begin
                    expect_busy <= 1'b0;
                    expect_done <= 1'b1;
                end
            end else if (start_sampled[edge_number] && (edge_number == 0 || !start_sampled[edge_number - 1])) begin
                window_open  = edge_number;
                expect_busy  <= 1'b1;
                expect_done  <= 1'b0;
                expect_count <= 8'd0;
            end
        end
    end

    // Checks
    int    failures = 0;
    string case_name = "power-up";
    bit    [4:0] reported;

    task automatic begin_case(input string name);
        case_name = name;
        reported  = '0;
    endtask

    task automatic expect_value(input string name, input string when, input logic [7:0] got,
                                input logic [7:0] expected);
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: %s is %0d %s, expected %0d (%0t)", case_name, name, got, when, expected, $time);
        end
    endtask

    task automatic expect_outputs(input string when, input logic enabled, input logic running,
                                  input logic finished, input logic [7:0] counted);
        expect_value("test_en", when, test_en, enabled);
        expect_value("busy", when, busy, running);
        expect_value("done", when, done, finished);
        expect_value("count", when, count, counted);
    endtask

    // Every cycle, against the reference, once per signal and case
    task automatic compare(input int index, input string name, input logic [7:0] got, input logic [7:0] expected);
        if (got !== expected && !reported[index]) begin
            reported[index] = 1'b1;
            failures++;
            $display("FAIL %s: %s is %0d before the clock edge at %0t, reference %0d",
                     case_name, name, got, $time, expected);
        end
    endtask

    always @(posedge clk) begin
        compare(0, "test_en", test_en, expect_busy);
        compare(1, "busy", busy, expect_busy);
        compare(2, "done", done, expect_done);
        compare(3, "count", count, expect_count);
        compare(4, "leak_trim", leak_trim, expect_trim);
    end

    // Window helpers
    // Stimuli change on the falling clock edge, half a cycle from the active one.
    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // Called on a falling edge. Raises start there and returns half a cycle
    // after the window's closing edge, with start low.
    task automatic run_window(input string label);
        start = 1'b1;
        @(negedge clk);
        expect_outputs({"as ", label, " opens"}, 1'b1, 1'b1, 1'b0, 8'd0);
        idle(1);
        start = 1'b0;
        idle(WINDOW - 2);
        expect_outputs({"in the last cycle of ", label}, 1'b1, 1'b1, 1'b0, expect_count);
        idle(1);
        expect_outputs({"after ", label}, 1'b0, 1'b0, 1'b1, expect_count);
    endtask

    task automatic expect_spikes(input string label);
        if (expect_count == 0) begin
            failures++;
            $display("FAIL %s: no spike in the window, %s", case_name, label);
        end
    endtask

    // Cases
    task automatic normal_window();
        begin_case("normal window");
        idle(4);
        run_window("the window");
        expect_spikes("the test current did not fire the model");
        idle(8);
        expect_outputs("eight cycles later", 1'b0, 1'b0, 1'b1, expect_count);
        $display("%s: count %0d", case_name, count);
    endtask

    task automatic back_to_back();
        begin_case("back to back");
        idle(4);
        run_window("the first window");
        $display("%s: first count %0d", case_name, count);
        run_window("the second window");
        $display("%s: second count %0d", case_name, count);
    endtask

    // A second start in mid-window, and one sampled on the closing edge itself
    // and held high, must both be ignored.
    task automatic start_in_window();
        begin_case("start in window");
        idle(4);
        start = 1'b1;
        idle(2);
        start = 1'b0;
        idle(100);
        start = 1'b1;
        idle(3);
        start = 1'b0;
        idle(WINDOW - 105);
        expect_outputs("in the last cycle", 1'b1, 1'b1, 1'b0, expect_count);
        start = 1'b1;
        idle(1);
        expect_outputs("after the window", 1'b0, 1'b0, 1'b1, expect_count);
        idle(8);
        expect_outputs("with start held high", 1'b0, 1'b0, 1'b1, expect_count);
        start = 1'b0;
        idle(4);
        $display("%s: count %0d", case_name, count);
    endtask

    task automatic reset_in_window();
        begin_case("reset in window");
        idle(4);
        start = 1'b1;
        idle(2);
        start = 1'b0;
        idle(128);
        rst_n = 1'b0;
        #1;
        expect_outputs("as reset is asserted", 1'b0, 1'b0, 1'b0, 8'd0);
        idle(3);
        expect_outputs("in reset", 1'b0, 1'b0, 1'b0, 8'd0);
        rst_n = 1'b1;
        idle(4);
        expect_outputs("after reset", 1'b0, 1'b0, 1'b0, 8'd0);
        run_window("the window after reset");
        $display("%s: count after reset %0d", case_name, count);
    endtask

    // The fastest train the synchroniser can count, high one cycle and low the
    // next, gives a rising edge every other cycle.
    task automatic limit_train();
        begin_case("train at the limit");
        idle(1);
        directed = 1'b1;
        directed_spike = 1'b0;
        repeat (6) begin
            @(negedge clk);
            directed_spike = ~directed_spike;
        end
        fork
            run_window("the window");
            repeat (WINDOW + 16) begin
                @(negedge clk);
                directed_spike = ~directed_spike;
            end
        join_any
        wait fork;
        expect_value("count", "after the window", count, 8'd128);
        directed_spike = 1'b0;
        idle(4);
        directed = 1'b0;
        $display("%s: count %0d", case_name, count);
    endtask

    // Outside current from well before the start, so the model already fires
    // when the window opens.
    task automatic outside_current();
        begin_case("outside current");
        i_in = 1e-6;
        idle(40);
        run_window("the window");
        expect_spikes("with 1 uA in and the test current");
        i_in = 0.0;
        idle(40);
        $display("%s: count %0d", case_name, count);
    endtask

    // One spike pulse, three cycles long, rising on the falling clock edge after
    // edge W+rise, where W is the edge that samples the start.
    task automatic directed_edge(input string boundary, input int rise);
        real offset;
        offset = rise + 0.5 - (boundary == "closing" ? WINDOW : 0);
        begin_case($sformatf("spike edge %0.1f cycles from the %s edge", offset, boundary));
        directed = 1'b1;
        directed_spike = 1'b0;
        idle(8);
        for (int step = -8; step <= WINDOW + 8; step++) begin
            if (step == WINDOW)
                expect_outputs("after the window", 1'b0, 1'b0, 1'b1, expect_count);
            if (step == -1) start = 1'b1;
            if (step == 1)  start = 1'b0;
            if (step == rise)     directed_spike = 1'b1;
            if (step == rise + 3) directed_spike = 1'b0;
            @(negedge clk);
        end
        directed = 1'b0;
        $display("%s: count %0d", case_name, count);
    endtask

    // Trim register cases
    // Called on a falling edge. The code is written on the next rising edge
    // and checked on the falling edge after it.
    task automatic write_trim(input logic [4:0] code);
        trim_data  = code;
        trim_write = 1'b1;
        idle(1);
        trim_write = 1'b0;
        expect_value("leak_trim", $sformatf("after writing %0d", code), leak_trim, code);
    endtask

    // All-zero, all-one, alternating, walking-one and walking-zero codes
    task automatic trim_writes();
        logic [4:0] codes [] = '{5'd0, 5'd31, 5'd10, 5'd21, 5'd1, 5'd2, 5'd4, 5'd8, 5'd16,
                                 5'd30, 5'd29, 5'd27, 5'd23, 5'd15, UNTRIMMED};
        begin_case("trim writes");
        expect_value("leak_trim", "after power-up reset", leak_trim, UNTRIMMED);
        foreach (codes[index]) write_trim(codes[index]);
        idle(2);
    endtask

    // A strobe held high loads a new code on every edge.
    task automatic trim_writes_back_to_back();
        logic [4:0] codes [] = '{5'd3, 5'd12, 5'd17, 5'd24};
        begin_case("trim writes back to back");
        trim_write = 1'b1;
        foreach (codes[index]) begin
            trim_data = codes[index];
            idle(1);
            expect_value("leak_trim", "with write held high", leak_trim, codes[index]);
        end
        trim_write = 1'b0;
        idle(2);
    endtask

    task automatic trim_hold();
        begin_case("trim hold");
        write_trim(5'd9);
        for (int code = 31; code >= 0; code--) begin
            trim_data = code;
            idle(1);
            expect_value("leak_trim", $sformatf("with write low and data %0d", code), leak_trim, 5'd9);
        end
        idle(2);
    endtask

    // Reset must win over a write strobe held high through it.
    task automatic trim_reset();
        begin_case("trim reset");
        write_trim(5'd5);
        idle(1);
        trim_data  = 5'd27;
        trim_write = 1'b1;
        rst_n = 1'b0;
        #1;
        expect_value("leak_trim", "as reset is asserted", leak_trim, UNTRIMMED);
        idle(3);
        expect_value("leak_trim", "in reset with write high", leak_trim, UNTRIMMED);
        trim_write = 1'b0;
        rst_n = 1'b1;
        idle(2);
        expect_value("leak_trim", "after reset", leak_trim, UNTRIMMED);
    endtask

    // Boot logic can write the code on the first edge after reset, with the
    // strobe already high while reset is still asserted.
    task automatic trim_write_at_release();
        begin_case("trim write as reset is released");
        write_trim(5'd7);
        rst_n      = 1'b0;
        trim_data  = 5'd13;
        trim_write = 1'b1;
        idle(2);
        expect_value("leak_trim", "in reset", leak_trim, UNTRIMMED);
        rst_n = 1'b1;
        idle(1);
        trim_write = 1'b0;
        expect_value("leak_trim", "after the first edge out of reset", leak_trim, 5'd13);
        idle(4);
        expect_value("leak_trim", "four cycles later", leak_trim, 5'd13);
    endtask

    // Run
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1 rst_n = 1'b0;
        idle(4);
        rst_n = 1'b1;
        idle(4);

        trim_writes();
        trim_writes_back_to_back();
        trim_hold();
        trim_reset();
        trim_write_at_release();
        $display("trim register: leak_trim %0d", leak_trim);
        idle(4);

        normal_window();
        back_to_back();
        start_in_window();
        reset_in_window();
        limit_train();
        outside_current();
        for (int offset = -4; offset <= 1; offset++) directed_edge("start", offset);
        for (int offset = -4; offset <= 1; offset++) directed_edge("closing", WINDOW + offset);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(LIMIT_NS);
        $fatal(1, "logic_bench: no end after %0.0f ns", LIMIT_NS);
    end

endmodule
