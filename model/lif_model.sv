// Real-number model of the allquietneuron leaky integrate-and-fire neuron.
// The membrane integrates C dV/dt = I_in + I_test + I_leak(V - E_leak), where
// I_leak is the leak OTA's output current read from a DC sweep of the drawn
// block. Once V has stayed at or above the comparator's trip point for its
// delay, spike rises and V is held at V_reset for the refractory period.
// Every parameter comes from a file that the model bench writes.

`timescale 1ns / 1ps

module lif_model #(
    parameter PARAMETERS = "model_parameters.txt",
    parameter real   STEP_NS    = 0.25
) (
    input  real  i_in,     // current sunk from iin, in A
    input  logic test_en,
    output logic spike,
    output real  v_mem
);

    localparam int MAX_POINTS = 1024;

    real capacitance;
    real e_leak;
    real mirror_gain;
    real i_test;
    real v_trip;
    real t_delay;
    real t_refractory;
    real v_reset;
    real v_start;
    real trim_code;

    real sweep_dv [0:MAX_POINTS-1];
    real sweep_current [0:MAX_POINTS-1];
    int  points;

    // Parameters
    // Each line is a name and a value, and each sweep line a name and two.
    // Lines starting with # are comments.
    // A missing or unknown name stops the simulation, so a model never runs
    // on a default.
    // trim_code is the leak trim code that the sweep and tau were taken at.
    // The model does not use it, but it is required so that every file names its code.
    task automatic read_parameters();
        int    file;
        int    fields;
        int    found;
        string line;
        string name;
        real   value;
        real   current;

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "lif_model: cannot open %s", PARAMETERS);
        found  = 0;
        points = 0;
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s %e %e", name, value, current);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields < 2) $fatal(1, "lif_model: unreadable line %s", line);

            if (name == "leak") begin
                if (fields != 3) $fatal(1, "lif_model: sweep line without a current: %s", line);
                if (points == MAX_POINTS) $fatal(1, "lif_model: more than %0d sweep points", MAX_POINTS);
                if (points > 0 && value <= sweep_dv[points - 1])
                    $fatal(1, "lif_model: sweep not rising at %g V", value);
                sweep_dv[points]      = value;
                sweep_current[points] = current;
                points++;
            end
            else if (fields != 2)        $fatal(1, "lif_model: extra value on line %s", line);
            else if (name == "capacitance")  begin capacitance  = value; found |= 1 << 0; end
            else if (name == "e_leak")       begin e_leak       = value; found |= 1 << 1; end
            else if (name == "mirror_gain")  begin mirror_gain  = value; found |= 1 << 2; end
            else if (name == "i_test")       begin i_test       = value; found |= 1 << 3; end
            else if (name == "v_trip")       begin v_trip       = value; found |= 1 << 4; end
            else if (name == "t_delay")      begin t_delay      = value; found |= 1 << 5; end
            else if (name == "t_refractory") begin t_refractory = value; found |= 1 << 6; end
            else if (name == "v_reset")      begin v_reset      = value; found |= 1 << 7; end
            else if (name == "v_start")      begin v_start      = value; found |= 1 << 8; end
            else if (name == "trim_code")    begin trim_code    = value; found |= 1 << 9; end
            else $fatal(1, "lif_model: unknown parameter %s", name);
        end
        $fclose(file);
        if (found != 10'h3ff) $fatal(1, "lif_model: parameters missing (mask %h)", found);
        if (points < 2) $fatal(1, "lif_model: the leak sweep has %0d points", points);
        if (capacitance <= 0.0) $fatal(1, "lif_model: capacitance %g", capacitance);
        if (trim_code < 0.0 || trim_code > 31.0 || trim_code != $floor(trim_code))
            $fatal(1, "lif_model: leak trim code %g", trim_code);
    endtask

    // Leak current at V - E_leak, linear between sweep points
    // Beyond the sweep the OTA is saturated, so the end values hold.
    function automatic real leak_current(input real dv);
        int index;
        real fraction;
        if (dv <= sweep_dv[0]) return sweep_current[0];
        if (dv >= sweep_dv[points - 1]) return sweep_current[points - 1];
        index = 0;
        while (sweep_dv[index + 1] < dv) index++;
        fraction = (dv - sweep_dv[index]) / (sweep_dv[index + 1] - sweep_dv[index]);
        return sweep_current[index] + fraction * (sweep_current[index + 1] - sweep_current[index]);
    endfunction

    // Membrane, comparator and refractory hold
    real step;
    real now;
    real above_since;
    real hold_until;
    real charge;
    bit  above;

    initial begin
        read_parameters();
        step   = STEP_NS * 1e-9;
        v_mem  = v_start;
        spike  = 1'b0;
        above  = 1'b0;
        now    = 0.0;
        forever begin
            #(STEP_NS);
            now = now + step;

            if (spike) begin
                if (now >= hold_until) spike = 1'b0;
                else v_mem = v_reset;
            end else begin
                charge = mirror_gain * i_in + (test_en ? i_test : 0.0) + leak_current(v_mem - e_leak);
                v_mem  = v_mem + charge * step / capacitance;

                if (v_mem >= v_trip) begin
                    if (!above) above_since = now;
                    above = 1'b1;
                end else begin
                    above = 1'b0;
                end

                if (above && now - above_since >= t_delay) begin
                    spike      = 1'b1;
                    above      = 1'b0;
                    hold_until = now + t_refractory;
                    v_mem      = v_reset;
                end
            end
        end
    end

endmodule
