// MACSEL macromodel

`include "disciplines.vams"
`include "constants.vams"

module macsel(vin, vss, vout, vsns, vref, imon);
    inout vin, vss, vout, vsns, vref, imon;
    electrical vin, vss, vout, vsns, vref, imon;
    electrical vfb, n1, nz, gate, ds, dip, amplifier;

    // divider
    parameter real r_top = 40e3 from (0:inf);
    parameter real r_bottom = 40e3 from (0:inf);

    // error amplifier
    parameter real gm = 8e-6 from (0:inf);
    parameter real r_out = 1e9 from (0:inf);
    parameter real offset = 0;
    parameter real i_up = 0.5e-6 from (0:inf);
    parameter real i_down = 0.5e-6 from (0:inf);
    parameter real r_z = 36e3 from (0:inf);
    parameter real c_z = 36e-12 from (0:inf);
    parameter real c_n1 = 0.15e-12 from (0:inf);
    parameter real tau_ea = 5e-9 from (0:inf);

    // gate driver and its copy for the release sink
    parameter real driver_is = 1e-6 from (0:inf);
    parameter real driver_vth = 0.5;
    parameter real driver_n = 1.3 from (0:inf);
    parameter real driver_lambda = 0 from [0:inf);
    parameter real r_d = 1e3 from (0:inf);
    parameter real copy_ratio = 0.1 from [0:inf);

    // gate diode
    parameter real diode_is = 1e-6 from (0:inf);
    parameter real diode_vth = 0.5;
    parameter real diode_n = 1.3 from (0:inf);

    // pass array
    parameter real pass_is = 1e-4 from (0:inf);
    parameter real pass_vth = 0.5;
    parameter real pass_n = 1.3 from (0:inf);
    parameter real pass_theta = 0 from [0:inf);
    parameter real pass_lambda = 0 from [0:inf);

    // capacitances at GATE and VOUT
    parameter real c_gate = 3e-12 from [0:inf);
    parameter real c_gate_rise = 3e-12 from [0:inf);
    parameter real c_gate_vsg = 0.6;
    parameter real c_gate_width = 0.05 from (0:inf);
    parameter real c_gd = 0.5e-12 from [0:inf);
    parameter real c_sd = 0.5e-12 from [0:inf);
    parameter real c_out = 200e-12 from [0:inf);

    // dip path
    parameter real dip_slope = 1e-3 from [0:inf);
    parameter real dip_zone = 0.02;
    parameter real dip_knee = 0.02 from (0:inf);
    parameter real dip_max = 100e-6 from (0:inf);
    parameter real dip_sharpness = 2 from (0:inf);
    parameter real dip_lambda = 0;
    parameter real dip_gate = 1;
    parameter real dip_tau = 10e-9 from (0:inf);
    parameter real dip_feed = 0.2 from [0:inf);

    // release path
    parameter real release_slope = 0.5e-3 from [0:inf);
    parameter real release_zone = 0.02;
    parameter real release_knee = 0.02 from (0:inf);
    parameter real release_max = 100e-6 from (0:inf);
    parameter real release_sharpness = 2 from (0:inf);
    parameter real release_feed = 0.2 from [0:inf);

    // release sink
    parameter real sink_slope = 1e-2 from [0:inf);
    parameter real sink_zone = 0.02;
    parameter real sink_knee = 0.01 from (0:inf);
    parameter real sink_ratio = 40 from [0:inf);
    parameter real sink_sharpness = 2 from (0:inf);

    // monitor
    parameter real monitor_ratio = 0.004 from [0:inf);

    real vt, error, drive, i_ea, i_forward, i_driver, i_diode, i_pass, vsg, vsd, vp;
    real ramp, i_dip, i_release, i_sink, cap, q_gate;

    // smooth max(x, 0) with unit knee
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // EKV interpolation of forward or reverse current
    analog function real ekv;
        input u, vt;
        real u, vt;
        begin
            ekv = pow(softplus(u / (2 * vt)), 2);
        end
    endfunction

    // bounded current past a dead zone, rising quadratically over the knee
    analog function real bounded;
        input x, slope, zone, knee, limit, sharpness;
        real x, slope, zone, knee, limit, sharpness, linear;
        begin
            if (x <= zone)
                linear = 0;
            else if (x < zone + knee)
                linear = slope * (x - zone) * (x - zone) / (2 * knee);
            else
                linear = slope * (x - zone - knee / 2);
            bounded = linear / pow(1 + pow(linear / limit, sharpness), 1 / sharpness);
        end
    endfunction

    analog begin
        vt = $vt($temperature);

        // divider
        I(vsns, vfb) <+ V(vsns, vfb) / r_top;
        I(vfb, vss) <+ V(vfb, vss) / r_bottom;

        // error amplifier with slew limit, output swing and a lagging output in microamperes
        error = V(vfb, vss) - V(vref, vss) - offset;
        drive = -gm * error;
        if (drive > 0)
            i_ea = i_up * tanh(drive / i_up);
        else
            i_ea = i_down * tanh(drive / i_down);
        I(amplifier) <+ 1e-6 * (V(amplifier) - 1e6 * i_ea);
        I(amplifier) <+ 1e-6 * tau_ea * ddt(V(amplifier));
        I(n1, vss) <+ -1e-6 * V(amplifier) + V(n1, vss) / r_out;
        I(n1, vss) <+ 1e-3 * 0.01 * (softplus((V(n1, vss) - V(vin, vss)) / 0.01) - softplus(-V(n1, vss) / 0.01));
        I(n1, vss) <+ c_n1 * ddt(V(n1, vss));

        // compensation
        I(n1, nz) <+ V(n1, nz) / r_z;
        I(nz, vss) <+ c_z * ddt(V(nz, vss));

        // gate driver
        vp = (V(n1, vss) - driver_vth) / driver_n;
        i_forward = driver_is * ekv(vp - V(ds, vss), vt);
        i_driver = (i_forward - driver_is * ekv(vp - V(gate, vss), vt))
            * (1 + driver_lambda * vt * softplus(V(gate, ds) / vt));
        I(gate, ds) <+ i_driver;
        I(ds, vss) <+ V(ds, vss) / r_d;

        // gate diode
        vsg = V(vin, gate);
        vp = (vsg - diode_vth) / diode_n;
        i_diode = diode_is * (ekv(vp, vt) - ekv(vp - vsg, vt));
        I(vin, gate) <+ i_diode;

        // pass array
        vsd = V(vin, vout);
        vp = (vsg - pass_vth) / pass_n;
        i_pass = pass_is * (ekv(vp, vt) - ekv(vp - vsd, vt)) * (1 + pass_lambda * vt * softplus(vsd / vt))
            / (1 + pass_theta * softplus(vp / vt) * vt);
        I(vin, vout) <+ i_pass;

        // gate, drain and output capacitances
        q_gate = c_gate * vsg + c_gate_rise * c_gate_width * softplus((vsg - c_gate_vsg) / c_gate_width);
        I(vin, gate) <+ ddt(q_gate);
        I(gate, vout) <+ c_gd * ddt(V(gate, vout));
        I(vin, vout) <+ c_sd * ddt(vsd);
        I(vout, vss) <+ c_out * ddt(V(vout, vss));

        // dip path, lagging through an auxiliary node in microamperes
        ramp = bounded(-error - offset, dip_slope, dip_zone, dip_knee, dip_max, dip_sharpness)
            * exp(dip_lambda * (V(gate, vss) - dip_gate));
        I(dip) <+ 1e-6 * (V(dip) - 1e6 * ramp);
        I(dip) <+ 1e-6 * dip_tau * ddt(V(dip));
        i_dip = 1e-6 * V(dip);
        I(gate, vss) <+ i_dip;
        I(vin, nz) <+ dip_feed * i_dip;

        // release path
        i_release = bounded(error + offset, release_slope, release_zone, release_knee, release_max, release_sharpness);
        I(vin, gate) <+ i_release;
        I(nz, vss) <+ release_feed * i_release;

        // release sink, capped by the copy of the driver's saturated current
        ramp = bounded(error + offset, sink_slope, sink_zone, sink_knee, 1, sink_sharpness);
        cap = sink_ratio * copy_ratio * i_forward + 1e-15;
        i_sink = ramp / pow(1 + pow(ramp / cap, sink_sharpness), 1 / sink_sharpness);
        I(vout, vss) <+ i_sink;

        // monitor
        I(vin, imon) <+ monitor_ratio * i_pass;
    end
endmodule
