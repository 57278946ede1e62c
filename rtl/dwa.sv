// Data-weighted averaging pointer for the seven-unit feedback DAC.
// Each falling edge of the clock counts the ones of the thermometer code, so a bubble costs
// one code and never a wrong range, then turns on that many units starting at the pointer and
// advances the pointer by the count modulo 7. The count is also registered as the output code.
// Reset holds the pointer at unit 0 while the selects keep following the count, so the loop runs through reset.

`timescale 1ns / 1ps

module dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] thermometer,
    output logic [6:0] select,
    output logic [2:0] code
);

    logic [2:0] count;
    logic [2:0] pointer;
    logic [3:0] pointer_sum;
    logic [2:0] pointer_next;
    logic [6:0] run;
    logic [13:0] doubled;
    logic [6:0] rotated;

    // ones count
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 7; i++)
            count = count + {2'b00, thermometer[i]};
    end

    // units from the pointer
    assign run = 7'(8'hff >> (4'd8 - {1'b0, count}));
    assign doubled = {run, run} << pointer;
    assign rotated = doubled[13:7];

    // pointer modulo 7
    assign pointer_sum  = {1'b0, pointer} + {1'b0, count};
    assign pointer_next = (pointer_sum >= 4'd7) ? 3'(pointer_sum - 4'd7) : pointer_sum[2:0];

    always_ff @(negedge clk) begin
        code <= count;
        if (!rst_n) begin
            pointer <= 3'd0;
            select  <= run;
        end else begin
            pointer <= pointer_next;
            select  <= rotated;
        end
    end

endmodule
