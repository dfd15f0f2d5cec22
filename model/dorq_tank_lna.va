`include "constants.vams"
`include "disciplines.vams"

// dorq_tank_lna between its rf pins and its tank, with the load it drives
module dorq_tank_lna_model(rf_p, rf_n, out_p, out_n, bank0, bank1, bank2, bank3, q0, q1, q2, q3, mode, vdd, vss);
    inout rf_p, rf_n, out_p, out_n, vdd, vss;
    input bank0, bank1, bank2, bank3, q0, q1, q2, q3, mode;
    electrical rf_p, rf_n, out_p, out_n, bank0, bank1, bank2, bank3, q0, q1, q2, q3, mode, vdd, vss;
    electrical gate_p, gate_n;

    branch (rf_p, gate_p) input_p;
    branch (rf_n, gate_n) input_n;
    branch (out_p, vdd) coil_p;
    branch (vdd, out_n) coil_n;

    // input network of one half, seen at its pin
    parameter real c_shunt = 110f from [0:inf);
    parameter real g_shunt = 40u from [0:inf);
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 1n from [0:inf);
    parameter real c_in = 400f from (0:inf);

    // transconductance of one half
    parameter real gm1 = 30m;
    parameter real gm3 = 0;

    // tank, differential, with the loss of each bank bit's switch
    parameter real l_tank = 2n from (0:inf);
    parameter real r_coil = 1 from [0:inf);
    parameter real g_tank = 1m from [0:inf);
    parameter real c_fixed = 1p from (0:inf);
    parameter real c_bit0 = 50f;
    parameter real c_bit1 = 100f;
    parameter real c_bit2 = 200f;
    parameter real c_bit3 = 400f;
    parameter real c_pair = 0;
    parameter real g_bit0 = 0;
    parameter real g_bit1 = 0;
    parameter real g_bit2 = 0;
    parameter real g_bit3 = 0;

    // negative conductance of the cross pair, g(q) = g_full (q/15)^q_exponent
    parameter real g_full = 3m from [0:inf);
    parameter real q_exponent = 1 from (0:inf);
    parameter real k3 = 1 from [0:inf);
    parameter real g_scale = 1 from [0:inf);

    parameter real logic_width = 50m from (0:inf);

    real supply, bit0, bit1, bit2, bit3, bank_c, bank_g, code, selective, g_neg, v_tank;

    analog function real bit;
        input level, supply, width;
        real level, supply, width;
        bit = 0.5 * (1 + tanh((level - supply / 2) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);
        bit0 = bit(V(bank0, vss), supply, logic_width);
        bit1 = bit(V(bank1, vss), supply, logic_width);
        bit2 = bit(V(bank2, vss), supply, logic_width);
        bit3 = bit(V(bank3, vss), supply, logic_width);
        bank_c = c_fixed + c_bit0 * bit0 + c_bit1 * bit1 + c_bit2 * bit2 + c_bit3 * bit3;
        bank_g = g_tank + g_bit0 * bit0 + g_bit1 * bit1 + g_bit2 * bit2 + g_bit3 * bit3;
        code = bit(V(q0, vss), supply, logic_width) + 2 * bit(V(q1, vss), supply, logic_width)
            + 4 * bit(V(q2, vss), supply, logic_width) + 8 * bit(V(q3, vss), supply, logic_width);
        selective = bit(V(mode, vss), supply, logic_width);
        g_neg = g_scale * selective * g_full * pow(code / 15 + 1e-9, q_exponent);

        // input network
        I(rf_p, vss) <+ c_shunt * ddt(V(rf_p, vss)) + g_shunt * V(rf_p, vss);
        I(rf_n, vss) <+ c_shunt * ddt(V(rf_n, vss)) + g_shunt * V(rf_n, vss);
        V(input_p) <+ r_in * I(input_p) + l_in * ddt(I(input_p));
        V(input_n) <+ r_in * I(input_n) + l_in * ddt(I(input_n));
        I(gate_p, vss) <+ c_in * ddt(V(gate_p, vss));
        I(gate_n, vss) <+ c_in * ddt(V(gate_n, vss));

        // i = gm1 v + gm3 v^3 into each half of the tank
        I(out_p, vss) <+ gm1 * V(gate_p, vss) + gm3 * pow(V(gate_p, vss), 3);
        I(out_n, vss) <+ gm1 * V(gate_n, vss) + gm3 * pow(V(gate_n, vss), 3);

        // tank: coil halves to the centre tap, capacitance and loss across
        v_tank = V(out_p, out_n);
        V(coil_p) <+ 0.5 * l_tank * ddt(I(coil_p)) + 0.5 * r_coil * I(coil_p);
        V(coil_n) <+ 0.5 * l_tank * ddt(I(coil_n)) + 0.5 * r_coil * I(coil_n);
        I(out_p, out_n) <+ ddt((bank_c + selective * c_pair) * v_tank) + bank_g * v_tank;

        // negative conductance, compressed by its cubic term
        I(out_p, out_n) <+ -g_neg * (v_tank - k3 * pow(v_tank, 3));
    end
endmodule
