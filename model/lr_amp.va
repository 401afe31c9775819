// laurel-rail behavioural model for OpenVAF; continuous time only, so no cross, timer or transition
`include "disciplines.vams"
`include "constants.vams"

module lr_amp_va(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical path_n, path_p, x, pole, slope, noise_node;

    // input pairs: each pair's gm against the common mode through the two hand-overs
    parameter real gn_mid = 500e-6 from (0:inf);
    parameter real gn_high = 1100e-6 from (0:inf);
    parameter real gp_low = 900e-6 from (0:inf);
    parameter real gp_mid = 450e-6 from (0:inf);
    parameter real v_low = 1.0;
    parameter real w_low = 0.05 from (0:inf);
    parameter real v_high = 2.1;
    parameter real w_high = 0.05 from (0:inf);
    parameter real vos = 0;

    // lag of each pair's path into the integrator
    parameter real tau_n = 1e-9 from [0:inf);
    parameter real tau_p = 1e-9 from [0:inf);

    // Miller integrator: slewing in each direction, dominant pole
    parameter real slew_rise = 8e6 from (0:inf);
    parameter real slew_fall = 8e6 from (0:inf);
    parameter real sharpness = 2 from [1:inf);
    parameter real cc = 12e-12 from (0:inf);
    parameter real a0 = 1e5 from (1:inf);

    // second pole pair of the output stage with its load
    parameter real f_pair = 60e6 from (0:inf);
    parameter real q_pair = 0.7 from (0:inf);

    // open-loop gain toward each rail: half of a0 at knee volts from the rail, falling with the power slope
    parameter real knee_high = 0.2 from (0:inf);
    parameter real slope_high = 4 from (0:inf);
    parameter real knee_low = 0.2 from (0:inf);
    parameter real slope_low = 4 from (0:inf);
    parameter real rout = 1 from (0:inf);

    // input noise density
    parameter real noise_white = 10e-9 from [0:inf);
    parameter real noise_corner = 1e3 from [0:inf);

    // supply and bias pin
    parameter real iq = 800e-6 from [0:inf);
    parameter real ibias_ref = 10e-6 from [0:inf);
    parameter real ibias_vgs = 0.8 from (0:inf);

    // path nodes carry current as voltage across this resistance
    localparam real r_path = 1e4;

    // the clip only keeps the output inside the supply, the knees set the swing
    localparam real clip = 5e-3;

    real vmid, vcm, vd, low_side, high_side, gm_n, gm_p, gm, gm_mid, i_rise, i_fall, i_stage, w0;
    real headroom, footroom, gain_share, target, limited, i_out, i_source;

    analog function real logistic;
        input arg;
        real arg;
        begin
            if (arg < -40)
                logistic = 0;
            else
                logistic = 1 / (1 + exp(-arg));
        end
    endfunction

    analog function real softplus;
        input arg, width;
        real arg, width;
        begin
            if (arg / width > 40)
                softplus = arg;
            else
                softplus = width * ln(1 + exp(arg / width));
        end
    endfunction

    analog begin
        vmid = (V(vdd) + V(vss)) / 2;
        vcm = (V(inp) + V(inn)) / 2 - V(vss);
        vd = V(inp, inn) + vos + V(noise_node);

        low_side = logistic((vcm - v_low) / w_low);
        high_side = logistic((vcm - v_high) / w_high);
        gm_n = gn_mid * low_side + (gn_high - gn_mid) * high_side;
        gm_p = gp_low - (gp_low - gp_mid) * low_side - gp_mid * high_side;
        gm = gm_n + gm_p;
        gm_mid = gn_mid + gp_mid;

        // pair current, saturating at the slewing current of each direction with a knee of its own sharpness
        i_rise = slew_rise * cc;
        i_fall = slew_fall * cc;
        if (vd >= 0)
            i_stage = gm * vd / pow(1 + pow(gm * vd / i_rise, sharpness), 1 / sharpness);
        else
            i_stage = gm * vd / pow(1 + pow(-gm * vd / i_fall, sharpness), 1 / sharpness);

        // each pair's share of the current, delayed through its own path
        I(path_n) <+ (V(path_n) + ddt(tau_n * V(path_n))) / r_path - i_stage * gm_n / gm;
        I(path_p) <+ (V(path_p) + ddt(tau_p * V(path_p))) / r_path - i_stage * gm_p / gm;

        // Miller integrator, V(x) is the output about mid-supply; its leak grows as the output nears a rail,
        // so only the low-frequency gain falls there and the integrator's gain at high frequency stays
        headroom = softplus(V(vdd, out), clip);
        footroom = softplus(V(out, vss), clip);
        gain_share = 1 / ((1 + pow(knee_high / headroom, slope_high)) * (1 + pow(knee_low / footroom, slope_low)));
        I(x) <+ ddt(cc * V(x)) + V(x) * gm_mid / (a0 * gain_share) - (V(path_n) + V(path_p)) / r_path;

        // second pole pair: V(pole) follows V(x), V(slope) is its rate over w0
        w0 = `M_TWO_PI * f_pair;
        I(pole) <+ V(slope) - ddt(V(pole)) / w0;
        I(slope) <+ V(x) - V(pole) - V(slope) / q_pair - ddt(V(slope)) / w0;

        // output inside the supply, behind rout
        target = vmid + V(pole);
        limited = target - softplus(target - V(vdd), clip) + softplus(V(vss) - target, clip);
        i_out = (limited - V(out)) / rout;
        i_source = 0.5 * (i_out + sqrt(i_out * i_out + 1e-12));
        I(vdd, out) <+ i_source;
        I(out, vss) <+ i_source - i_out;

        // input-referred noise
        V(noise_node) <+ white_noise(noise_white * noise_white, "white");
        V(noise_node) <+ flicker_noise(noise_white * noise_white * noise_corner, 1, "flicker");

        I(vdd, vss) <+ iq;
        I(ibias, vss) <+ ibias_ref * V(ibias, vss) / ibias_vgs;
    end
endmodule
