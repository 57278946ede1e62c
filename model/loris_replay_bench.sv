// Replay bench: the loop's two integrators stepped once from every recorded cycle
`timescale 1ns / 1ps

module loris_replay_bench;

    string params, cycles, predicted, line;
    int    cycles_file, predicted_file, number = 0, select;
    real   x, v1, v2;

    // The loop is loaded and never clocked, so its always blocks stay idle and the integrators
    // are stepped by hand below, on exactly the parameters that the loop runs on.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0, noise_input = 0.0, noise_second = 0.0;
    logic [2:0] code;

    loris_delta_rnm loop (.clk(clk), .rst_n(rst_n), .vin(vin), .noise_input(noise_input),
                          .noise_second(noise_second), .code(code));

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "replay bench: no +params");
        if (!$value$plusargs("cycles=%s", cycles)) $fatal(1, "replay bench: no +cycles");
        if (!$value$plusargs("out=%s", predicted)) $fatal(1, "replay bench: no +out");
        loop.load(params);

        cycles_file = $fopen(cycles, "r");
        if (cycles_file == 0) $fatal(1, "replay bench: cannot open %s", cycles);
        predicted_file = $fopen(predicted, "w");
        if (predicted_file == 0) $fatal(1, "replay bench: cannot write %s", predicted);

        // one cycle a line: input, v1 and v2 in phi1, selects of phi2
        while ($fgets(line, cycles_file) > 0) begin
            number++;
            if (line == "\n") continue;
            if ($sscanf(line, "%f %f %f %d", x, v1, v2, select) != 4 || select < 0 || select > 127)
                $fatal(1, "replay bench: line %0d of %s is not x v1 v2 select", number, cycles);

            // the second integrator takes v1 of the same cycle, as in the loop
            loop.first.v = v1;
            loop.second.v = v2;
            loop.first.integrate(x, 7'(select), loop.vref);
            loop.second.integrate(v1, 7'(select), loop.vref);
            $fdisplay(predicted_file, "%.12e %.12e", loop.first.v, loop.second.v);
        end
        $fclose(cycles_file);
        $fclose(predicted_file);
        $finish;
    end

endmodule
