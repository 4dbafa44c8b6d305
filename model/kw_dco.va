// kw_dco_va: the DCO's divided frequency against its word, with the ring's start-up

`include "disciplines.vams"

module kw_dco_va(w7, w6, w5, w4, w3, w2, w1, w0, fdiv, alive);
    input w7, w6, w5, w4, w3, w2, w1, w0;
    output fdiv, alive;
    electrical w7, w6, w5, w4, w3, w2, w1, w0, fdiv, alive;

    // ring current and bank: 1/f_lo = (c_0 - sum of w_k c_bk) / i_ring
    parameter real i_ring = 100e-6;
    parameter real c_0 = 6.0e-14;
    parameter real c_b0 = 0.0;
    parameter real c_b1 = 0.0;
    parameter real c_b2 = 0.0;
    parameter real c_b3 = 0.0;
    parameter real c_b4 = 0.0;
    parameter real c_b5 = 0.0;
    parameter real c_b6 = 0.0;
    parameter real c_b7 = 0.0;

    // start-up: f = f_final (1 - start_a exp(-(t - t_on) / start_tau)) from t_on to t_off
    parameter real start_a = 0.0;
    parameter real start_tau = 100e-9 from (0:inf);
    parameter real t_on = 0.0;
    parameter real t_off = 1.0;

    parameter real f_floor_mhz = 0.001 from (0:inf);
    parameter real n_div = 16 from (0:inf);
    parameter real v_bit = 0.5;
    parameter real v_alive = 1.0;

    real c_bank, f_final, f_lo, f_mhz, running;

    analog begin
        c_bank = c_0;
        if (V(w0) > v_bit) c_bank = c_bank - c_b0;
        if (V(w1) > v_bit) c_bank = c_bank - c_b1;
        if (V(w2) > v_bit) c_bank = c_bank - c_b2;
        if (V(w3) > v_bit) c_bank = c_bank - c_b3;
        if (V(w4) > v_bit) c_bank = c_bank - c_b4;
        if (V(w5) > v_bit) c_bank = c_bank - c_b5;
        if (V(w6) > v_bit) c_bank = c_bank - c_b6;
        if (V(w7) > v_bit) c_bank = c_bank - c_b7;

        // a dead bias, a bank at or below zero, or a time outside t_on to t_off stops the ring
        running = 0.0;
        f_lo = 0.0;
        if (i_ring > 0.0 && c_bank > 0.0 && $abstime >= t_on && $abstime < t_off) begin
            f_final = i_ring / c_bank;
            f_lo = f_final * (1.0 - start_a * exp(-($abstime - t_on) / start_tau));
            if (f_lo > 0.0)
                running = 1.0;
        end

        f_mhz = f_lo / n_div / 1e6;
        if (f_mhz < f_floor_mhz)
            f_mhz = f_floor_mhz;

        V(fdiv) <+ f_mhz;
        V(alive) <+ running * v_alive;
    end
endmodule
