// icefield channel, behavioural model

`include "disciplines.vams"

module icefield_channel(anode, vtp, inj, vth, shaper_out, hit, vdd, vss);
    inout anode, vtp, inj, vth, shaper_out, hit, vdd, vss;
    electrical anode, vtp, inj, vth, shaper_out, hit, vdd, vss;

    // state nodes, each in volts
    electrical charge, fast, slow, csa, cr, int1_rise, int1, int2_rise, int2, filter, latch;

    // input and test injection
    parameter real v_anode = 0.9;
    parameter real g_in = 1e-3 from (0:inf);
    parameter real c_inj = 12e-15 from [0:inf);
    parameter real switch_width = 0.05 from (0:inf);

    // charge amplifier and reset
    parameter real c_f = 27e-15 from (0:inf);
    parameter real tau_rise = 20e-9 from (0:inf);
    parameter real slow_share = 0.05 from [0:1);
    parameter real tau_slow = 2e-6 from (0:inf);
    parameter real tau_reset = 1e-3 from (0:inf);

    // pole-zero copies into the CR node
    parameter real k_cr = 0.9 from (0:inf);
    parameter real tau_cr = 0.36e-6 from (0:inf);

    // shaper integrators and output filter
    parameter real gain1 = 1.0 from (0:inf);
    parameter real tau1 = 0.36e-6 from (0:inf);
    parameter real tau1_rise = 30e-9 from (0:inf);
    parameter real gain2 = 3.0 from (0:inf);
    parameter real tau2 = 0.36e-6 from (0:inf);
    parameter real tau2_rise = 30e-9 from (0:inf);
    parameter real tau4 = 0.1e-6 from (0:inf);

    // output swing
    parameter real v_base = 0.9;
    parameter real v_high = 0.6 from (0:inf);
    parameter real v_low = 0.4 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // discriminator
    parameter real offset = 0;
    parameter real hysteresis = 2.5e-3 from [0.2e-3:inf);
    parameter real tau_hit = 20e-9 from (0:inf);

    // every state equation is scaled by one conductance
    parameter real g_state = 1e-3 from (0:inf);

    real i_in, plate, excursion, limit, swing, overdrive;
    real fold, feedback, sharpness, trip_shift;

    analog begin
        // anode held near v_anode, electrons counted positive
        I(anode, vss) <+ g_in*(V(anode, vss) - v_anode);
        plate = V(vtp, vss)*0.5*(1 + tanh((V(inj, vss) - 0.5*V(vdd, vss))/switch_width));
        i_in = g_in*(v_anode - V(anode, vss)) - c_inj*ddt(plate);

        // charge gain 1/c_f, returned by the reset with tau_reset
        I(charge) <+ g_state*(V(charge) + tau_reset*ddt(V(charge)) - tau_reset*i_in/c_f);

        // amplifier rise, and a slow share of the step
        // The reset gates' bias (vgr) follows a step on the well and relaxes
        // over microseconds, which brings the last few percent of the step
        // late.
        I(fast) <+ g_state*(V(fast) + tau_rise*ddt(V(fast)) - V(charge));
        I(slow) <+ g_state*(V(slow) + tau_slow*ddt(V(slow)) - V(charge));
        I(csa) <+ g_state*(V(csa) - (1 - slow_share)*V(fast) - slow_share*V(slow));

        // pole-zero network: vcr takes k_cr of the amplifier's step and relaxes
        // with tau_cr, and the copies carry the reset's return, which cancels
        I(cr) <+ g_state*(V(cr) + tau_cr*ddt(V(cr))
                 - k_cr*tau_cr*(ddt(V(csa)) + V(csa)/tau_reset));

        // two inverting integrators, each with its amplifier's rise, and the output pole
        I(int1_rise) <+ g_state*(V(int1_rise) + tau1_rise*ddt(V(int1_rise)) - V(cr));
        I(int1) <+ g_state*(V(int1) + tau1*ddt(V(int1)) + gain1*V(int1_rise));
        I(int2_rise) <+ g_state*(V(int2_rise) + tau2_rise*ddt(V(int2_rise)) - V(int1));
        I(int2) <+ g_state*(V(int2) + tau2*ddt(V(int2)) + gain2*V(int2_rise));
        I(filter) <+ g_state*(V(filter) + tau4*ddt(V(filter)) - V(int2));

        // soft limit towards either rail
        excursion = V(filter);
        limit = (excursion > 0) ? v_high : v_low;
        swing = excursion/pow(1 + pow(abs(excursion)/limit, 16), 1.0/16);
        I(shaper_out, vss) <+ (V(shaper_out, vss) - v_base - swing)/r_out;

        // discriminator
        // A latch node with positive feedback gives the hysteresis. Its tanh
        // is 20 times narrower than the feedback, and the latch folds over
        // at a share of the feedback (fold) from either end, so feedback and
        // shift are set to put the trips exactly at vth + offset and
        // hysteresis below it.
        fold = 0.5/20*ln(1.0/40) - 1.0/40;
        feedback = hysteresis/(1 + 2*fold);
        sharpness = feedback/20;
        trip_shift = fold*feedback;
        overdrive = v_base + swing - V(vth, vss) - offset;
        I(latch) <+ g_state*(V(latch) + tau_hit*ddt(V(latch))
                   - 0.5*(1 + tanh((overdrive + feedback*V(latch) + trip_shift)/sharpness)));
        I(hit, vss) <+ (V(hit, vss) - V(vdd, vss)*V(latch))/r_out;
    end
endmodule
