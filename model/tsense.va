`include "constants.vams"
`include "disciplines.vams"

module tsense(vdd, vss, trim6, trim5, trim4, trim3, trim2, trim1, trim0, vb, vptat, vr, ve);
    inout vdd, vss, trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    output vb, vptat, vr, ve;
    electrical vdd, vss, trim6, trim5, trim4, trim3, trim2, trim1, trim0, vb, vptat, vr, ve;

    // HBT UNIT LAWS
    // I = is (T/T0)^xti exp((V - eg (1 - T/T0)) / (n VT)), fitted per unit by the model bench
    parameter real tnom = 300.15;
    parameter real q1_is = 1e-16, q1_n = 1.0, q1_xti = 4.0, q1_eg = 0.98;
    parameter real q2_is = 1.25e-17, q2_n = 1.0, q2_xti = 4.0, q2_eg = 0.98;
    parameter real q3_is = 1.25e-17, q3_n = 1.0, q3_xti = 4.0, q3_eg = 0.98;
    // Qd saturated: an n = 1 and an n = 2 term
    parameter real qd_is1 = 1e-19, qd_xti1 = 4.0, qd_eg1 = 1.0;
    parameter real qd_is2 = 1e-13, qd_xti2 = 2.0, qd_eg2 = 1.1;

    // UNIT COUNTS AND AREA ERRORS
    parameter real q1_units = 256, q2_units = 256, q3_units = 4, qd_units = 48;
    parameter real q1_area = 1, q2_area = 1, q3_area = 1, qd_area = 1;

    // MIRROR
    // Ratios to the current in Rpt (P2), each with a temperature slope
    parameter real m1 = 1, m1_tc = 0;
    parameter real m3 = 1, m3_tc = 0;
    parameter real m4 = 1, m4_tc = 0;

    // RESISTORS
    // R(T) = r (1 + tc1 dT + tc2 dT^2); Rf is rf_groups copies of the Rpt stack
    parameter real rpt = 27.5e3, rpt_tc1 = 0, rpt_tc2 = 0;
    parameter real rf_groups = 10, rf_ratio = 1;
    parameter real ru = 305, ru_tc1 = 0, ru_tc2 = 0, ru_ratio = 1;
    parameter real tap_nominal = 64;

    // OFFSETS
    // OTA: va - vr; buffers: output - input; each with a temperature slope
    parameter real vos_ota = 0, vos_ota_tc = 0;
    parameter real vos_vb = 0, vos_vb_tc = 0;
    parameter real vos_vptat = 0, vos_vptat_tc = 0;

    parameter real idd = 32.3e-6;
    parameter integer iterations = 30;

    real t, dt, vt, rpt_t, ru_t, i2, i1, dvbe, vbe1, vbe2, i3, v, f, df, iq3, iqd1, iqd2;
    real code, tap, vth;
    integer k;

    analog function real unit_vbe;
        input i, is, n, xti, eg, t, tnom;
        real i, is, n, xti, eg, t, tnom, vt;
        begin
            vt = `P_K * t / `P_Q;
            unit_vbe = eg * (1 - t / tnom) + n * vt * (ln(i / is) - xti * ln(t / tnom));
        end
    endfunction

    analog function real unit_current;
        input v, is, n, xti, eg, t, tnom;
        real v, is, n, xti, eg, t, tnom, vt;
        begin
            vt = `P_K * t / `P_Q;
            unit_current = is * pow(t / tnom, xti) * exp((v - eg * (1 - t / tnom)) / (n * vt));
        end
    endfunction

    analog begin
        t = $temperature;
        dt = t - tnom;
        vt = `P_K * t / `P_Q;
        rpt_t = rpt * (1 + rpt_tc1 * dt + rpt_tc2 * dt * dt);
        ru_t = ru * ru_ratio * (1 + ru_tc1 * dt + ru_tc2 * dt * dt);

        // PTAT LOOP
        // The OTA holds va = vr + vos_ota, so I2 Rpt = Vbe(Q2 at I1) - Vbe(Q1 at I2) - vos_ota
        i2 = 2e-6;
        for (k = 0; k < iterations; k = k + 1) begin
            i1 = (m1 + m1_tc * dt) * i2;
            vbe2 = unit_vbe(i1 / (q2_units * q2_area), q2_is, q2_n, q2_xti, q2_eg, t, tnom);
            vbe1 = unit_vbe(i2 / (q1_units * q1_area), q1_is, q1_n, q1_xti, q1_eg, t, tnom);
            dvbe = vbe2 - vbe1;
            i2 = (dvbe - (vos_ota + vos_ota_tc * dt)) / rpt_t;
        end
        vbe1 = unit_vbe(i2 / (q1_units * q1_area), q1_is, q1_n, q1_xti, q1_eg, t, tnom);

        // VB
        // Q3 takes what Qd leaves of P3's current: solve I3 = IQ3(VB) + IQd(VB) by Newton from Q3 alone
        i3 = (m3 + m3_tc * dt) * i2;
        v = unit_vbe(i3 / (q3_units * q3_area), q3_is, q3_n, q3_xti, q3_eg, t, tnom);
        for (k = 0; k < iterations; k = k + 1) begin
            iq3 = q3_units * q3_area * unit_current(v, q3_is, q3_n, q3_xti, q3_eg, t, tnom);
            iqd1 = qd_units * qd_area * unit_current(v, qd_is1, 1.0, qd_xti1, qd_eg1, t, tnom);
            iqd2 = qd_units * qd_area * unit_current(v, qd_is2, 2.0, qd_xti2, qd_eg2, t, tnom);
            f = iq3 + iqd1 + iqd2 - i3;
            df = iq3 / (q3_n * vt) + iqd1 / vt + iqd2 / (2 * vt);
            v = v - f / df;
        end

        // TAP
        // Code 0 (all pins low) selects the nominal tap; trim6 is the sign of the two's complement code
        vth = V(vdd, vss) / 2;
        code = (V(trim0, vss) > vth ? 1 : 0) + (V(trim1, vss) > vth ? 2 : 0) + (V(trim2, vss) > vth ? 4 : 0)
             + (V(trim3, vss) > vth ? 8 : 0) + (V(trim4, vss) > vth ? 16 : 0) + (V(trim5, vss) > vth ? 32 : 0)
             - (V(trim6, vss) > vth ? 64 : 0);
        tap = tap_nominal + code;

        // OUTPUTS
        V(vb, vss) <+ v + vos_vb + vos_vb_tc * dt;
        V(vptat, vss) <+ (m4 + m4_tc * dt) * i2 * (rf_groups * rf_ratio * rpt_t + tap * ru_t) + vos_vptat + vos_vptat_tc * dt;
        V(ve, vss) <+ vbe1;
        V(vr, vss) <+ vbe1 + i2 * rpt_t;
        I(vdd, vss) <+ idd;
    end
endmodule
