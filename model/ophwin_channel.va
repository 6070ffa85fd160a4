// ophwin channel, behavioural model for OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module ophwin_channel_model(in, strobe, code3, code2, code1, code0, vthl, vthh, vbl,
                            out, disc_l, disc_h, vss);
    inout in, strobe, code3, code2, code1, code0, vthl, vthh, vbl, out, disc_l, disc_h, vss;
    electrical in, strobe, code3, code2, code1, code0, vthl, vthh, vbl, out, disc_l, disc_h, vss;

    // preamplifier: vds is IN less the preamplifier output, vdsf the same after the amplifier's own pole
    electrical vds, vdsf;
    // shaper stages and holder
    electrical stage1, stage2, stage3, hold, restore, late;
    // injector plate and discriminator states
    electrical plate, state_l, state_h;

    parameter real vdd = 1.8 from (0:inf);

    // preamplifier and reset
    parameter real vin = 1.25;
    parameter real gin = 1e-3 from (0:inf);
    parameter real cf = 100e-15 from (0:inf);
    parameter real isat = 1.84e-9 from (0:inf);
    parameter real tau_pre = 80e-9 from (0:inf);
    parameter real vds_max = 1.0 from (0:inf);

    // pole-zero network and CR-(RC)^2 shaper
    parameter real kpz = 20 from (0:inf);
    parameter real shaper_gain = 1.26e13 from (0:inf);
    parameter real tau = 0.445e-6 from (0:inf);
    parameter real offset = 0.0;

    // baseline holder
    parameter real chold = 10e-12 from (0:inf);
    parameter real ileak = 1e-9 from [0:inf);
    parameter real isink = 10e-9 from [0:inf);
    parameter real vslope = 0.12 from (0:inf);
    parameter real ipull = 85e-12 from [0:inf);
    parameter real irestore = 5.2e-9 from (0:inf);
    parameter real vrestore = 0.07 from (0:inf);
    parameter real tau_restore = 1e-6 from (0:inf);
    parameter real vtrip = 0.010;
    parameter real ttimeout = 60e-6 from (0:inf);
    parameter real istrong = 20e-9 from [0:inf);
    parameter real vfloor = -0.2;

    // discriminators
    parameter real offset_l = 0.0;
    parameter real offset_h = 0.0;
    parameter real hyst_l = 1.5e-3 from (0:inf);
    parameter real hyst_h = 1.5e-3 from (0:inf);
    parameter real tau_disc = 20e-9 from (0:inf);

    // injector
    parameter real qstep = 752 from [0:inf);
    parameter real vstep = 0.012 from (0:inf);
    parameter real ramp = 253 from (0:inf);
    parameter real tau_switch = 10e-9 from (0:inf);

    real ut, iin, ireset, ifilt, iclamp, isum, rsum, imh, vout;
    real knee, pair, busy, ready, floor_gate, hold_sink;
    real strobe_on, code, cinj, target_plate, plate_rate;
    real trip_l, trip_h, width_l, width_h;

    analog function real rising;
        input x;
        real x;
        rising = 0.5 * (1 + tanh(x));
    endfunction

    analog begin
        ut = $vt;

        // input node and injector
        I(in, vss) <+ gin * (V(in, vss) - vin);
        iin = gin * (V(in, vss) - vin);

        strobe_on = rising((V(strobe, vss) - 0.5 * vdd) / 0.02);
        code = 8 * rising((V(code3, vss) - 0.5 * vdd) / 0.02)
             + 4 * rising((V(code2, vss) - 0.5 * vdd) / 0.02)
             + 2 * rising((V(code1, vss) - 0.5 * vdd) / 0.02)
             + rising((V(code0, vss) - 0.5 * vdd) / 0.02);
        cinj = qstep * `P_Q / vstep;
        target_plate = code * vstep;
        plate_rate = strobe_on * (target_plate - V(plate)) / tau_switch
                   - (1 - strobe_on) * ramp * tanh(V(plate) / 1e-3);
        I(plate) <+ 1e-6 * (ddt(V(plate)) - plate_rate);
        I(vss, in) <+ cinj * ddt(V(plate));

        // charge on Cf, returned by Mf up to Isat
        // The clamp stands for the output reaching its rail once the input carries more than Isat.
        ireset = isat * (1 - limexp(-V(vds) / ut));
        iclamp = 1e-4 * 0.01 * ln(1 + limexp((V(vds) - vds_max) / 0.01));
        I(vds) <+ 1e6 * (cf * ddt(V(vds)) - iin + ireset + iclamp);
        I(vdsf) <+ V(vdsf) - V(vds) + tau_pre * ddt(V(vdsf));

        // pole-zero network: kpz copies of Cf and Mf into the summing node
        ifilt = -kpz * (cf * ddt(V(vdsf)) + isat * (1 - limexp(-V(vdsf) / ut)));

        // holder current into the summing node, zero at the nominal leakage
        imh = (isink + kpz * ileak) * limexp(-V(hold) / vslope);
        isum = ifilt + imh - isink;

        // three real poles, with the peak of a charge into the summing node at shaper_gain
        rsum = shaper_gain * tau / (2 * exp(-2));
        I(stage1) <+ V(stage1) + rsum * isum + tau * ddt(V(stage1));
        I(stage2) <+ V(stage2) - V(stage1) + tau * ddt(V(stage2));
        I(stage3) <+ V(stage3) - V(stage2) + tau * ddt(V(stage3));
        vout = V(vbl, vss) + offset + V(stage3);
        V(out, vss) <+ vout;

        // restore branch, one-sided, with its knee placed so that it returns ipull at rest
        knee = offset + vrestore * atanh(ipull / irestore);
        pair = tanh((V(vbl, vss) + knee - vout) / vrestore);
        pair = irestore * 0.5 * (pair + sqrt(pair * pair + 1e-6));
        I(restore) <+ V(restore) - 1e9 * pair + tau_restore * ddt(V(restore));

        // pulse detector, time-out and strong pull-down with its floor
        busy = rising((vout - V(vbl, vss) - vtrip) / 0.002);
        I(late) <+ ttimeout * ddt(V(late)) - busy * rising((1.2 - V(late)) / 0.02)
                 + (1 - busy) * V(late) * ttimeout / 0.1e-6;
        ready = rising((V(late) - 1) / 0.02);
        floor_gate = rising((V(hold) - vfloor) / 0.005);
        hold_sink = ipull + istrong * ready * busy * floor_gate;

        // hold node, a rising level lowers the holder current
        I(hold) <+ 1e9 * (chold * ddt(V(hold)) - 1e-9 * V(restore) + hold_sink);

        // discriminators with hysteresis
        width_l = max(hyst_l / 8, 1e-5);
        width_h = max(hyst_h / 8, 1e-5);
        trip_l = vout - V(vthl, vss) - offset_l + hyst_l * (V(state_l) - 0.5);
        trip_h = vout - V(vthh, vss) - offset_h + hyst_h * (V(state_h) - 0.5);
        I(state_l) <+ V(state_l) - rising(trip_l / width_l) + tau_disc * ddt(V(state_l));
        I(state_h) <+ V(state_h) - rising(trip_h / width_h) + tau_disc * ddt(V(state_h));
        V(disc_l, vss) <+ vdd * V(state_l);
        V(disc_h, vss) <+ vdd * V(state_h);
    end
endmodule
