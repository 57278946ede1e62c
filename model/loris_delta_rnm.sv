// Real-number model of the loris-delta loop, one clock cycle at a time.
// At the rising clock edge the quantizer compares v2 with its seven thresholds and both integrators
// sample their inputs. The averaging pointer's RTL registers the code at the falling edge, and in phi2
// each integrator moves by its charge over its integrating capacitor, less what its OTA's finite gain
// leaves on the summing node, limited by slew and settling and clipped at the OTA's swing.

`timescale 1ns / 1ps

module loris_delta_rnm (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        noise_input,
    input  real        noise_second,
    output logic [2:0] code
);

    // vrefp - vrefn at the pins, and the thresholds at v2, V
    real vref;
    real threshold [0:6];

    // Only the first integrator settles incompletely: OTA2's settle figures are not measured.
    loris_integrator #(.SLEWS(1'b1)) first ();
    loris_integrator #(.SLEWS(1'b0)) second ();

    real x, v1_sampled;
    logic [6:0] thermometer = 7'd0;
    logic [6:0] select;

    dwa pointer (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .select(select), .code(code));

    // parameter file, one "name value" a line
    task automatic load(input string path);
        int file, index;
        string name;
        real value;
        logic [7:0] found;
        found = '0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            if ($fscanf(file, "%s %f\n", name, value) != 2) $fatal(1, "model: unreadable line in %s", path);
            if (name == "vref") begin
                vref = value;
                found[7] = 1'b1;
            end else if ($sscanf(name, "threshold_%d", index) == 1 && index >= 0 && index < 7) begin
                threshold[index] = value;
                found[index] = 1'b1;
            end
            else if (!(name.substr(0, 4) == "int1_" && first.store(name.substr(5, name.len() - 1), value))
                  && !(name.substr(0, 4) == "int2_" && second.store(name.substr(5, name.len() - 1), value)))
                $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(file);
        if (first.levels < 2 || second.levels < 2) $fatal(1, "model: %s lacks an OTA gain table", path);
        if (!(&found) || !(&first.found) || !(&second.found))
            $fatal(1, "model: %s lacks vref, a threshold, a capacitor or a swing", path);
    endtask

    // phi1: quantizer and sampling
    always @(posedge clk) begin
        for (int k = 0; k < 7; k++) thermometer[k] <= (second.v > threshold[k]);
        x = vin + noise_input;
        v1_sampled = first.v + noise_second;
    end

    // phi2: both integrators, on the selects that the pointer has just registered
    always @(negedge clk) begin
        #1;
        first.integrate(x, select, vref);
        second.integrate(v1_sampled, select, vref);
    end

endmodule
