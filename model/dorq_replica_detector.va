`include "constants.vams"
`include "disciplines.vams"

// oscillation flag of the replica tank, from the mean square of its swing
module dorq_replica_detector(in_p, in_n, flag, vdd, vss);
    input in_p, in_n;
    output flag;
    inout vdd, vss;
    electrical in_p, in_n, flag, vdd, vss;
    electrical power;

    parameter real amplitude = 50m from (0:inf);
    parameter real tau = 5n from (0:inf);
    parameter real width = 0.1 from (0:inf);

    real swing;

    analog begin
        swing = V(in_p, in_n);

        // mean square over tau, held on a node of one siemens and tau farads
        I(power, vss) <+ tau * ddt(V(power, vss)) + V(power, vss) - swing * swing;

        // a sine of peak amplitude has a mean square of amplitude^2 / 2
        V(flag, vss) <+ V(vdd, vss) * 0.5 * (1 + tanh((2 * V(power, vss) / (amplitude * amplitude) - 1) / width));
    end
endmodule
