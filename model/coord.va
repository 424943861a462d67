// Coord behavioural model
`include "constants.vams"
`include "disciplines.vams"

module coord(vdd, vss, rfin, range, vref, agnd, dcout);
    inout vdd, vss, rfin, range, vref, agnd, dcout;
    electrical vdd, vss, rfin, range, vref, agnd, dcout;
    electrical coupled, power1, power, slope1, slope, a;

    // input capacitance at 2.4 GHz
    parameter real cin_low = 50e-15 from [0:inf);
    parameter real cin_high = 75e-15 from [0:inf);

    // divider ratio, gate over RFIN, at 2.0, 2.4 and 2.8 GHz
    parameter real ratio_low_2g0 = 0.6 from (0:1];
    parameter real ratio_low_2g4 = 0.6 from (0:1];
    parameter real ratio_low_2g8 = 0.6 from (0:1];
    parameter real ratio_high_2g0 = 0.3 from (0:1];
    parameter real ratio_high_2g4 = 0.3 from (0:1];
    parameter real ratio_high_2g8 = 0.3 from (0:1];

    // transconductance into Y, its compression and the expansion of the share that reaches X
    parameter real gm_2g0 = 1.3e-3 from (0:inf);
    parameter real gm_2g4 = 1.3e-3 from (0:inf);
    parameter real gm_2g8 = 1.3e-3 from (0:inf);
    parameter real vknee = 1.0 from (0:inf);
    parameter real vexpand = 1e6 from (0:inf);

    // share of the current into Y that reaches X
    parameter real delivered_2g0 = 0.5 from (0:1];
    parameter real delivered_2g4 = 0.5 from (0:1];
    parameter real delivered_2g8 = 0.5 from (0:1];

    // rectifier efficiency against the peak current into X at 2.4 GHz, fitted between two currents
    parameter real efficiency_c0 = -5.3;
    parameter real efficiency_c1 = 1.0;
    parameter real efficiency_c2 = 0;
    parameter real efficiency_low = 5e-6 from (0:inf);
    parameter real efficiency_high = 80e-6 from (0:inf);

    // current scale that the wider dead zone at a band edge amounts to
    parameter real scale_2g0 = 1 from (0:inf);
    parameter real scale_2g8 = 1 from (0:inf);

    // mirrors, pedestal and output filter
    parameter real mirror = 4 from (0:inf);
    parameter real izero = 2.5e-6 from [0:inf);
    parameter real r3 = 58.5e3 from (0:inf);
    parameter real r4 = 5e3 from (0:inf);
    parameter real ca = 0 from [0:inf);
    parameter real c3 = 50e-15 from [0:inf);

    // analog ground
    parameter real agnd_offset = 0;
    parameter real ragnd = 10 from (0:inf);

    // supply current at zero and at full-scale input
    parameter real idd_zero = 340e-6 from [0:inf);
    parameter real idd_full = 350e-6 from [0:inf);
    parameter real full_scale = 0.2 from (0:inf);

    // envelope detection
    parameter real fcarrier = 2.4e9 from (0:inf);
    parameter real tcouple = 20e-9 from (0:inf);
    parameter real tenvelope = 1e-9 from (0:inf);

    real high, carrier, swing, frequency, band, ratio, gate, isignal, ix, scale;
    real irect, ifull, ia, idd, gate_full;

    // quadratic through the values at 2.0, 2.4 and 2.8 GHz, band from -1 to 1
    analog function real across;
        input u, at2g0, at2g4, at2g8;
        real u, at2g0, at2g4, at2g8;
        across = at2g4 + 0.5 * u * (at2g8 - at2g0) + 0.5 * u * u * (at2g8 - 2 * at2g4 + at2g0);
    endfunction

    // rectified mean current for a peak current into X
    analog function real rectified;
        input current, c0, c1, c2, low, high;
        real current, c0, c1, c2, low, high;
        real u, held, q;
        begin
            // log-quadratic efficiency, carried on its end slopes outside the fitted currents
            u = ln(max(current, 1e-15) / 1e-6);
            held = min(max(u, ln(low / 1e-6)), ln(high / 1e-6));
            q = c0 + c1 * held + c2 * held * held + (c1 + 2 * c2 * held) * (u - held);
            rectified = 2 / `M_PI * current / sqrt(1 + exp(-2 * q));
        end
    endfunction

    analog begin
        high = V(range, vss) > 0.5 * V(vdd, vss) ? 1 : 0;

        // input capacitance of the selected range
        I(rfin, vss) <+ ddt((high ? cin_high : cin_low) * V(rfin, vss));

        // carrier without its DC
        I(coupled) <+ ddt(tcouple * V(coupled)) + V(coupled) - V(rfin, vss);
        carrier = V(rfin, vss) - V(coupled);

        // mean square of the carrier and of its scaled slope
        I(power1) <+ ddt(tenvelope * V(power1)) + V(power1) - carrier * carrier;
        I(power) <+ ddt(tenvelope * V(power)) + V(power) - V(power1);
        I(slope1) <+ ddt(tenvelope * V(slope1)) + V(slope1)
            - pow(ddt(carrier) / (2 * `M_PI * fcarrier), 2);
        I(slope) <+ ddt(tenvelope * V(slope)) + V(slope) - V(slope1);

        // peak amplitude and frequency of the carrier
        // The floor keeps both roots smooth at zero input, where it stands for 1 uV.
        swing = sqrt(2 * max(V(power), 0) + 1e-12);
        frequency = fcarrier * sqrt((max(V(slope), 0) + 1e-12) / (max(V(power), 0) + 1e-12));
        band = (min(max(frequency, 2.0e9), 2.8e9) - 2.4e9) / 0.4e9;

        // divider and transconductor
        ratio = high ? across(band, ratio_high_2g0, ratio_high_2g4, ratio_high_2g8)
                     : across(band, ratio_low_2g0, ratio_low_2g4, ratio_low_2g8);
        gate = ratio * swing;
        isignal = across(band, gm_2g0, gm_2g4, gm_2g8) * gate * (1 + gate / vexpand) / sqrt(1 + pow(gate / vknee, 2));

        // rectifier at X, mirrored down into A
        ix = across(band, delivered_2g0, delivered_2g4, delivered_2g8) * isignal;
        scale = across(band, scale_2g0, 1, scale_2g8);
        irect = rectified(scale * ix, efficiency_c0, efficiency_c1, efficiency_c2, efficiency_low, efficiency_high)
            / scale;
        ia = izero + irect / mirror;
        I(vdd, a) <+ ia;

        // I-to-V resistor and output low-pass
        I(a, agnd) <+ V(a, agnd) / r3;
        I(a, vss) <+ ddt(ca * V(a, vss));
        I(a, dcout) <+ V(a, dcout) / r4;
        I(dcout, agnd) <+ ddt(c3 * V(dcout, agnd));

        // analog ground follows VREF
        I(agnd, vss) <+ (V(agnd, vss) - V(vref, vss) - agnd_offset) / ragnd;

        // supply rises with the rectified current from zero to full scale
        gate_full = ratio_low_2g4 * full_scale;
        ifull = rectified(delivered_2g4 * gm_2g4 * gate_full * (1 + gate_full / vexpand) / sqrt(1 + pow(gate_full / vknee, 2)),
            efficiency_c0, efficiency_c1, efficiency_c2, efficiency_low, efficiency_high);
        idd = idd_zero + (idd_full - idd_zero) * irect / ifull;
        I(vdd, vss) <+ idd - ia;
    end
endmodule
