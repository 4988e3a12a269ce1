// alphashunt regulator model

`include "constants.vams"
`include "disciplines.vams"

module alphashunt(VIN, VOUT, VREF, IREF, GND);
    inout VIN, VOUT, VREF, IREF, GND;
    electrical VIN, VOUT, VREF, IREF, GND;
    electrical GATE, G, SENSE, SENSE_FILTERED, FB, OTA_LAG;

    // source M1 with cascode and degeneration
    parameter real i1_0 = 1.35e-3 from (0:inf);
    parameter real vsg1_0 = 1.25 from (0:inf);
    parameter real gm1_0 = 8e-3 from (0:inf);
    parameter real n1 = 2 from [1:inf);
    parameter real g1_0 = 15e-6 from [0:inf);
    parameter real q1 = 0.5 from [0:inf);
    parameter real cx = 0.6e-12 from [0:inf);
    parameter real cdec = 50e-12 from (0:inf);
    parameter real cp = 0.3e-12 from [0:inf);
    parameter real iq_vin = 12e-6 from [0:inf);
    parameter real cin = 50e-12 from [0:inf);

    // TA1
    parameter real gm_ta = 6e-6;
    parameter real ita_source = 1e-6 from (0:inf);
    parameter real ita_sink = 1e-6 from (0:inf);
    parameter real ro_ta = 1e9 from (0:inf);
    parameter real vos_ta = 0;
    parameter real rfilt = 300e3 from (0:inf);
    parameter real cfilt = 1.8e-12 from [0:inf);

    // shunt M2, sense replica and diodes
    parameter real i2_0 = 250e-6 from (0:inf);
    parameter real vsg2_0 = 1.0 from (0:inf);
    parameter real gm2_0 = 5e-3 from (0:inf);
    parameter real n2 = 2 from [1:inf);
    parameter real gds2 = 20e-6 from [0:inf);
    parameter real ratio = 25 from (0:inf);
    parameter real iref_0 = 10e-6 from (0:inf);
    parameter real vref_0 = 0.5;
    parameter real gmd = 180e-6 from (0:inf);
    parameter real cg = 10e-12 from (0:inf);
    parameter real cgs2 = 1.5e-12 from [0:inf);

    // gate clamp
    parameter real iclamp = 50e-6 from (0:inf);
    parameter real gclamp = 1e-3 from [0:inf);

    // voltage-loop OTA
    parameter real gm_ota = 120e-6 from [0:inf);
    parameter real ro_ota = 10e6 from (0:inf);
    parameter real fp_ota = 80e6 from (0:inf);
    parameter real iota_max = 10e-6 from (0:inf);
    parameter real vos_ota = 0;
    parameter real iq_ota = 60e-6 from [0:inf);

    // divider and rail
    parameter real rdiv = 300e3 from (0:inf);
    parameter real beta = 0.5 from (0:1];
    parameter real cout = 100e-12 from [0:inf);
    parameter real vsmooth = 0.01 from (0:inf);

    // Written as max plus a decaying log so that exp never overflows
    analog function real softplus;
        input x, width;
        real x, width;
        begin
            softplus = width * (max(x / width, 0) + ln(1 + exp(-abs(x / width))));
        end
    endfunction

    // Continue exp as a straight line above 80 to avoid overflow during Newton steps
    analog function real safe_exp;
        input x;
        real x;
        begin
            safe_exp = exp(min(x, 80)) * (1 + max(x - 80, 0));
        end
    endfunction

    // Current i0 at vsg0 with slope gm0; the 1 fV floor keeps pow away from zero
    analog function real power_law;
        input vsg, i0, vsg0, gm0, n, width;
        real vsg, i0, vsg0, gm0, n, width;
        real overdrive;
        begin
            overdrive = n * i0 / gm0;
            power_law = i0 * pow((softplus(vsg - (vsg0 - overdrive), width) + 1e-15) / overdrive, n);
        end
    endfunction

    real i1, g1, e_ta, ita, i2, gm2_clamp, x_clamp, e_ota, iota;

    analog begin
        // source
        i1 = power_law(V(VIN, GATE), i1_0, vsg1_0, gm1_0, n1, vsmooth);
        g1 = g1_0 * pow(i1 / i1_0, q1);
        I(VIN, VOUT) <+ i1 + g1 * V(VIN, VOUT) + cx * ddt(V(VIN, VOUT));
        I(GATE, VIN) <+ cdec * ddt(V(GATE, VIN));
        I(GATE, GND) <+ cp * ddt(V(GATE, GND));
        I(VIN, GND) <+ iq_vin + cin * ddt(V(VIN, GND));

        // TA1, a logistic with limits ita_source and ita_sink and slope gm_ta at zero error
        e_ta = V(SENSE_FILTERED, IREF) - vos_ta;
        ita = (ita_source + ita_sink) * 0.5 * (1 + tanh(0.5 * (gm_ta * e_ta * (ita_source + ita_sink)
              / (ita_source * ita_sink) - ln(ita_source / ita_sink)))) - ita_sink;
        I(GND, GATE) <+ ita;
        I(GATE, VIN) <+ V(GATE, VIN) / ro_ta;

        // TA1 input filter
        I(SENSE, SENSE_FILTERED) <+ V(SENSE, SENSE_FILTERED) / rfilt;
        I(SENSE_FILTERED, GND) <+ cfilt * ddt(V(SENSE_FILTERED, GND));

        // shunt and sense
        i2 = power_law(V(VOUT, G), i2_0, vsg2_0, gm2_0, n2, vsmooth);
        I(VOUT, GND) <+ i2 + gds2 * V(VOUT, GND);
        I(VOUT, SENSE) <+ i2 / ratio;
        I(SENSE, GND) <+ iref_0 * safe_exp(V(SENSE, GND) * gmd / iref_0 - vref_0 * gmd / iref_0);
        I(IREF, GND) <+ iref_0 * safe_exp(V(IREF, GND) * gmd / iref_0 - vref_0 * gmd / iref_0);
        I(G, GND) <+ cg * ddt(V(G, GND));
        I(G, VOUT) <+ cgs2 * ddt(V(G, VOUT));

        // clamp
        // Compare currents, not gate voltages: the shortfall is referred to the gate through
        // gm2 at iclamp, which leaves the pull-down off to a few nA at the 250 uA point.
        gm2_clamp = gm2_0 * pow(iclamp / i2_0, 1 - 1 / n2);
        x_clamp = (iclamp - i2) / gm2_clamp;
        I(G, GND) <+ gclamp * softplus(x_clamp, vsmooth);

        // OTA, with its lag as a unit conductance and capacitance on OTA_LAG
        e_ota = V(VREF, GND) - V(FB, GND) - vos_ota;
        I(OTA_LAG, GND) <+ V(OTA_LAG, GND) - e_ota + ddt(V(OTA_LAG, GND)) / (2 * `M_PI * fp_ota);
        iota = iota_max * tanh(gm_ota * V(OTA_LAG, GND) / iota_max);
        I(GND, G) <+ iota;
        I(G, GND) <+ V(G, GND) / ro_ota;
        I(VOUT, GND) <+ iq_ota;

        // divider
        V(FB, GND) <+ beta * V(VOUT, GND);
        I(VOUT, GND) <+ V(VOUT, GND) / rdiv;

        // rail
        I(VOUT, GND) <+ cout * ddt(V(VOUT, GND));
    end
endmodule
