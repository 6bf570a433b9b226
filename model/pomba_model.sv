`timescale 1ns/1ps

module pomba_model (
    input logic en_bias,
    input logic str,
    input logic buf_en,
    input logic en,
    output real tail_current,
    output real held_voltage
);

    localparam real STEP_NS = 0.1;

    // a buffer enabled for fewer line time constants than this before EN rises is woken by that EN
    localparam real AWAKE_TIME_CONSTANTS = 10.0;

    // block parameters, in the units of their names
    real c_hold_pf, leak_current_fa, leak_awake_current_fa, injection_charge_fc;
    real store_voltage_v, mirror_current_ua;
    real gm_id_per_v, line_voltage_v, tail_current_ua;
    real follower_offset_mv, wake_offset_uv;
    real precharge_v, precharge_ns, excursion_mv, excursion_ns, recovery_ns, line_time_constant_ns;
    real tail_lag_ns, tail_charge_pf;

    // the same parameters in SI units
    real c_hold, leak_current, leak_awake_current, injection_charge, mirror_current, unit_current;
    real follower_offset, wake_offset, excursion, tail_lag, tail_charge;

    real held, line, target, gate, awake, enabled, en_rise, step;
    logic woken, en_last, str_last;

    function automatic real required(input string name);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "pomba_model: parameter +%s is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "pomba_model: parameter +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic real positive(input string name);
        real value;
        value = required(name);
        if (!(value > 0.0))
            $fatal(1, "pomba_model: parameter +%s=%g must be positive", name, value);
        return value;
    endfunction

    // unit tail current for a gate voltage, from its gm/ID at the held line voltage
    function automatic real tail(input real gate);
        return unit_current * $exp(gm_id_per_v * (gate - line_voltage_v));
    endfunction

    // replica current in the store, which equals the mirror's at the store voltage
    function automatic real replica(input real hold);
        return mirror_current * $exp(gm_id_per_v * (hold - store_voltage_v));
    endfunction

    // the line's phases are timed from EN's edge itself, which falls between the model's steps
    always @(posedge en)
        en_rise = $realtime;

    initial begin
        c_hold_pf = positive("c_hold_pf");
        leak_current_fa = required("leak_current_fa");
        leak_awake_current_fa = required("leak_awake_current_fa");
        injection_charge_fc = required("injection_charge_fc");
        store_voltage_v = positive("store_voltage_v");
        mirror_current_ua = positive("mirror_current_ua");
        gm_id_per_v = positive("gm_id_per_v");
        line_voltage_v = positive("line_voltage_v");
        tail_current_ua = positive("tail_current_ua");
        follower_offset_mv = required("follower_offset_mv");
        wake_offset_uv = required("wake_offset_uv");
        precharge_v = required("precharge_v");
        precharge_ns = positive("precharge_ns");
        excursion_mv = required("excursion_mv");
        excursion_ns = positive("excursion_ns");
        recovery_ns = positive("recovery_ns");
        line_time_constant_ns = positive("line_time_constant_ns");
        tail_lag_ns = positive("tail_lag_ns");
        tail_charge_pf = required("tail_charge_pf");
        if (excursion_ns < precharge_ns)
            $fatal(1, "pomba_model: the excursion at %g ns comes before the share ends at %g ns", excursion_ns, precharge_ns);
        if (recovery_ns < excursion_ns)
            $fatal(1, "pomba_model: the recovery at %g ns comes before the excursion at %g ns", recovery_ns, excursion_ns);

        c_hold = c_hold_pf * 1e-12;
        leak_current = leak_current_fa * 1e-15;
        leak_awake_current = leak_awake_current_fa * 1e-15;
        injection_charge = injection_charge_fc * 1e-15;
        mirror_current = mirror_current_ua * 1e-6;
        unit_current = tail_current_ua * 1e-6;
        follower_offset = follower_offset_mv * 1e-3;
        wake_offset = wake_offset_uv * 1e-6;
        excursion = excursion_mv * 1e-3;
        tail_lag = tail_lag_ns * 1e-9;
        tail_charge = tail_charge_pf * 1e-12;

        held = 0.0;
        line = 0.0;
        gate = 0.0;
        awake = 0.0;
        enabled = 0.0;
        en_rise = 0.0;
        woken = 1'b1;
        en_last = 1'b0;
        str_last = 1'b0;
        step = STEP_NS * 1e-9;
        tail_current = 0.0;
        held_voltage = 0.0;

        forever begin
            #(STEP_NS);

            // held node: store loop while STR is high, leakage through hold with the reference asleep or awake
            if (str)
                held = settle(held, ((en_bias ? mirror_current : 0.0) - replica(held)) / c_hold * step);
            else
                held = held + (en_bias ? leak_awake_current : leak_current) / c_hold * step;
            if (str_last && !str)
                held = held + injection_charge / c_hold;

            // buffer state at EN's rise
            awake = buf_en ? awake + STEP_NS : 0.0;
            if (en && !en_last)
                woken = awake < AWAKE_TIME_CONSTANTS * line_time_constant_ns;

            // line: the share brings it to the precharge level, it moves on to its excursion, and settles from there once the buffer takes over
            enabled = $realtime - en_rise;
            target = held + follower_offset + (woken ? wake_offset : 0.0);
            if (!en)
                line = 0.0;
            else if (enabled < precharge_ns)
                line = precharge_v * enabled / precharge_ns;
            else if (enabled < excursion_ns)
                line = precharge_v + (target + excursion - precharge_v) * (enabled - precharge_ns) / (excursion_ns - precharge_ns);
            else if (enabled < recovery_ns)
                line = target + excursion;
            else
                line = target + excursion * $exp((recovery_ns - enabled) / line_time_constant_ns);

            // load tail: the channel lags the gate, and the charge that fills it flows through the source
            gate = line + (gate - line) * $exp(-step / tail_lag);
            tail_current = en ? tail(gate) + tail_charge * (line - gate) / tail_lag : 0.0;
            held_voltage = held;
            en_last = en;
            str_last = str;
        end
    end

    // the store settles without overshoot, so a step never carries the node past the store voltage
    function automatic real settle(input real hold, input real change);
        if ((hold - store_voltage_v) * (hold + change - store_voltage_v) < 0.0)
            return store_voltage_v;
        return hold + change;
    endfunction

endmodule
