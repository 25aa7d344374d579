// small-signal model of the regulator about one operating point; every node below
// but the ports holds a deviation from that point, so the model is linear and its
// parameters come from the model bench's fit at one corner, supply and load

`include "constants.vams"
`include "disciplines.vams"

module donreg(vin, vref, vout, gnd);
    inout vin, vref, vout, gnd;
    electrical vin, vref, vout, gnd;
    electrical a, gate, cm, bc, fc, s2, en, enr;
    electrical ref1, ref2, ref3, vg1, vg2, vg3, bn1, bn2, bn3, bp1, bp2, bp3;

    // operating point, from the op of the blocks bench
    parameter real vin0 = 1.62;
    parameter real vref0 = 1.35;
    parameter real vout0 = 1.35;
    parameter real ipass0 = 5e-3 from [0:inf);       // the bench's load current
    parameter real iq0 = 50e-6 from [0:inf);         // ground current
    parameter real iref0 = 2.5e-6;                   // drawn from vref by M_R

    // error amplifier M_EA and cascode M_CN; sense run: a, gate, out and the sense current
    parameter real gm_ea = 1.4e-4 from (0:inf);
    parameter real gm_cn = 6e-4 from (0:inf);
    parameter real gds_cn = 9e-6 from (0:inf);
    parameter real g_a = 1.3e-6 from (0:inf);        // M_B1 and M_EA drains at node a
    parameter real c_a = 0.8e-12 from (0:inf);
    parameter real c_c = 11e-12 from (0:inf);        // C_C from node a to the sense line

    // gate node; sense and load runs: gate
    parameter real c_gv = 2.4e-12 from (0:inf);      // pass gate to source, to vin
    parameter real c_g0 = 0.1e-12 from (0:inf);
    parameter real c_gd = 0.2e-12 from (0:inf);      // pass gate to drain
    parameter real r_m = 800 from (0:inf);           // R_M
    parameter real c_m = 9e-12 from (0:inf);         // C_M to the sense line

    // supply feed-forward: node s2 below the cascode M_FF, whose gate is vbc, C_FF to vin
    // and M_FS to gnd; seen through the gate in every run
    parameter real g_gv = 1e-7 from (0:inf);         // M_B2 drain conductance, gate to vin
    parameter real c_ff = 10.9e-12 from (0:inf);     // C_FF from vin
    parameter real c_s2 = 1e-12 from (0:inf);
    parameter real gm_ff = 1e-4 from (0:inf);
    parameter real gds_ff = 1e-6 from (0:inf);
    parameter real gm_fs = 5e-5 from (0:inf);        // vbn into s2

    // gate of M_CN, coupled by its own capacitances; all runs: vbc
    parameter real g_bc = 2e-6 from (0:inf);
    parameter real c_bc = 30e-15 from (0:inf);
    parameter real c_ca = 70e-15 from (0:inf);
    parameter real c_cg = 20e-15 from (0:inf);

    // pass device and output; load run: out and gate
    parameter real gm_p = 0.07 from (0:inf);
    parameter real gds_p = 6e-3 from (0:inf);
    parameter real g_o = 7e-5 from (0:inf);          // M_B3 and M_EA at vout
    parameter real gm_eu = 5e-5 from (0:inf);        // the pull-up's sense unit M_EU, at rest
    parameter real gm_fl = 1e-5 from (0:inf);        // the dropout floor M_FL, sense into a
    parameter real c_o = 0.1e-12 from (0:inf);
    parameter real c_ov = 1.3e-12 from (0:inf);      // pass drain to its n-well on vin

    // supply path; supply run: gate, a, vbc and out, with vbn, vbp and vg as measured
    parameter real gm_b1 = 3.6e-4 from (0:inf);      // vbn into node a
    parameter real gm_b2 = 2.2e-4 from (0:inf);      // vin less vbp into the gate, M_B2
    parameter real gm_b3 = 1e-4 from (0:inf);        // vbn into vout
    parameter real g_ci = 8e-8;                      // vin into the vbc chain
    parameter real r_fc = 89e3 from (0:inf);         // R_FC and C_FC, the shunt of the vbc line
    parameter real c_fc = 0.9e-12 from (0:inf);

    // lines, each k_inf + r1 / (1 + s tau1) + (r2 + r3 s tau2) / (1 + s tau2 / q2 + (s tau2)^2)
    // of its source; reference run: vg over vref, supply run: vg, vbn and vbp over vin
    parameter real ref_kinf = 0, ref_r1 = 1, ref_tau1 = 6e-6 from (0:inf), ref_r2 = 0, ref_r3 = 0,
        ref_tau2 = 1e-9 from (0:inf), ref_q2 = 0.5 from (0:inf);
    parameter real vg_kinf = 0, vg_r1 = 0, vg_tau1 = 1e-5 from (0:inf), vg_r2 = 0, vg_r3 = 0,
        vg_tau2 = 1e-9 from (0:inf), vg_q2 = 0.5 from (0:inf);
    parameter real bn_kinf = 0, bn_r1 = 0, bn_tau1 = 1e-5 from (0:inf), bn_r2 = 0, bn_r3 = 0,
        bn_tau2 = 1e-9 from (0:inf), bn_q2 = 0.5 from (0:inf);
    parameter real bp_kinf = 1, bp_r1 = 0, bp_tau1 = 1e-5 from (0:inf), bp_r2 = 0, bp_r3 = 0,
        bp_tau2 = 1e-9 from (0:inf), bp_q2 = 0.5 from (0:inf);

    // noise run, the output density fitted with three sources
    parameter real s_ref = 1e-15 from [0:inf);       // V^2/Hz at vref, filtered by the ref line
    parameter real k_ref = 0 from [0:inf);           // V^2, flicker density k_ref / f at vref
    parameter real s_input = 0 from [0:inf);         // V^2/Hz at the gate of M_EA
    parameter real s_out = 0 from [0:inf);           // A^2/Hz at vout, M_B3 and M_EA

    real dvin, dvref, dvout, vg, vbn, vbp;

    analog begin
        dvin = V(vin, gnd) - vin0;
        dvref = V(vref, gnd) - vref0 + V(enr, gnd);
        dvout = V(vout, gnd) - vout0;

        // lines: node 1 the real pole, nodes 2 and 3 the pair, with V(3) = s tau2 V(2)
        I(ref1, gnd) <+ V(ref1, gnd) - dvref + ref_tau1 * ddt(V(ref1, gnd));
        I(ref2, gnd) <+ ref_tau2 * ddt(V(ref2, gnd)) - V(ref3, gnd);
        I(ref3, gnd) <+ ref_tau2 * ddt(V(ref3, gnd)) + V(ref3, gnd) / ref_q2 + V(ref2, gnd) - dvref;
        I(vg1, gnd) <+ V(vg1, gnd) - dvin + vg_tau1 * ddt(V(vg1, gnd));
        I(vg2, gnd) <+ vg_tau2 * ddt(V(vg2, gnd)) - V(vg3, gnd);
        I(vg3, gnd) <+ vg_tau2 * ddt(V(vg3, gnd)) + V(vg3, gnd) / vg_q2 + V(vg2, gnd) - dvin;
        I(bn1, gnd) <+ V(bn1, gnd) - dvin + bn_tau1 * ddt(V(bn1, gnd));
        I(bn2, gnd) <+ bn_tau2 * ddt(V(bn2, gnd)) - V(bn3, gnd);
        I(bn3, gnd) <+ bn_tau2 * ddt(V(bn3, gnd)) + V(bn3, gnd) / bn_q2 + V(bn2, gnd) - dvin;
        I(bp1, gnd) <+ V(bp1, gnd) - dvin + bp_tau1 * ddt(V(bp1, gnd));
        I(bp2, gnd) <+ bp_tau2 * ddt(V(bp2, gnd)) - V(bp3, gnd);
        I(bp3, gnd) <+ bp_tau2 * ddt(V(bp3, gnd)) + V(bp3, gnd) / bp_q2 + V(bp2, gnd) - dvin;
        vg = ref_kinf * dvref + ref_r1 * V(ref1, gnd) + ref_r2 * V(ref2, gnd) + ref_r3 * V(ref3, gnd)
            + vg_kinf * dvin + vg_r1 * V(vg1, gnd) + vg_r2 * V(vg2, gnd) + vg_r3 * V(vg3, gnd);
        vbn = bn_kinf * dvin + bn_r1 * V(bn1, gnd) + bn_r2 * V(bn2, gnd) + bn_r3 * V(bn3, gnd);
        vbp = bp_kinf * dvin + bp_r1 * V(bp1, gnd) + bp_r2 * V(bp2, gnd) + bp_r3 * V(bp3, gnd);

        // noise sources; the unit conductances make each a voltage density
        I(enr, gnd) <+ V(enr, gnd);
        I(enr, gnd) <+ white_noise(s_ref, "reference");
        I(enr, gnd) <+ flicker_noise(k_ref, 1.0, "reference_flicker");
        I(en, gnd) <+ V(en, gnd);
        I(en, gnd) <+ white_noise(s_input, "input");
        I(vout, gnd) <+ white_noise(s_out, "output");

        // node a: M_EA and the floor M_FL in, M_CN and M_B1 out, C_C to the sense line
        I(vout, a) <+ gm_ea * (dvout - vg - V(en, gnd));
        I(vout, a) <+ gm_fl * (dvout - V(gate, gnd));
        I(vout, gnd) <+ gm_eu * (dvout - vg);
        I(gate, a) <+ gm_cn * (V(bc, gnd) - V(a, gnd)) + gds_cn * (V(gate, gnd) - V(a, gnd));
        I(a, gnd) <+ gm_b1 * vbn + g_a * V(a, gnd) + c_a * ddt(V(a, gnd));
        I(a, vout) <+ c_c * ddt(V(a, gnd) - V(vout, gnd));

        // gate: M_B2 from vin, the cascodes to a and s2, R_M and C_M to the sense line,
        // the pass device's capacitances
        I(vin, gate) <+ gm_b2 * (dvin - vbp) + g_gv * (dvin - V(gate, gnd));
        I(gate, vin) <+ c_gv * ddt(V(gate, gnd) - V(vin, gnd));
        I(gate, gnd) <+ c_g0 * ddt(V(gate, gnd));
        I(gate, vout) <+ c_gd * ddt(V(gate, gnd) - V(vout, gnd));
        I(gate, cm) <+ (V(gate, gnd) - V(cm, gnd)) / r_m;
        I(cm, vout) <+ c_m * ddt(V(cm, gnd) - V(vout, gnd));

        // s2: C_FF from vin, M_FF from the gate, M_FS to gnd
        I(s2, vin) <+ c_ff * ddt(V(s2, gnd) - V(vin, gnd));
        I(s2, gnd) <+ gm_fs * vbn + c_s2 * ddt(V(s2, gnd));
        I(gate, s2) <+ gm_ff * (V(bc, gnd) - V(s2, gnd)) + gds_ff * (V(gate, gnd) - V(s2, gnd));

        // vbc, the gate of M_CN and M_FF
        I(vin, bc) <+ g_ci * dvin;
        I(bc, gnd) <+ g_bc * V(bc, gnd) + c_bc * ddt(V(bc, gnd));
        I(bc, fc) <+ (V(bc, gnd) - V(fc, gnd)) / r_fc;
        I(fc, gnd) <+ c_fc * ddt(V(fc, gnd));
        I(bc, a) <+ c_ca * ddt(V(bc, gnd) - V(a, gnd));
        I(bc, gate) <+ c_cg * ddt(V(bc, gnd) - V(gate, gnd));

        // pass device, bleed M_B3 and the output node
        I(vin, vout) <+ ipass0 + gm_p * (dvin - V(gate, gnd)) + gds_p * (dvin - dvout);
        I(vout, gnd) <+ gm_b3 * vbn + g_o * dvout + c_o * ddt(V(vout, gnd));
        I(vout, vin) <+ c_ov * ddt(V(vout, gnd) - V(vin, gnd));

        // bias currents
        I(vin, gnd) <+ iq0;
        I(vref, gnd) <+ iref0;
    end
endmodule
