// Reset test: no output bit may be unknown once reset has seen a clock edge
`timescale 1ns / 1ps

module dwa_reset_tb;

    localparam real PERIOD = 390.625;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic [6:0] thermometer = 7'd0;
    logic [6:0] select;
    logic [2:0] code;
    int         unknown = 0;
    int         checks = 0;

    dwa dut (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .select(select), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) #10 thermometer = 7'($urandom % 128);

    // one edge into reset, then every cycle through and after the release
    initial begin
        @(negedge clk);
        repeat (40) begin
            #1;
            checks++;
            if ((^{select, code}) === 1'bx) begin
                unknown++;
                $display("unknown output at %0.1f ns: select %b, code %b", $realtime, select, code);
            end
            @(negedge clk);
            if (checks == 8)
                rst_n = 1'b1;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
