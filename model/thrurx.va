`include "disciplines.vams"
`include "constants.vams"

module thrurx_model(pd_in, acq, out_p, out_n, vss);
    inout pd_in, acq, out_p, out_n, vss;
    electrical pd_in, acq, out_p, out_n, vss;
    electrical tia, tia_rate, stage1, stage2, la, buffer, correction;

    // tia
    parameter real zt_dbohm = 65 from (0:inf);
    parameter real tia_natural_hz = 1e9 from (0:inf);
    parameter real tia_damping = 0.7 from (0:inf);

    // limiting amplifier: stage 1 and stage 2 carry the banks, stage 3 limits
    parameter real la_pole1_hz = 2e9 from (0:inf);
    parameter real la_pole2_hz = 1.2e9 from (0:inf);
    parameter real la_gain = 45 from (0:inf);
    parameter real la_swing_v = 1.5 from (0:inf);
    parameter real la_pole3_hz = 1e9 from (0:inf);

    // output buffer
    parameter real buf_gain = 1.5 from (0:inf);
    parameter real buf_swing_v = 0.6 from (0:inf);
    parameter real buf_pole_hz = 4e9 from (0:inf);
    parameter real cm_v = 1.0;

    // offset loop: unity-gain frequency in acquisition and after release
    parameter real hp_acq_hz = 30e6 from (0:inf);
    parameter real hp_release_hz = 40e3 from (0:inf);
    parameter real acq_threshold_v = 0.6 from (0:inf);

    // the input is a 1 ohm sense resistor, a virtual ground for the bench's current source
    real rsense = 1.0;
    real acq_width = 0.02;

    real zt, natural, iin, limit, buffer_limit, acquiring, crossing;

    analog begin
        zt = pow(10, zt_dbohm / 20);
        natural = 2 * `M_PI * tia_natural_hz;

        iin = V(pd_in, vss) / rsense;
        I(pd_in, vss) <+ iin;

        // tia: v + 2 z v' / w0 + v'' / w0^2 = zt (iin - icorr), the correction held as zt icorr
        I(tia_rate) <+ V(tia_rate) - ddt(V(tia)) / natural;
        I(tia) <+ V(tia) + 2 * tia_damping * V(tia_rate) + ddt(V(tia_rate)) / natural
                 - (zt * iin - V(correction));

        // band limits of stages 1 and 2
        I(stage1) <+ V(stage1) - V(tia) + ddt(V(stage1)) / (2 * `M_PI * la_pole1_hz);
        I(stage2) <+ V(stage2) - V(stage1) + ddt(V(stage2)) / (2 * `M_PI * la_pole2_hz);

        // limiting, then the stage 3 pole
        limit = la_swing_v / 2;
        I(la) <+ V(la) - limit * tanh(la_gain * V(stage2) / limit)
                 + ddt(V(la)) / (2 * `M_PI * la_pole3_hz);

        // buffer
        buffer_limit = buf_swing_v / 2;
        I(buffer) <+ V(buffer) - buffer_limit * tanh(buf_gain * V(la) / buffer_limit)
                     + ddt(V(buffer)) / (2 * `M_PI * buf_pole_hz);
        V(out_p, vss) <+ cm_v + V(buffer) / 2;
        V(out_n, vss) <+ cm_v - V(buffer) / 2;

        // offset loop: the integrator sums the stage-2 output, so its loop gain is 2 pi f / s
        acquiring = 0.5 * (1 + tanh((V(acq, vss) - acq_threshold_v) / acq_width));
        crossing = hp_release_hz + (hp_acq_hz - hp_release_hz) * acquiring;
        I(correction) <+ ddt(V(correction)) - 2 * `M_PI * crossing * V(stage2);
    end
endmodule
