// stepbound: bounds the transient's step to hmax while V(run) > 0.5 and leaves it free otherwise. The events
// bench puts one on a window that is high wherever edges can run; the ASAP7 devices give ngspice's truncation
// control nothing, so this bound, not the tran's largest step, sets the step there. It draws no current.
// Compiled by the events bench with OpenVAF into its run folder.
`include "disciplines.vams"

module stepbound(run);
    inout run;
    electrical run;
    parameter real hmax = 2.5e-12 from (0:inf);
    analog begin
        I(run) <+ 0;
        if (V(run) > 0.5)
            $bound_step(hmax);
    end
endmodule
