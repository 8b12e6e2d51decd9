// MACSEL macromodel

`include "disciplines.vams"
`include "constants.vams"

module macsel(vin, vss, vout, vsns, vref, imon);
    inout vin, vss, vout, vsns, vref, imon;
    electrical vin, vss, vout, vsns, vref, imon;
    electrical vfb, n1, nz, gate, ds, amplifier;
    electrical lead_dip, input_dip, output_dip, lead_release, input_release, output_release;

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
    parameter real supply = 0;
    parameter real vin_nominal = 2.5;
    parameter real c_n1_vin = 0 from [0:inf);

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
    parameter real pass_drain = 1 from (0:inf);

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
    parameter real dip_lambda = 0;
    parameter real dip_lead = 5e-12 from [0:inf);
    parameter real dip_lead_tau = 5e-9 from (0:inf);
    parameter real dip_charge = 0.1e-12 from (0:inf);
    parameter real dip_onset = 0.05 from (0:inf);
    parameter real dip_tau = 3e-9 from (0:inf);
    parameter real dip_feed = 2 from [0:inf);

    // release path
    parameter real release_slope = 0.5e-3 from [0:inf);
    parameter real release_zone = 0.02;
    parameter real release_knee = 0.02 from (0:inf);
    parameter real release_max = 100e-6 from (0:inf);
    parameter real release_lambda = 0;
    parameter real release_lead = 3e-12 from [0:inf);
    parameter real release_lead_tau = 5e-9 from (0:inf);
    parameter real release_charge = 0.1e-12 from (0:inf);
    parameter real release_onset = 0.05 from (0:inf);
    parameter real release_tau = 3e-9 from (0:inf);
    parameter real release_feed = 0.5 from [0:inf);

    // GATE voltage at which the path slopes are fitted
    parameter real path_gate = 1;

    // release sink
    parameter real sink_slope = 1e-2 from [0:inf);
    parameter real sink_zone = 0.02;
    parameter real sink_knee = 0.01 from (0:inf);
    parameter real sink_ratio = 40 from [0:inf);
    parameter real sink_sharpness = 2 from (0:inf);

    // monitor
    parameter real monitor_ratio = 0.004 from [0:inf);

    real vt, error, drive, i_ea, i_forward, i_driver, i_diode, i_pass, vsg, vsd, vp;
    real x, target, deficit, gate_factor, ramp, i_dip, i_release, i_sink, cap, q_gate;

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

    // logistic step, written so that neither branch overflows
    analog function real logistic;
        input x;
        real x;
        begin
            if (x > 0)
                logistic = 1 / (1 + exp(-x));
            else
                logistic = exp(x) / (1 + exp(x));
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

        // error amplifier with its offset, supply coupling, slew limit, output swing and a
        // lagging output in microamperes
        error = V(vfb, vss) - V(vref, vss) - offset + supply * (V(vin, vss) - vin_nominal);
        drive = -gm * error;
        if (drive > 0)
            i_ea = i_up * tanh(drive / i_up);
        else
            i_ea = i_down * tanh(drive / i_down);
        I(amplifier) <+ 1e-6 * (V(amplifier) - 1e6 * i_ea);
        I(amplifier) <+ 1e-6 * tau_ea * ddt(V(amplifier));
        I(n1, vss) <+ -1e-6 * V(amplifier) + V(n1, vss) / r_out;
        // N1 is held between the rails by 1 mS with a 10 mV knee, stiff against the
        // microamperes of the amplifier, as its output devices do
        I(n1, vss) <+ 1e-3 * 0.01 * (softplus((V(n1, vss) - V(vin, vss)) / 0.01) - softplus(-V(n1, vss) / 0.01));
        I(n1, vss) <+ c_n1 * ddt(V(n1, vss));
        I(vin, n1) <+ c_n1_vin * ddt(V(vin, n1));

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
        i_pass = pass_is * (ekv(vp, vt) - ekv(vp - pass_drain * vsd, vt)) * (1 + pass_lambda * vt * softplus(vsd / vt))
            / (1 + pass_theta * softplus(vp / vt) * vt);
        I(vin, vout) <+ i_pass;

        // gate, drain and output capacitances
        q_gate = c_gate * vsg + c_gate_rise * c_gate_width * softplus((vsg - c_gate_vsg) / c_gate_width);
        I(vin, gate) <+ ddt(q_gate);
        I(gate, vout) <+ c_gd * ddt(V(gate, vout));
        I(vin, vout) <+ c_sd * ddt(vsd);
        I(vout, vss) <+ c_out * ddt(V(vout, vss));

        // dip path
        // The lead is C_L dV(VSNS)/dt through the input's pole, in microamperes at GATE,
        // and adds to the error as the voltage that would give the same current.
        I(lead_dip) <+ 1e-6 * V(lead_dip) + dip_lead * ddt(V(vsns, vss));
        I(lead_dip) <+ 1e-6 * dip_lead_tau * ddt(V(lead_dip));
        x = V(vref, vfb) + 1e-6 * V(lead_dip) / dip_slope;
        target = bounded(x, dip_slope, dip_zone, dip_knee, dip_max, 2);
        deficit = bounded(dip_zone - x, dip_slope, 0, dip_knee, dip_slope * (dip_zone + dip_knee), 2);

        // dip onset
        // The input rests low, and the surplus past the dead zone must charge it halfway
        // before the path conducts; inside the dead zone the deficit discharges it. 1 pA
        // keeps the node defined where both are zero.
        I(input_dip) <+ dip_charge * ddt(V(input_dip)) - target * (1 - V(input_dip)) + deficit * V(input_dip);
        I(input_dip) <+ 1e-12 * V(input_dip);

        // dip output, lagging in microamperes
        // Each path's current closes with its output device's drain voltage, so that a path
        // never drives GATE or NZ past a rail while VIN ramps.
        ramp = target * logistic((V(input_dip) - 0.5) / dip_onset) / logistic(0.5 / dip_onset);
        I(output_dip) <+ 1e-6 * (V(output_dip) - 1e6 * ramp);
        I(output_dip) <+ 1e-6 * dip_tau * ddt(V(output_dip));
        gate_factor = exp(dip_lambda * (V(gate, vss) - path_gate));
        i_dip = 1e-6 * V(output_dip);
        I(gate, vss) <+ i_dip * gate_factor * (1 - exp(-softplus(V(gate, vss) / vt)));
        I(vin, nz) <+ dip_feed * i_dip * (1 - exp(-softplus(V(vin, nz) / vt)));

        // release path
        I(lead_release) <+ 1e-6 * V(lead_release) - release_lead * ddt(V(vsns, vss));
        I(lead_release) <+ 1e-6 * release_lead_tau * ddt(V(lead_release));
        x = V(vfb, vref) + 1e-6 * V(lead_release) / release_slope;
        target = bounded(x, release_slope, release_zone, release_knee, release_max, 2);
        deficit = bounded(release_zone - x, release_slope, 0, release_knee, release_slope * (release_zone + release_knee), 2);

        // release onset
        I(input_release) <+ release_charge * ddt(V(input_release)) - target * (1 - V(input_release))
            + deficit * V(input_release);
        I(input_release) <+ 1e-12 * V(input_release);

        // release output
        ramp = target * logistic((V(input_release) - 0.5) / release_onset) / logistic(0.5 / release_onset);
        I(output_release) <+ 1e-6 * (V(output_release) - 1e6 * ramp);
        I(output_release) <+ 1e-6 * release_tau * ddt(V(output_release));
        gate_factor = exp(release_lambda * (V(gate, vss) - path_gate));
        i_release = 1e-6 * V(output_release);
        I(vin, gate) <+ i_release * gate_factor * (1 - exp(-softplus(V(vin, gate) / vt)));
        I(nz, vss) <+ release_feed * i_release * (1 - exp(-softplus(V(nz, vss) / vt)));

        // release sink, capped by the copy of the driver's saturated current
        ramp = bounded(V(vfb, vref), sink_slope, sink_zone, sink_knee, 1, sink_sharpness);
        cap = sink_ratio * copy_ratio * i_forward + 1e-15;
        i_sink = ramp / pow(1 + pow(ramp / cap, sink_sharpness), 1 / sink_sharpness);
        I(vout, vss) <+ i_sink * (1 - exp(-softplus(V(vout, vss) / vt)));

        // monitor
        I(vin, imon) <+ monitor_ratio * i_pass;
    end
endmodule
