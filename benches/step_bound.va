// Time step bound for the carrier
//
// The reference tone needs a 50 ps step, and the co-simulated search costs
// a thread switch on every step, so the step may only grow to the coarse
// bound while the tone's gate (0 to 1) is off.

`include "disciplines.vams"

module step_bound(gate);
    inout gate;
    electrical gate;

    parameter real fine = 50e-12 from (0:inf);
    parameter real coarse = 5e-9 from (0:inf);
    parameter real level = 1e-3;

    analog begin
        if (V(gate) > level)
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
