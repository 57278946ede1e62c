// Model bench: a sine or a DC level into the real-number loop, one code a line out
`timescale 1ns / 1ps

module loris_delta_bench;

    localparam real PERIOD = 390.625;
    localparam real PI = 3.14159265358979;

    string params, noise, codes, trace;
    real   amplitude = 0.0, dc = 0.0;
    int    signal_bin = 0, record = 0, settling = 0, reset_cycles = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0, noise_input = 0.0, noise_second = 0.0;
    logic [2:0] code;

    loris_delta_rnm loop (.clk(clk), .rst_n(rst_n), .vin(vin), .noise_input(noise_input),
                          .noise_second(noise_second), .code(code));

    int  noise_file, codes_file, trace_file, found, phase;
    real v1_held, v2_held;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model bench: no +params");
        if (!$value$plusargs("codes=%s", codes)) $fatal(1, "model bench: no +codes");
        if (!$value$plusargs("record=%d", record) || record < 1) $fatal(1, "model bench: no +record");
        void'($value$plusargs("settling=%d", settling));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("bin=%d", signal_bin));
        loop.load(params);

        // noise of every cycle, or none
        noise_file = 0;
        if ($value$plusargs("noise=%s", noise)) begin
            noise_file = $fopen(noise, "r");
            if (noise_file == 0) $fatal(1, "model bench: cannot open %s", noise);
        end
        codes_file = $fopen(codes, "w");
        if (codes_file == 0) $fatal(1, "model bench: cannot write %s", codes);

        // input, v1 and v2 held in phi1, and the selects of phi2, every recorded cycle
        trace_file = 0;
        if ($value$plusargs("trace=%s", trace)) begin
            trace_file = $fopen(trace, "w");
            if (trace_file == 0) $fatal(1, "model bench: cannot write %s", trace);
        end

        // The first edge comes 1 ns after time 0, since Icarus and Verilator order an edge at
        // time 0 differently against the loop's always blocks.
        #1;
        for (int n = -settling; n < record; n++) begin
            // The phase is reduced to a whole index from 0 to record - 1 in a variable of its
            // own. Inline, Icarus and Verilator round the long product and sign the remainder
            // differently, and their sines then part in the last bits.
            phase = ((signal_bin * n) % record + record) % record;
            vin = dc + amplitude * $sin(2.0 * PI * phase / record);
            if (noise_file != 0) begin
                found = $fscanf(noise_file, "%f %f\n", noise_input, noise_second);
                if (found != 2) $fatal(1, "model bench: %s ends at cycle %0d", noise, n + settling);
            end
            rst_n = (n + settling >= reset_cycles);

            // phi1 rises, phi1e falls 184.3 ns later, then phi2
            clk = 1'b1;
            #184.3;
            v1_held = loop.first.v;
            v2_held = loop.second.v;
            clk = 1'b0;
            #2;
            if (n >= 0) $fdisplay(codes_file, "%0d", code);
            if (n >= 0 && trace_file != 0)
                $fdisplay(trace_file, "%.12e %.12e %.12e %0d", loop.x, v1_held, v2_held, loop.select);
            #(PERIOD - 186.3);
        end
        $fclose(codes_file);
        if (trace_file != 0) $fclose(trace_file);
        $finish;
    end

endmodule
