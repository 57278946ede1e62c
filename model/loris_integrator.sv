// One switched-capacitor integrator of the model, with its OTA's finite gain, swing and settling
`timescale 1ns / 1ps

module loris_integrator #(
    parameter bit SLEWS = 1'b0
) ();

    localparam int MAX_LEVELS = 32;

    // capacitors, fF, each the mean of its two sides
    real cs, ci;
    real cd [0:6];

    // OTA: 1/A over its output level, swing, kick, slew and settling
    int  levels = 0;
    real level [0:MAX_LEVELS-1];
    real inverse_gain [0:MAX_LEVELS-1];
    real swing;
    real kick = 0.0, slew = 1e9, tau = 0.0, window = 1.0;

    real v = 0.0;

    // capacitors and swing found in the parameter file: cd_0 to cd_6, cs, ci, swing
    logic [9:0] found = '0;

    // parameters by name, without the integrator's prefix
    function automatic bit store(input string name, input real value);
        int index;
        store = 1'b1;
        if ($sscanf(name, "cd_%d", index) == 1 && index >= 0 && index < 7) begin
            cd[index] = value;
            found[index] = 1'b1;
        end else if (name == "level") level[levels] = value;
        else if (name == "inverse_gain") begin
            inverse_gain[levels] = value;
            levels++;
        end else if (name == "cs") begin
            cs = value;
            found[7] = 1'b1;
        end else if (name == "ci") begin
            ci = value;
            found[8] = 1'b1;
        end else if (name == "swing") begin
            swing = value;
            found[9] = 1'b1;
        end
        else if (name == "kick") kick = value;
        else if (name == "slew") slew = value;
        else if (name == "tau") tau = value;
        else if (name == "window") window = value;
        else store = 1'b0;
    endfunction

    // Summing-node error for an output u: the integral of 1/A from 0 to u over the measured
    // levels, straight between them and held at the outermost value beyond them.
    function automatic real node_error(input real u);
        real total, low, high, at_low, at_high, slope;
        total = 0.0;
        for (int k = 0; k < levels - 1; k++) begin
            low = (u > 0.0) ? ((level[k] > 0.0) ? level[k] : 0.0) : ((level[k] > u) ? level[k] : u);
            high = (u > 0.0) ? ((level[k + 1] < u) ? level[k + 1] : u) : ((level[k + 1] < 0.0) ? level[k + 1] : 0.0);
            if (high > low) begin
                slope = (inverse_gain[k + 1] - inverse_gain[k]) / (level[k + 1] - level[k]);
                at_low = inverse_gain[k] + slope * (low - level[k]);
                at_high = inverse_gain[k] + slope * (high - level[k]);
                total += 0.5 * (at_low + at_high) * (high - low);
            end
        end
        if (u > level[levels - 1]) total += inverse_gain[levels - 1] * (u - level[levels - 1]);
        if (u < level[0]) total += inverse_gain[0] * (level[0] - u);
        return (u > 0.0) ? total : -total;
    endfunction

    // DAC charge of the units: +vref on a selected unit, -vref on the others
    function automatic real dac_charge(input logic [6:0] units, input real vref);
        dac_charge = 0.0;
        for (int k = 0; k < 7; k++)
            dac_charge += cd[k] * (units[k] ? vref : -vref);
    endfunction

    function automatic real node_load();
        node_load = cs + ci;
        for (int k = 0; k < 7; k++) node_load += cd[k];
    endfunction

    // Charge balance at the summing node in phi2, with the node at -node_error(v):
    //   ci (v' - v) = q - (cs + cdac + ci) node_error(v') + ci node_error(v)
    // solved by a few fixed-point steps from the ideal answer, since the error is tiny.
    function automatic real balance(input real charge);
        balance = v + charge / ci;
        repeat (3) balance = v + (charge - node_load() * node_error(balance) + ci * node_error(v)) / ci;
    endfunction

    // The DAC plates first kick the output the wrong way by kick steps, then it slews to
    // within slew tau of its target and closes in exponentially until the window ends.
    function automatic real settle(input real target);
        real distance, rate, left, slewing;
        distance = (target > v ? target - v : v - target) * (1.0 + kick);
        rate = slew * 1e-3;
        if (distance > rate * tau) begin
            slewing = distance / rate - tau;
            left = (slewing >= window) ? distance - rate * window
                                       : rate * tau * $exp(-(window - slewing) / tau);
        end else
            left = distance * $exp(-window / tau);
        return target - (target > v ? left : -left);
    endfunction

    // phi2: charge of the sample and the DAC, then the OTA's limits
    task automatic integrate(input real sample, input logic [6:0] units, input real vref);
        real target;
        target = balance(cs * sample - dac_charge(units, vref));
        if (SLEWS) target = settle(target);
        v = (target > swing) ? swing : ((target < -swing) ? -swing : target);
    endtask

endmodule
