// Behavioural model of gailna, one parameter set for each band.
`include "disciplines.vams"
`include "constants.vams"

module gailna_va(rfin, rfout, pad, band, test, vdd, vss);
    inout rfin, rfout, pad, band, test, vdd, vss;
    electrical rfin, rfout, pad, band, test, vdd, vss;
    electrical gate_r, gate_l, gate_c, det_filter, det, det_rate;
    branch (rfout, vss) tank_l;

    // LOW BAND
    parameter real r_in_lo = 35 from (0:inf);
    parameter real l_in_lo = 10n from (0:inf);
    parameter real c_in_lo = 2.8p from (0:inf);
    parameter real gm_lo = 40m from (0:inf);
    parameter real vsat_lo = 0.2 from (0:inf);     // gm vsat tanh(v / vsat), IIP3 at 2 vsat on C_in
    parameter real r_out_lo = 100 from (0:inf);
    parameter real l_out_lo = 5n from (0:inf);
    parameter real c_out_lo = 5.6p from (0:inf);
    parameter real en_lo = 0.5n from [0:inf);      // input noise voltage, V per root hertz

    // HIGH BAND
    parameter real r_in_hi = 45 from (0:inf);
    parameter real l_in_hi = 5n from (0:inf);
    parameter real c_in_hi = 1.3p from (0:inf);
    parameter real gm_hi = 30m from (0:inf);
    parameter real vsat_hi = 0.2 from (0:inf);
    parameter real r_out_hi = 100 from (0:inf);
    parameter real l_out_hi = 2n from (0:inf);
    parameter real c_out_hi = 3.2p from (0:inf);
    parameter real en_hi = 0.5n from [0:inf);

    // DETECTOR AND PAD
    parameter real det_k = 0.2;                    // pedestal over vdd
    parameter real det_slope = 600 from [0:inf);   // V/W of power into 50 ohm at rfout
    parameter real det_tau = 160n from (0:inf);     // pole of the RF filter
    parameter real det_f0 = 1.8M from (0:inf);     // pair of the buffer loop
    parameter real det_zeta = 0.5 from (0:inf);
    parameter real r_pad = 1k from (0:inf);

    // Band and test decode with a 20 mV wide tanh, so the model stays continuous.
    real low, on;
    real r_in, l_in, c_in, gm, vsat, r_out, l_out, c_out, en;
    real target;

    analog begin
        low = 0.5 * (1 + tanh((V(band, vss) - 0.5 * V(vdd, vss)) / 20m));
        on = 0.5 * (1 + tanh((V(test, vss) - 0.5 * V(vdd, vss)) / 20m));

        r_in = low * r_in_lo + (1 - low) * r_in_hi;
        l_in = low * l_in_lo + (1 - low) * l_in_hi;
        c_in = low * c_in_lo + (1 - low) * c_in_hi;
        gm = low * gm_lo + (1 - low) * gm_hi;
        vsat = low * vsat_lo + (1 - low) * vsat_hi;
        r_out = low * r_out_lo + (1 - low) * r_out_hi;
        l_out = low * l_out_lo + (1 - low) * l_out_hi;
        c_out = low * c_out_lo + (1 - low) * c_out_hi;
        en = low * en_lo + (1 - low) * en_hi;

        // INPUT: series R, L, C to vss, with the input noise in series
        V(rfin, gate_r) <+ white_noise(en * en, "input");
        I(gate_r, gate_l) <+ V(gate_r, gate_l) / r_in;
        V(gate_l, gate_c) <+ ddt(l_in * I(gate_l, gate_c));
        I(gate_c, vss) <+ ddt(c_in * V(gate_c, vss));

        // TRANSCONDUCTANCE INTO THE OUTPUT TANK
        I(rfout, vss) <+ gm * vsat * tanh(V(gate_c, vss) / vsat);
        I(rfout, vss) <+ V(rfout, vss) / r_out + ddt(c_out * V(rfout, vss));
        V(tank_l) <+ ddt(l_out * I(tank_l));

        // DETECTOR: power into 50 ohm at rfout, settling through a pole and a second-order pair
        // The internal states carry volts as amperes through 1 ohm.
        target = det_k * V(vdd, vss) + det_slope * V(rfout, vss) * V(rfout, vss) / 50;
        I(det_filter, vss) <+ V(det_filter, vss) - target + ddt(det_tau * V(det_filter, vss));
        I(det, vss) <+ ddt(V(det, vss)) / (2 * `M_PI * det_f0) - V(det_rate, vss);
        I(det_rate, vss) <+ ddt(V(det_rate, vss)) / (2 * `M_PI * det_f0) + 2 * det_zeta * V(det_rate, vss)
            + V(det, vss) - V(det_filter, vss);
        I(pad, vss) <+ (V(pad, vss) - on * V(det, vss)) / r_pad;
    end
endmodule
