// S&H real-number model

`timescale 1ns / 1ps

module sh_model (
    input  logic mode,
    input  logic sel,
    input  real  held,
    input  real  bus_in,
    output real  bus_out
);

    localparam real STEP_NS = 0.05;
    localparam real PI = 3.141592653589793;

    // fitted parameters
    real c_out_pf;
    real c_bus_pf;
    real slew_high_rise_v_per_us;
    real slew_high_fall_v_per_us;
    real slew_hold_v_per_us;
    real ugf_high_mhz;
    real pm_high_deg;
    real ugf_hold_mhz;
    real pm_hold_deg;
    real offset_high_mv;
    real overshoot_high_rise_mv;
    real overshoot_high_fall_mv;
    real mode_ns;

    real mode_rise_ns = 0.0;
    real v = 0.0;
    real dvdt = 0.0;

    // read the parameter file
    // Every name must appear once with a number, because a model that kept a
    // default would agree with nothing that was simulated.
    initial begin : read_params
        string path;
        string line;
        string name;
        real value;
        int file;
        int line_number;
        int index;
        bit [12:0] seen;

        if (!$value$plusargs("sh_params=%s", path))
            $fatal(1, "sh_model: no parameter file, give +sh_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sh_model: cannot open %s", path);

        seen = '0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() <= 1 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "sh_model: %s line %0d is not a name and a number", path, line_number);
            if (name == "c_out_pf") begin index = 0; c_out_pf = value; end
            else if (name == "c_bus_pf") begin index = 1; c_bus_pf = value; end
            else if (name == "slew_high_rise_v_per_us") begin index = 2; slew_high_rise_v_per_us = value; end
            else if (name == "slew_high_fall_v_per_us") begin index = 3; slew_high_fall_v_per_us = value; end
            else if (name == "slew_hold_v_per_us") begin index = 4; slew_hold_v_per_us = value; end
            else if (name == "ugf_high_mhz") begin index = 5; ugf_high_mhz = value; end
            else if (name == "pm_high_deg") begin index = 6; pm_high_deg = value; end
            else if (name == "ugf_hold_mhz") begin index = 7; ugf_hold_mhz = value; end
            else if (name == "pm_hold_deg") begin index = 8; pm_hold_deg = value; end
            else if (name == "offset_high_mv") begin index = 9; offset_high_mv = value; end
            else if (name == "overshoot_high_rise_mv") begin index = 10; overshoot_high_rise_mv = value; end
            else if (name == "overshoot_high_fall_mv") begin index = 11; overshoot_high_fall_mv = value; end
            else if (name == "mode_ns") begin index = 12; mode_ns = value; end
            else $fatal(1, "sh_model: %s line %0d names no parameter of the model: %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "sh_model: %s gives %s twice", path, name);
            seen[index] = 1'b1;
        end
        $fclose(file);

        if (seen != '1)
            $fatal(1, "sh_model: %s lacks parameters (found mask %b)", path, seen);
        if (!(c_out_pf > 0.0 && c_bus_pf > 0.0 && slew_high_rise_v_per_us > 0.0 && slew_high_fall_v_per_us > 0.0
              && slew_hold_v_per_us > 0.0 && ugf_high_mhz > 0.0 && ugf_hold_mhz > 0.0 && mode_ns >= 0.0
              && overshoot_high_rise_mv >= 0.0 && overshoot_high_fall_mv >= 0.0))
            $fatal(1, "sh_model: %s holds a capacitance, slew, bandwidth, overshoot or time that is not positive", path);
        if (!(pm_high_deg > 0.0 && pm_high_deg < 90.0 && pm_hold_deg > 0.0 && pm_hold_deg < 90.0))
            $fatal(1, "sh_model: %s holds a phase margin outside 0 to 90 deg", path);
    end

    // time of the last MODE rise
    always @(posedge mode) mode_rise_ns = $realtime;

    // The op-amp counts as high-current only mode_ns after MODE rises, when
    // its bias has recovered. Until then it is judged as in hold mode.
    function automatic bit high_mode();
        return mode === 1'b1 && $realtime - mode_rise_ns >= mode_ns;
    endfunction

    // settled output of the op-amp
    function automatic real target();
        return high_mode() ? held + 1e-3 * offset_high_mv : held;
    endfunction

    // Closed loop of a one-pole op-amp with a second pole p2 = ugf tan(pm) in
    // unity feedback: w0^2 = ugf p2 and w0/Q = p2.
    function automatic real pole_two(real ugf_mhz, real pm_deg);
        return 2.0 * PI * 1e6 * ugf_mhz * $tan(PI / 180.0 * pm_deg);
    endfunction

    function automatic real natural(real ugf_mhz, real pm_deg);
        return $sqrt(2.0 * PI * 1e6 * ugf_mhz * pole_two(ugf_mhz, pm_deg));
    endfunction

    // drive the bus while the gate is closed
    always @(posedge sel) begin : drive
        real w0;
        real p2;
        real rise;
        real fall;
        real slew;
        real overshoot;
        real dt;
        real direction;
        bit recovering;
        bit high;
        real w0_high;
        real w0_hold;
        real p2_high;
        real p2_hold;

        // share charge between the settled output node and the bus
        v = (c_out_pf * target() + c_bus_pf * bus_in) / (c_out_pf + c_bus_pf);
        dvdt = 0.0;
        bus_out = v;
        dt = 1e-9 * STEP_NS;
        w0_high = natural(ugf_high_mhz, pm_high_deg);
        w0_hold = natural(ugf_hold_mhz, pm_hold_deg);
        p2_high = pole_two(ugf_high_mhz, pm_high_deg);
        p2_hold = pole_two(ugf_hold_mhz, pm_hold_deg);

        // In high-current mode the closure kicks the Miller node, so a step
        // that the loop would slew runs past its target until the node
        // recovers. A rising step turns the output transistor off and climbs
        // on the output stage's source current. A falling step turns it hard
        // on and falls faster, on a ramp that bends as the node returns and
        // that the model draws straight to the same peak.
        direction = target() >= v ? 1.0 : -1.0;
        slew = 1e6 * (direction > 0.0 ? slew_high_rise_v_per_us : slew_high_fall_v_per_us);
        overshoot = 1e-3 * (direction > 0.0 ? overshoot_high_rise_mv : overshoot_high_fall_mv);
        recovering = high_mode() && 2.0 * PI * 1e6 * ugf_high_mhz * direction * (target() - v) > slew;
        while (sel === 1'b1 && recovering) begin
            #(STEP_NS);
            v = v + dt * direction * slew;
            bus_out = v;
            if (direction * (v - target()) >= overshoot)
                recovering = 1'b0;
        end

        // integrate the two-pole loop with its slew limits, from rest
        // The damping term is taken implicitly, so a far second pole (phase
        // margin near 90 deg) stays stable at this step and gives one pole.
        while (sel === 1'b1) begin
            #(STEP_NS);
            high = high_mode();
            w0 = high ? w0_high : w0_hold;
            p2 = high ? p2_high : p2_hold;
            rise = 1e6 * (high ? slew_high_rise_v_per_us : slew_hold_v_per_us);
            fall = 1e6 * (high ? slew_high_fall_v_per_us : slew_hold_v_per_us);
            dvdt = (dvdt + dt * w0 * w0 * (target() - v)) / (1.0 + dt * p2);
            if (dvdt > rise) dvdt = rise;
            if (dvdt < -fall) dvdt = -fall;
            v = v + dt * dvdt;
            bus_out = v;
        end
    end

endmodule
