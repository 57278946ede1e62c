// Model bench: a sine or a DC level into the real-number loop, one code a line out
`timescale 1ns / 1ps

module loris_delta_bench;

    localparam real PERIOD = 390.625;
    localparam real PI = 3.14159265358979;

    string params, noise, codes;
    real   amplitude = 0.0, dc = 0.0;
    int    signal_bin = 0, record = 0, settling = 0, reset_cycles = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0, noise_input = 0.0, noise_second = 0.0;
    logic [2:0] code;

    loris_delta_rnm loop (.clk(clk), .rst_n(rst_n), .vin(vin), .noise_input(noise_input),
                          .noise_second(noise_second), .code(code));

    int noise_file, codes_file, found;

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

        for (int n = -settling; n < record; n++) begin
            vin = dc + amplitude * $sin(2.0 * PI * signal_bin * n / record);
            if (noise_file != 0) begin
                found = $fscanf(noise_file, "%f %f\n", noise_input, noise_second);
                if (found != 2) $fatal(1, "model bench: %s ends at cycle %0d", noise, n + settling);
            end
            rst_n = (n + settling >= reset_cycles);

            // phi1 rises, phi1e falls 184.3 ns later, then phi2
            clk = 1'b1;
            #184.3 clk = 1'b0;
            #2;
            if (n >= 0) $fdisplay(codes_file, "%0d", code);
            #(PERIOD - 186.3);
        end
        $fclose(codes_file);
        $finish;
    end

endmodule
