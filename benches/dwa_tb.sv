// Self-checking bench of the averaging pointer against a unit-by-unit reference
`timescale 1ns / 1ps

module dwa_tb;

    localparam real PERIOD = 390.625;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] thermometer = 7'd0;
    logic [6:0] select;
    logic [2:0] code;

    dwa dut (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .select(select), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    int         model_pointer = 0;
    logic [6:0] model_select;
    logic [2:0] model_code;
    int         checks = 0;
    int         failures = 0;

    int count;
    int start;
    int seed = 7;

    always @(negedge clk) begin
        count = $countones(thermometer);
        start = rst_n ? model_pointer : 0;
        model_select = 7'd0;
        for (int k = 0; k < count; k++)
            model_select[(start + k) % 7] = 1'b1;
        model_code = 3'(count);
        model_pointer = rst_n ? (model_pointer + count) % 7 : 0;
        #1;
        checks += 2;
        if (select !== model_select) begin
            failures++;
            if (failures <= 10)
                $display("select %b, expected %b, thermometer %b, reset_n %b", select, model_select, thermometer, rst_n);
        end
        if (code !== model_code) begin
            failures++;
            if (failures <= 10)
                $display("code %0d, expected %0d, thermometer %b", code, model_code, thermometer);
        end
    end

    // inputs change while clk is high, as the comparators do
    task automatic apply(input logic [6:0] value);
        @(posedge clk);
        #10 thermometer = value;
    endtask

    function automatic logic [6:0] level(input int count);
        return 7'(8'hff >> (8 - count));
    endfunction

    initial begin
        // reset with the loop running
        repeat (4) apply(level($urandom(seed) % 8));
        rst_n = 1'b1;

        // every count from every pointer
        for (int first = 0; first < 7; first++)
            for (int count = 0; count < 8; count++)
                for (int step = 0; step < 7; step++)
                    apply(level(step == 0 ? first : count));

        // wrap: full scale and one unit short
        repeat (20) apply(level(7));
        repeat (20) apply(level(6));
        repeat (20) apply(level(1));

        // bubbles
        repeat (2000) apply(7'($urandom(seed) % 128));

        // random levels, with reset in the middle of the run
        repeat (6000) apply(level($urandom(seed) % 8));
        rst_n = 1'b0;
        repeat (5) apply(level($urandom(seed) % 8));
        rst_n = 1'b1;
        repeat (6000) apply(level($urandom(seed) % 8));

        @(posedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
