`include "constants.vams"
`include "disciplines.vams"

module farvis(vdd, vss, vref, vtemp, trim_ref0, trim_ref1, trim_ref2, trim_ref3, trim_ref4,
              trim_tmp0, trim_tmp1, trim_tmp2, trim_tmp3, trim_tmp4);
    inout vdd, vss, vref, vtemp;
    input trim_ref0, trim_ref1, trim_ref2, trim_ref3, trim_ref4;
    input trim_tmp0, trim_tmp1, trim_tmp2, trim_tmp3, trim_tmp4;
    electrical vdd, vss, vref, vtemp;
    electrical trim_ref0, trim_ref1, trim_ref2, trim_ref3, trim_ref4;
    electrical trim_tmp0, trim_tmp1, trim_tmp2, trim_tmp3, trim_tmp4;

    // unit counts of the strings and the divider, typed from the design and never read from its generator
    parameter integer r1_units = 77 from [1:inf);
    parameter integer high_units = 26 from [0:inf);
    parameter integer ref_above_high = 0 from [0:inf);
    parameter integer rt_bottom = 106 from [1:inf);
    parameter integer div_above = 4 from [0:inf);
    parameter integer div_below = 9 from [1:inf);

    // fit point
    parameter real tnom = 27;                           // C
    parameter real vdd_fit = 1.2 from (0:inf);          // V

    // gate voltages of m1 and m2 against temperature and supply
    parameter real vgs1_0 = 0.27;                       // V
    parameter real vgs1_t1 = -4e-4;                     // V/K
    parameter real vgs1_t2 = 0;                         // V/K^2
    parameter real vgs1_t3 = 0;                         // V/K^3
    parameter real vgs1_t4 = 0;                         // V/K^4
    parameter real vgs1_sup = 0;                        // V/V
    parameter real vgs2_0 = 0.31;                       // V
    parameter real vgs2_t1 = -2e-4;                     // V/K
    parameter real vgs2_t2 = 0;                         // V/K^2
    parameter real vgs2_t3 = 0;                         // V/K^3
    parameter real vgs2_t4 = 0;                         // V/K^4
    parameter real vgs2_sup = 0;                        // V/V

    // copies of i1 into m5, the vref string and rt
    parameter real copy5_0 = 1;
    parameter real copy5_t1 = 0;                        // 1/K
    parameter real copy5_t2 = 0;                        // 1/K^2
    parameter real mirror_ref_0 = 1;
    parameter real mirror_ref_t1 = 0;                   // 1/K
    parameter real mirror_ref_t2 = 0;                   // 1/K^2
    parameter real mirror_tmp_0 = 1;
    parameter real mirror_tmp_t1 = 0;                   // 1/K
    parameter real mirror_tmp_t2 = 0;                   // 1/K^2

    // selector leakage into the vref string and into rt at the block code, gate and junction terms
    parameter real leak_thot = 125;                     // C
    parameter real leak_ref_0 = 0;                      // A
    parameter real leak_ref_t1 = 0;                     // A/K
    parameter real leak_ref_t2 = 0;                     // A/K^2
    parameter real leak_ref_hot = 0;                    // A, junction term at leak_thot
    parameter real leak_ref_tk = 15 from (0:inf);       // K, e-fold of the junction term
    parameter real leak_tmp_0 = 0;                      // A
    parameter real leak_tmp_t1 = 0;                     // A/K
    parameter real leak_tmp_t2 = 0;                     // A/K^2
    parameter real leak_tmp_hot = 0;                    // A
    parameter real leak_tmp_tk = 15 from (0:inf);       // K

    // follower and buffer offsets against temperature, tap and supply
    parameter real vin_fit = 0.43;                      // V, tap
    parameter real follower_vos_0 = 0;                  // V
    parameter real follower_vos_t1 = 0;                 // V/K
    parameter real follower_vos_t2 = 0;                 // V/K^2
    parameter real follower_vos_t3 = 0;                 // V/K^3
    parameter real follower_vos_t4 = 0;                 // V/K^4
    parameter real follower_vos_in = 0;                 // V/V
    parameter real follower_vos_in2 = 0;                // V/V^2
    parameter real follower_vos_sup = 0;                // V/V
    parameter real vos_0 = 0;                           // V
    parameter real vos_t1 = 0;                          // V/K
    parameter real vos_t2 = 0;                          // V/K^2
    parameter real vos_t3 = 0;                          // V/K^3
    parameter real vos_t4 = 0;                          // V/K^4
    parameter real vos_in = 0;                          // V/V
    parameter real vos_sup = 0;                         // V/V

    // output impedances
    parameter real rout_ref = 1 from (0:inf);           // Ohm, closed-loop buffer
    parameter real runit_0 = 294 from (0:inf);          // Ohm, one rppd unit at tnom
    parameter real runit_t1 = 36e-6;                    // 1/K
    parameter real runit_t2 = 0.35e-6;                  // 1/K^2
    parameter real rhigh_0 = 1.47e3 from (0:inf);       // Ohm, one rhigh unit at tnom
    parameter real rhigh_t1 = -2300e-6;                 // 1/K
    parameter real rhigh_t2 = 2.1e-6;                   // 1/K^2
    parameter real rswitch = 1e4 from [0:inf);          // Ohm, on-resistance of the vtemp selector

    // code inputs
    parameter real vbit = 10e-3 from (0:inf);           // V, width of the threshold at half the supply

    real dt, supply, half, code_ref, code_tmp;
    real vgs1, vgs2, runit, rhigh, i1, i5, iref, itmp;
    real ileak_ref, vtap, vfollow, vdiv, vos, vref_out, ileak_tmp, vtemp_out, rsource;

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        bit = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        supply = V(vdd, vss);

        // codes
        half = supply / 2;
        code_ref = bit(V(trim_ref0, vss), half, vbit) + 2 * bit(V(trim_ref1, vss), half, vbit)
                 + 4 * bit(V(trim_ref2, vss), half, vbit) + 8 * bit(V(trim_ref3, vss), half, vbit)
                 + 16 * bit(V(trim_ref4, vss), half, vbit);
        code_tmp = bit(V(trim_tmp0, vss), half, vbit) + 2 * bit(V(trim_tmp1, vss), half, vbit)
                 + 4 * bit(V(trim_tmp2, vss), half, vbit) + 8 * bit(V(trim_tmp3, vss), half, vbit)
                 + 16 * bit(V(trim_tmp4, vss), half, vbit);

        // core
        vgs1 = vgs1_0 + dt * (vgs1_t1 + dt * (vgs1_t2 + dt * (vgs1_t3 + dt * vgs1_t4))) + vgs1_sup * (supply - vdd_fit);
        vgs2 = vgs2_0 + dt * (vgs2_t1 + dt * (vgs2_t2 + dt * (vgs2_t3 + dt * vgs2_t4))) + vgs2_sup * (supply - vdd_fit);
        runit = runit_0 * (1 + dt * (runit_t1 + dt * runit_t2));
        rhigh = rhigh_0 * (1 + dt * (rhigh_t1 + dt * rhigh_t2));
        i1 = (vgs2 - vgs1) / (r1_units * runit);

        // mirror
        i5 = i1 * (copy5_0 + dt * (copy5_t1 + dt * copy5_t2));
        iref = i5 * (mirror_ref_0 + dt * (mirror_ref_t1 + dt * mirror_ref_t2));
        itmp = i5 * (mirror_tmp_0 + dt * (mirror_tmp_t1 + dt * mirror_tmp_t2));

        // vref tap over the rhigh segment
        ileak_ref = leak_ref_0 + dt * (leak_ref_t1 + dt * leak_ref_t2)
                  + leak_ref_hot * exp((dt + tnom - leak_thot) / leak_ref_tk);
        vtap = vgs2 + (iref + ileak_ref) * (high_units * rhigh + (ref_above_high + code_ref) * runit);

        // follower, divider and buffer
        vfollow = vtap + follower_vos_0
                + dt * (follower_vos_t1 + dt * (follower_vos_t2 + dt * (follower_vos_t3 + dt * follower_vos_t4)))
                + (vtap - vin_fit) * (follower_vos_in + (vtap - vin_fit) * follower_vos_in2)
                + follower_vos_sup * (supply - vdd_fit);
        vdiv = vfollow * div_below / (div_above + div_below);
        vos = vos_0 + dt * (vos_t1 + dt * (vos_t2 + dt * (vos_t3 + dt * vos_t4)))
            + vos_in * (vtap - vin_fit) + vos_sup * (supply - vdd_fit);
        vref_out = vdiv + vos;
        I(vref, vss) <+ (V(vref, vss) - vref_out) / rout_ref;

        // vtemp tap, unbuffered
        ileak_tmp = leak_tmp_0 + dt * (leak_tmp_t1 + dt * leak_tmp_t2)
                  + leak_tmp_hot * exp((dt + tnom - leak_thot) / leak_tmp_tk);
        vtemp_out = (itmp + ileak_tmp) * (rt_bottom + code_tmp) * runit;
        rsource = (rt_bottom + code_tmp) * runit + rswitch;
        I(vtemp, vss) <+ (V(vtemp, vss) - vtemp_out) / rsource;
    end
endmodule
