`include "disciplines.vams"

module burstamp(EN, VDDPA, RFOUT, VSS);
    inout EN, VDDPA, RFOUT, VSS;
    electrical EN, VDDPA, RFOUT, VSS;
    electrical rise_stamp, fall_stamp, bias, run, sag, header;

    // default values from the model bench's fit at tt

    // sequencer
    parameter real clock_period = 15.625e-9 from (0:inf);
    parameter real clock_phase = 0.05e-9;
    parameter integer dly_bias = 3 from [1:inf);
    parameter integer dly_drv = 1 from [1:inf);
    parameter real enable_delay = 1.560e-9 from [0:inf);

    // steady amplitude, carrier peak volts into 50 ohm, about the supply vref
    parameter real vref = 1.8 from (0:inf);
    parameter real amp0 = 1.593 from [0:inf);
    parameter real amp1 = 1.326;
    parameter real amp2 = -0.3952;

    // drain supply current in steady state, about vref
    parameter real idc0 = 29.45e-3 from [0:inf);
    parameter real idc1 = 30.53e-3;
    parameter real idc2 = -4.587e-3;

    // settling lags
    parameter real tau_bias = 2.303e-9 from (0:inf);
    parameter real switch_delay = 17.12e-9 from [0:inf);
    parameter real tau_run = 0.4082e-9 from (0:inf);
    parameter real tau_sag = 1.130e-9 from (0:inf);
    parameter real tau_header = 3.859e-9 from (0:inf);
    parameter real sag_depth = 0.1221 from [0:1];
    parameter real tau_off = 0.5e-9 from (0:inf);

    // time in ns on the stamp nodes, so their values stay well above the node tolerances
    real now, period, edge_rise, edge_fall, shutdown_done;
    real bias_rise, drive_rise, switch_rise, switch_fall;
    real track_rise, track_fall, en_high;
    real bias_on, switch_on;
    real supply, offset, amplitude, current, response, next_event;
    integer count;

    analog begin
        now = 1e9 * $abstime;
        period = 1e9 * clock_period;
        supply = V(VDDPA, VSS);
        en_high = V(EN, VSS) > supply / 2 ? 1.0 : 0.0;

        // first clock edges after the last EN rise and fall
        // The integer conversion rounds to nearest, so floor is written as rounding of x - 0.5.
        count = (V(fall_stamp) - 1e9 * clock_phase) / period + 0.5;
        edge_fall = 1e9 * clock_phase + period * count;
        if (edge_fall < V(fall_stamp))
            edge_fall = edge_fall + period;
        shutdown_done = edge_fall + 1e9 * enable_delay + 3 * period;
        count = (V(rise_stamp) - 1e9 * clock_phase) / period + 0.5;
        edge_rise = 1e9 * clock_phase + period * count;
        if (edge_rise < V(rise_stamp))
            edge_rise = edge_rise + period;

        // stamps follow the time until their edge arrives and then hold it
        // The rise stamp also holds through shut-down, so that the enables can fall in order. EN raised
        // again before shut-down ends resumes the old burst, where the sequencer would first reach IDLE.
        track_fall = en_high;
        track_rise = (en_high < 0.5 && now >= shutdown_done) ? 1.0 : 0.0;
        I(rise_stamp) <+ 1e-12 * ddt(V(rise_stamp)) + track_rise * (V(rise_stamp) - now)
            + 1e-18 * V(rise_stamp);
        I(fall_stamp) <+ 1e-12 * ddt(V(fall_stamp)) + track_fall * (V(fall_stamp) - now)
            + 1e-18 * (V(fall_stamp) + 1e3 * period);

        // counted enables
        bias_rise = edge_rise + 1e9 * enable_delay;
        drive_rise = bias_rise + dly_bias * period;
        switch_rise = drive_rise + dly_drv * period + 1e9 * switch_delay;
        switch_fall = edge_fall + 1e9 * enable_delay;
        bias_on = (now >= bias_rise && (en_high > 0.5 || now < switch_fall + 2 * period)) ? 1.0 : 0.0;
        switch_on = (now >= switch_rise && (en_high > 0.5 || now < switch_fall)) ? 1.0 : 0.0;

        // steps closely through the next enable edge, which no source announces
        next_event = 1e9;
        if (en_high > 0.5) begin
            if (now < bias_rise) next_event = bias_rise;
            else if (now < drive_rise) next_event = drive_rise;
            else if (now < switch_rise) next_event = switch_rise;
        end else if (now < shutdown_done) begin
            if (now < switch_fall) next_event = switch_fall;
            else if (now < switch_fall + period) next_event = switch_fall + period;
            else next_event = switch_fall + 2 * period;
        end
        $bound_step(next_event > now + 0.02 ? 0.5e-9 * (next_event - now) : 10e-12);

        // first-order lags, each falling with tau_off once its enable drops
        I(bias) <+ (bias_on > 0.5 ? tau_bias : tau_off) * ddt(V(bias)) + V(bias) - bias_on;
        I(run) <+ (switch_on > 0.5 ? tau_run : tau_off) * ddt(V(run)) + V(run) - switch_on;
        I(sag) <+ (switch_on > 0.5 ? tau_sag : tau_off) * ddt(V(sag)) + V(sag) - switch_on;
        I(header) <+ (switch_on > 0.5 ? tau_header : tau_off) * ddt(V(header)) + V(header) - switch_on;

        // envelope
        // The local rail sags once the switches load it and recovers as the run header turns on, which
        // the difference of the sag and header lags follows.
        response = V(bias) * V(run) * (1 - sag_depth * (V(sag) - V(header)));
        offset = supply - vref;
        amplitude = amp0 + amp1 * offset + amp2 * offset * offset;
        current = idc0 + idc1 * offset + idc2 * offset * offset;
        if (amplitude < 0) amplitude = 0;
        if (current < 0) current = 0;
        V(RFOUT, VSS) <+ amplitude * response;
        I(VDDPA, VSS) <+ current * response;
    end
endmodule
