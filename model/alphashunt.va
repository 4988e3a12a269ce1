// alphashunt regulator model

`include "constants.vams"
`include "disciplines.vams"

module alphashunt(VIN, VOUT, VREF, IREF, GND);
    inout VIN, VOUT, VREF, IREF, GND;
    electrical VIN, VOUT, VREF, IREF, GND;
    electrical GATE, G, SENSE, SENSE_FILTERED, FB, OTA_LAG, LEAD;

    // source M1 with cascode and degeneration
    parameter real i1_0 = 1.35e-3 from (0:inf);
    parameter real vsg1_0 = 1.25 from (0:inf);
    parameter real gm1_0 = 8e-3 from (0:inf);
    parameter real n1 = 2 from [1:inf);
    parameter real vin_0 = 3.6 from (0:inf);
    parameter real vout_0 = 1.8 from (0:inf);
    parameter real g1_0 = 0.32e-6;
    parameter real q1 = 1.2 from [0:inf);
    parameter real cx = 0.98e-12 from [0:inf);
    parameter real g1_lead = 6.3e-6;
    parameter real f1_lead = 60e3 from (0:inf);
    parameter real gf_0 = 4e-6;
    parameter real qf = 1.46;
    parameter real cf = 0.54e-12 from [0:inf);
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
    parameter real gclamp = 1.5e-3 from [0:inf);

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
    parameter real gleak = 1e-9 from [0:inf);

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

    // Smooth step from 0 to 1 over a few widths around x = 0
    analog function real smooth_step;
        input x, width;
        real x, width;
        begin
            smooth_step = 0.5 * (1 + tanh(0.5 * x / width));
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

    real gmin, vsg1, i1, g1, gf, e_ta, steer_ta;
    real vsg2, i2, vt_diode, v_critical, v_sense, v_ref;
    real gm2_clamp, x_clamp, e_ota, steer_ota;

    analog begin
        gmin = $simparam("gmin", 1e-12);

        // source
        vsg1 = $limit(V(VIN, GATE), "fetlim", vsg1_0 - n1 * i1_0 / gm1_0);
        i1 = power_law(vsg1, i1_0, vsg1_0, gm1_0, n1, vsmooth);
        g1 = g1_0 * pow(i1 / i1_0, q1);
        gf = gf_0 * pow(i1 / i1_0, qf);

        // The cascode makes the source a two-port. VIN reaches the rail through gf and cf, and the
        // rail sees g1, cx and the lead of the cascode's inner node. Stop the source as the rail
        // reaches the input, so no current flows uphill.
        I(VIN, VOUT) <+ (i1 + gf * (V(VIN, GND) - vin_0) - g1 * (V(VOUT, GND) - vout_0)) * smooth_step(V(VIN, VOUT), vsmooth)
                        + cf * ddt(V(VIN, GND)) - cx * ddt(V(VOUT, GND)) - g1_lead * V(VOUT, LEAD);
        I(LEAD, GND) <+ V(LEAD, VOUT) + ddt(V(LEAD, GND)) / (2 * `M_PI * f1_lead);
        I(GATE, VIN) <+ cdec * ddt(V(GATE, VIN));
        I(GATE, GND) <+ cp * ddt(V(GATE, GND));
        I(VIN, GND) <+ iq_vin + cin * ddt(V(VIN, GND));

        // TA1
        // The error steers a differential pair: ita_source times the share into GATE less
        // ita_sink times the rest, which is zero at zero error with slope gm_ta there. Each
        // side fades out as GATE reaches its rail, so the gate stays within the supply.
        e_ta = V(SENSE_FILTERED, IREF) - vos_ta;
        steer_ta = smooth_step(gm_ta * e_ta * (ita_source + ita_sink) / (ita_source * ita_sink)
                   - ln(ita_source / ita_sink), 1);
        I(GND, GATE) <+ ita_source * steer_ta * smooth_step(V(VIN, GATE), vsmooth)
                        - ita_sink * (1 - steer_ta) * smooth_step(V(GATE, GND), vsmooth);
        I(GATE, VIN) <+ V(GATE, VIN) / ro_ta;

        // TA1 input filter
        I(SENSE, SENSE_FILTERED) <+ V(SENSE, SENSE_FILTERED) / rfilt;
        I(SENSE_FILTERED, GND) <+ cfilt * ddt(V(SENSE_FILTERED, GND));

        // shunt and sense
        vsg2 = $limit(V(VOUT, G), "fetlim", vsg2_0 - n2 * i2_0 / gm2_0);
        i2 = power_law(vsg2, i2_0, vsg2_0, gm2_0, n2, vsmooth);
        I(VOUT, GND) <+ i2 + gds2 * (V(VOUT, GND) - vout_0);
        I(VOUT, SENSE) <+ i2 / ratio;
        vt_diode = iref_0 / gmd;
        v_critical = vt_diode * (ln(vt_diode / (`M_SQRT2 * iref_0)) + vref_0 / vt_diode);
        v_sense = $limit(V(SENSE, GND), "pnjlim", vt_diode, v_critical);
        v_ref = $limit(V(IREF, GND), "pnjlim", vt_diode, v_critical);
        I(SENSE, GND) <+ iref_0 * safe_exp((v_sense - vref_0) / vt_diode);
        I(IREF, GND) <+ iref_0 * safe_exp((v_ref - vref_0) / vt_diode);
        I(G, GND) <+ cg * ddt(V(G, GND));
        I(G, VOUT) <+ cgs2 * ddt(V(G, VOUT));

        // Give each diode gleak, so that it conducts at 0 V and the operating point can start from
        // zero, and shunt the gates with the simulator's gmin, because a saturated transconductor
        // leaves its node floating during Newton steps
        I(SENSE, GND) <+ gleak * V(SENSE, GND);
        I(IREF, GND) <+ gleak * V(IREF, GND);
        I(GATE, GND) <+ gmin * V(GATE, GND);
        I(G, GND) <+ gmin * V(G, GND);

        // clamp
        // Compare currents, not gate voltages: the shortfall is referred to the gate through
        // gm2 at iclamp, which leaves the pull-down off to a few nA at the 250 uA point.
        gm2_clamp = gm2_0 * pow(iclamp / i2_0, 1 - 1 / n2);
        x_clamp = (iclamp - i2) / gm2_clamp;
        I(G, GND) <+ gclamp * softplus(x_clamp, vsmooth);

        // OTA, with its lag as a unit conductance and capacitance on OTA_LAG
        e_ota = V(VREF, GND) - V(FB, GND) - vos_ota;
        I(OTA_LAG, GND) <+ V(OTA_LAG, GND) - e_ota + ddt(V(OTA_LAG, GND)) / (2 * `M_PI * fp_ota);
        steer_ota = smooth_step(2 * gm_ota * V(OTA_LAG, GND) / iota_max, 1);
        I(GND, G) <+ iota_max * (steer_ota * smooth_step(V(VOUT, G), vsmooth)
                     - (1 - steer_ota) * smooth_step(V(G, GND), vsmooth));
        I(G, GND) <+ V(G, GND) / ro_ota;
        I(VOUT, GND) <+ iq_ota;

        // divider
        V(FB, GND) <+ beta * V(VOUT, GND);
        I(VOUT, GND) <+ V(VOUT, GND) / rdiv;

        // rail
        I(VOUT, GND) <+ cout * ddt(V(VOUT, GND));
    end
endmodule
